Kelvane-D S-parameters of the four ports in each gain setting, after the bank trim
.include lnad_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u

* GAIN CODE 3
eg0 g0s 0 vdd_s 0 1
eg1 g1s 0 vdd_s 0 1
vemfp emfp 0 0
vemfn emfn 0 0

* Each setting: each port driven in turn by 1 V, the others at rest, band and
* wide sweeps; the post builds the mixed-mode parameters. The 2-3 GHz sweep, 20 MHz
* apart, is for the datasheet plot alone: no row reads it.
.control
alter vtn acphase = 0
let g = 3
while g >= 0
  let g1 = floor(g/2)
  let g0 = g - 2*g1
  alter eg0 gain = $&g0
  alter eg1 gain = $&g1
  let p = 1
  while p <= 4
    alter vtp acmag = 0
    alter vtn acmag = 0
    alter vp3 acmag = 0
    alter vp4 acmag = 0
    if p = 1
      alter vtp acmag = 1
    end
    if p = 2
      alter vtn acmag = 1
    end
    if p = 3
      alter vp3 acmag = 1
    end
    if p = 4
      alter vp4 acmag = 1
    end
    set gs = "$&g"
    set ps = "$&p"
    ac lin 48 2.401e9 2.495e9
    write lnad_band_g{$gs}_p{$ps}.raw v(port1) v(port2) v(port3) v(port4)
    ac dec 50 10e6 10e9
    write lnad_wide_g{$gs}_p{$ps}.raw v(port1) v(port2) v(port3) v(port4)
    ac lin 51 2.0e9 3.0e9
    write lnad_plot_g{$gs}_p{$ps}.raw v(port1) v(port2) v(port3) v(port4)
    setplot const
    let p = p + 1
  end
  let g = g - 1
end
.endc
.end

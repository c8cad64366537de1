Kelvane block bench: tank centre at each bank code in the whole circuit (DR-3, DR-5)
*
* The whole LNA in the bench fixture, both ports terminated in 50 ohm. A 1 A AC
* current into TANK makes |V(tank)| the drain impedance in ohm, loaded by M2,
* the follower's input and the routes. Swept 1.8-3.2 GHz in 1 MHz steps at
* each code; the centre is the peak of |V(tank)|, refined by a parabola through
* the three samples around the largest. At code 1 the loaded Q is the centre
* over the -3 dB width, read from a second sweep, 1.0-4.5 GHz.
* Prints the fixture's trimmed codes first (bank, then gain, from S21 at 2.44 GHz).
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u
vemf emf 0 0

* TANK DRIVE: 1 A AC into the core's TANK node, no DC; off while the fixture trims the
* bank and the gain from S21, on once port 1's drive is off
itk 0 xdut.tank dc 0 ac 0

.control
alter vtrim acmag = 0
alter itk acmag = 1
let ctrim = cbest
let fcs = vector(4)
let k = 0
while k < 4
  let b1 = floor(k/2)
  let b0 = k - 2*b1
  alter eb0 gain = $&b0
  alter eb1 gain = $&b1
  ac lin 1401 1.8e9 3.2e9
  let m = mag(v(xdut.tank))
  let f = real(frequency)
  let n = length(m)
* largest sample; a peak on either end of the sweep is no centre
  let ib = 0
  let i = 1
  while i < n
    if m[i] > m[ib]
      let ib = i
    end
    let i = i + 1
  end
  if ib < 1
    echo error: tank peak below 1.8 GHz at code $&k
    quit 1
  end
  if ib > n - 2
    echo error: tank peak above 3.2 GHz at code $&k
    quit 1
  end
* parabola through the three samples about the largest
  let a0 = m[ib-1]
  let a1 = m[ib]
  let a2 = m[ib+1]
  let df = f[1] - f[0]
  let fpk = f[ib] + df*(a0-a2)/(2*(a0-2*a1+a2))
  let zpk = a1 - (a0-a2)^2/(8*(a0-2*a1+a2))
  let fg = fpk/1e9
  echo centre_code{$&k}_ghz = $&fg
* -3 dB edges at code 1 from a wider sweep (at Q_L near 3 they reach past
* 3.2 GHz), linear between the samples that straddle them
  if k = 1
    set zpk_hold = "$&zpk"
    set fpk1_hold = "$&fpk"
    ac lin 3501 1.0e9 4.5e9
    let m = mag(v(xdut.tank))
    let f = real(frequency)
    let n = length(m)
    let df = f[1] - f[0]
    let th = $zpk_hold/sqrt(2)
    let ic = floor(($fpk1_hold - f[0])/df + 0.5)
    let i = ic
    while m[i] > th
      let i = i - 1
      if i < 0
        echo error: lower -3 dB edge below 1.0 GHz at code 1
        quit 1
      end
    end
    let flo = f[i] + df*(th-m[i])/(m[i+1]-m[i])
    let i = ic
    while m[i] > th
      let i = i + 1
      if i > n - 1
        echo error: upper -3 dB edge above 4.5 GHz at code 1
        quit 1
      end
    end
    let fhi = f[i-1] + df*(th-m[i-1])/(m[i]-m[i-1])
    let fpk = $fpk1_hold
    let zpk = $zpk_hold
    let ql = fpk/(fhi-flo)
    let bw = (fhi-flo)/1e6
    echo q_loaded_code1 = $&ql
    echo bw3db_code1_mhz = $&bw
    echo zpk_code1_ohm = $&zpk
  end
  set fpk_hold = "$&fpk"
  setplot const
  let fcs[k] = $fpk_hold
  let k = k + 1
end
* bank range about its middle, the mean step, and the trimmed code's centre
let fmid = (fcs[0] + fcs[3])/2
let span = 100*(fcs[0] - fcs[3])/fmid
let step = span/3
* the smallest of the three steps: a bit that does not switch leaves one near zero
let smin = span
let k = 0
while k < 3
  let sk = 100*(fcs[k] - fcs[k+1])/fmid
  if sk < smin
    let smin = sk
  end
  let k = k + 1
end
let fct = fcs[ctrim]
let det = 100*(fct - 2.44e9)/2.44e9
echo bank_span_pct = $&span
echo bank_step_pct = $&step
echo bank_step_min_pct = $&smin
echo trim_detune_pct = $&det
.endc
.end

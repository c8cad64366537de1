Kelvane S-parameters, 10 MHz to 10 GHz, after the bank trim
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u
vemf emf 0 0

.control
* PORT 1 DRIVEN
ac lin 35 2.4e9 2.4835e9
write sp_band_p1.raw v(port1) v(port2)
ac dec 50 10e6 10e9
write sp_wide_p1.raw v(port1) v(port2)
ac lin 101 2.0e9 3.0e9
write sp_plot_p1.raw v(port1) v(port2)

* PORT 2 DRIVEN
alter vtrim acmag = 0
alter vp2 acmag = 1
ac lin 35 2.4e9 2.4835e9
write sp_band_p2.raw v(port1) v(port2)
ac dec 50 10e6 10e9
write sp_wide_p2.raw v(port1) v(port2)
ac lin 101 2.0e9 3.0e9
write sp_plot_p2.raw v(port1) v(port2)
.endc
.end

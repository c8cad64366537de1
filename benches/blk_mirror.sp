Kelvane block bench: bias mirror ratios of M1 and M4 in the whole circuit
*
* ratio_m1 = I(M1) / ((100/6) I(IREF pin)), the replica is six M1 units
* ratio_m4 = I(M4) / (40 I(M4R)), M4 is 80 fingers against M4R's two
* Each should stay within 5 % of 1 at every corner. M1's current is read in
* its own fingers (five rows of 20); the device currents need --schematic once
* the core is drawn. The fingers of a row are equal on the schematic with no
* mismatch, so one finger a row is read and scaled.
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u
vemf emf 0 0

.control
op
let i_m1 = 20*(@m.xdut.xcore.xin.xr0.xu0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xin.xr1.xu0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xin.xr2.xu0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xin.xr3.xu0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xin.xr4.xu0.msky130_fd_pr__nfet_01v8[id])
let i_ref = 390e-6 - v(iref)/1e6
let i_m4a = @m.xdut.xcore.xbf.xf.xm4a.xf0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbf.xf.xm4b.xf0.msky130_fd_pr__nfet_01v8[id]
let i_m4 = 20*(i_m4a + @m.xdut.xcore.xbf.xf.xm4c.xf0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbf.xf.xm4d.xf0.msky130_fd_pr__nfet_01v8[id])
let i_m4r = @m.xdut.xcore.xbf.xf.xm4r0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xbf.xf.xm4r1.msky130_fd_pr__nfet_01v8[id]
let r1 = i_m1 / (100/6 * i_ref)
let r4 = i_m4 / (40 * i_m4r)
let im1 = 1e3 * i_m1
let im4 = 1e3 * i_m4
let im4r = 1e6 * i_m4r
let iref_ua = 1e6 * i_ref
let idd = -1e3 * i(vdd)
let vcx = v(xdut.xcore.vc)
let vbx = v(xdut.xcore.vb)
let vds1 = v(xdut.xcore.xin.x) - v(xdut.src)
let vds1r = v(xdut.xcore.xbi.y) - v(xdut.xcore.xbi.ys)
let vgs1 = v(xdut.xcore.xin.g) - v(xdut.src)
let vgs1r = v(iref) - v(xdut.xcore.xbi.ys)
let vsrc = 1e3 * v(xdut.src)
let vds4 = v(out)
let vds4r = v(xdut.xcore.vbsf)
echo ratio_m1 = $&r1
echo ratio_m4 = $&r4
echo i_m1_ma = $&im1
echo i_m4_ma = $&im4
echo i_m4r_ua = $&im4r
echo iref_pin_ua = $&iref_ua
echo idd_ma = $&idd
echo vc = $&vcx
echo vb = $&vbx
echo vds_m1 = $&vds1
echo vds_m1r = $&vds1r
echo vgs_m1 = $&vgs1
echo vgs_m1r = $&vgs1r
echo v_src_mv = $&vsrc
echo vds_m4 = $&vds4
echo vds_m4r = $&vds4r
.endc
.end

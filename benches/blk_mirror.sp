Kelvane block bench: bias mirror ratios of M1 and M4 in the whole circuit (DR-1)
*
* The whole LNA at its operating point: lna_core with the coils and route
* estimates of ip/lna.sp rebuilt here around it, so that 0 V ammeters can sit
* in M1's source path (SRC), the drain coil, the core's VDD pin and the IREF pin.
* Keep the outer level in step with ip/lna.sp. Supply, reference and port loads
* as in lna_fixture.sp. M4 and its reference M4R are inside lna_core, so their
* currents are read from the devices: run with --schematic once the core is drawn.
*
* ratio_m1 = I(M1) / ((100/6) I(IREF pin)), the replica is six M1 units
* ratio_m4 = I(M4) / (40 I(M4R)), M4 is 80 fingers against M4R's two
* Each should stay within 5 % of 1 at every corner.
.include ../ip/lna_coil.sp
.include ../ip/lna_core.sp

* SUPPLY: as the fixture, 1 ohm and 1 nH from the source; vam_vdd is the VDD pin
vdd vdd_s 0 {vdd}
rsup vdd_s vdd_l 1
lsup vdd_l vdd_p 1n
vam_vdd vdd_p vdd 0

* REFERENCE: 390 uA with the fixture's 1 Mohm shunt; vam_ref is the IREF pin
iref 0 iref_s 390u
rref iref_s 0 1Meg
vam_ref iref_s iref 0

* BANK BITS: code 1 through 1 kohm (the bank carries no DC)
vb0 b0s 0 {vdd}
rb0 b0s b0 1k
vb1 b1s 0 0
rb1 b1s b1 1k

* PORTS: 50 ohm at the input, 150 fF and the DC-blocked 50 ohm at the output
rp1 rf_in 0 50
cmix out 0 150f
cblk out port2 1n
rp2 port2 0 50

* THE LNA, OUTER LEVEL AS ip/lna.sp (gate coil, poly, source coil and route,
* drain coil and route, VDD route), with ammeters in the DC paths
xlg rf_in gp lna_coil l=7.3n
rgp gp rfin 0.9
lsrc src srcr 80p
rsrc srcr srcb 0.3
vam_src srcb srcl 0
xls srcl 0 lna_coil l=0.5n
lvdd vdd vddr 64p
rvdd vddr vddc 0.25
vam_core vddc vddk 0
xld vddc tankp lna_coil l=1.2n
ltk tankp tankr 48p
rtk tankr tankl 0.2
vam_ld tankl tank 0
xc rfin src tank out iref b0 b1 vddk 0 lna_core

.control
op
let i_m1 = i(vam_src)
let i_ref = i(vam_ref)
let i_m4 = @m.xc.xbf.xm4.msky130_fd_pr__nfet_01v8[id]
let i_m4r = @m.xc.xbi.xm4r.msky130_fd_pr__nfet_01v8[id]
let r1 = i_m1 / (100/6 * i_ref)
let r4 = i_m4 / (40 * i_m4r)
let im1 = 1e3 * i_m1
let im4 = 1e3 * i_m4
let im4r = 1e6 * i_m4r
let iref_ua = 1e6 * i_ref
let ild = 1e3 * i(vam_ld)
let idd = -1e3 * i(vdd)
let vcx = v(xc.vc)
let vbx = v(xc.vb)
let vds1 = v(xc.xin.x) - v(src)
let vds1r = v(xc.xbi.y) - v(xc.xbi.ys)
let vgs1 = v(xc.xin.g) - v(src)
let vgs1r = v(iref) - v(xc.xbi.ys)
let vsrc = 1e3 * v(src)
let vds4 = v(out)
let vds4r = v(xc.vbsf)
echo ratio_m1 = $&r1
echo ratio_m4 = $&r4
echo i_m1_ma = $&im1
echo i_m4_ma = $&im4
echo i_m4r_ua = $&im4r
echo iref_pin_ua = $&iref_ua
echo i_ld_ma = $&ild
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

Kelvane block bench: the input device's gm3 against bias
*
* 1. The whole LNA in the bench fixture (trimmed code, 390 uA reference, 50 ohm
*    ports) gives M1's V_DS and V_GS.
* 2. A second lna_input as the copy of M1's array (100 units, 350 um, in the rows
*    lna_input instantiates), its internal drain X held at that V_DS and its
*    gate G swept in DC, source grounded; M2 sits at V_DS = 0 and carries nothing.
*    gm = dI/dV, gm3 = d3I/dV3 (the third derivative, six times the Taylor
*    coefficient), at the operating V_GS and at the gm3 null, with the current
*    densities in uA/um. vip3 = sqrt(8 gm/|gm3|) is the device's own intercept,
*    gate-source peak volts (budget: above 0.45 V at every corner).
* 3. The degenerated stage: a third lna_input on lna_source, the source route and
*    coil of ip/lna.sp, VB, VC and the drain held at the whole circuit's operating
*    levels, RFIN driven by two ideal tones of 25 mV (2.44 and 2.48 GHz, one
*    25 ns period of their 40 MHz spacing after 5 ns). From the drain current's
*    DFT: Gm = I(f1)/a and gm3 = 8 I(IM3)/a^3 (comparable with the DC third
*    derivative), signed by the IM3 phase against the fundamental, the mean of
*    both products; at seven VB from 150 mV below the operating VB to 30 mV
*    above, with the sign change of gm3 interpolated as the null.
*    Cubic regime checked at tt: IM3 grows 8.0x from 25 to 50 mV.
* The array's source is grounded while M1's sits on SRC (about 6.5 mV), so the
* array draws about 1 % more than M1 at the same V_GS. About 4 minutes a corner.
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u
vemf emf 0 0

* M1 ARRAY COPY: drain and gate held on lna_input's own nodes
xa 0 vb_a 0 0 d_a 0 0 0 0 0 vdd_s 0 lna_input
vgt xa.g 0 0.8
vdt xa.x 0 0.3
* M2 at V_DS = 0
vdm d_a xa.x 0

* DEGENERATED STAGE: gate driven through Cc by two ideal tones, drain at an AC ground
.param at=0.025
vbt vb_t 0 0.84
vct vc_t 0 1.3
vdr d_t 0 1.77
v1 rf_t n1 dc 0 sin(0 {at} 2.44e9)
v2 n1 0 dc 0 sin(0 {at} 2.48e9)
xst rf_t vb_t vc_t src_t d_t 0 0 0 0 0 vdd_s 0 lna_input
xsrc_t src_t 0 lna_source

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
* 1. OPERATING POINT OF THE WHOLE CIRCUIT
op
let vds_op = v(xdut.xcore.xin.x) - v(xdut.src)
let vgs_op = v(xdut.xcore.xin.g) - v(xdut.src)
let vb_op = v(xdut.xcore.vb)
let vc_op = v(xdut.xcore.vc)
let vtk_op = v(xdut.tank)
echo vds_op = $&vds_op
echo vgs_op = $&vgs_op
set vds_h = "$&vds_op"
set vgs_h = "$&vgs_op"
set vb_h = "$&vb_op"
set vc_h = "$&vc_op"
set vtk_h = "$&vtk_op"

* 2. GATE SWEEP OF THE ARRAY AT THE OPERATING V_DS
alter vdt dc = $vds_h
dc vgt 0.2 1.2 0.002
let wum = 350
let vg = v(xa.g)
let id = -i(vdt)
let gm = deriv(id)
let g2 = deriv(gm)
let g3 = deriv(g2)
let n = length(vg)
let dv = vg[1] - vg[0]
* at the operating V_GS, linear between the two samples about it
let x = ($vgs_h - vg[0])/dv
let i0 = floor(x)
let fr = x - i0
let id_op = id[i0] + fr*(id[i0+1] - id[i0])
let gm_op = gm[i0] + fr*(gm[i0+1] - gm[i0])
let g3_op = g3[i0] + fr*(g3[i0+1] - g3[i0])
* the null: first fall of gm3 through zero above 0.45 V, clear of the sweep's end
let i = floor((0.45 - vg[0])/dv)
let inull = -1
while i < n - 6
  if g3[i] > 0
    if g3[i+1] <= 0
      let inull = i
      break
    end
  end
  let i = i + 1
end
if inull < 0
  echo error: no gm3 null between 0.45 and 1.2 V
  quit 1
end
let i = inull
let fz = g3[i]/(g3[i] - g3[i+1])
let vgs_null = vg[i] + fz*dv
let id_null = id[i] + fz*(id[i+1] - id[i])
let gm_null = gm[i] + fz*(gm[i+1] - gm[i])
let dens_op = 1e6*id_op/wum
let dens_null = 1e6*id_null/wum
let ratio_dens = dens_op/dens_null
let im1 = 1e3*id_op
let gmo = 1e3*gm_op
let gmn = 1e3*gm_null
let vip3 = sqrt(8*gm_op/abs(g3_op))
echo i_m1_op_ma = $&im1
echo op_density_ua_um = $&dens_op
echo gm_op_ms = $&gmo
echo gm3_op = $&g3_op
echo vip3_op_v = $&vip3
echo null_vgs = $&vgs_null
echo null_density_ua_um = $&dens_null
echo gm_null_ms = $&gmn
echo op_over_null_density = $&ratio_dens

* 3. DEGENERATED STAGE, TWO TONES AT SEVEN VB
setplot const
alter vct dc = $vc_h
alter vdr dc = $vtk_h
option reltol=1e-5
let nb = 7
let dvgs = vector(7)
let ddens = vector(7)
let dgm = vector(7)
let dg3 = vector(7)
let kb = 0
while kb < nb
  let vbk = $vb_h - 0.15 + 0.03*kb
  alter vbt dc = $&vbk
  op
  let vgsk = v(xst.g) - v(src_t)
  let densk = -1e6*i(vdr)/350
  set vgsk_h = "$&vgsk"
  set densk_h = "$&densk"
  tran 2p 30n 5n 2p
  linearize i(vdr)
  let x = -i(vdr)
  let nt = length(x)
  let tw = time
  let xx = x[0,nt-2]
  let tx = tw[0,nt-2]
  let w = 2*3.14159265358979*40e6
* DFT bins: the tones at 61 and 62 times 40 MHz, IM3 at 60 and 63
  let r1 = 2*mean(xx*cos(61*w*tx))
  let q1 = -2*mean(xx*sin(61*w*tx))
  let r2 = 2*mean(xx*cos(62*w*tx))
  let q2 = -2*mean(xx*sin(62*w*tx))
  let rl = 2*mean(xx*cos(60*w*tx))
  let ql = -2*mean(xx*sin(60*w*tx))
  let rh = 2*mean(xx*cos(63*w*tx))
  let qh = -2*mean(xx*sin(63*w*tx))
  let a1 = sqrt(r1^2 + q1^2)
  let a2 = sqrt(r2^2 + q2^2)
  let at = 0.025
* (the tone amplitude, as .param at)
* each product projected on its neighbouring tone's phase: the sign of gm3
  let cl = (rl*r1 + ql*q1)/a1
  let ch = (rh*r2 + qh*q2)/a2
  let g3k = 4*(cl + ch)/at^3
  let gmk = (a1 + a2)/(2*at)
  set g3k_h = "$&g3k"
  set gmk_h = "$&gmk"
  setplot const
  let dvgs[kb] = $vgsk_h
  let ddens[kb] = $densk_h
  let dg3[kb] = $g3k_h
  let dgm[kb] = $gmk_h
  let kb = kb + 1
end
* the stage at its operating VB (the sixth point)
let dgmo = 1e3*dgm[5]
let dg3o = dg3[5]
let dvip3 = sqrt(8*dgm[5]/abs(dg3[5]))
let dvgso = dvgs[5]
let ddenso = ddens[5]
echo deg_vgs_op = $&dvgso
echo deg_density_op_ua_um = $&ddenso
echo deg_gm_op_ms = $&dgmo
echo deg_gm3_op = $&dg3o
echo deg_vip3_op_v = $&dvip3
* the null: a fall of gm3 through zero against bias
let knull = -1
let kb = 0
while kb < nb - 1
  if dg3[kb] > 0
    if dg3[kb+1] <= 0
      let knull = kb
      break
    end
  end
  let kb = kb + 1
end
if knull < 0
  echo deg_null_found = 0
else
  let kb = knull
  let fz = dg3[kb]/(dg3[kb] - dg3[kb+1])
  let dvn = dvgs[kb] + fz*(dvgs[kb+1] - dvgs[kb])
  let ddn = ddens[kb] + fz*(ddens[kb+1] - ddens[kb])
  echo deg_null_found = 1
  echo deg_null_vgs = $&dvn
  echo deg_null_density_ua_um = $&ddn
end
print dvgs ddens dgm dg3
.endc
.end

Kelvane block bench: the input stage alone, its compression against current and switched aids
*
* The input stage of lna (lna_gate, lna_input, lna_source) from a 50 ohm source, VB and VC
* from lna_bias fed by IREF, M1's drain network (the cascode's drain D) held on the supply,
* an AC ground. Configurations, each a row of the table in the control block:
*   IREF scaled (390 uA x scale); switched extra Cex beside the 0.17 pF, two MIM branches
*   of 0.17 pF gate to source, each through an nfet switch; a switched shunt from RFIN to
*   VSS or from G to SRC, a DC-blocking MIM, a res_high_po and an nfet switch. A branch left
*   out is cut from its node by a 1 Tohm ideal resistor, so the base case is lna's stage.
* Each configuration runs an operating point, an AC point at 2.44 GHz and the tone bench's
* stepped single tone (benches/ladder.sp, 1 dB a step, 15 ps at most) from its row's first
* to its last step, and writes stage_op_K.raw, stage_ac_K.raw and stage_tone_K.raw.
* kelvane.stage prints for each: the stage current (M1 and M2) and the supply current with
* the bias block, M1's V_DS, Gm = |I_d/EMF| and its change from the base case (row 0), S11,
* and the input P1dB and IIP3 fitted by kelvane.tone from the drain current's fundamental;
* it writes the same as a table, stage_table.md. About 50 s of CPU a configuration.
.include ../ip/lna.sp

* CONFIGURATION: set by alterparam in the control block; a row of its table each
.param iscale=1 cexa=0 cexb=0 sgate=0 rfin=0 rgs=0 sshunt=0 lshunt=2.7

vdd vdd 0 {vdd}

* BIAS: the bias block from the reference
iref 0 iref {390u*iscale}
rref iref 0 1Meg
xbi iref vb vc vbsf vdd 0 lna_bias

* SOURCE: vtrim carries the AC drive, emf the stepped tone
vtrim port_s emf dc 0 ac 1
rp1 port_s port1 50 noisy=0
.include ladder.sp

* STAGE: the gate coil, lna_input and the source coil and route of ip/lna.sp
xgate port1 rfin lna_gate
xin rfin vb vc src d 0 0 0 0 0 vdd 0 lna_input
xsrc src 0 lna_source

* DRAIN: held on the supply; -i(vd) is the current the stage draws
vd d 0 dc {vdd} ac 0

* SWITCH: 40 um in 8 fingers, 19 ohm on at ss_cold with the gate at 1.62 V; one device
* with nf = 8, which is close enough for a switch in its linear region
.subckt stage_switch D G S VSS
XS D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=6.5 pd=46 ps=52
.ends stage_switch

* SWITCH GATES: on at the supply
vga ga 0 {vdd*sgate}
vsh gsh 0 {vdd*sshunt}

* EXTRA CEX A and B: 0.17 pF each, the drawn Cex's size, the switch on the source side so
* that it sees the full supply as V_GS
rca xin.g ca1 {1m + (1-cexa)*1T}
XCA ca1 ca2 sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XSA ca2 ga src 0 stage_switch
rcb xin.g cb1 {1m + (1-cexb)*1T}
XCB cb1 cb2 sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XSB cb2 ga src 0 stage_switch

* SHUNT AT RFIN: 2 pF DC block (33 ohm at 2.44 GHz), res_high_po 2.85 um wide
* (160 + 125 ohm/um of L at ss_cold), switch to VSS
rsr rfin sr1 {1m + (1-rfin)*1T}
XCR sr1 sr2 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XRR sr2 sr3 0 sky130_fd_pr__res_high_po W=2.85 L={lshunt}
XSR sr3 gsh 0 0 stage_switch

* SHUNT G TO SRC: the same branch across M1's gate and source
rsg xin.g sg1 {1m + (1-rgs)*1T}
XCG sg1 sg2 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XRG sg2 sg3 0 sky130_fd_pr__res_high_po W=2.85 L={lshunt}
XSG sg3 gsh src 0 stage_switch

.option reltol=1e-4
.control
* TABLE, a configuration a row: IREF scale; Cex branch A in place, B in place, their
* switches on; shunt at RFIN in place, shunt G-SRC in place, its switch on, its L in um
* (R at ss_cold 298, 499, 1001 ohm for L = 1.1, 2.7, 6.7); the ladder's first and last
* step (dBm), set from a first run to start 33 dB under IIP3 and end 2 to 3 dB past
* P1dB; a last step under the first runs no tone
* base: lna's stage
compose row0 values 1 0 0 0 0 0 0 2.7 (-35) (-9)
* (a) IREF x1.5
compose row1 values 1.5 0 0 0 0 0 0 2.7 (-33) (-8)
* (a) IREF x2
compose row2 values 2 0 0 0 0 0 0 2.7 (-33) (-7)
* (b) both Cex branches in place, switches off: no tone
compose row3 values 1 1 1 0 0 0 0 2.7 0 (-1)
* (b) Cex +0.17 pF
compose row4 values 1 1 0 1 0 0 0 2.7 (-34) (-8)
* (b) Cex +0.34 pF
compose row5 values 1 1 1 1 0 0 0 2.7 (-33) (-7)
* (c) shunt at RFIN in place, switch off: no tone
compose row6 values 1 0 0 0 1 0 0 2.7 0 (-1)
* (c) shunt at RFIN, 1000 ohm
compose row7 values 1 0 0 0 1 0 1 6.7 (-34) (-8)
* (c) shunt at RFIN, 500 ohm
compose row8 values 1 0 0 0 1 0 1 2.7 (-33) (-7)
* (c) shunt at RFIN, 300 ohm
compose row9 values 1 0 0 0 1 0 1 1.1 (-32) (-6)
* (c) shunt G-SRC in place, switch off: no tone
compose row10 values 1 0 0 0 0 1 0 2.7 0 (-1)
* (c) shunt G-SRC, 1000 ohm
compose row11 values 1 0 0 0 0 1 1 6.7 (-34) (-8)
* (c) shunt G-SRC, 500 ohm
compose row12 values 1 0 0 0 0 1 1 2.7 (-34) (-8)
* (c) shunt G-SRC, 300 ohm
compose row13 values 1 0 0 0 0 1 1 1.1 (-33) (-7)
* (d) IREF x1.5, Cex +0.17 pF
compose row14 values 1.5 1 0 1 0 0 0 2.7 (-32) (-6)
* (d) IREF x1.5, shunt G-SRC 1000 ohm
compose row15 values 1.5 0 0 0 0 1 1 6.7 (-33) (-7)
* (d) IREF x2, Cex +0.17 pF
compose row16 values 2 1 0 1 0 0 0 2.7 (-32) (-6)
* (d) IREF x2, shunt at RFIN 1000 ohm
compose row17 values 2 0 0 0 1 0 1 6.7 (-32) (-6)
* (d) IREF x2, shunt G-SRC 500 ohm
compose row18 values 2 0 0 0 0 1 1 2.7 (-32) (-6)
let nc = 19
let k = 0
while k < nc
  setplot const
  set kk = "$&k"
  let row = row{$kk}
  let v1 = row[0]
  let v2 = row[1]
  let v3 = row[2]
  let v4 = row[3]
  let v5 = row[4]
  let v6 = row[5]
  let v7 = row[6]
  let v8 = row[7]
  let ps = row[8]
  let pe = row[9]
  alterparam iscale = $&v1
  alterparam cexa = $&v2
  alterparam cexb = $&v3
  alterparam sgate = $&v4
  alterparam rfin = $&v5
  alterparam rgs = $&v6
  alterparam sshunt = $&v7
  alterparam lshunt = $&v8
  alterparam pstart = $&ps
  reset

* OPERATING POINT, with the configuration's row
  op
  let k_iscale = v1
  let k_cexa = v2
  let k_cexb = v3
  let k_sgate = v4
  let k_rfin = v5
  let k_rgs = v6
  let k_sshunt = v7
  let k_lshunt = v8
  let k_vds = v(xin.x) - v(src)
  let k_istage = -i(vd)
  let k_isupply = -i(vd) - i(vdd) + 390e-6*v1
  set oprow = ( k_iscale k_cexa k_cexb k_sgate k_rfin k_rgs k_sshunt k_lshunt )
  write stage_op_{$kk}.raw $oprow k_vds k_istage k_isupply

* SMALL SIGNAL at 2.44 GHz, 1 V of EMF
  ac lin 1 2.44e9 2.44e9
  write stage_ac_{$kk}.raw v(port1) i(vd)

* STEPPED TONE, from the step ps to the step pe; ladder.sp starts at 20.082 ns and
* steps every 20 cycles
  if pe >= ps
    let tstop = 20.082e-9 + (pe - ps + 1)*20/2.44e9
    tran 2p $&tstop 0 15p
    write stage_tone_{$kk}.raw v(emf) i(vd)
  end
  setplot const
  let k = k + 1
end
.endc
.end

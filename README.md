# Kelvane

Kelvane is a 2.4 GHz low-noise amplifier hard IP for the receive path of a Bluetooth radio on
SKY130. It is an inductively degenerated cascode input stage, a current-mirror bias fed from a
reference current, a drain LC tank centred by a two-bit MIM bank, and a source-follower buffer
that drives the mixer (150 fF) and a 50 ohm test port. A five-bit gain calibration code on
static pins T4..T0 steers up to 31 of the cascode's 50 units to VDD, so the radio holds the gain
inside the system budget's window (8 to about 8.6 dB) at every corner. The blocks are hand-written SPICE on the
kit's nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po and res_generic_po devices, and their
regular finger rows (20 to 25 identical devices each) are typed out by a short script,
ip/rows.py, into the ip/*_rows.sp files it generates. The coils are
lumped models with a Q of 10 at 2.4 GHz and sit outside the core. The core is drawn by one
klayout.db script (layout/lna_core.py), and every figure below is simulated on the netlist
extracted from that drawing.

The main figure is the input-referred IP3, at least -10 dBm at the worst corner. What sets this
design apart is a gate-source MIM (Cex) added to the noise-optimal input device. Cex lowers wT and
with it the matched stage's transconductance (45 mS), so M1's drain current swing stays inside its
6.4 mA bias up to the intercept. The device keeps W = 1/(3 w L Cox Rs) = 350 um and the coils
keep the 50 ohm match. The first cut without Cex read about -8 dBm at tt (a scratch stepped-tone run on
2026-12-25, schematic); with it the worst corner reads -4.5 dBm at full gain (the run of 2026-12-25) and -3.2 dBm at the trimmed gain in the results below
(doc/design-notes.md). `benches/blk_gm3.sp` shows M1 on the compressive side of
its gm3 null at each corner.

## Block diagram

```
            coils outside the core: lumped L + series R, Q = 10 at 2.4 GHz
 RF_IN --Lg--+                                   VDD --Ld--+
             |  lna_core                                   |
       RFIN  +--Cc--+-- M1 gate, Cex to source       TANK  +--+-- lna_tank: RL and Cfix to VDD,
                    |   (100 unit fingers)                 |  |   bank b0 b1 to VSS, 45 pF Cdec
            Rb      |   M2 cascode: 50 units     ----------+  +-- lna_buffer: M3 follower --> RF_OUT
   lna_bias o-/\/\--+   19 fixed at VC, 31 steered                     M4 sink (mirror)   150 fF + 50 ohm
                        to VDD by T4..T0 (16 8 4 2 1)
   IREF --> cascode replica: 6 M1 units + dummies under an M2 copy (VB), VC diode, VBSF for M4
        SRC  +-- M1 source --(route L)--Ls-- VSS
```

## Pins

| pin | direction | function |
|---|---|---|
| RF_IN | input | RF input, 50 ohm, through the gate coil Lg |
| RF_OUT | output | follower output to the mixer (150 fF) and the AC-coupled 50 ohm test port |
| IREF | input | reference current, 390 uA into the pin; the pin sits at about 0.84 V |
| B0, B1 | input | bank code, static CMOS levels (code = B0 + 2 B1) |
| T0 to T4 | input | gain calibration code, static CMOS levels (k = T0 + 2 T1 + 4 T2 + 8 T3 + 16 T4); k steers k of M2's 50 units to VDD, S21 by about 20 log((50-k)/50) |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

## Results

Figures from the extracted core (Magic, capacitance only) between the off-core coils, from
`signoff run signoff/lna.toml --release` (`make release`, started at 17:55 UTC on 2026-12-26 on the circuit and benches of ff8a66d, before its model slip was added; the
whole run, four corners and 16 mismatch samples at tt, and the planted slips; SIGNOFF PASS). Before
every RF bench the bench fixture trims the bank code at gain code 0 and then the gain code: the
largest code whose S21 across the band stays at least 8.05 dB (doc/design-notes.md, Gain trim).
The radio does the same at power-up and on every change of its temperature or supply reading (see
the datasheet, Gain calibration). The model rows compare the real-number model, built from the
schematic blocks, with the extracted circuit.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | worst |
|---|---|---|---|---|---|---|
| bank code chosen | | 0 | 1 | 0 | 0 | |
| gain code chosen (of 0 to 31) | | 14 | 7 | 18 | 22 | |
| S21 at gain code 0, 2.44 GHz (dB) | | 11.36 | 9.54 | 12.28 | 13.55 | |
| S21, lowest in band (dB) | >= 8 | 8.08 | 8.08 | 8.13 | 8.17 | 8.08 at ss_hot |
| S21, highest in band (dB) | project: <= 13.5 | 8.40 | 8.13 | 8.24 | 8.22 | 8.40 at tt |
| S11, highest in band (dB) | <= -7 | -17.5 | -19.4 | -16.1 | -16.9 | -16.1 at ss_cold |
| NF at 2.44 GHz, from .noise (dB) | <= 5 (stretch 3.5) | 3.79 | 4.03 | 3.53 | 3.86 | 4.03 at ss_hot |
| IIP3, stepped tone (dBm) | >= -10 (stretch -5) | -1.19 | -2.45 | -3.16 | -0.52 | -3.16 at ss_cold |
| IIP3, two tones (dBm) | project: >= -10 | -1.08 | -2.37 | -3.03 | -0.45 | -3.03 at ss_cold |
| system cascade with a -8.7 dBm mixer (dBm) | project: >= -17.5 | -17.12 | -16.98 | -17.10 | -17.02 | -17.12 at tt |
| input P1dB (dBm) | >= -22 | -10.6 | -12.0 | -12.8 | -9.5 | -12.8 at ss_cold |
| Rollett K, lowest 10 MHz-10 GHz | > 1 | 81.5 | 91.6 | 110.3 | 71.7 | 71.7 at ff_cold |
| abs(Delta), highest 10 MHz-10 GHz | < 1 | 0.58 | 0.57 | 0.59 | 0.64 | 0.64 at ff_cold |
| whole-circuit transient gain (dB) | >= 8 | 8.28 | 8.11 | 8.21 | 8.21 | 8.11 at ss_hot |
| supply current, idle (mA) | <= 14 at tt | 12.07 | | | | |
| smallest bank step (%) | project: >= 3 | 5.39 | 5.21 | 5.48 | 5.56 | 5.21 at ss_hot |
| model S21 at 2.44 GHz (dB) | >= 8 | 8.39 | 8.30 | 8.37 | 8.30 | 8.30 at ss_hot |
| model S21 error (dB) | <= 1 | 0.12 | 0.18 | 0.15 | 0.08 | 0.18 at ss_hot |
| model IIP3 error (dB) | <= 1 | 0.06 | 0.12 | 0.06 | 0.19 | 0.19 at ff_cold |

The system cascade is 10 log(1/(1/IIP3 + G/0.135 mW)) from the stepped tone, G its gain at
2.44 GHz: the specification's allocation, -17.5 dBm across lna and a -8.7 dBm mixer. Under mismatch
at tt (16 fixed-seed samples, each trimming itself to gain code 12, 13 or 14) S21 stays between
8.07 and 8.30 dB, IIP3 between -1.91 and -1.03 dBm, the cascade between -17.34 and -17.11 dBm, and
the supply current between 11.12 and 12.46 mA. The trim costs noise, since the gain it removes
weighs the tank and the follower more; the follower's gate stopper is therefore 10 ohm of n+ poly,
and the noise figure reads 3.53 to 4.03 dB, inside the 5 dB row at every corner and at every
crossing of the specification's ranges outside them (4.55 dB at worst, doc/design-notes.md,
Crossings). The stretch noise figure of 3.5 dB is missed at every corner (doc/design-notes.md,
Stretch noise figure). The drawn core (180 x 309 um, mostly MIM) passes DRC in KLayout and Magic
and LVS in `signoff run signoff/lna_core.toml`. The four planted slips are caught in the eight-core CI run on ff8a66d: the gate stopper
drawn narrow by nf (5.22 dB at ss_hot), the model reading its gain code with the bits reversed by
model_gain (2.27 dB at ss_hot), the bank switch tied to its drain by bank_step, and the trim's 16-unit group drawn with
its dump fingers on the tank by system_iip3 (-18.93 dBm at ff_cold); so is the layout slip (by
LVS). `signoff/pending` lists every open item with its reason, and CI prints it.

## Real-number model

model/lna_model.sv carries the gain a1, a third-order term a3 with its phase, held flat past its
peak, and seeded input-referred noise, on complex envelopes, one entry for each of the 32 gain
codes, which it takes on its port t (an X or Z there drives valid low). The model bench (`model`
in signoff/lna.toml, kelvane.model) writes its parameters at each corner from the blocks
simulated apart, the input block at each code, runs its two-tone bench in Icarus at the code the
whole circuit trimmed, and compares its S21 and intercept with the whole extracted circuit. The
datasheet lists the parameters per corner.

## Kelvane-D (lnad): the differential variant with a gain step

Kelvane-D is the differential variant for an 802.11b-capable radio (band 2.401 to 2.495 GHz,
channels 1 to 14), with a four-setting gain step for the radio's AGC. It is built beside lna
from the same units: each half is lna's input stage (the same M1 rows, Cex, DC block and gate
bias), lna's bias drives both halves, and lna's follower drives each output. The gain steps by
current steering. Each half's cascode is cut into 8 unit pairs of 21 um that share M1's drain,
one device of a pair to the tank and one to VDD, and the gain code sends 8, 4, 2 or 1 of the
units' current to the tank. The steps are 0, -6.02, -12.04 and -18.06 dB by device ratio, and the
on-width at M1's drain is 8 units in every setting, so M1's bias, its V_DS and the input match
do not move. A few static gates decode G1 G0, and inverters supplied from VC put each group's
gate line at VC or VSS. The gate lines are shared by the halves, so the signal cancels on them.
VC is made stiff by eight copies of lna's VC branch on one node (0.74 kohm instead of 5.9 kohm at
tt, 0.46 mA more), and the drivers switch make-before-break: a line rises in 14 to 31 ns, while
the line it releases falls through a 16 um long pull-down and takes 110 to 170 ns to reach half
(scratch copies of the step deck in plain ngspice, schematic, tt and ss_cold, 2026-12-25). A
code change thus takes its line charge from VDD, and M1's
current stays within 4 % of its final value (row mode_dip in the run tabled below).
The load is lna's 89 ohm from each side to VDD, so the common mode is loaded as hard as the
differential one. The fixed MIM sits across the pair, and each bank bit is a MIM from each side
to a plate with the switch between the plates, so the switch's resistance counts half a side.

```
            coils outside the core: lna's Lg, Ls and Ld with their routes, one set a side
 RF_INP --Lg--+  lnad_core                                  VDD --Ld--+--Ld-- VDD (centre tap)
              |  half P: lna's input stage; cascode as        TANKP   |          | TANKN
 RF_INN --Lg--+  8 steered unit pairs (4, 2, 1 and 1 fixed)     89 ohm to VDD a side; fixed MIM
              |  half N: the same, on the same gate lines       and the 2-bit bank across the pair
   SRCP/SRCN --Ls-- VSS                                         two lna followers --> RF_OUTP/RF_OUTN
   G1 G0 --> decode: each group's tank gate at VC or VSS, its VDD gate the other way
   IREF --> lna_bias for both halves, a second pfet copy so VBSF feeds both followers,
            and seven more VC branches on lna's VC node
```

| pin | direction | function |
|---|---|---|
| RF_INP, RF_INN | input | RF input, 100 ohm differential (the board's balun makes it), each through its gate coil |
| RF_OUTP, RF_OUTN | output | follower outputs: 150 fF a side to the differential mixer, and a 100 ohm differential test port through DC blocks |
| IREF | input | reference current, 390 uA into the pin, for both halves |
| B0, B1 | input | bank code, static CMOS levels; trimmed in the highest setting and kept |
| G0, G1 | input | gain code, static CMOS levels from the AGC: 3 is 0 dB, 2 is -6 dB, 1 is -12 dB, 0 is -18 dB |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

The core is drawn by layout/lnad_core.py with the same klayout.db primitives as lna_core
(layout/draw.py). It is 510 x 147 um (lnad_core.area_um2 in `signoff run
signoff/lnad_core.toml`, 2026-12-25), and the two blocks of VDD decoupling (45 pF) on its outer
sides take 36 % of that. Half P (layout/lnad_half.py: DC block, gate resistor, Cex, M1's five rows, the
steering row and the follower) is drawn once and placed again reflected as half N. The
tank (layout/lnad_tank.py), the bias, the decode and drivers, and the line MIMs with their
pull-downs are drawn once, on the axis or mirrored about it. Each steering row orders its 16
units so that groups A and B sit exactly on the row's centre and C and D 2.9 um either side of
it. The RF pins and the tank pins are on the upper edge (each SRC pin on its source bus), and
the outputs, IREF, G1, G0, B1, B0 and VSS on the lower one. The route inductances outside the
core (ip/lnad.sp) follow the drawn pin positions. signoff/lnad_core.toml signs off the core
alone, with DRC in both decks, LVS, extraction, its LEF and the band minimum of Sdd21. The
planted slip is one group-A tank unit drawn onto the VDD dump bus, and LVS catches it.

![lnad_core](doc/lnad_core_layout.png)

Its rows are the project's own, set from the 802.11b receiver requirements (IEEE 802.11, HR/DSSS
PHY, receiver specifications: minimum input level -76 dBm at 11 Mbit/s, maximum input level
-10 dBm), and live in signoff/lnad.toml on lna's locked corners. The figures are from the
extracted core (Magic, capacitance only) between the off-core coils. They come from
`signoff run signoff/lnad.toml`, started at 01:02 UTC on 2026-12-26 (the whole run: four corners,
16 mismatch samples at tt, the model bench and the planted slip, SIGNOFF PASS), and
`make lnad-table` tabled them. The transient benches were shortened after that run, for CI on
two cores; in the `.ci/run` of 2026-12-26 on 2e7042c no figure of this table moved by more than
0.06 dB against it, and the AC and noise figures not at all (doc/design-notes.md, CI on two
cores). doc/datasheet.md has Kelvane-D's own section: pins, the gain-code table, these figures,
the curves, the layout and the model's parameters. The bank code
is trimmed in the highest setting at each corner. Powers are differential, from and into
100 ohm.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | worst |
|---|---|---|---|---|---|---|
| bank code chosen (highest setting) | | 0 | 1 | 0 | 0 | |
| Sdd21, highest setting, lowest in band (dB) | >= 9 (stretch 10) | 11.06 | 9.43 | 11.46 | 12.92 | 9.43 at ss_hot |
| Sdd21, highest setting, highest in band (dB) | <= 14 | 11.20 | 9.58 | 11.86 | 13.24 | 13.24 at ff_cold |
| Sdd21 at 2.44 GHz, settings 3, 2, 1, 0 (dB) | | 11.16, 4.98, -0.92, -6.80 | 9.57, 3.45, -2.48, -8.40 | 11.76, 5.60, -0.29, -6.19 | 13.17, 6.91, 1.07, -4.77 | |
| largest gain step error against 6.02 dB (dB) | <= 1 | 0.17 | 0.10 | 0.14 | 0.24 | 0.24 at ff_cold |
| Sdd11, highest in band, every setting (dB) | <= -10 | -16.3 | -18.5 | -15.0 | -15.3 | -15.0 at ss_cold |
| \|Sdc21\| under Sdd21 at 2.44 GHz, every setting, no mismatch (dB) | >= 25 | 73.1 | 74.1 | 72.9 | 73.3 | 72.9 at ss_cold |
| NF at 2.44 GHz, highest setting, from .noise (dB) | <= 4.5 (stretch 3.5) | 3.28 | 4.12 | 2.67 | 2.38 | 4.12 at ss_hot |
| IIP3, highest setting (dBm) | >= -7 | -0.53 | -1.10 | -2.46 | 0.02 | -2.46 at ss_cold |
| input P1dB, highest setting (dBm) | | -10.5 | -10.7 | -12.3 | -10.4 | |
| IIP3, lowest setting (dBm) | >= 0 | 3.00 | 2.20 | 0.79 | 3.33 | 0.79 at ss_cold |
| input P1dB, lowest setting (dBm) | >= -10 | -6.07 | -7.44 | -8.99 | -4.94 | -8.99 at ss_cold |
| Rollett K of Sdd, lowest 10 MHz-10 GHz, every setting | > 1 | 396 | 621 | 436 | 322 | 322 at ff_cold |
| abs(Delta) of Sdd, highest | < 1 | 0.53 | 0.47 | 0.53 | 0.64 | 0.64 at ff_cold |
| Rollett K of Scc, lowest 10 MHz-10 GHz, every setting | > 1 | 21.3 | 23.9 | 27.9 | 19.5 | 19.5 at ff_cold |
| abs(Delta) of Scc, highest | < 1 | 0.49 | 0.47 | 0.49 | 0.59 | 0.59 at ff_cold |
| whole-circuit transient gain, highest setting (dB) | >= 9 | 11.16 | 9.55 | 11.72 | 13.14 | 9.55 at ss_hot |
| supply current, idle, highest setting (mA) | <= 26 at tt (stretch 18) | 23.14 | | | | |
| supply current, idle, lowest setting (mA) | <= 40 at tt | 23.19 | | | | |
| settling of M1's and the tank-side current after a code step, both ways (us) | <= 1 | 0.10 | 0.18 | 0.12 | 0.06 | 0.18 at ss_hot |
| M1's lowest current through a code change (3-0, 0-3, 1-2, 2-1), of its final | >= 0.8 | 0.986 | 0.994 | 0.987 | 0.965 | 0.965 at ff_cold |
| model Sdd21 against the circuit's at 2.44 GHz, worst of the four settings (dB) | <= 1 | 0.19 | 0.28 | 0.25 | 0.15 | 0.28 at ss_hot |
| model two-tone IIP3 against the circuit's stepped-tone fit, highest and lowest setting (dB) | <= 1 | 0.67 | 0.69 | 0.62 | 0.59 | 0.69 at ss_hot |
| model gain steps against 6.02 dB (dB) | <= 1 | 0.17 | 0.11 | 0.15 | 0.24 | 0.24 at ff_cold |

Under mismatch at tt (16 fixed-seed samples) Sdd21 stays between 10.74 and 11.26 dB, |Sdc21|
at least 35.9 dB under Sdd21 (the row asks 25 dB), the gain steps within 0.25 dB of 6.02 dB,
and the idle supply current (a tone-free power-up, bench idle) between 21.49 and 24.14 mA. The
stretch rows are printed as missed and gate nothing: Sdd21 of 10 dB (9.43 dB at ss_hot), the
noise figure of 3.5 dB (4.12 dB at ss_hot, one half's noise as in lna) and 18 mA (23.1 mA, two
lna halves' bias and the VC branches). The drawing costs 0.5 to 1.0 dB of Sdd21 against the
schematic run before it, and the wiring on the tank nodes moves the trim one code down at tt and
ss_hot (doc/design-notes.md). The lowest setting's linearity comes from lna's own stage with no boost or
switched aid: the stage-only bench showed it meets the rows, and each aid would have moved the
lowest gain step.

The middle settings' stepped tones are a make target, `make lnad-tones`, not a row. The table
is from its command, `signoff sim signoff/lnad.toml tone_mid --at setting=1,2`, run at the four
corners side by side from 22:59 UTC on 2026-12-25, on the extracted core:

| setting | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 2 (-6 dB) | IIP3 (dBm) | 1.72 | 1.03 | -0.19 | 2.06 |
| 2 (-6 dB) | input P1dB (dBm) | -7.54 | -8.46 | -9.84 | -6.87 |
| 1 (-12 dB) | IIP3 (dBm) | 2.62 | 1.85 | 0.53 | 2.94 |
| 1 (-12 dB) | input P1dB (dBm) | -6.47 | -7.70 | -9.17 | -5.50 |

The -10 dBm maximum input is met in the lowest setting, where the AGC puts it, and in the two
middle settings too, with 0.16 dB to spare in setting 2 at ss_cold.

**Real-number model.** model/lnad_model.sv is Kelvane-D's memoryless complex-envelope model,
differential in and out, with the gain code and the bank code as ports that may change while it
runs: per setting and bank code a gain a1, a third-order term a3 held flat past its peak, and
input-referred noise from `.noise`. The model bench (`model` in signoff/lnad.toml,
kelvane.lnad_model) writes its parameters at each corner from the blocks simulated apart (the
input pair's Gm and its steered fraction in each setting, simulated rather than set to n/8; the
tank's impedance at each code; the followers' gain; the pair's and the followers' stepped
tones), runs its two-tone bench in Icarus, and compares it with the whole extracted circuit in
the rows above. The model reads IIP3 0.6 to 0.7 dB above the circuit in the highest setting;
the design notes record what was tried.

**Planted slips.** tests/faults/steering_b_on_c.patch ties group B's tank gates to group C's
gate line in ip/lnad_input.sp and layout/lnad_half.py alike, so LVS still matches and setting 1
gains 4.2 dB; row gain_step catches it at every corner (4.34 to 4.38 dB against 1, in the run
above). signoff/lnad_core.toml's layout slip is caught by LVS.

`signoff run signoff/lnad.toml` took 14.2 minutes on eight cores in the run above, where the
model bench's four runs (about 9 minutes each) were queued behind the tone and step runs. With
the model rows listed first, those runs start first. The linearity rows (iip3_high, p1db_low,
iip3_low) read the model bench's own runs of the tone_high and tone_low decks on the extracted
core, fitted as kelvane.tone fits them, so each tone runs once a corner; signoff marks these rows
as met on the schematic, since the model bench also holds the schematic blocks, but their figures
are the extracted core's. At ss_cold the model bench's runs read -2.397, -8.986 and 0.788 dBm
against -2.409, -8.985 and 0.788 dBm from the tone benches' runs of the same decks on the same
commit (`signoff sim signoff/lnad.toml tone_high|tone_low --corner ss_cold`, 2026-12-26); the
model bench composes the decks with kelvane.deck rather than signoff's runner, and the cause of
the 0.011 dB was not traced. Kelvane-D's rows took 1532 s and its slip 71 s in the eight-core run
on ff8a66d (CI table below).
`signoff run signoff/lnad_core.toml` takes about 30 s with its slip.

## Sign-off

The project needs `signoff`, the sign-off command of this flow, installed on the machine
(`signoff help`). It runs the benches at the locked corners and mismatch samples and holds each
figure to the specification's limits in `signoff/lna.limits.toml`, an unchanged copy of the
locked file. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
`signoff/lna_core.toml` signs off the drawn core alone (DRC, LVS, extraction and its S21 row) and
`signoff/lna.toml` holds the whole specification and the project's own rows, the system cascade
among them; both end SIGNOFF PASS, and both pass their release bars (`make release`, which runs
`signoff run --release` on each, not part of CI; SIGNOFF PASS on 2026-12-26). The stretch noise
figure is printed as missed and gates nothing. The one item in `signoff/pending`, the two-core CI
time, is the project's own and is printed by CI. `signoff/lnad.toml` holds Kelvane-D's rows, which are the project's own and have
no locked file, on lna's corners and on the extracted core, and `signoff/lnad_core.toml` signs
off its drawn core alone; both end SIGNOFF PASS.

## Use

| command | what it does |
|---|---|
| `make` | the RF benches at tt and the results table (build/results_tt.md) |
| `make gds` | the drawn cores, build/gds/lna_core.gds and lnad_core.gds, from layout/lna_core.py and layout/lnad_core.py (klayout.db) |
| `make lef` | the LEF abstracts of both cores by Magic, build/lef/lna_core.lef and lnad_core.lef |
| `make test` | the measurement code's tests (pytest), the model's self-checking bench in Icarus, the GDS and LEF, then `signoff run` on each configuration in signoff/; this is the CI command |
| `make table` | every row at the four corners with its worst, from the last `signoff run signoff/lna.toml` |
| `make blocks` | the block benches at the four corners: mirror ratios, gm3 against bias (both on the schematic), tank centres (extracted); and S21 at each gain code at tt (extracted) |
| `make release` | `signoff run --release` on signoff/lna.toml and signoff/lna_core.toml, the release bars (not part of `make test`) |
| `make twotone` | two tones at 2.440 and 2.450 GHz at tt, on the extracted core |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (benches/crossings.toml); every crossing runs, and the target fails at the end if any missed a row |
| `make picture` | doc/lna_core_layout.png and doc/lnad_core_layout.png from the GDS |
| `make plots RUN="..."` | the datasheet's curves (doc/plots/) from the last `signoff run signoff/lna.toml`; RUN names that run |
| `make model-check` | the real-number models' self-checking benches in Icarus, lna's and Kelvane-D's (part of `make test`) |
| `make touchstone` | the S-parameters of the last sign-off runs, one file a corner (lna .s2p at the trimmed code, lnad .s4p a gain setting), into build/touchstone/ |
| `make stage` | lna's input stage alone at ss_cold: compression against M1's current and switched aids (schematic) |
| `make lnad` | Kelvane-D's benches at tt and their table (build/results_lnad_tt.md) |
| `make lnad-table` | every Kelvane-D row at the four corners with its worst, from the last `signoff run signoff/lnad.toml` |
| `make lnad-tones` | Kelvane-D's stepped tones in the middle gain settings at the four corners |
| `make lnad-plots RUN="..."` | Kelvane-D's datasheet curves (doc/plots/lnad_*.png) from the last `signoff run signoff/lnad.toml`; RUN names that run |
| `make lnad-mode-plot BEFORE=... AFTER=... RUN="..."` | M1's current through a code change from two step-bench runs, doc/plots/lnad_mode_change.png |
| `make rows` | types out the finger rows of ip/ again from ip/rows.py |

`make` and `make test` install the Python packages they need when one is missing (`make deps`), from
requirements.txt: numpy, scikit-rf, pytest, klayout (the Python module that draws the core) and
matplotlib (the datasheet plots, which a test draws). CI (`.ci/run`) installs make, Icarus
Verilog where it is missing and the packages of requirements.txt, and runs `make test`. It needs
signoff, ngspice, Magic, Netgen and the SKY130 kit under $PDK_ROOT on the machine.

A machine that runs CI may have two cores, and CI's limit is 120 minutes, so the two-core run is
to stay under 90. The runs below are `.ci/run` on a clean clone with an empty HOME on
2026-12-26, each with all four configurations SIGNOFF PASS (285 tests where the row does not
say otherwise):

| run | whole | tests | lna's rows | lna's slips | Kelvane-D's rows | Kelvane-D's slip |
|---|---|---|---|---|---|---|
| eight cores, on 2e7042c, before the gain code (253 tests) | 20.7 min | 111 s | 302 s | 112 s | 610 s | 26 s |
| pinned to two cores, on 2e7042c, before the gain code (253 tests) | 66.0 min | 99 s | 998 s | 356 s | 2364 s | 44 s |
| pinned to two cores, on 53ffb96, with the gain code; other runs on the remaining six cores for its first 35 minutes | 101.3 min | 156 s | 1536 s | 571 s | 3586 s | 67 s |
| eight cores, on 6e987bf, with the gain code | 43.2 min | 143 s | 630 s | 345 s | 1295 s | 49 s |
| eight cores, on ff8a66d, with the 10 ohm stopper, the model slip and Kelvane-D's tones once a corner (287 tests) | 64.9 min | 340 s | 1074 s | 646 s | 1532 s | 71 s |
| eight cores, on 0f7af62, with the plotting split (287 tests) | 60.0 min | 308 s | 976 s | 608 s | 1420 s | 72 s |

(`taskset -c 0,1 bash .ci/run`, so signoff runs two workers.) **The two-core time is open**, and
stands in signoff/pending. The run on 53ffb96 was over the 90-minute target; a second run on
1a8d006 with nothing else on the machine read lna's rows at the same pace (1562 s against
1536 s). Since then each of Kelvane-D's stepped tones runs once a corner, since its linearity
rows read the model bench's runs of the tone decks, and the stopper slip runs four noise benches
in place of four model benches, while the model slip runs four model benches. The machines
differ widely: Kelvane-D's rows, whose circuit did not change, took 3586 s on 53ffb96 against
2364 s on 2e7042c, and on the machine of ff8a66d a stepped-tone run took 180 to 230 s on two
pinned cores against about 73 s on that of 53ffb96 (the tests 224 s against 156 s). The two-core
run on ff8a66d was therefore stopped after 35 minutes, in lna's rows, and not timed. lna_core's
and lnad_core's checks with their slips take under two minutes each. Before the transients were
shortened, the two-core run took 125.5 minutes on 00ea162 (with other runs on the remaining six
cores); doc/design-notes.md (CI on two cores) gives what was shortened and every row's figure
before and after.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one hand-written subcircuit a file: lna_input, lna_bias, lna_tank, lna_buffer, lna_core, lna_coil (with the off-core coils and routes), lna, and Kelvane-D's lnad_input, lnad_bias, lnad_tank, lnad_buffer, lnad_core, lnad, with the gate drivers that both products' steering uses (lnad_drivers); the finger rows in *_rows.sp, lna's steering groups among them (lna_steer_rows.sp), are generated by ip/rows.py, and say so |
| model/ | lna_model.sv and lnad_model.sv, the real-number SystemVerilog models, each with its two-tone bench and its self-checking bench |
| layout/ | draw.py, the drawing primitives; lna_core.py and lnad_core.py, the klayout.db scripts that draw the cores, lnad_core's half (lnad_half.py) and tank (lnad_tank.py); core_png.py, the pictures |
| benches/ | ngspice decks: sp, noise, tone, func, twotone, the shared fixture, the model bench's block decks model_*, the block benches blk_* (blk_trim the gain code's steps), the crossings configuration, and Kelvane-D's decks lnad_* on their own fixture, its model bench's block decks lnad_model_* among them |
| kelvane/ | measurement code (numpy, scikit-rf): raw files, S-parameters, K, the tone fit, NF, two tones, corners, the model benches (kelvane.model, kelvane.lnad_model), the datasheet plots (kelvane.plots, which runs lna's curves in kelvane.lna_plots, Kelvane-D's in kelvane.lnad_plots and the mode change in kelvane.mode_plot, on the axes and run readers of kelvane.plot_common), mixed-mode S-parameters and gain steps (kelvane.mixedmode, kelvane.lnad_sp), the step bench's settling (kelvane.step), the stage bench (kelvane.stage) and the Touchstone files (kelvane.touchstone) |
| tests/ | pytest tests; tests/cases/ holds the decks they run, tests/faults/ the planted slips |
| signoff/ | the sign-off configurations (lna.toml, lna_core.toml, lnad.toml, lnad_core.toml), the locked limits and the pending list |
| doc/ | datasheet, design notes, design review table (design_review.rst) |

# Kelvane 2.4 GHz LNA: datasheet

Kelvane is a single-ended 2.4 GHz low-noise amplifier for the receive path of a Bluetooth radio
on SKY130. It takes a 50 ohm antenna port and drives the mixer input (150 fF) beside a 50 ohm
test port. The gain is centred by a two-bit capacitor bank and held inside the system budget's
window by a five-bit gain calibration code, both set by the radio at power-up and on every
change of its temperature or supply reading.
Its differential variant with a four-setting gain step, Kelvane-D (lnad), has its own section
at the end.

Every figure of lna below comes from the core extracted from its drawing (Magic, capacitance
only) between the off-core coils and the route estimates of ip/lna.sp, from
`signoff run signoff/lna.toml --release` (`make release`) started at 17:55 UTC on 2026-12-26, on the
circuit and benches of ff8a66d (SIGNOFF PASS), unless a table names another run. Noise figures come from ngspice's `.noise`
analysis at 2.44 GHz, referred to a 290 K source. The model's figures come from the real-number
model, whose parameters the model bench takes from the schematic blocks (each with the extracted
wiring of its own nets). The worst column is picked by kelvane.corners.

## Pins

| pin | layer | direction | function |
|---|---|---|---|
| RF_IN (core RFIN) | met4, left edge | input | RF input, 50 ohm, through the off-core gate coil Lg |
| SRC | met4, lower edge | | M1's source, to the off-core source coil Ls |
| TANK | met4, left edge | | the drain tank, to the off-core drain coil Ld from VDD |
| RF_OUT | met4, right edge | output | follower output to the mixer (150 fF) and the AC-coupled 50 ohm test port |
| IREF | met4, lower edge | input | reference current, 390 uA into the pin; the pin sits at about 0.84 V |
| B0, B1 | met2, right edge | input | bank code, static CMOS levels (code = B0 + 2 B1) |
| T0 to T4 | met2, lower edge (x 101.9 to 103.9 um, 0.5 um pitch) | input | gain calibration code, static CMOS levels (k = T0 + 2 T1 + 4 T2 + 8 T3 + 16 T4); set by the radio (section Gain calibration) |
| VDD | met4, left edge | supply | 1.62 to 1.98 V |
| VSS | met3, the ring round the core | ground | |

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current into IREF | 390 uA |
| band | 2.400 to 2.4835 GHz |
| off-core coils | Lg 7.3 nH, Ls 0.56 nH (with 20 pH of on-chip route, 0.58 nH), Ld 1.2 nH, Q of 10 at 2.4 GHz |
| supply feed behind the figures | 1 ohm and 1 nH from the supply source to VDD |
| core area | 180.0 x 309.2 um = 55656 um2 (drawn, with its VSS ring; not binding) |

## Characterised figures

Before every RF bench the bench fixture trims the bank code at gain code 0, then the gain code
(section Gain calibration).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | worst | unit | source |
|---|---|---|---|---|---|---|---|---|
| corner (process, VDD, temperature, poly and MIM) | | tt, 1.80 V, 27 C | ss, 1.62 V, 85 C, low | ss, 1.62 V, -40 C, high | ff, 1.98 V, -40 C, high | | | |
| bank code after the trim | | 0 | 1 | 0 | 0 | | | extracted |
| gain code after the trim | | 14 | 7 | 18 | 22 | | | extracted |
| S21, lowest in band | >= 8 | 8.08 | 8.08 | 8.13 | 8.17 | 8.08 at ss_hot | dB | extracted |
| S21, highest in band | project: <= 13.5 | 8.40 | 8.13 | 8.24 | 8.22 | 8.40 at tt | dB | extracted |
| S11, highest in band | <= -7 | -17.5 | -19.4 | -16.1 | -16.9 | -16.1 at ss_cold | dB | extracted |
| noise figure at 2.44 GHz | <= 5 (stretch 3.5) | 3.79 | 4.03 | 3.53 | 3.86 | 4.03 at ss_hot | dB | extracted, .noise |
| input IP3, stepped single tone | >= -10 (stretch -5) | -1.19 | -2.45 | -3.16 | -0.52 | -3.16 at ss_cold | dBm | extracted |
| input IP3, two tones 2.440/2.450 GHz | project: >= -10 | -1.08 | -2.37 | -3.03 | -0.45 | -3.03 at ss_cold | dBm | extracted |
| system cascade with a -8.7 dBm mixer | project: >= -17.5 | -17.12 | -16.98 | -17.10 | -17.02 | -17.12 at tt | dBm | extracted |
| input 1 dB compression | >= -22 | -10.6 | -12.0 | -12.8 | -9.5 | -12.8 at ss_cold | dBm | extracted |
| Rollett K, lowest 10 MHz to 10 GHz | > 1 | 81.5 | 91.6 | 110.3 | 71.7 | 71.7 at ff_cold | | extracted |
| abs(Delta), highest 10 MHz to 10 GHz | < 1 | 0.58 | 0.57 | 0.59 | 0.64 | 0.64 at ff_cold | | extracted |
| whole-circuit transient gain | >= 8 | 8.28 | 8.11 | 8.21 | 8.21 | 8.11 at ss_hot | dB | extracted |
| supply current, idle | <= 14 at tt | 12.07 | | | | | mA | extracted |
| smallest bank step | project: >= 3 | 5.39 | 5.21 | 5.48 | 5.56 | 5.21 at ss_hot | % | extracted |
| model S21 at 2.44 GHz | >= 8 | 8.39 | 8.30 | 8.37 | 8.30 | 8.30 at ss_hot | dB | model |
| model S21 against the circuit's | <= 1 | 0.12 | 0.18 | 0.15 | 0.08 | 0.18 at ss_hot | dB | model, extracted |
| model two-tone IIP3 against the circuit's stepped-tone fit | <= 1 | 0.06 | 0.12 | 0.06 | 0.19 | 0.19 at ff_cold | dB | model, extracted |

Under mismatch (16 fixed-seed samples at tt, each trimming its own gain code: 12 in three samples,
13 in five, 14 in eight) S21 stays between 8.07 and 8.30 dB, the input IP3 between -1.91 and
-1.03 dBm, the system cascade between -17.34 and -17.11 dBm and the supply current between 11.12
and 12.46 mA. The trim raises the noise figure, since the gain it removes weighs the tank and the
follower more: the model bench's composed blocks read 1.91 to 3.35 dB at gain code 0 and 3.43 to
3.93 dB at the trimmed code over the four corners (the same run). The follower's gate stopper is
10 ohm of n+ poly, which keeps the noise figure inside 5 dB at the hot, 1.62 V crossings with high
passives, where the 105 ohm stopper it replaced left 5.11 and 5.30 dB (section Crossings). The
stretch noise figure of 3.5 dB is still missed at every corner (3.53 dB at ss_cold, 4.03 dB at
ss_hot); the design notes record the attempts at it (section Stretch noise figure).

## Curves

Each plot is drawn by kelvane.plots (`make plots`) from the sign-off run named above, on the
extracted core, and names that run under its title.

![S21 and S11](plots/sparams.png)

![Noise figure](plots/noise_figure.png)

![Stepped single tone](plots/single_tone.png)

![Stability](plots/stability.png)

The stepped-tone plot shows tt beside the corner of the lowest IIP3 (ss_cold), where the
linearity rows are decided: the output fundamental at each step, the fitted small-signal line and
the third-order line from the fit's a3, their intercept, and the input 1 dB point. Rollett K
is lowest near 0.65 GHz, below the band, where the 1 nH of the supply feed resonates with the
core's 45 pF of decoupling, so the minimum moves with the package's supply feed.

## S-parameter files

`make touchstone` writes the S-parameters of the last `signoff run signoff/lna.toml` into
build/touchstone/, one two-port file a corner (lna_CORNER.s2p, 10 MHz to 10 GHz, 50 ohm, at the
corner's trimmed bank and gain codes, which the file's comment names), for the radio's system simulation.
lna's files include the supply feed of Operating conditions. They are written from the same port runs as the sp bench's figures and are not
committed. Where a `signoff run signoff/lnad.toml` exists the target also writes Kelvane-D's single-ended
four-ports, lnad_CORNER_gN.s4p for each gain setting N, with the port order RF_INP, RF_INN,
RF_OUTP, RF_OUTN in the comment.

## Real-number model

model/lna_model.sv is a memoryless complex-envelope model of the LNA, for system simulation, with
the gain code as its port t ({T4..T0}). Its input is the source EMF behind 50 ohm and its output
the voltage at RF_OUT into 150 fF and the 50 ohm port, both as envelopes in volts peak about the
carrier:

    y = a1[t] x + (3/4) a3[t] |x|^2 x

held flat past the peak of |y|, with Gaussian input-referred noise of density e_n^2[t] added to
x from a seeded stream. S21 = 2 |a1[t]|. An X or Z on t drives valid low for that sample. It
reads a parameter file (the bank code, the trimmed gain code, then one line a gain code t with
a1, a3 and e_n^2) and samples on each rising clock edge at SAMPLE_HZ. The model bench writes that
file at each corner from the blocks simulated apart: Gm of the input stage with its coils from
the 50 ohm port at each gain code (drain held at VDD), so that Gm[t]/Gm[0] is the share of M1's
current the code leaves on the tank; the tank's impedance at each bank code behind the supply
route, with the stage's output admittance and the follower's input admittance across it and the
dumped current's return through VDD; the follower's gain into its load; the stepped tones of the
stage and of the follower at the tank amplitude each step reaches; and the three blocks' noise
from `.noise`. The whole circuit's run gives the bank and gain codes, and the model's two-tone
bench runs at that gain code. Its parameters in the sign-off run:

| parameter | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| bank code, gain code | 0, 12 | 1, 5 | 0, 16 | 0, 20 | |
| Gm of the input stage at the gain code | 52.3 | 49.3 | 52.3 | 55.9 | mS |
| share of M1's current on the tank, Gm[t]/Gm[0] | 0.762 | 0.901 | 0.683 | 0.603 | |
| drain impedance | 52.2 | 48.7 | 58.6 | 57.2 | ohm |
| follower gain | 0.637 | 0.608 | 0.626 | 0.680 | |
| model S21 (2 abs(a1)) at the gain code | 8.46 | 8.40 | 8.36 | 8.37 | dB |
| model S21 at gain codes 0 and 31 | 11.05, 2.36 | 9.40, 0.62 | 11.89, 3.34 | 13.10, 4.48 | dB |
| abs(a3) | 5.98 | 7.55 | 8.98 | 4.79 | 1/V^2 |
| phase of a3 against a1 | -160.5 | -164.4 | -159.6 | -156.9 | degrees |
| input-referred noise e_n | 1.19 | 1.22 | 1.11 | 1.19 | nV/sqrt(Hz) |
| model noise figure | 4.41 | 4.58 | 4.07 | 4.42 | dB |
| model two-tone IIP3 (Icarus) | -1.36 | -2.41 | -3.18 | -0.45 | dBm |
| the circuit's stepped-tone IIP3 | -1.37 | -2.60 | -3.20 | -0.68 | dBm |

The model's noise figure is an estimate from the blocks' `.noise` runs; the circuit's own is in
the table above. Over all 32 codes the model's S21 stays within 0.08 to 0.18 dB of the circuit's
(codes_err_db of the model bench). `make model-check` runs the model's self-checking bench in
Icarus against the closed forms of its equations (gain at several codes, intercept, clamp, noise
variance, reset, unknown codes and outputs).

## Gain calibration

The system budget asks for -17.5 dBm of input IP3 across the LNA and the mixer, with
1/IIP3_sys = 1/IIP3_lna + G/IIP3_mixer in milliwatts and G the LNA's gain; with the budget's
-8.7 dBm mixer that allows at most about 8.6 dB of LNA gain, while S21 must stay at least 8 dB
across the band. Untrimmed, the gain spans 9.5 to 13.6 dB at 2.44 GHz over the corners, and
one die's gain moves 0.8 dB with supply alone (ss devices at -40 C with high passives read
11.56-11.74 dB at 1.62 V and 12.38 dB at 1.98 V untrimmed, in a run with the earlier 105 ohm gate
stopper). A code set once at test therefore cannot hold the
window: **the radio sets the gain code at power-up and again on every change of its temperature
or supply reading**. The trim leaves S21 as little as 0.08 dB above
8 dB, and a held code's gain moves with supply (the 0.8 dB above) and with temperature, so a code
holds the 8 dB row only at the supply and temperature at which it was set. The radio sets the
gain code after the bank code, as the benches do at every corner, crossing and mismatch sample:

1. with T4..T0 at 0, the bank code B1 B0 of the highest S21 at 2.44 GHz;
2. then the largest gain code k whose S21 across 2.400-2.4835 GHz stays at least 8.05 dB (8 dB
   and a 0.05 dB guard for the transient's gain against S21); where code 0 misses it, code 0.

The procedure assumes that the radio reads S21 across the band to within the 0.05 dB guard; a
larger reading error can put S21 below 8 dB or, added to the bound, the gain above the cascade's
8.6 dB.

Code k steers k of M2's 50 units to VDD, S21 by about 20 log((50-k)/50), 0.18 dB a step at
code 0 and 0.30 dB at code 20, monotonic by construction. The codes the benches chose, and the
cascade at each:

| corner | bank code | gain code | S21 at code 0, 2.44 GHz (dB) | S21 in band, trimmed (dB) | LNA IIP3 (dBm) | cascade with a -8.7 dBm mixer (dBm) | mixer IIP3 for -17.5 dBm (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 14 | 11.36 | 8.08 to 8.40 | -1.19 | -17.12 | -9.1 |
| ss_hot | 1 | 7 | 9.54 | 8.08 to 8.13 | -2.45 | -16.98 | -9.2 |
| ss_cold | 0 | 18 | 12.28 | 8.13 to 8.24 | -3.16 | -17.10 | -9.1 |
| ff_cold | 0 | 22 | 13.55 | 8.17 to 8.22 | -0.52 | -17.02 | -9.2 |

The 16 mismatch samples at tt chose codes 12 to 14. At the crossings of the specification's
ranges the codes run from 8 to 20 (next section). Untrimmed, ff_cold's gain (13.55 dB at
2.44 GHz) would pass the project's 13.5 dB ceiling; the ceiling is judged, as every row, at the
code the radio sets.

## Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges, with the bank and gain codes trimmed at each (the nine crossings of `make crossings`, run
side by side, and `signoff sim benches/crossings.toml tone --corner CORNER` at the three crossings
likeliest to hurt linearity, 2026-12-26, extracted; the mirror bench on the schematic since it
reads device currents). Every crossing found its codes (gain codes 8 to 20), every block works
and every row of the specification holds. The worst figures there are:

| figure | worst crossing | value |
|---|---|---|
| S21, lowest in band | ff, 1.62 V, 85 C, low passives | 8.06 dB |
| S21, highest in band | ss, 1.62 V, 85 C, high passives | 8.39 dB |
| S11, highest in band | ff, 1.62 V, 85 C, high passives | -14.0 dB |
| noise figure | ss, 1.62 V, 85 C, high passives | 4.55 dB (4.46 dB with ff devices there) |
| input IP3 | ss, 1.62 V, -40 C, low passives | -3.38 dBm |
| system cascade with a -8.7 dBm mixer | ss, 1.98 V, -40 C, high passives | -17.09 dBm |
| Rollett K, lowest | ff, 1.98 V, -40 C, low passives | 52.2 |
| I(M1)/(100/6 IREF) | ss, 1.62 V, -40 C, low passives | 0.969 |
| M1 V_DS | ss, 1.62 V, -40 C, low passives | 0.26 V |

With the follower's earlier 105 ohm gate stopper the noise figure read 5.30 and 5.11 dB at the
two hot, 1.62 V crossings with high passives, above the 5 dB row; the 10 ohm stopper mends them
(doc/design-notes.md, Crossings).

## Bias and start-up

The reference current enters a cascode replica of the input stage, drawn from M1's own unit on
M1's finger grid, so M1 carries (100/6) IREF at its own V_DS. The follower's sink M4R sits in the
middle of M4's first row. The bias has no self-biased loop that can rest at zero current: IREF
pulls VB up until the replica conducts. The whole-circuit transient (`benches/func.sp`) ramps the
supply in 100 ns and the reference from 50 to 150 ns. M1's gate then follows VB through the
12 kohm gate resistor into the 4 pF DC block, which takes about 0.5 us at the high poly and MIM
corners, so the idle current is read from 700 to 800 ns and the tone follows at 820 ns.

## Block benches

These are design aids and gate nothing, except blk_tank's smallest step, which row bank_step
holds in the sign-off run. blk_tank and blk_trim ran on the extracted core with the 10 ohm gate
stopper, each at the codes its fixture trimmed (`signoff sim signoff/lna.toml BENCH --corner
CORNER`, 2026-12-26). blk_mirror and blk_gm3 ran on the schematic, since they read device
currents, before the stopper changed (blk_mirror with the gain trim on 2026-12-26, blk_gm3 at tt
on 2026-12-26 and at the other three corners with `make blocks` on 2026-12-25, before the trim;
at tt the run of 2026-12-26 read the stage's Gm 0.1 mS below that run and the rest the same to
the printed digits). The stopper carries no DC current and sits after the tank, so their bias
figures and M1's stage are the same circuit's.

| figure | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| I(M1) / (100/6 IREF) | 0.991 | 0.976 | 0.980 | 1.028 | |
| I(M4) / (40 I(M4R)) | 0.988 | 0.968 | 0.968 | 1.004 | |
| follower current I(M4) | 5.30 | 4.67 | 4.53 | 6.39 | mA |
| M1 V_DS, M1 replica V_DS | 0.389, 0.343 | 0.368, 0.337 | 0.259, 0.232 | 0.395, 0.332 | V |
| tank centre, codes 0 / 1 / 2 / 3 (extracted) | 2.62 / 2.41 / 2.25 / 2.13 | 2.74 / 2.53 / 2.38 / 2.25 | 2.49 / 2.29 / 2.14 / 2.01 | 2.51 / 2.30 / 2.15 / 2.02 | GHz |
| tank loaded Q at code 1 (extracted) | 3.05 | 2.77 | 3.31 | 3.29 | |
| M1 current density, operating point | 18.6 | 18.3 | 18.5 | 19.3 | uA/um |
| M1 current density at its gm3 null (at its V_DS) | 13.4 | 12.1 | 10.8 | 14.8 | uA/um |
| M1's own intercept (gate-source peak) | 0.69 | 0.66 | 0.54 | 0.73 | V |
| degenerated stage: Gm, intercept at the gate | 46.1, 0.62 | 42.1, 0.61 | 47.7, 0.53 | 50.3, 0.66 | mS, V |

M1 sits 1.3 to 1.7 times above the current density of its own gm3 null, on the compressive
side, at every corner. The bank spans 20 to 22 % in steps of 6.6 to 7.2 % on average, the
smallest 5.2 to 5.6 %. blk_trim at tt (extracted) reads S21 at 2.44 GHz from 11.36 dB at gain
code 0 to 2.70 dB at code 31, each step up to 0.26 dB deeper than 20 log((50-k)/50), the deepest
-8.66 dB against -8.40 dB.

## Layout

![lna_core](lna_core_layout.png)

The picture is made by layout/core_png.py from the GDS that layout/lna_core.py writes
(`make picture`). The decoupling MIMs fill the upper half. Below them, from the left, are the
DC block, the M1 column with the bias replica under it and the steering row of M2's 81 fingers
on top of it (the groups of the gain code about the row's centre, one dump finger on the row's
right end, a dummy at each end), the row's eleven gate lines, the trim drivers and inverters
above them, and the ten line MIMs beside and above (never over X or TANK); to the right the bias
block and its bypass MIMs, and above those the tank's fixed MIMs, the bank, its switches and the
follower. T0 to T4 leave on the lower edge on met2.
`signoff run signoff/lna_core.toml --release` (`make release`, 2026-12-26) finds no DRC error in KLayout or
Magic, an LVS match, and S21 with the extracted core, at the gain code the fixture trims, of at
least 8.11 dB at every corner (8.11 dB at ss_cold, gain code 16) (row core_s21).

## Kelvane-D (lnad): the differential variant with a gain step

Kelvane-D is the differential LNA for an 802.11b-capable radio on SKY130 (band 2.401 to
2.495 GHz, channels 1 to 14), built beside lna from the same units: each half is lna's input
stage, with lna's bias for both halves, lna's tank load a side with the fixed MIM and the bank
across the pair, and lna's follower on each output. The radio's AGC picks one of four gain
settings with the static gain code G1 G0; the steps come from current steering, 8, 4, 2 or 1 of
each half's eight cascode unit pairs taking M1's current to the tank and the rest to VDD, so M1,
its bias and the input match are the same in every setting. The bank code B1 B0 is trimmed
in the highest setting at start-up and kept.

Every figure in this section comes from the core extracted from its drawing
(layout/lnad_core.py; Magic, capacitance only) between the off-core coils and route estimates
of ip/lnad.sp, from `signoff run signoff/lnad.toml` started at 01:02 UTC on 2026-12-26
(SIGNOFF PASS, 14.2 minutes on eight cores), unless a paragraph names another run. The
transient benches were shortened after that run, for CI on two cores; in the `.ci/run` of
2026-12-26 on 2e7042c no figure of this section moved by more than 0.06 dB against it, and the
AC and noise figures not at all (doc/design-notes.md, CI on two cores). The model's
figures come from model/lnad_model.sv, whose parameters that run's model bench took from the
schematic blocks. Powers are differential, from and into 100 ohm; the rows are the project's
own, in signoff/lnad.toml.

### Pins

| pin | layer, edge | direction | function |
|---|---|---|---|
| RF_INP, RF_INN (core RFINP, RFINN) | met4, upper edge | input | RF input, 100 ohm differential (the board's balun makes it), each through its off-core gate coil |
| SRCP, SRCN | met4, upper edge | | each half's M1 source bus, to its off-core source coil |
| TANKP, TANKN | met4, upper edge | | the tank, each side to its off-core drain coil from the VDD centre tap |
| RF_OUTP, RF_OUTN | met4, lower edge | output | follower outputs: 150 fF a side to the differential mixer, and a 100 ohm differential test port through DC blocks |
| IREF | met4, lower edge | input | reference current, 390 uA into the pin, for both halves |
| G1, G0 | met4, lower edge | input | gain code, static CMOS levels from the AGC (table below) |
| B1, B0 | met4, lower edge | input | bank code, static CMOS levels (code = B0 + 2 B1) |
| VDD | met5, upper edge | supply | 1.62 to 1.98 V |
| VSS | met3, lower edge, on the VSS ring round the core | ground | |

### Gain code

| G1 G0 | setting | cascode units to the tank, of 8 a half | nominal | Sdd21 at 2.44 GHz, tt / ss_hot / ss_cold / ff_cold (dB) |
|---|---|---|---|---|
| 1 1 | 3, highest | 8 (groups A, B, C, D) | 0 dB | 11.16 / 9.57 / 11.76 / 13.17 |
| 1 0 | 2 | 4 (B, C, D) | -6.02 dB | 4.98 / 3.45 / 5.60 / 6.91 |
| 0 1 | 1 | 2 (C, D) | -12.04 dB | -0.92 / -2.48 / -0.29 / 1.07 |
| 0 0 | 0, lowest | 1 (D) | -18.06 dB | -6.80 / -8.40 / -6.19 / -4.77 |

A code change settles within 0.18 us (M1's and the tank-side current within 2 % of final, both
ways), and M1's current stays above 0.96 of its final value through it.

### Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current into IREF | 390 uA |
| band | 2.401 to 2.495 GHz |
| source and test port | 100 ohm differential (50 ohm a side); 150 fF a side of mixer load |
| off-core coils, one set a side | Lg 7.3 nH, Ls 0.566 nH (with 14 pH of on-chip route), Ld 1.2 nH from the VDD centre tap, Q of 10 at 2.4 GHz |
| core area | 510 x 147 um = 74970 um2 (drawn, with its VSS ring; `signoff run signoff/lnad_core.toml`, 2026-12-25) |

### Characterised figures

The bank code is trimmed in the highest setting at each corner before every RF bench.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | worst | unit |
|---|---|---|---|---|---|---|---|
| bank code after the trim | | 0 | 1 | 0 | 0 | | |
| Sdd21, highest setting, lowest in band | >= 9 (stretch 10) | 11.06 | 9.43 | 11.46 | 12.92 | 9.43 at ss_hot | dB |
| Sdd21, highest setting, highest in band | <= 14 | 11.20 | 9.58 | 11.86 | 13.24 | 13.24 at ff_cold | dB |
| largest gain step error against 6.02 dB | <= 1 | 0.17 | 0.10 | 0.14 | 0.24 | 0.24 at ff_cold | dB |
| Sdd11, highest in band, every setting | <= -10 | -16.3 | -18.5 | -15.0 | -15.3 | -15.0 at ss_cold | dB |
| abs(Sdc21) under Sdd21 at 2.44 GHz, every setting, no mismatch | >= 25 | 73.1 | 74.1 | 72.9 | 73.3 | 72.9 at ss_cold | dB |
| noise figure at 2.44 GHz, highest setting, from .noise | <= 4.5 (stretch 3.5) | 3.28 | 4.12 | 2.67 | 2.38 | 4.12 at ss_hot | dB |
| input IP3, highest setting, stepped tone | >= -7 | -0.53 | -1.10 | -2.46 | 0.02 | -2.46 at ss_cold | dBm |
| input 1 dB compression, highest setting | | -10.4 | -10.7 | -12.3 | -10.5 | | dBm |
| input IP3, lowest setting | >= 0 | 3.00 | 2.20 | 0.79 | 3.33 | 0.79 at ss_cold | dBm |
| input 1 dB compression, lowest setting | >= -10 | -6.07 | -7.44 | -8.99 | -4.94 | -8.99 at ss_cold | dBm |
| Rollett K of Sdd, lowest 10 MHz to 10 GHz, every setting | > 1 | 396 | 621 | 436 | 322 | 322 at ff_cold | |
| abs(Delta) of Sdd, highest | < 1 | 0.53 | 0.47 | 0.53 | 0.64 | 0.64 at ff_cold | |
| Rollett K of Scc, lowest 10 MHz to 10 GHz, every setting | > 1 | 21.3 | 23.9 | 27.9 | 19.5 | 19.5 at ff_cold | |
| abs(Delta) of Scc, highest | < 1 | 0.49 | 0.47 | 0.49 | 0.59 | 0.59 at ff_cold | |
| whole-circuit transient gain, highest setting | >= 9 | 11.16 | 9.55 | 11.72 | 13.14 | 9.55 at ss_hot | dB |
| supply current, idle, highest setting | <= 26 at tt (stretch 18) | 23.14 | | | | | mA |
| supply current, idle, lowest setting | <= 40 at tt | 23.19 | | | | | mA |
| settling after a code step, 3 to 0 / 0 to 3 | <= 1 | 0.10 / 0.08 | 0.18 / 0.16 | 0.12 / 0.09 | 0.06 / 0.04 | 0.18 at ss_hot | us |
| M1's lowest current through a code change, of its final | >= 0.8 | 0.986 | 0.994 | 0.987 | 0.965 | 0.965 at ff_cold | |
| model Sdd21 against the circuit's, worst of the four settings | <= 1 | 0.19 | 0.28 | 0.25 | 0.15 | 0.28 at ss_hot | dB |
| model two-tone IIP3 against the circuit's stepped-tone fit, worse of highest and lowest | <= 1 | 0.67 | 0.69 | 0.62 | 0.59 | 0.69 at ss_hot | dB |
| model gain steps against 6.02 dB | <= 1 | 0.17 | 0.11 | 0.15 | 0.24 | 0.24 at ff_cold | dB |

Under mismatch at tt (16 fixed-seed samples) Sdd21 stays between 10.74 and 11.26 dB, abs(Sdc21)
at least 35.9 dB under Sdd21 across the band, the gain steps within 0.25 dB of 6.02 dB, and the
idle supply current between 21.49 and 24.14 mA. The stretch rows are printed as missed and gate
nothing: Sdd21 of 10 dB (9.43 dB at ss_hot), the noise figure of 3.5 dB (4.12 dB at ss_hot) and
18 mA (23.14 mA).

The middle settings' stepped tones are a make target, `make lnad-tones`
(`signoff sim signoff/lnad.toml tone_mid --at setting=1,2` at the four corners, run from 22:59
UTC on 2026-12-25 on the same extracted core; the circuit has not changed since):

| setting | figure | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|---|
| 2 | input IP3 | 1.72 | 1.03 | -0.19 | 2.06 | dBm |
| 2 | input 1 dB compression | -7.54 | -8.46 | -9.84 | -6.87 | dBm |
| 1 | input IP3 | 2.62 | 1.85 | 0.53 | 2.94 | dBm |
| 1 | input 1 dB compression | -6.47 | -7.70 | -9.17 | -5.50 | dBm |

The 802.11b maximum input of -10 dBm is met in the lowest setting, where the AGC puts it, and in
the two middle settings too.

### Curves

Each plot is drawn by kelvane.plots (`make lnad-plots RUN="..."`) from the sign-off run named
above, on the extracted core, and names that run under its title. The Sdd plots show tt and the
corner with the lowest Sdd21 in band, ss_hot, picked from the run's figures; the stepped-tone plot
shows, in each setting, tt beside the corner of that setting's lowest IIP3, where the linearity
rows are decided, picked from the fits of the four corners' tone runs (since 2026-12-26 the
tone_high and tone_low decks as the model bench runs them, whose fits the linearity rows read).
The stepped-tone plot is
drawn from the run of `signoff run signoff/lnad.toml` in `.ci/run` on a clean clone of 53ffb96
(2026-12-26), whose figures its legend gives (within 0.06 dB of the table's).

![Sdd21 in the four settings](plots/lnad_sdd21.png)

![Sdd11 in the four settings](plots/lnad_sdd11.png)

![Noise figure, highest setting](plots/lnad_noise_figure.png)

![Stepped tones, highest and lowest setting](plots/lnad_tones.png)

![Gain code change](plots/lnad_mode_waveform.png)

The Sdd curves are drawn from a 2 to 3 GHz sweep a setting and the band sweep the rows read;
the noise figure from a 2 to 3 GHz `.noise` sweep beside the 2.44 GHz point the row reads. The
stepped-tone plot shows the differential output's fundamental at each step, the fitted
small-signal and third-order lines, their intercept and the input 1 dB point. The mode-change
plot shows M1's current (both halves) and the differential output through the 3-to-0 change at
1 us and the 0-to-3 change at 2.5 us of the step bench, at tt, with its 50 ns tone window 1 us
after each change. The waveform before the make-before-break drivers and the stiff VC is
in plots/lnad_mode_change.png (design notes, Kelvane-D: circuit and benches).

### S-parameter files

`make touchstone` writes, from the last `signoff run signoff/lnad.toml`, a single-ended
four-port for each corner and gain setting into build/touchstone/, lnad_CORNER_gN.s4p (N = 3 the
highest), 10 MHz to 10 GHz, 50 ohm a port, port order RF_INP, RF_INN, RF_OUTP, RF_OUTN, at the
corner's trimmed bank code, which the file's comment names. They come from the extracted core's
port runs of the sp bench, and are not committed; a radio simulator turns them into the
mixed-mode parameters above.

### Layout

![lnad_core](lnad_core_layout.png)

The picture is made by layout/core_png.py from the GDS that layout/lnad_core.py writes
(`make picture`). Half P (DC block, gate resistor, Cex, M1's five rows, the steering row and the
follower) is drawn once and placed again reflected as half N; the tank, the bias, the decode and
gate drivers, and the gate lines' MIMs are drawn once on the axis or mirrored about it; the VDD
decoupling (45 pF) fills the two outer blocks. `signoff run signoff/lnad_core.toml`
(2026-12-25) finds no DRC error in KLayout or Magic, an LVS match, writes the LEF
(build/lef/lnad_core.lef by `make lef`), and reads Sdd21 with the extracted core of at least
9.43 dB at every corner (row core_sdd21).

### Real-number model

model/lnad_model.sv is a memoryless complex-envelope model of Kelvane-D for the radio's top
level, with the gain code and the bank code as ports that may change while it runs:

| port | direction | meaning |
|---|---|---|
| clk, rst_n | input | one sample each rising edge at SAMPLE_HZ; asynchronous reset |
| g[1:0] | input | gain code {G1, G0}; the next sample uses the new setting |
| b[1:0] | input | bank code {B1, B0} |
| inp_i, inp_q, inn_i, inn_q | input real | the EMFs of the two sides of the 100 ohm differential source, envelopes, volts peak |
| outp_i, outp_q, outn_i, outn_q | output real | RF_OUTP and RF_OUTN into 150 fF and 50 ohm a side, envelopes, volts peak |
| valid | output | low after reset and for a sample whose g or b is unknown |

    x = (inp - inn) + n,   y = (a1 + (3/4) a3 |x|^2) x,   outp = y/2,   outn = -y/2

with x held at the peak of |y| beyond it, Sdd21 = 2 |a1|, and n Gaussian input-referred noise
of density e_n^2 from a seeded stream. a1, a3 and e_n^2 are read for each setting and bank code
(16 entries) from a parameter file. It does not model the circuit's settling after a code change
(at most 0.18 us above) or its mode conversion (abs(Sdc21) 73 dB under Sdd21).

The model bench (`kelvane.lnad_model`, bench `model` in signoff/lnad.toml) writes that file at
each corner from the blocks simulated apart, each with the extracted wiring of its own nets:
the input pair with its coils from the 100 ohm source and its drains held at VDD, giving Gm in
the highest setting, the steered fraction of each setting against it, the pair's output
admittance and drain noise current in each setting; the tank's differential impedance and
noise at each bank code; the followers' gain, input admittance and noise into their loads; and
the stepped tones of the pair (highest setting, scaled by each setting's fraction) and of the
followers at the tank amplitudes each step reaches. a1 of every entry is
-Gm f Z_drain A_buf, with Z_drain the tank's impedance with the pair's output and the
followers' input admittance across it; a3 comes from the composed stepped tone at the trimmed
code and is held, against a1, at the other codes; e_n^2 is the three blocks' `.noise` referred
to the EMF. The bench trims the code on the composed blocks, runs its two-tone bench in Icarus
(gain code switched while running, then two tones at 2.44 GHz +-5 MHz of -30 dBm each in the
highest setting and -24 dBm each in the lowest), and compares with the whole extracted circuit:
Sdd21 at 2.44 GHz in each setting and the stepped-tone fits of the highest and the lowest
setting on the ladders of their rows. Its figures in the sign-off run, at the trimmed code:

| parameter | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| bank code trimmed on the blocks (the circuit's) | 0 (0) | 1 (1) | 0 (0) | 0 (0) | |
| Gm of the input pair, highest setting | 26.1 | 24.6 | 26.1 | 27.9 | mS |
| steered fraction abs(f), settings 2 / 1 / 0 | 0.5001 / 0.2502 / 0.1253 | 0.5001 / 0.2502 / 0.1254 | 0.5001 / 0.2501 / 0.1253 | 0.5001 / 0.2501 / 0.1252 | |
| drain impedance, highest setting | 111.8 | 104.7 | 122.7 | 121.7 | ohm |
| follower gain, differential | 0.634 | 0.603 | 0.623 | 0.681 | |
| model Sdd21, settings 3 / 2 / 1 / 0 | 11.36 / 5.17 / -0.73 / -6.62 | 9.83 / 3.70 / -2.23 / -8.16 | 12.00 / 5.83 / -0.07 / -5.97 | 13.32 / 7.06 / 1.22 / -4.64 | dB |
| abs(a3), settings 3 / 0 | 2.96 / 0.178 | 2.81 / 0.182 | 5.03 / 0.331 | 3.36 / 0.199 | 1/V^2 |
| phase of a3 against a1, settings 3 / 0 | -162.3 / -158.5 | -165.8 / -161.9 | -161.7 / -156.7 | -157.8 / -154.7 | degrees |
| input-referred e_n, settings 3 / 2 / 1 / 0 | 1.31 / 2.32 / 4.18 / 7.79 | 1.55 / 2.74 / 5.01 / 9.45 | 1.14 / 2.01 / 3.60 / 6.67 | 1.07 / 1.92 / 3.40 / 6.18 | nV/sqrt(Hz) |
| model noise figure, settings 3 / 2 / 1 / 0 | 3.17 / 6.38 / 10.75 / 15.90 | 3.96 / 7.55 / 12.22 / 17.54 | 2.59 / 5.47 / 9.58 / 14.59 | 2.35 / 5.20 / 9.15 / 13.95 | dB |
| model two-tone IIP3, highest / lowest setting (Icarus) | 0.14 / 3.35 | -0.39 / 2.48 | -1.83 / 0.98 | 0.58 / 3.87 | dBm |
| the circuit's stepped-tone IIP3, highest / lowest | -0.53 / 3.00 | -1.08 / 2.21 | -2.45 / 0.79 | -0.01 / 3.33 | dBm |

The steered fractions are simulated, not set to n/8; their phases are 0.5 to 3.6 degrees. The
model's IIP3 reads 0.6 to 0.7 dB above the circuit's in the highest setting and 0.2 to 0.5 dB in
the lowest: the model is that much optimistic about intermodulation (design notes, Kelvane-D:
the model). Its noise figure is an estimate from the blocks' `.noise` runs (3.17 dB at tt in the
highest setting, against the circuit's 3.28 dB); in the lower settings the tank and the
followers' noise behind less gain raise it, which 802.11b's strong-signal settings allow.
`make model-check` runs the model's self-checking bench in Icarus against the closed forms of
its equations (each entry's gain, a code switched mid-run, the clamp, the noise variance,
outp = -outn, a common-mode input, an unknown code).

A planted slip guards the steering: tests/faults/steering_b_on_c.patch ties group B's tank
gates to group C's line in the schematic and the drawing alike (LVS still matches), so setting
1 gains 4.2 dB; `signoff run signoff/lnad.toml` applies it to a copy, rebuilds the GDS and
finds row gain_step failing at every corner (4.34 to 4.38 dB against 1 in the run above).

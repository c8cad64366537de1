# Kelvane 2.4 GHz LNA: datasheet

Kelvane is a single-ended 2.4 GHz low-noise amplifier for the receive path of a Bluetooth radio
on SKY130. It takes a 50 ohm antenna port and drives the mixer input (150 fF) beside a 50 ohm
test port. The gain is centred by a two-bit capacitor bank that the radio trims at start-up.
Its differential variant with a four-setting gain step, Kelvane-D (lnad), has its own section
at the end.

Every figure of lna below comes from the core extracted from its drawing (Magic, capacitance
only) between the off-core coils and the route estimates of ip/lna.sp, from
`signoff run signoff/lna.toml` started at 12:26 UTC on 2026-12-25 (SIGNOFF PASS), unless a table
names another run. The transient benches were shortened after that run, for CI on two cores; in
the `.ci/run` of 2026-12-26 on 2e7042c no figure of lna's tables in dB or dBm moved by more than
0.06 dB against it, the model's abs(a3) by at most 0.6 % and its phase by at most 1.2 degrees,
and the AC and noise figures not at all (doc/design-notes.md, CI on two cores). Noise figures
come from ngspice's `.noise` analysis at 2.44 GHz, referred to a 290 K source. The model's
figures come from the real-number model, whose parameters the model bench takes from the
schematic blocks (each with the extracted wiring of its own nets). The worst column is picked by
kelvane.corners through `make table`.

## Pins

| pin | layer | direction | function |
|---|---|---|---|
| RF_IN (core RFIN) | met4, left edge | input | RF input, 50 ohm, through the off-core gate coil Lg |
| SRC | met4, lower edge | | M1's source, to the off-core source coil Ls |
| TANK | met4, left edge | | the drain tank, to the off-core drain coil Ld from VDD |
| RF_OUT | met4, right edge | output | follower output to the mixer (150 fF) and the AC-coupled 50 ohm test port |
| IREF | met4, lower edge | input | reference current, 390 uA into the pin; the pin sits at about 0.84 V |
| B0, B1 | met2, right edge | input | bank code, static CMOS levels (code = B0 + 2 B1) |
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
| core area | 180.0 x 273.2 um = 49176 um2 (drawn, with its VSS ring; not binding) |

## Characterised figures

The bank code is trimmed at each corner before every RF bench.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | worst | unit | source |
|---|---|---|---|---|---|---|---|---|
| corner (process, VDD, temperature, poly and MIM) | | tt, 1.80 V, 27 C | ss, 1.62 V, 85 C, low | ss, 1.62 V, -40 C, high | ff, 1.98 V, -40 C, high | | | |
| bank code after the trim | | 0 | 1 | 0 | 0 | | | extracted |
| S21, lowest in band | >= 8 | 10.77 | 9.22 | 11.56 | 12.80 | 9.22 at ss_hot | dB | extracted |
| S21, highest in band | project: <= 13.5 | 10.99 | 9.29 | 11.74 | 12.93 | 12.93 at ff_cold | dB | extracted |
| S11, highest in band | <= -7 | -15.5 | -17.5 | -14.4 | -14.6 | -14.4 at ss_cold | dB | extracted |
| noise figure at 2.44 GHz | <= 5 (stretch 3.5) | 3.30 | 4.15 | 2.64 | 2.40 | 4.15 at ss_hot | dB | extracted, .noise |
| input IP3, stepped single tone | >= -10 (stretch -5) | -2.26 | -2.97 | -4.51 | -1.99 | -4.51 at ss_cold | dBm | extracted |
| input IP3, two tones 2.440/2.450 GHz | project: >= -10 | -2.20 | -2.88 | -4.51 | -2.08 | -4.51 at ss_cold | dBm | extracted |
| input 1 dB compression | >= -22 | -12.0 | -12.6 | -14.5 | -12.1 | -14.5 at ss_cold | dBm | extracted |
| Rollett K, lowest 10 MHz to 10 GHz | > 1 | 48.3 | 51.9 | 62.0 | 42.8 | 42.8 at ff_cold | | extracted |
| abs(Delta), highest 10 MHz to 10 GHz | < 1 | 0.53 | 0.48 | 0.53 | 0.63 | 0.63 at ff_cold | | extracted |
| whole-circuit transient gain | >= 8 | 10.91 | 9.26 | 11.68 | 12.89 | 9.26 at ss_hot | dB | extracted |
| supply current, idle | <= 14 at tt | 12.06 | | | | | mA | extracted |
| smallest bank step | project: >= 3 | 5.39 | 5.22 | 5.47 | 5.54 | 5.22 at ss_hot | % | extracted |
| model S21 at 2.44 GHz | >= 8 | 11.13 | 9.63 | 11.85 | 13.02 | 9.63 at ss_hot | dB | model |
| model S21 against the circuit's | <= 1 | 0.22 | 0.36 | 0.15 | 0.11 | 0.36 at ss_hot | dB | model, extracted |
| model two-tone IIP3 against the circuit's stepped-tone fit | <= 1 | 0.07 | 0.06 | 0.20 | 0.13 | 0.20 at ss_cold | dB | model, extracted |

Under mismatch (16 fixed-seed samples at tt) S21 stays between 10.52 and 11.00 dB, the input IP3
between -2.95 and -1.81 dBm and the supply current between 11.21 and 12.84 mA. The stretch noise
figure of 3.5 dB is missed at ss_hot; the design notes record three attempts at it (section
Stretch noise figure). The func bench has since been given coarser steps while idle; run again at
the four corners with `signoff sim signoff/lna.toml func` (2026-12-25) it reads the same idle
currents and the same gains within 0.003 dB.

The extracted two-tone run at typical (`make twotone`, tones of -30 dBm at 2.440 and 2.450 GHz,
2026-12-25) reads an input IP3 of -2.20 dBm, with the third-order products at -55.8 and
-55.6 dBc, as the twotone bench does in the sign-off run.

## Curves

Each plot is drawn by kelvane.plots (`make plots`) from the sign-off run named above, on the
extracted core, and names that run under its title.

![S21 and S11](plots/sparams.png)

![Noise figure](plots/noise_figure.png)

![Stepped single tone](plots/single_tone.png)

![Stability](plots/stability.png)

The stepped-tone plot shows the output fundamental at each step, the fitted small-signal line
and the third-order line from the fit's a3, their intercept, and the input 1 dB point. Rollett K
is lowest near 0.65 GHz, below the band, where the drain tank and the gate network are both far
from resonance.

## S-parameter files

`make touchstone` writes the S-parameters of the last `signoff run signoff/lna.toml` into
build/touchstone/, one two-port file a corner (lna_CORNER.s2p, 10 MHz to 10 GHz, 50 ohm, at the
corner's trimmed bank code, which the file's comment names), for the radio's system simulation.
They are written from the same port runs as the sp bench's figures and are not committed. Where
a `signoff run signoff/lnad.toml` exists the target also writes Kelvane-D's single-ended
four-ports, lnad_CORNER_gN.s4p for each gain setting N, with the port order RF_INP, RF_INN,
RF_OUTP, RF_OUTN in the comment.

## Real-number model

model/lna_model.sv is a memoryless complex-envelope model of the LNA at its trimmed code, for
system simulation. Its input is the source EMF behind 50 ohm and its output the voltage at
RF_OUT into 150 fF and the 50 ohm port, both as envelopes in volts peak about the carrier:

    y = a1 x + (3/4) a3 |x|^2 x

held flat past the peak of |y|, with Gaussian input-referred noise of density e_n^2 added to x
from a seeded stream. S21 = 2 |a1|. It reads a1, a3 and e_n^2 from a parameter file (code, a1_re,
a1_im, a3_re, a3_im, en2, one a line) and samples on each rising clock edge at SAMPLE_HZ. The
model bench writes that file at each corner from the blocks simulated apart: Gm of the input
stage with its coils from the 50 ohm port (drain held at VDD), the tank's impedance at each code
with the stage's output admittance and the follower's input admittance across it, the follower's
gain into its load, the stepped tones of the stage and of the follower at the tank amplitude
each step reaches, and the three blocks' noise from `.noise`. The bench trims the code on the
composed blocks. Its parameters in the sign-off run:

| parameter | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| code | 0 | 1 | 0 | 0 | |
| Gm of the input stage | 52.4 | 49.4 | 52.4 | 56.0 | mS |
| drain impedance | 54.0 | 50.4 | 59.7 | 58.9 | ohm |
| follower gain | 0.637 | 0.608 | 0.626 | 0.680 | |
| model S21 (2 abs(a1)) | 11.13 | 9.63 | 11.85 | 13.02 | dB |
| abs(a3) | 10.2 | 9.7 | 17.4 | 11.5 | 1/V^2 |
| phase of a3 against a1 | -162.5 | -165.6 | -161.3 | -159.0 | degrees |
| input-referred noise e_n | 0.93 | 1.10 | 0.81 | 0.76 | nV/sqrt(Hz) |
| model noise figure | 3.20 | 3.99 | 2.60 | 2.38 | dB |
| model two-tone IIP3 (Icarus) | -2.33 | -2.89 | -4.31 | -1.90 | dBm |
| the circuit's stepped-tone IIP3 | -2.26 | -2.95 | -4.50 | -2.03 | dBm |

The model's noise figure is an estimate from the blocks' `.noise` runs; the circuit's own is in
the table above. `make model-check` runs the model's self-checking bench in Icarus against the
closed forms of its equations (gain, intercept, clamp, noise variance, reset and unknown
outputs).

## Gain and the mixer

The system budget asks for -17.5 dBm of input IP3 across the LNA and the mixer, with
1/IIP3_sys = 1/IIP3_lna + G/IIP3_mixer in milliwatts and G the LNA's gain. Kelvane's gain reaches
12.9 dB at ff_cold, so the mixer must reach the IIP3 below at each corner. The plan's -8.7 dBm
mixer serves only ss_hot, and it would need at most 8.6 dB of LNA gain at every corner. The
design notes (section Gain spread) price a bias that tracks the poly and the mobility.

| corner | highest S21 (dB) | LNA IIP3 (dBm) | mixer IIP3 needed (dBm) |
|---|---|---|---|
| tt | 10.99 | -2.26 | -6.4 |
| ss_hot | 9.29 | -2.97 | -8.1 |
| ss_cold | 11.74 | -4.51 | -5.5 |
| ff_cold | 12.93 | -1.99 | -4.5 |

## Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges (`make crossings` and `signoff sim benches/crossings.toml tone --corner CORNER`,
2026-12-25, extracted; the mirror bench on the schematic since it reads device currents). Every
row of the specification holds there, and every block works. They were run before the
schematics' finger rows were written one device a finger; that change leaves the extracted
figures as they were, while the mirror ratios below come from the earlier schematic. The worst
figures there are:

| figure | worst crossing | value |
|---|---|---|
| S21, lowest in band | ff, 1.62 V, 85 C, low passives | 9.35 dB |
| S21, highest in band | ss, 1.98 V, -40 C, high passives | 12.38 dB |
| S11, highest in band | ff, 1.62 V, 85 C, high passives | -12.6 dB |
| noise figure | ff, 1.62 V, 85 C, low passives | 3.97 dB |
| input IP3 | ss, 1.62 V, -40 C, low passives | -3.99 dBm |
| Rollett K, lowest | ff, 1.98 V, -40 C, low passives | 32.4 |
| I(M1)/(100/6 IREF) | ss, 1.62 V, -40 C, low passives | 0.970 |
| M1 V_DS | ss, 1.62 V, -40 C, low passives | 0.26 V |

## Bias and start-up

The reference current enters a cascode replica of the input stage, drawn from M1's own unit on
M1's finger grid, so M1 carries (100/6) IREF at its own V_DS. The follower's sink M4R sits in the
middle of M4's first row. The bias has no self-biased loop that can rest at zero current: IREF
pulls VB up until the replica conducts. The whole-circuit transient (`benches/func.sp`) ramps the
supply in 100 ns and the reference from 50 to 150 ns. M1's gate then follows VB through the
12 kohm gate resistor into the 4 pF DC block, which takes about 0.5 us at the high poly and MIM
corners, so the idle current is read from 700 to 800 ns and the tone follows at 820 ns.

## Block benches

From `make blocks` on 2026-12-25, after the schematics' rows were written one device a finger:
blk_mirror and blk_gm3 on the schematic, since they read device currents and inner nodes, and
blk_tank on the extracted core. These are design aids and gate nothing, except blk_tank's
smallest step, which row bank_step holds in the sign-off run.

| figure | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| I(M1) / (100/6 IREF) | 0.990 | 0.976 | 0.980 | 1.027 | |
| I(M4) / (40 I(M4R)) | 0.988 | 0.968 | 0.968 | 1.003 | |
| follower current I(M4) | 5.29 | 4.67 | 4.52 | 6.39 | mA |
| M1 V_DS, M1 replica V_DS | 0.389, 0.343 | 0.367, 0.337 | 0.258, 0.232 | 0.395, 0.332 | V |
| tank centre, codes 0 / 1 / 2 / 3 (extracted) | 2.61 / 2.40 / 2.25 / 2.12 | 2.74 / 2.53 / 2.37 / 2.24 | 2.49 / 2.28 / 2.13 / 2.01 | 2.50 / 2.29 / 2.13 / 2.01 | GHz |
| tank loaded Q at code 1 (extracted) | 2.95 | 2.66 | 3.21 | 3.21 | |
| M1 current density, operating point | 18.6 | 18.3 | 18.5 | 19.3 | uA/um |
| M1 current density at its gm3 null (at its V_DS) | 13.4 | 12.1 | 10.8 | 14.8 | uA/um |
| M1's own intercept (gate-source peak) | 0.69 | 0.66 | 0.54 | 0.73 | V |
| degenerated stage: Gm, intercept at the gate | 46.2, 0.62 | 42.1, 0.61 | 47.7, 0.53 | 50.3, 0.66 | mS, V |

M1 sits 1.3 to 1.7 times above the current density of its own gm3 null, on the compressive
side, at every corner. The bank spans 20 to 22 % in steps of 6.7 to 7.2 % on average, the
smallest 5.2 to 5.5 %.

## Layout

![lna_core](lna_core_layout.png)

The picture is made by layout/core_png.py from the GDS that layout/lna_core.py writes
(`make picture`). The decoupling MIMs fill the upper two thirds. Below them, from the left, are
the DC block, the M1 and M2 column with the bias replica under M1, the bias block and its bypass
MIMs, and above those the tank's fixed MIMs, the bank, its switches and the follower.
`signoff run signoff/lna_core.toml` (2026-12-25) finds no DRC error in KLayout or Magic, an LVS
match, and S21 with the extracted core of at least 9.22 dB at every corner (row core_s21).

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
above, on the extracted core, and names that run under its title. The worst corner is the one
with the lowest Sdd21 in band, ss_hot, picked from the run's figures.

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

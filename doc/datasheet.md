# Kelvane 2.4 GHz LNA: datasheet

Kelvane is a single-ended 2.4 GHz low-noise amplifier for the receive path of a Bluetooth radio
on SKY130. It takes a 50 ohm antenna port and drives the mixer input (150 fF) beside a 50 ohm
test port. The gain is centred by a two-bit capacitor bank that the radio trims at start-up.

Every figure below comes from the core extracted from its drawing (Magic, capacitance only)
between the off-core coils and the route estimates of ip/lna.sp, from
`signoff run signoff/lna.toml` started at 12:26 UTC on 2026-12-25 (SIGNOFF PASS), unless a table
names another run. Noise figures come from ngspice's `.noise` analysis at 2.44 GHz, referred to a
290 K source. The model's figures come from the real-number model, whose parameters the model
bench takes from the schematic blocks (each with the extracted wiring of its own nets). The
worst column is picked by kelvane.corners through `make table`.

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

# Kelvane

Kelvane is a 2.4 GHz low-noise amplifier hard IP for the receive path of a Bluetooth radio on
SKY130. It is an inductively degenerated cascode input stage, a current-mirror bias fed from a
reference current, a drain LC tank centred by a two-bit MIM bank, and a source-follower buffer
that drives the mixer (150 fF) and a 50 ohm test port. The circuit is hand-written SPICE on the
kit's nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po and res_generic_po devices. The coils are
lumped models with a Q of 10 at 2.4 GHz and sit outside the core. The core is drawn by one
klayout.db script (layout/lna_core.py), and every figure below is simulated on the netlist
extracted from that drawing.

The main figure is the input-referred IP3, at least -10 dBm at the worst corner. What sets this
design apart is a gate-source MIM (Cex) added to the noise-optimal input device. Cex lowers wT and
with it the matched stage's transconductance (45 mS), so M1's drain current swing stays inside its
6.4 mA bias up to the intercept. The device keeps W = 1/(3 w L Cox Rs) = 350 um and the coils
keep the 50 ohm match. The first cut without Cex read about -8 dBm at tt (a scratch stepped-tone run on
2026-12-25, schematic); with it the worst corner reads -4.5 dBm in the results below
(doc/design-notes.md). `benches/blk_gm3.sp` shows M1 on the compressive side of
its gm3 null at each corner.

## Block diagram

```
            coils outside the core: lumped L + series R, Q = 10 at 2.4 GHz
 RF_IN --Lg--+                                   VDD --Ld--+
             |  lna_core                                   |
       RFIN  +--Cc--+-- M1 gate, Cex to source       TANK  +--+-- lna_tank: RL and Cfix to VDD,
                    |   (100 unit fingers)                 |  |   bank b0 b1 to VSS, 45 pF Cdec
            Rb      |   M2 cascode, gate at VC   ----------+  +-- lna_buffer: M3 follower --> RF_OUT
   lna_bias o-/\/\--+                                               M4 sink (mirror)   150 fF + 50 ohm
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
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

## Results

Figures from the extracted core (Magic, capacitance only) between the off-core coils, from
`signoff run signoff/lna.toml` started at 12:26 UTC on 2026-12-25 (the whole run, four corners
and 16 mismatch samples at tt; SIGNOFF PASS), tabled by `make table`, which picks each row's
worst corner. The bank code is trimmed at each corner before every RF bench. The model rows
compare the real-number model, built from the schematic blocks, with the extracted circuit.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | worst |
|---|---|---|---|---|---|---|
| bank code chosen | | 0 | 1 | 0 | 0 | |
| S21, lowest in band (dB) | >= 8 | 10.77 | 9.22 | 11.56 | 12.80 | 9.22 at ss_hot |
| S21, highest in band (dB) | project: <= 13.5 | 10.99 | 9.29 | 11.74 | 12.93 | 12.93 at ff_cold |
| S11, highest in band (dB) | <= -7 | -15.5 | -17.5 | -14.4 | -14.6 | -14.4 at ss_cold |
| NF at 2.44 GHz, from .noise (dB) | <= 5 (stretch 3.5) | 3.30 | 4.15 | 2.64 | 2.40 | 4.15 at ss_hot |
| IIP3, stepped tone (dBm) | >= -10 (stretch -5) | -2.26 | -2.97 | -4.51 | -1.99 | -4.51 at ss_cold |
| IIP3, two tones (dBm) | project: >= -10 | -2.20 | -2.88 | -4.51 | -2.08 | -4.51 at ss_cold |
| input P1dB (dBm) | >= -22 | -12.0 | -12.6 | -14.5 | -12.1 | -14.5 at ss_cold |
| Rollett K, lowest 10 MHz-10 GHz | > 1 | 48.3 | 51.9 | 62.0 | 42.8 | 42.8 at ff_cold |
| abs(Delta), highest 10 MHz-10 GHz | < 1 | 0.53 | 0.48 | 0.53 | 0.63 | 0.63 at ff_cold |
| whole-circuit transient gain (dB) | >= 8 | 10.91 | 9.26 | 11.68 | 12.89 | 9.26 at ss_hot |
| supply current, idle (mA) | <= 14 at tt | 12.06 | | | | |
| smallest bank step (%) | project: >= 3 | 5.39 | 5.22 | 5.47 | 5.54 | 5.22 at ss_hot |
| model S21 at 2.44 GHz (dB) | >= 8 | 11.13 | 9.63 | 11.85 | 13.02 | 9.63 at ss_hot |
| model S21 error (dB) | <= 1 | 0.22 | 0.36 | 0.15 | 0.11 | 0.36 at ss_hot |
| model IIP3 error (dB) | <= 1 | 0.07 | 0.06 | 0.20 | 0.13 | 0.20 at ss_cold |

Under mismatch at tt (16 fixed-seed samples) S21 stays between 10.52 and 11.00 dB, IIP3 between
-2.95 and -1.81 dBm, and the supply current between 11.21 and 12.84 mA. The stretch noise figure
of 3.5 dB is missed at ss_hot (three attempts in doc/design-notes.md). The drawn core
(180 x 273 um, mostly MIM) passes DRC in KLayout and Magic and LVS in
`signoff run signoff/lna_core.toml`. The two planted circuit slips are caught (the narrow gate
stopper by model_gain, the bank switch tied to its drain by bank_step), and so is the layout
slip (by LVS). `signoff/pending` lists every open item with its reason, and CI prints it.

## Real-number model

model/lna_model.sv carries the gain a1, a third-order term a3 with its phase, held flat past its
peak, and seeded input-referred noise, on complex envelopes. The model bench (`model` in
signoff/lna.toml, kelvane.model) writes its parameters at each corner from the blocks simulated
apart, runs its two-tone bench in Icarus, and compares its S21 and intercept with the whole
extracted circuit. The datasheet lists the parameters per corner.

## Sign-off

The project needs `signoff`, the sign-off command of this flow, installed on the machine
(`signoff help`). It runs the benches at the locked corners and mismatch samples and holds each
figure to the specification's limits in `signoff/lna.limits.toml`, an unchanged copy of the
locked file. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
`signoff/lna_core.toml` signs off the drawn core alone (DRC, LVS, extraction and its S21 row) and
`signoff/lna.toml` holds the whole specification; both end SIGNOFF PASS. The stretch noise figure
is printed as missed and gates nothing, and the system item in `signoff/pending` is the
project's own.

## Use

| command | what it does |
|---|---|
| `make` | the RF benches at tt and the results table (build/results_tt.md) |
| `make gds` | the drawn core, build/gds/lna_core.gds, from layout/lna_core.py (klayout.db) |
| `make test` | the measurement code's tests (pytest), the model's self-checking bench in Icarus, the GDS, then `signoff run` on each configuration in signoff/; this is the CI command |
| `make table` | every row at the four corners with its worst, from the last `signoff run signoff/lna.toml` |
| `make blocks` | the block benches at the four corners: mirror ratios, gm3 against bias (both on the schematic), tank centres (extracted) |
| `make twotone` | two tones at 2.440 and 2.450 GHz at tt, on the extracted core |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (benches/crossings.toml) |
| `make picture` | doc/lna_core_layout.png from the GDS |
| `make plots RUN="..."` | the datasheet's curves (doc/plots/) from the last `signoff run signoff/lna.toml`; RUN names that run (needs matplotlib) |
| `make model-check` | the real-number model's self-checking bench in Icarus (part of `make test`) |

CI (`.ci/run`) installs make, Icarus Verilog where it is missing, numpy, scikit-rf, pytest and
klayout (the Python module that draws the core), and runs `make test`. It needs signoff, ngspice,
Magic, Netgen and the SKY130 kit under $PDK_ROOT on the machine. `make plots` also needs
matplotlib, which CI does not install since no test draws a plot. A whole run took 13.8
minutes on eight cores (a clean clone, 2026-12-25).

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one hand-written subcircuit a file: lna_input, lna_bias, lna_tank, lna_buffer, lna_core, lna_coil, lna |
| model/ | lna_model.sv, the real-number SystemVerilog model, its two-tone bench and its self-checking bench |
| layout/ | lna_core.py, the klayout.db script that draws the core, and lna_core_png.py, its picture |
| benches/ | ngspice decks: sp, noise, tone, func, twotone, the shared fixture, the model bench's block decks model_*, the block benches blk_*, and the crossings configuration |
| kelvane/ | measurement code (numpy, scikit-rf): raw files, S-parameters, K, the tone fit, NF, two tones, corners, the model bench (kelvane.model) and the datasheet plots (kelvane.plots) |
| tests/ | pytest tests; tests/cases/ holds the decks they run, tests/faults/ the planted slips |
| signoff/ | the sign-off configurations (lna.toml, lna_core.toml), the locked limits and the pending list |
| doc/ | datasheet, design notes, design review table (design_review.rst) |

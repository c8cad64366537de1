# Kelvane

Kelvane is a 2.4 GHz low-noise amplifier hard IP for the receive path of a Bluetooth radio on
SKY130. It is an inductively degenerated cascode input stage, a current-mirror bias fed from a
reference current, a drain LC tank centred by a two-bit MIM bank, and a source-follower buffer
that drives the mixer (150 fF) and a 50 ohm test port. The circuit is hand-written SPICE on the
kit's nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po and res_generic_po devices. The coils are
lumped models with a Q of 10 at 2.4 GHz and sit outside the core.

The main figure is the input-referred IP3, at least -10 dBm at the worst corner. What sets this
design apart is a gate-source MIM (Cex) added to the noise-optimal input device. Cex lowers wT and
with it the matched stage's transconductance (45 mS), so M1's drain current swing stays inside its
6.4 mA bias up to the intercept. The device keeps W = 1/(3 w L Cox Rs) = 350 um and the coils
keep the 50 ohm match. The first cut without Cex read about -8 dBm at tt (a scratch stepped-tone run on
2026-12-25, schematic); with it the worst corner reads -4.8 dBm in the results below
(doc/design-notes.md). `benches/blk_gm3.sp` shows M1 on the compressive side of
its gm3 null at each corner.

## Block diagram

```
            coils outside the core: lumped L + series R, Q = 10 at 2.4 GHz
 RF_IN --Lg--+                                   VDD --Ld--+
             |  lna_core                                   |
       RFIN  +--Cc--+-- M1 gate, Cex to source       TANK  +--+-- lna_tank: RL and Cfix to VDD,
                    |   (100 unit fingers)                 |  |   bank b0 b1 to VSS, 25 pF Cdec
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

Schematic-level figures with estimated wire loads, from `signoff run signoff/lna.toml` on
2026-12-25 (the whole run, four corners and 16 mismatch samples at tt). Nothing is drawn or
extracted yet, so the rows the specification asks on the extracted netlist are met on the
schematic only. The bank code is trimmed at each corner before every RF bench.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bank code chosen | | 1 | 2 | 0 | 0 |
| S21, lowest in band (dB) | >= 8 | 11.14 | 9.05 | 11.58 | 12.65 |
| S21, highest in band (dB) | project: <= 13.5 | 11.20 | 9.15 | 11.92 | 13.02 |
| S11, highest in band (dB) | <= -7 | -24.7 | -23.9 | -20.9 | -21.7 |
| NF at 2.44 GHz, from .noise (dB) | <= 5 (stretch 3.5) | 3.03 | 3.98 | 2.45 | 2.26 |
| IIP3, stepped tone (dBm) | >= -10 (stretch -5) | -2.46 | -3.08 | -4.77 | -1.86 |
| IIP3, two tones (dBm) | project: >= -10 | -2.45 | -3.06 | -4.81 | -2.02 |
| input P1dB (dBm) | >= -22 | -12.4 | -12.9 | -14.7 | -12.0 |
| Rollett K, lowest 10 MHz-10 GHz | > 1 | 30.2 | 30.4 | 42.1 | 29.0 |
| abs(Delta), highest 10 MHz-10 GHz | < 1 | 0.53 | 0.48 | 0.54 | 0.63 |
| whole-circuit transient gain (dB) | >= 8 | 11.18 | 9.12 | 11.74 | 12.81 |
| supply current, idle (mA) | <= 14 at tt | 11.83 | | | |

Under mismatch at tt (16 fixed-seed samples) S21 stays between 10.92 and 11.45 dB, IIP3 between
-2.73 and -1.81 dBm, and the supply current between 11.13 and 12.88 mA. The stretch noise figure
of 3.5 dB is missed at ss_hot. The model rows are not built yet. `signoff/pending` lists every
open item with its reason, and CI prints it.

## Sign-off

The project needs `signoff`, the sign-off command of this flow, installed on the machine
(`signoff help`). It runs the benches at the locked corners and mismatch samples and holds each
figure to the specification's limits in `signoff/lna.limits.toml`, an unchanged copy of the
locked file. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The project is
SIGNOFF OPEN now.

## Use

| command | what it does |
|---|---|
| `make` | the RF benches at tt and the results table (build/results_tt.md) |
| `make test` | the measurement code's tests (pytest), then `signoff run` on each configuration in signoff/; this is the CI command |
| `make blocks` | the block benches at the four corners: mirror ratios, gm3 against bias, tank centres |
| `make twotone` | two tones at 2.440 and 2.450 GHz at tt |

CI (`.ci/run`) installs numpy, scikit-rf and pytest and runs `make test`. It needs ngspice and
signoff on the machine. A whole run takes about five minutes on eight cores.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one hand-written subcircuit a file: lna_input, lna_bias, lna_tank, lna_buffer, lna_core, lna_coil, lna |
| benches/ | ngspice decks: sp, noise, tone, func, twotone, the shared fixture, and the block benches blk_* |
| kelvane/ | measurement code (numpy, scikit-rf): raw files, S-parameters, K, the tone fit, NF, two tones, corners |
| tests/ | pytest tests; tests/cases/ holds the decks they run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review table (design_review.rst) |

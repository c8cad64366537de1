# Kelvane 2.4 GHz LNA: datasheet

Kelvane is a single-ended 2.4 GHz low-noise amplifier for the receive path of a Bluetooth radio
on SKY130. It takes a 50 ohm antenna port and drives the mixer input (150 fF) beside a 50 ohm
test port. The gain is centred by a two-bit capacitor bank that the radio trims at start-up.

Every figure below comes from the core extracted from its drawing (Magic, capacitance only)
between the off-core coils and the route estimates of ip/lna.sp, from
`signoff run signoff/lna.toml` on 2026-12-25, unless a table names another run. Noise figures
come from ngspice's `.noise` analysis at 2.44 GHz, referred to a 290 K source. The worst column
is picked by kelvane.corners through `make table`.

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

All figures are from the extracted core. The bank code is trimmed at each corner before every
RF bench.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | worst | unit |
|---|---|---|---|---|---|---|---|
| corner (process, VDD, temperature, poly and MIM) | | tt, 1.80 V, 27 C | ss, 1.62 V, 85 C, low | ss, 1.62 V, -40 C, high | ff, 1.98 V, -40 C, high | | |
| bank code after the trim | | 0 | 1 | 0 | 0 | | |
| S21, lowest in band | >= 8 | 10.77 | 9.22 | 11.56 | 12.80 | 9.22 at ss_hot | dB |
| S21, highest in band | project: <= 13.5 | 10.99 | 9.29 | 11.74 | 12.93 | 12.93 at ff_cold | dB |
| S11, highest in band | <= -7 | -15.5 | -17.5 | -14.4 | -14.6 | -14.4 at ss_cold | dB |
| noise figure at 2.44 GHz | <= 5 (stretch 3.5) | 3.30 | 4.15 | 2.64 | 2.40 | 4.15 at ss_hot | dB |
| input IP3, stepped single tone | >= -10 (stretch -5) | -2.24 | -2.94 | -4.42 | -1.96 | -4.42 at ss_cold | dBm |
| input IP3, two tones 2.440/2.450 GHz | project: >= -10 | -2.20 | -2.88 | -4.51 | -2.08 | -4.51 at ss_cold | dBm |
| input 1 dB compression | >= -22 | -12.0 | -12.6 | -14.5 | -12.1 | -14.5 at ss_cold | dBm |
| Rollett K, lowest 10 MHz to 10 GHz | > 1 | 48.3 | 51.9 | 62.0 | 42.8 | 42.8 at ff_cold | |
| abs(Delta), highest 10 MHz to 10 GHz | < 1 | 0.53 | 0.48 | 0.53 | 0.63 | 0.63 at ff_cold | |
| whole-circuit transient gain | >= 8 | 10.91 | 9.26 | 11.68 | 12.89 | 9.26 at ss_hot | dB |
| supply current, idle | <= 14 at tt | 12.06 | | | | | mA |

Under mismatch (16 fixed-seed samples at tt) S21 stays between 10.52 and 11.00 dB, the input IP3
between -2.92 and -1.79 dBm and the supply current between 11.21 and 12.84 mA. The stretch noise
figure of 3.5 dB is missed at ss_hot.

The extracted two-tone run at typical (`make twotone`, tones of -30 dBm at 2.440 and 2.450 GHz,
2026-12-25) reads an input IP3 of -2.20 dBm, with the third-order products at -55.8 and
-55.6 dBc.

The drawn core costs about 0.56 dB of S21 against the schematic at ss_hot, which reads 9.77 dB
without wiring (`signoff sim signoff/lna.toml sp --schematic --corner ss_hot`, 2026-12-25).
Most of it is the follower's output wiring (about 106 fF on RF_OUT) and M1's drain-source wiring
(91 fF). The tank sees about 0.3 pF of wiring, which moves every code 5 % down.

## Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges (`make crossings` and `signoff sim benches/crossings.toml tone --corner CORNER`,
2026-12-25, extracted; the mirror bench on the schematic since it reads device currents). Every
row of the specification holds there, and every block works. The worst figures there are:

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

## Gain and the mixer

The system budget asks for -17.5 dBm of input IP3 across the LNA and the mixer, with
1/IIP3_sys = 1/IIP3_lna + G/IIP3_mixer in milliwatts and G the LNA's gain. Kelvane's gain reaches
12.9 dB at ff_cold, so the mixer must reach the IIP3 below at each corner. The plan's -8.7 dBm
mixer serves only ss_hot.

| corner | highest S21 (dB) | LNA IIP3 (dBm) | mixer IIP3 needed (dBm) |
|---|---|---|---|
| tt | 10.99 | -2.24 | -6.4 |
| ss_hot | 9.29 | -2.94 | -8.1 |
| ss_cold | 11.74 | -4.42 | -5.5 |
| ff_cold | 12.93 | -1.96 | -4.4 |

## Bias and start-up

The reference current enters a cascode replica of the input stage, drawn from M1's own unit on
M1's finger grid, so M1 carries (100/6) IREF at its own V_DS. The follower's sink M4R sits in the
middle of M4's first row. The bias has no self-biased loop that can rest at zero current: IREF
pulls VB up until the replica conducts. The whole-circuit transient (`benches/func.sp`) ramps the
supply in 100 ns and the reference from 50 to 150 ns. M1's gate then follows VB through the
12 kohm gate resistor into the 4 pF DC block, which takes about 0.5 us at the high poly and MIM
corners, so the idle current is read from 700 to 800 ns and the tone follows at 820 ns.

## Block benches

From `make blocks` on 2026-12-25: blk_mirror and blk_gm3 on the schematic, since they read
device currents and inner nodes, and blk_tank on the extracted core. These are design aids and
gate nothing.

| figure | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| I(M1) / (100/6 IREF) | 0.990 | 0.976 | 0.981 | 1.026 | |
| I(M4) / (40 I(M4R)) | 0.988 | 0.974 | 0.976 | 0.995 | |
| M1 V_DS, M1 replica V_DS | 0.389, 0.343 | 0.370, 0.339 | 0.261, 0.234 | 0.393, 0.331 | V |
| tank centre, codes 0 / 1 / 2 / 3 (extracted) | 2.61 / 2.40 / 2.25 / 2.12 | 2.74 / 2.53 / 2.37 / 2.24 | 2.49 / 2.28 / 2.13 / 2.01 | 2.50 / 2.29 / 2.13 / 2.01 | GHz |
| tank loaded Q at code 1 (extracted) | 2.95 | 2.66 | 3.21 | 3.21 | |
| M1 current density, operating point | 18.6 | 18.3 | 18.5 | 19.3 | uA/um |
| M1 current density at its gm3 null (at its V_DS) | 13.4 | 12.2 | 10.8 | 14.8 | uA/um |
| M1's own intercept (gate-source peak) | 0.69 | 0.66 | 0.54 | 0.73 | V |
| degenerated stage: Gm, intercept at the gate | 46.2, 0.62 | 42.1, 0.61 | 47.7, 0.53 | 50.2, 0.65 | mS, V |

M1 sits 1.3 to 1.7 times above the current density of its own gm3 null, on the compressive
side, at every corner. The bank spans 20 to 22 % in steps of 6.7 to 7.2 %.

## Layout

![lna_core](lna_core_layout.png)

The picture is made by layout/lna_core_png.py from the GDS that layout/lna_core.py writes
(`make picture`). The decoupling MIMs fill the upper two thirds. Below them, from the left, are
the DC block, the M1 and M2 column with the bias replica under M1, the bias block and its bypass
MIMs, and above those the tank's fixed MIMs, the bank, its switches and the follower.
`signoff run signoff/lna_core.toml` (2026-12-25) finds no DRC error in KLayout or Magic, an LVS
match, and S21 with the extracted core of at least 9.22 dB at every corner (row core_s21).

# Kelvane 2.4 GHz LNA: datasheet

Kelvane is a single-ended 2.4 GHz low-noise amplifier for the receive path of a Bluetooth radio
on SKY130. It takes a 50 ohm antenna port and drives the mixer input (150 fF) beside a 50 ohm
test port. The gain is centred by a two-bit capacitor bank that the radio trims at start-up.

Every figure below is from the schematic with estimated wire loads, from
`signoff run signoff/lna.toml` on 2026-12-25. Noise figures come from ngspice's `.noise`
analysis at 2.44 GHz, referred to a 290 K source. The layout is not drawn yet, so the area is
not given.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current into IREF | 390 uA (pin at about 0.84 V) |
| band | 2.400 to 2.4835 GHz |
| off-core coils | Lg 7.3 nH, Ls 0.5 nH, Ld 1.2 nH, Q of 10 at 2.4 GHz |

## Characterised figures

| figure | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| corner (process, VDD, temperature, poly and MIM) | tt, 1.80 V, 27 C | ss, 1.62 V, 85 C, low | ss, 1.62 V, -40 C, high | ff, 1.98 V, -40 C, high | |
| bank code after the trim | 1 | 2 | 0 | 0 | |
| S21, lowest in band | 11.14 | 9.05 | 11.58 | 12.65 | dB |
| S21, highest in band | 11.20 | 9.15 | 11.92 | 13.02 | dB |
| S11, highest in band | -24.7 | -23.9 | -20.9 | -21.7 | dB |
| noise figure at 2.44 GHz | 3.03 | 3.98 | 2.45 | 2.26 | dB |
| input IP3, stepped single tone | -2.46 | -3.08 | -4.77 | -1.86 | dBm |
| input IP3, two tones 2.440/2.450 GHz | -2.45 | -3.06 | -4.81 | -2.02 | dBm |
| input 1 dB compression | -12.4 | -12.9 | -14.7 | -12.0 | dBm |
| Rollett K, lowest 10 MHz to 10 GHz | 30.2 | 30.4 | 42.1 | 29.0 | |
| abs(Delta), highest 10 MHz to 10 GHz | 0.53 | 0.48 | 0.54 | 0.63 | |
| supply current, idle | 11.83 | | | | mA |

Under mismatch (16 samples at tt) the supply current spreads from 11.13 to 12.88 mA.

## Gain and the mixer

The system budget asks for -17.5 dBm of input IP3 across the LNA and the mixer, with
1/IIP3_sys = 1/IIP3_lna + G/IIP3_mixer in milliwatts and G the LNA's gain. Kelvane's gain
reaches 13.0 dB at ff_cold, so the mixer must reach the IIP3 below at each corner. The plan's
-8.7 dBm mixer serves only ss_hot.

| corner | highest S21 (dB) | LNA IIP3 (dBm) | mixer IIP3 needed (dBm) |
|---|---|---|---|
| tt | 11.20 | -2.46 | -6.2 |
| ss_hot | 9.15 | -3.08 | -8.2 |
| ss_cold | 11.92 | -4.77 | -5.3 |
| ff_cold | 13.02 | -1.86 | -4.4 |

## Bias and start-up

The reference current enters a cascode replica of the input stage, so M1 carries (100/6) IREF at
its own V_DS. The block bench `benches/blk_mirror.sp` (run as above, 2026-12-25, schematic) reads
I(M1)/(100/6 IREF) between 0.979 and 1.030 over the four corners and the follower's sink ratio
between 0.974 and 0.995. The bias has no self-biased loop that can rest at zero current: IREF
pulls VB up until the replica conducts. The whole-circuit transient (`benches/func.sp`) ramps the
supply in 100 ns and the reference from 50 to 150 ns, and amplifies at every corner.

## Block benches

From the block benches on 2026-12-25, schematic: `signoff sim signoff/lna.toml BENCH --corner
CORNER --samples 0`, the commands that `make blocks` runs, one corner at a time. These are design aids and gate nothing.

| figure | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|
| I(M1) / (100/6 IREF) | 0.993 | 0.979 | 0.984 | 1.030 | |
| I(M4) / (40 I(M4R)) | 0.988 | 0.974 | 0.976 | 0.995 | |
| M1 V_DS, M1 replica V_DS | 0.389, 0.343 | 0.370, 0.339 | 0.261, 0.234 | 0.392, 0.331 | V |
| tank centre, codes 0 / 1 / 2 / 3 | 2.75 / 2.52 / 2.35 / 2.22 | 2.90 / 2.67 / 2.49 / 2.36 | 2.61 / 2.38 / 2.22 / 2.09 | 2.62 / 2.39 / 2.22 / 2.09 | GHz |
| tank loaded Q at code 1 | 2.91 | 2.61 | 3.17 | 3.18 | |
| M1 current density, operating point | 18.7 | 18.4 | 18.5 | 19.3 | uA/um |
| M1 current density at its gm3 null (at its V_DS) | 13.4 | 12.2 | 10.8 | 14.8 | uA/um |
| M1's own intercept (gate-source peak) | 0.68 | 0.66 | 0.54 | 0.73 | V |
| degenerated stage: Gm, intercept at the gate | 46.5, 0.62 | 42.4, 0.61 | 48.1, 0.53 | 50.6, 0.65 | mS, V |

M1 sits 1.3 to 1.7 times above the current density of its own gm3 null, on the compressive
side, at every corner. The bank spans 21 to 22 % in steps of 7 %. At the cold corners (high MIM)
the trim takes code 0 because S21 at 2.44 GHz favours a tank tuned slightly high.

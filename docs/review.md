# Design review table

The plan was reviewed twice by reading, before any simulation. The table gives each finding with
its failing case in short, its severity, the fix, and the test or run that now covers it. Figures
are schematic-level, from `signoff run signoff/lna.toml` at the four corners on 2026-12-25, unless
the row names another run.

## First review

| finding | case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| DR-1 | the diode replica copies at V_DS = V_GS while M1 sits 0.2-0.7 V higher, so the supply current reaches 14.7 mA | binding row | cascode replica in lna_bias (six M1 units under an M2 copy gated at VC), M4 and M4R at L = 0.5 um, replica source resistor for M1's source path | blk_mirror (`signoff sim`, 2026-12-25, schematic): I(M1)/(100/6 IREF) 0.979-1.030 and I(M4)/(40 I(M4R)) 0.974-0.995 over the four corners; rows idd (11.83 mA) and idd_mismatch (11.13-12.88 mA) | met on the schematic |
| DR-2 | one fit over the whole tone sweep reads clipping as intercept | binding row | a1 from steps under 0.01 dB, a3 from the 0.05-1 dB window with the 1 dB/dB slope check, P1dB from the first 1 dB drop | tests/test_tone.py: cubic, cubic with a clip, expansive cubic with a clip and tanh, each within 0.3 dB; a failing slope fails | done |
| DR-3 | the tank's LC loop closed through the VDD decoupling, moving the centre 5-12 % | binding row | RL and the fixed MIM return to VDD with Ld; only the bank returns to VSS, beside 25 pF of decoupling (14 times the bank) | blk_tank (`signoff sim`, 2026-12-25, schematic): centres per code and corner; the trim takes code 1 at tt | met on the schematic |
| DR-4 | the locked corners paired slow devices with high poly, hiding the gain loss | binding row | corners relocked (ss_hot with low poly and MIM); S21 aimed at 9 dB or more at ss_hot | rows s21 (9.05 dB at ss_hot) and nf (3.98 dB at ss_hot) | met on the schematic; the S21 budget term by term waits for the model bench's block simulations (signoff/pending: model) |
| DR-5 | two bank bits leave up to 4.4 % of detuning at a band edge | binding row | bank of 0.6 and 1.2 pF, four codes over +-11 %, loaded Q about 3 | sp prints the chosen code (tt 1, ss_hot 2, ss_cold 0, ff_cold 0); blk_tank (`signoff sim`, 2026-12-25, schematic): span 21-22 %, steps 7 % | met on the schematic |
| DR-6 | a C-only extraction hides the source, TANK and VDD route inductance | binding rows after extraction | route L and R estimates in ip/lna.sp beside the coils, each with its length | every RF bench includes them | done for the schematic; lengths are updated from the drawn core (signoff/pending: layout) |
| DR-7 | a model whose gain comes from the whole circuit agrees with it by construction | binding rows | the model takes its parameters from block simulations | rows model_s21, model_iip3, model_gain | not built yet (signoff/pending) |
| DR-8 | a resistor's temp= gives the noise of 317 K, so the noise figure reads low | binding row | both port resistors noiseless, 4kT0Rs at 290 K in the formula | tests/test_noise.py: a 6 dB pad at 27, 85, -40 and -40 C reads 1 + (L - 1) T/290 K within 0.05 dB | done |

## Second review

| case | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| 1 | an a3 in quadrature with a1 (AM-PM from Cgs) passes a magnitude-only fit 3 dB optimistic | binding row | the tone fit works on the complex fundamental, phase referred to the source; IIP3 from the magnitude of complex a3 and the slope check on the deviation from a1 | tests/test_tone.py: a known quadrature a3 reads its own intercept; row iip3_2tone at every corner agrees with the stepped-tone fit within 0.16 dB (-2.45 against -2.46 dBm at tt, -4.81 against -4.77 at ss_cold) | fixed |
| 2 | a gain of 12.5-15 dB asks the mixer for -1.7 to -6 dBm IIP3 where the budget gave it -8.7 dBm | system budget | s21_max_db printed at every corner and held by the project's row s21_ceiling (at most 13.5 dB); the tt gain lowered to 11.1 dB; the datasheet states the mixer IIP3 that keeps the system at -17.5 dBm | row s21_ceiling (13.02 dB at ff_cold); docs/datasheet.md | open: with S21 of at least 8 dB at ss_hot and a 3.9 dB spread over the corners, the gain cannot come down to the 8.8 dB that the budgeted mixer would allow. The mixer needs -4.4 dBm at ff_cold (signoff/pending: system_iip3) |

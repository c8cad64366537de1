# Design notes

Each entry is a failure met while designing, with its cause and the fix. The circuit figures in
the section Circuit are schematic, from `signoff sim signoff/lna.toml BENCH --corner CORNER` runs
on 2026-12-25 on the circuit as it then stood. Those in the sections Bypasses and Layout come from
the same command on 2026-12-25, on the schematic where the entry says so and otherwise on the
core extracted from layout/lna_core.py as it then stood. The first-cut IIP3 and compression figures came from a scratch
stepped-tone deck read by a scratch script, neither of which is kept; the later ones from
benches/tone.sp and kelvane.tone. The figures on the measurement code come from the ideal-element
test decks in tests/cases/.

## Circuit

- **IREF drove nothing.** The first operating point put 300 V on the IREF pin and 0 V on VB.
  The replica's top node had been drawn as VB while the IREF port was left unconnected inside
  lna_bias. Fix: IREF is the replica's diode node, and VB is taken from it through a 2 kohm
  res_high_po into the 0.8 pF bypass, which also filters the reference's noise above 100 MHz.
- **The first cut compressed by running out of bias current.** At 5 mA in M1 and Gm = 62 mS the
  drain current swing reached the bias at -18 dBm, so IIP3 read -8 dBm at tt with the cubic
  window of the tone fit. Fix: M1 at 6.2 mA (its gm3 null, about 18 uA/um) and a 0.17 pF
  gate-source MIM (Cex) that lowers wT, so Gm is 45 mS with the input still matched (Ls 0.5 nH,
  Lg 7.3 nH). IIP3 moved to about -3 dBm at tt.
- **M1's V_DS fell to 0.17 V at ss_cold.** The VC diode (L = 1 um) moves less with process and
  temperature than M2's V_GS. Fix: the diode made narrower, so VC sits about 0.35 V above M2's
  V_GS at tt and M1 keeps 0.26 V at ss_cold.
- **A cascoded pfet-copy reference did not start.** Cascoding the copy device from VC, to make
  the follower's current independent of VDD, gave the bias a stable zero-current state: VC comes
  from that same copy. At ss_cold the operating point found it (VB at the reference source's
  compliance, no current). Fix: the copy device is not cascoded, and the follower's current is
  let move with VDD (4.0 to 5.6 mA over the corners).
- **The VDD decoupling sat in the drain current's loop.** M1's signal current returns to VSS
  through the tank, the core's VDD and the decoupling MIM. With 10 pF (6.5 ohm at 2.44 GHz
  against a 60 ohm load) S21 lost about 0.9 dB, and more at the lower bank codes. Fix: 25 pF.
- **The bank switches cost gain.** With 30 and 60 um switches, code 2 lost 0.2 dB against the
  larger switches. Fix: 60 and 120 um (the off-state capacitance is 3 % of the tank's).
- **The trim always chose code 0.** The tank resonated below the band at every code. Fix: less
  fixed capacitance, so the middle of the bank sits at 2.44 GHz at tt.
- **The bank covered only +-6 %.** The tank bench read 0.3 and 0.6 pF steps as 4 % each, and
  at ss_hot even the top code sat at 2.54 GHz. Fix: 0.6 and 1.2 pF with switches of 120 and
  240 um and 2.3 pF fixed. The four codes now span 21 to 22 % in 7 % steps, and the trim takes
  code 1 at tt, 2 at ss_hot and 0 at the cold corners.
- **The mirror copied 5 to 6 % low at the slow corners.** The source coil's series loss and the
  source route (1.05 ohm) drop 6.5 mV under M1 that the replica did not see, and M2's DIBL at
  1.4 V of V_DS lifts M1's V_DS 30 to 60 mV above its replica's, which pulls the other way.
  Fix: 8.4 ohm of res_generic_po under the replica's sources, about half of the scaled 17.5 ohm.
  I(M1)/(100/6 IREF) now reads 0.979 to 1.030 over the corners.

## Bypasses

- **The cascode gate and the supply were weak AC grounds.** 0.8 pF on VC is about 81 ohm at
  2.44 GHz, and 25 pF of decoupling sat in the drain current's loop. Raising both lifts S21
  everywhere, but ff_cold (most gain) rises towards the project's 13.5 dB ceiling while ss_hot
  (least gain) gains most from the decoupling, because its trimmed code puts more bank
  capacitance in the loop. We swept both on the schematic with sp at ss_hot and ff_cold:

  | VC bypass | decoupling | ss_hot S21, lowest | ff_cold S21, highest |
  |---|---|---|---|
  | 0.8 pF | 25 pF | 9.05 dB | 13.02 dB |
  | 0.8 pF | 50 pF | 9.38 dB | 13.13 dB |
  | 3.2 pF | 25 pF | 9.32 dB | 13.28 dB |
  | 3.2 pF | 45 pF | 9.62 dB | 13.38 dB |
  | 3.2 pF | 50 pF | 9.65 dB | 13.39 dB |
  | 8 pF | 50 pF | 9.71 dB | 13.45 dB |

  Fix: 3.2 pF on VC and 45 pF of decoupling (36 MIMs of 25 um). On the schematic that is 1.62 dB
  above the 8 dB limit at ss_hot and 0.12 dB under the ceiling at ff_cold. The drawn core then
  reads 9.22 dB at ss_hot and 12.93 dB at ff_cold, so the extraction leaves 1.22 dB and 0.57 dB.

## Layout

- **M2's drains reached no pin.** LVS found the cascode's drain net apart from TANK: the met3
  straps over M2 stopped at the TANK bus and never rose to the TANK plate on met4. Fix: the
  straps run up to the plate with via3 at their tops.
- **Two gate bars drawn on one band.** The pfet rows of the VC copy (4 um fingers) and the VBSF
  copy (3.75 um) share a gate band, and each drew its own contacted bar, so the licon and mcon
  rows overlapped out of step. Fix: the upper row reaches down into the lower row's bar and draws
  none of its own.
- **A 0.3 um res_high_po is no resistor to Magic.** Magic takes 0.08 um of the body at each head
  as terminal, so the gate stopper's 0.3 um body read 0.14 um wide and failed poly.1a, and its
  heads' li came within 0.14 um. Fix: the body is 0.6 um long, about 105 ohm with its heads
  instead of 90 ohm.
- **The switch sources reached VSS only through the substrate.** Their taps sat under each row
  with no metal to the rest of VSS, which signoff's LVS refuses. Fix: met2 from each tap to the
  VSS spine on met3.
- **Magic's DRC crashed about one run in four.** It segfaulted inside a met3-to-MIM spacing check
  (the 1.34 um rule with surround_ok) on a met3 edge that faced the plane's outer space tile; the
  same GDS passed in other runs. Small cells never crashed, and moving a via4 off a MIM plate did
  not help. Fix: a met3 VSS ring round the core, so that no such edge faces the outer space; the
  pins cross it on met4 or met2. With the ring the same check ran 24 times without a crash.
- **The extracted tank sat 5 % low.** The TANK plate over the VDD, N0 and N1 plates and the
  cascode's wiring add about 0.3 pF, so the trim moved from code 1 to code 0 at tt. We tried a
  smaller fixed MIM (22.6 um for 24 um, 2.04 pF): the trim went back to code 1 at tt, but S21
  fell at every corner (ss_hot 9.07 to 8.71 dB, ff_cold 12.63 to 12.17 dB), because the whole
  chain's S21 at 2.44 GHz peaks with the tank tuned 3 to 7 % above the band. We kept 24 um.

- **The steering row needed room.** The row of 81 fingers, its eleven gate lines, ten drivers,
  five inverters and ten line MIMs did not fit under the tank and the follower, and the lines may
  not cross TANK to reach the space left of it. Fix: the tank, the follower and the decoupling
  moved up 36 um; the core is 180 x 309.2 um (from 180 x 273.2 um). lnad_core's GDS is unchanged
  (KLayout XOR against the GDS before the change: no difference).
- **The rows' junction areas were the old row's averages.** Magic gives every steering finger
  ad = as = 0.5775 um2 and pd = ps = 3.83 um, since every strip is shared (the end ones with a
  dummy). Fix: ip/rows.py writes those for the fixed and steering rows; lnad's unit keeps its
  own. Magic also puts the whole of X's diffusion on the dummy at X's end, so X's junction is
  counted twice in the extracted netlist; at ss_hot the trim chose code 5 with it and 6 with the
  dummy's area removed by hand, so the run is pessimistic by about one step.

## Crossings

We ran each block's shortest bench at nine crossings of the specification's ranges that the
locked corners leave out (benches/crossings.toml): slow and cold at 1.98 V; fast and hot at
1.62 V with low and with high passives; slow devices hot with high passives and cold with low
ones; fast and cold with low passives; typical with low and with high passives; and fast and cold
at 1.62 V. The benches were blk_mirror (on the schematic, since it reads device currents),
blk_tank, sp, noise and func, and tone at the three crossings likeliest to hurt linearity.

- First on the schematic with wire-load estimates, before the core was drawn, on 2026-12-25. No
  block stopped working and no row was missed. The one failure was the bench's: func read the
  idle current before the bias had settled (entry below).
- Then on the extracted core, after the fixes, with `make crossings` and `signoff sim
  benches/crossings.toml tone --corner CORNER`, on 2026-12-25. Every row holds and every block
  works. The least S21 is 9.35 dB (ff, 1.62 V, 85 C, low passives), the highest 12.38 dB, the
  worst S11 -12.6 dB (ff, 1.62 V, 85 C, high passives), the worst NF 3.97 dB, the lowest IIP3
  -3.99 dBm and P1dB -13.98 dBm (ss, 1.62 V, -40 C, low passives), and the least K 32.4. The
  mirror ratio stays within 0.970 to 1.015, and M1 keeps at least 0.26 V of V_DS. The trim's
  centre lies 1.8 to 4.1 % above 2.44 GHz, within one 6.7 to 7.2 % step.

- With the gain trim, on the extracted core, with `make crossings` and `signoff sim
  benches/crossings.toml tone --corner CORNER` at ss, 1.62 V, -40 C with low passives, ss,
  1.98 V, -40 C with high passives and ff, 1.62 V, 85 C with low passives, on 2026-12-26. Every
  crossing found its codes (gain codes 6 to 18) and every other row held, but **two crossings
  missed the noise-figure row:** 5.30 dB with ss devices at 1.62 V and 85 C with high passives,
  and 5.11 dB with ff devices there (both gain code 12). Cause: the trim leaves 8.05 dB of gain
  at every crossing, so the stages after the tank weigh as much at each, and the follower's
  105 ohm res_high_po gate stopper was the largest of them (a quarter of the added noise at
  ss_hot, more than half of that in its contact heads; section Stretch noise figure); the high
  passives' larger load resistance and the hot devices add the rest. Fix: lna's stopper is 10 ohm
  of n+ poly (res_generic_po, W = 5.73 um, L = 1.2 um), the first stretch-noise attempt below.
  It raises the untrimmed gain 0.3 to 0.5 dB, which the trim takes back two codes deeper; on the
  schematic the two crossings read 4.18 and 4.05 dB with it (`signoff sim benches/crossings.toml
  sp noise --schematic`, 2026-12-26). Kelvane-D keeps its 105 ohm stopper (ip/lnad_buffer.sp):
  it has no gain trim to take the rise back, and its rows are signed off with it.
- With the 10 ohm stopper, on the extracted core, with the nine crossings run side by side
  (each as `make crossings` runs it) and `signoff sim benches/crossings.toml tone --corner
  CORNER` at the same three crossings, on 2026-12-26. Every crossing found its codes (gain codes
  8 to 20, bank codes 0 to 1) and every row of the specification holds at every crossing. S21
  across the band reads 8.06 to 8.39 dB, the worst S11 -14.0 dB (ff, 1.62 V, 85 C, high
  passives), the least K 52.2 (ff, 1.98 V, -40 C, low passives). The noise figure reads 3.02 to
  4.55 dB, the highest 4.55 dB with ss devices at 1.62 V and 85 C with high passives and 4.46 dB
  with ff devices there. The lowest IIP3 is -3.38 dBm and P1dB -13.19 dBm (ss, 1.62 V, -40 C, low
  passives), and the cascade -17.09 dBm at worst (ss, 1.98 V, -40 C, high passives). The mirror
  ratio stays within 0.969 to 1.016 and M1 keeps 0.26 V of V_DS (blk_mirror on the schematic).
  The trim's centre lies 1.9 to 4.7 % above 2.44 GHz.

No crossing was added as a row: every row holds at every crossing with the 10 ohm stopper.

## Benches and measurement code

- **The idle current was read before the bias had settled.** At the high poly and MIM crossings
  M1's gate follows VB through the 12 kohm gate resistor into the 4 pF DC block with a time
  constant near 100 ns, so at 400 to 480 ns the current was still 3 to 4 % short (tt with high
  passives read 11.36 mA against 12.15 mA at the operating point, schematic). Fix: the idle
  window runs from 700 to 800 ns and the tone starts at 820 ns. The extracted tt corner now reads
  12.06 mA, against 11.86 mA with the old window.

- **The trim drove port 1 with the wrong sign.** vtrim was written from emf to the port, so the
  port saw -1 V and S11 read +6 dB. Fix: the source's positive node is on the port side.
- **The noise spectrum's plot name moves.** After four trim AC runs the spectrum plot was
  noise4, not noise1. Fix: the deck writes the current plot right after `noise`, which is the
  spectrum.
- **ngspice's noise unit follows `sqrnoise`.** onoise_spectrum is in V/sqrt(Hz) unless
  `set sqrnoise` is given. The noise code reads the vector's type instead of assuming one.
- **In a B source, `x^3` is |x|^3.** A test cubic written that way had no third-order
  fundamental. The test decks write `x*x*x`.
- **Transient accuracy limits the IM3 floor.** With the default reltol of 1e-3, IM3 at -50 dBc
  carried a 0.085 dB error in the ideal two-tone test. The test decks use reltol = 1e-6, the
  stepped-tone bench 1e-4 and the two-tone bench 1e-5.
- **A cubic fit alone reads a tanh 0.5 dB high.** The fifth-order term near 1 dB of compression
  drags the A^2 coefficient. The small-signal fit carries an A^4 term as well; a tanh of known
  intercept now reads within 0.03 dB.

## Model

The model bench (`kelvane.model`, bench `model` in signoff/lna.toml) builds the real-number model
from the blocks and compares it with the whole extracted circuit. The figures below are from
`signoff sim signoff/lna.toml model --corner CORNER` on 2026-12-25, on the schematic blocks and
the extracted core as each entry says.

- **The blocks chose another bank code than the circuit.** With only the extracted wiring at G,
  TANK and RF_OUT, the composed drain impedance at tt read 53.4 - j7.4 ohm at code 1 against the
  circuit's 51.6 - j9.8 ohm, so the blocks trimmed to code 1 while the circuit took code 0, and
  the model's S21 read 0.29 dB high. The bank plates' own wiring to ground (37 fF on N0, 66 fF on
  N1) was missing, and it is in series with the bank when the switch is off. Fix: each block
  deck takes the extracted wiring of all its signal nets (G, the cascode node, RFIN and SRC for
  the input stage; TANK, N0 and N1 for the tank; RF_OUT and the follower's gate for the
  follower), each capacitor in the deck that holds both its nets. Both codes then agree at
  every corner.
- **The follower compressed 30 % more in the drawn core than on its own.** With the wiring in
  place the model's IIP3 still read 0.52 to 0.83 dB above the circuit's stepped-tone fit, and
  at ff_cold the model's S21 read 0.45 dB high. Splitting the circuit's stepped tone at TANK
  showed the stage matching its block (|c| 2.35 against 2.23 V^-2) but the follower compressing
  at 1.95 V^-2 against the block's 1.47. Driving the block follower with the circuit's own tank
  waveform, harmonics and all, changed nothing (1.45), and holding the stage's drain on the
  tank block instead of an AC ground made it no worse. On the schematic the whole circuit and
  the blocks agreed within 0.1 % at ff_cold. The cause was the devices: ngspice's multi-finger
  device draws a different current a finger than the same fingers apart (at tt, M4 with nf=80
  drew 5.92 mA from M4R with nf=2, the drawn fingers 5.14 mA), and Magic extracts one device a
  finger. Fix: the schematics write every row as one device a finger. The model's IIP3 error
  fell to 0.04 to 0.21 dB and the S21 error to 0.11 to 0.36 dB. The same change moved the
  schematic's follower current about 13 % down to the drawn core's, which had been read as a cost of
  the wiring.
- **Icarus 12 refused the model.** Debian's iverilog 12, which `.ci/run` installs where Icarus
  is missing, has no whole-array assignment and reads `$fgets` only into a reg. Fix: the key
  names are assigned one by one and the lines are read into regs; both benches pass in Icarus 12
  and 13.
- **`$fscanf` read across line breaks.** A line with its number missing took the next line's
  key as its value. Fix: each line is read with `$fgets` and parsed with `$sscanf`, which must
  find exactly a key and a number.
- **The clamp test found the wrong peak.** The check bench's own search took the largest |y|
  over a sweep that ran past the cubic's dip, where |y| rises again. Fix: the search stops at the
  first maximum.
- **The circuit's gain fell 4 % faster a code than the blocks'.** With the gain code, the model
  read 0.55 dB high at code 31 (schematic, tt, 2026-12-26). The core's VDD node is an AC ground
  only through the tank's 45 pF decoupling behind the fixture's 1 ohm and 1 nH and lna's route,
  and both the tank's current and the dumped current return through it; the tank deck held VDD
  at an ideal ground. Grounding that node in a scratch copy of the circuit made the circuit and
  the blocks agree. Fix: the tank deck has the same supply route and reads TANK's voltage per
  ampere into TANK and into VDD, the input deck measures the current dumped into VDD, and the
  model bench solves the two nodes; the same node was most of the old 0.11 to 0.36 dB S21 error.
  In the sign-off run of 2026-12-26 the S21 error reads 0.06 to 0.17 dB at the trimmed code and
  0.08 to 0.18 dB at worst over the 32 codes.

## Gain spread

S21 spans 9.22 dB (ss_hot) to 12.93 dB (ff_cold) on the extracted core, and the most gain sets
the mixer IIP3 that the system budget needs (-17.5 dBm across the LNA and the mixer). The model
bench splits the spread into its blocks (`signoff sim signoff/lna.toml model`, 2026-12-25,
schematic blocks): from ss_hot to ff_cold Gm rises 1.08 dB (49.4 to 56.0 mS), the drain
impedance 1.34 dB (50.4 to 58.9 ohm) and the follower's gain 0.97 dB (0.608 to 0.680). The
first two follow the poly load (RL is 313 ohm a resistor at ss_hot and 396 ohm at ff_cold, the
tank's other loss being the coils' fixed Q) and the mobility at a fixed bias current; the third
follows the mobility alone.

We weighed a bias that tracks the transistors and the poly, as a constant-gm reference would
(its current goes as 1/(mu R^2), so gm R_L holds to first order). To price it we scaled the
reference current on the extracted core, by 1.30 at ss_hot and 0.70 at ff_cold, with scratch
copies of the sp, noise and tone decks (`signoff sim` on 2026-12-25):

| corner | reference | S21, lowest to highest in band | NF | IIP3 | P1dB | supply current, estimated |
|---|---|---|---|---|---|---|
| ss_hot | 390 uA | 9.22 to 9.29 dB | 4.15 dB | -2.94 dBm | -12.6 dBm | 12 mA |
| ss_hot | 507 uA | 10.10 to 10.17 dB | 3.80 dB | -2.13 dBm | -12.1 dBm | 15.7 mA |
| ff_cold | 390 uA | 12.80 to 12.93 dB | 2.40 dB | -1.96 dBm | -12.1 dBm | 12 mA |
| ff_cold | 273 uA | 11.54 to 11.68 dB | 2.74 dB | -2.89 dBm | -12.8 dBm | 8.4 mA |

The supply current is estimated as 12.06 mA (tt) times the scale and was not simulated. The
spread would shrink from 3.7 dB to about 1.6 dB (ss_cold's 11.74 dB then being the most), every
row that sp, noise and tone judge still holds at both corners, and the supply current at tt is
unchanged. The mixer IIP3 needed
moves only from -4.5 dBm to about -5.5 dBm, because the budget's -8.7 dBm mixer holds the system
figure only with at most 8.6 dB of LNA gain, 0.6 dB above the 8 dB floor, at every corner. No
practical tracking holds the gain in a 0.6 dB window over these corners. We did not build it:
it replaces the specified bias, fed from the bench reference current, with a self-biased loop
that needs its own start-up and a new design review, for 1.1 dB of mixer IIP3. The radio's
reference generator can deliver such a tracking current to IREF instead, and the core follows
it as the table shows. The spread is closed instead by a gain calibration code (next section).

## Gain trim

The cascade of lna and the budget's -8.7 dBm mixer reaches -17.5 dBm only with at most about
8.6 dB of LNA gain at 2.44 GHz, and S21 must stay at least 8 dB across the band: a window of
about 0.4 dB, against 3.7 dB of spread over the corners and 0.8 dB with supply alone on one die.
lna therefore has a five-bit calibration code T4..T0 by lnad's current steering: M2's 50 fingers
are 50 cascode units on M1's drain, 19 fixed to the tank and binary groups of 16, 8, 4, 2 and 1,
each unit a finger to the tank and one to VDD. Code k moves k units to VDD, 20 log((50-k)/50).
The unit stays lna's 3.5 um finger, so M1's V_DS, the replica and lna_bias are unchanged, and
lnad's netlist and drawing with them.

The bench fixture trims the bank at code 0 as before, then the gain: the largest k whose S21
across the band's 35 points stays at least 8.05 dB. The 0.05 dB guard covers the transient
benches' gain against S21 (func read 8.193 dB against S21 8.198 dB at 2.44 GHz at tt, schematic,
`signoff sim signoff/lna.toml func sp --schematic --corner tt`, 2026-12-26), with room for the
band edge below the centre; the model's error has its own rows and is not in the guard. The
search starts from k = 0's lowest S21 and the ideal split, then steps away from the guess by
1, 2, 4 ... until the result turns and halves the bracket: two AC runs when the guess is right,
and at most about ten when it is far off (a first cut stepped by one unit at most eight times,
and would have stopped short of a code more than eight units from its guess).

- **The first search looped for ever.** Vectors made inside the loop lived in each AC run's
  plot and were gone after `setplot const`, so the loop's bound never moved; one run grew to
  17 GB. Fix: every vector the search uses is made in the constants' plot first.
Every gate line, tank side and dump side, has its bypass MIM, about 17 times its units' gate
capacitance. A copy with the dump lines' MIMs left out (the planted slip trim_dump_bypass;
blk_trim on the schematic at ss_cold, 2026-12-26) steps -6.3 dB at the deepest code instead of
-8.4 dB, and its steps rise at each carry (code 16 reads 0.2 dB above code 15).

The block bench blk_trim (`make blocks`) prints S21 at 2.44 GHz at each code against
20 log((50-k)/50). On the extracted core at tt (`signoff sim signoff/lna.toml blk_trim --corner
tt`, 2026-12-26) every step reads up to 0.24 dB deeper than the ideal split, the deepest
-8.62 dB against -8.40 dB, within 0.5 dB (on the schematic -8.74 dB): the dumped current returns
through the core's VDD node, which the tank's decoupling holds behind the supply route, and the
model bench now composes that return (section Model). With the 10 ohm gate stopper the same
run reads every step up to 0.26 dB deeper, the deepest -8.66 dB (2026-12-26).

With the trim, `signoff run signoff/lna.toml --release` (2026-12-26, extracted, SIGNOFF PASS)
chose gain codes 12, 5, 16 and 20 at tt, ss_hot, ss_cold and ff_cold (11 to 13 over the 16
mismatch samples), S21 across the band 8.11 to 8.45 dB and the cascade -17.20 to -17.08 dBm,
-17.29 dBm at worst under mismatch: 0.2 to 0.4 dB inside the row. IIP3 rose 0.4 to 1.3 dB
(the tank and the follower swing less), to -3.21 dBm at worst (ss_cold). The noise figure rose as
the plan foresaw, to 4.54, 4.73, 4.17 and 4.48 dB (from 3.30, 4.15, 2.64 and 2.40 dB untrimmed):
the plan's hand estimate for ss_hot was about 4.7 dB. With 0.27 dB left at ss_hot, the corners
hold the 5 dB row; two crossings did not (section Crossings). With the 10 ohm gate stopper that
mends them, `make release` (started 17:55 UTC on 2026-12-26, SIGNOFF PASS) chose codes 14, 7, 18
and 22 (12 to 14 over the samples), with S21 across the band 8.08 to 8.40 dB, the cascade -17.12
to -16.98 dBm (-17.34 dBm at worst under mismatch), IIP3 -3.16 dBm at worst (ss_cold) and the
noise figure 3.53 to 4.03 dB. The trimmed tone and func runs,
timed on a clean copy at tt before the benches were switched over (with another run sharing the
machine, 2026-12-26), took 121 s and 46 s of wall time (106 s and 38 s of CPU); the search took
three AC runs of the band (code 0 and two searching) after the bank's four, at every corner.

- **The tank bench's trims ran with its 1 A tank drive on.** blk_tank drives TANK with 1 A AC
  to read the tank's impedance, and the source was on while the fixture trimmed from S21, so
  the gain trim read the tank drive and chose code 31 at every crossing (the bank code happened
  to agree). Fix: the drive starts at 0 and is switched on after the fixture's trims.

**Planted slips in the trim.** The first slip tried, on scratch copies (`signoff sim
signoff/lna.toml tone|sp|noise|blk_trim`, 2026-12-26), left out the dump lines' bypass MIMs in the
schematic and the drawing. On the schematic it made the trim shallow and not monotonic, as above,
and the cascade missed by 0.04 dB at ss_cold (-17.54 dBm). On the extracted core the trim
absorbed it: it went deeper (codes 16, 20 and 24 at tt, ss_cold and ff_cold, against 12, 16 and
20) and the cascade held (-17.13, -17.08 and -17.20 dBm); only blk_trim showed it (the deepest
step 1.16 dB short of the split at tt), with the noise figure up to 4.91 dB at tt and 4.88 dB at
ss_hot, still inside the row. No row that CI runs catches it, so it was not planted. The slip
planted instead (tests/faults/trim_group16_on_tank.patch) draws the 16-unit group's dump fingers
on the tank, in the schematic and the drawing alike: bit 4 steers nothing, the trim stops at
code 31 with 15 units steered, and at ff_cold, which needs 20, S21 stays at 9.65 dB and the
cascade reads -18.43 dBm (caught by system_iip3; ss_cold's -17.32 dBm still passes).

## Stretch noise figure

The stretch row asks for at most 3.5 dB, and the extracted core reads 4.15 dB at ss_hot. We
split the added noise at ss_hot by device with a scratch copy of the noise bench that prints
every contribution (`set sqrnoise`, `print all`; 2026-12-25, extracted core, each device put in
its group by its nets): the follower's 105 ohm gate stopper 26 % (more than half of it in the
res_high_po contact heads), the gate coil's loss 17 %, M1 19 %, the follower M3 13 %, the tank
load 9 %, the sink 6 %, the drain coil 3 %, M2 4 %, the gate bias resistor 2 % and the rest
under 2 % each. Everything after the tank is about half. We made three attempts, each run on the
schematic as it stood before its rows were written one device a finger, at all four corners
with sp, noise, tone and func, and then as an estimate on the extracted netlist with the changed
devices swapped in by hand (no wiring for them):

1. **The stopper as 10 ohm of res_generic_po** (W = 5.73 um, L = 1.2 um). NF at ss_hot 3.08 dB
   on the schematic and 3.36 dB in the extracted estimate, every row held. With the stopper
   gone K stays above 1 to 50 GHz and a 20 ps kick into the mixer load alone decays as before.
   But the gain rises 0.3 to 0.5 dB, which leaves 13.44 dB at ff_cold against the project's
   13.5 dB ceiling before the new resistor's wiring is counted, and asks about 0.5 dB more of the
   mixer's IIP3.
2. **Attempt 1 with a gain trim on RF_OUT** (356 ohm into 3.2 pF). NF 3.09 dB at ss_hot, but the
   follower's extra load current costs 0.4 to 0.6 dB of IIP3, and the stretch IIP3 falls to
   -5.03 dBm at ss_cold on the schematic. It eases a row, so we dropped it.
3. **Attempt 1 with a follower current that no longer follows VDD.** DIBL in the pfet copy's
   sink pair (L = 0.15 um) moves the follower's current from 4.7 to 6.3 mA over the corners,
   about 1.2 dB of the gain spread. A cascode on the copy pair gated from IREF, MP2 at 10 um and
   M4 at 100 fingers hold it at 4.85 to 5.16 mA. NF at ss_hot 3.09 dB on the schematic and
   3.37 dB in the extracted estimate, the ceiling 13.21 dB at ff_cold, the worst IIP3 -3.96 dBm
   (ss_cold) and idd 11.70 mA at tt, every row held.

Attempt 3 meets the stretch row in the estimate, with 0.13 dB to spare before its wiring is
counted. It needs a new 84 um device in the bias block and 20 more sink fingers, which do not fit
the drawn bias and follower rings as they stand, so it is not drawn here. The stretch NF stayed
missed at ss_hot (4.15 dB, extracted, before the gain trim).

With the gain trim, attempt 1 is lna's design (section Crossings): the trim takes back the gain
it adds, so neither the ceiling nor the mixer's IIP3 is asked for more. It is drawn as n+ poly
between licon heads in the follower's ring, and the extracted core with the trim reads 3.79,
4.03, 3.53 and 3.86 dB at tt, ss_hot, ss_cold and ff_cold (`make release`, started 17:55 UTC on
2026-12-26), against 4.54, 4.73, 4.17 and 4.48 dB with the 105 ohm stopper at the trimmed codes.
The trim still costs noise, since the gain it removes weighs the tank and the follower more, so
the stretch row stays missed at every corner (3.53 dB at ss_cold, 4.03 dB at ss_hot), and every
run prints it.

## Kelvane-D: the lowest setting's linearity

In the lowest gain setting the tank swing is 18 dB smaller than in the highest, so the input
stage alone sets the compression there. Its rows are an input P1dB of at least -10 dBm (the
802.11b maximum input level) and an IIP3 of at least 0 dBm, both differential. The plan
estimated -11.5 and -1.5 dBm at ss_cold for the pair, taking one half of lna's whole-circuit
figures (-14.5 and -4.5 dBm) as M1's own limit. Before sizing lnad_bias we measured the input
stage alone, with the block bench benches/blk_stage.sp (`signoff sim` of a scratch configuration
that adds it beside lna.toml's cells, `--corner ss_cold --schematic`, 2026-12-25; `make stage`
runs it from signoff/lna.toml). It drives lna's gate coil, lna_input and lna_source from 50 ohm
with VB and VC from lna_bias and the cascode's drain held on the supply, and reads the drain
current's fundamental through kelvane.tone's fit. The figures are one half; the pair takes 3 dB
more. The switches are 40 um nfets (19 ohm on) and the shunts res_high_po behind a 2 pF MIM.

| configuration | stage current | Gm | Gm change | S11 | P1dB, half | IIP3, half | P1dB, pair | IIP3, pair |
|---|---|---|---|---|---|---|---|---|
| lna's stage | 6.36 mA | 55.8 mS | 0 dB | -21.6 dB | -11.8 dBm | -1.7 dBm | -8.8 dBm | +1.3 dBm |
| M1's current x1.5 | 9.43 mA | 61.8 mS | +0.88 dB | -16.5 dB | -10.4 dBm | +0.1 dBm | -7.4 dBm | +3.1 dBm |
| M1's current x2 | 12.51 mA | 64.7 mS | +1.27 dB | -14.9 dB | -9.8 dBm | +0.3 dBm | -6.8 dBm | +3.4 dBm |
| Cex + 0.17 pF | 6.36 mA | 46.5 mS | -1.60 dB | -15.0 dB | -10.5 dBm | -0.8 dBm | -7.5 dBm | +2.2 dBm |
| Cex + 0.34 pF | 6.36 mA | 39.2 mS | -3.07 dB | -9.6 dB | -9.1 dBm | +0.4 dBm | -6.1 dBm | +3.4 dBm |
| shunt at RFIN, 1000 ohm | 6.36 mA | 48.5 mS | -1.23 dB | -16.3 dB | -10.7 dBm | -0.6 dBm | -7.7 dBm | +2.4 dBm |
| shunt at RFIN, 500 ohm | 6.36 mA | 43.2 mS | -2.24 dB | -12.7 dB | -9.8 dBm | +0.4 dBm | -6.8 dBm | +3.4 dBm |
| shunt at RFIN, 300 ohm | 6.36 mA | 37.8 mS | -3.38 dB | -10.1 dB | -8.8 dBm | +1.5 dBm | -5.8 dBm | +4.5 dBm |
| shunt G to SRC, 1000 ohm | 6.36 mA | 51.3 mS | -0.73 dB | -16.9 dB | -11.2 dBm | -1.2 dBm | -8.2 dBm | +1.8 dBm |
| shunt G to SRC, 500 ohm | 6.36 mA | 47.6 mS | -1.38 dB | -14.0 dB | -10.7 dBm | -0.7 dBm | -7.7 dBm | +2.3 dBm |
| shunt G to SRC, 300 ohm | 6.36 mA | 43.5 mS | -2.18 dB | -11.6 dB | -10.1 dBm | 0.0 dBm | -7.0 dBm | +3.0 dBm |
| x1.5 and Cex + 0.17 pF | 9.43 mA | 52.3 mS | -0.56 dB | -16.7 dB | -9.3 dBm | +0.8 dBm | -6.2 dBm | +3.9 dBm |
| x1.5 and G to SRC 1000 ohm | 9.43 mA | 57.1 mS | +0.19 dB | -14.2 dB | -9.9 dBm | +0.7 dBm | -6.8 dBm | +3.7 dBm |
| x2 and Cex + 0.17 pF | 12.51 mA | 55.3 mS | -0.09 dB | -17.3 dB | -8.8 dBm | +1.0 dBm | -5.8 dBm | +4.1 dBm |
| x2 and RFIN 1000 ohm | 12.51 mA | 56.2 mS | +0.05 dB | -13.6 dB | -8.7 dBm | +1.6 dBm | -5.7 dBm | +4.6 dBm |
| x2 and G to SRC 500 ohm | 12.51 mA | 56.0 mS | +0.02 dB | -11.8 dB | -8.9 dBm | +1.3 dBm | -5.9 dBm | +4.3 dBm |

- **The estimate took the output side's compression for M1's.** lna's own tone bench at ss_cold
  (schematic) reads -14.74 and -4.74 dBm, 2.9 to 3.0 dB under the stage alone: at full gain the
  cascode, the tank and the follower compress first, which is also why a 1.3 times reference
  moved lna's P1dB only 0.5 dB. The stage alone already meets both rows as a pair.
- **Every mechanism moves the lowest gain step.** A switched element is on in the lowest
  setting only, so its Gm change adds to the 1-to-0 step, which must stay within 1 dB of
  6.02 dB. Current alone (+0.9 and +1.3 dB) and the Cex or RFIN shunts alone (-1.2 to -3.4 dB)
  spend more than the step allows; the 0.34 pF Cex also loses the match.
- **Choice: none.** lnad keeps lna's stage in every setting, with no boost and no switched aid,
  so the lowest step stays a device ratio and the lowest setting draws no more current. The
  whole circuit then reads -9.32 dBm P1dB and +0.61 dBm IIP3 in the lowest setting at ss_cold,
  the worst corner (`signoff run signoff/lnad.toml`, 17:15 UTC, 2026-12-25, schematic), less
  than the stage alone since the off steering units and the tank still load M1's drain. The
  margins are 0.7 and 0.6 dB. Should the drawn core lose them, the candidate is 1.5 times M1's
  current with 0.17 pF more Cex in the lowest setting (3.8 and 3.9 dB more margin for the
  stage alone, 3.3 mA more, the step moved 0.56 dB), with VBSF kept off the boosted branch. The
  drawn core kept them: -8.99 dBm and +0.79 dBm at ss_cold (`signoff run signoff/lnad.toml`,
  22:49 UTC, extracted), so the boost is not built.

## Kelvane-D: circuit and benches

The figures here are schematic, from `signoff sim signoff/lnad.toml BENCH` runs on 2026-12-25
(scratch copies of the decks where the entry says so).

- **Every code change pulled VC down, and M1's current with it.** The gate lines of the steering
  were switched between VC and VSS, and the lines switched up (each with its 0.5 pF bypass and
  the units' gates) took their charge from VC's 3.2 pF, which VC's 64 uA bias copy refilled
  slowly. At tt M1's current fell from 12.8 mA to 4.2 mA, 0.32 of its final value, about 7 ns
  after each 3-to-0 or 0-to-3 change, and it overshot to 13.5 mA before it settled (0.17 to
  0.24 us over the corners). Two things had to change, and neither was enough alone (scratch
  copies of the step deck in plain ngspice, schematic, 2026-12-25):
  - A stiffer VC alone left a dip to 0.53 at tt, even with 16 VC branches. The old 1 um
    pull-down dropped the released tank line in about 2 ns, while the other line took about
    10 ns to rise, and M1's drain followed the falling line. A pull-down of L = 4 um reached 0.70.
  - Make-before-break alone (a weak pull-down with lna's VC branch) reached 0.96 at tt, but VC
    still fell 0.29 V and M1 took 115 ns to settle.

  An nfet follower from VDD could not serve as the low-impedance copy of VC: VC is 1.22 V at
  ss_cold with 1.60 V at the die, and the follower's gate would need about 2.0 V. Fix: seven
  more copies of lna's VC branch (pfets of 4 um / 0.5 um from this block's P, diodes of
  1.3 um / 1 um) on the VC node itself, so M2's replica in lna_bias stays on the same node, and a
  pull-down of 0.42 um / 16 um in each driver. Eight branches did as well as sixteen (0.918
  against 0.933 at ff_cold) for half the current. The rows then read dips of 0.92 to 0.99
  (`signoff sim signoff/lnad.toml step`, four corners, schematic, 2026-12-25) and 0.965 to
  0.994 on the extracted core (`signoff run signoff/lnad.toml`, 22:49 UTC). Settling fell from
  0.17-0.24 us to 0.04-0.14 us, and the supply current rose 0.46 mA at tt. The waveforms before
  and after are in doc/plots/lnad_mode_change.png (`make lnad-mode-plot`, from the step bench's
  runs at tt on the schematic before and after the repair).
- **The line MIMs stayed.** The common mode's Rollett K needs no MIM on the gate lines (6.7 at
  ff_cold without them). Without them the lowest setting's IIP3 and P1dB at ss_cold lost 0.21 and
  0.15 dB of their 0.6 and 0.7 dB margins, so the six 0.48 pF MIMs were kept.
- **The step post refused the middle changes.** 4.8e-6 - 4.4e-6 comes out a rounding error
  under the 0.4e-6 hold in floating point. Fix: the timing check allows 1e-9 of the hold.

- **The step bench's last window fell outside the transient.** With the transient ending at
  exactly 4 us, the final window [3.9, 4.0] us lay a rounding error past the last time point,
  and the post refused it. Fix: the transient runs to 4.01 us.
- **The step and func benches spent most of their time idle.** At 100 ps steps while idle a func
  run took 171 s and a step run 291 s at tt (scratch copies in plain ngspice, one thread). At up
  to 500 ps the same func deck gave the same idle currents and gain to six digits (22.622 and
  22.649 mA, 12.1535 dB) in 117 s, and the step run took 135 s. The truncation tolerance still
  holds the steps near 9 ps through the tone.
- **lnad's share of CI came to 17.9 minutes.** The whole `signoff run signoff/lnad.toml` on 8
  cores took 17.9 minutes (16:51 UTC, 2026-12-25), against a share of 15: the eight stepped
  tones took 3600 s of CPU, the twenty func runs 2480 s, the four step runs 860 s and the twenty
  sp runs 350 s. Three quarters of a func run's time steps fell in its 80 ns tone. Fix: the
  stepped tones take 20 cycles a step (8 to settle, 12 read) instead of 30, and func's tone
  lasts 50 ns (a 35 ns window, 85 cycles). At ss_cold the intercepts and compression points
  moved by at most 0.05 dB (-2.773 against -2.797 dBm and -12.78 against -12.83 dBm in the
  highest setting, +0.609 against +0.616 dBm and -9.317 against -9.313 dBm in the lowest), and
  func's gain at tt by 0.001 dB.

## Kelvane-D: the drawn core

The figures here are from the core extracted from layout/lnad_core.py as it then stood, with
`signoff sim` or `signoff run` on 2026-12-25 as each entry says.

- **The tank sat low once drawn.** The wiring on TANKP and TANKN (34 fF to VSS, 19 fF to VDD,
  38 fF to X and 61 fF between the pair, as Magic extracts it) moved the trim from code 1 to
  code 0 at tt and from 2 to 1 at ss_hot. Sdd21's band minimum fell from 12.06 to 11.06 dB at
  tt and from 10.17 to 9.43 dB at ss_hot (`signoff run signoff/lnad.toml`, 22:49 UTC, against
  the schematic run of 17:15 UTC). As in lna, the whole chain's gain peaks with the tank a few
  % above the band, so we kept the fixed MIM and record the margin: 0.43 dB above the 9 dB
  floor at ss_hot.
- **The tank's two fixed MIMs cannot cross the axis symmetrically.** Each fixed MIM's bottom
  plate must reach the other side's sheet, and in the first draft TANKN's crossing sat 5 um above
  the switch rows' VSS tap and next to bit 0's plate run. TANKN then read 0.16 fF (0.77 %) more
  to VSS than TANKP, a systematic common-to-differential conversion. Fix: both crossings moved up
  and made alike (5.5 um tall). The wiring to VSS now agrees within 0.03 % (21.066 and
  21.073 fF), and |Sdc21| sits 72.9 to 74.1 dB under Sdd21 at every corner without mismatch.
- **The 16 um pull-downs did not fit the decode's columns.** The decode and drivers are drawn
  as columns of one nfet and one pfet on a shared poly line at a 2.5 um pitch. Fix: the drivers'
  columns hold their pfets only, and the six long nfets lie under the halves, three a side,
  below the line MIMs of the same lines, with their gates on the input tracks extended under
  the halves.
- **Two drawing slips in the assembly, both caught by DRC.** The bank bits' via stacks came
  0.1 um from the tank's VSS bar on met3, and the decode's VDD pad gave a met5 strip 1.5 um wide
  against the 1.6 um minimum. Fix: the vias moved 1.4 um down, and the pad is 1.6 um square.

## Kelvane-D: the model

The figures here are from the model bench (`kelvane.lnad_model`, bench `model` in
signoff/lnad.toml) run alone with `signoff sim` on 2026-12-26 at the corner each entry names,
on the schematic blocks with the extracted wiring of their own nets and the extracted core as
the reference.

- **The blocks' IIP3 reads 0.6 to 0.7 dB above the circuit's in the highest setting.** The
  model's two-tone IIP3 read +0.14 dBm at tt against the circuit's stepped-tone -0.53 dBm
  (ss_hot -0.39 against -1.08, ss_cold -1.83 against -2.45, ff_cold +0.58 against -0.01), and
  in the lowest setting 0.2 to 0.5 dB above it. Splitting the circuit's stepped tone at TANKP
  and TANKN (a copy of lnad_tone_high writing the tank's voltages, tt) put most of it in the
  pair: EMF to tank compresses with |c| = 0.670 V^-2 in the circuit against 0.564 for the
  pair's block times the drain impedance (0.74 dB of IIP3), while the followers compress 3.5 %
  more at the top step (gain 0.569 against 0.590). Three things were tried and changed little:
  driving the tank and the followers together with the pair's current instead of the followers
  from an ideal source (0.11 dB), giving the pair's deck the wiring of VB, VC and the gate
  lines as well (0.000 dB), and the whole circuit on the schematic, which reads 3.22 dBm in
  the lowest setting against the blocks' 3.38 and the extracted core's 3.00, so about half of
  the lowest setting's gap comes with the extraction and half with the circuit around the
  pair. Left as it is: the row asks for 1 dB and the worst is 0.69 dB at ss_hot; the model is
  optimistic by that much, and the datasheet says so beside its parameters.
- **Icarus 13 reads `$isunknown({g, b})` as 1 with both codes known.** The first cut of
  lnad_model.sv tested the two codes as one concatenation, so every sample came out invalid.
  Fix: each code is tested alone (the model's comment says why), and the check bench holds an
  X on g for a sample and sees valid come back.
- **Four follower runs cost three minutes a corner.** The first cut ran the followers' stepped
  tone once for each setting, at the tank amplitudes of that setting (45 s each at tt). The
  lower settings' amplitudes lie inside the highest setting's, 6, 12 and 18 dB down, and below
  its lowest step the followers are linear. Fix: one run at the highest setting's amplitudes,
  read at each setting's by interpolation on log amplitude; against the four runs, the
  interpolated gains agreed within 0.03 % and the fitted IIP3 within 0.015 dB at tt.

## CI on two cores

A machine that runs CI may have two cores. `.ci/run` on a clean clone of 00ea162, pinned to two
(`taskset -c 0,1`, so signoff runs two workers), took 125.5 minutes (2026-12-26, every
configuration SIGNOFF PASS, other runs on the remaining six cores), past CI's limit of 120. The
eight-core run's folders put the time in the transients: Kelvane-D's model bench about 45 CPU
minutes (most of it the whole circuit's reference tones), lna's tone 30, Kelvane-D's tone_low 23,
tone_high 18 and step 16.5, lna's func 12.6. We shortened each transient where its figures hold,
first at tt with `signoff sim` on the extracted cores (runs timed with /usr/bin/time in CPU
seconds, other runs sharing the machine, 2026-12-26), then over every corner and sample in the
runs tabled below. No row,
corner, sample or fault was dropped and no limit moved.

- **lna's stepped tone spent 30 cycles a step.** Reading the previous run's own waveforms over
  shorter windows inside each step (8 cycles to settle and 12 read) moved IIP3 by at most
  0.01 dB at the four corners. A real run at 20 cycles a step, 8 to settle, as Kelvane-D's
  ladders are, moved IIP3 0.019 dB and P1dB 0.032 dB at tt, in 0.68 of the time; at 16 cycles
  P1dB moved 0.048 dB, and at 4 cycles to settle IIP3 moved up to 0.07 dB, so neither was
  taken. Fix: benches/ladder.sp steps every 20 cycles, for the tone bench and the model bench's
  block decks alike. The stage bench (`make stage`) follows it; run again on 2026-12-26 it gave
  every entry of the table in "Kelvane-D: the lowest setting's linearity" equal to its printed
  tenth of a dB or one tenth from it.
- **Every stepped tone stepped at 10 ps, 41 points a cycle.** At 20 ps lna's P1dB moved
  0.08 dB and Kelvane-D's highest-setting IIP3 0.11 dB at tt, too much. At 15 ps lna's tone took
  0.72 of its time and Kelvane-D's highest setting 0.52, within 0.06 dB over the corners. The
  same step failed Kelvane-D's lower settings, whose outputs are 6 to 18 dB smaller: the lowest
  setting's fit found no step within 0.01 dB of a1 at ss_cold, so tone_low and the model bench
  failed there, its IIP3 read 0.41 dB high at ff_cold, and the model's block tones moved 0.13
  to 0.24 dB. Fix: 15 ps in lna's tone decks and in Kelvane-D's highest setting only; the lower
  settings' decks and Kelvane-D's block decks stay at 10 ps.
- **ngspice used its sparse solver.** With `.option klu` the transients gave the same figures to
  the printed digits in 0.82 (lna's tone) and 0.89 (Kelvane-D's tone_high) of the time. Every
  transient deck without a .noise takes KLU; the decks with one keep the sparse solver, since
  KLU breaks .noise here.
- **The func benches spent most of their steps in the tone.** lna's func ran its idle part at
  100 ps and an 80 ns tone, Kelvane-D's a 50 ns tone. Fix: lna's idle part at up to 500 ps, as
  Kelvane-D's, and both tones 25 ns long, read over 830 to 845 ns (36 cycles): the gains moved
  by at most 0.001 dB at tt and the idle currents not at all, in 4880 time points instead of
  17643 (lna) and 6294 instead of 9150 (Kelvane-D).
- **The two-tone bench read two periods of the 10 MHz difference.** The previous run's own
  waveforms read over one period (50 to 150 ns) gave the same intercept within 0.0013 dB at
  every corner. Fix: the run ends at 150 ns.
- **The step bench idled at 500 ps.** At 1 ns with KLU every figure of the step bench stayed
  within 0.0001 at tt (dip_1to2 read 0.9881 against 0.9882, as with KLU at 500 ps), in 0.80 of
  KLU's time at 500 ps. A tone window of 25 ns instead of
  50 ns moved both gains by 0.10 dB (the tone's start weighs more in a shorter window), so the
  windows stay 50 ns.
- **A reference ladder cut short made the planted stopper slip fail for the wrong reason.** The
  model benches' reference tones were cut to two steps past the last step that the intercept
  reads at any corner (30 of lna's 32 steps), with a check that failed the bench when the fit
  reached the cut. In the stopper slip's copy the gain is lower and 30 steps lie within 1 dB,
  so the copy failed on the check, not on model_gain. Fix: the references run the rows' whole
  ladders, which end one to six steps past the first step 1 dB from a1 at the four corners, so
  the cut saved little. With them the slip's copy reads model_gain -0.51 dB at tt and -1.11 dB
  at ss_hot (`signoff sim signoff/lna.toml model` on a patched copy, 2026-12-26).

With the gain code, `.ci/run` on a clean clone of 53ffb96 pinned to two cores was green in 101.3
minutes (2026-12-26), with other runs on the remaining six cores for its first 35 minutes: lna's
rows 1536 s and slips 571 s (998 s and 356 s on 2e7042c), Kelvane-D's rows 3586 s (2364 s).
Kelvane-D's circuit did not change, so that machine ran about 1.5 times slower than the one of the
earlier runs, and lna's share grew in about the same ratio. Of lna's rows, the 20 stepped tones
took 1456 s of worker time, the four model benches 575 s, the 20 func runs 432 s and the four
two-tone runs 407 s (read from the run folders' times). A second run on 1a8d006 with nothing
else on the machine read lna's rows in 1562 s (it was stopped after them), so the other runs did not set the pace: the
two-core run was over its 90-minute target. Two changes since bear on the time:

- **Kelvane-D's linearity rows ran the decks that the model bench runs.** The model bench runs
  the tone_high and tone_low decks at every corner as its reference, and the tone_high and
  tone_low benches ran them again for iip3_high, p1db_low and iip3_low (23 and 18 CPU-minutes
  over the four corners in the eight-core run on 00ea162, before the steps were shortened). Fix:
  the three rows read the model bench's fits of the same decks (model.circuit_iip3_high_dbm,
  circuit_p1db_low_dbm and circuit_iip3_low_dbm, with `cell = "lnad_core"`), fitted as
  kelvane.tone fits them; tests/test_lnad_model.py checks that both fits print the same
  figures for one ladder. The tone benches stay for runs of one setting, and `make lnad-plots`
  reads the tones from the model bench's folders. The model bench composes the decks with
  kelvane.deck, and its runs do not match signoff's to the last digit: at ss_cold iip3_high
  reads -2.397 dBm against -2.409 dBm from the tone_high bench on the same commit, p1db_low
  -8.986 against -8.985 dBm and iip3_low 0.788 dBm both (`signoff sim signoff/lnad.toml
  tone_high|tone_low --corner ss_cold` and the eight-core CI run on ff8a66d, 2026-12-26); the
  cause of the 0.011 dB was not traced. signoff marks the three rows as met on the schematic,
  since the model bench also holds the schematic blocks, though the tones run on the extracted
  core.
- **The stopper slip ran four model benches.** Aimed at nf since the 10 ohm stopper, it runs four
  noise benches instead (the list of slips above); the model slip that took model_gain over runs
  the four model benches again.

`.ci/run` on a clean clone of ff8a66d with these changes was green on eight cores in 64.9 minutes
(2026-12-26): lna's rows 1074 s, its slips 646 s (the model slip's four model runs among them),
Kelvane-D's rows 1532 s and its slip 71 s. That machine is slower again: lna's rows, which did
not shrink, took 1.7 times as long as on 6e987bf, and on two pinned cores a stepped-tone run took
180 to 230 s against about 73 s on the machine of the 101.3-minute run. The two-core run on
ff8a66d was stopped after 35 minutes, in lna's rows, so the two-core time was not measured and
stays open in signoff/pending.

Each planted slip is caught by the shortest bench that can catch it: the bank switch slip on
blk_tank (AC only); Kelvane-D's steering slip on sp's gain_step; both layout slips on LVS. With
the gain trim and the 105 ohm stopper, the stopper slip (1.6 kohm) still failed model_gain, since
it left S21 near 1 dB at code 0, which the trim cannot restore (schematic, `signoff sim
signoff/lna.toml sp` on a patched copy, 2026-12-26: 1.14 dB at tt); the bank switch slip still
fails bank_step, which the gain code does not touch; the trim's own slip fails system_iip3 on
the tone bench (section Gain trim).

- **The 10 ohm stopper left the stopper slip to the trim.** Drawn 0.35 um wide, the n+ poly
  stopper is about 165 ohm, and the trim takes back the gain it costs (S21 8.15 dB at ss_hot,
  code 5 against 7; schematic, `signoff sim signoff/lna.toml sp noise` on a patched copy,
  2026-12-26), so model_gain no longer fails. Its noise stays: 5.22 dB at ss_hot on the schematic
  and in the release run's faults check. Fix: the slip is aimed at nf, on the noise bench, four
  short runs in place of four model runs. model_gain keeps a slip of its own in the model view,
  tests/faults/model_code_reversed.patch, which reads the gain code port with its bits reversed:
  at ss_hot code 7 reads as 28, and the model's S21 falls to 2.27 dB against the circuit's
  8.12 dB (`signoff sim signoff/lna.toml model --corner ss_hot` on a patched copy, 2026-12-26).
  At tt, code 14 reads the same either way, which is why the row is judged at every corner.

The figures before and after, each row's worst over its corners and samples and its largest
change at any one corner or sample, in dB, dBm or the row's unit. Before: `signoff run
signoff/lna.toml --only spec` and the same on signoff/lnad.toml, on a clone of 00ea162, started
at 06:26 UTC on 2026-12-26 (six workers). After: `.ci/run` on a clean clone of 2e7042c with an
empty HOME, started at 07:37 UTC on 2026-12-26 (eight cores, every configuration SIGNOFF PASS).

| product | row | limit | before, worst | after, worst | largest change |
|---|---|---|---|---|---|
| lna | iip3 | >= -10 dBm | -4.511 (ss_cold) | -4.500 (ss_cold) | -0.031 (ff_cold) |
| lna | p1db | >= -22 dBm | -14.466 (ss_cold) | -14.429 (ss_cold) | +0.037 (ss_cold) |
| lna | iip3_mismatch | >= -10 dBm | -2.947 (sample 3) | -2.963 (sample 3) | -0.051 (sample 4) |
| lna | iip3_stretch | stretch >= -5 dBm | -4.511 (ss_cold) | -4.500 (ss_cold) | -0.031 (ff_cold) |
| lna | iip3_2tone | >= -10 dBm | -4.509 (ss_cold) | -4.508 (ss_cold) | +0.001 (ss_hot) |
| lna | func_tt | >= 8 dB | 10.906 (tt) | 10.907 (tt) | +0.001 (tt) |
| lna | func | >= 8 dB | 9.264 (ss_hot) | 9.263 (ss_hot) | -0.002 (ff_cold) |
| lna | idd, idd_mismatch | <= 14 mA | 12.06 (tt), 12.84 (sample 16) | the same | 0.000 |
| lna | model_iip3 | <= 1 dB | 0.196 (ss_cold) | 0.209 (ss_cold) | +0.021 (ff_cold) |
| Kelvane-D | iip3_high | >= -7 dBm | -2.464 (ss_cold) | -2.409 (ss_cold) | +0.055 (ss_cold) |
| Kelvane-D | p1db_low | >= -10 dBm | -8.985 (ss_cold) | the same | 0.000 |
| Kelvane-D | iip3_low | >= 0 dBm | 0.788 (ss_cold) | the same | 0.000 |
| Kelvane-D | func_tt | >= 9 dB | 11.159 (tt) | 11.158 (tt) | -0.000 (tt) |
| Kelvane-D | func | >= 9 dB | 9.550 (ss_hot) | 9.550 (ss_hot) | -0.002 (ff_cold) |
| Kelvane-D | idd, idd_low | <= 26, <= 40 mA | 23.14, 23.19 (tt) | the same | 0.000 |
| Kelvane-D | idd_mismatch | <= 26 mA | 24.14 (sample 16) | the same | 0.000 |
| Kelvane-D | settle_down, settle_up | <= 1 us | 0.18, 0.16 us (ss_hot) | the same | 0.000 |
| Kelvane-D | mode_dip | >= 0.8 | 0.965 (ff_cold) | the same | 0.000 |
| Kelvane-D | model_iip3 | <= 1 dB | 0.692 (ss_hot) | 0.700 (tt) | -0.055 (ss_cold) |

The rows that come from AC and noise analyses, none of which changed, read the same to the
printed digits at every corner and sample: lna's s21, s11, nf, k, delta, s21_ceiling, bank_step,
s21_mismatch, model_s21, model_gain and nf_stretch, and Kelvane-D's sdd21, sdd21_ceiling, sdd11,
gain_step, mode_rejection_drawn, k_dd, delta_dd, k_cc, delta_cc, nf, sdd21_mismatch,
mode_rejection, gain_step_mismatch, model_sdd21, model_steps and its three stretch rows. Of the figures
that the benches print beside their rows, the stepped tones' small-signal gain a1 moved by at most
0.025 dB, Kelvane-D's highest-setting P1dB by 0.022 dB, the model blocks' IIP3 by 0.024 dB, and
the step bench's currents, settling times, dips and gains by at most 0.01 % and 0.0002 dB.

Measured on clean clones of 2e7042c with an empty HOME on 2026-12-26, with the same figures in
both: `.ci/run` took 20.7 minutes on eight cores and 66.0 minutes pinned to two (`taskset -c
0,1`, no other simulation running), against 125.5 minutes on two cores before (with other runs on
the other six cores then). On two cores lna's rows took 998 s (2535 s before), its slips 356 s
(713 s) and Kelvane-D's rows 2364 s (4026 s). Kelvane-D's model bench is now the longest item,
about 9 minutes a corner: the input pair's block tone 165 s and the whole circuit's tones 129 s
(highest setting) and 178 s (lowest) at ss_cold. The README tables both runs.

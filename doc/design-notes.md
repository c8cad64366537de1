# Design notes

Each entry is a failure met while designing, with its cause and the fix. The circuit figures are
schematic, from `signoff sim signoff/lna.toml BENCH --corner CORNER` runs on 2026-12-25 on the
circuit as it then stood. The first-cut IIP3 and compression figures came from a scratch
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

## Benches and measurement code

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

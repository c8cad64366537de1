Design review table
===================

The plan was reviewed twice by reading, before any simulation. The first circuit was then reviewed
at the four corners by reading, with independent decks at tt, and the plan for the drawn core and
the model, the differential variant and its drawing, and lna's gain trim, by reading. The tables give each finding with its failing case in short, its severity,
the fix, and the test or run that now covers it. Figures come from the core extracted from its
drawing, from ``signoff run signoff/lna.toml`` at the four corners on 2026-12-25, unless the row
names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 26 16

   * - finding
     - case
     - severity
     - fix
     - covered by
     - status
   * - DR-1
     - the diode replica copies at V_DS = V_GS while M1 sits 0.2-0.7 V higher, so the supply
       current reaches 14.7 mA
     - binding row
     - cascode replica in lna_bias (six M1 units under an M2 copy gated at VC), M4 and M4R at
       L = 0.5 um, replica source resistor for M1's source path
     - blk_mirror (``make blocks``, 2026-12-25, schematic): I(M1)/(100/6 IREF) 0.976-1.026 and
       I(M4)/(40 I(M4R)) 0.974-0.995 over the four corners; rows idd (12.06 mA) and
       idd_mismatch (11.21-12.84 mA)
     - met, extracted
   * - DR-2
     - one fit over the whole tone sweep reads clipping as intercept
     - binding row
     - a1 from steps under 0.01 dB, a3 from the 0.05-1 dB window with the 1 dB/dB slope check,
       P1dB from the first 1 dB drop
     - tests/test_tone.py: cubic, cubic with a clip, expansive cubic with a clip and tanh, each
       within 0.3 dB; a failing slope fails
     - done
   * - DR-3
     - the tank's LC loop closed through the VDD decoupling, moving the centre 5-12 %
     - binding row
     - RL and the fixed MIM return to VDD with Ld; only the bank returns to VSS, beside 25 pF of
       decoupling (14 times the bank)
     - blk_tank (``signoff sim``, 2026-12-25, extracted): centres per code and corner, 2.61,
       2.40, 2.25 and 2.12 GHz at tt; the trim takes code 0 at tt, since S21 at 2.44 GHz peaks
       with the tank a few % above the band
     - met, extracted
   * - DR-4
     - the locked corners paired slow devices with high poly, hiding the gain loss
     - binding row
     - corners relocked (ss_hot with low poly and MIM); S21 aimed at 9 dB or more at ss_hot
     - rows s21 (9.22 dB at ss_hot) and nf (4.15 dB at ss_hot)
     - met, extracted; the S21 budget term by term waits for the model bench's block
       simulations (signoff/pending: model)
   * - DR-5
     - two bank bits leave up to 4.4 % of detuning at a band edge
     - binding row
     - bank of 0.6 and 1.2 pF, four codes over +-11 %, loaded Q about 3
     - sp prints the chosen code (tt 0, ss_hot 1, ss_cold 0, ff_cold 0); blk_tank
       (``signoff sim``, 2026-12-25, extracted): span 20-22 %, steps 6.7-7.2 %
     - met, extracted
   * - DR-6
     - a C-only extraction hides the source, TANK and VDD route inductance
     - binding rows after extraction
     - route L and R estimates in ip/lna.sp beside the coils, each with its drawn length: the SRC
       pin sits against M1's source bus (about 25 um, 20 pH, 0.25 ohm, in lna_source, the source
       coil 0.56 nH so that the total stays 0.58 nH); the TANK route runs about 85 um over the
       TANK plate (45 pH, 0.05 ohm); the VDD route lies off the core
     - every RF bench includes them
     - done
   * - DR-7
     - a model whose gain comes from the whole circuit agrees with it by construction
     - binding rows
     - the model takes its parameters from block simulations
     - rows model_s21, model_iip3, model_gain met at every corner (S21 error at most 0.36 dB,
       IIP3 error at most 0.20 dB); tests/test_model.py reads a known composed gain against a
       reference 0.7 dB away. Kelvane-D's model takes its parameters from its blocks the same
       way: rows model_sdd21, model_iip3 and model_steps met at every corner in ``signoff run
       signoff/lnad.toml`` (01:02 UTC, 2026-12-26), Sdd21 error at most 0.28 dB, IIP3 error
       at most 0.69 dB, steps within 0.24 dB
     - done
   * - DR-8
     - a resistor's temp= gives the noise of 317 K, so the noise figure reads low
     - binding row
     - both port resistors noiseless, 4kT0Rs at 290 K in the formula
     - tests/test_noise.py: a 6 dB pad at 27, 85, -40 and -40 C reads 1 + (L - 1) T/290 K within
       0.05 dB
     - done

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 26 16

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - an a3 in quadrature with a1 (AM-PM from Cgs) passes a magnitude-only fit 3 dB optimistic
     - binding row
     - the tone fit works on the complex fundamental, phase referred to the source; IIP3 from
       the magnitude of complex a3 and the slope check on the deviation from a1
     - tests/test_tone.py: a known quadrature a3 reads its own intercept; row iip3_2tone at every
       corner agrees with the stepped-tone fit within 0.16 dB (-2.45 against -2.46 dBm at tt,
       -4.81 against -4.77 at ss_cold)
     - fixed
   * - 2
     - a gain of 12.5-15 dB asks the mixer for -1.7 to -6 dBm IIP3 where the budget gave it
       -8.7 dBm
     - system budget
     - s21_max_db printed at every corner and held by the project's row s21_ceiling (at most
       13.5 dB); the tt gain lowered to 11.1 dB; the datasheet states the mixer IIP3 that keeps
       the system at -17.5 dBm
     - row s21_ceiling (12.93 dB at ff_cold); doc/datasheet.md
     - open: with S21 of at least 8 dB at ss_hot and a 3.7 dB spread over the corners, the gain
       cannot come down to the 8.6 dB that the budgeted mixer would allow. The mixer needs
       -4.5 dBm at ff_cold (signoff/pending: system_iip3)

Review of the first circuit
---------------------------

The independent decks at tt (.noise with the source at 290 K, two tones with their own FFT, and a
textbook S-matrix of published Rollett K) agreed with the project's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 26 16

   * - finding
     - case
     - severity
     - fix
     - covered by
     - status
   * - RV-1
     - VC is bypassed by 0.8 pF (81 ohm at 2.44 GHz, near M2's Cgs) and the drain current's loop
       closes through 25 pF of VDD decoupling behind a 1 ohm, 1 nH supply; at tt 8 pF on VC gave
       +0.31 dB of S21 and 75 pF of decoupling +0.32 dB, against 1.05 dB of S21 margin at ss_hot
       before extraction
     - binding row
     - 3.2 pF on VC and 45 pF of decoupling, chosen from a sweep of both on the schematic with sp
       at ss_hot and ff_cold (doc/design-notes.md, section Bypasses)
     - the extracted rows s21 (9.22 dB at ss_hot) and nf (4.15 dB at ss_hot)
     - fixed
   * - RV-2
     - the worst-corner pick (kelvane.corners.worst) is used only by its tests
     - results table
     - kelvane.results picks each row's worst corner through kelvane.corners.worst, wherever the
       row has more than one corner, and prints it in a column worst; the row's min or max comes
       from the [[spec]] rows of signoff/lna.limits.toml and signoff/lna.toml (``--limits``),
       since signoff's values table carries no limit
     - tests/test_results.py: a min row and a max row with unequal corners in both orders; a row
       with no limit, a garbled value, a garbled limits file and a missing one fail
     - done: ``make table`` gives the worst column that the README's and the datasheet's tables
       carry
   * - RV-3
     - blk_gm3 copies the fixture's sources and ip/lna.sp's source route and coil by hand, so it
       can drift from ip/lna.sp
     - design aid
     - blk_gm3 builds on benches/lna_fixture.sp; its M1 array copy is a second lna_input with the
       drain X and gate G held, so it has lna_input's own rows; the degenerated stage instantiates
       lna_source, the subcircuit of ip/lna.sp that holds the source route and coil
     - blk_gm3 (``signoff sim signoff/lna.toml blk_gm3 --corner tt --samples 0``, 2026-12-25,
       schematic): the same figures as the hand copy (M1 6.528 mA, 18.65 uA/um, vip3 0.685 V;
       stage Gm 46.49 mS, gm3 -0.968, null at 5.63 uA/um); on lna_source, with the drawn source
       route, ``make blocks`` (2026-12-25) reads vip3 0.687 V and a stage Gm of 46.2 mS at tt
     - done
   * - RV-4
     - the gain spreads about 4 dB over the corners (9.05 to 13.02 dB), so the budgeted mixer
       holds the system IIP3 only at ss_hot; the specification binds only the minimum
     - system budget
     - one recorded analysis of a spread-narrowing load or bias within the four blocks, built
       only where no row loses
     - row s21_ceiling; doc/design-notes.md, section Gain spread: the model bench splits the
       3.7 dB into Gm 1.08 dB, drain impedance 1.34 dB and follower 0.97 dB, and a reference
       current scaled as a poly- and mobility-tracking bias would (1.30 at ss_hot, 0.70 at
       ff_cold, sp, noise and tone on the extracted core, 2026-12-25) narrows it to 1.6 dB with
       every row held; the mixer then needs -5.5 dBm instead of -4.5 dBm, while the budget's
       -8.7 dBm needs at most 8.6 dB of gain at every corner
     - analysed, not built (it replaces the specified bias fed from the bench reference with a
       self-biased loop); open in signoff/pending: system_iip3

Review of the plan for the drawn core and the model
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 26 16

   * - finding
     - case
     - severity
     - fix
     - covered by
     - status
   * - RV-5
     - once lna_core has its layout, every deck gets the netlist extracted from the GDS, so a
       circuit slip patched into ip/ alone simulates the unchanged drawing and nothing fails
     - fault check
     - a slip inside the core patches its subcircuit and layout/lna_core.py, with
       ``build = "make gds"``; a layout slip patches the script alone, with the same build
     - the layout slip (tests/faults/replica_unit.patch, the replica drawn from a 3.3 um unit)
       patches layout/lna_core.py alone with ``build = "make -B gds"``; ``signoff run
       signoff/lna_core.toml --only faults`` (2026-12-25) catches it in lvs (XBI/XM1R0 W=21 in
       the schematic, 19.8 in the layout)
     - done: the two circuit slips (tests/faults/stopper_narrow.patch and
       bank_switch_gate.patch) patch ip/ and layout/lna_core.py with ``build = "make -B gds"``;
       a first ``signoff run signoff/lna.toml --only faults`` (2026-12-25) caught the bank slip
       in bank_step (0.04 % at ff_cold) while the stopper's copy crashed the model's fit; with
       the fit made to take a ladder that stops short of 1 dB, a second run (13:46 UTC) caught
       both, the stopper in model_gain (-1.11 to 0.47 dB over the corners); with the 10 ohm
       n+ poly stopper (2026-12-26) the narrow stopper is about 165 ohm, the gain trim takes back
       its loss, and it is caught by nf (5.22 dB at ss_hot in ``make release``)
   * - RV-6
     - with only lna_core listed, the model bench cannot name the leaves; listed with
       ``bench = "func"`` their stand-in fails, since func reaches only the extracted core, and
       schematic blocks against the extracted reference put about 0.3 dB into s21_err
     - binding rows
     - the leaves listed with ``bench = "model"``; the block decks take the extracted capacitance
       at G, TANK and RF_OUT from the extracted netlist
     - rows model_s21, model_iip3, model_gain met at every corner in ``signoff run
       signoff/lna.toml`` (12:26 UTC, 2026-12-25): S21 error at most 0.36 dB, IIP3 error at most
       0.20 dB. The wiring of all the blocks' signal nets was needed, not only of G, TANK and
       RF_OUT, and the schematics' multi-finger devices had to be written one device a finger
       (doc/design-notes.md, section Model)
     - done
   * - RV-7
     - a model fault that raises the gain fails no model row: the sink reference drawn with one
       finger of two doubles the follower's current and adds about 0.6 dB, model_gain (at least
       8 dB) cannot fail and model_s21 moves with both views
     - fault check
     - a slip that lowers the gain below 8 dB at some corner (the gate stopper drawn narrow, or
       the sink with half its fingers)
     - the fault caught by a model row: with the stopper drawn 0.35 um wide (1.6 kohm at tt) the
       model's S21 read -0.51 dB at tt and 0.47 dB at ff_cold, and model_gain failed at every
       corner (``signoff sim`` of the patched copy, 2026-12-25, and the whole run's faults
       check). Since the gain trim and the 10 ohm stopper, the narrow stopper's loss is trimmed
       away, so a slip in the model view stands for it: tests/faults/model_code_reversed.patch
       reads the gain code port with its bits reversed, and model_gain fails (2.27 dB at ss_hot,
       code 7 read as 28; ``signoff sim`` of the model bench on the patched copy, 2026-12-26)
     - done
   * - RV-8
     - Magic extracts each finger as a device, about 370 instead of 123; 33 CPU-minutes of
       transients become about 95, and with the model bench, the faults and the analog
       configuration the run reaches about 28-31 minutes
     - CI time
     - one extracted tone run timed first; extraction in the small-signal and noise benches as
       the specification asks, the transients on the schematic, the extracted tone run a
       recorded make target
     - one extracted tone run at tt took 150 s against 48 s on the schematic (3.1 times); the whole
       ``signoff run signoff/lna.toml`` on the extracted core then took 16.3 minutes on 8 cores, so
       every bench, the transients and their mismatch samples included, runs on the extracted core
       and no tone run is left to a make target; ``.ci/run`` on a clean clone with an empty HOME
       took 18.7 minutes on 8 cores (2026-12-25)
     - fixed; with the model bench and its faults the whole ``signoff run signoff/lna.toml``
       took 25.4 minutes while ``make blocks`` ran beside it, so func was given coarse steps
       while idle (a fifth of its CPU time, the same figures within 0.003 dB) and the stepped
       tones a 10 ps step (26 % less CPU time, IIP3 within 0.09 dB at every corner);
       ``.ci/run`` on a clean clone with an empty HOME then took 13.8 minutes on 8 cores
       (2026-12-25), the whole specification signed off (SIGNOFF PASS) in it
   * - RV-9
     - both RV-1 bypasses together (+0.31 and +0.32 dB at tt) take ff_cold from 13.02 to about
       13.65 dB against the project's 13.5 dB
     - project row (s21_ceiling)
     - the bypasses sized against both ends, sp at ss_hot and ff_cold after each change
     - sp at ss_hot and ff_cold, both margins recorded (doc/design-notes.md, section Bypasses):
       9.62 and 13.38 dB on the schematic of that sweep; extracted, 9.22 dB at ss_hot (1.22 dB
       above the limit) and 12.93 dB at ff_cold (0.57 dB under the ceiling)
     - fixed

Review of the plan for the differential variant (lnad)
-------------------------------------------------------

Figures come from the schematic, from ``signoff run signoff/lnad.toml`` at the four corners and
16 mismatch samples at tt, started at 17:15 UTC on 2026-12-25 (SIGNOFF PASS), unless the row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 26 16

   * - finding
     - case
     - severity
     - fix
     - covered by
     - status
   * - DV-1
     - Sdd21 of the pair is one half's S21, 9.22 dB at ss_hot extracted; what the pair adds
       (decoupling out of the loop, VC a virtual ground, half the bank's Ron) is at most about
       0.5 dB, so a 10 dB floor fails at ss_hot
     - project row (sdd21)
     - floor 9 dB, ceiling 14 dB, stretch 10 dB
     - rows sdd21, sdd21_ceiling and sdd21_stretch at every corner: 10.17 dB at ss_hot (1.17 dB
       above the floor, the stretch met) and 13.77 dB at ff_cold (0.23 dB under the ceiling);
       the load returns to VDD a side and the decoupling is out of the signal loop
     - met on the schematic; extracted (review of the drawing, below): 9.43 dB at ss_hot and
       13.24 dB at ff_cold
   * - DV-2
     - at ss_cold the pair was estimated at -11.5 dBm P1dB and -1.5 dBm IIP3 in the lowest
       setting, short of -10 and 0 dBm, and a current boost big enough would need over 2 times
       M1's current
     - project rows (p1db_low, iip3_low)
     - a stage-only block bench first, the mechanism chosen from it
     - benches/blk_stage.sp at ss_cold (doc/design-notes.md, Kelvane-D: the lowest setting's
       linearity): the stage alone reads -8.8 dBm and +1.3 dBm as a pair, the estimate having
       taken the output side's compression for M1's; no mechanism is switched in. Rows p1db_low
       and iip3_low at every corner: -9.32 dBm and +0.61 dBm at ss_cold, the worst corner
     - met on the schematic, with 0.7 and 0.6 dB of margin at ss_cold; the candidate boost is
       recorded should the drawn core need it
   * - DV-3
     - a mode-change run with a tone through two steps takes 14-20 CPU-minutes a corner, and
       tones in four settings 120-145 CPU-minutes: CI passes 30 minutes
     - CI time
     - the mode change on a tone-free transient (steps of 100 ps or more) with one 50 ns tone
       window 1 us after each step; stepped tones in CI in the highest and the lowest setting
       only, the middle ones a make target
     - one tone run and one step run timed first at tt and ss_cold: a step run took 291 s at
       100 ps steps and 135 s at 500 ps, a func run 171 s and 117 s, the same figures; a
       stepped tone 5.6 to 6.9 minutes beside others. The first whole ``signoff run
       signoff/lnad.toml`` took 17.9 minutes (16:51 UTC), so the ladders were cut to 20 cycles
       a step and func's tone to 50 ns (figures within 0.05 dB); the run above took 12.9
       minutes, and the middle settings are ``make lnad-tones``, recorded in the README.
       ``.ci/run`` on a clean clone with an empty HOME took 26.0 minutes on 8 cores
       (2026-12-25), lnad's rows 676 s of it
     - fixed
   * - DV-4
     - lna's figures give 23.8-23.9 mA for the pair, and a shared replica adds the halves'
       mismatch, about 25 mA in the worst of 16 samples; two followers on one VBSF without the
       pfet copy doubled run at half current and lose about 0.8 dB
     - project rows (idd, idd_mismatch)
     - at most 26 mA at tt in the highest setting, nominal and in all 16 samples; lna_bias's
       pfet copy built a second time in lnad_bias, so VBSF carries both followers' reference
     - rows idd and idd_mismatch: 22.62 mA at tt, 21.61 to 24.39 mA over the 16 samples;
       func's gain with both followers at full current, 12.15 dB at tt
     - met on the schematic

Review of the plan for drawing the differential variant (lnad_core)
-------------------------------------------------------------------

Figures come from the core extracted from layout/lnad_core.py, from ``signoff run
signoff/lnad.toml`` at the four corners and 16 mismatch samples at tt, started at 22:49 UTC on
2026-12-25 (SIGNOFF PASS), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 26 16

   * - finding
     - case
     - severity
     - fix
     - covered by
     - status
   * - DL-1
     - each code change charges three gate lines (about 2 pF) from VC's 3.2 pF; M1's current
       fell to 0.32 of its final value at tt, and make-before-break alone moves the same charge
     - project row (mode_dip)
     - VC low impedance from eight copies of lna's VC branch on its own node (the replica's M2
       gate on it too), and drivers with a 0.42 um / 16 um pull-down, so the line that is
       released falls after the other has risen; the line MIMs kept for the lowest setting's
       linearity
     - step bench with the changes 3-0, 0-3, 1-2 and 2-1, row mode_dip (at least 0.8 of the
       final value, unbinned) at every corner: 0.965 at ff_cold, 0.986 at tt; settling 0.04 to
       0.18 us; func's idle window after power-up reads within 0.12 % of the operating point
       (schematic, tt); waveforms before and after in doc/plots/lnad_mode_change.png
     - met, extracted
   * - DL-2
     - a reflected half holding the shared drivers and line MIMs draws them twice, and LVS
       refuses the merged sizes
     - LVS
     - the half cell (layout/lnad_half.py) holds only what the schematic has once a half; the
       tank, bias, decode, drivers, line MIMs and pull-downs are drawn once
     - LVS in ``signoff run signoff/lnad_core.toml``: match
     - met
   * - DL-3
     - a core row with ideal coils reads 3-4 dB high and cannot fail
     - project row (core_sdd21)
     - the row is the sp bench's band minimum of Sdd21 in the highest setting, trimmed, with
       the Q-10 coils and the route estimates of ip/lnad.sp
     - row core_sdd21 in ``signoff run signoff/lnad_core.toml`` at every corner: 9.43 dB at
       ss_hot; the planted slip (a group-A tank unit drawn on the dump bus) is caught by LVS
     - met, extracted
   * - DL-4
     - route inductances dropped or stale once drawn; an SRC pin far from its source bus adds
       50-65 pH
     - project rows (sdd21, sdd11)
     - each SRC pin on its source bus at the core's edge; ip/lnad.sp re-derives the source route
       (17 um, 14 pH) and the drain route (60 um, 32 pH) from the drawn pins, lengths in comments
     - every lnad row on the extracted core with these estimates; Sdd11 -15.0 dB at ss_cold
     - met
   * - DL-5
     - lnad_core's checks and the extracted transients could push CI past 30 minutes
     - CI time
     - the 16 mismatch samples' supply current from a tone-free power-up (bench idle, 12 to
       19 s a run instead of func's 63 to 100 s); extracted runs timed before switching: a
       tone_low run 224 s, a step run 224 s, an sp run 18 s at tt, lnad_core's checks 23 s
     - the whole ``signoff run signoff/lnad.toml`` took 7.4 minutes on 8 cores; ``.ci/run`` on a clean clone
       with an empty HOME 20.5 minutes (2026-12-25), lnad's rows 449 s and lnad_core's checks
       and slip under a minute of it. With Kelvane-D's model bench added (four runs of about
       9 minutes, listed first), ``.ci/run`` on a clean clone of 1a68c84 took 26.3 minutes
       (2026-12-26), lnad's rows 679 s. With the transients shortened for two cores (design
       notes, CI on two cores), ``.ci/run`` on a clean clone of 2e7042c took 20.7 minutes on 8
       cores and 66.0 minutes pinned to two (2026-12-26), lnad's rows 610 s and 2364 s
     - fixed

Review of the plan for lna's gain trim
--------------------------------------

Figures come from the core extracted from layout/lna_core.py, from ``signoff run
signoff/lna.toml --release`` (``make release``) at the four corners and 16 mismatch samples at
tt, started at 13:56 UTC on 2026-12-26 on 53ffb96 (SIGNOFF PASS), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 26 16

   * - finding
     - case
     - severity
     - fix
     - covered by
     - status
   * - GT-1
     - a code set once at test cannot hold the window: one die's gain moves 0.82 dB with supply
       (ss, -40 C, high passives), the rows leave about 0.6 dB
     - project row (system_iip3)
     - the radio sets the code at power-up and when its temperature or supply reading moves; the
       fixture trims at every corner, crossing and sample, and every RF bench prints both codes
       (``code =``, ``trim =``); the datasheet states the condition and tables the code
     - the bank and gain codes in every RF bench's figures (kelvane.touchstone reads both, and
       fails without ``trim =``, tests/test_touchstone.py); the crossings with the 10 ohm gate
       stopper (2026-12-26): every crossing finds its codes, gain codes 8 to 20, and every row
       holds; the samples choose 12 to 14
     - met
   * - GT-2
     - an unbypassed dump line follows X and makes the trim shallow
     - design aid (blk_trim)
     - every gate line, tank and dump side, has a bypass MIM of about 17 times its units' gate
       capacitance (ip/lna_input.sp), drawn beside the row, never over X or TANK
     - blk_trim in ``make blocks``: the deepest code -8.62 dB against 20 log(19/50) = -8.40 dB at
       tt, extracted (2026-12-26), -8.66 dB with the 10 ohm gate stopper; with the dump MIMs left out on a scratch copy it reads 1.16 dB
       short, a slip the trim absorbs on the extracted core (design notes, Gain trim)
     - met
   * - GT-3
     - a guard that also covers the model's error does not fit the window
     - project row (system_iip3, every corner and sample)
     - a 0.05 dB guard for the transient's gain against S21 alone (8.05 dB across the band); the
       model keeps its own rows; where no code meets the bound the search keeps code 0
     - rows system_iip3 and system_iip3_mismatch (``make release``, started 17:55 UTC on
       2026-12-26): -16.98 to -17.12 dBm over the corners, -17.34 dBm at worst over the samples;
       func reads 8.11 to 8.28 dB, S21 8.08 dB at least
     - met, extracted
   * - GT-4
     - the steering adds devices to every transient, and lna's CI share was spent
     - CI time
     - the search from a guess: three AC runs of the band at every corner after the bank's four;
       one trimmed tone and one func run timed on a clean copy before switching (121 s and 46 s
       wall at tt, with another run sharing the machine)
     - ``.ci/run`` on a clean clone pinned to two cores (README): green in 101.3 minutes on
       53ffb96 with other runs on the remaining cores for its first 35 minutes, Kelvane-D's
       unchanged rows 1.5 times their earlier time too; since then Kelvane-D's tones run once a
       corner and the stopper slip runs noise benches; on eight cores green in 64.9 minutes on
       ff8a66d, a machine on which a two-core stepped-tone run took about three times as long
     - open: the two-core run on ff8a66d was stopped after 35 minutes and not timed; in
       signoff/pending
   * - GT-5
     - a smaller unit moves the replica's model bin and lnad
     - LVS, lnad's rows
     - lna's 3.5 um finger kept, 50 units (19 fixed; 16, 8, 4, 2, 1); lna_bias and what lnad
       includes unchanged; when lna's gate stopper became 10 ohm, lnad_buffer kept its 105 ohm
       stopper in front of the shared follower (lnad_follower_side)
     - tests/test_rows.py (19 fixed and 31 pairs make M2's 175 um); KLayout XOR of lnad_core's GDS
       against the GDS before each change: no difference; ``signoff run`` on lnad.toml and
       lnad_core.toml in ``.ci/run``
     - met
   * - GT-6
     - a held code's S21 falls below 8 dB as supply or temperature moves; the figures hold under
       the fixture's supply feed
     - datasheet
     - the datasheet states both, and the 0.05 dB reading bound
     - datasheet: Gain calibration, Operating conditions
     - met

Design review table
===================

The cases found in the plan before any circuit was designed ("Design review
of the architecture plan", section Findings), the cases of a second reading of
the plan, the cases of the reviews of the first whole circuit and of the
revised plan, and the cases met in simulation. Each row gives the failing
case, its severity, the fix or the reason for none, and the row or run that
covers it. Figures name their run. The rows were closed one by one, the
first three tables on the schematic before any block was drawn, but every
figure below is from the latest corners, crossings and mismatch runs, with
the pnp array, the OTA pair and the mirror extracted from their layouts and
the other blocks from the schematic.

Runs named below:

- *corners run*: ``make corners``, every bench at tt, slow_cold and fast_hot
  without mismatch.
- *mismatch run*: ``make mc``, the vref bench at tt with 100 samples.
- *TC null sweep*: ``python3 -m samref.tcnull`` (``make tcnull``).
- *budget check*: ``python3 -m samref.budget --check``.
- *crossings run*: ``make crossings``, each bench once at the eight crossings
  of benches/crossings.toml (doc/crossings.rst).
- *analog runs*: ``signoff run`` on signoff/samref_pnp.toml,
  samref_ota_pair.toml and samref_mirror.toml.
- *model bench*: ``python3 -m samref.model``, the model bench of
  signoff/samref.toml at tt, slow_cold and fast_hot.
- *seq_bench*, *seq_reset*, *seq_flow*: the sequencer's benches of
  signoff/samref.toml (``make seq``, ``make seq-flow``).

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 8 37 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. The pnp cards' lowest-TC voltage is near 1.235 V, so a VREF of
       1.200 V taken from R2 and Q3 has a TC near 100 ppm/C.
     - fatal
     - R2 is placed at the TC null. The plan's tap string Ra + Rb was replaced
       by a shunt to VSS (second review, case 1): VREF is VBG, and the shunt
       scales the null to 1.200 V. The sweep puts the null at 52 units plus an
       11 um piece with 640 um shunt units: 1.2001 V, 22.5 ppm/C in the
       latest sweep.
     - tc_mid_code at every corner (22.5, 22.8, 22.5 ppm/C in the corners
       run); the TC null sweep.
   * - 2. The untrimmed budget did not close: per-device terms, P2 in two
       terms, and the res_high_po heads were missing.
     - fatal
     - samref/budget.py carries every device on its own, heads included, with
       the kit's coefficients, and splits the area for a 3 sigma of 1.7%. The
       netlist sizes give 1.674% in the budget check.
     - untrimmed_3sigma (sigma/mean 0.00533, 3 sigma 1.60%, in the mismatch run); tests/test_budget.py. The model_agreement goal is
       pending with the error model.
   * - 3. The trim span fell short of 7.75% once the closed switches' on
       resistance is counted.
     - fatal
     - LSB of 0.26%, switch widths in a binary ratio (LSB switch 128 um) so the
       on resistance scales with each segment.
     - trim_span, trim_step_max, trim_step_min at every corner (span 7.853
       to 7.918%, steps 0.246 to 0.267% in the corners run).
   * - 4. The trim step is PTAT, so the step rows could not hold at both
       temperature ends.
     - fatal as the rows were written
     - None in the circuit: trim happens at 27 C, and the locked rows are
       judged at 27 C at every process and supply corner.
     - The three trim rows, run at 27 C at every corner.
   * - 5. A start-up that kicks VG releases before N0 conducts.
     - serious
     - The start-up sources current into OUT through a follower and releases
       on an NMOS copy of N0 whose gate is on OUT.
     - startup_time (18.2, 34.6, 7.3 us) and startup_idle_current (0.109,
       0.066, 0.166 uA) at tt, slow_cold, fast_hot in the corners run; the
       planted fault tests/faults/startup_sense_gate_on_vss.patch, caught by
       the start-up leaf's startup_release_block.
   * - 6. The OTA tail sat at the edge of saturation at slow_cold when P4
       shared VG.
     - serious
     - P4 mirrors its own lvt diode Pb at gm/ID near 20, fed by Nb, a copy of
       N0 (samref_bias).
     - vref and startup benches at slow_cold (1.1957 V, 34.6 us in the
       corners run); the crossings run (1.1955 V and 31.1 us at worst).
   * - 7. PSRR rested on P3's output conductance, with P3 at a lower VSD than
       P1 and P2.
     - serious
     - Rd1 and Rd2 in the drains of P1 and P2 bring the three VSDs level.
     - psrr_1k (53.5, 48.7, 51.2 dB in the corners run) and tc_mid_code at
       every corner.
   * - 8. Thin headroom of the output-side pair device at fast_hot.
     - minor
     - N0 widened to W/L 6.6 so OUT sits lower (design note 1); Cc raised to
       keep the phase margin (design note 8).
     - tc_mid_code and phase_margin at fast_hot (22.5 ppm/C, 58.0 degrees
       in the corners run); at ff, 125 C and 1.62 V 24.2 ppm/C and 58.5
       degrees in the crossings run.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 8 37 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. A tap string across VBG loads it, so the TC null falls to about
       1.13 V and no tap can give 1.200 V. The case held: with the shunt made
       about 2.5 MOhm (16 units of 168 um), the TC null sweep finds the null
       at 1.124 V (24.3 ppm/C); raising R2 to reach 1.175 V gives 186 ppm/C.
     - fatal
     - VREF is taken at VBG, and the string became one res_high_po shunt of
       10.2 MOhm (about 39 times R2) to VSS, which scales the null to 1.200 V.
     - tc_mid_code and vref_corners at every corner; vref_typical (1.2001 V
       at tt); the TC null sweep.
   * - 2. A binary search on one comparator decision at 1.200 V rounds the
       code down, and a trimmed row that takes the nearest code or the sigma
       about the mean does not see the offset.
     - serious
     - The comparator threshold sits half an LSB above 1.200 V (1.201530 V
       at tt), so the search picks the nearest code. The model trims each
       part with the sequencer's own rule, and trimmed_3sigma is three times
       the RMS error from 1.200 V.
     - trimmed_3sigma (0.229, 0.230, 0.231% in the model bench);
       tests/test_model.py (the known answer of 0.866 times the step, and
       parts either side of the threshold); seq_bench checks that each of 50
       parts from the model ends on the model's code.
   * - 3. The sequencer has no wait for VREF to start or to settle after a
       code change, so it can hold a wrong code.
     - serious
     - The sequencer runs from 1 to 4 MHz and counts every wait at 4 MHz:
       64 us after reset before the first decision and 8 us after each code
       change. The bench drives it with each part's start-up delay (7 to
       35 us) and settling time constant.
     - sequencer_bench (0 failures at 4 and 1 MHz); the logic fault
       tests/faults/seq_decision_sense_inverted.patch, caught by
       sequencer_bench.

Met in simulation
-----------------

.. list-table::
   :header-rows: 1
   :widths: 25 8 37 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A second, latched state at ff: VREF near VDD and 260 to 300 uA.
     - fatal
     - Rb in Nb's source caps the tail near 8 uA (design note 4).
     - Project row latch_recovery at every corner (1.2001, 1.1957, 1.1964 V
       in the corners run).
   * - Phase margin 54.3 degrees at fast_hot after the resize.
     - serious
     - Cc raised to 76 x 76 um (design note 8).
     - phase_margin at every corner (65.2, 71.8, 58.0 degrees in the corners
       run, after the later changes).

Met in a reading of the benches
-------------------------------

The decks in benches/, the netlists in spice/ and the measurement code in
samref/figures.py, samref/measure.py and samref/tcnull.py were read once more
for figures that their runs could not give. samref/budget.py and
samref/gmid.py were not part of that reading.

.. list-table::
   :header-rows: 1
   :widths: 25 8 37 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The tc bench's DC sweep ran at the default reltol of 1e-3, and VREF
       wandered by up to 0.4 mV between points. The box method read that as
       TC: 24.7 ppm/C at tt against 22.2 from the same circuit solved tighter.
     - serious (a measurement error; it made the figure worse, not better)
     - reltol 1e-6 in the tc bench and in the TC null sweep (design note 10).
       The transient benches were rerun at 1e-6 and gave the same figures to
       the printed digits, so they keep the default.
     - tc_mid_code at every corner.
   * - startup_time compares VREF with its own final value, so a core that
       settles in a wrong state passes it: with the start-up fault planted,
       the start-up bench gave 2.3 us while VREF sat at 1.77 V.
     - serious
     - Project row startup_final holds the start-up run's final VREF to
       1.176 to 1.224 V at every corner.
     - startup_final (1.2001, 1.1957, 1.1964 V in the corners run).

Review of the first whole circuit
---------------------------------

Cases found on the schematic at thirteen crossings, over supply ramps and
dips, at every trim code and in .noise.

.. list-table::
   :header-rows: 1
   :widths: 25 8 37 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. PSRR at 1 kHz fell with the trim code at ff, 125 C and 1.62 V:
       57.3 dB at code 0, 49.5 at 16, 38.3 at 31. P3's VSD falls with the
       code while Rd1 and Rd2 held P1 and P2 at the mid-code level.
     - serious
     - Copies of the five trim segments in Rd1 and Rd2, switched by the same
       bits, so that P1 and P2 follow P3's VSD at every code (design notes
       14 and 15). The psrr bench takes the code as a parameter.
     - psrr_1k at every corner, and the project rows psrr_trim_ends (codes
       0 and 31, every corner) and psrr_trim_ends_hot_low_supply (codes 0
       and 31, 1.62 V and 125 C, slow_cold and fast_hot): at least 48.8 dB
       in the corners run and 49.0 dB in the crossings run.
   * - 2. P0 to P3 differed in L and W, so their outputs differed by 0.89 to
       1.04% and could not share one array.
     - serious for the layout
     - P0 to P3 are each four parallel units of 9.5/12, identical composites,
       drawn as one common-centroid array with a dummy ring (design note 13).
       The budget check gives 1.674% with the units.
     - mirror_spread and mirror_centroid in the mirror's analog run (0% and
       0 um, extracted); untrimmed_3sigma in the mismatch run (3 sigma 1.60%).
   * - 3. Three times the RMS quantisation error of the 0.2556% step used
       0.221% of the 0.25% trimmed limit.
     - serious
     - The LSB unit was shortened to 6.09 um, for a mean step of 0.2546% at
       tt while the span keeps its margin at every corner and crossing. The
       sequencer decides on a 512 us majority count (977 Hz), and the error
       model takes the comparator's error (0.2 mV rms) as a stated input.
     - trim_span, trim_step_max and trim_step_min at every corner (span
       7.853 to 7.918%, steps 0.246 to 0.267% in the corners run; span
       7.778% at worst in the crossings run); trimmed_3sigma (0.229% at tt
       in the model bench: quantisation 0.222%, with the step spread, the
       decision noise and the comparator 0.229%).
   * - 4. VREF overshot to 1.49 to 1.63 V after 1 to 10 us ramps, and to
       1.77 to 1.89 V with up to 72 uA after a brown-out to half the supply.
     - serious for a brown-out comparator's reference
     - A load clamp keeps the OTA's load diode within about 70 mV of OUT
       while the tail charges, and a supply-drop detector empties OUT in a
       dip so that the core restarts through the start-up (design notes 24
       to 26, 29). The restart after a dip to half the supply still peaks
       at 1.361 V at fast_hot, against 1.32 V.
     - Project rows startup_peak (1.218, 1.199, 1.257 V in the corners
       run), supply_return (17.7 us at worst), supply_step_min and
       supply_final, all met; supply_peak (1.239, 1.255, 1.361 V) is open in
       signoff/pending. The crossings run gives 1.248 V and 1.337 V at
       worst.
   * - 5. Low-frequency noise ten times the reference design's: 89 uVrms
       from 0.1 to 10 Hz, mostly Q1 and Q2 flicker.
     - minor
     - None: no row limits it, and lowering it takes pnp area. The datasheet
       gives both noise bands from .noise.
     - The model bench's .noise of the whole circuit (89.0 uVrms from 0.1 to
       10 Hz and 420 uVrms from 10 Hz to 100 kHz at tt); the datasheet.

Review of the revised plan
--------------------------

A reading of the specification, the locked limits and the revised plan,
with cases worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 25 8 37 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. A decision filtered to 1 kHz and taken 5 us after a code change
       sees the previous code, so every part would end at 00000 or 11111
       while a model on settled values still reads 0.22%.
     - serious
     - Each decision begins after the settling wait, over a freshly cleared
       majority count of 2048 comparator samples (512 us at 4 MHz, a noise
       bandwidth of 977 Hz), and no count carries across a code change. The
       model draws the noise within that bandwidth on each decision.
     - sequencer_bench, whose VREF follows each part's start-up and
       settling, and which checks the wait before every code change;
       trimmed_3sigma.
   * - 2. Lowering the mirror's VDSAT to mend PSRR at code 31 lifts the
       mirror's share of the untrimmed spread in proportion to gm/ID, to
       about 2.04% at 3 sigma.
     - serious
     - The mirror keeps its VDSAT. PSRR is mended by the segment copies in
       Rd1 and Rd2 (first case of the table above).
     - untrimmed_3sigma in the mismatch run (3 sigma 1.60%); the budget check
       (1.674%); the PSRR rows above.
   * - 3. The drawn-block rows cannot see a placement error that LVS passes,
       since a capacitance-only extraction leaves DC and 10 Hz figures as
       they were.
     - serious for verification
     - layout/centroids.py reads each drawn GDS and the netlist under test
       and prints the offset between the centroids of each matched group
       (Q1 against the Q2 units, the pair halves, the mirror outputs). The
       planted layout fault draws one Q2 unit as a dummy.
     - Project rows pnp_centroid, pair_centroid and mirror_centroid (at
       most 0.01 um, 0 in the analog runs); the fault
       tests/faults/pnp_q2_unit_drawn_as_dummy.patch, caught by lvs;
       tests/test_centroids.py.
   * - 4. The kit's pnp cell abutted at its own 6.7 um pitch breaks difftap.3.
     - minor
     - The array is placed at 6.44 um with shared collector rings.
     - drc in the pnp's analog run.

Met in a reading of the whole change
------------------------------------

A reading of the change that added the drawn blocks, the start-up's clamps
and reset, the supply benches, the error model and the sequencer. Read in
full: spice/samref_startup.spice, spice/samref.spice, benches/supply.sp,
supply_step.sp, startup.sp, vref.sp, latch.sp, tc.sp, op.sp, psrr.sp,
trim_pins.spice, model_core.spice and model_blocks.spice, the figures code
of the start-up and supply benches in samref/figures.py, rtl/samref_seq.sv,
rtl/tb/samref_seq_tb.sv and seq_bench.sh, flow/run.sh and slack.tcl, and the
results tables of the README and the datasheet. samref/model.py, the layout
scripts and the other tests were not read again.

.. list-table::
   :header-rows: 1
   :widths: 25 8 37 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The supply-drop reset, with an lvt detector, fired on a 1 us supply
       step from 1.98 to 1.62 V at fast_hot, inside the supply range, and
       VREF fell to 0.890 V. No bench stepped the supply within its range.
     - serious for a brown-out comparator's reference
     - A standard-threshold detector (design note 29).
     - Project row supply_step_min (1.159 V at worst over the corners and
       crossings); the planted fault
       tests/faults/supply_reset_detector_lvt.patch, caught by it then. With
       the present reset, whose Y node has a hold-down, an lvt detector no
       longer fires on that step (Y reaches 7 mV at fast_hot), so that patch
       was retired.
   * - benches/model_core.spice types out the instances of samref again, with
       the model's perturbation points, so a change to the top level could
       leave the model on an old circuit.
     - minor
     - A test compares the instances of both, with their cells, port counts
       and parameters.
     - tests/test_model_core.py.
   * - Five benches and the TC null deck typed the trim pin drivers out
       again instead of sharing benches/trim_pins.spice.
     - minor
     - They include benches/trim_pins.spice.
     - The corners run gives the same figures to the printed digits.
   * - The datasheet quoted the sequencer's clocks to done and its cell area,
       which no bench printed.
     - minor
     - seq_bench prints done_clocks_max at each clock, and seq_flow prints
       area_um2.
     - seq_bench, seq_flow.
   * - mirror_spread is 0 at every corner by construction: the extraction
       holds capacitance only and the outputs are identical units, so the
       row can see no error of the drawing.
     - minor, for verification
     - None in the locked row. mirror_centroid holds the placement, and the
       mismatch run and the model hold the random spread.
     - mirror_centroid; untrimmed_3sigma; model_untrimmed.
   * - The sequencer bench's parts take their start-up delays evenly from 7 to
       35 us, a stated input of samref/model.py, not a simulated spread.
     - minor
     - None: the corners and crossings runs give 7.3 to 34.6 us, inside it.
       A wider start-up spread must widen that input.
     - startup_time; seq_bench.


Review of the drawn core, the model and the sequencer
-----------------------------------------------------

Cases found by dips of every depth, every trim code at seven corners and
crossings, longer mismatch runs, trims of mismatch samples on transistors,
deliberate layout slips, mutants of the sequencer and a read of the model's
inputs. Rows 3, 4 and 10 were answered by the drawing of the remaining
leaves, and rows 2, 11, 14, 15, 16 and 18 by the trim comparator, the
self-trim bench, the sequencer's rework and the model's per-temperature
errors.

.. list-table::
   :header-rows: 1
   :widths: 25 8 37 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. The supply-drop reset missed dips to 1.0 to 1.3 V: VREF peaked at
       1.76 V (tt) and 1.87 V (fast_hot), and VG's return cleared the reset
       while the supply was still low.
     - serious
     - Replica load clamp (N0 held to twice the load's current density), an
       lvt diode holding OUT within a threshold of VG, a reset released only
       once the supply is back above a PMOS and an NMOS threshold, with its
       hold capacitor bled while it is held, and the sense node held low so
       that every restart is the start from EN (design notes, "VREF peaked
       at 1.77 to 1.87 V after dips of middle depth"). The supply bench
       dips to every level from 1.9 V to 0 V in 0.1 V steps, held 10 and
       50 us, with 10 ns and 1 us edges.
     - supply_peak, supply_return, supply_final over the sweep at every
       corner (1.280 V, 19.8 us, 1.1957 V at worst in ``signoff sim`` of
       the supply bench at the three corners, before the start-up was
       drawn); supply_sweep_dips and supply_sweep_depth, which fail a
       shortened sequence; supply_step_min; the planted fault
       tests/faults/supply_reset_release_on_vss.patch (the release device's
       gate on VSS), caught by supply_return and, since the start-up is
       drawn, by the start-up leaf's startup_reset_cleared. With every leaf
       extracted the return misses at slow_cold (22.3 us) and at
       ss_cold_low_passives_low (20.5 us); both are listed in
       signoff/pending.
   * - 2. The trimmed spread rests on a comparator that the IP does not
       contain.
     - serious
     - samref_cmp, a transistor comparator inside the IP: input offset
       storage on MIM capacitors with two auto-zeroed preamps released one
       after the other, a StrongARM latch and an SR latch, clocked by the
       sequencer (CMP_AZ, CMP_REF, CMP_LATCH, CMP_ON). It is drawn with each
       preamp mirror-symmetric, since the first drawing's unequal coupling
       stored more than 0.5 mV (design notes, "The drawn comparator decided
       1 over the whole staircase"). The model takes its residual offset
       (mean and sigma of 40 copies) and its noise from its own benches at
       the corner; VTRIM's error (0.2 mV rms) is the one stated input, given
       in the datasheet. The self-trim bench runs the core, the comparator
       and the sequencer's RTL from the supply ramp to DONE.
     - samref_cmp's rows (offset -0.0125 to 0.0375 mV, 30 samples within
       -0.21 to 0.16 mV, signoff run of samref_cmp); trimmed_3sigma with the
       comparator from its bench; selftrim_error at tt and on three
       mismatch samples, and at slow_cold and fast_hot in ``make selftrim``;
       the planted fault tests/faults/cmp_latch_in_auto_zero.patch, caught
       by selftrim_error (code 31, 3.98%, in the fault run of a clean
       clone).
   * - 3. LVS does not compare resistor bodies, so a unit moved from R1 to
       R2 could pass it once samref_res is drawn.
     - serious, for drawing samref_res
     - samref_res is drawn with R1's six units spread point-symmetrically
       among R2's in one array. The planted slip turned out to fail LVS as
       well, which compares merged series lengths within 1% (R1 90 against
       108 um); R2 drawn 6.2 um longer (0.66%) passes LVS. Two project rows
       see both: R2 over R1 at mid code on the extracted leaf (window 9.78 to
       9.83; the slip gives 11.94, the longer R2 about 9.87), and a count of
       the units and body area of R1 and R2 traced from their ports in the
       drawn GDS against the schematic (layout/centroids.py). The whole
       circuit simulates the extracted leaf (design notes, "The drawn core
       came to 32,000 um2", for the leaf's other parts).
     - res_r2_over_r1 at three corners, res_chains, LVS; the planted fault
       tests/faults/res_unit_moved_r1_to_r2.patch, caught by res_r2_over_r1
       (signoff run of samref_res).
   * - 4. The centroid rows see first moments only.
     - minor
     - layout/centroids.py also prints the largest difference between the
       groups' second moments about their common centroid (the x, y and
       cross terms, which a quadratic gradient weighs); tests give it known
       answers, among them the clustered mirror rows of the finding (8
       pitches squared against 2 for the drawn order). Each drawn block with
       a matched group holds it in a row at the value its drawing meets: pnp
       31.2, pair 890, mirror 340, load 123 and resistor array 4 um2 (31.1,
       882, 338, 122.8 and 3.9 as drawn). The pair's ABBA and the load's two
       halves a device cannot do better at their unit counts (design notes,
       "Quarter units of the load failed its mismatch row").
     - pnp_second_moment, pair_second_moment, mirror_second_moment,
       load_second_moment, res_second_moment; tests/test_centroids.py.
   * - 5. The pair's buses were uneven: da to inb 1.33 fF against db to ina
       0.43 fF.
     - minor
     - Tail lines between the channel buses and at its edges, gate buses
       outermost, each half tied to them at both sides (design notes, "The
       pair's buses coupled A and B unevenly"). Every A/B pair now agrees
       within 0.02 fF (da to inb 0.466, db to ina 0.450 fF).
     - The pair's analog run (DRC, LVS, gm 4.77, 5.35, 4.11 uS, centroid
       0 um); couplings from ``signoff extract``; tests/test_centroids.py.
   * - 6. PSRR's worst code was not a trim end: code 28 at slow_cold.
     - minor
     - The crossings run sweeps every code; psrr_trim_ends and
       psrr_trim_ends_hot_low_supply hold codes 0, 28 and 31. ``signoff
       sim`` of the psrr bench at every code at the three corners put the
       worst at code 28 at slow_cold again (47.81 dB, against 47.99 dB at
       code 31).
     - psrr_trim_ends, psrr_trim_ends_hot_low_supply; crossings run (47.23
       dB at worst, code 31 at ss_hot_low_passives_low).
   * - 7. Phase margin is thinnest at code 0 on the fast corners (58.0
       degrees at fast_hot).
     - minor
     - Project row phase_margin_trim_ends at codes 0 and 31, every corner.
     - phase_margin_trim_ends (57.55 degrees at fast_hot, code 0, in
       ``signoff sim`` of the loop bench); crossings run.
   * - 8. The trim span was thin under mismatch: 2 of 40 samples at
       slow_cold spanned 7.740%.
     - minor
     - Mean step 0.2585% at tt, LSB unit 6.215 um (design notes, "The trim
       span was thin under mismatch").
     - trim_span at every corner (7.979% at worst in the corners run);
       ``make trim-mc`` (doc/trim_mc.rst), 300 samples at tt and 40 at
       slow_cold at 27 C: no sample under 7.75%, 7.850% at worst.
   * - 9. Little supply rejection at high frequency.
     - note
     - The psrr bench prints the rejection at 100 kHz and 1 MHz, and the
       datasheet gives it (15.9 to 20.8 dB over the three corners and codes
       0, 16, 28 and 31).
     - psrr bench.
   * - 10. The compensation MIM is 76 by 76 um, over the kit cell's 30 um.
     - minor, for drawing the load
     - Cc is ten equal units of 23.935 um (the model grows each side by
       0.15 um, so their sum matches the 76.15 um square within 0.03%), drawn
       over Rs in samref_res to save about 3,600 um2 of the load leaf (design notes, "The
       drawn core came to 32,000 um2"). Extracted, OUT sees 11.657 pF at
       tt against 11.602 pF on the schematic, the difference being its 55 fF
       of wiring.
     - LVS of samref_res (ten MIM units); the loop and PSRR rows with every
       leaf extracted.
   * - 11. The sequencer bench cannot see the majority vote; its reference
       restates the RTL's rule.
     - serious
     - The bench's comparator decides once per latch pulse with seeded
       Gaussian noise (0.45 mV rms a decision) and a per-part offset
       (0.1 mV sigma), and holds its output until the next latch. Two parts
       at every code lie 0.75 to 1.1 noise sigma either side of the
       threshold, and the expected code is the highest code whose level plus
       offset is at or below the threshold, computed from the levels. Parts
       closer than 0.304 mV to the threshold at some code get a range
       instead of an exact code. Stuck at 0 and at 1, toggling comparators,
       parts that need codes 0 and 31, loads and resets during a search are
       covered (design notes, "The sequencer bench could not see the
       majority vote").
     - sequencer_bench (0 failures, 126 parts at 4 and 1 MHz); the planted
       faults tests/faults/seq_majority_any_one.patch and
       seq_majority_all_ones.patch (98 and 96 failures in seq_bench on a
       scratch copy) and seq_decision_sense_inverted.patch.
   * - 12. The flow's slack check passed a design timed without its
       constraints (slacks of about 1e39 ns).
     - serious
     - flow/run.sh hands slack.tcl's log to ``python3 -m samref.slack``,
       which fails unless one clock of the period stated in
       flow/samref_seq.sdc exists, every slack is a finite number below
       that period, and the only unconstrained endpoint is the first flop
       of the comparator's synchroniser.
     - tests/test_flow_slack.py with the logs in tests/cases/flow_slack_*;
       slack.tcl run on the routed design without read_sdc fails with "0
       clocks (none), not one".
   * - 13. The model's measurement functions had no known-answer tests: a
       doubled P2 or R1 sensitivity kept the model_agreement goal.
     - serious
     - Every measurement function of samref/model.py is fed a synthetic
       input with a known answer. A figure that is not a number, an
       impedance run that never falls by 3 dB and a file with differing
       scale columns now fail. The model's figures are unchanged (1.550%
       and 0.229% at tt in the model bench).
     - tests/test_model_measure.py; tests/test_budget.py (the budget's
       sensitivities within 3% of the model's at tt, Q3 and Rs within 5%).
   * - 14. A reset of the sequencer undoes the trim.
     - serious
     - A code input with a synchronous load: LOAD takes CODE_IN as the trim
       code, sets DONE and idles the comparator, also during a search. The
       datasheet names RST_N the test reset and asks the microcontroller to
       load its stored code after every reset.
     - sequencer_bench (loads in the start wait, in a window, in a settle
       wait and after DONE, LOAD held through a reset, a reset in a window);
       seq_reset (a load between two searches).
   * - 15. The reset test cannot see a register left out of reset.
     - minor
     - The reset test drives known comparator values through a first search
       to DONE, a second reset, a load and a third search, checks every
       output for X or Z on every clock, and fails unless every search
       reaches DONE. A Yosys pass checks that every output comes from a
       flip-flop. Of the registers taken out of reset on scratch copies,
       state, trim, done and the comparator's phase outputs give unknown
       outputs, and trial stalls the search with every output known (Icarus
       takes an unknown condition as false), which the DONE count catches;
       phase, count and ones are loaded before use and are not faults in
       this RTL (design notes, "A register left out of reset can stall the
       search with every output known").
     - sequencer_reset (0 unknown outputs); seq_reset also fails on a search
       without DONE or an output not from a flip-flop.
   * - 16. Thin settle margin: 6.3 to 7.26 us against an 8 us wait.
     - minor
     - The settle wait is now 4 comparator periods (64 clocks, 16 us at
       4 MHz) and the first counted latch comes 72 clocks (18 us) after a
       code change. The self-trim bench runs the core, the comparator and the
       sequencer's RTL from the supply ramp to DONE and reads VREF at every
       latch instant: it settles within 0.3 mV (0.1 LSB) by the second latch
       after a change.
     - selftrim_settle_margin (12 us at tt, ``signoff sim`` of the selftrim
       bench); ``make selftrim`` at slow_cold and fast_hot
       (doc/selftrim.rst).
   * - 17. The README's two commands failed on a fresh machine: ``make``
       stopped at a missing gdstk and ``make check`` at a missing pytest.
     - serious for users
     - The Makefile builds the venv with the pinned packages, and puts it
       first on PATH for the benches' scripts; .ci/run installs the system
       tools and calls ``make check``.
     - .ci/run on a clean clone with an empty HOME.
   * - 18. The model's trimmed TC is optimistic.
     - minor
     - The block benches run at -40, 27 and 125 C on the same parts, and the
       model draws each device's error along its covariance over temperature
       (design notes, "The model's trimmed TC was optimistic"). With an ideal
       decision the model gives 30.5, 59.2 and 69.4 ppm/C at the median, 99th
       and 99.87th percentile at tt, 30.6% of parts above 35 ppm/C.
     - ``make trim-tc`` (doc/trim_tc.rst): 1,300 transistor samples trimmed
       at tt give 30.6, 58.5 and 63.7 ppm/C and 31.5%; trimmed_tc (stretch,
       68.1 to 69.3 ppm/C at 99.87% over the corners, listed in
       signoff/pending).
   * - 19. The MSB carry step is too large in some parts.
     - minor
     - R2's MSB units 0.02 um and the copy MSB units 0.165 um shorter than
       their LSB units, R2's tuning piece keeping mid code, and a trim bench
       that holds each code 20 us, since at 10 us it read the carry 0.12 mV
       low (design notes, "The carry step was 5% above the others" and "The
       trim bench read unsettled levels").
     - trim_step_max at every corner; ``make trim-mc`` (doc/trim_mc.rst): the
       carry averages 3.093 against 3.104 mV for the other steps at tt, and
       no sample steps above 0.2904%.
   * - 20. Mismatch left the start-up on at ff, -40 C, 1.98 V, high
       resistors: 6 of 40 samples under 45 dB.
     - serious
     - A hold copy of N0, switched in by VREF, triples the release margin.
     - psrr_release_mismatch and psrr_ramp_release_mismatch (49.9 dB);
       startup_hold_block and its planted fault.
   * - 21. NPC enclosed the comparator's contacts on its 0.35 um gates by
       0.09 um, against 0.1 um in the kit's licon.15, in 48 places; signoff's
       DRC does not hold that rule outside the core area.
     - serious (a rule of the kit)
     - NPC over a gate contact is at least 0.37 um wide (design notes, "NPC
       short of the comparator's gate contacts on its 0.35 um gates").
     - ``make npc`` in ``make check`` (layout/npc_enclosure.py, every drawn
       leaf); the comparator's planted fault cmp_npc_as_wide_as_gate.
   * - 22. CI ran past its 7,200 s: transients held to 20 ns steps, and the
       model's runs at a corner's own temperature repeating those at 27 C.
     - serious (nothing lands)
     - Longest steps in the vref, trim and supply benches, the dips' return
       read at its interpolated crossing, KLU for the whole circuit, and one
       characterisation of the model for each corner (design notes, "CI ran
       past its two hours").
     - tests/test_figures.py (a return that does not move with the step) and
       tests/test_model.py (runs that differ only in temperature simulate
       once); .ci/run on clean clones: 66 and 44 minutes on this 8-core machine.

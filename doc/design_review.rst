Design review table
===================

The cases found in the plan before any circuit was designed ("Design review
of the architecture plan", section Findings), the cases of a second reading of
the plan, the cases of the reviews of the first whole circuit and of the
revised plan, and the cases met in simulation. Each row gives the failing
case, its severity, the fix or the reason for none, and the row or run that
covers it. Figures name their run. Rows of the first three tables were closed
on the schematic before any block was drawn; the later rows say whether a
figure comes from the schematic or with the pnp array, the OTA pair and the
mirror extracted.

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
       8 um piece with 560 um shunt units: 1.2002 V, 22.2 ppm/C.
     - tc_mid_code at every corner (22.2, 22.9, 23.7 ppm/C in the corners
       run); the TC null sweep.
   * - 2. The untrimmed budget did not close: per-device terms, P2 in two
       terms, and the res_high_po heads were missing.
     - fatal
     - samref/budget.py carries every device on its own, heads included, with
       the kit's coefficients, and splits the area for a 3 sigma of 1.7%. The
       netlist sizes give 1.699% in the budget check.
     - untrimmed_3sigma (100 samples: sigma/mean 0.00577, 3 sigma 1.73%, in
       the mismatch run); tests/test_budget.py. The model_agreement goal is
       pending with the error model.
   * - 3. The trim span fell short of 7.75% once the closed switches' on
       resistance is counted.
     - fatal
     - LSB of 0.26%, switch widths in a binary ratio (LSB switch 128 um) so the
       on resistance scales with each segment.
     - trim_span, trim_step_max, trim_step_min at every corner (span 7.85 to
       7.98%, steps 0.250 to 0.269% in the corners run).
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
     - startup_time (14.8, 35.0, 7.1 us) and startup_idle_current (0.090,
       0.051, 0.135 uA) at tt, slow_cold, fast_hot in the corners run; the
       planted fault tests/faults/startup_sense_gate_on_vss.patch, caught by
       startup_idle_current.
   * - 6. The OTA tail sat at the edge of saturation at slow_cold when P4
       shared VG.
     - serious
     - P4 mirrors its own lvt diode Pb at gm/ID near 20, fed by Nb, a copy of
       N0 (samref_bias).
     - vref and startup benches at slow_cold (1.1947 V, 35.0 us). The
       crossing runs are not run yet (pending row crossings).
   * - 7. PSRR rested on P3's output conductance, with P3 at a lower VSD than
       P1 and P2.
     - serious
     - Rd1 and Rd2 in the drains of P1 and P2 bring the three VSDs level.
     - psrr_1k (53.4, 48.7, 51.1 dB) and tc_mid_code at every corner.
   * - 8. Thin headroom of the output-side pair device at fast_hot.
     - minor
     - N0 widened to W/L 6.6 so OUT sits lower (design note 1); Cc raised to
       keep the phase margin (design note 8).
     - tc_mid_code and phase_margin at fast_hot (23.7 ppm/C, 63.7 degrees).
       The crossing run at ff, 125 C and 1.62 V is not run yet (pending row
       crossings).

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
       8.9 MOhm (about 34 times R2) to VSS, which scales the null to 1.200 V.
     - tc_mid_code and vref_corners at every corner; vref_typical (1.2002 V
       at tt); the TC null sweep.
   * - 2. A binary search on one comparator decision at 1.200 V rounds the
       code down, and a trimmed row that takes the nearest code or the sigma
       about the mean does not see the offset.
     - serious
     - Not built yet: the error model and the sequencer. Their pending rows
       carry the rule: the comparator threshold half an LSB above 1.200 V,
       the model using the sequencer's search rule, and trimmed_3sigma as
       three times the RMS error from 1.200 V.
     - Pending row trimmed_3sigma.
   * - 3. The sequencer has no wait for VREF to start or to settle after a
       code change, so it can hold a wrong code.
     - serious
     - Not built yet. The sequencer's pending row carries the rule: a
       specified clock range, at least 50 us after the supply ramp before the
       first decision, at least 5 us from each code change to its decision,
       and a bench that includes VREF's start-up and settling. The start-up
       bench already gives settling times up to 35 us after the ramp.
     - Pending row sequencer_bench.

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
     - Project row latch_recovery at every corner (1.2002, 1.1947, 1.1979 V
       in the corners run).
   * - Phase margin 54.3 degrees at fast_hot after the resize.
     - serious
     - Cc raised to 76 x 76 um (design note 8).
     - phase_margin at every corner (69.9, 75.4, 63.7 degrees).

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
     - startup_final (1.2002, 1.1947, 1.1979 V in the corners run).

Design notes
============

Each design failure met on the way: what failed, its cause and its fix.
Figures name the bench (``signoff sim`` on one bench and corner) or the script
that gave them. Notes 1 to 12 are from the first whole circuit, on the
schematic; from note 13 on, the pnp array, the OTA pair and the mirror were
drawn, and a figure says whether it is extracted. From note 39 on, every leaf
is drawn.

1. VREF drooped at 125 C
------------------------

What failed
  In the tc bench at fast_hot, VREF fell about 25 mV over the top of the
  temperature range.

Cause
  N0 at W/L = 1 needed a large VGS, so OUT sat close to the tail node. The
  output-side pair device left saturation, the OTA's gain collapsed, and the
  loop no longer held A and B equal.

Fix
  N0 made wider (now 26.4/4). OUT then sits lower at 125 C, with room under the
  tail. The same width is kept for Nb (the tail's bias copy), and a quarter of
  it for the start-up's sense copy.

2. A smaller OTA tail raised the TC
-----------------------------------

What failed
  A 0.3 uA tail, tried in place of 0.5 uA, raised the box TC at tt to 31 ppm/C.

Cause
  Not analysed further; the step back was the quicker fix.

Fix
  The tail went back to 0.5 uA, and Cc was raised instead (now about 11.6 pF,
  see note 8).

3. Negative output conductance in the start-up pull-up
------------------------------------------------------

What failed
  The start-up's pull-up, one pfet_01v8 of W = 0.42 and L = 20, misbehaved at
  ss above 85 C. The failing run's figures were not kept.

Cause
  The kit's bin for W = 0.42, L = 20 has a negative PCLM at ss, which gives a
  wrong output conductance above about 85 C.

Fix
  Eight devices in series at L = 15, a bin without the fault, giving the same
  small current.

4. A second, latched state at the fast corner
---------------------------------------------

What failed
  At ff the core could settle with VREF near VDD and 260 to 300 uA of supply
  current.

Cause
  With OUT driven high, the tail current (Nb copying N0) grew without bound
  until the A-side pair device left saturation. The OTA's sign then flipped and
  held the high state.

Fix
  Rb, res_high_po 0.35/108, in Nb's source caps the tail near 8 uA, where the
  pair stays in saturation. benches/latch.sp starts the core from the
  high-current state and the project row latch_recovery checks that VREF comes
  back (1.1947 to 1.2002 V at the three corners; the earlier bias without Rb
  fails it at fast_hot).

5. The loop-gain formula had its sign inverted
----------------------------------------------

What failed
  The first loop figures from the two-injection (Tian) method disagreed with
  the closed-loop behaviour.

Cause
  The current-injection ratio was taken the wrong way round.

Fix
  Ti = i_return / i_forward. tests/test_figures.py checks the formula on ideal
  loops of known gain with either loading and either feedback sign.

6. The trim figures were one code off
-------------------------------------

What failed
  The trim bench's steps did not line up with the codes applied.

Cause
  The pulse delays of the code counter in benches/trim.sp were one dwell off,
  so each sampled level belonged to a neighbouring code.

Fix
  The delays now start code k at 60 + 10 k us, and the trim post samples each
  code at the end of its dwell, with ``--start`` and ``--dwell`` matching the
  deck's timing.

7. The TC sweep jumped between states
-------------------------------------

What failed
  A DC temperature sweep in 1 C steps jumped between operating points under
  ngspice's hsa behaviour.

Cause
  Not isolated. The jumps did not appear with a 5 C step.

Fix
  A 5 C step, which the box-method TC does not need finer.

8. Phase margin at fast_hot after the resize for the budget
-----------------------------------------------------------

What failed
  After the mirror, pair and load were resized to the error budget's split
  (load 16.5/20 from 6/16, pair 126/8 from 106/8), the loop bench gave
  54.3 degrees at fast_hot against the 55 degree limit, with the crossover at
  149 kHz.

Cause
  Read from the sizes, not isolated in a run: the larger load gates move the
  NMOS mirror's pole-zero doublet down, and the wider N0 raises the second
  stage's gain and so the crossover.

Fix
  Cc from 64 x 64 um to 76 x 76 um of MIM (about 8.2 to 11.6 pF). The loop bench
  now gives 69.9, 75.4 and 63.7 degrees at tt, slow_cold and fast_hot, with
  crossovers of 76, 48 and 112 kHz. The start-up time grew to 35 us at
  slow_cold, within the 50 us limit.

9. The resize moved the TC null
-------------------------------

What failed
  With the new sizes and R2 at 52 units, the tc bench gave 29.9 ppm/C at tt,
  against 22.2 before.

Cause
  The mirror and pair changes moved the null between 52 and 53 units.

Fix
  ``python3 -m samref.tcnull`` with a tuning piece at the end of R2 and two
  shunt lengths found the null at 52 units plus 8 um, with the shunt units at
  560 um: 1.2002 V and 22.2 ppm/C in its sweep. The bench figures of this
  note were taken before the solver fix of note 10 and carry its error.

10. Solver noise read as temperature coefficient
------------------------------------------------

What failed
  The tc bench gave 24.7 ppm/C at tt while the TC null sweep, on the same
  circuit, gave 22.2. The bench's curve had steps of 0.3 to 0.4 mV between
  neighbouring temperatures near 27 C.

Cause
  The DC sweep ran at ngspice's default reltol of 1e-3, which lets each point
  stop up to about 1 mV from the solution at 1.2 V. The box method takes the
  largest and smallest values, so the scatter adds to the TC.

Fix
  reltol 1e-6 in the tc bench and in the sweep deck of samref.tcnull. The curve
  is now smooth and the bench gives 22.2, 22.9 and 23.7 ppm/C at tt, slow_cold
  and fast_hot. The vref and trim benches, rerun at 1e-6, gave the same figures
  to the printed digits.

11. The start-up row passed a core in the wrong state
-----------------------------------------------------

What failed
  With the start-up fault planted (the sense gate on VSS), VREF settled at
  1.77 V with 60 uA of supply current, and the start-up bench still gave a
  settle time of 2.3 us, inside the limit.

Cause
  The settle time is measured against the run's own final value, whatever it
  is.

Fix
  The start-up bench's final VREF is now held to 1.176 to 1.224 V by the project
  row startup_final at every corner.

12. The TC null sweep failed from make
--------------------------------------

What failed
  ``make tcnull`` stopped at its first point: ngspice could not find the cells
  file.

Cause
  The sweep deck named its files by the work folder as given, build/tcnull,
  while ngspice ran inside that folder.

Fix
  The work folder is made absolute before the decks are written.

13. The unit mirror moved VREF
------------------------------

What failed
  With P0 to P3 rebuilt as four 9.5/12 units each, the vref bench gave
  1.1957 V at tt against 1.2002 V before, on the schematic.

Cause
  The composites run at W/L 3.17 instead of 3.25 and with a slightly different
  output conductance, which shifts the branch currents.

Fix
  None needed in the mirror. The TC null was found again after the trim and
  drain changes below (note 16).

14. The segment copies slowed the trim settling
-----------------------------------------------

What failed
  With copies of the trim segments in Rd1 and Rd2, switched by switches as
  wide as R2's, the trim bench at fast_hot gave steps of 0.164 to 0.372%.
  VREF swung from 1.06 to 1.31 V at each code change and was still moving by
  0.5 to 1 mV at the end of the 10 us dwell.

Cause
  Charge injection of the copy switches into the drains of P1 and P2, which
  are high-impedance nodes. It reaches A and B unequally and is integrated
  on Cc, so the loop needs several microseconds to recover. A scratch run of
  the same staircase scaled the A to B disturbance with the copy switch
  width: 13.2 mV at full width, 2.6 mV at a quarter and 0.4 mV at a
  sixteenth, and 0.1 mV with the copies held still.

Fix
  The copy switches are an eighth of R2's (LSB switch 16 um). Their larger on
  resistance is binary-weighted like the segments, so it is taken into the
  copy LSB, which is made longer. The drains then still step linearly with
  VREF.

15. Equal drain voltages were not the PSRR optimum
--------------------------------------------------

What failed
  With the copies tuned so that the drains of P1 and P2 sat within 3 mV of
  VREF at codes 0, 16 and 31, the psrr bench at ss, 125 C and 1.62 V gave
  44.8 dB at code 31, on the schematic and extracted alike.

Cause
  The supply rejection rests on cancelling the output conductances of P1,
  P2 and P3 through the loop. The three drive different impedances, so the
  cancellation is not exactly at equal VSD, and it is sharp: 3 um more or
  less of Rd body moved PSRR at code 31 by up to 10 dB.

Fix
  A sweep of the copy LSB length and the Rd body length at both hot
  low-supply crossings, codes 0, 16 and 31 (copy 6.3 to 8.0 um, body 48 to
  54 um, in a scratch copy of the project). The chosen copy LSB of 7.5 um,
  later 7.45 um with the LSB, and body units of 52 um give 48.9 to 55.0 dB
  over the corners and crossings.

16. The TC null after the trim and drain changes
------------------------------------------------

What failed
  After the mirror, trim and drain changes, R2 at 52 units plus 8 um gave
  1.191 V and about 30 ppm/C in the TC null sweep.

Cause
  The shorter LSB takes resistance out of R2 at mid code, and the mirror
  composites move the currents (note 13).

Fix
  ``make tcnull`` found the null at 52 units plus 11 um, with the shunt
  units at 640 um: 1.2003 V and 22.0 ppm/C in the sweep, 1.2001 V and
  22.2 ppm/C in the tc bench at tt with the blocks extracted.

17. The pnp bases were left open
--------------------------------

What failed
  LVS of the first pnp array found all 25 bases floating.

Cause
  The li1 frame that ties each base to its collector ring started at
  0.635 um, the p-tap's inner edge, while the kit cell's collector li1 ring
  ends at 0.625 um, so a 10 nm gap remained.

Fix
  The frames overlap both rings.

18. Off-grid vertices in the pnp ground bar
-------------------------------------------

What failed
  KLayout's deck flagged off-grid vertices (x.1b, ct.1_b) on mcon and met1 of
  the pnp array.

Cause
  Coordinates such as 0.2375 um, off the 5 nm grid.

Fix
  Every coordinate of the bar on the grid.

19. Tap distance in the pair halves
-----------------------------------

What failed
  Magic's DRC gave LU.3 in 12 places on the first pair layout.

Cause
  The tap ran along one edge of each half, so the far end of the 31.5 um
  fingers was 32 um from it, against 15 um.

Fix
  Taps down both sides of each half as well. The pitch of the halves grew to
  21 um. A li1 piece of the side tap that stopped 0.04 um short of the top
  tap (li.3) was joined at the same time.

20. Unequal coupling of the pair's drain buses
----------------------------------------------

What failed
  With the channel buses 1.2 um below the gate contacts, the extraction gave
  2.2 fF from da to inb against 0.44 fF from db to ina.

Cause
  da is the top bus of the channel and runs closest to the gate drops.

Fix
  The buses moved to 2.0 um below the contacts: 1.33 against 0.43 fF. What
  is left comes from the order of the buses. A mirror-symmetric wiring would
  need a cross-coupled placement with a crossover.

21. Unequal coupling of the mirror's drain buses
------------------------------------------------

What failed
  In the first mirror layout the channel held vg, d1, d2 and d3 side by side,
  and the extraction gave 14.3 fF from d1 to vg against 5.2 fF for d2 and
  8.1 fF for d3, with 9.9 fF between d1 and d2.

Cause
  Neighbouring buses couple, and the outer buses have different neighbours.

Fix
  A vdd line between every pair of buses: 4.8, 5.6 and 5.2 fF to vg, and at
  most 1.3 fF between outputs. The dummies' drains and gates were given the
  same metal as the active units at the same time.

22. The centroid figure was refused
-----------------------------------

What failed
  signoff threw away the centroid bench's figure, because the command never
  read $SIGNOFF_NETLIST, so its figure could not be taken as that of the
  circuit under test.

Cause
  The first layout/centroids.py read only the GDS.

Fix
  It now also reads the netlist that signoff simulates and stops unless every
  matched group holds the same devices there (count of pnp units, gate area
  of MOS devices, within 1%) as in the GDS.

23. The Q2 schematic fault was no longer seen
---------------------------------------------

What failed
  With the pnp array simulated from its layout, the fault that wires one Q2
  unit of the schematic as a dummy no longer failed vref_typical in the
  whole-circuit run.

Cause
  The whole circuit no longer simulates the pnp schematic.

Fix
  The fault moved to the pnp's analog configuration, where LVS compares the
  schematic with the drawing and fails it.

24. VREF overshot at start-up
-----------------------------

What failed
  After a 10 us supply ramp the startup bench gave a VREF peak of 1.647,
  1.506 and 1.372 V at tt, slow_cold and fast_hot, against the project row
  startup_peak of 1.32 V (``signoff sim`` of the startup bench at the three
  corners, before any change).

Cause
  The OTA's tail node charges late, so the load diode (DA) is still near
  VSS when the core current crosses its target. The pair's b side then
  drives OUT up for about 2 us after A and B are equal, VG undershoots by
  70 mV at tt, and P3 overdrives VREF. A behavioural clamp from OUT into DA
  in a scratch deck took the peaks to 1.214, 1.196 and 1.270 V, which
  confirmed the cause.

Fix
  A load clamp in samref_startup keeps DA within about 70 mV under OUT: a
  copy of N0 on OUT is compared with a copy of the load diode on DA at 8
  times its W/L, and the comparator moves charge from OUT into DA. The
  injector is lvt, so that it lifts OUT to the release point at ss and
  -40 C. Widening the sense copy instead only traded speed against
  overshoot (1.501 V at tt with it as wide as N0, and 62 us to settle at
  slow_cold). With the kick and the reset of notes 25 and 26 the corners
  run gives peaks of 1.218, 1.199 and 1.257 V.

25. VREF overshoots after a dip to half the supply (open)
---------------------------------------------------------

What failed
  The supply bench dips VDD to half the supply and to 0 V (1 us edges,
  10 us held). After the dip to half, VREF peaked at 1.701, 1.255 and
  1.903 V at tt, slow_cold and fast_hot, against the project row
  supply_peak of 1.32 V. The load clamp of note 24 did not change these
  figures.

Cause
  At half the supply P0 cannot carry N0's current, so VG collapses to VSS
  while the loop winds OUT up by a few tens of millivolts. N0 runs in weak
  inversion, so on return that is several times its current, and the core
  passes through its high-current state until the OTA has slewed OUT back,
  3 to 4 us with up to 40 uA in the core.

Fix
  First, an lvt PMOS from OUT to VSS with its gate on VG cut the peaks to
  1.248, 1.197 and 1.306 V, but at ff, 125 C and 1.62 V OUT sits only
  0.08 V under VG and the device leaked 35 nA into OUT: PSRR at code 31
  fell to 1.7 dB there and the TC at slow_cold rose to 35.5 ppm/C, so it
  was removed. Standard-threshold versions stayed off in the dip.

  The circuit now resets OUT on a supply-drop detector in samref_startup.
  A capacitor charged through an lvt diode holds the supply's level, an
  lvt PMOS fires when VDD falls about 0.7 V under it, and an NMOS empties
  OUT until VG is back, so the core restarts through the start-up. In
  normal operation the reset's gate sits at VSS (5.8 pA through it at
  fast_hot in the vref bench). A first version, whose detector drained the
  hold capacitor within a microsecond and whose gate node had a pull-down
  on VDD, caught the dip at tt (1.213 V) but not at fast_hot (1.902 V). The
  corners run gave 1.270, 1.255 and 1.353 V, and the crossings run 1.354 V
  at ss_cold_high and 1.329 V at ff_hot_high_passives_high. With the
  standard-threshold detector of note 29 the corners run gives 1.239, 1.255
  and 1.361 V, and the crossings run 1.337 V at ff_hot_high_passives_high. What is left
  is the restart from the dip: OUT overshoots its operating point by about
  20 mV as the start-up lifts it, under the load clamp's 70 mV. supply_peak
  stays open in signoff/pending with 1.361 V.

26. Slow return after a dip to 0 V at slow_cold
-----------------------------------------------

What failed
  With the load clamp, VREF came back within 1% 22.9 us after the dip to
  0 V at slow_cold, against the project row supply_return of 20 us (19.6 us
  before the clamp).

Cause
  The sense node is discharged in the dip and recharges through the
  pull-up chain, about 10 us at slow_cold, before the injector starts to
  lift OUT. Then the injector charges Cc from near VSS. A wider injector
  alone changed nothing (22.9 us at 0.84 and at 1.68 um), and a VG
  pull-down gated by the sense node either did not help (26.5 us) or left
  the core in a wrong state (VREF 1.548 V).

Fix
  A 12 x 12 um MIM capacitor from VDD to the sense node lifts it with the
  supply's edge (20.8 us), and the injector widened to 1.68 um then charges
  Cc in time: 17.9 us without the reset of note 25, and 17.7 us with it in
  the corners run (18.8 us at worst in the crossings run), with the
  detector of note 29. The sense copy still holds the node down while the
  core runs, so the idle current is unchanged (startup_idle_current
  0.165 uA at fast_hot).

27. The sequencer's flow stopped in clock-tree repair
-----------------------------------------------------

What failed
  The first run of flow/run.sh stopped after clock-tree synthesis with
  RSZ-0060 (maximum buffer count). Hold repair had found 80 endpoints short
  by up to 0.87 ns and inserted 103 buffers without closing them.

Cause
  The SDC gave the 250 ns clock an uncertainty of 1 ns without naming the
  check, so it applied to hold as well. Every register-to-register path and
  every reset removal check then needed 1 ns of data delay, which a short
  path between neighbouring flip-flops never has.

Fix
  The uncertainty is set for setup only, and the flow repairs hold with a
  margin of 0.1 ns under the 5% derate. The next run closed with
  0.107 ns of hold slack at the fast corner (a reset removal check) and
  0.210 ns at the slow corner, with no route violation.

28. The trimmed TC misses its stretch row
-----------------------------------------

What failed
  The model bench gives a trimmed TC of 53.6, 54.0 and 53.7 ppm/C at tt,
  slow_cold and fast_hot (99.87% of 10,000 parts), against the stretch row
  trimmed_tc of 35 ppm/C. The median part is at 27.6 ppm/C, and the
  untrimmed core at mid code at 22.5 ppm/C.

Cause
  The OTA offset (0.46 mV from the pair and 0.26 mV from the load, one sigma,
  from the model's block benches) reaches VREF with a gain of 10 that does
  not change with temperature, so it is a constant error. The trim corrects
  it with R2, whose step is PTAT, and so leaves a slope of about the error
  over 300 K: a 3 sigma offset of 16 mV at VREF adds about 45 ppm/C. With the
  OTA offset left out, the same parts give 25.9 ppm/C. The mirror, pnp and
  resistor errors are PTAT and trim out.

Fix
  None in this step, since the row gates nothing. The offset falls only with
  the square root of the pair's and the load's area, so halving it takes
  about four times their area. This was estimated, not simulated.

29. The supply-drop reset fired within the supply range
-------------------------------------------------------

What failed
  A 1 us step of the supply from 1.98 to 1.62 V, both inside the range,
  fired the supply-drop reset of note 25 at fast_hot. OUT was emptied and
  VREF fell to 0.890 V before the core restarted (a scratch copy of the
  supply deck with the step, at fast_hot). The supply bench could not see
  it, since it only dips far below the range.

Cause
  The hold capacitor charges to within 9 mV of VDD through its lvt diode,
  so the reset fires at a drop of one lvt threshold, about 0.3 V at ff and
  125 C, less than the 0.36 V that the range allows.

Fix
  The detector is a standard-threshold device. On the same step VREF then
  falls only to 1.161 V, as it does with the reset removed (1.160 V), and
  the dip to half the supply is still caught at tt and fast_hot. A new
  bench, supply_step, steps the supply to 1.62 V, and the project row
  supply_step_min holds VREF at 1.14 V or more (1.182, 1.196, 1.161 V in
  the corners run, 1.159 V at worst in the crossings run). The planted
  fault tests/faults/supply_reset_detector_lvt.patch puts the lvt device
  back and is caught by that row. A detector of two lvt devices in series
  also held the step but costs a device more.

30. VREF peaked at 1.77 to 1.87 V after dips of middle depth
------------------------------------------------------------

What failed
  The supply bench now dips the supply to every level from 1.9 V down to
  0 V in 0.1 V steps, held 10 and 50 us, with 10 ns and 1 us edges. With
  the start-up of notes 24 to 29, dips to 1.0 to 1.3 V gave VREF peaks of
  1.64 to 1.77 V at tt, and up to 1.53 V at fast_hot (scratch decks of the
  sweep at the three corners, before any change). The old bench, which
  dipped to half the supply and to 0 V only, had seen 1.24 and 1.36 V.

Cause
  Two mechanisms, found by printing OUT, VG, DA and the sense node through
  each dip.

  - While the supply is too low for P3 to regulate, the OTA winds OUT up
    (0.557 to 0.773 V at tt) and VG falls toward VSS. On the return N0 runs
    several times its current and the mirror is overdriven until the OTA
    has slewed OUT back. The supply-drop reset fired only for drops of
    about a PMOS threshold, and VG's return cleared it while the supply
    was still low.
  - Every restart, from a dip or from reset, overshoots once the pnp
    branches come up: while VA - VB is positive the OTA drives OUT up at
    its full tail current, and DA, on 5.5 pF of load gates, lags. OUT then
    sits 15 to 45 mV above its operating point when VG arrives, VG
    undershoots by 30 mV and VREF peaks. The load clamp of note 24 let OUT
    lead DA by nVT ln 8 plus a systematic 3 to 19 mV, since both of its
    copies had L = 15 while N0 has L = 4 and the load L = 20.

Fix
  - The load clamp's copies are replicas: N0's L on OUT and the load's L on
    DA, at twice N0's W/L. N0 and the load run at equal current density,
    so the clamp acts once N0's density is twice the load's, at every
    corner. With it the starts from EN peak at 1.215 to 1.279 V (corners
    run).
  - A wide lvt diode from OUT to VG holds OUT within an lvt threshold of
    VG, so that OUT cannot wind up once VG has collapsed. At ss and -40 C,
    where OUT sits 0.23 V above VG, it carries 3 pA (vref bench at
    slow_cold). A standard-threshold diode held OUT near its operating
    point rather than under it, and dips to 1.3 V still peaked at 1.40 V at
    fast_hot.
  - The supply-drop reset now holds OUT and the sense node at VSS, and is
    released only once the supply is back above a PMOS and an NMOS
    threshold (about 1 nA through two diodes, powered only while the reset
    is held: 0.83, 1.16 and 1.42 V at fast_hot, tt and slow_cold). A bleed
    device pulls the hold capacitor down while the reset is held, so that
    the detector cannot fire again after the release. The start after a
    deep dip is then the start from EN.
  - The supply_step bench prints the highest level of the reset's node
    after the step. With the hold-down on that node, an lvt detector, the
    planted fault of note 29, no longer fires on the step (7 mV at
    fast_hot, in a copy with that patch), so the patch was retired. A row
    on that node was tried and dropped: with the detector's gate on VSS
    the node still rose to only 0.16 V at fast_hot, so no slip that was
    tried made it fail, and supply_step_min already holds the step's
    effect on VREF. The planted fault of the reset
    is now its release device with the gate on VSS, caught by
    supply_return (60 us at tt). At slow_cold that fault leaves the core
    off at the end of the run, and the supply figures, which refused such
    a run, gave no value, so signoff's fault run could not count it. They
    now count every window of such a run whole and print its final VREF
    (60.4 us and 0.047 V at slow_cold with the fault).
  - The sense copy of N0 is an eighth of its width (was a quarter), so that
    the injector lets go closer to the operating point, and the kick
    capacitor of note 26 is gone: it lifted the sense node with the
    supply's edge and drove the overshoot.

  Tried and dropped, each in a scratch copy of the start-up on the full
  sweep at the three corners:

  - A replica of P3 between VREF and VG, mirrored into OUT, stopped the
    wind-up in dips to 1.1 to 1.6 V (peaks 1.20 to 1.24 V). In normal
    operation at ss, code 31, 125 C and 1.62 V, P3 itself sits at the edge
    of saturation, and the replica leaked 0.1 nA into OUT: PSRR fell to
    38 dB at code 31 at slow_cold and to 15 dB at 125 C and 1.62 V, and
    VREF fell 1.3 mV at slow_cold. Weakened 30 times it no longer clamped
    at fast_hot (1.36 to 1.39 V after dips to 1.3 V).
  - A set input from N0 leaving saturation (OUT over VG by a threshold)
    changed no figure, and was removed.
  - A release of the reset by a pull-down gated by VDD drained the hold
    capacitor in dips to 0.6 to 1.4 V, released the reset while the
    supply was still low, and left the overshoot.
  - The lvt injector at half width lengthened the start from EN at
    slow_cold to 20.9 us, and the kick capacitor with the new clamp the
    return at slow_cold to 27.7 us.

  The corners run (all four hold and edge settings) gives peaks of 1.271,
  1.207 and 1.280 V and returns of 14.1, 19.8 and 9.2 us at tt, slow_cold
  and fast_hot, from 1.773 V and 14.4 us at tt before. The return at
  slow_cold keeps only 0.2 us of margin.

  The crossings run still misses the peak at two crossings of high supply
  and -40 C: 1.364 V at ss_cold_high and 1.329 V at
  ff_cold_high_passives_high, after dips to 1.3 V. There the injector takes
  over again on the supply's return, because the pull-up chain carries
  about twice its current at 1.98 V than at 1.62 V, and an eighth-width
  sense copy lets go of OUT near its operating point. A sixth-width copy
  held those peaks to 1.266 V but lengthened the return at slow_cold to
  22.9 us, and a quarter-width copy to 28.0 us. A boost of the OTA's tail
  while the sense node is high, tried with the sixth-width copy, shortened
  the start from EN at slow_cold to 14.0 us but raised the dip peaks to
  1.53 V at ss_cold_high and 1.34 V at tt. A chain whose second device had
  its gate on VREF, so that it weakens as VREF comes up, held the peak at
  ss_cold_high to 1.257 V but let go too early at 1.62 V, and the return at
  slow_cold took 34.8 us. The row is open in signoff/pending. At
  ss_cold_high the sense node also sits at 0.086 V in normal operation,
  the least margin of the sense copy over the pull-up in the corners and
  crossings run.

31. The first start from EN overshot to 1.77 V at fast_hot
----------------------------------------------------------

What failed
  The first power-down cut the injector's supply and let the pull-up chain
  charge the sense node to VDD while EN was low. When EN rose, VREF peaked
  at 1.414, 1.360 and 1.774 V at tt, slow_cold and fast_hot (a scratch
  copy of the enable bench).

Cause
  With the sense node at VDD the injector drove OUT 90 mV past its
  operating point within 0.5 us, before the sense copy could pull the node
  down.

Fix
  In power-down the chain's first device is off (its gate is on EN's
  inverse) and the sense node is held at VSS, so that the start from EN is
  the slow start of a power-up: peaks of 1.213, 1.196 and 1.276 V in the
  same scratch deck, and 1.215, 1.198 and 1.279 V with the final start-up
  in the enable bench (corners run). The chain left on in power-down is the planted fault
  tests/faults/startup_pullup_without_enable.patch, caught by off_current.

32. The flow's slack check passed a design without constraints
--------------------------------------------------------------

What failed
  OpenSTA run on the routed sequencer without read_sdc printed every slack
  as about 1e39 ns, with 47 unconstrained endpoints, and flow/run.sh read
  those figures as met (a copy of flow/slack.tcl without read_sdc, on the
  routed design).

Cause
  OpenSTA reports a slack of about 1e39 ns where no check has a required
  time, and the script's pattern accepted any decimal number.

Fix
  slack.tcl writes its log in marked sections (clocks, slack, unconstrained
  endpoints, area), and ``python3 -m samref.slack`` fails unless exactly one
  clock of the period stated in flow/samref_seq.sdc exists, every slack is a
  finite number below that period, and the only unconstrained endpoint is
  the first flop of the comparator's synchroniser. tests/test_flow_slack.py
  holds each case on logs of its own. The routed design's figures are
  unchanged (setup 196.98 and 198.35 ns, hold 0.210 and 0.107 ns at the slow
  and fast corners). OpenSTA's check_setup did not list an output whose
  delay was removed with unset_output_delay after read_sdc, so that case
  passes the third test; an SDC without the output delay is caught.

33. The model printed a figure that was not a number
----------------------------------------------------

What failed
  Coefficients with a NaN output time constant gave ``tau_us = nan`` and an
  exit status of 0 from ``python3 -m samref.model --coefficients``. An
  impedance run that never fell by 3 dB gave the time constant of its last
  frequency.

Cause
  The model checked only the figures of its trim run, and read the pole by
  interpolating over the whole impedance curve without asking whether it
  crossed the 3 dB level.

Fix
  Every printed figure must be finite, the pole is read at the first fall
  below 3 dB and the run fails without one, and the readers refuse
  differing scale columns and coefficients with a missing or non-finite
  sensitivity. tests/test_model_measure.py holds each case, and its 28
  deliberate mutations of a copy of samref/model.py (a doubled P2 or R1
  sensitivity, a flipped offset sign, a missing division by the eight Q2
  units among them) were all caught in a scratch run. The model bench's
  figures at tt were unchanged (1.5502% and 0.22918%).

34. The pair's buses coupled A and B unevenly
---------------------------------------------

What failed
  Extracted, the drawn pair coupled da to inb with 1.33 fF against 0.43 fF
  for db to ina, da to the substrate with 4.17 fF against 5.82 fF for db,
  and da to ina with 18.2 fF against 17.3 fF for db to inb (``signoff
  extract`` of the pair's configuration).

Cause
  The four channel buses lay side by side. da ran nearest the gate contacts
  of both halves, so it saw the inb contacts of the B halves, and db alone
  faced the open edge below.

Fix
  Tail lines lie between the buses and along both edges of the channel (t,
  ina, t, da, t, db, t, inb, t), with the gate buses outermost, and every
  half takes the tail down to these lines over both of its side taps. The A
  and B pairs now agree within 0.02 fF: da to inb 0.466 and db to ina
  0.450 fF, da and db to the substrate 3.45 fF each. Each drain gains about
  4.7 fF, mostly to the tail, and the loop's phase margin moved by 0.05
  degrees at most (loop bench on the circuit before the start-up change).
  The area grows from 3070 to 3401 um2, and gm is unchanged at 4.77, 5.35
  and 4.11 uS. Drain buses outermost left da to inb at 0.517 fF, and tail
  strips at the block's ends alone left ina and inb to the tail 0.18 fF
  apart.

35. The carry step was 5% above the others
------------------------------------------

What failed
  With each code held for 20 us, the step from code 15 to 16 was 3.198 mV
  at tt against 3.04 to 3.08 mV for the others. Over 300 mismatch samples at
  tt it averaged 3.195 against 3.050 mV, with one sample at 0.2989%.

Cause
  Opening the MSB segment closes the four lower switches about 50 mV further
  down the string, with less gate drive and more body bias, so their on
  resistance exceeds what their widths give. In a DC run of R2's string with
  its switches, the carry is 1717 Ohm against a mean of 1605 Ohm for the
  other steps, while the segments themselves are binary. The copies, with
  switches an eighth as wide, carry 2003 against 1436 Ohm.

Fix
  R2's MSB units are 0.02 um shorter than the LSB unit, and the copy MSB
  units 0.165 um shorter than the copy LSB unit. R2's tuning piece gives
  back the length that the MSB units gained, so VREF and the TC at mid code
  are unchanged (1.200127 V and 22.459 ppm/C at tt, before the start-up
  change). The carry is now 3.096 mV against a mean of 3.10 mV.

36. The trim span was thin under mismatch
-----------------------------------------

What failed
  2 of 300 mismatch samples at tt spanned less than 7.75% (7.739% at worst),
  and 1 of 40 at slow_cold, run at 27 C (7.726%).

Cause
  The span follows P3's current, which the OTA offset and the mirror spread
  vary. Its sigma is 0.058%, against a nominal margin of 0.10% at slow_cold.

Fix
  The LSB unit goes from 6.09 to 6.215 um and the copy LSB unit from 7.45 to
  7.56 um, for a mean step of 0.2585% at tt. The model's trimmed 3 sigma
  rises from 0.229 to 0.230 to 0.233% over the three corners. ``make
  trim-mc`` records the span and steps of 300 samples at tt and 40 at
  slow_cold in doc/trim_mc.rst.

37. The trim bench read unsettled levels
----------------------------------------

What failed
  At the end of its 10 us dwell the trim bench read the steps alternating:
  3.09 to 3.16 mV for codes that set bit 0 and 2.95 to 2.99 mV for the
  others at tt. It read the carry step as 3.080 mV against 3.198 mV
  settled, so the bench could not see note 35.

Cause
  VREF rings after each code change and is still 0.04 to 0.08 mV off 9.5 us
  later.

Fix
  The bench holds each code for 20 us. Its levels agree with a 40 us dwell
  to 0.00005% at slow_cold and fast_hot, and a run takes about 25 s instead
  of 13 s.

38. The supply-drop reset changes no figure of the sweep
--------------------------------------------------------

What failed
  A reading of the change asked what each part of the start-up earns.
  Scratch copies of the start-up on the full sweep at the three corners
  gave, without the whole supply-drop reset (13 devices and the 22 x 22 um
  capacitor), peaks of 1.271, 1.207 and 1.283 V and returns of 14.0, 19.1
  and 9.1 us at tt, slow_cold and fast_hot, against 1.271, 1.207 and
  1.280 V and 14.1, 19.8 and 9.2 us with it. Without the bleed device
  alone, the return at slow_cold was 20.0 us.

Cause
  The replica load clamp and the collapse clamp carry the sweep. The reset
  fires only in dips under about a PMOS threshold from the held level, and
  the start from its off state is no better than the warm start that the
  clamps leave.

Fix
  None in this change: the reset is kept, since it holds the core off
  while the supply cannot regulate and gives a defined start once it is
  back, and its planted fault shows that it fires (supply_return 60 us at
  tt with its release device off). Whether to keep its area is left to
  the drawing of samref_startup. The supply bench also gained two rows,
  supply_sweep_dips and supply_sweep_depth, so that a dip sequence cut
  short by a change to the deck or its generator fails the run instead of
  passing on fewer dips.

39. The drain copies' trim switches read high once drawn
--------------------------------------------------------

What failed
  The trim leaf draws the copies' switches as 1 um fingers under the
  columns of R2's switches. Extracted, the copies' LSB switch read 564, 647
  and 536 Ohm at tt, slow_cold and fast_hot (trim_switch bench), against
  503, 545 and 514 Ohm for the single 16 um device of the schematic.

Cause
  A 1 um finger is narrow enough for the model's narrow-width terms: 16
  fingers of 1 um carry 13% less than one 16 um device at tt (ngspice, one
  device each way, 1 mV across).

Fix
  The schematic writes the copies' switches as the drawn 1 um fingers
  (``m`` of them, which only the copies' mismatch sees), so that schematic
  and extraction agree. The copy segments were not lengthened again for the
  few tens of ohms: the trim rows hold with every leaf extracted (span 7.97
  to 8.03%, steps 0.256 to 0.262% at the three corners, ``signoff sim`` of
  the trim bench).

40. The start-up's first LVS found 80 nets against 23
-----------------------------------------------------

What failed
  LVS of the first drawing of samref_startup.

Cause
  The script extended each device's met1 drop away from its channel track
  instead of towards it, so no via landed on met1.

Fix
  The sign of the extension, and a check in the script that stops the build
  where two nets' drops come within 0.14 um in one channel.

41. lvtn.2 between two lvt devices of the start-up
--------------------------------------------------

What failed
  KLayout's DRC flagged lvtn.2 (0.38 um) between xdc and xni.

Cause
  They were neighbours in one row, and each one's lvtn ended 0.2 um past its
  diffusion, 0.3 um apart.

Fix
  xco now sits between them.

42. The resistor leaf's first DRC
---------------------------------

What failed
  licon.2, ct.1_b, ct.2 and mcon.2 on the tap between the trim row and the
  tuning piece, and via1 and met2 points that Magic snapped.

Cause
  That tap was drawn twice at different lengths, so two cut grids
  overlapped; bridge vias sat at a pad centre on a 2.5 nm point.

Fix
  The tap is drawn once, and via positions are rounded to the 5 nm grid.

43. Rs folded into pieces read 0.6% high, and the TC null moved
---------------------------------------------------------------

What failed
  Each 640 um unit of Rs is drawn as five 128 um pieces, so that Rs folds
  into a row as tall as the rest of the leaf. Extracted, Rs was 10.265 MOhm
  at tt against the schematic's 10.204 (res bench). With the schematic
  written as the pieces and the load at W = 20 (note 44), the TC at mid code
  rose to 25.4 ppm/C at tt on the schematic (tc bench), from 23.3.

Cause
  Each piece adds a head of about 0.9 kOhm. We did not separate how much of
  the TC's rise comes from Rs and how much from the load.

Fix
  The generator writes Rs as the 80 pieces that are drawn. ``samref.tcnull``
  then found the null at 12 to 12.5 um of tuning piece (23.5 to 23.6 ppm/C
  on the schematic at tt, with the load still at W = 20); the gap that the
  leaf leaves for the piece takes 11.5 um, which gave 23.9 ppm/C on the
  schematic. With the load back at W = 16.5 the sweep was not run again;
  the corners give 23.1, 22.9 and 23.8 ppm/C with every leaf extracted
  (signoff run). The trim step does not depend on the tuning piece.

44. The load's mismatch was over its share of the budget
--------------------------------------------------------

What failed
  The load's current error over 400 fixed-seed mismatch samples at tt was
  1.665% (3 sigma) on the schematic, above the 1.645% that the budget's
  minimum-area split allots it; the drawn halves add about 1% more.

Cause
  At W = 16.5 and L = 20 the load runs at gm/ID 21.2, above the 20 that the
  split assumes, so the same VT spread moves its current further. The
  budget check at the drawn sizes (1.674% against its 1.70% target) already
  counts this.

Fix
  W = 20 met the split's share (1.52% extracted), but it broke the equal
  current density of N0 and the load that the start-up's load clamp
  replicates, and the larger gates on DA slowed every start: the start-up at
  slow_cold went from 23.6 to 27.3 us on the schematic (startup bench), the
  supply dips' return at slow_cold to 22.3 us against its 20 us row, and the
  phase margin at fast_hot fell to 55.7 degrees with every leaf extracted.
  We went back to W = 16.5, and the load's row now holds what the budget's
  1.70% target leaves for the load after every other term at the drawn
  sizes: 2.22 mV a device at VBG, a current error of 1.80% for the two at
  3 sigma. The drawn load gives 1.68% (load bench, 400 samples) and the
  phase margin at fast_hot is 57.3 degrees (loop bench, extracted).

45. Quarter units of the load failed its mismatch row
-----------------------------------------------------

What failed
  At W = 20, ABBA over BAAB with four quarters of W = 5 a device cancels
  every second moment, but the load's mismatch row read 1.681% against the
  1.64% it then held.

Cause
  The kit's nfet_01v8 scales its VT mismatch up at narrow widths, about
  2.5% more spread at W = 5 than at W = 10.

Fix
  Halves, XABX over XBAX (now of W = 8.25). The cross moment of this
  arrangement (122.8 um2) is the smallest that two units a device allow at
  this pitch, and the load_second_moment row holds it.

46. A met4 sheet over the MIM array added half a picofarad to OUT
-----------------------------------------------------------------

What failed
  A full met4 sheet joining the MIM top plates extracted 562 fF from OUT to
  VSS.

Cause
  Magic counts met4 over the met3 bottom plate as wiring, also where the
  top plate lies between them.

Fix
  One narrow met4 strip a column of MIM units, and one bar across a row:
  116 fF in the load's first drawing, 55 fF over Rs. The half-width of a
  25.235 um unit was also off the 5 nm grid (KLayout's OFFGRID); strip
  centres are snapped to it.

47. Cc over Rs: a met3 riser too close to the bottom plate
----------------------------------------------------------

What failed
  With Cc moved over Rs (note 49), the tb0 riser in met3 lay 0.56 um from
  the MIM's bottom plate.

Cause
  Met3 that is not part of a MIM's bottom plate must keep 1.2 um from it
  (capm.2b).

Fix
  The tb0, ta0 and vbg risers moved right by 0.7, 0.5 and 0.1 um.

48. The longer tuning piece broke LVS and rpm.2
-----------------------------------------------

What failed
  At 11.5 um, the tuning piece's labelled E3 stub touched the lowest head
  of Rd1 (LVS: port e3 with two more resistor ends), and its RPM lay 0.38 um
  from Rd1's (rpm.2, 0.84 um).

Cause
  The piece sits in the gap between Rd2 and Rd1, which is 0.8 um longer
  than the piece and its heads.

Fix
  E3 is labelled on the head's own met1 pad, and the piece shares Rd1's RPM
  and NPC.

49. The drawn core came to 32,000 um2
-------------------------------------

What failed
  The first drawing of every leaf summed to 31,956 um2 (signoff's area
  figures), over the aim of 30,000 um2. The load leaf was 6,389 um2, set by
  its 77 um square MIM array over devices of about a third of that area.

Cause
  Cc (11.6 pF) is the largest single item after Rs, and the load leaf had
  little under it.

Fix
  Cc moved into the resistor leaf, as ten units of 23.9 um over Rs, within
  that leaf's outline (12,466 um2 before and after). The load leaf shrank to
  2,763 um2, and to 2,431 um2 with its halves back at W = 8.25 (note 44),
  and the core to 27,999 um2. Not tried: the segment copies at
  the narrowest width, another split of P3's current between R2 and Rs, and
  a tighter start-up (its drawer estimates 5 to 10% there).

50. The return from a deep dip at slow_cold missed its 20 us once the start-up was drawn
----------------------------------------------------------------------------------------

What failed
  With every leaf extracted, VREF came back within 1% up to 22.3 us after
  the supply's return from the deepest dips at slow_cold with the load at
  W = 20, and up to 23.1 us with it back at 16.5 (supply bench), against
  the row's 20 us; the schematic had given 19.8 us. With every leaf but the
  start-up extracted, a single dip to 0 V held 50 us (1 us edges) came back
  in 19.8 us; with the start-up extracted too, in 23.2 us.

Cause
  The drawn start-up's devices have larger junctions than the schematic gave
  them (one 0.5 um contact strip against 0.29 um, and diffusion bends in the
  pull-up chain), and its nets their wiring. In the dip to 0 V the reset
  released 0.8 us later, the load diode DA reached 0.5 V 1.6 us later, and
  the rest of the start, in which N0 pulls VG down against some 15 pF of
  mirror gates, took 2 us longer. The load at W = 20 (note 44) had added
  another 3.7 us at slow_cold.

Fix
  The schematic now carries the drawn junctions, and the clamp's transfer
  device xcf has L = 1 (from 4), so that DA follows OUT sooner: 20.3 us on
  the single dip, 21.0 to 21.7 us over the sweep at slow_cold. Tried and not
  kept, on the single dip: xcf at L = 0.5 or W = 1 (20.05 and 20.2 us), the
  reset's clear device at L = 1 (no change), release diodes of twice the
  width (20.3 us, the reset released later), an injector of twice the width
  (22.0 us), a VG pull-down gated by the sense node (the core latched at
  1.58 V), and contact strips of 0.29 um in the start-up's drawer (its
  channel drops then broke met1.2 and via.2; not finished). A narrower sense
  copy raises OUT further before the injector lets go: at 2.2 to 2.75 um
  VREF overshoots by more than 1% and the single dip returns in 20.4 to
  20.9 us, at 3.0 um in 18.45 us, but over the whole sweep at slow_cold 3.0 um
  gives 19.95 to 20.86 us, the worst dip moving to 1.2 V. The row stays in
  signoff/pending with its best figure. What would meet it is a faster pull
  of VG during the start, released by a condition that the high-current
  state cannot hold; that is a change to the start-up's design.

51. The self-trim bench's RTL ran ahead of ngspice
--------------------------------------------------

What failed
  With the transistor comparator in place, the self-trim bench printed
  "Error: time reversal ... in Icarus Shim VPI" once a comparator period,
  678 times in a run at tt, and signoff voids a run with an ngspice error.
  With a behavioural comparator in a scratch bench the same deck ran clean.

Cause
  d_cosim cannot take back a time step. When an output of the RTL fell
  inside an analog step, d_cosim cut the step back to the output's time,
  and around the comparator's latch edge ngspice then cut it shorter still,
  9 ns behind the time that the RTL had already reached.

Fix
  The RTL's outputs leave 200 ns after its clock edge (d_cosim's delay),
  more than the longest time step of the run (100 ns), so that no step is
  ever cut back behind the RTL. Every phase and trim bit moves by the same
  200 ns. The run at tt then printed no such message. Putting the clock in
  the bench's wrapper instead of an ngspice pulse source also took the run
  from about 0.3 to 0.07 s of CPU a microsecond, because a pulse source puts
  a breakpoint on every edge.

52. The sequencer bench could not see the majority vote
-------------------------------------------------------

What failed
  A review ran the sequencer bench with the mutants ``above = |ones`` and
  ``above = ones[11]``; both gave 0 failures over the 50 parts.

Cause
  The bench's comparator was ideal, so every window was all 0 or all 1, and
  its parts reached codes 11 to 20 only. Its expected codes came from the
  model's search, the same rule as the RTL's.

Fix
  The bench's comparator decides once per latch pulse with seeded noise
  (0.45 mV rms a decision) and a per-part offset (0.1 mV sigma), and holds
  its decision. Parts lie 0.75 to 1.1 noise sigma from the threshold at
  every code, and the expected code is taken from the levels. The two
  mutants, kept as planted faults, give 98 and 96 failures (seq_bench at 4
  and 1 MHz on a scratch copy).

53. A register left out of reset can stall the search with every output known
-----------------------------------------------------------------------------

What failed
  With the one-hot trial register taken out of reset on a scratch copy, the
  reset test printed 0 unknown outputs.

Cause
  Icarus takes an unknown ``if`` condition as false, so the search stalls in
  its window with every output at a known value, and Yosys turns the
  un-reset register into a constant.

Fix
  The reset test runs three searches and fails unless each reaches DONE. A
  read of the comparator inside the latch pulse also passed at first,
  because the bench's comparator changed its output 40 ns after the latch
  rose; it now gives X from the latch's rise until 40 ns after its fall, and
  reads at k = 15 and k = 0 give 259 and 260 failures. A read at k = 14, one
  period late, still passes.

54. A sequencer that moved the comparator's plates before its auto-zero opened still trimmed
--------------------------------------------------------------------------------------------

What failed
  The first slip planted for the comparator's phases, the plates moved from
  VTRIM to VREF one clock before the auto-zero switches open, left the
  self-trim at tt on code 16 with an error of 0.103%, as without it
  (``signoff sim`` of the selftrim bench on a scratch copy), so the row could
  not catch it.

Cause
  Worked out by hand, not simulated on its own: the plate's move kicks VREF
  towards VTRIM by about an eighth of their difference (270 fF against
  2 pF), and VREF has recovered only part of it when the auto-zero opens
  250 ns later. The stored level then holds a fraction of VREF - VTRIM of
  the right sign, which is what the compare phase sees once VREF has
  recovered. The slip costs accuracy near the threshold, not the search.

Fix
  None in the design, which is right as it stands. The planted slip is a
  latch placed in the auto-zero phase (k = 2 and 3 for 13 and 14), which
  leaves the self-trim at tt on code 31, 3.98% high (the fault run of
  signoff/samref.toml in a clean clone; on a scratch copy with the
  comparator's schematic and the plates at k = 5 it gave code 20, 1.14% high).

55. The comparator's preamp outputs sat at 0.72 V
-------------------------------------------------

What failed
  In the first cut of samref_cmp the preamp outputs sat at 0.72 V at tt, too
  low for the next stage at slow_cold.

Cause
  Standard-threshold PMOS loads at L = 4 need a VSG near 1.1 V.

Fix
  lvt loads: the outputs sit at 1.15 V at tt, 0.82 V at slow_cold and 1.53 V
  at fast_hot (cmp bench, schematic).

56. The comparator's off current was 2.1 nA
-------------------------------------------

What failed
  With CMP_ON low the comparator drew 2.1 nA at tt, against the half
  nanoampere that the power-down budget leaves it.

Cause
  Each minimum-length PMOS of its logic leaked about 0.24 nA.

Fix
  The logic at L = 0.5 and the switches at L = 0.35: 0.108 nA at tt
  (extracted).

57. The latch's decision came out either way with 20 to 50 mV on its inputs
---------------------------------------------------------------------------

What failed
  In the cmp bench the StrongARM latch decided against inputs of 20 to
  50 mV, and about 7 mV of hysteresis followed the state held.

Cause
  With ngspice's default trtol the solver stepped across the latch's clock
  edge. The hysteresis came from the NAND SR latch, whose inputs loaded OA
  and OB differently with the state it held.

Fix
  ``.option trtol=1`` in every deck with the comparator (XSPICE sets it too
  in the self-trim bench), a weak latch tail, and equal inverters on OA and
  OB ahead of a NOR SR latch.

58. The second preamp followed its release step at slow_cold
------------------------------------------------------------

What failed
  Extracted at slow_cold, preamp 2 followed the step of its own release
  instead of storing it.

Cause
  Its outputs sit at 0.82 V at slow_cold, where a PMOS switch alone barely
  conducts.

Fix
  Transmission gates for every auto-zero switch.

59. The drawn comparator decided 1 over the whole staircase
-----------------------------------------------------------

What failed
  The extracted comparator decided 1 at every step of the +-0.5 mV
  staircase at every corner, while its schematic tripped at 12.5 uV.
  Extracted, an earlier drawing had also kicked VREF by 3.5 mV when REF
  fell (still 100 uV at the latch), with REFD on a track beside AP.

Cause
  The floating preamp gates coupled unequally to the auto-zero switch lines:
  G1P and G1N saw 1.22 and 0.88 fF to AZS and 0.70 and 1.21 fF to AZSN, G2P
  and G2N 1.05 and 0.68 fF to AZ2. The switches open early in their slow
  ramps, so the rest of each ramp was stored as a difference between the
  gates, 4 to 5 mV at stage 1. The drawer packed tracks first-fit with an
  ABBA device order, so the P and N nets had different neighbours. On a
  copy of the extracted netlist with each pair's coupling to every switching
  net set to the pair's mean, the trip point came back to -0.225 mV at tt
  (cmp bench).

Fix
  Each preamp is drawn mirror-symmetric about the gap between its auto-zero
  switches. The preamp nets run in a band with VSS shield tracks on both
  sides, the switching lines below or above it, and their risers outside it.
  The input capacitors are interleaved so that their row reads the same
  mirrored. The P/N difference to every switching line is now at most
  0.012 fF on G1 and 0.008 fF on G2. A drawing that balanced the switch
  lines but let O2's tracks pass preamp 1 still gave +0.09 to +0.21 mV, so
  each preamp's outputs and tail are kept symmetric too.

60. Preamp 2 let go before preamp 1 had settled
-----------------------------------------------

What failed
  With the couplings balanced (note 59), the copy of the extracted netlist
  still tripped at -0.225 mV at tt.

Cause
  Preamp 1's output settles on a time constant near 130 ns after its
  release, and preamp 2 let go about 190 ns after CMP_AZ fell, before it had
  stored all of preamp 1's release step.

Fix
  The sequencer moves the plates to VREF at k = 7, three clocks (750 ns at
  4 MHz) after CMP_AZ falls, instead of one, and preamp 2's release delay is
  2.5 times longer (its timing capacitor from 4 to 10 um2). On the same copy
  this gave -0.05 mV. Drawn and extracted, preamp 2 lets go 384, 607 and
  295 ns after CMP_AZ falls at tt, slow_cold and fast_hot, and the offset is
  -0.0125, 0.0125 and 0.0375 mV (signoff run of samref_cmp). The compare
  phase is 1.5 us at 4 MHz; the kick at the latch is 5 to 12 uV.

61. The model's trimmed TC was optimistic
-----------------------------------------

What failed
  The model gave a trimmed TC of 27.6, 46.6 and 53.6 ppm/C at the median,
  the 99th and the 99.87th percentile, with 14.3% of parts above 35 ppm/C,
  against 29.9, 57.8, 65.5 and 29.1% for 1,300 transistor parts.

Cause
  Each device's error was held at its 27 C value. The pnp's ln IS error grows
  at both ends (1.65 and 1.49 times at -40 and 125 C at tt, correlation 0.74
  and 0.56 with 27 C), because the kit's card puts one draw on both IS and
  XTI and another on BF, and the mirror's follows its gm/ID (1.26 and 0.79
  times).

Fix
  The block decks run at 27, -40 and 125 C in one session at the core's
  operating point for each temperature, and the model draws each device's
  error along its covariance over temperature, on the parabola through the
  three. At tt it gives 30.5, 59.2 and 69.4 ppm/C and 30.6% with an ideal
  decision, against 30.6, 58.5, 63.7 and 31.5% on 1,300 transistor samples
  (``make trim-tc``, doc/trim_tc.rst).

62. A deck rerun by hand drew other parts than signoff's run of it
------------------------------------------------------------------

What failed
  A trim deck rerun by hand with the seed of a sample found code 16, where
  signoff's run of the same sample had found code 12.

Cause
  Without signoff's .spiceinit (ngbehavior=hsa) ngspice draws other
  mismatch values from the same seed.

Fix
  Reruns by hand use HOME set to the run's spice/ folder, which holds that
  .spiceinit.

63. The start-up stayed on under mismatch at ff, -40 C, 1.98 V, high resistors
-------------------------------------------------------------------------------

What failed
  On 40 fixed-seed mismatch samples at the crossing ff_cold_high_passives_high,
  mid code, PSRR at 1 kHz fell to 1.78 dB, and 6 samples were under 45 dB
  (``make release-mc``, every leaf extracted). In three of them the injector
  stayed on with SENSE 0.43 to 0.45 V above OUT, and VREF followed the
  supply. A 4 ms transient of each sample from a 10 us supply ramp, with
  2 mV at 1 kHz on the supply, came within 2.0 dB of the operating point
  (a scratch deck). No bench had held the release with mismatch away from
  tt and 27 C.

Cause
  The injector lets go once the sense copy of N0 sinks more than the pull-up
  chain sources. From 1.62 to 1.98 V the chain's current rises 2.5 times at
  -40 C (a DC run of the chain alone), and at -40 C with high resistors N0 carries least. There the sense
  copy's current at the operating point is 1.02 times the chain's (op bench,
  replicas of the two, schematic), against 1.15 at ss_cold_high, 1.36 at
  ff_cold_high, 1.96 at ff_hot_high_passives_high and 2.6 to 6.8 at the
  other corners and crossings. Without
  mismatch SENSE already sat 0.17 V above OUT, with both devices saturated,
  and mismatch between the copy, N0 and the chain tipped it.

Fix
  A hold copy of N0 at a quarter of its width joins the sense copy through a
  switch gated by VREF, so that 3/8 of N0's current holds the sense node
  once the core runs. During the start VREF stays low until the core has
  come up, so the release point, which sets the start's length at
  slow_cold, is still the sense copy's alone. The switch is 0.42/15: after a
  deep dip VREF is still near 0.7 V on its load when the supply returns,
  and a 0.42/1 switch let the hold join at once there. The start-up's own
  configuration holds both margins with OUT lowered from its level, core
  nodes held: N0's current at OUT's level over its current where the
  injector turns on is 2.62 to 3.46 with VREF at VSS and 7.98 to 10.98 with
  VREF up (rows startup_release_block and startup_hold_block).

  With every leaf extracted the row psrr_release_mismatch gives 49.9 to
  50.9 dB over the 40 samples. Since the hold latches, the operating point
  of that row could settle in a state that a power-up never reaches, so a
  second row, psrr_ramp_release_mismatch, reads the same rejection from a
  4 ms transient after a 10 us supply ramp on the same 40 samples: 49.9 to
  50.9 dB as well. With the hold switch's gate on VSS (a scratch copy with
  the planted patch) both rows missed on 11 of the 40 samples, at 2.07 and
  2.10 dB at worst. The hold also keeps the injector off through
  dips of middle depth, so the dip peaks at the cold crossings of 1.98 V
  fell from 1.362 and 1.338 V to 1.283 and 1.246 V, and the return at
  ss_cold_low_passives_low from 20.66 to 20.55 us (crossings run). The return
  at slow_cold rose from 21.7 to 22.3 us (corners run): in the supply's fall
  the hold now keeps the sense node low, where before it floated up and the
  injector restarted OUT as soon as the supply came back.

  Tried and dropped, each with the start-up's schematic in an otherwise
  extracted circuit, against 12.2 and 30.1 us to start at tt and slow_cold
  and 19.6 us to return at slow_cold (dips held 10 us, 1 us edges) without
  a change:

  - The sense copy at a quarter of N0 (W 6.6): all 40 samples at 49.5 dB or
    more, but 21.0 and 40.5 us to start and 27.4 us to return.
  - The hold switched in by an lvt inverter on the sense node, so that it
    joined once the sense node had fallen: 20.4 and 35.6 us to start. The
    injector no longer held OUT at its release level while VG slewed.
  - The hold's switch at 0.42/1 and 0.42/8: 24.5 and 21.3 us to return,
    against 21.1 us at 0.42/15, whose start takes 14.6 and 27.1 us.
  - A second series switch gated by VDD, so that the hold lets go in a
    dip: no change (21.1 us).
  - The hold copy at an eighth of N0 (W 3.3): 20.7 us to return, but a hold
    margin of 2 instead of 3 at ff_cold_high_passives_high, by the copies'
    widths.

64. NPC short of the comparator's gate contacts on its 0.35 um gates
--------------------------------------------------------------------

What failed
  The kit's licon.15 asks NPC to enclose every poly contact by 0.1 um. In
  the drawn comparator NPC was as wide as the gate, so on each of its 24
  gates of 0.35 um it reached 0.09 um past the 0.17 um contact on two sides:
  48 places, found outside the project with KLayout. signoff's DRC passed
  the layout: its KLayout deck holds NPC's enclosure of poly contacts only
  inside the core area, and its Magic run found no error.

Cause
  The gate contact's NPC was drawn over the gate's length alone, which is
  wide enough for gates of 0.37 um and longer.

Fix
  NPC over a gate contact is at least 0.37 um wide, centred on the contact.
  The extracted netlist of the comparator is unchanged (``signoff extract``
  before and after), so its rows stand. layout/npc_enclosure.py checks
  licon.15 on every drawn leaf in ``make check`` (``make npc``), and the
  comparator's planted fault cmp_npc_as_wide_as_gate, NPC as wide as the
  gate again, is caught by it in the comparator's sign-off fault run.

65. CI ran past its two hours
-----------------------------

What failed
  CI did not finish within its 7,200 s. On this machine, beside each other
  in the sign-off of samref, the self-trim runs had not finished after their
  40 minutes and the model's after its 30, and a lone ``make release-mc``
  took 2.6 minutes where it had taken 1.3.

Cause
  The machine runs the same work about twice as slowly as when CI was last
  timed, and most of that work was spent where it bought nothing:

  - ngspice holds every step of a transient to its print step unless the deck
    gives a longest step. The vref, trim and supply benches printed at 20 ns,
    so runs of 200 us to 2.3 ms took 10,000 to 115,000 steps, most of them
    where VREF had long settled. The vref bench runs 103 times in the
    sign-off, for its 100 mismatch samples.
  - The model bench runs once for each corner of its rows, at the corner's
    own temperature and at 27 C. Every deck of the model sets its own
    temperature, so the two runs at a corner simulated the same decks: half
    of its runs, each about 25 minutes with three ngspice runs at a time, were
    repeats.
  - ngspice's default solver factors the whole circuit's matrix more slowly
    than KLU, its solver for circuit matrices.

Fix
  - Longest steps: 500 ns in the vref bench, 200 ns in the trim bench and
    50 ns in the supply bench, each with its reason in the deck. Against
    runs held to 20 ns, the vref bench's 100 mismatch samples at tt gave
    each sample's VREF within 1 uV and its supply current within 2 pA
    (sigma/mean 0.0053902 both); the trim bench's span and steps at the
    three corners came within 0.00013% of VREF; and over the supply bench's twelve runs the
    return times came within 0.04 us and the peaks within 0.4 mV. A longest
    step of 100 ns moved a return by up to 0.2 us, so the supply bench keeps
    50 ns.
  - The return time after a dip is read where VREF crosses into its band,
    interpolated between the last sample outside it and the next, rather
    than at that last sample, so it no longer moves with the step.
  - The model stores its characterisation beside its run folders, under a
    digest of the header without its comments and .temp lines, the netlist
    and the model's sources; a run at the same corner and another
    temperature waits for it and reads it. The store lasts one sign-off run,
    since the sign-off empties its folders at the start.
  - signoff/samref.toml gives ngspice ``klu`` for every simulation of the
    whole circuit: a comparator deck of the model took 110 s against 137 s,
    with the same decisions, and the self-trim at tt finished in 25 minutes
    beside seven other runs, where the default solver's run had not finished
    after 40.

  ``.ci/run`` on a clean clone then took 66 minutes on this machine, with
  nothing else running, 53 of them for the sign-off of samref, whose rows
  and faults gave the same verdicts as before; a second clean clone took 44
  minutes.

Design notes
============

Each design failure met on the way to the first whole circuit: what failed,
its cause and its fix. Figures name the bench (``signoff sim`` on one bench
and corner, on the schematic) or the script that gave them.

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

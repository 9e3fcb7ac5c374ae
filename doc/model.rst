Error and noise model
=====================

The model (samref/model.py) draws 10,000 parts, each with its own error on
every matched device, and carries each error to VREF with a sensitivity taken
from the whole circuit. It then trims every part with the sequencer's search
and reports the spread before and after trim, the TC after trim and the output
noise. No device coefficient or sensitivity in it is typed in from the kit or
from hand analysis: the device sigmas come from short mismatch runs of the
blocks, and the sensitivities from perturbation runs of the core, both at the
corner of the run and at 27 C.

The model bench runs all of this once per corner as one command,
``python3 -m samref.model``, on the decks that the sign-off provides (every
leaf extracted). It takes about 70 s of CPU time.

Equations
---------

A part's VREF at trim code c and temperature T is::

    VREF(c, T) = V0(c, T) + sum over devices d of S_d(T) x_d
                          + sum over segments k of bit_k(c) S_R2(T) (R_k / R2) r_k

- V0(c, T) is the nominal circuit. We take all 32 codes from operating
  points at 27 C, and the drift with temperature from sweeps at codes 0, 16
  and 31, interpolated in the code.
- x_d is the device's own error, drawn from a normal distribution with the
  sigma of its block bench: the OTA offset (pair and load apart), the
  relative current of P0 to P3, the relative IS of Q1, of each of the eight
  Q2 units and of Q3, and the relative value of R1, the body of R2, each trim
  segment and Rs.
- S_d(T) is dVREF/dx_d from the core with one perturbation, swept from -40
  to 125 C in 5 C steps.
- A segment's error moves VREF only while its switch is open, with R2's
  sensitivity per share of R2 scaled by the segment's share.

The search starts at code 0 and, from the MSB down, sets a bit and clears it
again when VREF is above the threshold. The threshold is 1.201530 V, half of
the 3.06 mV mean step at tt above 1.200 V. Each part gets a static comparator
offset and an independent noise draw on each of its five decisions. The
trimmed figure is three times the RMS error from 1.200 V at 27 C, and the
trimmed TC is the box TC of each part at its own code, read at the 99.87th
percentile of the parts.

Block benches
-------------

benches/model_blocks.spice holds one sample of each block, biased at the
core's operating point, which the model takes first from an operating point
of the core. Each deck instances 20 copies of a sample, so that every copy
draws its own mismatch, and ten decks with fixed seeds give 200 samples a
block. The figures below are from the model bench at tt.

=========  ============================================  ======================  ============
Block      What is held and measured                     Result                  Sigma
=========  ============================================  ======================  ============
pair       gates tied, drains at the core's levels,      offset, input-referred  0.463 mV
           tail 0.527 uA; drain currents, then a step    gm                      5.01 uS
           of 0.5 mV for gm
load       half the tail into the diode, OUT held;       offset, referred to     0.259 mV
           output current                                the pair's input
mirror     2.05 uA into P0, drains at the core's         each output against P0  0.49 to 0.50%
           levels; output currents                       P1 to P3 alone          0.29 to 0.30%
                                                         P0 alone                0.40%
pnp        2.05 uA into each emitter; VBE of Q1, the     IS of one unit          0.252%
           Q2 group and Q3
res        every segment in, ends at the core's          R1                      0.198%
           levels; node voltages and currents            R2 body                 0.065%
                                                         Rs                      0.034%
                                                         segments, MSB to LSB    0.21 to 0.95%
=========  ============================================  ======================  ============

The step of each trim segment comes from operating points of the core at all
32 codes, at 27 C and with no mismatch. At tt the step per LSB is 0.2585% for bit
0 and 0.2589% for bit 4, and the largest step is 0.2621% (model bench, every leaf
extracted).

P0 enters all three mirror outputs, so the covariance of the outputs is P0's
variance, and each output's own sigma is what remains. The pnp figure pools
Q1 against the Q2 group and Q1 against Q3. The ratios to R1 have sigmas of
0.22% (R2 body), 0.20% (Rs) and 0.28 to 0.98% (segments).

Sensitivities
-------------

benches/model_core.spice is the core of samref with a perturbation point at
each device. Every point is zero or open by default.

==========  ==========================================  ==================
Device      Perturbation                                dVREF at 27 C
==========  ==========================================  ==================
OTA offset  0.5 mV in series with the A input           -10.04 V/V
P0 to P3    0.1% of the branch current beside the       -0.002, 0.258,
            device                                      -0.792, 0.535 V
Q1, Q2, Q3  0.5 mV in series with the emitter, read     -0.259, 0.0324 a
            as IS                                       unit, -0.025 V
R1, R2, Rs  a parallel resistor of 1000 times the       -0.544, 0.479,
            resistor                                    0.031 V
==========  ==========================================  ==================

The offset is the OTA's own balance point, A minus B. The mirror figures
agree with the error budget's analytic ones (0.26, -0.80 and 0.54 V) within
1%. The mirror, pnp, R1 and R2 sensitivities grow with temperature about as
T does, while those of Rs and of the offset stay nearly constant (the
offset's within 0.1% of -10.03 V/V).

Noise
-----

A .noise run of the core at mid code with a 2 pF load gives VREF's density
from 0.1 Hz to 100 kHz. One R1 unit is run alone in the same deck, and the run
fails unless its noise lies within 30% of 4kTR, since the poly cards can make
none. The decision noise is the density integrated from 0.1 Hz to 977 Hz,
the bandwidth of a majority over 2048 comparator samples at 4 MHz, and is
drawn anew for each decision. An AC run of the output impedance gives the
settling time constant after a code change.

Results
-------

From the model bench at each corner (``signoff run signoff/samref.toml``,
every leaf extracted), 10,000 parts, comparator offset 0.2 mV rms (a figure that a
production tester can hold). The two runs of each corner, at its own
temperature and at 27 C, give the same figures, since the model simulates at
27 C and sweeps the temperature itself.

==============================  ========  =========  ========
Figure                          tt        slow_cold  fast_hot
==============================  ========  =========  ========
untrimmed 3 sigma (%)           1.588     1.595      1.578
trimmed 3 sigma (%)             0.231     0.230      0.232
trimmed TC, 99.87% (ppm/C)      55.6      55.5       55.1
trimmed TC, median (ppm/C)      28.6      28.8       28.3
mean step (%)                   0.2586    0.2574     0.2597
largest step (%)                0.2621    0.2613     0.2629
decision noise (uVrms)          137.6     130.8      142.4
noise 0.1-10 Hz (uVrms)         89.7      83.8       94.1
noise 10 Hz-100 kHz (uVrms)     423.4     418.8      416.6
output time constant (us)       0.84      0.97       0.71
==============================  ========  =========  ========

The transistors' 100-sample mismatch run at tt gives 1.62% untrimmed, so the
model's 1.588% is 0.98 of it.

The trimmed figure at tt broke down as follows before the leaves were drawn
(the same parts, one error added at a time; not run again since):

==============================  ===========
Errors included                 3 sigma (%)
==============================  ===========
quantisation alone              0.2216
and the spread of the steps     0.2219
and the decision noise          0.2244
and the comparator, 0.2 mV      0.2292
==============================  ===========

A comparator offset of 0.43 mV rms would use the rest of the 0.25%.

The trimmed TC misses the stretch row of 35 ppm/C (design notes, "The
trimmed TC misses its stretch row"). Without the OTA offset it would be
25.9 ppm/C at the 99.87th percentile.

Parts for the sequencer bench
-----------------------------

``part_tables(count, seed)`` gives each part's 32 settled levels at 27 C, a
start-up delay drawn evenly from 7 to 35 us (the startup bench's spread), the
output time constant and the code that the search picks without noise.
``python3 -m samref.seqparts`` writes 50 parts into tests/cases/seq_parts.txt
from samref/data/model_coefficients_tt.json, the coefficients of the model
bench at tt saved with ``--save``.

Limits of the model
-------------------

- The sensitivities are taken at mid code, and a part's error is the same at
  every code apart from the segments. Since R2 moves by about 4% at the trim
  ends, we expect the error there to be off by a few percent of itself; this
  was not simulated.
- The trimmed TC takes each device's error as constant over temperature and
  lets its sensitivity carry the temperature. The pair and load offsets are
  taken as constant in volts, which fits the kit's VT-only MOS mismatch.
- The OTA offset is the pair's and the load's drain-current imbalance over
  the pair's mean gm. The tail, Nb, Pb, N0, the start-up, the closed trim
  switches and Rd1 and Rd2 carry no error.
- The step of a segment follows its own resistance only. The branch current's
  error also scales every step, by well under 1% of a step.
- Each decision sees independent noise, so the flicker noise below about
  1 Hz, which two decisions of one search share, is counted as if it were
  not shared.
- The comparator offset is a stated input, not a simulated block.

Tests
-----

tests/test_model_measure.py feeds each measurement function a synthetic
input whose answer is known: block-bench tables laid out in each deck's
vector order with exact sample sigmas, core sweeps with set slopes and signs
for every perturbation, trim levels with set drifts, and hand-set device
draws. The tests hold the pnp sigma's division by the eight Q2 units, the
VBE-to-IS sign, the offset's sign, each segment counting only while its bit
is 1, and the step and time-constant figures. Short, garbled, non-finite or
missing inputs must fail. tests/test_budget.py holds the error budget's
sensitivities within 3% of the saved tt coefficients (5% for Q3 and Rs, the
two smallest terms); they agreed within 2.3% when the test was written.

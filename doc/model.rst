Error and noise model
=====================

The model (samref/model.py) draws 10,000 parts, each with its own error on
every matched device at -40, 27 and 125 C, and carries each error to VREF with
a sensitivity taken from the whole circuit. It then trims every part with the
sequencer's search at 27 C, through the comparator's offset and the noise of
its majority decision, and reports the spread before and after trim, the TC
after trim and the output noise. No device coefficient or sensitivity in it
is typed in from the kit or from hand analysis: the device errors come from
short mismatch runs of the blocks, the comparator's from its own transistors,
and the sensitivities from perturbation runs of the core, all at the corner
of the run. The one stated input is the error of VTRIM, which the test
equipment drives.

The model bench runs all of this once per corner as one command,
``python3 -m samref.model``, on the decks that the sign-off provides (every
leaf extracted, the comparator among them).

Equations
---------

A part's VREF at trim code c and temperature T is::

    VREF(c, T) = V0(c, T) + sum over devices d of S_d(T) x_d(T)
                          + sum over segments k of bit_k(c) S_R2(T) (R_k / R2) r_k(T)

- V0(c, T) is the nominal circuit. We take all 32 codes from operating
  points at 27 C, and the drift with temperature from sweeps at codes 0, 16
  and 31, interpolated in the code.
- x_d(T) is the device's own error: the OTA offset (pair and load apart), the
  relative current of P0 to P3, the relative IS of Q1, of each of the eight
  Q2 units and of Q3, and the relative value of R1, the body of R2, each trim
  segment and Rs. It is drawn at -40, 27 and 125 C as described below and
  runs along the parabola through those three values.
- S_d(T) is dVREF/dx_d from the core with one perturbation, swept from -40
  to 125 C in 5 C steps.
- A segment's error moves VREF only while its switch is open, with R2's
  sensitivity per share of R2 scaled by the segment's share.

Errors over temperature
-----------------------

Each block deck runs its copies at 27 C, then at -40 and 125 C in the same
ngspice session, so every copy is the same part at the three temperatures.
Before each temperature the deck moves its shared bias sources to the core's
operating point there, which the model takes first from operating points of
the core at the three temperatures. Mirror, pnp and resistor decks run on
their own at -40 or 125 C with the same seed gave the same currents and
voltages to every digit, so a run at one temperature and a session that
moves to it hold the same devices.

From the samples the model keeps, for every device, the covariance of its
error between the three temperatures. A part's error at 27 C is drawn as
before, and its errors at -40 and 125 C are drawn from their regression on
it, with a residual of their own. The errors at 27 C therefore stay exactly
what they were, and so do the untrimmed spread and the sequencer's parts.

At tt (model bench), against the sigma at 27 C:

=============================  ==============  ==============  ===============
Device                         -40 C           125 C           correlation
                                                               with 27 C
=============================  ==============  ==============  ===============
pair offset (V)                0.996           1.001           1.000, 1.000
load offset (V)                1.087           0.901           1.000, 1.000
P0 to P3 (current)             1.259 to 1.261  0.786 to 0.787  1.000, 1.000
pnp unit (ln IS)               1.645           1.487           0.738, 0.562
R1, R2 body, Rs, segments      1.00 to 1.01    0.97 to 1.00    1.000
=============================  ==============  ==============  ===============

The mirror's error follows its gm/ID, which falls as the temperature rises.
The pnp's grows at both ends with a correlation well below 1, because the
kit's card puts one draw on both IS and XTI, and another on BF, which sets
how much of the emitter current is lost to the base.

Between the three temperatures a parabola is good to 1.6% of the sigma for
the pnp and under 1% for every other device. In a run of four decks a block
at -40, -10, 27, 75 and 125 C (slow_cold), the parabola through -40, 27 and
125 C missed the errors at -10 and 75 C by no more than that.

Comparator
----------

The comparator's residual offset comes from a deck of four copies of
samref_cmp, each its own mismatch draw and its own VREF and VTRIM networks,
on the phases and staircase of benches/cmp_drive.spice. The staircase runs
from 0.75 mV below VTRIM in 30 steps of 50 uV, one step a decision period of
16 clocks at 4 MHz. Each copy's output is read 2.5 clocks after each latch
edge, and its trip point lies halfway between the last level read 0 and the
first read 1. A copy whose decisions do not turn from 0 to 1 exactly once
fails the run. Ten decks with fixed seeds give 40 copies, whose mean is the
common offset and whose spread is the random one. Four copies a deck are
fewer than the blocks use, because a copy's time grows with the copies beside
it (at slow_cold, about 5.8 s a copy at two, 7.2 s at four and 8.3 s at
eight). A longest step of 100 ns gave the same trip points as the drive's
20 ns on eight copies.

The comparator's noise is its own noise bench (benches/cmp_noise.sp, an
estimate from .noise) run at the corner, 27 C, on the run's cells.

The decision
------------

The sequencer decides each bit by a majority of 128 comparator decisions,
one every 16 clocks, a window of 512 us at 4 MHz. VREF's noise below the
window's bandwidth, 1/(2 x 512 us) = 977 Hz, is common to every decision of
the window and passes whole. VREF's noise above it, up to 10 MHz, and the
comparator's own are new at each decision. Near the threshold, a majority of
n decisions with white noise sigma acts as one decision with a noise of
sigma sqrt(pi/2) / sqrt(n), so one bit's decision sees::

    sigma_bit^2 = window^2 + (pi/2) (sample^2 + comparator^2) / 128

The threshold of a part is VTRIM, plus the comparator's common offset, plus
a draw of its random offset, plus a draw of VTRIM's error (0.2 mV rms,
VTRIM_SIGMA_MV). Each of the five decisions gets its own draw of sigma_bit.
The model's VTRIM is 1.201530 V, half of the 3.06 mV mean step at tt above
1.200 V.

The search starts at code 0 and, from the MSB down, sets a bit and clears it
again when VREF is above the threshold. The trimmed figure is three times
the RMS error from 1.200 V at 27 C, and the trimmed TC is the box TC of each
part at its own code, read at the 99.87th percentile of the parts.

Block benches
-------------

benches/model_blocks.spice holds one sample of each block. Each deck
instances 20 copies of a sample, so that every copy draws its own mismatch,
and ten decks with fixed seeds give 200 samples a block. Every held pin goes
through a 0 V ammeter to a source that the copies share, and each current is
set in uA by the voltage on a pin that the copies share, so that a few
alterations move all of them to another temperature. The figures below are
from the model bench at tt.

=========  ============================================  ======================  ============
Block      What is held and measured                     Result                  Sigma
=========  ============================================  ======================  ============
pair       gates tied, drains at the core's levels,      offset, input-referred  0.463 mV
           tail 0.527 uA; drain currents, then a step    gm                      5.01 uS
           of 0.5 mV for gm
load       half the tail into the diode, OUT held;       offset, referred to     0.294 mV
           output current                                the pair's input
mirror     2.05 uA into P0, drains at the core's         P1 to P3 alone          0.29 to 0.30%
           levels; output currents                       P0 alone                0.40%
pnp        2.05 uA into each emitter; VBE of Q1, the     IS of one unit          0.252%
           Q2 group and Q3
res        every segment in, ends at the core's          R1                      0.187%
           levels; node voltages and currents            R2 body                 0.063%
                                                         Rs                      0.036%
                                                         segments, MSB to LSB    0.22 to 0.89%
=========  ============================================  ======================  ============

At -40 and 125 C the tail is 0.403 and 0.697 uA, the branch 1.63 and
2.57 uA, and the pair's gm 4.33 and 5.66 uS.

P0 enters all three mirror outputs, so the covariance of the outputs is P0's
variance, and each output's own variance is what remains; over temperature
the same holds for the covariance between two temperatures. The pnp figure
pools Q1 against the Q2 group and Q1 against Q3.

The step of each trim segment comes from operating points of the core at all
32 codes, at 27 C and with no mismatch. At tt the mean step is 0.2586% and the
largest 0.2621%.

Sensitivities
-------------

benches/model_core.spice is the core of samref with a perturbation point at
each device. Every point is zero or open by default.

==========  ==========================================  ==================
Device      Perturbation                                dVREF at 27 C
==========  ==========================================  ==================
OTA offset  0.5 mV in series with the A input           -10.06 V/V
P0 to P3    0.1% of the branch current beside the       -0.002, 0.259,
            device                                      -0.794, 0.536 V
Q1, Q2, Q3  0.5 mV in series with the emitter, read     -0.260, 0.0324 a
            as IS                                       unit, -0.025 V
R1, R2, Rs  a parallel resistor of 1000 times the       -0.545, 0.480,
            resistor                                    0.031 V
==========  ==========================================  ==================

The offset is the OTA's own balance point, A minus B. The mirror figures
agree with the error budget's analytic ones (0.26, -0.80 and 0.54 V) within
1%. The mirror, pnp, R1 and R2 sensitivities grow with temperature about as
T does, while those of Rs and of the offset stay nearly constant.

Noise
-----

A .noise run of the core at mid code with a 2 pF load gives VREF's density
from 0.1 Hz to 10 MHz. One R1 unit is run alone in the same deck, and the run
fails unless its noise lies within 30% of 4kTR, since the poly cards can make
none. An AC run of the output impedance gives the settling time constant
after a code change.

Results
-------

From the model bench at each corner (``signoff sim signoff/samref.toml
model --corner tt,slow_cold,fast_hot``), 10,000 parts, the comparator from
its schematic; the datasheet gives the same figures with the comparator
extracted, from CI's run. The two runs of each corner, at its own temperature and at
27 C, give the same figures, since the model simulates at 27 C and sweeps the
temperature itself.

===================================  ========  =========  ========
Figure                               tt        slow_cold  fast_hot
===================================  ========  =========  ========
untrimmed 3 sigma (%)                1.588     1.595      1.578
trimmed 3 sigma (%)                  0.2312    0.2313     0.2325
trimmed TC, median (ppm/C)           30.5      30.8       30.1
trimmed TC, 99th percentile (ppm/C)  59.4      60.1       58.6
trimmed TC, 99.87% (ppm/C)           68.9      69.3       68.1
parts above 35 ppm/C (%)             30.5      31.8       29.5
mean error after trim, -40 C (mV)    -4.17     -4.20      -4.18
3 sigma after trim, -40 C (%)        0.453     0.460      0.445
mean error after trim, 125 C (mV)    -4.68     -4.74      -4.53
3 sigma after trim, 125 C (%)        0.697     0.698      0.702
comparator offset, mean (uV)         16        18         15
comparator offset, sigma (uV)        47        73         43
comparator noise (uVrms)             237       228        254
VREF noise, 0.1 Hz to 977 Hz (uV)    137.6     130.8      142.4
VREF noise, 977 Hz to 10 MHz (uV)    498       467        532
noise of one bit's decision (uV)     150.5     143.0      156.6
noise 0.1-10 Hz (uVrms)              89.7      83.8       94.1
noise 10 Hz-100 kHz (uVrms)          423.4     418.8      416.6
mean step (%)                        0.2586    0.2574     0.2597
largest step (%)                     0.2621    0.2613     0.2629
output time constant (us)            0.84      0.97       0.71
===================================  ========  =========  ========

The transistors' 100-sample mismatch run at tt gives 1.62% untrimmed, so the
model's 1.588% is 0.98 of it.

At tt the trimmed figure builds up as follows (the same parts, one error
added at a time):

================================  ===========
Errors included                   3 sigma (%)
================================  ===========
ideal decision                    0.2227
and the decision noise            0.2257
and the comparator's offset       0.2259
and VTRIM's error, 0.2 mV rms     0.2312
================================  ===========

With VTRIM's error at 0.3 mV the figure is 0.2379%, and at 0.5 mV 0.2583%;
about 0.43 mV rms uses the whole of the 0.25%.

Before the errors were carried over temperature the model held each error at
its 27 C value. On the same parts at tt, with an ideal decision, that gives
a median of 28.6 ppm/C, 48.7 at the 99th percentile, 55.0 at the 99.87th and
18.3% of parts above 35 ppm/C, against 30.5, 59.2, 69.4 and 30.6% with the
errors over temperature. The pnp and the mirror carry most of the change: held
at their 27 C values alone, they take the 99.87th percentile from 69.3 to
59.5 ppm/C at slow_cold. A trim of 1,300 mismatch samples on the transistors
at tt with the same ideal decision gives 30.6, 58.5, 63.7 and 31.5%, a
trimmed 3 sigma of 0.2225% against the model's 0.2227%, and errors at -40 and
125 C within 0.11 mV and 0.01% of the model's (doc/trim_tc.rst).

The trimmed TC misses the stretch row of 35 ppm/C (design notes, "The
trimmed TC misses its stretch row").

Parts for the sequencer bench
-----------------------------

``part_tables(count, seed)`` gives each part's 32 settled levels at 27 C, a
start-up delay drawn evenly from 7 to 35 us (the startup bench's spread), the
output time constant and the code that the search picks without noise. It
needs the errors at 27 C only, and draws them exactly as the model does.

Limits of the model
-------------------

- The sensitivities are taken at mid code, and a part's error is the same at
  every code apart from the segments. Since R2 moves by about 4% at the trim
  ends, we expect the error there to be off by a few percent of itself; this
  was not simulated.
- A device's error between -40, 27 and 125 C follows the parabola through
  its three values; the errors at the two ends are drawn as normal, from
  their covariance with the error at 27 C over 200 samples a block.
- The OTA offset is the pair's and the load's drain-current imbalance over
  the pair's mean gm. The tail, Nb, Pb, N0, the start-up, the closed trim
  switches and Rd1 and Rd2 carry no error.
- The step of a segment follows its own resistance only. The branch current's
  error also scales every step, by well under 1% of a step.
- Each bit's decision sees independent noise, so the flicker noise below
  about 100 Hz, which the five decisions of one search share, is counted as
  if it were not shared. A tie of the 128 decisions keeps the bit, which
  moves the threshold by about 1% of the per-decision noise; it is left out.
- The comparator's offset is taken from 40 copies, so its sigma is known to
  about 11%, and its noise is an estimate from .noise. The staircase reaches
  0.75 mV either side of VTRIM, and a copy beyond it fails the run.
- VTRIM's error is a stated input.

Tests
-----

tests/test_model_measure.py feeds each measurement function a synthetic
input whose answer is known: block-bench tables at the three temperatures
laid out in each deck's vector order with exact sample sigmas and set
covariances between temperatures, core sweeps with set slopes and signs for
every perturbation, trim levels with set drifts, hand-set device draws and
errors that change sign over temperature, staircases with a set trip point,
and the exact binomial chance of a majority against its effective noise. The
tests hold the pnp sigma's division by the eight Q2 units, the VBE-to-IS
sign, the offset's sign, each segment counting only while its bit is 1, the
parabola through the block temperatures, the draws at 27 C against those
without temperature, and the step and time-constant figures. Short,
garbled, non-finite or missing inputs must fail. tests/test_budget.py holds
the error budget's sensitivities against the saved tt coefficients.

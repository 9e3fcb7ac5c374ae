SAMREF datasheet
================

SAMREF is a trimmed 1.2 V bandgap voltage reference for the ADC and brown-out
comparators of a SKY130 microcontroller. A self-biased pnp core with a
single-stage OTA sets VREF directly at the bandgap node. A 5-bit trim of R2,
set once at 27 C by an on-chip trim-search sequencer, moves VREF over about 8%
in steps near 0.25%. The core draws about 9.4 uA at 1.8 V and 27 C.

Every figure names its source and its run:

- *model*: the error and noise model, ``python3 -m samref.model`` (the model
  bench of signoff/samref.toml), at tt and 27 C.
- *extracted*: transistor-level runs with every leaf extracted from its
  layout (capacitance only), with junction areas and an estimate of the
  wiring between the leaves. Runs:
  *corners* (``make corners``, tt, slow_cold and fast_hot), *crossings*
  (``make crossings``, eight crossings of the ranges, doc/crossings.rst) and
  *mismatch* (``make mc``, 100 samples at tt).
- *layout*: ``signoff run`` on the configuration of each drawn block.
- *logic*: the sequencer's benches in Icarus and its stock OpenROAD flow.

Pins
----

==========  =========  ==========================================================
Pin         Direction  Description
==========  =========  ==========================================================
VDD         supply     1.62 to 1.98 V
VSS         ground     substrate and pnp collectors
VREF        output     1.200 V after trim, about 250 kOhm, load up to 2 pF
TRIM[4:0]   input      static trim code, CMOS levels on VDD, 10000 is mid code
EN          input      power-down when low, CMOS levels on VDD
VTRIM       input      self-trim threshold, 1.20155 V from the test equipment
                       during the self-trim; tied to VSS otherwise
CMP_ON      input      trim comparator's bias on, from the sequencer's cmp_on
CMP_AZ      input      comparator auto-zero, from cmp_az
CMP_REF     input      comparator input plates on VTRIM, from cmp_ref
CMP_LATCH   input      comparator decides, from cmp_latch
CMP_OUT     output     comparator decision, 1 when VREF is above VTRIM, to the
                       sequencer's cmp
==========  =========  ==========================================================

Outside the self-trim the comparator's pins are held as the sequencer leaves
them: CMP_ON and CMP_LATCH at 0, CMP_AZ and CMP_REF at 1. VREF then sees only
the junction of one open switch.

Operating conditions
--------------------

====================  ==================  ===========================================
Quantity              Range               Note
====================  ==================  ===========================================
supply VDD            1.62 to 1.98 V
temperature           -40 to 125 C        junction
load on VREF          up to 2 pF          a resistive load shifts VREF, which the
                                          trim takes out only at its own load
trim                  once, at 27 C       the sequencer's clock and timing below
====================  ==================  ===========================================

The corners of every table: tt (1.8 V, 27 C), slow_cold (ss, high
resistors and capacitors, 1.62 V, -40 C) and fast_hot (ff, low resistors
and capacitors, 1.98 V, 125 C). The crossings add ss and ff at the opposite
supply and temperature ends, and the passive corners against the opposite
transistor corners.

Electrical characteristics
--------------------------

Typical is tt. Worst is the worst of the corners and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 34 18 10 12 26

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Source and run
   * - VREF at mid code, untrimmed (V)
     - 1.176 to 1.224
     - 1.2012
     - 1.1964
     - extracted; corners, crossings
   * - Untrimmed 3 sigma of VREF at 27 C (%)
     - at most 2
     - 1.62
     -
     - extracted with mismatch; mismatch run (sigma/mean 0.00539)
   * - Untrimmed 3 sigma of VREF at 27 C (%)
     - at most 2
     - 1.588
     -
     - model
   * - 3 sigma of VREF at 27 C after trim (%)
     - at most 0.25
     - 0.231
     -
     - model
   * - 3 sigma of VREF at 27 C after trim (%), model at slow_cold and
       fast_hot
     - at most 0.25
     -
     - 0.232
     - model
   * - Box TC after trim, 99.87% of parts (ppm/C)
     - 35 (stretch)
     - 55.6, missed
     - 55.6
     - model
   * - Box TC after trim, median part (ppm/C)
     -
     - 28.6
     -
     - model
   * - Box TC at mid code, -40 to 125 C (ppm/C)
     - at most 80
     - 23.1
     - 24.8
     - extracted; corners, crossings
   * - PSRR at 1 kHz, 2 pF, codes 0, 16, 28 and 31; every code in the
       crossings (dB)
     - at least 45
     - 52.2
     - 46.5
     - extracted; corners, crossings
   * - Supply rejection at 100 kHz and 1 MHz, 2 pF, codes 0, 16, 28 and 31
       (dB)
     -
     - 15.5; 20.3
     - 14.4; 18.9
     - extracted; corners (psrr bench), worst at 1.62 V and 125 C
   * - Loop phase margin, 2 pF, codes 0, 16 and 31 (degrees)
     - at least 55
     - 64.8
     - 57.7
     - extracted; corners, crossings
   * - Loop crossover (kHz)
     -
     - 72
     - 46 to 105
     - extracted; corners, crossings
   * - Supply current (uA)
     - at most 30 at tt
     - 9.41
     - 13.87
     - extracted; corners, crossings
   * - Start-up current left on (uA)
     - at most 0.3
     - 0.150
     - 0.247
     - extracted; corners, crossings
   * - VREF noise, 0.1 to 10 Hz (uVrms)
     -
     - 89.7
     - 94.1
     - .noise of the whole circuit in the model bench, 2 pF load
   * - VREF noise, 10 Hz to 100 kHz (uVrms)
     -
     - 422
     - 422
     - same

Trim
----

R2 carries segments of 1, 2, 4, 8 and 16 LSB next to VREF. A bit at 0
closes the lvt switch across its segment, so VREF rises with the code. Rd1
and Rd2 carry copies of the segments on the same bits, so the supply
rejection holds at every code. The MSB units are slightly shorter than the
LSB units, to make up for the lower switches' higher on resistance at the
carry. The trim is judged at 27 C, with each code held 20 us in the trim
bench.

=================================  ===============  =======  =======  =====================
Parameter                          Limit            Typical  Worst    Source and run
=================================  ===============  =======  =======  =====================
span, code 0 to 31 (%)             at least 7.75    8.009    7.894    extracted; corners,
                                                                      crossings
largest step (%)                   at most 0.3      0.262    0.264    same
smallest step (%)                  at least 0.2     0.257    0.254    same
VREF at code 0 (V)                                  1.1515            extracted; corners
VREF at code 31 (V)                                 1.2478            extracted; corners
=================================  ===============  =======  =======  =====================

Under mismatch (``make trim-mc``: 300 samples at tt and 40 at slow_cold,
both at 27 C, doc/trim_mc.rst) every sample met the three rows: span at
least 7.850%, largest step at most 0.290%, smallest step at least 0.223%.
That run was made before the leaves were drawn and was not repeated.

.. image:: plot_trim.png

Start-up and supply disturbance
-------------------------------

The start-up sources current into OUT until an NMOS copy of N0 conducts.
Once VREF is up, a second copy joins the first through a switch gated by
VREF, so that 3/8 of N0's current, three times the first copy's, holds the
start-up off against its pull-up. Where the pull-up sources most and N0
carries least (ff, -40 C, 1.98 V, high resistors) the first copy alone
sinks only 1.02 times what the pull-up sources (op bench). There PSRR at
mid code is 49.9 dB or more on 40 fixed-seed mismatch samples, both at the
operating point and from a transient after a 10 us supply ramp (rows
psrr_release_mismatch and psrr_ramp_release_mismatch, ``make release-mc``,
which CI runs). A
load clamp holds N0 to twice the current density of the OTA's load while the
tail charges, so that OUT cannot run ahead of the loop, and a collapse clamp
holds OUT within an lvt threshold of VG, so that OUT cannot wind up while the
supply is too low for the mirror. A supply-drop reset fires when VDD falls a
PMOS threshold under its held level and holds the core off until the supply
is back above a PMOS and an NMOS threshold, so that after a deep dip the core
starts as it does from EN. A step within the supply range does not fire it.

The supply bench dips VDD from the corner's supply to every level from 1.9 V
down to 0 V in 0.1 V steps, holds each dip 10 or 50 us with edges of 10 ns or
1 us, and gives the worst dip of each run. The supply_step bench steps VDD to
1.62 V in 1 us.

==================================================  ==============  =======  =============  =============================
Parameter                                           Limit           Typical  Worst          Source and run
==================================================  ==============  =======  =============  =============================
settled within 1% after a 10 us ramp (us)           at most 50      15.8     29.0           extracted; corners, crossings
VREF peak after the ramp, mid code, 2 pF (V)        at most 1.32    1.230    1.281          same
VREF peak over the dip sweep (V)                    at most 1.32    1.240    1.306          same
back within 1% over the dip sweep (us)              at most 20      16.0     22.3, missed   same
lowest VREF after a 1 us step to 1.62 V (V)         at least 1.14   1.183    1.162          same
VREF after a start from the high-current state (V)  1.176 to 1.224  1.2012   1.1964         same
==================================================  ==============  =======  =============  =============================

At fast_hot the peak after a power-up and after EN rises exceeds 1.32 V at
code 31 and at mid code with no load.

The return misses at slow_cold (22.3 us) and at ss_cold_low_passives_low
(20.5 us). The drawn start-up restarts about 3 us slower after the deepest
dips than its schematic did (design notes, "The return from a deep dip at
slow_cold missed its 20 us once the start-up was drawn"), and at slow_cold
the hold adds 0.6 us, because it keeps the sense node low through the
supply's fall (design notes, "The start-up stayed on under mismatch at ff,
-40 C, 1.98 V, high resistors"). Both are open in signoff/pending.

Power-down
----------

With EN low the start-up's pull-up chain is open, OUT and the sense node
are held at VSS, VG at VDD and VREF at VSS, so every branch of the core
carries leakage only. When EN rises the core starts as from a power-up. The
enable bench drives EN through 1 kOhm with 10 ns edges, low from 100 to
200 us with the supply up.

==============================================  ==============  =======  =======  =============================
Parameter                                       Limit           Typical  Worst    Source and run
==============================================  ==============  =======  =======  =============================
supply current with EN low (nA)                 at most 10, tt  1.77     96.3     extracted; corners, crossings
VREF with EN low (mV)                           at most 50      0.001    0.010    same
VREF within 1% after EN rises (us)              at most 50      14.7     17.5     same
VREF peak after EN rises, mid code, 2 pF (V)    at most 1.32    1.218    1.272    same
==============================================  ==============  =======  =======  =============================

The power-down current is leakage: 1.77, 1.50 and 96 nA at tt, slow_cold
and fast_hot (125 C), with the trim comparator idle (corners run).

.. image:: plot_startup.png

Frequency response
------------------

.. image:: plot_psrr.png

.. image:: plot_loop.png

.. image:: plot_tc.png

Trim-search sequencer
---------------------

The sequencer (rtl/samref_seq.sv, with the synchroniser rtl/samref_sync.sv)
is soft logic for the microcontroller's own flow. It runs a five-step binary
search from the MSB on the trim comparator's decisions and clocks the
comparator's auto-zero. A comparator period is 16 clocks and gives one
decision. For each bit the sequencer sets the bit, waits 4 periods for VREF to
settle, counts the decisions at 1 in a freshly cleared window of 128, and
clears the bit when more than half were 1, that is when VREF was above VTRIM.
A tie keeps the bit. No count carries across a code change. VTRIM must sit
half a mean step above 1.200 V, so that the search, which rounds down, ends
on the code nearest 1.200 V.

RST_N is the test reset: it returns the code to 10000 and starts a search,
which needs VTRIM driven. In the field the microcontroller keeps the code
found at test and loads it with LOAD after every reset, and LOAD also ends a
search that is under way.

=============  =========  =================================================================
Port           Direction  Description
=============  =========  =================================================================
clk            input      1 to 4 MHz
rst_n          input      test reset, asserts asynchronously, released through two flip-flops;
                          starts a search
cmp            input      the comparator's CMP_OUT, 1 when VREF is above VTRIM, asynchronous,
                          two-flop synchroniser
load           input      synchronous; takes code_in as the trim code, sets done and idles
                          the comparator; ignored while rst_n is low and for two clocks after
code_in[4:0]   input      trim code stored at test
trim[4:0]      output     trim code to TRIM[4:0], 10000 in reset
cmp_on         output     to CMP_ON, comparator bias
cmp_az         output     to CMP_AZ, comparator auto-zero switches closed
cmp_ref        output     to CMP_REF, comparator input plates on VTRIM
cmp_latch      output     to CMP_LATCH, comparator decides
done           output     1 after the fifth decision or a load, held until reset
=============  =========  =================================================================

Every output comes from a flip-flop. In reset, after done and after a load
the comparator is idle: cmp_on at 0, cmp_az at 1, cmp_ref at 1 and cmp_latch
at 0. Within a period (clock k = 0 to 15) the phases are:

=========  =====  =====  ======  =======  ==
Signal     0-3    4-6    7-12    13-14    15
=========  =====  =====  ======  =======  ==
cmp_az     1      0      0       0        0
cmp_ref    1      1      0       0        0
cmp_latch  0      0      0       1        0
=========  =====  =====  ======  =======  ==

The plates move to VREF three clocks after the auto-zero opens, so that the
comparator's first preamp has settled before its second one lets go. Each
period's decision is read at k = 3 of the next one, so CMP_OUT must settle
within 5 clocks of the latch. A code change takes effect at k = 5.
Every wait is counted in clocks, so a slower clock only lengthens it.

==================================================  ======  ========  =========
Step                                                Clocks  At 4 MHz  At 1 MHz
==================================================  ======  ========  =========
search start (cmp_on rises) after rst_n rises       3       0.75 us   3 us
wait for VREF to start, decisions not counted       256     64 us     256 us
settle wait after each code change                  64      16 us     64 us
decision window, 128 decisions                      2048    512 us    2.05 ms
done after rst_n rises                              10760   2.69 ms   10.76 ms
==================================================  ======  ========  =========

=========================================  ===============  ===============  ==========================
Figure                                     Limit            Value            Source and run
=========================================  ===============  ===============  ==========================
failures of the self-checking bench        0                0                logic; seq_bench, 126
                                                                             parts, 4 and 1 MHz
unknown outputs after reset                0                0                logic; seq_reset, Icarus
setup slack, slow corners (ns)             at least 0       196.24           logic; seq_flow
hold slack, slow corners (ns)              at least 0       0.146            logic; seq_flow
setup slack, fast corner (ns)              at least 0       198.22           logic; seq_flow
hold slack, fast corner (ns)               at least 0       0.137            logic; seq_flow
route violations                           0                0                logic; seq_flow
cell area (um2)                                             2680             logic; seq_flow
=========================================  ===============  ===============  ==========================

The flow is the kit's stock OpenROAD flow on sky130hd with a 250 ns clock and
a 5% derate. The slow figures are the worse of two views: ss at 100 C and
1.60 V, the nearest the kit has to 125 C, and ss at -40 C and 1.60 V, which
matches the analog slow_cold corner. The fast corner is ff at -40 C and
1.95 V. The figures are from CI's run in a clean clone: at 100 C 196.76 and
0.263 ns, at -40 C 196.24 and 0.146 ns.

The bench's comparator decides once per latch pulse with seeded Gaussian
noise and a per-part offset, and holds its decision until the next latch.
Its parts lie within about a noise sigma of the threshold at every code, so
that the majority decides, and their expected codes are computed from the
levels, not from the search rule. Stuck, toggling and edge-code comparators,
loads and resets during a search are covered too.

Trim comparator and self-trim
-----------------------------

The trim comparator (samref_cmp) compares VREF with VTRIM. While CMP_AZ is
high, both input capacitors (about 265 fF each) sit on VTRIM and two preamps
are held in unity feedback, so that their offsets are stored; the first preamp
lets go when CMP_AZ falls and the second on a delay of its own. When CMP_REF
falls, the VREF side's plate moves to VREF, and the difference reaches a
StrongARM latch, which decides on CMP_LATCH's rising edge. An SR latch holds
CMP_OUT until the next decision. With CMP_REF high VREF sees only the drain
junction of one open switch.

VTRIM must be 1.20155 V, half a mean step (0.2586%) above 1.200 V, within
0.2 mV rms, during the self-trim. That tolerance is the stated input of the
error model; the test equipment must meet it at the pin.

==============================================  ===========  ===========  ===========  ====================
Figure (samref_cmp, extracted)                  tt           slow_cold    fast_hot     Limit (project row)
==============================================  ===========  ===========  ===========  ====================
residual offset, no mismatch (mV)               -0.0125      0.0125       0.0375       -0.05 to 0.05
residual offset, 30 mismatch samples (mV)       -0.21 to                                -0.3 to 0.3, every
                                                0.16, sigma                             sample
                                                0.093
noise of one decision (uVrms, .noise estimate)  236          198          296          at most 400
VREF against its source at the latch edge (uV)  6            5            12           -30 to 30
supply current, CMP_ON high (uA)                4.70         2.95         6.57         at most 8
supply current, CMP_ON low (nA)                 0.108                                  at most 0.5 at tt
input capacitance while comparing (fF)          266          303          231
preamp 2's release after CMP_AZ falls (ns)      384          607          295
area (um2)                                      9412.6
==============================================  ===========  ===========  ===========  ====================

Source: ``signoff run`` of signoff/samref_cmp.toml (layout). The offsets are
trip points of a staircase on VREF in 25 uV steps, one step a period at
4 MHz, so they are resolved to 12.5 uV. The second preamp must let go before
the plates move, 750 ns after CMP_AZ falls at 4 MHz; at slow_cold that
leaves 143 ns, and four times as much at 1 MHz. The noise is an estimate from
.noise of the preamps in their compare configuration plus the kT/C of the
input capacitors; the transient benches are silent.

The self-trim bench (benches/selftrim.sp) runs the whole circuit with the
comparator and the sequencer's RTL from the supply ramp to DONE, at 27 C,
with VTRIM at 1.20155 V through 1 kOhm and the sequencer clocked at 4 MHz. The
search takes 10,760 clocks from the release of RST_N, 2.69 ms at 4 MHz.

=============================================  ========  =========  ========  ====================
Figure (self-trim bench, 27 C)                 tt        slow_cold  fast_hot  Limit (project row)
=============================================  ========  =========  ========  ====================
code found                                     16        16         15
VREF's error from 1.200 V after DONE (%)       0.103     0.086      -0.120    -0.16 to 0.16
settle margin of the code change (us)          12        12         12        at least 0
DONE after the release of RST_N (us)           2690      2690       2690
=============================================  ========  =========  ========  ====================

Source: ``make selftrim`` (doc/selftrim.rst), every leaf extracted, the
comparator with it. The error window is half a mean step (0.129%) plus the
comparator's residual offset at 3 sigma. VREF is read at each latch instant;
after every code change it stays within 0.3 mV of its level in the window
from the second decision on, four decisions before the first one counted.
In CI the bench also runs three fixed-seed mismatch samples at tt (seeds 1 to
3, core and comparator): they trim to codes 12, 15 and 17 with errors of
-0.115, -0.122 and -0.002%, each within the row.

Accuracy after trim
-------------------

The error model draws 10,000 parts with their device errors at -40, 27 and
125 C from mismatch runs of the blocks, carries them to VREF with
sensitivities from perturbation runs of the whole circuit, and trims each part
with the sequencer's search at 27 C (doc/model.rst). The comparator's residual
offset (mean and sigma of 40 copies) and its noise come from its own benches
at the corner. Each bit is decided by a majority of 128 decisions, each of
which sees VREF's noise above 977 Hz and the comparator's noise, while VREF's
noise below 977 Hz is common to the window. VTRIM's error of 0.2 mV rms is the
one stated input, which the test equipment must meet; about 0.43 mV rms would
use up the whole 0.25%.

===============================================  ======  =========  ========  =====
Figure (model, 27 C, comparator extracted)       tt      slow_cold  fast_hot  Limit
===============================================  ======  =========  ========  =====
untrimmed 3 sigma (%)                            1.588   1.595      1.578     2
trimmed 3 sigma, RMS error from 1.200 V (%)      0.2323  0.2322     0.2335    0.25
box TC after trim, median (ppm/C)                30.5    30.8       30.2
box TC after trim, 99th percentile (ppm/C)       59.2    60.1       58.5
box TC after trim, 99.87% of parts (ppm/C)       68.9    69.3       68.5      35
parts above 35 ppm/C after trim (%)              30.5    31.7       29.5
comparator's residual offset, mean (mV)          -0.023  0.013      -0.034
comparator's residual offset, sigma (mV)         0.093   0.106      0.081
comparator's noise, one decision (uVrms)         236     220        259
noise of one bit's decision (uVrms)              151     143        157
===============================================  ======  =========  ========  =====

Source: the model bench of signoff/samref.toml in a clean clone's CI run
(``make check``), every leaf extracted.

At tt the trimmed figure built up as 0.2227% with an ideal decision, 0.2257%
with the decision noise, 0.2259% with the comparator's offset and 0.2312%
with VTRIM's error, in a model run with the comparator's schematic; with the
extracted comparator the whole is 0.2323%. The TC after
trim misses the stretch limit: the OTA offset is a constant error that the
trim takes out with a PTAT step, which leaves a slope (design notes, "The
trimmed TC misses its stretch row"). 1,300 transistor samples, trimmed at tt
with an ideal decision and swept over temperature at their codes
(``make trim-tc``, doc/trim_tc.rst), give a TC of 30.6 ppm/C at the median,
58.5 at the 99th and 63.7 at the 99.87th percentile, with 31.5% of parts
above 35 ppm/C, and a trimmed spread of 0.2225%.

The inaccuracy after trim over temperature, from the same 1,300 transistor
samples at tt:

===========  ====================  ======================
Temperature  Mean error of VREF    3 sigma about the mean
===========  ====================  ======================
-40 C        -4.10 mV              0.450%
27 C                               0.2225%
125 C        -4.78 mV              0.700%
===========  ====================  ======================

.. image:: plot_model.png

Drawn blocks
------------

Every leaf is drawn, and each passes DRC in Magic and KLayout and LVS in
netgen on its own configuration, with its row simulated on the extracted
leaf (source: layout). Each also passes the project's check of the kit's
licon.15, NPC 0.1 um around every poly contact (`make npc`), which the DRC of
that run does not hold outside the core area. The area is the leaf's bounding box.

=================  ==========================================  ==============  ======================  ==========
Block              Row                                         Limit           tt / slow_cold /        Area (um2)
                                                                               fast_hot
=================  ==========================================  ==============  ======================  ==========
samref_pnp         dvbe_ratio, Q2 against Q1                   1.0 to 1.03     1.0123 / 1.0118 /       1053.7
                                                                               1.0139
samref_ota_pair    gm of the pair (uS)                         at least 3.5    4.77 / 5.35 / 4.11      3400.6
samref_mirror      spread of the outputs (%)                   at most 0.3     0 / 0 / 0               3983.4
samref_ota_load    3 sigma of the load's current error (%)     -1.8 to 1.8     -1.68 to 1.59 (tt,      2431.3
                                                                               400 samples)
samref_bias        tail current at the operating point (uA)    0.31 to 0.9     0.523 / 0.324 / 0.858   1764.4
samref_res         R2 over R1 at code 16                       9.78 to 9.83    9.8046 / 9.8061 /       12466.0
                                                                               9.8017
samref_trim        LSB switch against its segment (%)          at most 5       3.58 / 3.53 / 4.05      823.9
samref_startup     idle current, core nodes held (uA)          at most 0.3     0.150 / 0.081 / 0.246   2331.9
total                                                                                                  28255.2
=================  ==========================================  ==============  ======================  ==========

The matched groups of the pnp array, the pair, the mirror, the load and the
R1/R2 array share one centroid in the drawn GDS (offset 0 um, at most 0.01),
and their second moments about it differ by no more than each block's row
allows (31.1, 882, 338, 122.8 and 3.9 um2 as drawn). Cc (11.6 pF, ten MIM
units) is drawn over Rs in samref_res. samref_startup also holds the
injector's release and hold with OUT lowered from its level, core nodes
held: N0's current at OUT's level over its current where the injector turns
on is 2.70, 3.46 and 2.62 at tt, slow_cold and fast_hot with VREF at VSS
(at least 2), and 8.41, 10.98 and 7.98 with VREF up (at least 5).

.. image:: layout_samref_pnp.png

.. image:: layout_samref_ota_pair.png

.. image:: layout_samref_mirror.png

.. image:: layout_samref_ota_load.png

.. image:: layout_samref_bias.png

.. image:: layout_samref_res.png

.. image:: layout_samref_trim.png

.. image:: layout_samref_startup.png

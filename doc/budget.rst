Error budget of VREF
====================

The budget carries the mismatch of every matched device to the sigma of VREF,
untrimmed, at 27 C and the typical corner. It then splits the gate area of the
sized MOS devices so that the total is least for a 3 sigma of 1.7% of 1.200 V.
The target sits below the specification's 2% to leave room for the scatter of
a 100-sample sigma. Each device is its own term, because one device can enter
two terms.

The model
---------

The core obeys two equations, with n = 8 Q2 units against one Q1 unit::

    I2 R1 = VT ln(n (I1/I2) (IS2avg/IS1)) - Vos
    VBG   = (VBE3 + I3 R2) / (1 + R2/Rs)

We linearise both around the nominal point. The PTAT current is VT ln 8 / R1,
and Q3 carries what the shunt Rs leaves of I3. With re3 = VT / I_Q3,
S = Rs / (Rs + R2 + re3) and K = S I3 (R2 + re3), a relative current error d
of P1, P2 and P3 moves VBG by K ((d1 - d2)/ln 8 + d3 - d2). An OTA offset
moves it by K / (VT ln 8). The code writes these sensitivities out as they
stand here.

- Each mirror output has d = (gm/ID) dVT. P0 is common to all outputs, so it
  cancels and is only matched to P1.
- Each pair device enters Vos with its own VT. Each load device enters with
  its own VT, referred to the input by gm_load / gm_pair.
- Every res_high_po instance contributes a body term (2.06% um / sqrt(W L))
  and a head term (6.3% / sqrt(W)) in proportion to its share of its
  resistor. Head and body values follow the kit's model card.
- Rd1 and Rd2 act only through the output conductance of P1 and P2. We take
  an Early voltage of 27 V from an operating-point run of the mirror card at
  0.6 V, and their share stays below 0.01%.
- Every pnp unit has its own IS term. The coefficient is 0.216%, the W3p40L3p40
  card's factor of 0.13 on the global pnp IS constant.

The matching coefficients are read by name from the global parameters of the
SKY130 combined models at run time, and a missing or non-numeric entry stops
the run. The budget file samref/budget.toml holds the devices, their roles,
sizes, currents and design gm/ID.

The gm/ID tables in samref/data come from ``python3 -m samref.gmid``. It runs
one ngspice DC sweep of pfet_01v8, pfet_01v8_lvt and nfet_01v8 at tt and
27 C, with W = 10 um, L from 2 to 20 um, ``|VDS|`` = 0.6 V and VSB = 0. The
vgs_v column holds ``|VGS|``. The lookup uses the part of each curve above its
gm/ID peak, and keeps the lower-VGS branch where the pfet_01v8 card shows a
small rise of gm/ID near 0.95 V.

Results
-------

The table below is the output of ``python3 -m samref.budget`` (``make
budget``), which also writes it to samref/data/budget_result.csv. The split
uses the design gm/ID: 12 for the mirrors, 20 for the pair and 20 for the load.
A load of one device at 0.25 uA and L up to the kit's longest bin of 20.2 um
runs in weak inversion, near gm/ID 19 to 21, so a lower design value cannot be
reached. L comes from the budget file and W = area / L. The gm/ID column is the
tables' value at that W and L.

======  =============  ====  =====  ==========  ======  ======  =====  ==========  =========
Device  Role           Part  Count  Area (um2)  W (um)  L (um)  gm/ID  Sigma (mV)  Share (%)
======  =============  ====  =====  ==========  ======  ======  =====  ==========  =========
p0      mirror_master  VT    4      162.2       3.38    12.00   8.2    0.0000      0.00
p1      mirror_q1      VT    4      162.2       3.38    12.00   8.2    1.4311      4.43
p2      mirror_q2      VT    4      499.5       10.41   12.00   12.6   2.5113      13.64
p3      mirror_out     VT    4      337.3       7.03    12.00   11.0   2.0637      9.21
ma      pair           VT    1      971.8       121.48  8.00    19.0   3.5030      26.54
mb      pair           VT    1      971.8       121.48  8.00    19.0   3.5030      26.54
na      load           VT    1      299.5       14.97   20.00   21.0   1.9446      8.18
nb      load           VT    1      299.5       14.97   20.00   21.0   1.9446      8.18
q1      q1             IS    1      11.6                               0.5604      0.68
q2      q2             IS    8      92.5                               0.1981      0.08
q3      q3             IS    1      11.6                               0.0544      0.01
r1      r1             body  6      152.3       1.41    18.00          0.8553      1.58
r1      r1             head  6                                         0.5837      0.74
r2      r2             body  52     1319.8      1.41    18.00          0.2304      0.11
r2      r2             head  52                                        0.1572      0.05
r2t     r2             body  1      15.5        1.41    11.00          0.0252      0.00
r2t     r2             head  1                                         0.0218      0.00
rs4     r2             body  16     137.4       1.41    6.09           0.0763      0.01
rs4     r2             head  16                                        0.0872      0.02
rsh     rs             body  16     3584.0      0.35    640.00         0.0108      0.00
rsh     rs             head  16                                        0.0009      0.00
rd1     rd1            body  4      72.8        0.35    52.00          0.0098      0.00
rd1     rd1            head  4                                         0.0030      0.00
rd1s    rd1            body  16     168.1       1.41    7.45           0.0009      0.00
rd1s    rd1            head  16                                        0.0009      0.00
rd2     rd2            body  4      72.8        0.35    52.00          0.0301      0.00
rd2     rd2            head  4                                         0.0092      0.00
rd2s    rd2            body  16     168.1       1.41    7.45           0.0027      0.00
rd2s    rd2            head  16                                        0.0028      0.00
======  =============  ====  =====  ==========  ======  ======  =====  ==========  =========

The fixed terms (resistors and pnps) give 1.23 mV, the total is 6.80 mV, and
3 sigma is 1.70%. The sized devices take 3704 um2 of gate, P0 included; with
the tables' gm/ID at those sizes, 3 sigma is 1.71%. The operating point behind
the table is I = 2.03 uA, R1 = 26.5 kOhm, R2 = 259.7 kOhm at mid code,
Rs = 10.2 MOhm, K = 0.539 V and an offset gain of 10.0. Count is the number of
units, and W the width of one unit.

The sizes in the netlist
------------------------

``python3 -m samref.budget --check`` (``make budget-check``) evaluates the
sizes of the budget file, which are those of the netlist: P0 to P3 each four
parallel units of 9.5/12, so that they share one array, the pair at 126/8 and
the load at 20/20. It gives 1.651% against the 1.70% target, with 4640 um2
of gate, more than the split above. The difference comes from the equal
composites of the mirror, which give P1 more area than it needs, and from the
load's L, held at 20 um, and its W, raised from 16.5 um so that its drawn
halves meet their share (design notes, "The load's mismatch was over its
share of the budget"). The 100-sample mismatch run of the vref bench at tt
(``make mc``, with the pnp array, the pair and the mirror extracted and the
load at 16.5/20) gave a sigma/mean of 0.00533, a 3 sigma of 1.60%; it was
not run again with every leaf drawn.

Not in the budget
-----------------

- The closed trim switches (about 0.9 kOhm at mid code) and their VT
  mismatch.
- The tail, Nb, Pb and N0, which act in common mode.
- Gain mismatch of the MOS devices, since the kit's cards draw only VT
  mismatch for them.
- The pnp card's IS draw also scales XTI. At 27 C against the card's
  reference of 30 C this lowers the IS term by about 5%, and we leave it out.
- The area of P0 in the cost. Counting it would shift area from P1 to the
  other devices.

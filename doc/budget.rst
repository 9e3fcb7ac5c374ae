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
27 C, with W = 10 um, L from 2 to 20 um, |VDS| = 0.6 V and VSB = 0. The
vgs_v column holds |VGS|. The lookup uses the part of each curve above its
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
p0      mirror_master  VT    1      161.2       20.15   8.00    11.3   0.0000      0.00
p1      mirror_q1      VT    1      161.2       20.15   8.00    11.3   1.4313      4.43
p2      mirror_q2      VT    1      496.4       40.03   12.40   12.3   2.5116      13.64
p3      mirror_out     VT    1      335.2       32.86   10.20   12.3   2.0639      9.21
ma      pair           VT    1      965.8       120.72  8.00    19.0   3.5034      26.54
mb      pair           VT    1      965.8       120.72  8.00    19.0   3.5034      26.54
na      load           VT    1      297.6       14.88   20.00   21.0   1.9448      8.18
nb      load           VT    1      297.6       14.88   20.00   21.0   1.9448      8.18
q1      q1             IS    1      11.6                               0.5587      0.68
q2      q2             IS    8      92.5                               0.1975      0.08
q3      q3             IS    1      11.6                               0.0542      0.01
r1      r1             body  6      152.3       1.41    18.00          0.8528      1.57
r1      r1             head  6                                         0.5819      0.73
r2      r2             body  52     1319.8      1.41    18.00          0.2275      0.11
r2      r2             head  52                                        0.1552      0.05
r2t     r2             body  1      11.3        1.41    8.00           0.0214      0.00
r2t     r2             head  1                                         0.0215      0.00
rs4     r2             body  16     142.1       1.41    6.30           0.0765      0.01
rs4     r2             head  16                                        0.0861      0.02
rsh     rs             body  16     3136.0      0.35    560.00         0.0131      0.00
rsh     rs             head  16                                        0.0012      0.00
rd1     rd1            body  4      84.0        0.35    60.00          0.0105      0.00
rd1     rd1            head  4                                         0.0030      0.00
rd2     rd2            body  4      84.0        0.35    60.00          0.0322      0.00
rd2     rd2            head  4                                         0.0091      0.00
======  =============  ====  =====  ==========  ======  ======  =====  ==========  =========

The fixed terms (resistors and pnps) give 1.23 mV, the total is 6.80 mV, and
3 sigma is 1.70%. The sized devices take 3681 um2 of gate, P0 included; with
the tables' gm/ID at those sizes, 3 sigma is 1.73%. The operating point behind
the table is I = 2.03 uA, R1 = 26.5 kOhm, R2 = 259.8 kOhm at mid code,
Rs = 8.93 MOhm, K = 0.538 V and an offset gain of 10.0.

The sizes in the netlist
------------------------

``python3 -m samref.budget --check`` (``make budget-check``) evaluates the
sizes of the budget file, which are those of the netlist: P0 and P1 at 26/8,
P2 at 40.3/12.4, P3 at 33.15/10.2 (all W/L = 3.25, so that the current ratios
hold), the pair at 126/8 and the load at 16.5/20. It gives 1.699% against the
1.70% target, with 3930 um2 of gate, 7% more than the split above. The
difference comes from the equal W/L of the mirror outputs and from the load's
L, held at 20 um. The 100-sample mismatch run of the vref bench at tt gives a
sigma/mean of 0.00577 for these sizes, a 3 sigma of 1.73%.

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

* Core PMOS mirror: master P0 and outputs P1 (Q1), P2 (R1 and Q2), P3 (R2 and Q3)
.subckt samref_mirror vdd vg d1 d2 d3

* All four at W/L = 3.25, gm/ID about 12 at 2 uA: P3's VDSAT is 0.10, 0.13 and
* 0.18 V at slow_cold, tt and fast_hot (op bench, mid code), under
* the 0.37 V left across P3 at code 31 and 1.62 V. Gate areas 208, 208, 500 and
* 338 um2, near the error budget's minimum-area split (doc/budget.rst): P2
* carries the largest share because its error enters both the PTAT and the
* VBG terms.
xp0 vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=8 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xp1 d1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=8 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xp2 d2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=40.3 l=12.4 nf=1 ad=11.69 as=11.69 pd=81.18 ps=81.18
xp3 d3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=33.15 l=10.2 nf=1 ad=9.61 as=9.61 pd=66.88 ps=66.88
.ends samref_mirror

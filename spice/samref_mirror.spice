* Core PMOS mirror: master P0 and outputs P1 (Q1), P2 (R1 and Q2), P3 (R2 and Q3)
.subckt samref_mirror vdd vg d1 d2 d3

* All four at W/L = 3.25, gm/ID about 12 at 2 uA, so VDSAT stays near 0.15 V
* with 0.37 V across P3 at code 31 and 1.62 V. Areas from the error budget.
xp0 vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=8 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xp1 d1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=8 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xp2 d2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=39 l=12 nf=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
xp3 d3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=32.5 l=10 nf=1 ad=9.425 as=9.425 pd=65.58 ps=65.58
.ends samref_mirror

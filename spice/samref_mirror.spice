* Core PMOS mirror: master P0 and outputs P1 (Q1), P2 (R1 and Q2), P3 (R2 and Q3)
.subckt samref_mirror vdd vg d1 d2 d3

* Every device is four units of 9.5/12 in parallel, so that all four share one
* W/L and one common-centroid array, and P1 to P3 have the same gds/ID.
* 456 um2 each at gm/ID near 12.3 holds P2's share of the error budget;
* L = 12 keeps the unit in the long-channel bin.

* The drawn array is XABCDDCBAX over XDCBAABCDX (A to D for P0 to P3, X a
* dummy). Units a and b of each device are in the top row, c and d in the
* bottom row, left to right, each with 0.29 um of diffusion beyond its gate.

* P0, master, diode
xp0a vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp0b vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp0c vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp0d vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58

* P1, Q1 side
xp1a d1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp1b d1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp1c d1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp1d d1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58

* P2, R1 and Q2 side
xp2a d2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp2b d2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp2c d2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp2d d2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58

* P3, output branch
xp3a d3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp3b d3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp3c d3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xp3d d3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58

* Row-end dummies, every terminal on vdd
xdummy_top_left vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xdummy_top_right vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xdummy_bottom_left vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xdummy_bottom_right vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=12 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
.ends samref_mirror

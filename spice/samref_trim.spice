* Trim switches of R2's segments and of the two drain copies; a bit at 0 closes its switch
.subckt samref_trim vdd vss vbg t4 t3 t2 t1 t0 d1 ta4 ta3 ta2 ta1 ta0 d2 tb4 tb3 tb2 tb1 tb0 trim4 trim3 trim2 trim1 trim0

* R2 STRING
* Switch k is 2^-k times as wide as the LSB switch, so that its on resistance
* scales with its segment and the code stays linear. The LSB switch at 128 um
* is 61 to 66 Ohm over the corners (trim_switch bench), 3.5 to 4.1% of its
* segment (1.55 to 1.88 kOhm), with the well on VDD.
xs4 vbg trim4 t4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3 t4 trim3 t3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2 t3 trim2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xs1 t2 trim1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xs0 t1 trim0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58

* DRAIN COPIES
* An eighth of the R2 string's widths, to keep charge off the high-impedance drains
* of P1 and P2; the copy segments are longer by the extra on resistance. Drawn as
* 1 um fingers under R2's switch columns, so written as such: a 1 um finger is
* narrow enough that 16 of them read 13% above one 16 um device at tt.
xa4 d1 trim4 ta4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3 ta4 trim3 ta3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 ta3 trim2 ta2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 ta2 trim1 ta1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa0 ta1 trim0 ta0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4 d2 trim4 tb4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 tb4 trim3 tb3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 tb3 trim2 tb2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 tb2 trim1 tb1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0 tb1 trim0 tb0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends samref_trim

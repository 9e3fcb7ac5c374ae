* OTA tail bias: Nb copies N0, Pb and P4 mirror it into the tail
.subckt samref_bias vdd out t vss

* Nb at a quarter of N0's width gives a 0.5 uA tail
xnb pb out vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt at gm/ID near 20 so that P4 keeps its VSD under the tail at slow_cold
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp4 t pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends samref_bias

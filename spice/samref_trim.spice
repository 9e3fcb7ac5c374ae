* Trim switches across the R2 segments; a bit at 0 closes its switch
.subckt samref_trim vdd vbg t4 t3 t2 t1 t0 trim4 trim3 trim2 trim1 trim0

* Switch k is 2^-k times as wide as the LSB switch, so that its on resistance
* scales with its segment and the code stays linear. The LSB switch at 128 um
* is 58 to 62 Ohm over the corners (op bench), under 5% of its segment (about
* 1.7 kOhm by the card's sheet and head resistance), with the well on VDD.
xs4 vbg trim4 t4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3 t4 trim3 t3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2 t3 trim2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xs1 t2 trim1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xs0 t1 trim0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
.ends samref_trim

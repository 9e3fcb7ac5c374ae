* OTA tail bias: Nb copies N0, Pb and P4 mirror it into the tail
.subckt samref_bias vdd out t vss

* Nb as wide as N0, with 50 mV across Rb at 0.5 uA, gives a quarter of N0's current.
* Rb caps the tail when OUT is driven high: 5.9 to 8.1 uA with OUT at 1.5 V
* over the three corners (op bench).
* Without it the tail grows until the pair's A side leaves saturation, and the
* core latches with VREF at VDD.
* Nb is drawn as three fingers of W = 8.8, as N0 is
xnb pb out nbs vss sky130_fd_pr__nfet_01v8 w=26.4 l=4 nf=1 ad=7.656 as=7.656 pd=53.38 ps=53.38

* Rb folds into four units in series. Each unit brings its own pair of heads, so
* the body is 105.08 um in all, which keeps the 108 um single unit's resistance
* at tt with the kit's head of 718 Ohm a unit
xrb1 nbs rb1 vss sky130_fd_pr__res_high_po w=0.35 l=26.27
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=26.27
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=26.27
xrb4 rb3 vss vss sky130_fd_pr__res_high_po w=0.35 l=26.27

* lvt at gm/ID near 20 so that P4 keeps its VSD under the tail at slow_cold:
* 0.22 V there (op bench). Drawn as four fingers of W = 12.5 each, cross-coupled
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp4 t pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends samref_bias

* OTA mirror load, core driver N0 and compensation capacitor
.subckt samref_ota_load da out vg vss

* Load at 0.25 uA, long and narrow for a low gm/ID, so that its offset
* referred to the input stays small against the pair's
xna da da vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb out da vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* N0 carries the 2 uA of P0. W/L = 1 keeps VGS, and so OUT, under the tail
* node at fast_hot; its gm sets the crossover with Cc.
xn0 vg out vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Dominant pole at OUT; MIM so that its value holds while OUT moves over corners
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64
.ends samref_ota_load

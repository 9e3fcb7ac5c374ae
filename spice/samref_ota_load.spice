* OTA mirror load and core driver N0
.subckt samref_ota_load da out vg vss

* Load at 0.25 uA, 330 um2 each from the error budget. L = 20 is the kit's
* longest bin; even there the load runs near gm/ID 21, so area, not a low
* gm/ID, keeps its input-referred offset below the pair's. W/L = 0.825 runs it
* at N0's current density, which the start-up's load clamp replicates.
* Drawn as two halves of W = 8.25 each, cross-coupled with xnb over the bus channel
xna da da vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=20 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58
xnb out da vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=20 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58

* N0 carries the 2 uA of P0. W/L = 6.6 keeps VGS, and so OUT, low: at
* fast_hot OUT sits at 0.50 V, 0.17 V under the tail node, and the output-side
* pair device keeps 0.17 V against a VDSAT of 0.07 V (op bench).
* Its gm over P0's sets the second stage's gain.
* Drawn as three fingers of W = 8.8
xn0 vg out vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=4 nf=1 ad=7.656 as=7.656 pd=53.38 ps=53.38

* Cc, the dominant pole at OUT (11.6 pF at tt), is drawn over Rs in samref_res
.ends samref_ota_load

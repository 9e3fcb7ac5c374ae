* OTA input pair, pfet_01v8_lvt, each device in its own n-well tied to the tail
.subckt samref_ota_pair t ina inb da db

* 848 um2 each for the offset share of the error budget; weak inversion at 0.25 uA
* keeps gm/ID near 20 and VSG small enough for the tail at slow_cold
xma da ina t t sky130_fd_pr__pfet_01v8_lvt w=106 l=8 nf=1 ad=30.74 as=30.74 pd=212.58 ps=212.58
xmb db inb t t sky130_fd_pr__pfet_01v8_lvt w=106 l=8 nf=1 ad=30.74 as=30.74 pd=212.58 ps=212.58
.ends samref_ota_pair

* OTA input pair, pfet_01v8_lvt, each device in its own n-well tied to the tail
.subckt samref_ota_pair t ina inb da db

* 1008 um2 each, the largest share of the error budget (offset gain to VBG near 10);
* weak inversion at 0.25 uA keeps gm/ID near 19 and VSG small enough for the
* tail at slow_cold
xma da ina t t sky130_fd_pr__pfet_01v8_lvt w=126 l=8 nf=1 ad=36.54 as=36.54 pd=252.58 ps=252.58
xmb db inb t t sky130_fd_pr__pfet_01v8_lvt w=126 l=8 nf=1 ad=36.54 as=36.54 pd=252.58 ps=252.58
.ends samref_ota_pair

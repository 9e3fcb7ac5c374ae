* Trim switches across one string of binary segments; a bit at 0 closes its switch
.subckt samref_trim vdd top t4 t3 t2 t1 t0 trim4 trim3 trim2 trim1 trim0 lsb_w=128

* Switch k is 2^-k times as wide as the LSB switch, so that its on resistance
* scales with its segment and the code stays linear. The LSB switch at 128 um
* is 58 to 62 Ohm over the corners (op bench), under 5% of its segment (about
* 1.7 kOhm by the card's sheet and head resistance), with the well on VDD.
xs4 top trim4 t4 vdd sky130_fd_pr__pfet_01v8_lvt w={lsb_w/16} l=0.35 nf=1 ad={0.29*lsb_w/16} as={0.29*lsb_w/16} pd={2*(lsb_w/16+0.29)} ps={2*(lsb_w/16+0.29)}
xs3 t4 trim3 t3 vdd sky130_fd_pr__pfet_01v8_lvt w={lsb_w/8} l=0.35 nf=1 ad={0.29*lsb_w/8} as={0.29*lsb_w/8} pd={2*(lsb_w/8+0.29)} ps={2*(lsb_w/8+0.29)}
xs2 t3 trim2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w={lsb_w/4} l=0.35 nf=1 ad={0.29*lsb_w/4} as={0.29*lsb_w/4} pd={2*(lsb_w/4+0.29)} ps={2*(lsb_w/4+0.29)}
xs1 t2 trim1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w={lsb_w/2} l=0.35 nf=1 ad={0.29*lsb_w/2} as={0.29*lsb_w/2} pd={2*(lsb_w/2+0.29)} ps={2*(lsb_w/2+0.29)}
xs0 t1 trim0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w={lsb_w} l=0.35 nf=1 ad={0.29*lsb_w/1} as={0.29*lsb_w/1} pd={2*(lsb_w/1+0.29)} ps={2*(lsb_w/1+0.29)}
.ends samref_trim

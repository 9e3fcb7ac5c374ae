SAMREF operating point and block figures behind the size comments
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* WHOLE CIRCUIT AT MID CODE
vsup vdd 0 {vdd}
.include trim_pins.spice
.include test_pins.spice

* ENABLE
xen vdd en samref_pin_driver level=1
xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p
.nodeset v(xdut.out)=0.55 v(xdut.vg)=0.7

* OTA BIAS ALONE, OUT DRIVEN HIGH
* The tail current that Rb allows when OUT is pulled to 1.5 V, tail node at 1 V.
vouth outh 0 1.5
vtail tailh 0 1.0
xbias vdd outh tailh 0 samref_bias

* COMPENSATION CARD ALONE
* The MIM card at Cc's size, read from its current at 100 kHz.
vcc cctop 0 dc 0 ac 1
xcc cctop 0 sky130_fd_pr__cap_mim_m3_1 w=76 l=76

* START-UP RELEASE
* Replicas of the pull-up chain (into 0.3 V) and of the sense copy (gate on OUT,
* drain at 1 V): their ratio is the margin by which the sense copy alone holds
* the sense node down at the operating point
vrch rch 0 0.3
xrc1 vdd 0 rc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xrc2 rc1 0 rc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xrc3 rc2 0 rc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xrc4 rc3 0 rc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xrc5 rc4 0 rc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xrc6 rc5 0 rc6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xrc7 rc6 0 rc7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xrc8 rc7 0 rch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
vrsc rsc 0 1.0
xrsc rsc xdut.out 0 0 sky130_fd_pr__nfet_01v8 w=3.3 l=4 nf=1 ad=1.65 as=1.65 pd=7.6 ps=7.6

.control
set num_threads=1
op
let vref_v = v(vref)
if vref_v < 1.0
  echo op bench: the core is not running at its operating point
  quit 1
end
let out_v = v(xdut.out)
let tail_v = v(xdut.t)
let p3_vdsat_v = @m.xdut.xmirror.xp3a.msky130_fd_pr__pfet_01v8[vdsat]
* Mb, the output-side pair device, has OUT on its drain: its VSD is tail_v - out_v
let mb_vsd_v = tail_v - out_v
let mb_vdsat_v = abs(@m.xdut.xota.xpair.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let p4_vsd_v = v(vdd) - tail_v
let lsb_switch_ohm = 1/@m.xdut.xtrim.xs0.msky130_fd_pr__pfet_01v8_lvt[gds]
let tail_cap_ua = i(vtail)*1e6
print vref_v out_v tail_v p3_vdsat_v mb_vsd_v mb_vdsat_v p4_vsd_v lsb_switch_ohm tail_cap_ua
let chain_na = i(vrch)*1e9
let sense_copy_na = -i(vrsc)*1e9
let release_ratio = sense_copy_na/chain_na
print chain_na sense_copy_na release_ratio
ac lin 1 100k 100k
let cc_pf = abs(i(vcc))/(2*pi*1e5)*1e12
print cc_pf
.endc
.end

* Start-up: sources current into OUT until an NMOS copy of N0 conducts
.subckt samref_startup vdd out vss

* Pull-up on the sense node, eight long devices in series with the gate on VSS.
* Its current is what the start-up leaves on once the core runs.
* L = 15 because the L = 20 bin at W = 0.42 has a negative PCLM at ss above 85 C.
xpu1 vdd vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu3 pu2 vss pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu4 pu3 vss pu4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu5 pu4 vss pu5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu6 pu5 vss pu6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu7 pu6 vss pu7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu8 pu7 vss sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sense copy of N0 at a quarter of its width: it can sink 0.5 uA, well above the pull-up
xns sense out vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=4 nf=1 ad=1.914 as=1.914 pd=14.18 ps=14.18

* Injector, a follower from the sense node into OUT; long so that the kick stays moderate
xni vdd sense out vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends samref_startup

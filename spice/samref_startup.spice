* Start-up: sources current into OUT until an NMOS copy of N0 conducts
.subckt samref_startup vdd out da vg vss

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

* Kick on the sense node: a rising supply lifts it at once, so that the injector
* need not wait for the pull-up chain to charge (about 10 us at slow_cold after
* a dip to 0 V). The sense copy holds the node down while the core runs.
xck vdd sense sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Injector, a follower from the sense node into OUT. lvt, so that at ss and -40 C
* it still lifts OUT to the release point of the sense copy; 1.68/4 charges Cc
* fast enough for a 20 us return after a dip, while the load clamp below holds
* the overshoot
xni vdd sense out vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* LOAD CLAMP
* Keeps DA, the OTA's load diode, within about 70 mV under OUT. At power-up the
* tail node charges late, so the load diode is still discharged when the core
* current crosses its target; the b side then keeps driving OUT up and VREF
* overshoots to 1.5 to 1.65 V.
* Comparator: a copy of N0 on OUT against a copy of the load diode on DA with
* 8 times its W/L, so that CZ rises once OUT - DA exceeds about nVT ln 8.
* Both copies run at N0's current density, a few nA at the operating point.
xco cm out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp cz cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd cz da vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* Moves charge from OUT into DA while CZ is high; off with CZ near VSS
xcf out cz da vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SUPPLY-DROP RESET
* At half the supply VG collapses while the loop winds OUT up, and on return the
* core passes through its high-current state (VREF near 1.9 V at fast_hot).
* X holds the supply's level on its capacitor. When VDD falls a PMOS threshold
* under it, the detector charges Y, and Xdis empties OUT, so the core restarts
* from the start-up on return. Y is cleared once VG is back, so in normal
* operation Xdis sits with its gate at VSS.
xhd x x vdd x sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Standard threshold, so that a step within the supply range (1.98 to 1.62 V)
* never fires it; an lvt detector fired on that step at fast_hot. Long, so
* that it drains X slowly
xdet y vdd x x sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xyd y vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Sinks several times the OTA's output current at half the supply
xdis out y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends samref_startup

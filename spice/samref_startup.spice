* Start-up, supply supervision and power-down of the core
.subckt samref_startup vdd en out da vg vref vss

* START-UP
* Pull-up on the sense node, eight long devices in series. Its current is what
* the start-up leaves on once the core runs. The first device is gated by EN, so
* that the chain is off in power-down.
* L = 15 because the L = 20 bin at W = 0.42 has a negative PCLM at ss above 85 C.
xpu1 vdd enb pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xpu2 pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xpu3 pu2 vss pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xpu4 pu3 vss pu4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xpu5 pu4 vss pu5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xpu6 pu5 vss pu6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xpu7 pu6 vss pu7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2
xpu8 pu7 vss sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.3738 as=0.3738 pd=2.2 ps=2.2

* Sense copy of N0 at an eighth of its width: the injector lets go once N0 carries
* eight times the pull-up's current, closer to its operating point than a quarter
* copy, which shortens the start at slow_cold
xns sense out vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=4 nf=1 ad=1.65 as=1.65 pd=7.6 ps=7.6

* Injector, a follower from the sense node into OUT. lvt, so that at ss and -40 C
* it still lifts OUT to the release point of the sense copy
xni vdd sense out vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=4 nf=1 ad=0.84 as=0.84 pd=4.36 ps=4.36

* HOLD
* Once VREF is up, a second copy of N0 joins the sense copy, so that 3/8 of N0's
* current holds the sense node down against the pull-up chain. Where the chain
* sources most and N0 carries least (ff, -40 C, 1.98 V, high resistors) the sense
* copy alone sinks only 1.02 times what the chain sources (op bench), and
* ordinary mismatch left the injector on. A quarter of N0's width, drawn as two
* fingers of 3.3
xnc nh out vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=4 nf=1 ad=1.65 as=3.3 pd=7.6 ps=15.2
* The switch's gate is VREF, so that the hold joins late in the start and the
* release point during the start, which sets its length at slow_cold, stays the
* sense copy's alone. After a deep dip VREF is still near 0.7 V on its load when
* the supply returns: at L = 1 the switch passed 234 nA there at slow_cold, the
* hold joined at once and the return took 3.3 us longer (design notes); at L = 15
* it passes 41 nA, under the chain's 51 nA, and 0.5 to 0.9 uA with VREF at 1.15 V
* (a DC run of the switch alone, 0.2 V across it). Off in power-down, with VREF at VSS
xnh sense vref nh vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* LOAD CLAMP
* Keeps OUT from running ahead of DA, the OTA's load diode. While the pnp
* branches come up from zero the OTA drives OUT up at its full tail current, and
* DA, on about 5.5 pF of load gates, lags; VG then undershoots and VREF overshoots
* (1.5 to 1.65 V after a power-up, up to 1.6 V on the return from a deep dip).
* The comparator holds a replica of N0 (same L) on OUT against a replica of the
* load diode (same L, twice N0's W/L) on DA. N0 and the load run at equal
* current density, so CZ rises once N0's current density is twice the load's,
* at every corner; copies of one L saw a systematic 3 to 19 mV between OUT and DA.
xco cm out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcm cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcp cz cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcd cz da vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=20 nf=1 ad=2.1 as=2.1 pd=9.4 ps=9.4
* Moves charge from OUT into DA while CZ is high; off with CZ near VSS. L = 1, so
* that DA keeps up with OUT after a deep dip at slow_cold (design notes)
xcf out cz da vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* COLLAPSE CLAMP
* When the supply falls too low for the mirror, VG falls while the OTA winds OUT
* up and keeps N0 on; on the supply's return the core then passes through its
* high-current state. This diode holds OUT within an lvt threshold of VG, under
* OUT's operating point once VG has collapsed. Wide, so that it sinks the OTA's
* output current. At ss and -40 C, where OUT sits highest above VG (0.23 V),
* it carries 3 pA (vref bench at slow_cold).
xdc out out vg vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=5 as=5 pd=21 ps=21

* SUPPLY-DROP RESET
* Y high empties OUT and holds the sense node low, so that after a deep dip the
* core starts from EN's off state. Set by a drop of the supply a PMOS threshold
* under the level held on X; released once the supply is back above a PMOS and
* an NMOS threshold.
xhd x x vdd x sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Standard threshold, so that a step within the supply range (1.98 to 1.62 V)
* never fires it; an lvt detector fired on that step at fast_hot
xdet y vdd x x sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Bleeds X down toward VDD while Y is high, so that the detector cannot fire
* again once the release has cleared Y
xbl x y vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Y's inverter and a weak hold-down: Y is a high-impedance node, and junction
* leakage into it at 125 C must not set it
xyi yb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xyn yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xyh y yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Release: a PMOS and an NMOS diode, powered only while Y is high, reach about
* 1 nA at 0.83, 1.16 and 1.42 V at fast_hot, tt and slow_cold (a DC sweep of
* the two diodes alone)
xrt rt yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xrp rp rp rt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xrn rp rp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xclr y rp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdis out y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsy sense y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* POWER-DOWN
* EN low: OUT and the sense node at VSS, VG at VDD, VREF at VSS, the pull-up
* chain open. Every branch of the core then carries leakage only.
xinp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xinn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xss sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xso out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsg vg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsr vref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends samref_startup

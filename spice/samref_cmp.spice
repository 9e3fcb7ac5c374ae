* Trim comparator: input offset storage on MIM, two auto-zeroed preamps released one after the other, StrongARM latch and SR latch
.subckt samref_cmp vdd vss vref vtrim on az ref latch out

* CONTROL BUFFERS
xonn_p onn on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xonn_n onn on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xond_p ond onn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xond_n ond onn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xazn_p azn az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xazn_n azn az vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xrefn_p refn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xrefn_n refn ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xrefd_p refd refn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xrefd_n refd refn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xlatn_p latn latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xlatn_n latn latch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xclk_p clk latn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xclk_n clk latn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* BIAS
* A long PMOS with its gate on ONN sets the reference current: 0.36 uA at tt,
* 0.21 at slow_cold, 0.55 at fast_hot (op with AZ high). Every other current is a
* ratio of it, so the corners move speed, not gain. Two L = 15 legs in series,
* because the L = 20 bin at W = 0.42 has a negative PCLM at ss above 85 C.
xbp1 bp1 onn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xbp2 vbn onn bp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xbm vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* The current density of every preamp load, so that their outputs sit at VBP
xbd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 ad=1.5 as=1.5 pd=7 ps=7
* Off: VBN to VSS and VBP to VDD, so that the mirrors carry leakage only
xbnoff vbn onn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xbpoff vbp ond vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* INPUT SWITCHES
* Small PMOS: the plates sit near 1.2 V, where an NMOS switch has no overdrive
* at 1.62 V. L = 0.35 here and in the other switches keeps their leakage low.
* With REF high VREF sees the drain of xsr alone. The VTRIM side repeats both
* switches, so that the two plates see the same injection.
* REFN opens xst one inverter before REFD closes xsr (break before make).
xst vtrim refn ap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsr vref refd ap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xstd vtrim refn an vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsrd vtrim refd an vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* INPUT CAPACITORS
* Two 8 um units a side, about 265 fF at tt: kT/C near 0.2 mV rms a decision,
* which the sequencer's majority of 128 averages. Bottom plates on the switched side.
xcinp1 g1p ap sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcinp2 g1p ap sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcinn1 g1n an sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcinn2 g1n an sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* PREAMP 1
* lvt pair near weak inversion, each device as two halves. Load per side: a
* current source, a diode and a cross-coupled device at 9 : 2 : 1 in W, all at
* VBP's current density. The tail runs at 5.1 times VBN's current rather than the
* 4 of its W (narrow-width effect of the W = 1 diode), so the source takes about
* half of a side's 0.93 uA at tt and the diode and cross device the rest. They
* hold the output common mode at VBP, while differentially their conductances
* subtract: a gain near 19 (op at tt, gm 22.5 uS against 1.16 uS).
xt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9
xm1pa o1p g1p t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xm1pb o1p g1p t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xm1na o1n g1n t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xm1nb o1n g1n t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xs1p o1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=4 nf=1 ad=2.25 as=2.25 pd=10 ps=10
xs1n o1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=4 nf=1 ad=2.25 as=2.25 pd=10 ps=10
xd1p o1p o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xd1n o1n o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xx1p o1p o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xx1n o1n o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.25 as=0.25 pd=2 ps=2
* Auto-zero: each gate to its own drain through a transmission gate. The output
* level follows VBP, 0.82 V at slow_cold, where a PMOS switch alone barely
* conducts, to 1.53 V at fast_hot, where an NMOS alone barely does.
xa1p g1p azs o1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xa1n g1n azs o1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xa1pn g1p azsn o1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xa1nn g1n azsn o1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Slow release: AZS rises on VBP's current and AZSN falls on VBN's, each into its
* own load, some 50 ns at tt, which lessens the charge that the switches inject.
* The switches still open early in these ramps, so whatever the two lines couple
* unequally into G1P and G1N after that is stored (design notes).
xazs_b azs1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xazs_p azs az azs1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xazs_n azs az vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xazsn_p azsn azn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xazsn_n azsn azn azsn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xazsn_b azsn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* COUPLING CAPACITORS
* 7 um units, about 100 fF: they store preamp 1's output, with the injection of
* its release, while preamp 2 is still auto-zeroed
xc2p g2p o1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2n g2n o1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* PREAMP 2
* As preamp 1. Its residual offset and the latch's are divided by preamp 1's gain.
xt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9
xm2pa o2p g2p t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xm2pb o2p g2p t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xm2na o2n g2n t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xm2nb o2n g2n t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xs2p o2p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=4 nf=1 ad=2.25 as=2.25 pd=10 ps=10
xs2n o2n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=4 nf=1 ad=2.25 as=2.25 pd=10 ps=10
xd2p o2p o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xd2n o2n o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xx2p o2p o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xx2n o2n o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xa2p g2p az2n o2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xa2n g2n az2n o2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xa2pn g2p az2 o2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xa2nn g2n az2 o2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* SECOND AUTO-ZERO RELEASE
* AZD follows AZ up at once and falls through a starved pull-down (VBN's current
* into about 90 fF), so that preamp 2 lets go after preamp 1 and keeps the step
* that preamp 1's release leaves on its output. AZ2N crosses mid-supply 384 ns
* after AZ falls at tt, 607 ns at slow_cold and 295 ns at fast_hot (cmp bench,
* extracted), before REF falls three clocks after AZ, 750 ns at 4 MHz.
xdu azd azn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdd azd azn ds vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xds ds vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xdc vss azd vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=2.5 as=2.5 pd=11 ps=11
* Slow release for preamp 2 too
xaz2_b az2s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 ad=1.5 as=1.5 pd=7 ps=7
xaz2_p az2n azd az2s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xaz2_n az2n azd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xaz2s_p az2 az2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xaz2s_n az2 az2n az2s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xaz2s_b az2s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* STRONGARM LATCH
* NMOS inputs: preamp 2's outputs sit near VBP, 0.82 to 1.53 V over the corners.
* OA falls when O2P is above O2N, that is when VREF is above VTRIM. The weak tail
* lets the latch integrate for some nanoseconds before it regenerates, and kicks
* preamp 2's outputs less. Inputs of 4 um2 for a Vt sigma near 1.7 mV, which the
* preamps' gain divides further.
xlt ls clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xla la o2p ls vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xlb lb o2n ls vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=2 as=2 pd=9 ps=9
xlc oa ob la vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xld ob oa lb vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xle oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xlf ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xra oa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xrb ob clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xrc la clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xrd lb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* SR LATCH
* Equal inverters on OA and OB, so that the latch's outputs see the same load
* whatever state the SR latch holds; NAND inputs straight on OA and OB gave the
* decision about 7 mV of hysteresis at the latch. NOR pair, set by SA and reset
* by SB; ONN high forces Q low.
xsa_p sa oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xsa_n sa oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xsb_p sb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xsb_n sb ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xq_pa qs1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xq_pb qs2 qb qs1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xq_pc q onn qs2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xq_na q sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xq_nb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xq_nc q onn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xqb_pa qbs sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xqb_pb qb q qbs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xqb_na qb sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xqb_nb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2

* OUTPUT BUFFER
xoutn_p outn q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xoutn_n outn q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
xout_p out outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xout_n out outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.25 as=0.25 pd=2 ps=2
.ends samref_cmp

* SAMREF core with the error model's perturbation points
* The instances are those of samref; each point below is zero or open unless the
* model sets it, so a copy with the defaults is the nominal circuit.
.subckt model_core vdd vss vref trim4 trim3 trim2 trim1 trim0
+ dvos=0 dp0=0 dp1=0 dp2=0 dp3=0 dq1=0 dq2=0 dq3=0 rpar1=1e15 rpar2=1e15 rpars=1e15
xmirror vdd vg d1 d2 vref samref_mirror
xpnp q1e q2e q3e vss samref_pnp
xres d1 a d2 b e2 vref t4 t3 t2 t1 t0 e3 ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 out rsb samref_res
xtrim vdd vss vref t4 t3 t2 t1 t0 d1 ta4 ta3 ta2 ta1 ta0 d2 tb4 tb3 tb2 tb1 tb0 trim4 trim3 trim2 trim1 trim0 samref_trim
xota tail ota_a b out vg da vss samref_ota
xbias vdd out tail_bias vss samref_bias
xstart vdd vdd out da vg vref vss samref_startup
xcmp vdd vss vref vss vss vdd vdd vss cmp_out samref_cmp
xwires a b out vref d1 d2 vss samref_wires

* OTA offset, in series with the A input
vos ota_a a {dvos}

* Extra current beside each mirror device
ip0 vdd vg {dp0}
ip1 vdd d1 {dp1}
ip2 vdd d2 {dp2}
ip3 vdd vref {dp3}

* VBE shift of each pnp; the sources also carry the branch currents
vq1 a q1e {dq1}
vq2 e2 q2e {dq2}
vq3 e3 q3e {dq3}

* Parallel resistors lower R1, the whole of R2, and Rs
rp1 b e2 {rpar1}
rp2 vref e3 {rpar2}
rps vref vss {rpars}

* Ammeters: the OTA tail, and Rs (at DC the resistor leaf's VSS pin carries only Rs)
vtail tail_bias tail 0
vrs rsb vss 0
.ends model_core

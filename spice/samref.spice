* SAMREF trimmed bandgap reference, top level
.subckt samref vdd vss en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out
xmirror vdd vg d1 d2 vref samref_mirror
xpnp a e2 e3 vss samref_pnp
xres d1 a d2 b e2 vref t4 t3 t2 t1 t0 e3 ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 out vss samref_res
xtrim vdd vss vref t4 t3 t2 t1 t0 d1 ta4 ta3 ta2 ta1 ta0 d2 tb4 tb3 tb2 tb1 tb0 trim4 trim3 trim2 trim1 trim0 samref_trim
xota t a b out vg da vss samref_ota
xbias vdd out t vss samref_bias
xstart vdd en out da vg vref vss samref_startup
xcmp vdd vss vref vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref_cmp
xwires a b out vref d1 d2 vss samref_wires
.ends samref

* SAMREF trimmed bandgap reference, top level
.subckt samref vdd vss vref trim4 trim3 trim2 trim1 trim0
xmirror vdd vg d1 d2 vref samref_mirror
xpnp a e2 e3 vss samref_pnp
xres d1 a d2 b e2 vref t4 t3 t2 t1 t0 e3 vss samref_res
xtrim vdd vref t4 t3 t2 t1 t0 trim4 trim3 trim2 trim1 trim0 samref_trim
xota t a b out vg vss samref_ota
xbias vdd out t vss samref_bias
xstart vdd out vss samref_startup
xwires vg a b out t vref e2 d1 d2 vss samref_wires
.ends samref

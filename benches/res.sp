SAMREF resistor leaf: R2 over R1 at mid code, with the other chains for the record
.include ../spice/samref_res.spice

* CODE 16
* MSB segment in, the lower segments and their copies shorted by ideal switches
vt43 t4 t3 0
vt32 t3 t2 0
vt21 t2 t1 0
vt10 t1 t0 0
vta43 ta4 ta3 0
vta32 ta3 ta2 0
vta21 ta2 ta1 0
vta10 ta1 ta0 0
vtb43 tb4 tb3 0
vtb32 tb3 tb2 0
vtb21 tb2 tb1 0
vtb10 tb1 tb0 0

* OPERATING POINT
* P2's current runs through Rd2 into node B and on through R1 to Q2, P1's through
* Rd1 to node A, and P3's into VBG, where Rs takes its share from R2.
ip1 0 d1 2u
ip2 0 d2 2u
ip3 0 vbg 2.12u
va a 0 0.66
ve2 e2 0 0.60
ve3 e3 0 0.65

xdut d1 a d2 b e2 vbg t4 t3 t2 t1 t0 e3 ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 0 0 samref_res

.control
set num_threads=1
op
let i_r1 = i(ve2)
let i_r2 = i(ve3)
if i_r1 < 1u or i_r2 < 1u
  echo res bench: a chain carries no current
  quit 1
end
let r1_kohm = (v(b) - v(e2)) / i_r1 / 1e3
let r2_kohm = (v(vbg) - v(e3)) / i_r2 / 1e3
let rs_mohm = v(vbg) / (2.12u - i_r2) / 1e6
let rd1_kohm = (v(d1) - v(a)) / 2u / 1e3
let rd2_kohm = (v(d2) - v(b)) / 2u / 1e3
let r2_over_r1 = r2_kohm / r1_kohm
print r1_kohm r2_kohm rs_mohm rd1_kohm rd2_kohm
print r2_over_r1
.endc
.end

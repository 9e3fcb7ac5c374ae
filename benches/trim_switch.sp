SAMREF trim switch on resistance against the LSB segment of R2
.include ../spice/samref_trim.spice

* LEVELS
* T1 and TA1 as the core holds them at mid code (op bench on the schematic), picked
* by the corner's supply: 1.62 V slow_cold, 1.8 V tt, 1.98 V fast_hot. Each LSB switch
* carries 1 mV, the others carry nothing.
.param vt={vdd < 1.7 ? 1.1545 : vdd < 1.9 ? 1.1464 : 1.1229}
.param vc={vdd < 1.7 ? 1.1416 : vdd < 1.9 ? 1.1314 : 1.1085}
vsup vdd 0 {vdd}
vbg vbg 0 {vt}
vt4 t4 0 {vt}
vt3 t3 0 {vt}
vt2 t2 0 {vt}
vt1 t1 0 {vt}
vt0 t0 0 {vt - 1m}
vd1 d1 0 {vc}
vta4 ta4 0 {vc}
vta3 ta3 0 {vc}
vta2 ta2 0 {vc}
vta1 ta1 0 {vc}
vta0 ta0 0 {vc - 1m}
vd2 d2 0 {vc}
vtb4 tb4 0 {vc}
vtb3 tb3 0 {vc}
vtb2 tb2 0 {vc}
vtb1 tb1 0 {vc}
vtb0 tb0 0 {vc - 1m}

* CODE
* Bit 0 closes the LSB switches; bits 4 to 1 open
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0

xdut vdd 0 vbg t4 t3 t2 t1 t0 d1 ta4 ta3 ta2 ta1 ta0 d2 tb4 tb3 tb2 tb1 tb0 trim4 trim3 trim2 trim1 trim0 samref_trim

* LSB SEGMENT
* One unit of the drawn string, at the switch's level
vseg seg1 0 {vt}
vseg0 seg0 0 {vt - 1m}
xseg seg1 seg0 0 sky130_fd_pr__res_high_po w=1.41 l=6.215

.control
set num_threads=1
op
let i_s0 = i(vt0)
let i_a0 = i(vta0)
let i_b0 = i(vtb0)
let i_seg = i(vseg0)
if i_s0 < 1n
  echo trim bench: the LSB switch does not conduct
  quit 1
end
let lsb_switch_ohm = 1m / i_s0
let lsb_segment_ohm = 1m / i_seg
let copy_a_switch_ohm = 1m / i_a0
let copy_b_switch_ohm = 1m / i_b0
let lsb_switch_pct = 100 * lsb_switch_ohm / lsb_segment_ohm
print lsb_switch_ohm lsb_segment_ohm copy_a_switch_ohm copy_b_switch_ohm
print lsb_switch_pct
.endc
.end

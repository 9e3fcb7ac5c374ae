SAMREF OTA input pair transconductance at 10 Hz
.include ../spice/samref_ota_pair.spice

vsup vdd 0 {vdd}
itail vdd t 0.5u

* INPUT BIAS
* Each gate sits at the VBE of a pnp carrying 2 uA, as in the core.
iqa vdd ea 2u
iqb vdd eb 2u
xqa 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb 0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40

* DIFFERENTIAL DRIVE
* The signal rides on each emitter and reaches the gate through 10 kOhm.
vsiga siga ea dc 0 ac 0.5
vsigb sigb eb dc 0 ac 0.5 180
rsiga siga ina 10k
rsigb sigb inb 10k

* DRAINS
vda da 0 0.3
vdb db 0 0.3

xdut t ina inb da db samref_ota_pair

.control
set num_threads=1
op
let tail_v = v(t)
let gate_v = v(ina)
let ida_ua = i(vda)*1e6
let idb_ua = i(vdb)*1e6
print tail_v gate_v ida_ua idb_ua
if ida_ua + idb_ua < 0.45
  echo pair bench: the tail current does not reach the drains
  quit 1
end
ac lin 1 10 10
* A rise on ina lowers i(da), so the ratio is negative: gm is its magnitude.
let gm_us = mag((i(vda) - i(vdb))/(v(ina) - v(inb)))*1e6
print gm_us
.endc
.end

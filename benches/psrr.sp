SAMREF supply rejection with a 2 pF load
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10

* TRIM PINS
.include trim_pins.spice
.include test_pins.spice

* ENABLE
xen vdd en samref_pin_driver level=1

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

.nodeset v(xdut.out)=0.55 v(xdut.vg)=0.7

.control
set num_threads=1
op
let vref_op_v = v(vref)
print vref_op_v
if vref_op_v < 1.0
  echo psrr bench: the core is not running at its operating point
  quit 1
end
ac dec 20 10 10meg
wrdata psrr.txt vdb(vref)
meas ac gain_1k find vdb(vref) at=1e3
meas ac gain_100k find vdb(vref) at=1e5
meas ac gain_1meg find vdb(vref) at=1e6
let psrr_1k_db = -gain_1k
let psrr_100k_db = -gain_100k
let psrr_1meg_db = -gain_1meg
print psrr_1k_db psrr_100k_db psrr_1meg_db
.endc
.end

SAMREF recovery from supply dips after start-up
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
* 10 us ramp, then a dip to half the supply at 100 us and one to 0 V at 180 us,
* with 1 us edges. Each dip is held 10 us, several times the settling of VG and
* VREF, so that the core collapses while Cc still holds OUT.
.param edge=1u hold=10u half={vdd/2}
vsup sup 0 pwl(0 0 10u {vdd}
+ 100u {vdd} {100u+edge} {half} {100u+edge+hold} {half} {100u+2*edge+hold} {vdd}
+ 180u {vdd} {180u+edge} 0 {180u+edge+hold} 0 {180u+2*edge+hold} {vdd})
rsup sup vdd 10

* TRIM PINS
* Driven from VDD, so that they fall with it
.include trim_pins.spice

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 samref
cload vref 0 2p

.control
set num_threads=1
save v(vref) v(vdd)
tran 20n 260u uic
wrdata supply.txt v(vdd) v(vref)
.endc
.end

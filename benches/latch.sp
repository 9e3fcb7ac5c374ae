SAMREF recovery from the high-current state
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

vsup sup 0 {vdd}
rsup sup vdd 10

* TRIM PINS
.include trim_pins.spice
.include test_pins.spice

* ENABLE
xen vdd en samref_pin_driver level=1

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

* START IN THE LATCHED STATE
* OUT and the load diode high, VG near ground, VREF at the supply: the second
* solution that a tail without a current limit holds.
.ic v(xdut.out)=1.5 v(xdut.da)=1.55 v(xdut.t)=1.7 v(xdut.vg)=0.08 v(vref)=1.6 v(xdut.a)=0.75 v(xdut.b)=0.82

.control
set num_threads=1
save v(vref) i(vsup)
tran 20n 100u uic
meas tran vref_v avg v(vref) from=90u to=100u
meas tran isup avg i(vsup) from=90u to=100u
let idd_ua = -isup*1e6
print vref_v idd_ua
.endc
.end

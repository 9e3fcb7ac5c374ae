SAMREF start-up after a supply ramp
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
* 10 us ramp unless the run sets another; the run lasts 140 us past its end
.param ramp=10u
.csparam stop={ramp+140u}
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd 10

* TRIM PINS
.include trim_pins.spice
.include test_pins.spice

* ENABLE
xen vdd en samref_pin_driver level=1

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

.control
set num_threads=1
save v(vref)
tran 20n $&stop uic
wrdata startup.txt v(vref)
.endc
.end

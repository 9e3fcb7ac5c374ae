SAMREF response to a supply step within the supply range
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
* 10 us ramp, then at 100 us a 1 us step to 1.62 V, the bottom of the range;
* from 1.98 V this is the largest step that the range allows
.param low=1.62
vsup sup 0 pwl(0 0 10u {vdd} 100u {vdd} 101u {low})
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
save v(vref) v(vdd) v(xdut.xstart.y)
tran 20n 200u uic
wrdata supply_step.txt v(vdd) v(vref)
* The supply-drop reset's node on a step within the range; printed, no row judges it
meas tran reset_max_v max v(xdut.xstart.y) from=100u to=200u
print reset_max_v
.endc
.end

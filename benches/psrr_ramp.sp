SAMREF supply rejection at 1 kHz in the state that a supply ramp leaves, 2 pF load
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
* 10 us ramp from 0 V with no initial condition, then 2 mV at 1 kHz from 1 ms
vsup sup ripple pwl(0 0 10u {vdd})
vripple ripple 0 dc 0 sin(0 2m 1k 1m)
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
save v(vdd) v(vref)
tran 1u 4m uic
linearize v(vdd) v(vref)
wrdata psrr_ramp.txt v(vdd) v(vref)
.endc
.end

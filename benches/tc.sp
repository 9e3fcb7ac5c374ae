SAMREF VREF from -40 to 125 C at mid code
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

vsup vdd 0 {vdd}

* TRIM PINS
.include trim_pins.spice
.include test_pins.spice

* ENABLE
xen vdd en samref_pin_driver level=1

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

* The default reltol of 1e-3 lets VREF wander by up to 0.4 mV between points of
* the sweep, which the box method reads as TC: the solver is held tighter.
.options reltol=1e-6

* The core has a second, zero-current solution; start the sweep in the running one.
.nodeset v(xdut.out)=0.55 v(xdut.vg)=0.7

.control
set num_threads=1
dc temp -40 125 5
wrdata tc.txt v(vref)
.endc
.end

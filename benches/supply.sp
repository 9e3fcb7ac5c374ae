SAMREF recovery from supply dips of every depth
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
* 10 us ramp, then dips from the corner's supply to 1.9 V, 1.8 V and so on
* down to 0 V, each held for hold with edges of edge, 60 us apart
.param hold=10u edge=1u gap=60u
.include supply_dips.spice
rsup sup vdd 10

* TRIM PINS
* Driven from VDD, so that they fall with it
.include trim_pins.spice
.include test_pins.spice

* ENABLE
xen vdd en samref_pin_driver level=1

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

.control
set num_threads=1
save v(vref) v(vdd)
* Longest step 50 ns; without one, ngspice holds every step to the 20 ns print
* step. Over the twelve runs at the three corners, the return times came within
* 0.04 us and the peaks within 0.4 mV of runs held to 20 ns steps; 100 ns moved
* a return by up to 0.2 us.
tran 20n $&stop 0 50n uic
wrdata supply.txt v(vdd) v(vref)
.endc
.end

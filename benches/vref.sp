SAMREF operating point from a supply ramp at mid code
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
* 10 us ramp through the supply's own resistance
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

* TRIM PINS
.include trim_pins.spice
.include test_pins.spice

* ENABLE
xen vdd en samref_pin_driver level=1

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

* START-UP REPLICA
* A second start-up leaf with its core nodes following the core's, so that its
* idle current can be read from its own supply and node sources; the drawn leaf's
* devices are renumbered by extraction and can't be probed by name.
vrep vdd rep_vdd 0
xrep rep_vdd en rep_out rep_da rep_vg rep_vref 0 samref_startup
eout rep_out 0 xdut.out 0 1
eda rep_da 0 xdut.da 0 1
evg rep_vg 0 xdut.vg 0 1
evref rep_vref 0 vref 0 1

.control
set num_threads=1
save v(vref) i(vsup) i(vrep) i(eout) i(eda) i(evg) i(evref)
* The figures are means over the last 20 us, long after the core has settled,
* so a longest step of 500 ns serves; without one, ngspice holds every step to
* the 20 ns print step
tran 20n 200u 0 500n
meas tran vref_v avg v(vref) from=180u to=200u
meas tran isup avg i(vsup) from=180u to=200u
meas tran i_vdd avg i(vrep) from=180u to=200u
meas tran i_out avg i(eout) from=180u to=200u
meas tran i_da avg i(eda) from=180u to=200u
meas tran i_vg avg i(evg) from=180u to=200u
meas tran i_vref avg i(evref) from=180u to=200u
let idd_ua = (-isup - i_vdd)*1e6
let startup_ua = (abs(i_vdd) + abs(i_out) + abs(i_da) + abs(i_vg) + abs(i_vref))*1e6
print vref_v idd_ua startup_ua
.endc
.end

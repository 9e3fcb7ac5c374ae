SAMREF start-up's supply-drop reset, set by a dip to 0 V and cleared on the supply's return
.include ../spice/samref_startup.spice

* CORE NODES
.include startup_core.spice

* SUPPLY
* 10 us ramp, then a dip to 0 V from 100 us, held 20 us with 1 us edges; the
* supply is back at 122 us
vsup vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 101u 0 121u 0 122u {vdd})

* EN tied to the supply
xdut vdd vdd out da vg vref 0 samref_startup

.control
set num_threads=1
save v(vdd) v(xdut.y)
tran 20n 200u
meas tran y_dip_v max v(xdut.y) from=101u to=122u
meas tran y_late_v max v(xdut.y) from=142u to=200u
meas tran y_before_v max v(xdut.y) from=20u to=100u
print y_before_v y_dip_v y_late_v
.endc
.end

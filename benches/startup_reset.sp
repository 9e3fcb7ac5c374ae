SAMREF start-up's supply-drop reset, set by a dip to 0 V and cleared on the supply's return
.include ../spice/samref_startup.spice

* CORE LEVELS
* OUT, DA, VG and VREF as the core holds them at mid code (op bench on the schematic),
* picked by the corner's supply: 1.62 V slow_cold, 1.8 V tt, 1.98 V fast_hot
.param out_v={vdd < 1.7 ? 0.6092 : vdd < 1.9 ? 0.5566 : 0.4954}
.param da_v={vdd < 1.7 ? 0.5898 : vdd < 1.9 ? 0.5439 : 0.4922}
.param vg_v={vdd < 1.7 ? 0.3757 : vdd < 1.9 ? 0.6356 : 0.9266}
.param vref_v={vdd < 1.7 ? 1.1957 : vdd < 1.9 ? 1.2007 : 1.1964}

* SUPPLY
* 10 us ramp, then a dip to 0 V from 100 us, held 20 us with 1 us edges; the
* supply is back at 122 us
vsup vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 101u 0 121u 0 122u {vdd})
vout out 0 {out_v}
vda da 0 {da_v}
vvg vg 0 {vg_v}
vvref vref 0 {vref_v}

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

SAMREF start-up idle current with the core held at its operating point
.include ../spice/samref_startup.spice

* CORE LEVELS
* OUT, DA, VG and VREF as the core holds them at mid code (op bench on the schematic),
* picked by the corner's supply: 1.62 V slow_cold, 1.8 V tt, 1.98 V fast_hot
.param out_v={vdd < 1.7 ? 0.6092 : vdd < 1.9 ? 0.5566 : 0.4954}
.param da_v={vdd < 1.7 ? 0.5898 : vdd < 1.9 ? 0.5439 : 0.4922}
.param vg_v={vdd < 1.7 ? 0.3757 : vdd < 1.9 ? 0.6356 : 0.9266}
.param vref_v={vdd < 1.7 ? 1.1957 : vdd < 1.9 ? 1.2007 : 1.1964}

* SUPPLY
* 10 us ramp, as in the core's benches, so that X and Y start as they do at power-up
vsup vdd 0 pwl(0 0 10u {vdd})
vout out 0 {out_v}
vda da 0 {da_v}
vvg vg 0 {vg_v}
vvref vref 0 {vref_v}

* EN tied to the supply
xdut vdd vdd out da vg vref 0 samref_startup

.control
set num_threads=1
save i(vsup) i(vout) v(vdd)
tran 20n 200u
meas tran isup avg i(vsup) from=180u to=200u
meas tran iout avg i(vout) from=180u to=200u
meas tran isup_early avg i(vsup) from=160u to=180u
let idle_ua = -isup*1e6
let idle_early_ua = -isup_early*1e6
* Positive where the block drives current into OUT, which the injector does
let inject_na = iout*1e9
print idle_ua idle_early_ua inject_na
.endc
.end

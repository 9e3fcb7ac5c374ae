SAMREF start-up idle current with the core held at its operating point
.include ../spice/samref_startup.spice

* CORE NODES
.include startup_core.spice

* SUPPLY
* 10 us ramp, as in the core's benches, so that X and Y start as they do at power-up
vsup vdd 0 pwl(0 0 10u {vdd})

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

SAMREF start-up's release and hold: OUT lowered from its level until the injector turns on
.include ../spice/samref_startup.spice

* CORE LEVELS
.include startup_levels.spice

* SUPPLY
* 10 us ramp, as in the core's benches, so that X and Y start as they do at power-up
vsup vdd 0 pwl(0 0 10u {vdd})

* OUT
* Held at its level until 50 us, then lowered to 0.1 V at 1.0 to 1.3 mV/us,
* slowly enough that the sense node follows it
vout out 0 pwl(0 {out_v} 50u {out_v} 450u 0.1)
vda da 0 {da_v}
vvg vg 0 {vg_v}
vvref vref 0 {vref_v}

* Two leaves on the same OUT, each through its own source: REL with VREF at VSS,
* as during the start, where the sense copy alone holds the sense node; HOLD with
* VREF at its level, as in service, where the hold copy joins it. EN tied to the supply.
vrel out out_rel 0
xrel vdd vdd out_rel da vg 0 0 samref_startup
vhold out out_hold 0
xhold vdd vdd out_hold da vg vref 0 samref_startup

* N0'S CURRENT
* A replica of N0 on the same OUT reads the ratio of N0's current at OUT's level
* to its current where the injector turns on, which is the sense copy's
vn0 vg n0d 0
xn0 n0d out 0 0 sky130_fd_pr__nfet_01v8 w=26.4 l=4 nf=1 ad=7.656 as=7.656 pd=53.38 ps=53.38

.control
set num_threads=1
save v(out) i(vrel) i(vhold) i(vn0)
tran 50n 450u
wrdata release.txt v(out) i(vrel) i(vhold) i(vn0)
.endc
.end

SAMREF start-up after a supply ramp
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
* 10 us ramp unless the run sets another; the run lasts 140 us past its end
.param ramp=10u
.csparam stop={ramp+140u}
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd 10

* TRIM PINS
vhi hi 0 pwl(0 0 {ramp} {vdd})
rt4 hi trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 samref
cload vref 0 2p

.control
set num_threads=1
save v(vref)
tran 20n $&stop uic
wrdata startup.txt v(vref)
.endc
.end

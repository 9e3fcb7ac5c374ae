SAMREF power-down and enable
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

* TRIM PINS
.include trim_pins.spice
.include test_pins.spice

* ENABLE
* Up with the supply, low from 100 us to 200 us, 10 ns edges through 1 kOhm
ven en_drive 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0 200u 0 200.01u {vdd})
ren en_drive en 1k

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

.control
set num_threads=1
save v(vref) i(vsup)
tran 20n 340u uic
meas tran isup_off avg i(vsup) from=160u to=200u
meas tran off_vref_max max v(vref) from=120u to=200u
let off_na = -isup_off*1e9
let off_vref_mv = off_vref_max*1e3
print off_na off_vref_mv
wrdata enable.txt v(vref)
.endc
.end

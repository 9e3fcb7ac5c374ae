SAMREF start-up after a 10 us supply ramp
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
vhi hi 0 pwl(0 0 10u {vdd})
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
tran 20n 150u uic
wrdata startup.txt v(vref)
.endc
.end

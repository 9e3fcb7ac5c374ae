SAMREF operating point from a supply ramp at mid code
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
* 10 us ramp through the supply's own resistance
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

* TRIM PINS
.include trim_pins.spice

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 samref
cload vref 0 2p

.control
set num_threads=1
save v(vref) i(vsup) @m.xdut.xstart.xpu1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xni.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xstart.xcm.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xcp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstart.xcf.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xhd.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xstart.xdis.msky130_fd_pr__nfet_01v8[id]
tran 20n 200u
meas tran vref_v avg v(vref) from=180u to=200u
meas tran isup avg i(vsup) from=180u to=200u
meas tran ipull avg @m.xdut.xstart.xpu1.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran iinject avg @m.xdut.xstart.xni.msky130_fd_pr__nfet_01v8_lvt[id] from=180u to=200u
meas tran icompare avg @m.xdut.xstart.xcm.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran icompare_out avg @m.xdut.xstart.xcp.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran iload_clamp avg @m.xdut.xstart.xcf.msky130_fd_pr__nfet_01v8[id] from=180u to=200u
meas tran ihold avg @m.xdut.xstart.xhd.msky130_fd_pr__pfet_01v8_lvt[id] from=180u to=200u
meas tran ireset avg @m.xdut.xstart.xdis.msky130_fd_pr__nfet_01v8[id] from=180u to=200u
let idd_ua = -isup*1e6
let startup_ua = (abs(ipull) + abs(iinject) + abs(icompare) + abs(icompare_out) + abs(iload_clamp) + abs(ihold) + abs(ireset))*1e6
print vref_v idd_ua startup_ua
.endc
.end

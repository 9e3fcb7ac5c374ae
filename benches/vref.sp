SAMREF operating point from a supply ramp at mid code
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

* SUPPLY
* 10 us ramp through the supply's own resistance
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

* TRIM PINS
.include trim_pins.spice

* ENABLE
xen vdd en samref_pin_driver level=1

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 samref
cload vref 0 2p

.control
set num_threads=1
save v(vref) i(vsup)
+ @m.xdut.xstart.xpu1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xni.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xstart.xcm.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstart.xcp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xcf.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xhd.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xstart.xyi.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstart.xrt.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xinp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xsg.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstart.xdis.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xso.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xsr.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xstart.xdc.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 200u
meas tran vref_v avg v(vref) from=180u to=200u
meas tran isup avg i(vsup) from=180u to=200u
meas tran i_pu1 avg @m.xdut.xstart.xpu1.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran i_ni avg @m.xdut.xstart.xni.msky130_fd_pr__nfet_01v8_lvt[id] from=180u to=200u
meas tran i_cm avg @m.xdut.xstart.xcm.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran i_cp avg @m.xdut.xstart.xcp.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran i_cf avg @m.xdut.xstart.xcf.msky130_fd_pr__nfet_01v8[id] from=180u to=200u
meas tran i_hd avg @m.xdut.xstart.xhd.msky130_fd_pr__pfet_01v8_lvt[id] from=180u to=200u
meas tran i_yi avg @m.xdut.xstart.xyi.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran i_rt avg @m.xdut.xstart.xrt.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran i_inp avg @m.xdut.xstart.xinp.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran i_sg avg @m.xdut.xstart.xsg.msky130_fd_pr__pfet_01v8[id] from=180u to=200u
meas tran i_dis avg @m.xdut.xstart.xdis.msky130_fd_pr__nfet_01v8[id] from=180u to=200u
meas tran i_so avg @m.xdut.xstart.xso.msky130_fd_pr__nfet_01v8[id] from=180u to=200u
meas tran i_sr avg @m.xdut.xstart.xsr.msky130_fd_pr__nfet_01v8[id] from=180u to=200u
meas tran i_dc avg @m.xdut.xstart.xdc.msky130_fd_pr__nfet_01v8_lvt[id] from=180u to=200u
let idd_ua = -isup*1e6
let startup_ua = (abs(i_pu1) + abs(i_ni) + abs(i_cm) + abs(i_cp) + abs(i_cf) + abs(i_hd) + abs(i_yi) + abs(i_rt) + abs(i_inp) + abs(i_sg) + abs(i_dis) + abs(i_so) + abs(i_sr) + abs(i_dc))*1e6
print vref_v idd_ua startup_ua
.endc
.end

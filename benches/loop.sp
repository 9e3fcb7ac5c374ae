SAMREF core loop gain, probe in the VG line
.include ../spice/samref_ota.spice
.include samref_loop.spice

.param inject=0
vsup vdd 0 {vdd}
.include trim_pins.spice
.include test_pins.spice

* ENABLE
xen vdd en samref_pin_driver level=1

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out vg_cut vg samref_loop
cload vref 0 2p

* Probe: N0's drain is the return side, the mirror gate line the forward side.
* The source carries no DC, so the operating point is that of the closed loop.
vprobe vg_cut vg dc 0 ac {1-inject}
iprobe 0 vg dc 0 ac {inject}

.nodeset v(xdut.out)=0.55 v(vg)=0.7

.control
set num_threads=1
op
let vref_op_v = v(vref)
print vref_op_v
if vref_op_v < 1.0
  echo loop bench: the core is not running at its operating point
  quit 1
end
alterparam inject=0
reset
ac dec 20 0.01 100meg
let v_return = v(vg_cut)
let v_forward = v(vg)
alterparam inject=1
reset
ac dec 20 0.01 100meg
let i_through = i(vprobe)
wrdata loop.txt ac1.v_return ac1.v_forward i_through
.endc
.end

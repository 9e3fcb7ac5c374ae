SAMREF core mirror output spread at 2 uA with the drains at 1.2 V
.include ../spice/samref_mirror.spice

vsup vdd 0 dc {vdd}
iref vg 0 dc 2u
vd1 d1 0 dc 1.2
vd2 d2 0 dc 1.2
vd3 d3 0 dc 1.2

xdut vdd vg d1 d2 d3 samref_mirror

.control
set num_threads=1
op
let i1 = i(vd1)
let i2 = i(vd2)
let i3 = i(vd3)
let mean = (i1 + i2 + i3) / 3
if mean < 1u
  echo mirror bench: the outputs carry no current
  quit 1
end

* max and min of three without branches
let high = (i1 + i2 + abs(i1 - i2)) / 2
let high = (high + i3 + abs(high - i3)) / 2
let low = (i1 + i2 - abs(i1 - i2)) / 2
let low = (low + i3 - abs(low - i3)) / 2
let i_d1_ua = i1 * 1e6
let i_d2_ua = i2 * 1e6
let i_d3_ua = i3 * 1e6
let vg_v = v(vg)
let spread_pct = 100 * (high - low) / mean
print i_d1_ua i_d2_ua i_d3_ua vg_v
print spread_pct
.endc
.end

* Core nodes round the start-up leaf, held at their levels at mid code
.include startup_levels.spice
vout out 0 {out_v}
vda da 0 {da_v}
vvg vg 0 {vg_v}
vvref vref 0 {vref_v}

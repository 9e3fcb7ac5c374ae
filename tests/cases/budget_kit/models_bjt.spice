* IS mismatch line of the W3p40L3p40 card, typed in from the SKY130 combined models
.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param  mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40

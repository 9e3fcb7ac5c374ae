* Bandgap pnp array: Q1, eight Q2 units, Q3 and dummies in the outer ring
.subckt samref_pnp e1 e2 e3 vss

* Q1 sits in the centre of the 5 by 5 grid
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, eight separate units around Q1 so that each draws its own IS mismatch
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3, same card as Q1 so that the TC null holds
xq3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* DUMMY RING
* Fifteen units in the outer ring beside Q3, with emitter, base and collector on VSS.
xd01 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd02 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd03 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd04 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd05 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd06 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd07 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd08 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd09 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends samref_pnp

* One mismatch sample of each block, biased at the core's operating point
* The error model instances each of these many times in one deck, so that every
* copy draws its own mismatch. Held pins go through a 0 V ammeter each to one
* source that the deck shares among the copies, and currents are set in uA by
* the voltage on a set pin, so that the model moves every copy to the core's
* levels at another temperature by altering a few sources.

* OTA pair: tail from a current source, gates on shared sources, drains held
.subckt model_pair_sample vdd ga gb da db tailset
gtail vdd t tailset 0 1u
xdut t ga gb da db samref_ota_pair
.ends model_pair_sample

* OTA load: half the tail into the diode side, the output side held at OUT
.subckt model_load_sample vdd vg da out tailset
gda vdd da tailset 0 0.5u
xdut da out vg 0 samref_ota_load
.ends model_load_sample

* Mirror: the branch current into P0, the three drains held
.subckt model_mirror_sample vdd d1 d2 d3 branchset
gref vg 0 branchset 0 1u
xdut vdd vg d1 d2 d3 samref_mirror
.ends model_mirror_sample

* pnp array: the branch current into each emitter
.subckt model_pnp_sample e1 e2 e3 branchset
ge1 0 e1 branchset 0 1u
ge2 0 e2 branchset 0 1u
ge3 0 e3 branchset 0 1u
xdut e1 e2 e3 0 samref_pnp
.ends model_pnp_sample

* Resistors: R2 with every trim segment in (no switches), R1 and Rs.
* Rd1 is shorted end to end and Rd2 tied to B, so each held pin carries one resistor.
.subckt model_res_sample vbg e3 b e2 hold
xdut hold hold b b e2 vbg t4 t3 t2 t1 t0 e3 ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 0 0 samref_res
.ends model_res_sample

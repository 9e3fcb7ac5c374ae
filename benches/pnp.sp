SAMREF pnp array: delta VBE of Q1 against the eight Q2 units
.include ../spice/samref_pnp.spice

* EMITTER CURRENTS
ie1 0 e1 2u
ie2 0 e2 2u
ie3 0 e3 2u

xdut e1 e2 e3 0 samref_pnp

* THERMAL VOLTAGE
bvt vt 0 v=8.617333e-5*(temper+273.15)

.control
set num_threads=1
op
let dvbe_ratio = (v(e1) - v(e2))/(v(vt)*ln(8))
print dvbe_ratio
.endc
.end

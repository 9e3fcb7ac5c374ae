SAMREF trim comparator: input-referred noise of one decision, an estimate from .noise
.include ../spice/samref_cmp.spice

* COMPARE CONFIGURATION
* ON high, AZ, REF and LATCH low: the plates on VREF and VTRIM, the preamp gates
* floating. Noiseless 10 GOhm resistors from each gate to its drain stand in for
* the auto-zero's DC level; their corner, near 50 Hz, lies far below the band.
rhold1p xdut.g1p xdut.o1p 10g noisy=0
rhold1n xdut.g1n xdut.o1n 10g noisy=0
rhold2p xdut.g2p xdut.o2p 10g noisy=0
rhold2n xdut.g2n xdut.o2n 10g noisy=0
vsup vdd 0 {vdd}
von on 0 {vdd}
vaz az 0 0
vrefsel ref 0 0
vlatch latch 0 0
vvref vref 0 dc 1.20155 ac 1
vvtrim vtrim 0 1.20155
xdut vdd 0 vref vtrim on az ref latch out samref_cmp

* INPUT CAPACITOR UNIT
* One 8 um unit of the input capacitor, for its value at the corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Noise below the auto-zero's high-pass corner, 1/(2 pi T) with T = 2.25 us from
* the release of the first preamp to the latch at 4 MHz, is taken out by the
* auto-zero. The noise that the auto-zero samples is taken as kT/C of the input
* capacitors with the gate capacitance behind them.
.param f_corner={1/(2*3.14159265*2.25u)}
.csparam f_corner={f_corner}

* THERMOMETER
btemp celsius 0 v=temper

.control
set num_threads=1
op
let kelvin = v(celsius) + 273.15
ac lin 1 100k 100k
let gain = abs(v(xdut.o2p) - v(xdut.o2n))
let gate_gain = abs(v(xdut.g1p) - v(xdut.g1n))
let c_unit = abs(i(vunit))/(2*3.14159265*100k)
let gain_db = 20*log10(gain)
let attenuation = gate_gain
print gain_db attenuation
noise v(xdut.o2p, xdut.o2n) vvref dec 20 $&f_corner 1g
setplot noise2
let preamp_uv = 1e6*onoise_total/ac1.gain
* Gate node of one side: C_in/k; the two sides add, referred back through k
let c_in = 2*ac1.c_unit
let ktc_uv = 1e6*sqrt(2*1.380649e-23*op1.kelvin/(ac1.attenuation*c_in))
let noise_uv = sqrt(preamp_uv^2 + ktc_uv^2)
let c_in_ff = 1e15*c_in
print c_in_ff preamp_uv ktc_uv noise_uv
.endc
.end

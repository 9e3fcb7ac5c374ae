SAMREF VREF at every trim code, 27 C
.include ../spice/samref_ota.spice
.include ../spice/samref.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

* CODE COUNTER
* Code 0 until 80 us, then code k from 60 + 20 k us; pin drivers of 1 kOhm and 50 ns edges.
* 20 us a code, because VREF is still 0.04 to 0.12 mV off 10 us after a change
vb0 b0 0 pulse(0 {vdd} 80u 50n 50n 19.95u 40u)
vb1 b1 0 pulse(0 {vdd} 100u 50n 50n 39.95u 80u)
vb2 b2 0 pulse(0 {vdd} 140u 50n 50n 79.95u 160u)
vb3 b3 0 pulse(0 {vdd} 220u 50n 50n 159.95u 320u)
vb4 b4 0 pulse(0 {vdd} 380u 50n 50n 319.95u 640u)
rt0 b0 trim0 1k
rt1 b1 trim1 1k
rt2 b2 trim2 1k
rt3 b3 trim3 1k
rt4 b4 trim4 1k

* ENABLE
ren vdd en 1k

.include pin_driver.spice
.include test_pins.spice

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

.control
set num_threads=1
save v(vref)
* Each level is read 1 us before its code ends, where VREF has settled, so a
* longest step of 200 ns serves; without one, ngspice holds every step to the
* 20 ns print step
tran 20n 700u 0 200n
wrdata trim.txt v(vref)
.endc
.end

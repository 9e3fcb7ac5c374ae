SAMREF self-trim from the supply ramp to DONE, the sequencer's RTL in Icarus
.include ../spice/samref_ota.spice
.include ../spice/samref.spice
.include pin_driver.spice

* SUPPLY
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
xen vdd en samref_pin_driver level=1

* THRESHOLD
* The test equipment's VTRIM, half a mean step above 1.200 V, through 1 kOhm
vtrim_drive vtrim_drive 0 1.20155
rvtrim vtrim_drive vtrim 1k

* TEST RESET
* Released 10 us after the ramp; the sequencer then waits 64 us for VREF
vrst rst_drive 0 pwl(0 0 20u 0 20.01u {vdd})
rrst rst_drive rst_n 1k
crst rst_n 0 2f

* SEQUENCER
* The RTL runs in Icarus through d_cosim, its inputs through an ADC bridge at
* mid supply, and its outputs through a DAC bridge with 2 ns edges and 1 kOhm
* of drive, as a standard cell's output would drive the pins.
aadc [rst_n cmp_out] [d_rst_n d_cmp] samref_adc
.model samref_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
aseq [d_rst_n d_cmp] [d_done d_latch d_ref d_az d_on d_t4 d_t3 d_t2 d_t1 d_t0] samref_seq
* d_cosim cannot take back a time step. Its outputs leave 200 ns after the
* RTL's clock edge, more than the longest time step (100 ns), so that no step
* is ever cut back behind the RTL's time; every phase moves by the same 200 ns.
.model samref_seq d_cosim simulation="ivlng" sim_args=["samref_seq_cosim"] delay=200n
adac [d_done d_latch d_ref d_az d_on d_t4 d_t3 d_t2 d_t1 d_t0]
+ [done s_latch s_ref s_az s_on s_t4 s_t3 s_t2 s_t1 s_t0] samref_dac
.model samref_dac dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rdone done 0 1meg
rlatch s_latch cmp_latch 1k
rref s_ref cmp_ref 1k
raz s_az cmp_az 1k
ron s_on cmp_on 1k
rt4 s_t4 trim4 1k
rt3 s_t3 trim3 1k
rt2 s_t2 trim2 1k
rt1 s_t1 trim1 1k
rt0 s_t0 trim0 1k
ccmp_out cmp_out 0 2f

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

* The comparator's latch decides within a nanosecond of its edge, which the
* default trtol steps across
.option trtol=1

.control
set num_threads=1
* The RTL is compiled into the run folder, where d_cosim looks for it
shell iverilog -g2012 -o samref_seq_cosim $ROOT/rtl/samref_sync.sv $ROOT/rtl/samref_seq.sv $ROOT/benches/samref_seq_cosim.sv
save v(vref) v(done) v(cmp_latch) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 100n 2780u
wrdata selftrim.txt v(vref) v(done) v(cmp_latch) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end

* VTRIM and the comparator's pins as the sequencer leaves them after the trim:
* bias off, auto-zero switches closed, plates on VTRIM, latch idle. VTRIM is
* tied to VSS outside test; CMP_OUT drives a synchroniser's flop.
xvtrim vdd vtrim samref_pin_driver level=0
xcmp_on vdd cmp_on samref_pin_driver level=0
xcmp_az vdd cmp_az samref_pin_driver level=1
xcmp_ref vdd cmp_ref samref_pin_driver level=1
xcmp_latch vdd cmp_latch samref_pin_driver level=0
ccmp_out cmp_out 0 2f

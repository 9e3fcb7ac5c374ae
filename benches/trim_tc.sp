SAMREF trim by the sequencer's rule at 27 C, then VREF from -40 to 125 C at the code found
.include ../spice/samref_ota.spice
.include ../spice/samref.spice
.include pin_driver.spice
.include test_pins.spice

.param vtrim=1.20155

vsup vdd 0 {vdd}

* TRIM PINS
* A source a bit behind the 1 kOhm pin resistance, set by alter during the search
vb4 b4 0 dc 0
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0
rt4 b4 trim4 1k
rt3 b3 trim3 1k
rt2 b2 trim2 1k
rt1 b1 trim1 1k
rt0 b0 trim0 1k

* ENABLE
xen vdd en samref_pin_driver level=1

xdut vdd 0 en vref trim4 trim3 trim2 trim1 trim0 vtrim cmp_on cmp_az cmp_ref cmp_latch cmp_out samref
cload vref 0 2p

* THRESHOLD
vthr thr 0 {vtrim}

* Tight solver, as in the tc bench: the box method reads the sweep's wander as TC
.options reltol=1e-6

* The core has a second, zero-current solution; start each operating point in the running one
.nodeset v(xdut.out)=0.55 v(xdut.vg)=0.7

.control
set num_threads=1
op
set supply = "$&v(vdd)"
set threshold = "$&v(thr)"

* SEARCH
* From the MSB: set the bit, and clear it again when VREF is above the threshold.
* The decision is ideal, VREF against the threshold with no comparator.
set code = 0
foreach bit 4 3 2 1 0
  alter vb$bit dc = $supply
  op
  if v(vref) > $threshold
    alter vb$bit dc = 0
  else
    let next = $code + 2^$bit
    set code = "$&next"
  end
end

* TRIMMED AT 27 C
op
let code = $code
let vref_trim_v = v(vref)
let error_pct = (v(vref) - 1.2) / 1.2 * 100
print code vref_trim_v error_pct

* SWEEP AT THE CODE FOUND
dc temp -40 125 5
wrdata tc.txt v(vref)
let last = length(v(vref)) - 1
let vref_m40_v = v(vref)[0]
let vref_125_v = v(vref)[last]
print vref_m40_v vref_125_v
.endc
.end

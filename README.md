# SAMREF

SAMREF is a trimmed 1.2 V bandgap voltage reference for the ADC and brown-out
comparators of a SKY130 microcontroller. It runs from 1.62 to 1.98 V over -40 to
125 C, draws about 9.4 uA at 1.8 V and 27 C, and is trimmed once at 27 C through
five pins, TRIM[4:0] (10000 is mid code), whose code a trim-search sequencer
in SystemVerilog finds with a binary search on a comparator. EN, active high,
powers it down: with EN low it draws under a nanoampere at tt and holds VREF at
VSS. It is designed at transistor level on the sky130A kit in hand-written
SPICE. The three matched blocks, the pnp array,
the OTA input pair and the PMOS mirror, are drawn by one gdstk script and
simulated extracted in every whole-circuit bench; the other blocks are
simulated from the schematic.

## Block diagram

```
                           VDD
   ┌───────────┬───────────┼───────────┬───────────────┐
  P0 (diode)   P1          P2          P3             Pb (diode) ── P4 (OTA tail)
   │ VG ───────┴───────────┴───────────┘              │
  N0           Rd1+copy    Rd2+copy    VBG = VREF ── Rs (shunt) ── VSS
   │            │ A         │ B         │             Nb ── Rb
  VSS          Q1          R1          R2 + trim       │
                            │           │             VSS
                           Q2 (x8)     Q3

  OTA (samref_ota): lvt pair on A and B, each in its own n-well on the tail;
  NMOS mirror load. OUT drives N0 and Nb; Cc from OUT to VSS.
  Start-up (samref_startup): sources current into OUT until an NMOS copy of
  N0 conducts; a load clamp holds N0 to twice the load's current density, a
  collapse clamp holds OUT within a threshold of VG, a supply-drop reset holds
  the core off until the supply is back, and EN low turns every branch off.
```

VREF is the bandgap node VBG itself. The shunt Rs, about 39 times R2, loads VBG
so that the lowest-TC voltage of the pnp cards (near 1.235 V unloaded) comes
out at 1.200 V. The trim switches short five binary segments of R2 next to
VBG; a bit at 0 closes its switch. Rd1 and Rd2 each hold a copy of the five
segments, switched by the same bits, so that the VSD of P1 and P2 follows that
of P3 at every code and the supply rejection holds over the trim range. P0 to
P3 are each four parallel pfet_01v8 units of 9.5/12 um, placed as one
common-centroid array with a dummy at each end of its two rows.

| block | file | what it holds | drawn |
|---|---|---|---|
| samref_pnp | spice/samref_pnp.spice | Q1, eight Q2 units, Q3, dummies; pnp_05v5_W3p40L3p40 | yes |
| samref_mirror | spice/samref_mirror.spice | P0 to P3, four 9.5/12 units each, four dummies | yes |
| samref_ota_pair | spice/samref_ota_pair.spice | lvt input pair, two halves a device | yes |
| samref_ota_load | spice/samref_ota_load.spice | NMOS mirror load, N0, Cc | |
| samref_bias | spice/samref_bias.spice | Nb, Rb, Pb, P4 | |
| samref_res | spice/samref_res.spice | R1, R2, trim segments, Rd1, Rd2 with their segment copies, Rs (typed out by spice/samref_res.py) | |
| samref_trim | spice/samref_trim.spice | five trim switches; three instances (R2, Rd1, Rd2) | |
| samref_startup | spice/samref_startup.spice | start-up, clamps, supply-drop reset, power-down | |
| samref_wires | spice/samref_wires.spice | estimated wire loads of the blocks not drawn | |
| samref_ota, samref | spice/samref_ota.spice, spice/samref.spice | parents, instances only | |

## Layout

`make layout` runs layout/samref_layout.py, which draws the three blocks into
build/layout/ with gdstk: the pnp grid at a pitch of 6.44 um with shared
collector rings, Q1 in the centre, the eight Q2 units around it and Q3 and the
dummies in the ring, from the kit's fixed pnp cell; the pair as two halves a
device, placed common-centroid, each half in an n-well tied to the tail, with
tail lines between its channel buses so that A and B see the same coupling; and
the mirror as two rows of ten identical units (ABCDDCBA and DCBAABCD with a
dummy at each end), common-centroid. `make views` writes the PNG views below from the GDS (layout/views.py).
layout/centroids.py reads a drawn GDS and the netlist under test and prints
the largest offset between the centroids of the matched groups.

| samref_pnp | samref_ota_pair | samref_mirror |
|---|---|---|
| ![pnp](doc/layout_samref_pnp.png) | ![pair](doc/layout_samref_ota_pair.png) | ![mirror](doc/layout_samref_mirror.png) |

## Results

The datasheet, doc/datasheet.rst, gives every figure with its source and run,
the pins, the sequencer's ports and timing, and the main curves. The table
below follows it.

Every whole-circuit figure below comes from transistor-level runs with the pnp
array, the OTA pair and the mirror extracted from their layouts (capacitance
only) and the other blocks from the schematic, with junction areas and
estimated wire loads. Runs: *corners* is `make corners` (each bench at tt,
slow_cold and fast_hot, no mismatch); *crossings* is `make crossings` (each
bench once at eight crossings of the specification's ranges, PSRR at every
code and the loop at codes 0, 16 and 31; doc/crossings.rst); *mismatch* is
the vref bench at tt with 100 samples (`make mc`; the figure below is that
row's from `signoff run`); *budget* is `make budget-check`; *model* is the
model bench (`python3 -m samref.model`, doc/model.rst) at each corner, from
`signoff run`; *logic* is the sequencer's benches (`make seq`,
`make seq-flow`). The corners are those of the locked limits: tt (1.8 V,
27 C), slow_cold (ss, high resistors and capacitors, 1.62 V, -40 C) and
fast_hot (ff, low resistors and capacitors, 1.98 V, 125 C). The trim rows are
judged at 27 C at each corner.

| figure | limit | tt | slow_cold | fast_hot | worst crossing | run |
|---|---|---|---|---|---|---|
| VREF at mid code (V) | 1.194 to 1.206 at tt; 1.176 to 1.224 | 1.2001 | 1.1957 | 1.1963 | 1.1953 | corners, crossings |
| untrimmed 3 sigma of VREF (%) | at most 2 | 1.60 | | | | mismatch (sigma/mean 0.00533 of 100 samples) |
| untrimmed 3 sigma of VREF (%) | design target 1.7 | 1.674 | | | | budget (error budget of the netlist sizes) |
| box TC at mid code (ppm/C) | at most 80 | 23.3 | 23.9 | 22.5 | 24.8 | corners, crossings |
| PSRR at 1 kHz, 2 pF, mid code (dB) | at least 45 | 53.3 | 47.9 | 51.0 | 47.2 (code 31) | corners, crossings (every code) |
| PSRR at 1 kHz, codes 0, 28 and 31 (dB) | at least 45 (project row) | 53.3 | 47.8 (code 28) | 51.0 | 47.2 | corners, crossings |
| PSRR at 1 kHz, codes 0, 28 and 31, 1.62 V, 125 C (dB) | at least 45 (project row) | | 48.6 | 50.7 | 47.2 | corners, crossings |
| supply rejection at 100 kHz; 1 MHz, codes 0, 16, 28, 31 (dB) | | 17.1; 19.0 | 16.9; 18.5 | 18.3; 19.4 | | corners (psrr bench) |
| loop phase margin, codes 0, 16, 31 (degrees) | at least 55 | 64.6 | 71.2 | 57.5 | 57.6 | corners, crossings |
| loop crossover (kHz) | | 74 | 47 | 108 | | corners |
| DC loop gain (dB) | | 49.6 | 48.2 | 40.1 | | corners |
| start-up, settled within 1% after a 10 us ramp (us) | at most 50 | 15.1 | 24.3 | 7.4 | 25.4 | corners, crossings |
| VREF peak after the ramp (V) | at most 1.32 (project row) | 1.219 | 1.205 | 1.289 | 1.265 | corners, crossings |
| VREF at the end of the start-up run (V) | 1.176 to 1.224 (project row) | 1.2001 | 1.1957 | 1.1964 | 1.1953 | corners, crossings |
| VREF peak over the dip sweep (V) | at most 1.32 (project row) | 1.271 | 1.207 | 1.280 | **1.364, missed** (ss_cold_high) | corners, crossings |
| return within 1% over the dip sweep (us) | at most 20 (project row) | 14.1 | 19.8 | 9.2 | 18.2 | corners, crossings |
| lowest VREF after a 1 us supply step to 1.62 V (V) | at least 1.14 (project row) | 1.182 | 1.196 | 1.163 | 1.161 | corners, crossings |
| supply current (uA) | at most 30 at tt | 9.41 | 6.61 | 13.81 | 13.87 | corners, crossings |
| supply current with EN low (nA) | at most 10 at tt (project row) | 0.72 | 0.82 | 94.3 | 94.2 | corners, crossings |
| VREF with EN low (mV) | at most 50 (project row) | 0.0003 | 0.0002 | 0.012 | 0.019 | corners, crossings |
| VREF within 1% after EN rises (us) | at most 50 (project row) | 13.8 | 18.2 | 8.4 | 17.2 | corners, crossings |
| VREF peak after EN rises (V) | at most 1.32 (project row) | 1.215 | 1.198 | 1.279 | 1.268 | corners, crossings |
| start-up current left on (uA) | at most 0.3 | 0.150 | 0.081 | 0.246 | 0.228 | corners, crossings |
| trim span at 27 C (%) | at least 7.75 | 8.015 | 7.979 | 8.043 | 7.901 | corners, crossings |
| largest trim step at 27 C (%) | at most 0.3 | 0.262 | 0.261 | 0.262 | 0.264 | corners, crossings |
| smallest trim step at 27 C (%) | at least 0.2 | 0.258 | 0.257 | 0.259 | 0.254 | corners, crossings |
| VREF after a start from the high-current state (V) | 1.176 to 1.224 (project row) | 1.2001 | 1.1957 | 1.1963 | 1.1953 | corners, crossings |
| untrimmed 3 sigma of VREF (%) | at most 2 | 1.550 | 1.558 | 1.540 | | model (0.97 of the mismatch run) |
| 3 sigma of VREF after trim, RMS error from 1.200 V (%) | at most 0.25 | 0.230 | 0.231 | 0.233 | | model |
| box TC after trim, 99.87% of parts (ppm/C) | 35 (stretch) | **53.5, missed** | 54.4 | 54.6 | | model |
| VREF noise 0.1 to 10 Hz; 10 Hz to 100 kHz (uVrms) | | 89.0; 423 | 83.7; 420 | 93.9; 416 | | model (.noise of the whole circuit) |
| sequencer bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | | logic (Icarus, 50 parts from the model, 4 and 1 MHz) |
| sequencer setup and hold slack, slow and fast (ns); route violations | at least 0; 0 | 196.98, 0.210, 198.35, 0.107; 0 | | | | logic (stock OpenROAD flow, sky130hd, 5% derate; one 250 ns clock) |
| sequencer clocks from reset release to done; cell area (um2) | | 10631; 2347 | | | | logic (seq_bench, slowest of 50 parts; seq_flow) |

The drawn blocks, each from `signoff run` on its own configuration (DRC in
Magic and KLayout, LVS in netgen, the row simulated on the extracted block,
without mismatch):

| block | row | limit | tt | slow_cold | fast_hot | centroid offset (um, at most 0.01) | area (um2) |
|---|---|---|---|---|---|---|---|
| samref_pnp | dvbe_ratio, Q2 against Q1 | 1.0 to 1.03 | 1.0123 | 1.0118 | 1.0139 | 0 | 1053.7 |
| samref_ota_pair | gm of the pair (uS) | at least 3.5 | 4.77 | 5.35 | 4.11 | 0 | 3400.6 |
| samref_mirror | spread of the outputs (%) | at most 0.3 | 0 | 0 | 7e-10 | 0 | 3983.4 |

The extraction holds capacitance only, and the mirror's outputs are identical
units, so its spread row can see no error of the drawing: it is 0 by
construction. The centroid rows hold the placement, and the mismatch run and
the model hold the random spread.

The TC null: `make tcnull` (samref/tcnull.py) sweeps R2 and the shunt units at
tt on the schematic. Near the null the TC is flat, 22.4 to 22.5 ppm/C from
11 to 12 um of tuning piece; we keep 52 units of R2 plus 11 um with shunt
units of 640 um, the point nearest 1.200 V: 1.2001 V and 22.5 ppm/C. The MSB
trim units were later made 0.02 um shorter, and the tuning piece gives that
length back (9.32 um), so R2 at mid code is unchanged. With the present
start-up the corners run gives 23.3 ppm/C at tt; the sweep was not run
again. The op bench (`benches/op.sp`, run by `make`) prints the operating
point and the block figures that the size comments in spice/ quote.

The supply bench dips VDD from the corner's supply to every level from 1.9 V
down to 0 V in 0.1 V steps (benches/supply_dips.spice, typed out by
samref/dips.py), each dip 60 us after the last one's return; the rows run it
with holds of 10 and 50 us and edges of 10 ns and 1 us, and hold the worst
dip of each run; two project rows fail the run if it saw fewer than 17 dips
or none down to 0 V. In a dip the start-up keeps OUT from winding up, and after a
dip too deep for the core it holds the core off until the supply is back, so
that the core starts as it does from EN (design notes, "VREF peaked at 1.77
to 1.87 V after dips of middle depth"). The sweep is met at the three
corners. The crossings run misses the peak at two crossings of 1.98 V and
-40 C, which stands in signoff/pending. The supply_step bench steps the
supply to 1.62 V, the bottom of its range, and holds that the reset does not
fire there. The enable bench takes EN low for 100 us and back high (10 ns
edges through 1 kOhm), and gives the power-down current, VREF with EN low,
and the start from EN.

`make trim-mc` runs the trim bench with 300 mismatch samples at tt and 40 at
slow_cold, both at 27 C, and records the span and steps of every sample in
doc/trim_mc.rst: every sample meets the trim rows (span 7.850% and largest
step 0.290% at worst).

What is not met stands in signoff/pending, which `make check` prints: the
VREF peak over the dip sweep at the crossings ss_cold_high and
ff_cold_high_passives_high (outside CI), and the stretch row trimmed_tc,
which gates nothing.

## Commands

```
make          # every bench at the typical corner, printing its figures
make check    # the tests: pytest, then signoff run on each configuration in signoff/
```

Both set up what they use: the Makefile builds build/venv with the pinned
Python packages on first use and puts it first on PATH for the benches'
scripts. `.ci/run` installs the system tools that the checks call and runs
`make check`, which draws the layouts before it runs the four
configurations. Other targets: `make layout`, `make views`, `make corners`,
`make crossings` (doc/crossings.rst), `make mc`, `make model`, `make seqparts`
(the sequencer bench's parts, from the model's coefficients at tt),
`make seq`, `make seq-flow`, `make plots` (the datasheet's plots),
`make tcnull`, `make budget`, `make budget-check`, `make gmid` (the gm/ID
tables in samref/data).

## Tools the project needs

- `signoff`, the project's sign-off. Only its last line SIGNOFF PASS is signed
  off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45, and the sky130A kit under `$PDK_ROOT`.
- Magic, netgen and KLayout, which `signoff run` calls for DRC, LVS and
  extraction of the drawn blocks.
- Icarus Verilog (the sequencer's benches), and Yosys and OpenROAD with
  OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's stock flow).
- Python 3.11 with its venv module; the Makefile installs numpy, pytest,
  gdstk (the layout script) and the klayout module (the centroid script)
  into build/venv. matplotlib 3.10.8 is needed for `make plots` only and is
  not installed by the Makefile; make and patch.

## Layout of the repository

- spice/: one leaf block a file, and the two parents.
- benches/: ngspice decks, one per bench (vref, startup, supply,
  supply_step, enable, tc, psrr, loop, trim, latch, op, and pnp, pair and
  mirror for the drawn blocks); benches/samref_loop.spice is typed out by
  `python3 -m samref.loopcut`, and benches/supply_dips.spice, the dip
  sequence, by `python3 -m samref.dips`;
  benches/model_blocks.spice and model_core.spice are the model's block and
  core decks; benches/crossings.toml holds the crossings of the
  specification's ranges.
- layout/: the layout script, the centroid script and the view script.
- rtl/: the trim-search sequencer and its synchroniser, with the Icarus
  benches in rtl/tb/; flow/: the stock-flow script and its constraints.
- samref/: the figures' measurements, the flow's slack check
  (samref/slack.py), the trim mismatch report (samref/trimmc.py), the gm/ID
  table generator, the error budget (doc/budget.rst), the error model
  (doc/model.rst) and the sequencer bench's part tables, the TC null sweep,
  the crossings report and the plots.
- signoff/: samref.toml and one configuration for each drawn block, the
  copies of the locked limits, and pending.
- tests/: pytest; own inputs in tests/cases, planted faults in tests/faults.
- doc/: datasheet.rst, design_review.rst (the review table), design_notes.rst
  (design failures, causes and fixes), budget.rst, model.rst, crossings.rst,
  trim_mc.rst (typed out by `make trim-mc`),
  the plots and the layout views.

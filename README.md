# SAMREF

SAMREF is a trimmed 1.2 V bandgap voltage reference for the ADC and brown-out
comparators of a SKY130 microcontroller. It runs from 1.62 to 1.98 V over -40 to
125 C, draws about 9.4 uA at 1.8 V and 27 C, and is trimmed once at 27 C through
five pins, TRIM[4:0] (10000 is mid code). The code is found at test by a
self-trim: an auto-zeroed transistor comparator inside the IP compares VREF
with VTRIM, a level that the test equipment drives, and a trim-search
sequencer in SystemVerilog clocks it and runs a binary search on a majority
of its decisions. EN, active high,
powers it down: with EN low it draws under 2 nA at tt and holds VREF at
VSS. It is designed at transistor level on the sky130A kit in hand-written
SPICE. Every leaf block is drawn by the project's own gdstk scripts, and
every whole-circuit bench simulates the leaves extracted from their layouts;
only the wiring between the leaves is an estimate. The drawn leaves take
37,668 um2, the trim comparator 9,413 of it.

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
  NMOS mirror load. OUT drives N0 and Nb; Cc from OUT to VSS, drawn over Rs.
  Start-up (samref_startup): sources current into OUT until an NMOS copy of
  N0 conducts, and once VREF is up a second copy holds it off; a load clamp holds N0 to twice the load's current density, a
  collapse clamp holds OUT within a threshold of VG, a supply-drop reset holds
  the core off until the supply is back, and EN low turns every branch off.

  Trim comparator (samref_cmp): VREF and VTRIM through switched MIM input
  capacitors into two auto-zeroed preamps, a StrongARM latch and an SR latch
  on CMP_OUT; CMP_ON, CMP_AZ, CMP_REF and CMP_LATCH come from the sequencer
  (rtl/samref_seq.sv), which sets TRIM[4:0] during the self-trim.
```

VREF is the bandgap node VBG itself. The shunt Rs, about 39 times R2, loads VBG
so that the lowest-TC voltage of the pnp cards (near 1.235 V unloaded) comes
out at 1.200 V. The trim switches short five binary segments of R2 next to
VBG; a bit at 0 closes its switch. Rd1 and Rd2 each hold a copy of the five
segments, switched by the same bits, so that the VSD of P1 and P2 follows that
of P3 at every code and the supply rejection holds over the trim range. P0 to
P3 are each four parallel pfet_01v8 units of 9.5/12 um, placed as one
common-centroid array with a dummy at each end of its two rows.

| block | file | what it holds |
|---|---|---|
| samref_pnp | spice/samref_pnp.spice | Q1, eight Q2 units, Q3, dummies; pnp_05v5_W3p40L3p40 |
| samref_mirror | spice/samref_mirror.spice | P0 to P3, four 9.5/12 units each, four dummies |
| samref_ota_pair | spice/samref_ota_pair.spice | lvt input pair, two halves a device |
| samref_ota_load | spice/samref_ota_load.spice | NMOS mirror load, two halves a device, N0 |
| samref_bias | spice/samref_bias.spice | Nb, Rb, Pb, P4 |
| samref_res | spice/samref_res.spice | R1, R2, trim segments, Rd1, Rd2 with their segment copies, Rs, and Cc over Rs (typed out by spice/samref_res.py) |
| samref_trim | spice/samref_trim.spice | the fifteen trim switches: five for R2 and five for each drain copy |
| samref_startup | spice/samref_startup.spice | start-up with its hold, clamps, supply-drop reset, power-down |
| samref_cmp | spice/samref_cmp.spice | trim comparator: input switches and capacitors, two auto-zeroed preamps, latch, bias |
| samref_wires | spice/samref_wires.spice | estimated wire loads between the leaves |
| samref_ota, samref | spice/samref_ota.spice, spice/samref.spice | parents, instances only |

## Layout

`make layout` runs layout/samref_layout.py, which draws every leaf into
build/layout/ with gdstk (layout/drawing.py holds the layers and primitives,
and one script a leaf the rest):

- samref_pnp: the kit's fixed pnp cell on a 6.44 um grid with shared
  collector rings, Q1 in the centre, the eight Q2 units round it, Q3 and the
  dummies in the outer ring.
- samref_ota_pair: two halves a device, ABBA, each in an n-well tied to the
  tail, with tail lines between the channel buses so that A and B see the
  same coupling.
- samref_mirror: two rows of ten 9.5/12 units, ABCDDCBA and DCBAABCD with a
  dummy at each end.
- samref_ota_load: each load device as two halves, XABX over XBAX round a bus
  channel, and N0 as three stacked fingers.
- samref_bias: Pb and P4 interdigitated (XABBAX over XBAABX) in one n-well,
  Nb, and Rb as four folded units.
- samref_res: R1's six units spread point-symmetrically among R2's 52 in two
  rows between dummies; the trim segments and their two copies in rows of
  their own next to VBG; Rs as 80 pieces of 128 um at the minimum pitch;
  and Cc as ten MIM units of 23.9 um over Rs.
- samref_trim: three diffusion rows under 31 shared poly columns, so that
  each trim line drives the same column in R2's string and in both copies,
  and switch k is exactly 2^(4-k) fingers.
- samref_startup: six rows of devices round three routing channels, with
  the reset's 22 um MIM over the lower rows.
- samref_cmp: three rows of devices round routing channels, each preamp
  drawn mirror-symmetric about the gap between its auto-zero switches, its
  nets in a band between VSS shields with the switching lines outside it,
  and the six MIM units interleaved in one row.

Every leaf carries its own p-taps (VSS) and n-well ties, and labels its ports
on metal. `make views` writes the PNG views below from the GDS
(layout/views.py). layout/centroids.py reads a drawn GDS and prints, for each
block with matched groups, the largest distance between the groups'
centroids and the largest difference between their second moments about the
common centroid; for samref_res it traces R1 and R2 from their ports and
counts their units and body area against the schematic.

| samref_pnp | samref_ota_pair | samref_mirror | samref_ota_load |
|---|---|---|---|
| ![pnp](doc/layout_samref_pnp.png) | ![pair](doc/layout_samref_ota_pair.png) | ![mirror](doc/layout_samref_mirror.png) | ![load](doc/layout_samref_ota_load.png) |

| samref_bias | samref_trim | samref_startup | samref_res |
|---|---|---|---|
| ![bias](doc/layout_samref_bias.png) | ![trim](doc/layout_samref_trim.png) | ![startup](doc/layout_samref_startup.png) | ![res](doc/layout_samref_res.png) |

| samref_cmp |
|---|
| ![cmp](doc/layout_samref_cmp.png) |

## Results

The datasheet, doc/datasheet.rst, gives every figure with its source and run,
the pins, the sequencer's ports and timing, and the main curves. The table
below follows it.

Every whole-circuit figure below comes from transistor-level runs with every
leaf extracted from its layout (capacitance only), junction areas, and an
estimate of the wiring between the leaves. Runs: *corners* is the benches at
tt, slow_cold and fast_hot as `signoff run signoff/samref.toml` runs them
(`make check`; no mismatch, and a bench prints more than its rows, which
`make corners` gives too); *crossings* is `make crossings` (each
bench once at eight crossings of the specification's ranges, PSRR at every
code and the loop at codes 0, 16 and 31, and the psrr bench on 40 mismatch
samples at ff_cold_high_passives_high, also from a transient after a
supply ramp; doc/crossings.rst); *release-mc* is that last run alone,
which `make check` runs; *mismatch* is
the vref bench at tt with 100 samples (`make mc`; the figure below is that
row's from `signoff run`); *budget* is `make budget-check`; *model* is the
model bench (`python3 -m samref.model`, doc/model.rst) at each corner, from
`signoff run`; *logic* is the sequencer's benches (`make seq`,
`make seq-flow`); *selftrim* is the self-trim bench, at tt in CI and at
the three corners in `make selftrim` (doc/selftrim.rst). The corners and
crossings runs hold the trim comparator idle, as in service. The
corners are those of the locked limits: tt (1.8 V,
27 C), slow_cold (ss, high resistors and capacitors, 1.62 V, -40 C) and
fast_hot (ff, low resistors and capacitors, 1.98 V, 125 C). The trim rows are
judged at 27 C at each corner.

| figure | limit | tt | slow_cold | fast_hot | worst crossing | run |
|---|---|---|---|---|---|---|
| VREF at mid code (V) | 1.194 to 1.206 at tt; 1.176 to 1.224 | 1.2012 | 1.1966 | 1.1977 | 1.1964 | corners, crossings |
| untrimmed 3 sigma of VREF (%) | at most 2 | 1.62 | | | | mismatch (sigma/mean 0.00539 of 100 samples) |
| untrimmed 3 sigma of VREF (%) | design target 1.7 | 1.674 | | | | budget (error budget of the netlist sizes) |
| box TC at mid code (ppm/C) | at most 80 | 23.1 | 22.9 | 23.8 | 24.8 | corners, crossings |
| PSRR at 1 kHz, 2 pF, mid code (dB) | at least 45 | 52.3 | 47.2 | 50.7 | 46.5 (code 31) | corners, crossings (every code) |
| PSRR at 1 kHz, codes 0, 28 and 31 (dB) | at least 45 (project row) | 52.2 | 47.0 (code 28) | 50.6 | 46.5 (code 31) | corners, crossings |
| PSRR at 1 kHz, codes 0, 28 and 31, 1.62 V, 125 C (dB) | at least 45 (project row) | | 47.7 | 50.4 | 46.5 (code 31) | corners, crossings |
| PSRR at 1 kHz, mid code, 40 mismatch samples at ff, -40 C, 1.98 V, high resistors; at the operating point and after a 10 us supply ramp (dB) | at least 45, every sample (project rows) | | | | 49.9 to 50.9; 49.9 to 50.9 | release-mc, crossings |
| supply rejection at 100 kHz; 1 MHz, codes 0, 16, 28, 31 (dB) | | 15.5; 20.3 | 15.4; 19.7 | 16.6; 20.7 | | corners (psrr bench) |
| loop phase margin, codes 0, 16, 31 (degrees) | at least 55 | 64.8 | 71.4 | 57.7 | 57.8 | corners, crossings |
| loop crossover (kHz) | | 72 | 46 | 105 | | corners |
| DC loop gain (dB) | | 49.7 | 48.2 | 40.0 | | corners |
| start-up, settled within 1% after a 10 us ramp (us) | at most 50 | 15.8 | 29.0 | 7.7 | 27.7 | corners, crossings |
| VREF peak after the ramp, mid code, 2 pF (V) | at most 1.32 (project row) | 1.230 | 1.210 | 1.281 | 1.265 | corners, crossings |
| VREF at the end of the start-up run (V) | 1.176 to 1.224 (project row) | 1.2012 | 1.1966 | 1.1977 | 1.1964 | corners, crossings |
| VREF peak over the dip sweep (V) | at most 1.32 (project row) | 1.240 | 1.247 | 1.306 | 1.297 | corners, crossings |
| return within 1% over the dip sweep (us) | at most 20 (project row) | 16.0 | **22.3, missed** | 9.9 | **20.5, missed** (ss_cold_low_passives_low) | corners, crossings |
| lowest VREF after a 1 us supply step to 1.62 V (V) | at least 1.14 (project row) | 1.183 | 1.197 | 1.162 | 1.162 | corners, crossings |
| supply current (uA) | at most 30 at tt | 9.41 | 6.61 | 13.81 | 13.87 | corners, crossings |
| supply current with EN low (nA) | at most 10 at tt (project row) | 1.77 | 1.50 | 96.3 | 96.1 | corners, crossings |
| VREF with EN low (mV) | at most 50 (project row) | 0.001 | 0.001 | 0.006 | 0.010 | corners, crossings |
| VREF within 1% after EN rises (us) | at most 50 (project row) | 14.7 | 17.2 | 9.0 | 17.5 | corners, crossings |
| VREF peak after EN rises, mid code, 2 pF (V) | at most 1.32 (project row) | 1.218 | 1.199 | 1.272 | 1.260 | corners, crossings |
| start-up current left on (uA) | at most 0.3 | 0.150 | 0.082 | 0.247 | 0.228 | corners, crossings |
| trim span at 27 C (%) | at least 7.75 | 8.009 | 7.972 | 8.039 | 7.894 | corners, crossings |
| largest trim step at 27 C (%) | at most 0.3 | 0.262 | 0.261 | 0.263 | 0.264 | corners, crossings |
| smallest trim step at 27 C (%) | at least 0.2 | 0.257 | 0.256 | 0.258 | 0.254 | corners, crossings |
| VREF after a start from the high-current state (V) | 1.176 to 1.224 (project row) | 1.2012 | 1.1966 | 1.1977 | 1.1964 | corners, crossings |
| untrimmed 3 sigma of VREF (%) | at most 2 | 1.588 | 1.595 | 1.578 | | model (0.98 of the mismatch run) |
| 3 sigma of VREF after trim, RMS error from 1.200 V (%) | at most 0.25 | 0.2323 | 0.2322 | 0.2335 | | model (the comparator's offset and noise from its benches, extracted; VTRIM within 0.2 mV rms) |
| box TC after trim, 99.87% of parts (ppm/C) | 35 (stretch) | **68.9, missed** | 69.3 | 68.5 | | model (errors carried over temperature); 63.7 on 1,300 transistor samples at tt (`make trim-tc`) |
| self-trim: code found; VREF's error from 1.200 V (%) | error -0.16 to 0.16 (project row) | 16; 0.103 | 16; 0.086 | 15; -0.120 | | selftrim (core, comparator and the sequencer's RTL from the supply ramp to DONE, 27 C; tt in CI, the other corners `make selftrim`) |
| self-trim on three mismatch samples at tt (%) | -0.16 to 0.16 (project row) | -0.115, -0.122, -0.002 (codes 12, 15, 17) | | | | selftrim (CI, fixed seeds 1 to 3) |
| self-trim settle margin of a code change (us) | at least 0 (project row) | 12 | 12 | 12 | | selftrim |
| VREF noise 0.1 to 10 Hz; 10 Hz to 100 kHz (uVrms) | | 89.7; 422 | 83.8; 417 | 94.1; 415 | | model (.noise of the whole circuit) |
| sequencer bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | | logic (Icarus, 126 parts near the threshold at every code with a noisy, latched comparator, 4 and 1 MHz) |
| sequencer setup and hold slack, slow and fast (ns); route violations | at least 0; 0 | 196.24, 0.146, 198.22, 0.137; 0 | | | | logic (stock OpenROAD flow, sky130hd, 5% derate; slow the worse of ss at 100 C and at -40 C; one 250 ns clock) |
| sequencer clocks from reset release to done; cell area (um2) | | 10760; 2680 | | | | logic (seq_bench; seq_flow) |

The drawn leaves, each from `signoff run` on its own configuration (DRC in
Magic and KLayout, LVS in netgen, the rows simulated on the extracted leaf,
without mismatch unless a row says otherwise). Every leaf also passes the
project's check of NPC around its poly contacts (the kit's licon.15, `make
npc`), which signoff's DRC does not hold. The area is signoff's figure,
the leaf's bounding box. The centroid offset (at most 0.01 um) and the second
moment (the largest difference between the groups' mean squared distances
from their common centroid, at most the bound given) are read from the drawn
GDS.

| leaf | row | limit | tt | slow_cold | fast_hot | centroid offset (um) | second moment (um2, bound) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| samref_pnp | dvbe_ratio, Q2 against Q1 | 1.0 to 1.03 | 1.0123 | 1.0118 | 1.0139 | 0 | 31.1 (31.2) | 1,053.7 |
| samref_ota_pair | gm of the pair (uS) | at least 3.5 | 4.77 | 5.35 | 4.11 | 0 | 882 (890) | 3,400.6 |
| samref_mirror | spread of the outputs (%) | at most 0.3 | 0 | 0 | 7e-10 | 0 | 338 (340) | 3,983.4 |
| samref_ota_load | 3 sigma of the load's current error, 400 samples (%) | -1.8 to 1.8 | -1.68 to 1.59 | | | 0 | 122.8 (123) | 2,431.3 |
| samref_bias | tail current at the operating point (uA) | 0.31 to 0.9 | 0.523 | 0.324 | 0.858 | | | 1,764.4 |
| samref_res | R2 over R1 at code 16 | 9.78 to 9.83 | 9.8046 | 9.8061 | 9.8017 | 0 | 3.9 (4) | 12,466.0 |
| samref_trim | LSB switch against its segment (%) | at most 5 | 3.58 | 3.53 | 4.05 | | | 823.9 |
| samref_startup | idle current, core nodes held (uA) | at most 0.3 | 0.150 | 0.081 | 0.246 | | | 2,331.9 |
| samref_cmp | residual offset after auto-zero (mV); 30 mismatch samples at tt | -0.05 to 0.05; -0.3 to 0.3 | -0.0125; -0.21 to 0.16 | 0.0125 | 0.0375 | | | 9,412.6 |
| total | | | | | | | | 37,667.8 |

The mirror's outputs are identical units and the extraction holds
capacitance only, so its spread row can see no error of the drawing: it is 0
by construction. The centroid rows hold the placement, and the mismatch run
and the model hold the random spread. samref_res also holds a count of R1's
and R2's units and body area traced in the drawn GDS against the schematic
(0 chains differ), and its planted slip, a unit of R1 wired into R2, is
caught by the ratio row (11.94). samref_startup also holds that its
supply-drop reset fires in a dip to 0 V (the reset node at 1.01 V at least)
and clears once the supply is back (at most 6.3 uV 20 us after the return),
in the startup_reset bench of its own configuration. Its startup_release
bench lowers OUT from its level, core nodes held, until the injector turns
on, and gives N0's current at OUT's level over its current there: at least
2.62 with VREF at VSS, the sense copy alone as during the start, and at
least 7.98 with VREF up, where the hold copy joins it (rows
startup_release_block and startup_hold_block). Its three planted slips, the
sense copy's gate, the hold switch's gate and the reset's release gate on
VSS, are caught by its rows. samref_cmp also holds its noise (236, 198 and 296 uVrms a decision,
an estimate from .noise), VREF's error against its source at the latch
instant (at most 12 uV; the latch's kickback after the edge is not included)
and its supply current (at most 6.57 uA on, 0.108 nA off at tt), and its
planted slip cmp_npc_as_wide_as_gate, NPC over each gate contact only as wide as
the gate, is caught by the project's NPC check. The leaves take
37,668 um2, over the 30,000 um2 that the core alone was aimed at, because the
comparator had to be drawn mirror-symmetric (design notes, "The drawn
comparator decided 1 over the whole staircase"). The leaves are not yet
placed and wired in one top cell; samref_wires
holds an estimate of that wiring.

The TC null: `make tcnull` (samref/tcnull.py) sweeps R2's tuning piece and
the shunt pieces at tt on the schematic. With Rs in 128 um pieces and the
load at W = 20, as it briefly was, the null lay at 12 to 12.5 um of tuning
piece (23.5 to 23.6 ppm/C); the leaf's gap for the piece takes 11.5 um. With
the load back at W = 16.5 the sweep was not run again, and the corners give
23.1 ppm/C at tt with every leaf extracted (design notes, "Rs folded into
pieces read 0.6% high, and the TC null moved"). The op bench
(`benches/op.sp`, run by `make`) prints the operating point and the block
figures that the size comments in spice/ quote.

The supply bench dips VDD from the corner's supply to every level from 1.9 V
down to 0 V in 0.1 V steps (benches/supply_dips.spice, typed out by
samref/dips.py), each dip 60 us after the last one's return; the rows run it
with holds of 10 and 50 us and edges of 10 ns and 1 us, and hold the worst
dip of each run; two project rows fail the run if it saw fewer than 17 dips
or none down to 0 V. In a dip the start-up keeps OUT from winding up, and after a
dip too deep for the core it holds the core off until the supply is back, so
that the core starts as it does from EN (design notes, "VREF peaked at 1.77
to 1.87 V after dips of middle depth"). The peak is met at every corner and
crossing, and the return at tt and fast_hot; at slow_cold the return misses
by 2.3 us and at ss_cold_low_passives_low by 0.5 us, and both stand in
signoff/pending. The
supply_step bench steps the supply to 1.62 V, the bottom of its range, and holds that the reset does not
fire there. The enable bench takes EN low for 100 us and back high (10 ns
edges through 1 kOhm), and gives the power-down current, VREF with EN low,
and the start from EN.

The self-trim bench (benches/selftrim.sp) runs the whole circuit, the trim
comparator with it, and the sequencer's RTL in Icarus through ngspice's
d_cosim (wrapped by benches/samref_seq_cosim.sv, which makes the 4 MHz
clock), from the supply ramp to DONE at 27 C, with VTRIM at 1.20155 V through
1 kOhm. It prints the code found, VREF's error from 1.200 V after DONE, and
the margin of the settle wait, read from VREF at the comparator's latch
instants. A run takes 12 to 23 minutes (in the two CI runs below; 17 in
`make selftrim`), so CI holds it at tt and on the fixed-seed mismatch samples
of its row at tt; `make selftrim` runs it at the three corners and
writes doc/selftrim.rst.

`make trim-mc` runs the trim bench with 300 mismatch samples at tt and 40 at
slow_cold, both at 27 C, and records the span and steps of every sample in
doc/trim_mc.rst: every sample met the trim rows (span 7.850% and largest
step 0.290% at worst). That run predates the drawing of the leaves and was
not repeated.

What is not met stands in signoff/pending, which `make check` prints: the
return from the deepest supply dips at slow_cold (22.3 us against 20 us,
since the start-up was drawn; design notes, "The return from a deep dip at
slow_cold missed its 20 us once the start-up was drawn"), so samref ends
SIGNOFF OPEN; the same return at the crossing ss_cold_low_passives_low
(20.5 us, outside CI); and the stretch row trimmed_tc, which gates nothing
(68.1 to 69.3 ppm/C in the model, 63.7 ppm/C at 99.87% of 1,300 transistor
samples in `make trim-tc`).

## Commands

```
make          # every bench at the typical corner, printing its figures
make check    # the tests: pytest, NPC around the drawn leaves' poly contacts, the start-up's release under mismatch, then signoff run on each configuration in signoff/
```

Both set up what they use: the Makefile builds build/venv with the pinned
Python packages on first use and puts it first on PATH for the benches'
scripts. `.ci/run` installs the system tools that the checks call and runs
`make check`, which draws the layouts, checks NPC around their poly contacts
(`make npc`), runs `make release-mc` (2.2 to 3.4 minutes with the default
JOBS=4 of `make check`) and then the ten configurations. CI runs past the 30
minutes it aims at and within the two hours it may take: in clean clones
on this 8-core machine, with nothing else running, `.ci/run` took 66
minutes at c621555 (4 before the sign-offs, 53 for samref, of which 34 for
its rows and 20 for its six faults, and 9 for the nine drawn leaves) and 44
minutes at 2a74547 (3, 35 with 22 and 13, and 7), the same work on a machine
whose speed varies. The self-trim runs (12 to 23
minutes each in those two runs, at tt, on three mismatch samples and for the comparator's
fault) are the longest, and the sign-off queues them behind the runs of the
locked rows; the model took 6 to 11 minutes a corner with three ngspice runs
at a time, most of it the comparator's 40 copies, and its two runs at each
corner, at the corner's own temperature and at 27 C, shared one
characterisation (design notes, "CI ran past its two hours"). Other targets: `make layout`, `make npc`, `make views`, `make corners`,
`make crossings` (doc/crossings.rst), `make release-mc` (the psrr bench
and its transient after a supply ramp, psrr_ramp, on 40 mismatch samples at
ff_cold_high_passives_high, where the start-up's release has its least
margin), `make selftrim` (doc/selftrim.rst),
`make trim-tc` (doc/trim_tc.rst), `make mc`, `make model`, `make seqparts`
(the sequencer bench's parts, from the model's coefficients at tt),
`make seq`, `make seq-flow`, `make plots` (the datasheet's plots),
`make tcnull`, `make budget`, `make budget-check`, `make gmid` (the gm/ID
tables in samref/data).

## Tools the project needs

- `signoff`, the project's sign-off. Only its last line SIGNOFF PASS is signed
  off; SIGNOFF OPEN means that everything that failed is on the pending list.
  `make release-mc` is a `signoff sim` run, which judges its rows and fails
  on a miss but is no sign-off.
- ngspice 45 with its XSPICE co-simulation of Icarus (d_cosim with the ivlng
  library), which the self-trim bench uses, and the sky130A kit under
  `$PDK_ROOT`.
- Magic, netgen and KLayout, which `signoff run` calls for DRC, LVS and
  extraction of the drawn blocks. The KLayout deck of its DRC holds NPC's
  enclosure of poly contacts only inside the core area, and its Magic run
  passes gate contacts that NPC encloses by 0.09 um (the comparator's planted
  fault cmp_npc_as_wide_as_gate).
  `make check` (and `make npc`) therefore runs the project's own check of the
  kit's licon.15, NPC 0.1 um around every poly contact, on every drawn leaf
  (layout/npc_enclosure.py). It is the project's check, not signoff's, and it
  checks that rule alone.
- Icarus Verilog (the sequencer's benches), and Yosys and OpenROAD with
  OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's stock flow).
- Python 3.11 with its venv module; the Makefile installs numpy, pytest,
  gdstk (the layout script) and the klayout module (the centroid script)
  into build/venv. matplotlib 3.10.8 is needed for `make plots` only and is
  not installed by the Makefile; make and patch.

## Layout of the repository

- spice/: one leaf block a file, and the two parents.
- benches/: ngspice decks, one per bench (vref, startup, supply,
  supply_step, enable, tc, psrr, loop, trim, latch, selftrim, op, and pnp,
  pair, mirror, load, bias, res, trim_switch, startup_idle, startup_reset,
  startup_release, cmp and cmp_noise for the drawn leaves, the start-up's
  three sharing the core levels of benches/startup_levels.spice and the comparator's its phases in
  benches/cmp_drive.spice); pin_driver.spice, trim_pins.spice and
  test_pins.spice drive the pins; samref_seq_cosim.sv wraps the sequencer for
  the self-trim bench; benches/samref_loop.spice is typed out by
  `python3 -m samref.loopcut`, and benches/supply_dips.spice, the dip
  sequence, by `python3 -m samref.dips`;
  benches/model_blocks.spice and model_core.spice are the model's block and
  core decks; benches/crossings.toml holds the crossings of the
  specification's ranges and the release rows under mismatch at one of
  them, with their bench psrr_ramp.sp, and benches/trim_tc.toml and trim_tc.sp the
  transistor trim of `make trim-tc`.
- layout/: the layout scripts (samref_layout.py and one a leaf), the
  centroid script, the check of NPC around poly contacts and the view script.
- rtl/: the trim-search sequencer and its synchroniser, with the Icarus
  benches in rtl/tb/; flow/: the stock-flow script and its constraints.
- samref/: the figures' measurements, the flow's slack check
  (samref/slack.py), the trim mismatch report (samref/trimmc.py), the
  transistor trim's TC report (samref/trimtc.py), the gm/ID
  table generator, the error budget (doc/budget.rst), the error model
  (doc/model.rst) and the sequencer bench's part tables, the TC null sweep,
  the crossings and self-trim reports (samref/crossings.py) and the plots.
- signoff/: samref.toml and one configuration for each drawn block, the
  copies of the locked limits, and pending.
- tests/: pytest; own inputs in tests/cases, planted faults in tests/faults.
- doc/: datasheet.rst, design_review.rst (the review table), design_notes.rst
  (design failures, causes and fixes), budget.rst, model.rst, crossings.rst,
  trim_mc.rst (typed out by `make trim-mc`), selftrim.rst (by
  `make selftrim`), trim_tc.rst (by `make trim-tc`),
  the plots and the layout views.

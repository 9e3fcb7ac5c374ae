# SAMREF

SAMREF is a trimmed 1.2 V bandgap voltage reference for the ADC and brown-out
comparators of a SKY130 microcontroller. It runs from 1.62 to 1.98 V over -40 to
125 C, draws about 9.4 uA at 1.8 V and 27 C, and is trimmed once at 27 C through
five pins, TRIM[4:0] (10000 is mid code). It is designed at transistor level on
the sky130A kit in hand-written SPICE; no block is drawn yet, so every figure
below comes from the schematic.

## Block diagram

```
                           VDD
   ┌───────────┬───────────┼───────────┬───────────────┐
  P0 (diode)   P1          P2          P3             Pb (diode) ── P4 (OTA tail)
   │ VG ───────┴───────────┴───────────┘              │
  N0           Rd1         Rd2         VBG = VREF ── Rs (shunt) ── VSS
   │            │ A         │ B         │             Nb ── Rb
  VSS          Q1          R1          R2 + trim       │
                            │           │             VSS
                           Q2 (x8)     Q3

  OTA (samref_ota): lvt pair on A and B, each in its own n-well on the tail;
  NMOS mirror load. OUT drives N0 and Nb; Cc from OUT to VSS.
  Start-up: sources current into OUT until an NMOS copy of N0 conducts.
```

VREF is the bandgap node VBG itself. The shunt Rs, about 34 times R2, loads VBG
so that the lowest-TC voltage of the pnp cards (near 1.235 V unloaded) comes
out at 1.200 V. It replaces the tap string Ra + Rb of the first plan, whose load
pulled the TC null below 1.2 V, out of reach of any tap (doc/design_review.rst).
The trim switches short segments of R2 next to VBG; a bit at 0 closes its
switch.

| block | file | what it holds |
|---|---|---|
| samref_pnp | spice/samref_pnp.spice | Q1, eight Q2 units, Q3, dummies; pnp_05v5_W3p40L3p40 |
| samref_mirror | spice/samref_mirror.spice | P0 to P3 |
| samref_ota_pair | spice/samref_ota_pair.spice | lvt input pair |
| samref_ota_load | spice/samref_ota_load.spice | NMOS mirror load, N0, Cc |
| samref_bias | spice/samref_bias.spice | Nb, Rb, Pb, P4 |
| samref_res | spice/samref_res.spice | R1, R2, trim segments, Rd1, Rd2, Rs (typed out by spice/samref_res.py) |
| samref_trim | spice/samref_trim.spice | five trim switches |
| samref_startup | spice/samref_startup.spice | start-up |
| samref_wires | spice/samref_wires.spice | estimated wire loads |
| samref_ota, samref | spice/samref_ota.spice, spice/samref.spice | parents, instances only |

## Results

All figures are from the schematic, with junction areas and estimated wire
loads. Runs: *corners* is `make corners` (each bench at tt, slow_cold and
fast_hot, no mismatch); *mismatch* is `make mc` (the vref bench at tt with 100
samples); *budget* is `make budget-check`. The corners are those of the
locked limits: tt (1.8 V, 27 C), slow_cold (ss, high resistors and
capacitors, 1.62 V, -40 C) and fast_hot (ff, low resistors and capacitors,
1.98 V, 125 C). The trim rows are judged at 27 C at each corner.

| figure | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| VREF at mid code (V) | 1.194 to 1.206 at tt; 1.176 to 1.224 | 1.2002 | 1.1947 | 1.1979 | corners, schematic |
| untrimmed 3 sigma of VREF (%) | at most 2 | 1.73 | | | mismatch, schematic (sigma/mean 0.00577 of 100 samples) |
| untrimmed 3 sigma of VREF (%) | design target 1.7 | 1.699 | | | budget (error budget of the netlist sizes) |
| box TC at mid code (ppm/C) | at most 80 | 22.2 | 22.9 | 23.7 | corners, schematic |
| PSRR at 1 kHz, 2 pF (dB) | at least 45 | 53.4 | 48.7 | 51.1 | corners, schematic |
| loop phase margin (degrees) | at least 55 | 69.9 | 75.4 | 63.7 | corners, schematic |
| loop crossover (kHz) | | 76 | 48 | 112 | corners, schematic |
| DC loop gain (dB) | | 49.7 | 48.4 | 40.1 | corners, schematic |
| start-up, settled within 1% after the ramp (us) | at most 50 | 14.8 | 35.0 | 7.1 | corners, schematic |
| supply current (uA) | at most 30 at tt | 9.44 | 6.65 | 13.82 | corners, schematic |
| VREF at the end of the start-up run (V) | 1.176 to 1.224 (project row) | 1.2002 | 1.1947 | 1.1979 | corners, schematic |
| start-up current left on (uA) | at most 0.3 | 0.090 | 0.051 | 0.135 | corners, schematic |
| trim span at 27 C (%) | at least 7.75 | 7.92 | 7.85 | 7.98 | corners, schematic |
| largest trim step at 27 C (%) | at most 0.3 | 0.267 | 0.266 | 0.269 | corners, schematic |
| smallest trim step at 27 C (%) | at least 0.2 | 0.253 | 0.250 | 0.255 | corners, schematic |
| VREF after a start from the high-current state (V) | 1.176 to 1.224 (project row) | 1.2002 | 1.1947 | 1.1979 | corners, schematic |
| 3 sigma after trim; trimmed TC | 0.25%; 35 ppm/C (stretch) | not built | | | the error model is not built yet |

The TC null: `make tcnull` (samref/tcnull.py) sweeps R2 at tt with the shunt
units at 560 um and finds the lowest box TC at 52 units of R2 plus an 8 um
piece: 1.2002 V and 22.2 ppm/C. The op bench (`benches/op.sp`, run in the
corners run) prints the operating point and the block figures that the size
comments in spice/ quote: headroom, the LSB switch's resistance, the tail
current that Rb allows, and Cc.

What is not built or run yet stands in signoff/pending, which `signoff run`
prints: the error model and its rows, the trim-search sequencer, the layouts of
samref_pnp, samref_ota_pair and samref_mirror, two of the planted faults, the
runs at the crossings of the specification's ranges, and the datasheet.

## Commands

```
make          # every bench at the typical corner, printing its figures
make check    # the tests: pytest, then signoff run on each configuration in signoff/
```

`.ci/run` installs what the checks use and calls `make check`. Other targets:
`make corners`, `make mc`, `make tcnull`, `make budget`, `make budget-check`,
`make gmid` (the gm/ID tables in samref/data).

## Tools the project needs

- `signoff`, the project's sign-off. Only its last line SIGNOFF PASS is signed
  off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45, and the sky130A kit under `$PDK_ROOT`.
- Python 3.11 with numpy and pytest; make and patch.

## Layout of the repository

- spice/: one leaf block a file, and the two parents.
- benches/: ngspice decks, one per bench (vref, startup, tc, psrr, loop, trim,
  latch, op); benches/samref_loop.spice is typed out by `python3 -m samref.loopcut`.
- samref/: the figures' measurements, the gm/ID table generator, the error
  budget (doc/budget.rst) and the TC null sweep.
- signoff/: samref.toml, the copy of the locked limits, and pending.
- tests/: pytest; own inputs in tests/cases, planted faults in tests/faults.
- doc/: design_review.rst (the review table), design_notes.rst (design
  failures, causes and fixes), budget.rst.

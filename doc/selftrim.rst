Self-trim run
=============

Typed out by ``python3 -m samref.crossings`` from the logs of
``make selftrim``.
The self-trim bench ran once at each corner below, trimmed at 27 C, without
mismatch, with every drawn leaf extracted from its layout and an estimate of
the wiring between the leaves. The rows are those of signoff/samref.toml,
which CI holds at tt alone because each run is one of its longest; here
they are judged at every corner.

Corners
-------

=========  =======  =======  ===============  =========  ==========
corner     process  VDD (V)  temperature (C)  resistors  capacitors
=========  =======  =======  ===============  =========  ==========
tt         tt       1.8      27               nominal    nominal
slow_cold  ss       1.62     -40              high       high
fast_hot   ff       1.98     125              low        low
=========  =======  =======  ===============  =========  ==========

Rows
----

- selftrim_error, met on the schematic: -0.120206 % (at least -0.16, at most 0.16) at fast_hot temp=27.0; 3 values from -0.12021 to 0.10301
- selftrim_settle_margin, met on the schematic: 12 us (at least 0) at tt temp=27.0; 3 values from 12 to 12

Bench selftrim
--------------

=========  ==========  ====  =========  =======  =========  ================
corner     conditions  code  error_pct  done_us  settle_us  settle_margin_us
=========  ==========  ====  =========  =======  =========  ================
tt         temp=27.0   16    0.10301    2710.1   6          12
slow_cold  temp=27.0   16    0.086165   2710.1   5.9999     12
fast_hot   temp=27.0   15    -0.12021   2710.1   5.9999     12
=========  ==========  ====  =========  =======  =========  ================

* Core levels round the start-up leaf at mid code
* OUT, DA, VG and VREF from the op bench on the schematic, picked by the corner's
* supply: 1.62 V slow_cold, 1.8 V tt, 1.98 V fast_hot
.param out_v={vdd < 1.7 ? 0.6092 : vdd < 1.9 ? 0.5566 : 0.4954}
.param da_v={vdd < 1.7 ? 0.5898 : vdd < 1.9 ? 0.5439 : 0.4922}
.param vg_v={vdd < 1.7 ? 0.3757 : vdd < 1.9 ? 0.6356 : 0.9266}
.param vref_v={vdd < 1.7 ? 1.1957 : vdd < 1.9 ? 1.2007 : 1.1964}

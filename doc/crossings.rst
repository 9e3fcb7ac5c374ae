Crossings run
=============

Typed out by ``python3 -m samref.crossings`` from the logs of
``make crossings``.
Each bench ran once at each crossing below, without
mismatch, with every leaf extracted from its layout and an estimate of
the wiring between the leaves. The rows are those
of signoff/samref.toml, judged at the crossings. Rows that the configuration
holds at tt alone (vref_typical, supply_current, off_current) are judged
here at every crossing too, so a miss of theirs is a figure, not a missed row.

Also run on fixed-seed mismatch samples at ff_cold_high_passives_high: the benches psrr and psrr_ramp, whose tables give the samples' lowest and highest figures and their sigma.

Crossings
---------

==========================  =======  =======  ===============  =========  ==========
crossing                    process  VDD (V)  temperature (C)  resistors  capacitors
==========================  =======  =======  ===============  =========  ==========
ss_hot_low                  ss       1.62     125              high       high
ff_hot_low                  ff       1.62     125              low        low
ff_cold_high                ff       1.98     -40              low        low
ss_cold_high                ss       1.98     -40              high       high
ss_cold_low_passives_low    ss       1.62     -40              low        low
ss_hot_low_passives_low     ss       1.62     125              low        low
ff_hot_high_passives_high   ff       1.98     125              high       high
ff_cold_high_passives_high  ff       1.98     -40              high       high
==========================  =======  =======  ===============  =========  ==========

Rows
----

- tc_mid_code, met on the schematic: 24.7705 ppm/C (at most 80) at ss_cold_low_passives_low; 8 values from 22.301 to 24.77
- startup_time, met on the schematic: 27.724 us (at most 50) at ss_cold_low_passives_low; 8 values from 9.944 to 27.724
- supply_current, met on the schematic: 13.87206 uA (at most 30) at ss_hot_low_passives_low; 8 values from 6.6652 to 13.872
- vref_typical, met on the schematic: 1.196383 V (at least 1.194, at most 1.206) at ss_cold_low_passives_low; 8 values from 1.1964 to 1.1975
- vref_corners, met on the schematic: 1.196383 V (at least 1.176, at most 1.224) at ss_cold_low_passives_low; 8 values from 1.1964 to 1.1975
- startup_idle_current, met on the schematic: 0.2280803 uA (at most 0.3) at ff_cold_high; 8 values from 0.091899 to 0.22808
- latch_recovery, met on the schematic: 1.196382 V (at least 1.176, at most 1.224) at ss_cold_low_passives_low; 8 values from 1.1964 to 1.1975
- startup_final, met on the schematic: 1.19638 V (at least 1.176, at most 1.224) at ss_cold_low_passives_low; 8 values from 1.1964 to 1.1975
- startup_peak, met on the schematic: 1.26538 V (at most 1.32) at ss_hot_low_passives_low; 8 values from 1.2098 to 1.2654
- supply_peak, met on the schematic: 1.29682 V (at most 1.32) at ss_hot_low_passives_low edge=1u hold=10u; 32 values from 1.2159 to 1.2968
- supply_return, missed on the schematic: 20.5176 us (at most 20) at ss_cold_low_passives_low edge=1u hold=10u; 32 values from 11.257 to 20.518, 3 outside
- supply_step_min, met on the schematic: 1.16182 V (at least 1.14) at ss_cold_high; 8 values from 1.1618 to 1.1972
- supply_sweep_dips, met on the schematic: 17 dips (at least 17) at ss_hot_low edge=10n hold=10u; 32 values from 17 to 20
- supply_sweep_depth, met on the schematic: -1.02469e-05 V (at least -0.01, at most 0.01) at ss_hot_low edge=10n hold=10u; 32 values from -1.0247e-05 to 7.6576e-09
- supply_final, met on the schematic: 1.19638 V (at least 1.176, at most 1.224) at ss_cold_low_passives_low edge=10n hold=10u; 32 values from 1.1964 to 1.1975
- off_current, missed on the schematic: 96.07352 nA (at most 10) at ff_hot_high_passives_high; 8 values from 1.4499 to 96.074, 2 outside
- enable_time, met on the schematic: 17.4553 us (at most 50) at ss_hot_low; 8 values from 10.114 to 17.455
- enable_peak, met on the schematic: 1.25978 V (at most 1.32) at ff_hot_high_passives_high; 8 values from 1.211 to 1.2598
- off_vref, met on the schematic: 0.009887695 mV (at most 50) at ss_hot_low; 8 values from 0.0004273 to 0.0098877
- psrr_1k, met on the schematic: 46.53843 dB (at least 45) at ss_hot_low_passives_low code=31.0; 256 values from 46.538 to 54.751
- psrr_trim_ends, met on the schematic: 46.53843 dB (at least 45) at ss_hot_low_passives_low code=31.0; 256 values from 46.538 to 54.751
- psrr_trim_ends_hot_low_supply, met on the schematic: 46.53843 dB (at least 45) at ss_cold_low_passives_low code=31.0 temp=125 vdd=1.62; 256 values from 46.538 to 54.751
- phase_margin, met on the schematic: 57.8356 degrees (at least 55) at ss_hot_low_passives_low code=16.0; 24 values from 57.836 to 71.017
- phase_margin_trim_ends, met on the schematic: 57.8356 degrees (at least 55) at ss_hot_low_passives_low code=16.0; 24 values from 57.836 to 71.017
- trim_span, met on the schematic: 7.89436 % (at least 7.75) at ss_cold_low_passives_low temp=27; 8 values from 7.8944 to 8.0937
- trim_step_max, met on the schematic: 0.263865 % (at most 0.3) at ff_hot_high_passives_high temp=27; 8 values from 0.26107 to 0.26387
- trim_step_min, met on the schematic: 0.253597 % (at least 0.2) at ss_cold_low_passives_low temp=27; 8 values from 0.2536 to 0.2587
- psrr_1k, met on the schematic: 50.36913 dB (at least 45) at ff_cold_high_passives_high
- psrr_trim_ends, met on the schematic: 49.92998 dB (at least 45) at ff_cold_high_passives_high code=31; 3 values from 49.93 to 51.021
- psrr_trim_ends_hot_low_supply, met on the schematic: 49.62178 dB (at least 45) at ff_cold_high_passives_high code=0 temp=125 vdd=1.62; 3 values from 49.622 to 51.628
- psrr_release_mismatch, met on the schematic: 49.88845 dB (at least 45) at ff_cold_high_passives_high code=16 sample 2; 40 values from 49.888 to 50.902
- psrr_ramp_release_mismatch, met on the schematic: 49.8884 dB (at least 45) at ff_cold_high_passives_high sample 2; 40 values from 49.888 to 50.902

Bench vref
----------

==========================  ============  ======  ======  ==========
crossing                    conditions    vref_v  idd_ua  startup_ua
==========================  ============  ======  ======  ==========
ss_hot_low                  corner's own  1.1966  10.406  0.11053
ff_hot_low                  corner's own  1.1968  13.724  0.17857
ff_cold_high                corner's own  1.1971  8.8307  0.22808
ss_cold_high                corner's own  1.1972  6.7027  0.1609
ss_cold_low_passives_low    corner's own  1.1964  8.7961  0.091899
ss_hot_low_passives_low     corner's own  1.1973  13.872  0.12895
ff_hot_high_passives_high   corner's own  1.1975  10.394  0.22046
ff_cold_high_passives_high  corner's own  1.1975  6.6652  0.21193
==========================  ============  ======  ======  ==========

Bench startup
-------------

==========================  ============  =========  ============  ===========
crossing                    conditions    settle_us  vref_final_v  vref_peak_v
==========================  ============  =========  ============  ===========
ss_hot_low                  corner's own  20.044     1.1966        1.2185
ff_hot_low                  corner's own  11.244     1.1968        1.2537
ff_cold_high                corner's own  12.204     1.1971        1.2147
ss_cold_high                corner's own  19.724     1.1972        1.2098
ss_cold_low_passives_low    corner's own  27.724     1.1964        1.2108
ss_hot_low_passives_low     corner's own  16.744     1.1972        1.2654
ff_hot_high_passives_high   corner's own  9.944      1.1975        1.25
ff_cold_high_passives_high  corner's own  14.384     1.1975        1.2104
==========================  ============  =========  ============  ===========

Bench supply
------------

==========================  =================  ====  ======  ===========  =========  ============  ============
crossing                    conditions         dips  peak_v  peak_dip_v   return_us  return_dip_v  vref_final_v
==========================  =================  ====  ======  ===========  =========  ============  ============
ss_hot_low                  edge=10n hold=10u  17    1.2541  0.59984      19.759     0.8999        1.1966
ss_hot_low                  edge=10n hold=50u  17    1.2526  0.79997      19.788     0.8999        1.1966
ss_hot_low                  edge=1u hold=10u   17    1.251   0.6          18.955     0.89999       1.1966
ss_hot_low                  edge=1u hold=50u   17    1.2528  0.79999      18.955     0.3           1.1966
ff_hot_low                  edge=10n hold=10u  17    1.2814  0.59983      12.824     -1.0152e-05   1.1968
ff_hot_low                  edge=10n hold=50u  17    1.2783  0.59983      13.155     -2.2193e-06   1.1968
ff_hot_low                  edge=1u hold=10u   17    1.2718  0.7          12.492     -9.5091e-07   1.1968
ff_hot_low                  edge=1u hold=50u   17    1.2741  0.6          12.799     -9.5754e-07   1.1968
ff_cold_high                edge=10n hold=10u  20    1.2448  1.4999       13.086     0.09991       1.1971
ff_cold_high                edge=10n hold=50u  20    1.2445  1.4999       11.458     -1.8312e-06   1.1971
ff_cold_high                edge=1u hold=10u   20    1.245   1.4999       12.458     0.1           1.1971
ff_cold_high                edge=1u hold=50u   20    1.2449  1.4999       11.562     -2.2151e-06   1.1971
ss_cold_high                edge=10n hold=10u  20    1.245   1.4999       14.05      0.099809      1.1972
ss_cold_high                edge=10n hold=50u  20    1.2788  -6.4703e-06  14.566     -6.4703e-06   1.1972
ss_cold_high                edge=1u hold=10u   20    1.2468  1.4999       15.337     -1.0569e-06   1.1972
ss_cold_high                edge=1u hold=50u   20    1.2835  -1.0569e-06  15.284     0.1           1.1972
ss_cold_low_passives_low    edge=10n hold=10u  17    1.2767  0.99991      19.505     -2.8353e-06   1.1964
ss_cold_low_passives_low    edge=10n hold=50u  17    1.2159  -7.0333e-06  20.244     -7.0333e-06   1.1964
ss_cold_low_passives_low    edge=1u hold=10u   17    1.237   1.2          20.518     -9.1314e-07   1.1964
ss_cold_low_passives_low    edge=1u hold=50u   17    1.2234  -9.1521e-07  20.451     0.1           1.1964
ss_hot_low_passives_low     edge=10n hold=10u  17    1.2958  0.69985      15.231     0.8999        1.1972
ss_hot_low_passives_low     edge=10n hold=50u  17    1.2622  0.79988      16.368     0.19984       1.1972
ss_hot_low_passives_low     edge=1u hold=10u   17    1.2968  0.7          14.435     -1.6633e-07   1.1972
ss_hot_low_passives_low     edge=1u hold=50u   17    1.2671  0.8          15.39      0.3           1.1972
ff_hot_high_passives_high   edge=10n hold=10u  20    1.2947  0.89983      11.626     0.99983       1.1975
ff_hot_high_passives_high   edge=10n hold=50u  20    1.2941  0.89983      11.596     -6.3366e-06   1.1975
ff_hot_high_passives_high   edge=1u hold=10u   20    1.2794  1.2999       11.257     -6.3185e-07   1.1975
ff_hot_high_passives_high   edge=1u hold=50u   20    1.2813  1.2999       11.495     -6.7567e-07   1.1975
ff_cold_high_passives_high  edge=10n hold=10u  20    1.2452  1.4999       13.376     0.2998        1.1975
ff_cold_high_passives_high  edge=10n hold=50u  20    1.2455  1.4999       13.576     -3.5718e-06   1.1975
ff_cold_high_passives_high  edge=1u hold=10u   20    1.2459  1.4999       13.183     -2.1185e-06   1.1975
ff_cold_high_passives_high  edge=1u hold=50u   20    1.2457  1.4999       13.665     -2.1185e-06   1.1975
==========================  =================  ====  ======  ===========  =========  ============  ============

Bench enable
------------

==========================  ============  ======  ===========  =========  ===========
crossing                    conditions    off_na  off_vref_mv  settle_us  vref_peak_v
==========================  ============  ======  ===========  =========  ===========
ss_hot_low                  corner's own  9.4488  0.0098877    17.455     1.2167
ff_hot_low                  corner's own  91.355  0.0073562    12.108     1.2507
ff_cold_high                corner's own  1.8555  0.0004273    10.114     1.2286
ss_cold_high                corner's own  1.6866  0.00088179   12.57      1.2163
ss_cold_low_passives_low    corner's own  1.4499  0.0006836    16.607     1.211
ss_hot_low_passives_low     corner's own  9.3093  0.0098847    14.375     1.2546
ff_hot_high_passives_high   corner's own  96.074  0.0065296    10.657     1.2598
ff_cold_high_passives_high  corner's own  1.8396  0.00052419   12.974     1.2501
==========================  ============  ======  ===========  =========  ===========

Bench supply_step
-----------------

==========================  ============  ==========  ============
crossing                    conditions    vref_min_v  vref_final_v
==========================  ============  ==========  ============
ss_hot_low                  corner's own  1.1966      1.1966
ff_hot_low                  corner's own  1.1968      1.1968
ff_cold_high                corner's own  1.162       1.1967
ss_cold_high                corner's own  1.1618      1.1966
ss_cold_low_passives_low    corner's own  1.1964      1.1964
ss_hot_low_passives_low     corner's own  1.1972      1.1972
ff_hot_high_passives_high   corner's own  1.1623      1.1967
ff_cold_high_passives_high  corner's own  1.1629      1.1971
==========================  ============  ==========  ============

Bench tc
--------

==========================  ============  ======  ==========
crossing                    conditions    tc_ppm  vref_27c_v
==========================  ============  ======  ==========
ss_hot_low                  corner's own  22.936  1.201
ff_hot_low                  corner's own  24.289  1.2013
ff_cold_high                corner's own  23.824  1.2017
ss_cold_high                corner's own  22.446  1.2015
ss_cold_low_passives_low    corner's own  24.77   1.2011
ss_hot_low_passives_low     corner's own  24.77   1.2011
ff_hot_high_passives_high   corner's own  22.301  1.2018
ff_cold_high_passives_high  corner's own  22.301  1.2018
==========================  ============  ======  ==========

Bench latch
-----------

==========================  ============  ======
crossing                    conditions    vref_v
==========================  ============  ======
ss_hot_low                  corner's own  1.1966
ff_hot_low                  corner's own  1.1968
ff_cold_high                corner's own  1.1971
ss_cold_high                corner's own  1.1972
ss_cold_low_passives_low    corner's own  1.1964
ss_hot_low_passives_low     corner's own  1.1973
ff_hot_high_passives_high   corner's own  1.1975
ff_cold_high_passives_high  corner's own  1.1975
==========================  ============  ======

Bench psrr
----------

==========================  ===========================  ===============================  ==============================
crossing                    conditions                   vref_op_v                        psrr_1k_db
==========================  ===========================  ===============================  ==============================
ss_hot_low                  code=0.0                     1.1303                           50.03
ss_hot_low                  code=1.0                     1.1344                           50.15
ss_hot_low                  code=2.0                     1.1386                           50.072
ss_hot_low                  code=3.0                     1.1427                           50.185
ss_hot_low                  code=4.0                     1.1468                           50.003
ss_hot_low                  code=5.0                     1.151                            50.108
ss_hot_low                  code=6.0                     1.1551                           50.017
ss_hot_low                  code=7.0                     1.1592                           50.113
ss_hot_low                  code=8.0                     1.1635                           49.868
ss_hot_low                  code=9.0                     1.1676                           49.956
ss_hot_low                  code=10.0                    1.1717                           49.852
ss_hot_low                  code=11.0                    1.1759                           49.93
ss_hot_low                  code=12.0                    1.18                             49.728
ss_hot_low                  code=13.0                    1.1841                           49.794
ss_hot_low                  code=14.0                    1.1883                           49.675
ss_hot_low                  code=15.0                    1.1924                           49.728
ss_hot_low                  code=16.0                    1.1966                           49.355
ss_hot_low                  code=17.0                    1.2007                           49.396
ss_hot_low                  code=18.0                    1.2049                           49.263
ss_hot_low                  code=19.0                    1.209                            49.287
ss_hot_low                  code=20.0                    1.2132                           49.069
ss_hot_low                  code=21.0                    1.2173                           49.075
ss_hot_low                  code=22.0                    1.2214                           48.92
ss_hot_low                  code=23.0                    1.2255                           48.906
ss_hot_low                  code=24.0                    1.2297                           48.662
ss_hot_low                  code=25.0                    1.2339                           48.631
ss_hot_low                  code=26.0                    1.238                            48.451
ss_hot_low                  code=27.0                    1.2421                           48.394
ss_hot_low                  code=28.0                    1.2463                           48.143
ss_hot_low                  code=29.0                    1.2504                           48.061
ss_hot_low                  code=30.0                    1.2545                           47.845
ss_hot_low                  code=31.0                    1.2586                           47.732
ff_hot_low                  code=0.0                     1.13                             50.357
ff_hot_low                  code=1.0                     1.1342                           50.465
ff_hot_low                  code=2.0                     1.1383                           50.475
ff_hot_low                  code=3.0                     1.1425                           50.591
ff_hot_low                  code=4.0                     1.1467                           50.56
ff_hot_low                  code=5.0                     1.1508                           50.688
ff_hot_low                  code=6.0                     1.155                            50.715
ff_hot_low                  code=7.0                     1.1592                           50.856
ff_hot_low                  code=8.0                     1.1634                           50.837
ff_hot_low                  code=9.0                     1.1676                           50.998
ff_hot_low                  code=10.0                    1.1718                           51.052
ff_hot_low                  code=11.0                    1.1759                           51.235
ff_hot_low                  code=12.0                    1.1801                           51.255
ff_hot_low                  code=13.0                    1.1843                           51.463
ff_hot_low                  code=14.0                    1.1884                           51.558
ff_hot_low                  code=15.0                    1.1926                           51.801
ff_hot_low                  code=16.0                    1.1968                           51.698
ff_hot_low                  code=17.0                    1.201                            51.971
ff_hot_low                  code=18.0                    1.2052                           52.118
ff_hot_low                  code=19.0                    1.2093                           52.44
ff_hot_low                  code=20.0                    1.2135                           52.556
ff_hot_low                  code=21.0                    1.2177                           52.929
ff_hot_low                  code=22.0                    1.2218                           53.142
ff_hot_low                  code=23.0                    1.226                            53.572
ff_hot_low                  code=24.0                    1.2302                           53.747
ff_hot_low                  code=25.0                    1.2344                           54.195
ff_hot_low                  code=26.0                    1.2386                           54.368
ff_hot_low                  code=27.0                    1.2428                           54.751
ff_hot_low                  code=28.0                    1.2469                           54.605
ff_hot_low                  code=29.0                    1.2511                           54.712
ff_hot_low                  code=30.0                    1.2553                           54.315
ff_hot_low                  code=31.0                    1.2595                           53.949
ff_cold_high                code=0.0                     1.1589                           53.771
ff_cold_high                code=1.0                     1.1613                           53.834
ff_cold_high                code=2.0                     1.1636                           53.758
ff_cold_high                code=3.0                     1.166                            53.819
ff_cold_high                code=4.0                     1.1684                           53.675
ff_cold_high                code=5.0                     1.1708                           53.735
ff_cold_high                code=6.0                     1.1732                           53.66
ff_cold_high                code=7.0                     1.1756                           53.718
ff_cold_high                code=8.0                     1.178                            53.539
ff_cold_high                code=9.0                     1.1804                           53.596
ff_cold_high                code=10.0                    1.1828                           53.521
ff_cold_high                code=11.0                    1.1852                           53.576
ff_cold_high                code=12.0                    1.1876                           53.438
ff_cold_high                code=13.0                    1.19                             53.492
ff_cold_high                code=14.0                    1.1924                           53.418
ff_cold_high                code=15.0                    1.1948                           53.471
ff_cold_high                code=16.0                    1.1971                           53.259
ff_cold_high                code=17.0                    1.1995                           53.309
ff_cold_high                code=18.0                    1.2019                           53.238
ff_cold_high                code=19.0                    1.2043                           53.287
ff_cold_high                code=20.0                    1.2067                           53.157
ff_cold_high                code=21.0                    1.2091                           53.205
ff_cold_high                code=22.0                    1.2115                           53.134
ff_cold_high                code=23.0                    1.2138                           53.181
ff_cold_high                code=24.0                    1.2162                           53.021
ff_cold_high                code=25.0                    1.2186                           53.066
ff_cold_high                code=26.0                    1.221                            52.997
ff_cold_high                code=27.0                    1.2234                           53.041
ff_cold_high                code=28.0                    1.2258                           52.917
ff_cold_high                code=29.0                    1.2282                           52.96
ff_cold_high                code=30.0                    1.2306                           52.892
ff_cold_high                code=31.0                    1.2329                           52.934
ss_cold_high                code=0.0                     1.1594                           50.013
ss_cold_high                code=1.0                     1.1618                           50.09
ss_cold_high                code=2.0                     1.1642                           50.046
ss_cold_high                code=3.0                     1.1665                           50.12
ss_cold_high                code=4.0                     1.1689                           50.011
ss_cold_high                code=5.0                     1.1712                           50.083
ss_cold_high                code=6.0                     1.1736                           50.035
ss_cold_high                code=7.0                     1.1759                           50.105
ss_cold_high                code=8.0                     1.1783                           49.948
ss_cold_high                code=9.0                     1.1807                           50.015
ss_cold_high                code=10.0                    1.183                            49.964
ss_cold_high                code=11.0                    1.1854                           50.03
ss_cold_high                code=12.0                    1.1877                           49.917
ss_cold_high                code=13.0                    1.1901                           49.98
ss_cold_high                code=14.0                    1.1925                           49.926
ss_cold_high                code=15.0                    1.1948                           49.987
ss_cold_high                code=16.0                    1.1972                           49.755
ss_cold_high                code=17.0                    1.1995                           49.815
ss_cold_high                code=18.0                    1.2019                           49.762
ss_cold_high                code=19.0                    1.2042                           49.82
ss_cold_high                code=20.0                    1.2066                           49.71
ss_cold_high                code=21.0                    1.209                            49.765
ss_cold_high                code=22.0                    1.2113                           49.711
ss_cold_high                code=23.0                    1.2137                           49.765
ss_cold_high                code=24.0                    1.2161                           49.614
ss_cold_high                code=25.0                    1.2184                           49.666
ss_cold_high                code=26.0                    1.2208                           49.61
ss_cold_high                code=27.0                    1.2231                           49.661
ss_cold_high                code=28.0                    1.2255                           49.55
ss_cold_high                code=29.0                    1.2278                           49.598
ss_cold_high                code=30.0                    1.2302                           49.542
ss_cold_high                code=31.0                    1.2325                           49.588
ss_cold_low_passives_low    code=0.0                     1.1589                           47.827
ss_cold_low_passives_low    code=1.0                     1.1613                           47.883
ss_cold_low_passives_low    code=2.0                     1.1636                           47.871
ss_cold_low_passives_low    code=3.0                     1.1659                           47.926
ss_cold_low_passives_low    code=4.0                     1.1683                           47.875
ss_cold_low_passives_low    code=5.0                     1.1706                           47.929
ss_cold_low_passives_low    code=6.0                     1.1729                           47.914
ss_cold_low_passives_low    code=7.0                     1.1753                           47.967
ss_cold_low_passives_low    code=8.0                     1.1777                           47.877
ss_cold_low_passives_low    code=9.0                     1.18                             47.929
ss_cold_low_passives_low    code=10.0                    1.1823                           47.912
ss_cold_low_passives_low    code=11.0                    1.1847                           47.962
ss_cold_low_passives_low    code=12.0                    1.187                            47.907
ss_cold_low_passives_low    code=13.0                    1.1893                           47.956
ss_cold_low_passives_low    code=14.0                    1.1917                           47.937
ss_cold_low_passives_low    code=15.0                    1.194                            47.986
ss_cold_low_passives_low    code=16.0                    1.1964                           47.797
ss_cold_low_passives_low    code=17.0                    1.1987                           47.846
ss_cold_low_passives_low    code=18.0                    1.201                            47.828
ss_cold_low_passives_low    code=19.0                    1.2034                           47.876
ss_cold_low_passives_low    code=20.0                    1.2057                           47.807
ss_cold_low_passives_low    code=21.0                    1.2081                           47.868
ss_cold_low_passives_low    code=22.0                    1.2104                           47.848
ss_cold_low_passives_low    code=23.0                    1.2127                           47.895
ss_cold_low_passives_low    code=24.0                    1.2151                           47.808
ss_cold_low_passives_low    code=25.0                    1.2174                           47.856
ss_cold_low_passives_low    code=26.0                    1.2198                           47.835
ss_cold_low_passives_low    code=27.0                    1.2221                           47.883
ss_cold_low_passives_low    code=28.0                    1.2244                           47.826
ss_cold_low_passives_low    code=29.0                    1.2268                           47.873
ss_cold_low_passives_low    code=30.0                    1.2291                           47.853
ss_cold_low_passives_low    code=31.0                    1.2314                           47.9
ss_hot_low_passives_low     code=0.0                     1.1313                           50.384
ss_hot_low_passives_low     code=1.0                     1.1353                           50.476
ss_hot_low_passives_low     code=2.0                     1.1394                           50.45
ss_hot_low_passives_low     code=3.0                     1.1435                           50.531
ss_hot_low_passives_low     code=4.0                     1.1476                           50.434
ss_hot_low_passives_low     code=5.0                     1.1517                           50.502
ss_hot_low_passives_low     code=6.0                     1.1558                           50.45
ss_hot_low_passives_low     code=7.0                     1.1599                           50.502
ss_hot_low_passives_low     code=8.0                     1.1641                           50.349
ss_hot_low_passives_low     code=9.0                     1.1681                           50.387
ss_hot_low_passives_low     code=10.0                    1.1722                           50.308
ss_hot_low_passives_low     code=11.0                    1.1763                           50.327
ss_hot_low_passives_low     code=12.0                    1.1804                           50.178
ss_hot_low_passives_low     code=13.0                    1.1845                           50.176
ss_hot_low_passives_low     code=14.0                    1.1886                           50.059
ss_hot_low_passives_low     code=15.0                    1.1927                           50.032
ss_hot_low_passives_low     code=16.0                    1.1969                           49.7
ss_hot_low_passives_low     code=17.0                    1.201                            49.654
ss_hot_low_passives_low     code=18.0                    1.2051                           49.501
ss_hot_low_passives_low     code=19.0                    1.2092                           49.422
ss_hot_low_passives_low     code=20.0                    1.2133                           49.209
ss_hot_low_passives_low     code=21.0                    1.2174                           49.098
ss_hot_low_passives_low     code=22.0                    1.2214                           48.889
ss_hot_low_passives_low     code=23.0                    1.2255                           48.737
ss_hot_low_passives_low     code=24.0                    1.2297                           48.513
ss_hot_low_passives_low     code=25.0                    1.2338                           48.328
ss_hot_low_passives_low     code=26.0                    1.2379                           48.056
ss_hot_low_passives_low     code=27.0                    1.2419                           47.823
ss_hot_low_passives_low     code=28.0                    1.246                            47.503
ss_hot_low_passives_low     code=29.0                    1.2501                           47.223
ss_hot_low_passives_low     code=30.0                    1.2542                           46.871
ss_hot_low_passives_low     code=31.0                    1.2583                           46.538
ff_hot_high_passives_high   code=0.0                     1.1303                           50.279
ff_hot_high_passives_high   code=1.0                     1.1345                           50.356
ff_hot_high_passives_high   code=2.0                     1.1387                           50.291
ff_hot_high_passives_high   code=3.0                     1.1429                           50.366
ff_hot_high_passives_high   code=4.0                     1.1471                           50.231
ff_hot_high_passives_high   code=5.0                     1.1513                           50.304
ff_hot_high_passives_high   code=6.0                     1.1555                           50.24
ff_hot_high_passives_high   code=7.0                     1.1597                           50.312
ff_hot_high_passives_high   code=8.0                     1.1639                           50.133
ff_hot_high_passives_high   code=9.0                     1.1681                           50.203
ff_hot_high_passives_high   code=10.0                    1.1723                           50.139
ff_hot_high_passives_high   code=11.0                    1.1765                           50.208
ff_hot_high_passives_high   code=12.0                    1.1808                           50.075
ff_hot_high_passives_high   code=13.0                    1.185                            50.144
ff_hot_high_passives_high   code=14.0                    1.1892                           50.079
ff_hot_high_passives_high   code=15.0                    1.1933                           50.147
ff_hot_high_passives_high   code=16.0                    1.1975                           49.905
ff_hot_high_passives_high   code=17.0                    1.2017                           49.972
ff_hot_high_passives_high   code=18.0                    1.2059                           49.909
ff_hot_high_passives_high   code=19.0                    1.2101                           49.975
ff_hot_high_passives_high   code=20.0                    1.2143                           49.848
ff_hot_high_passives_high   code=21.0                    1.2185                           49.912
ff_hot_high_passives_high   code=22.0                    1.2227                           49.85
ff_hot_high_passives_high   code=23.0                    1.2269                           49.914
ff_hot_high_passives_high   code=24.0                    1.2312                           49.749
ff_hot_high_passives_high   code=25.0                    1.2353                           49.811
ff_hot_high_passives_high   code=26.0                    1.2395                           49.751
ff_hot_high_passives_high   code=27.0                    1.2437                           49.813
ff_hot_high_passives_high   code=28.0                    1.2479                           49.691
ff_hot_high_passives_high   code=29.0                    1.2521                           49.752
ff_hot_high_passives_high   code=30.0                    1.2563                           49.693
ff_hot_high_passives_high   code=31.0                    1.2605                           49.754
ff_cold_high_passives_high  code=0.0                     1.159                            51.021
ff_cold_high_passives_high  code=1.0                     1.1614                           51.076
ff_cold_high_passives_high  code=2.0                     1.1638                           50.985
ff_cold_high_passives_high  code=3.0                     1.1662                           51.039
ff_cold_high_passives_high  code=4.0                     1.1687                           50.88
ff_cold_high_passives_high  code=5.0                     1.1711                           50.931
ff_cold_high_passives_high  code=6.0                     1.1735                           50.843
ff_cold_high_passives_high  code=7.0                     1.1759                           50.894
ff_cold_high_passives_high  code=8.0                     1.1783                           50.705
ff_cold_high_passives_high  code=9.0                     1.1807                           50.753
ff_cold_high_passives_high  code=10.0                    1.1831                           50.667
ff_cold_high_passives_high  code=11.0                    1.1855                           50.715
ff_cold_high_passives_high  code=12.0                    1.1879                           50.565
ff_cold_high_passives_high  code=13.0                    1.1904                           50.611
ff_cold_high_passives_high  code=14.0                    1.1928                           50.527
ff_cold_high_passives_high  code=15.0                    1.1952                           50.572
ff_cold_high_passives_high  code=16.0                    1.1975                           50.369
ff_cold_high_passives_high  code=17.0                    1.1999                           50.412
ff_cold_high_passives_high  code=18.0                    1.2023                           50.33
ff_cold_high_passives_high  code=19.0                    1.2047                           50.372
ff_cold_high_passives_high  code=20.0                    1.2071                           50.233
ff_cold_high_passives_high  code=21.0                    1.2095                           50.273
ff_cold_high_passives_high  code=22.0                    1.2119                           50.194
ff_cold_high_passives_high  code=23.0                    1.2144                           50.233
ff_cold_high_passives_high  code=24.0                    1.2168                           50.069
ff_cold_high_passives_high  code=25.0                    1.2192                           50.106
ff_cold_high_passives_high  code=26.0                    1.2216                           50.029
ff_cold_high_passives_high  code=27.0                    1.224                            50.066
ff_cold_high_passives_high  code=28.0                    1.2264                           49.935
ff_cold_high_passives_high  code=29.0                    1.2288                           49.971
ff_cold_high_passives_high  code=30.0                    1.2312                           49.896
ff_cold_high_passives_high  code=31.0                    1.2336                           49.93
ss_hot_low                  code=0.0 temp=125 vdd=1.62   1.1303                           50.03
ss_hot_low                  code=1.0 temp=125 vdd=1.62   1.1344                           50.15
ss_hot_low                  code=2.0 temp=125 vdd=1.62   1.1386                           50.072
ss_hot_low                  code=3.0 temp=125 vdd=1.62   1.1427                           50.185
ss_hot_low                  code=4.0 temp=125 vdd=1.62   1.1468                           50.003
ss_hot_low                  code=5.0 temp=125 vdd=1.62   1.151                            50.108
ss_hot_low                  code=6.0 temp=125 vdd=1.62   1.1551                           50.017
ss_hot_low                  code=7.0 temp=125 vdd=1.62   1.1592                           50.113
ss_hot_low                  code=8.0 temp=125 vdd=1.62   1.1635                           49.868
ss_hot_low                  code=9.0 temp=125 vdd=1.62   1.1676                           49.956
ss_hot_low                  code=10.0 temp=125 vdd=1.62  1.1717                           49.852
ss_hot_low                  code=11.0 temp=125 vdd=1.62  1.1759                           49.93
ss_hot_low                  code=12.0 temp=125 vdd=1.62  1.18                             49.728
ss_hot_low                  code=13.0 temp=125 vdd=1.62  1.1841                           49.794
ss_hot_low                  code=14.0 temp=125 vdd=1.62  1.1883                           49.675
ss_hot_low                  code=15.0 temp=125 vdd=1.62  1.1924                           49.728
ss_hot_low                  code=16.0 temp=125 vdd=1.62  1.1966                           49.355
ss_hot_low                  code=17.0 temp=125 vdd=1.62  1.2007                           49.396
ss_hot_low                  code=18.0 temp=125 vdd=1.62  1.2049                           49.263
ss_hot_low                  code=19.0 temp=125 vdd=1.62  1.209                            49.287
ss_hot_low                  code=20.0 temp=125 vdd=1.62  1.2132                           49.069
ss_hot_low                  code=21.0 temp=125 vdd=1.62  1.2173                           49.075
ss_hot_low                  code=22.0 temp=125 vdd=1.62  1.2214                           48.92
ss_hot_low                  code=23.0 temp=125 vdd=1.62  1.2255                           48.906
ss_hot_low                  code=24.0 temp=125 vdd=1.62  1.2297                           48.662
ss_hot_low                  code=25.0 temp=125 vdd=1.62  1.2339                           48.631
ss_hot_low                  code=26.0 temp=125 vdd=1.62  1.238                            48.451
ss_hot_low                  code=27.0 temp=125 vdd=1.62  1.2421                           48.394
ss_hot_low                  code=28.0 temp=125 vdd=1.62  1.2463                           48.143
ss_hot_low                  code=29.0 temp=125 vdd=1.62  1.2504                           48.061
ss_hot_low                  code=30.0 temp=125 vdd=1.62  1.2545                           47.845
ss_hot_low                  code=31.0 temp=125 vdd=1.62  1.2586                           47.732
ff_hot_low                  code=0.0 temp=125 vdd=1.62   1.13                             50.357
ff_hot_low                  code=1.0 temp=125 vdd=1.62   1.1342                           50.465
ff_hot_low                  code=2.0 temp=125 vdd=1.62   1.1383                           50.475
ff_hot_low                  code=3.0 temp=125 vdd=1.62   1.1425                           50.591
ff_hot_low                  code=4.0 temp=125 vdd=1.62   1.1467                           50.56
ff_hot_low                  code=5.0 temp=125 vdd=1.62   1.1508                           50.688
ff_hot_low                  code=6.0 temp=125 vdd=1.62   1.155                            50.715
ff_hot_low                  code=7.0 temp=125 vdd=1.62   1.1592                           50.856
ff_hot_low                  code=8.0 temp=125 vdd=1.62   1.1634                           50.837
ff_hot_low                  code=9.0 temp=125 vdd=1.62   1.1676                           50.998
ff_hot_low                  code=10.0 temp=125 vdd=1.62  1.1718                           51.052
ff_hot_low                  code=11.0 temp=125 vdd=1.62  1.1759                           51.235
ff_hot_low                  code=12.0 temp=125 vdd=1.62  1.1801                           51.255
ff_hot_low                  code=13.0 temp=125 vdd=1.62  1.1843                           51.463
ff_hot_low                  code=14.0 temp=125 vdd=1.62  1.1884                           51.558
ff_hot_low                  code=15.0 temp=125 vdd=1.62  1.1926                           51.801
ff_hot_low                  code=16.0 temp=125 vdd=1.62  1.1968                           51.698
ff_hot_low                  code=17.0 temp=125 vdd=1.62  1.201                            51.971
ff_hot_low                  code=18.0 temp=125 vdd=1.62  1.2052                           52.118
ff_hot_low                  code=19.0 temp=125 vdd=1.62  1.2093                           52.44
ff_hot_low                  code=20.0 temp=125 vdd=1.62  1.2135                           52.556
ff_hot_low                  code=21.0 temp=125 vdd=1.62  1.2177                           52.929
ff_hot_low                  code=22.0 temp=125 vdd=1.62  1.2218                           53.142
ff_hot_low                  code=23.0 temp=125 vdd=1.62  1.226                            53.572
ff_hot_low                  code=24.0 temp=125 vdd=1.62  1.2302                           53.747
ff_hot_low                  code=25.0 temp=125 vdd=1.62  1.2344                           54.195
ff_hot_low                  code=26.0 temp=125 vdd=1.62  1.2386                           54.368
ff_hot_low                  code=27.0 temp=125 vdd=1.62  1.2428                           54.751
ff_hot_low                  code=28.0 temp=125 vdd=1.62  1.2469                           54.605
ff_hot_low                  code=29.0 temp=125 vdd=1.62  1.2511                           54.712
ff_hot_low                  code=30.0 temp=125 vdd=1.62  1.2553                           54.315
ff_hot_low                  code=31.0 temp=125 vdd=1.62  1.2595                           53.949
ff_cold_high                code=0.0 temp=125 vdd=1.62   1.13                             50.357
ff_cold_high                code=1.0 temp=125 vdd=1.62   1.1342                           50.465
ff_cold_high                code=2.0 temp=125 vdd=1.62   1.1383                           50.475
ff_cold_high                code=3.0 temp=125 vdd=1.62   1.1425                           50.591
ff_cold_high                code=4.0 temp=125 vdd=1.62   1.1467                           50.56
ff_cold_high                code=5.0 temp=125 vdd=1.62   1.1508                           50.688
ff_cold_high                code=6.0 temp=125 vdd=1.62   1.155                            50.715
ff_cold_high                code=7.0 temp=125 vdd=1.62   1.1592                           50.856
ff_cold_high                code=8.0 temp=125 vdd=1.62   1.1634                           50.837
ff_cold_high                code=9.0 temp=125 vdd=1.62   1.1676                           50.998
ff_cold_high                code=10.0 temp=125 vdd=1.62  1.1718                           51.052
ff_cold_high                code=11.0 temp=125 vdd=1.62  1.1759                           51.235
ff_cold_high                code=12.0 temp=125 vdd=1.62  1.1801                           51.255
ff_cold_high                code=13.0 temp=125 vdd=1.62  1.1843                           51.463
ff_cold_high                code=14.0 temp=125 vdd=1.62  1.1884                           51.558
ff_cold_high                code=15.0 temp=125 vdd=1.62  1.1926                           51.801
ff_cold_high                code=16.0 temp=125 vdd=1.62  1.1968                           51.698
ff_cold_high                code=17.0 temp=125 vdd=1.62  1.201                            51.971
ff_cold_high                code=18.0 temp=125 vdd=1.62  1.2052                           52.118
ff_cold_high                code=19.0 temp=125 vdd=1.62  1.2093                           52.44
ff_cold_high                code=20.0 temp=125 vdd=1.62  1.2135                           52.556
ff_cold_high                code=21.0 temp=125 vdd=1.62  1.2177                           52.929
ff_cold_high                code=22.0 temp=125 vdd=1.62  1.2218                           53.142
ff_cold_high                code=23.0 temp=125 vdd=1.62  1.226                            53.572
ff_cold_high                code=24.0 temp=125 vdd=1.62  1.2302                           53.747
ff_cold_high                code=25.0 temp=125 vdd=1.62  1.2344                           54.195
ff_cold_high                code=26.0 temp=125 vdd=1.62  1.2386                           54.368
ff_cold_high                code=27.0 temp=125 vdd=1.62  1.2428                           54.751
ff_cold_high                code=28.0 temp=125 vdd=1.62  1.2469                           54.605
ff_cold_high                code=29.0 temp=125 vdd=1.62  1.2511                           54.712
ff_cold_high                code=30.0 temp=125 vdd=1.62  1.2553                           54.315
ff_cold_high                code=31.0 temp=125 vdd=1.62  1.2595                           53.949
ss_cold_high                code=0.0 temp=125 vdd=1.62   1.1303                           50.03
ss_cold_high                code=1.0 temp=125 vdd=1.62   1.1344                           50.15
ss_cold_high                code=2.0 temp=125 vdd=1.62   1.1386                           50.072
ss_cold_high                code=3.0 temp=125 vdd=1.62   1.1427                           50.185
ss_cold_high                code=4.0 temp=125 vdd=1.62   1.1468                           50.003
ss_cold_high                code=5.0 temp=125 vdd=1.62   1.151                            50.108
ss_cold_high                code=6.0 temp=125 vdd=1.62   1.1551                           50.017
ss_cold_high                code=7.0 temp=125 vdd=1.62   1.1592                           50.113
ss_cold_high                code=8.0 temp=125 vdd=1.62   1.1635                           49.868
ss_cold_high                code=9.0 temp=125 vdd=1.62   1.1676                           49.956
ss_cold_high                code=10.0 temp=125 vdd=1.62  1.1717                           49.852
ss_cold_high                code=11.0 temp=125 vdd=1.62  1.1759                           49.93
ss_cold_high                code=12.0 temp=125 vdd=1.62  1.18                             49.728
ss_cold_high                code=13.0 temp=125 vdd=1.62  1.1841                           49.794
ss_cold_high                code=14.0 temp=125 vdd=1.62  1.1883                           49.675
ss_cold_high                code=15.0 temp=125 vdd=1.62  1.1924                           49.728
ss_cold_high                code=16.0 temp=125 vdd=1.62  1.1966                           49.355
ss_cold_high                code=17.0 temp=125 vdd=1.62  1.2007                           49.396
ss_cold_high                code=18.0 temp=125 vdd=1.62  1.2049                           49.263
ss_cold_high                code=19.0 temp=125 vdd=1.62  1.209                            49.287
ss_cold_high                code=20.0 temp=125 vdd=1.62  1.2132                           49.069
ss_cold_high                code=21.0 temp=125 vdd=1.62  1.2173                           49.075
ss_cold_high                code=22.0 temp=125 vdd=1.62  1.2214                           48.92
ss_cold_high                code=23.0 temp=125 vdd=1.62  1.2255                           48.906
ss_cold_high                code=24.0 temp=125 vdd=1.62  1.2297                           48.662
ss_cold_high                code=25.0 temp=125 vdd=1.62  1.2339                           48.631
ss_cold_high                code=26.0 temp=125 vdd=1.62  1.238                            48.451
ss_cold_high                code=27.0 temp=125 vdd=1.62  1.2421                           48.394
ss_cold_high                code=28.0 temp=125 vdd=1.62  1.2463                           48.143
ss_cold_high                code=29.0 temp=125 vdd=1.62  1.2504                           48.061
ss_cold_high                code=30.0 temp=125 vdd=1.62  1.2545                           47.845
ss_cold_high                code=31.0 temp=125 vdd=1.62  1.2586                           47.732
ss_cold_low_passives_low    code=0.0 temp=125 vdd=1.62   1.1313                           50.384
ss_cold_low_passives_low    code=1.0 temp=125 vdd=1.62   1.1353                           50.476
ss_cold_low_passives_low    code=2.0 temp=125 vdd=1.62   1.1394                           50.45
ss_cold_low_passives_low    code=3.0 temp=125 vdd=1.62   1.1435                           50.531
ss_cold_low_passives_low    code=4.0 temp=125 vdd=1.62   1.1476                           50.434
ss_cold_low_passives_low    code=5.0 temp=125 vdd=1.62   1.1517                           50.502
ss_cold_low_passives_low    code=6.0 temp=125 vdd=1.62   1.1558                           50.45
ss_cold_low_passives_low    code=7.0 temp=125 vdd=1.62   1.1599                           50.502
ss_cold_low_passives_low    code=8.0 temp=125 vdd=1.62   1.1641                           50.349
ss_cold_low_passives_low    code=9.0 temp=125 vdd=1.62   1.1681                           50.387
ss_cold_low_passives_low    code=10.0 temp=125 vdd=1.62  1.1722                           50.308
ss_cold_low_passives_low    code=11.0 temp=125 vdd=1.62  1.1763                           50.327
ss_cold_low_passives_low    code=12.0 temp=125 vdd=1.62  1.1804                           50.178
ss_cold_low_passives_low    code=13.0 temp=125 vdd=1.62  1.1845                           50.176
ss_cold_low_passives_low    code=14.0 temp=125 vdd=1.62  1.1886                           50.059
ss_cold_low_passives_low    code=15.0 temp=125 vdd=1.62  1.1927                           50.032
ss_cold_low_passives_low    code=16.0 temp=125 vdd=1.62  1.1969                           49.7
ss_cold_low_passives_low    code=17.0 temp=125 vdd=1.62  1.201                            49.654
ss_cold_low_passives_low    code=18.0 temp=125 vdd=1.62  1.2051                           49.501
ss_cold_low_passives_low    code=19.0 temp=125 vdd=1.62  1.2092                           49.422
ss_cold_low_passives_low    code=20.0 temp=125 vdd=1.62  1.2133                           49.209
ss_cold_low_passives_low    code=21.0 temp=125 vdd=1.62  1.2174                           49.098
ss_cold_low_passives_low    code=22.0 temp=125 vdd=1.62  1.2214                           48.889
ss_cold_low_passives_low    code=23.0 temp=125 vdd=1.62  1.2255                           48.737
ss_cold_low_passives_low    code=24.0 temp=125 vdd=1.62  1.2297                           48.513
ss_cold_low_passives_low    code=25.0 temp=125 vdd=1.62  1.2338                           48.328
ss_cold_low_passives_low    code=26.0 temp=125 vdd=1.62  1.2379                           48.056
ss_cold_low_passives_low    code=27.0 temp=125 vdd=1.62  1.2419                           47.823
ss_cold_low_passives_low    code=28.0 temp=125 vdd=1.62  1.246                            47.503
ss_cold_low_passives_low    code=29.0 temp=125 vdd=1.62  1.2501                           47.223
ss_cold_low_passives_low    code=30.0 temp=125 vdd=1.62  1.2542                           46.871
ss_cold_low_passives_low    code=31.0 temp=125 vdd=1.62  1.2583                           46.538
ss_hot_low_passives_low     code=0.0 temp=125 vdd=1.62   1.1313                           50.384
ss_hot_low_passives_low     code=1.0 temp=125 vdd=1.62   1.1353                           50.476
ss_hot_low_passives_low     code=2.0 temp=125 vdd=1.62   1.1394                           50.45
ss_hot_low_passives_low     code=3.0 temp=125 vdd=1.62   1.1435                           50.531
ss_hot_low_passives_low     code=4.0 temp=125 vdd=1.62   1.1476                           50.434
ss_hot_low_passives_low     code=5.0 temp=125 vdd=1.62   1.1517                           50.502
ss_hot_low_passives_low     code=6.0 temp=125 vdd=1.62   1.1558                           50.45
ss_hot_low_passives_low     code=7.0 temp=125 vdd=1.62   1.1599                           50.502
ss_hot_low_passives_low     code=8.0 temp=125 vdd=1.62   1.1641                           50.349
ss_hot_low_passives_low     code=9.0 temp=125 vdd=1.62   1.1681                           50.387
ss_hot_low_passives_low     code=10.0 temp=125 vdd=1.62  1.1722                           50.308
ss_hot_low_passives_low     code=11.0 temp=125 vdd=1.62  1.1763                           50.327
ss_hot_low_passives_low     code=12.0 temp=125 vdd=1.62  1.1804                           50.178
ss_hot_low_passives_low     code=13.0 temp=125 vdd=1.62  1.1845                           50.176
ss_hot_low_passives_low     code=14.0 temp=125 vdd=1.62  1.1886                           50.059
ss_hot_low_passives_low     code=15.0 temp=125 vdd=1.62  1.1927                           50.032
ss_hot_low_passives_low     code=16.0 temp=125 vdd=1.62  1.1969                           49.7
ss_hot_low_passives_low     code=17.0 temp=125 vdd=1.62  1.201                            49.654
ss_hot_low_passives_low     code=18.0 temp=125 vdd=1.62  1.2051                           49.501
ss_hot_low_passives_low     code=19.0 temp=125 vdd=1.62  1.2092                           49.422
ss_hot_low_passives_low     code=20.0 temp=125 vdd=1.62  1.2133                           49.209
ss_hot_low_passives_low     code=21.0 temp=125 vdd=1.62  1.2174                           49.098
ss_hot_low_passives_low     code=22.0 temp=125 vdd=1.62  1.2214                           48.889
ss_hot_low_passives_low     code=23.0 temp=125 vdd=1.62  1.2255                           48.737
ss_hot_low_passives_low     code=24.0 temp=125 vdd=1.62  1.2297                           48.513
ss_hot_low_passives_low     code=25.0 temp=125 vdd=1.62  1.2338                           48.328
ss_hot_low_passives_low     code=26.0 temp=125 vdd=1.62  1.2379                           48.056
ss_hot_low_passives_low     code=27.0 temp=125 vdd=1.62  1.2419                           47.823
ss_hot_low_passives_low     code=28.0 temp=125 vdd=1.62  1.246                            47.503
ss_hot_low_passives_low     code=29.0 temp=125 vdd=1.62  1.2501                           47.223
ss_hot_low_passives_low     code=30.0 temp=125 vdd=1.62  1.2542                           46.871
ss_hot_low_passives_low     code=31.0 temp=125 vdd=1.62  1.2583                           46.538
ff_hot_high_passives_high   code=0.0 temp=125 vdd=1.62   1.1294                           49.622
ff_hot_high_passives_high   code=1.0 temp=125 vdd=1.62   1.134                            49.824
ff_hot_high_passives_high   code=2.0 temp=125 vdd=1.62   1.1378                           49.678
ff_hot_high_passives_high   code=3.0 temp=125 vdd=1.62   1.142                            49.794
ff_hot_high_passives_high   code=4.0 temp=125 vdd=1.62   1.1462                           49.667
ff_hot_high_passives_high   code=5.0 temp=125 vdd=1.62   1.1504                           49.788
ff_hot_high_passives_high   code=6.0 temp=125 vdd=1.62   1.1546                           49.746
ff_hot_high_passives_high   code=7.0 temp=125 vdd=1.62   1.1588                           49.875
ff_hot_high_passives_high   code=8.0 temp=125 vdd=1.62   1.1631                           49.725
ff_hot_high_passives_high   code=9.0 temp=125 vdd=1.62   1.1673                           49.863
ff_hot_high_passives_high   code=10.0 temp=125 vdd=1.62  1.1715                           49.836
ff_hot_high_passives_high   code=11.0 temp=125 vdd=1.62  1.1757                           49.987
ff_hot_high_passives_high   code=12.0 temp=125 vdd=1.62  1.1799                           49.887
ff_hot_high_passives_high   code=13.0 temp=125 vdd=1.62  1.1841                           50.051
ff_hot_high_passives_high   code=14.0 temp=125 vdd=1.62  1.1883                           50.045
ff_hot_high_passives_high   code=15.0 temp=125 vdd=1.62  1.1925                           50.228
ff_hot_high_passives_high   code=16.0 temp=125 vdd=1.62  1.1967                           49.988
ff_hot_high_passives_high   code=17.0 temp=125 vdd=1.62  1.2009                           50.182
ff_hot_high_passives_high   code=18.0 temp=125 vdd=1.62  1.2051                           50.201
ff_hot_high_passives_high   code=19.0 temp=125 vdd=1.62  1.2093                           50.42
ff_hot_high_passives_high   code=20.0 temp=125 vdd=1.62  1.2135                           50.355
ff_hot_high_passives_high   code=21.0 temp=125 vdd=1.62  1.2177                           50.609
ff_hot_high_passives_high   code=22.0 temp=125 vdd=1.62  1.2219                           50.659
ff_hot_high_passives_high   code=23.0 temp=125 vdd=1.62  1.2261                           50.932
ff_hot_high_passives_high   code=24.0 temp=125 vdd=1.62  1.2304                           50.871
ff_hot_high_passives_high   code=25.0 temp=125 vdd=1.62  1.2346                           51.16
ff_hot_high_passives_high   code=26.0 temp=125 vdd=1.62  1.2388                           51.213
ff_hot_high_passives_high   code=27.0 temp=125 vdd=1.62  1.243                            51.505
ff_hot_high_passives_high   code=28.0 temp=125 vdd=1.62  1.2472                           51.398
ff_hot_high_passives_high   code=29.0 temp=125 vdd=1.62  1.2514                           51.632
ff_hot_high_passives_high   code=30.0 temp=125 vdd=1.62  1.2556                           51.539
ff_hot_high_passives_high   code=31.0 temp=125 vdd=1.62  1.2598                           51.628
ff_cold_high_passives_high  code=0.0 temp=125 vdd=1.62   1.1294                           49.622
ff_cold_high_passives_high  code=1.0 temp=125 vdd=1.62   1.134                            49.824
ff_cold_high_passives_high  code=2.0 temp=125 vdd=1.62   1.1378                           49.678
ff_cold_high_passives_high  code=3.0 temp=125 vdd=1.62   1.142                            49.794
ff_cold_high_passives_high  code=4.0 temp=125 vdd=1.62   1.1462                           49.667
ff_cold_high_passives_high  code=5.0 temp=125 vdd=1.62   1.1504                           49.788
ff_cold_high_passives_high  code=6.0 temp=125 vdd=1.62   1.1546                           49.746
ff_cold_high_passives_high  code=7.0 temp=125 vdd=1.62   1.1588                           49.875
ff_cold_high_passives_high  code=8.0 temp=125 vdd=1.62   1.1631                           49.725
ff_cold_high_passives_high  code=9.0 temp=125 vdd=1.62   1.1673                           49.863
ff_cold_high_passives_high  code=10.0 temp=125 vdd=1.62  1.1715                           49.836
ff_cold_high_passives_high  code=11.0 temp=125 vdd=1.62  1.1757                           49.987
ff_cold_high_passives_high  code=12.0 temp=125 vdd=1.62  1.1799                           49.887
ff_cold_high_passives_high  code=13.0 temp=125 vdd=1.62  1.1841                           50.051
ff_cold_high_passives_high  code=14.0 temp=125 vdd=1.62  1.1883                           50.045
ff_cold_high_passives_high  code=15.0 temp=125 vdd=1.62  1.1925                           50.228
ff_cold_high_passives_high  code=16.0 temp=125 vdd=1.62  1.1967                           49.988
ff_cold_high_passives_high  code=17.0 temp=125 vdd=1.62  1.2009                           50.182
ff_cold_high_passives_high  code=18.0 temp=125 vdd=1.62  1.2051                           50.201
ff_cold_high_passives_high  code=19.0 temp=125 vdd=1.62  1.2093                           50.42
ff_cold_high_passives_high  code=20.0 temp=125 vdd=1.62  1.2135                           50.355
ff_cold_high_passives_high  code=21.0 temp=125 vdd=1.62  1.2177                           50.609
ff_cold_high_passives_high  code=22.0 temp=125 vdd=1.62  1.2219                           50.659
ff_cold_high_passives_high  code=23.0 temp=125 vdd=1.62  1.2261                           50.932
ff_cold_high_passives_high  code=24.0 temp=125 vdd=1.62  1.2304                           50.871
ff_cold_high_passives_high  code=25.0 temp=125 vdd=1.62  1.2346                           51.16
ff_cold_high_passives_high  code=26.0 temp=125 vdd=1.62  1.2388                           51.213
ff_cold_high_passives_high  code=27.0 temp=125 vdd=1.62  1.243                            51.505
ff_cold_high_passives_high  code=28.0 temp=125 vdd=1.62  1.2472                           51.398
ff_cold_high_passives_high  code=29.0 temp=125 vdd=1.62  1.2514                           51.632
ff_cold_high_passives_high  code=30.0 temp=125 vdd=1.62  1.2556                           51.539
ff_cold_high_passives_high  code=31.0 temp=125 vdd=1.62  1.2598                           51.628
ff_cold_high_passives_high  corner's own                 1.1975                           50.369
ff_cold_high_passives_high  code=0                       1.159                            51.021
ff_cold_high_passives_high  code=28                      1.2264                           49.935
ff_cold_high_passives_high  code=31                      1.2336                           49.93
ff_cold_high_passives_high  code=0 temp=125 vdd=1.62     1.1294                           49.622
ff_cold_high_passives_high  code=28 temp=125 vdd=1.62    1.2472                           51.398
ff_cold_high_passives_high  code=31 temp=125 vdd=1.62    1.2598                           51.628
ff_cold_high_passives_high  code=16 mismatch             1.1822 to 1.214 (sigma 0.00596)  49.888 to 50.902 (sigma 0.253)
==========================  ===========================  ===============================  ==============================

Bench psrr_ramp
---------------

==========================  ==========  ===============================  ==============================
crossing                    conditions  vref_v                           psrr_1k_db
==========================  ==========  ===============================  ==============================
ff_cold_high_passives_high  mismatch    1.1822 to 1.214 (sigma 0.00595)  49.888 to 50.902 (sigma 0.253)
==========================  ==========  ===============================  ==============================

Bench loop
----------

==========================  ==========  ==========  =============  ======
crossing                    conditions  dc_gain_db  crossover_khz  pm_deg
==========================  ==========  ==========  =============  ======
ss_hot_low                  code=0.0    49.186      64.786         64.758
ss_hot_low                  code=16.0   49.139      64.516         64.675
ss_hot_low                  code=31.0   49.053      63.989         65.181
ff_hot_low                  code=0.0    39.396      101.26         58.365
ff_hot_low                  code=16.0   39.313      100.6          58.262
ff_hot_low                  code=31.0   39.136      99.021         58.911
ff_cold_high                code=0.0    48.633      81.15          64.254
ff_cold_high                code=16.0   48.62       81.094         64.234
ff_cold_high                code=31.0   48.608      81.053         64.796
ss_cold_high                code=0.0    48.285      49.901         70.623
ss_cold_high                code=16.0   48.27       49.856         70.604
ss_cold_high                code=31.0   48.255      49.818         71.017
ss_cold_low_passives_low    code=0.0    48.572      73.28          65.808
ss_cold_low_passives_low    code=16.0   48.549      73.158         65.755
ss_cold_low_passives_low    code=31.0   48.523      73.013         66.179
ss_hot_low_passives_low     code=0.0    49.214      100.83         57.94
ss_hot_low_passives_low     code=16.0   49.161      100.33         57.836
ss_hot_low_passives_low     code=31.0   49.057      99.317         58.411
ff_hot_high_passives_high   code=0.0    40.79       68.943         64.401
ff_hot_high_passives_high   code=16.0   40.759      68.861         64.368
ff_hot_high_passives_high   code=31.0   40.728      68.798         65.061
ff_cold_high_passives_high  code=0.0    48.198      50.941         70.208
ff_cold_high_passives_high  code=16.0   48.184      50.9           70.19
ff_cold_high_passives_high  code=31.0   48.169      50.867         70.655
==========================  ==========  ==========  =============  ======

Bench trim
----------

==========================  ==========  ========  ============  ============
crossing                    conditions  span_pct  step_max_pct  step_min_pct
==========================  ==========  ========  ============  ============
ss_hot_low                  temp=27     7.9719    0.26107       0.25626
ff_hot_low                  temp=27     8.0538    0.26284       0.2587
ff_cold_high                temp=27     8.0393    0.26264       0.25842
ss_cold_high                temp=27     7.9532    0.26109       0.25523
ss_cold_low_passives_low    temp=27     7.8944    0.26169       0.2536
ss_hot_low_passives_low     temp=27     7.8944    0.26169       0.2536
ff_hot_high_passives_high   temp=27     8.0937    0.26387       0.25792
ff_cold_high_passives_high  temp=27     8.0937    0.26387       0.25792
==========================  ==========  ========  ============  ============

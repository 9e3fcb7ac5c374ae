Crossings run
=============

Typed out by ``python3 -m samref.crossings`` from the logs of
``make crossings``. Each bench ran once at each crossing below, without
mismatch, with every leaf extracted from its layout and an estimate of
the wiring between the leaves. The rows are those
of signoff/samref.toml, judged at the crossings. Rows that the configuration
holds at tt alone (vref_typical, supply_current, off_current) are judged
here at every crossing too, so a miss of theirs is a figure, not a missed row.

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
- startup_time, met on the schematic: 26.444 us (at most 50) at ss_cold_low_passives_low; 8 values from 9.744 to 26.444
- supply_current, met on the schematic: 13.86965 uA (at most 30) at ss_hot_low_passives_low; 8 values from 6.6646 to 13.87
- vref_typical, met on the schematic: 1.196383 V (at least 1.194, at most 1.206) at ss_cold_low_passives_low; 8 values from 1.1964 to 1.1975
- vref_corners, met on the schematic: 1.196383 V (at least 1.176, at most 1.224) at ss_cold_low_passives_low; 8 values from 1.1964 to 1.1975
- startup_idle_current, met on the schematic: 0.2280762 uA (at most 0.3) at ff_cold_high; 8 values from 0.091898 to 0.22808
- latch_recovery, met on the schematic: 1.196383 V (at least 1.176, at most 1.224) at ss_cold_low_passives_low; 8 values from 1.1964 to 1.1975
- startup_final, met on the schematic: 1.19638 V (at least 1.176, at most 1.224) at ss_cold_low_passives_low; 8 values from 1.1964 to 1.1975
- startup_peak, met on the schematic: 1.27028 V (at most 1.32) at ss_hot_low_passives_low; 8 values from 1.2007 to 1.2703
- supply_peak, missed on the schematic: 1.36223 V (at most 1.32) at ss_cold_high edge=10n hold=10u; 32 values from 1.2204 to 1.3622, 7 outside
- supply_return, missed on the schematic: 20.6588 us (at most 20) at ss_cold_low_passives_low edge=1u hold=10u; 32 values from 10.937 to 20.659, 1 outside
- supply_step_min, met on the schematic: 1.1613 V (at least 1.14) at ss_cold_high; 8 values from 1.1613 to 1.1972
- supply_sweep_dips, met on the schematic: 17 dips (at least 17) at ss_hot_low edge=10n hold=10u; 32 values from 17 to 20
- supply_sweep_depth, met on the schematic: -5.50643e-06 V (at least -0.01, at most 0.01) at ss_cold_high edge=10n hold=50u; 32 values from -5.5064e-06 to 4.6758e-07
- supply_final, met on the schematic: 1.19638 V (at least 1.176, at most 1.224) at ss_cold_low_passives_low edge=10n hold=10u; 32 values from 1.1964 to 1.1975
- off_current, missed on the schematic: 93.52033 nA (at most 10) at ff_hot_high_passives_high; 8 values from 1.0659 to 93.52, 2 outside
- enable_time, met on the schematic: 17.4754 us (at most 50) at ss_hot_low; 8 values from 10.107 to 17.475
- enable_peak, met on the schematic: 1.26221 V (at most 1.32) at ff_hot_high_passives_high; 8 values from 1.2123 to 1.2622
- off_vref, met on the schematic: 0.009652405 mV (at most 50) at ss_hot_low; 8 values from 0.00039274 to 0.0096524
- psrr_1k, met on the schematic: 46.55236 dB (at least 45) at ss_hot_low_passives_low code=31.0; 256 values from 46.552 to 54.842
- psrr_trim_ends, met on the schematic: 46.55236 dB (at least 45) at ss_hot_low_passives_low code=31.0; 256 values from 46.552 to 54.842
- psrr_trim_ends_hot_low_supply, met on the schematic: 46.55236 dB (at least 45) at ss_cold_low_passives_low code=31.0 temp=125 vdd=1.62; 256 values from 46.552 to 54.842
- phase_margin, met on the schematic: 57.3938 degrees (at least 55) at ss_hot_low_passives_low code=16.0; 24 values from 57.394 to 72.244
- phase_margin_trim_ends, met on the schematic: 57.3938 degrees (at least 55) at ss_hot_low_passives_low code=16.0; 24 values from 57.394 to 72.244
- trim_span, met on the schematic: 7.89422 % (at least 7.75) at ss_cold_low_passives_low temp=27; 8 values from 7.8942 to 8.0936
- trim_step_max, met on the schematic: 0.263855 % (at most 0.3) at ff_hot_high_passives_high temp=27; 8 values from 0.26105 to 0.26386
- trim_step_min, met on the schematic: 0.253648 % (at least 0.2) at ss_cold_low_passives_low temp=27; 8 values from 0.25365 to 0.25865

Bench vref
----------

==========================  ============  ======  ======  ==========
crossing                    conditions    vref_v  idd_ua  startup_ua
==========================  ============  ======  ======  ==========
ss_hot_low                  corner's own  1.1966  10.404  0.11053
ff_hot_low                  corner's own  1.1968  13.722  0.17857
ff_cold_high                corner's own  1.1971  8.8303  0.22808
ss_cold_high                corner's own  1.1972  6.7022  0.16089
ss_cold_low_passives_low    corner's own  1.1964  8.7957  0.091898
ss_hot_low_passives_low     corner's own  1.1972  13.87   0.12895
ff_hot_high_passives_high   corner's own  1.1975  10.392  0.22046
ff_cold_high_passives_high  corner's own  1.1975  6.6646  0.21179
==========================  ============  ======  ======  ==========

Bench startup
-------------

==========================  ============  =========  ============  ===========
crossing                    conditions    settle_us  vref_final_v  vref_peak_v
==========================  ============  =========  ============  ===========
ss_hot_low                  corner's own  20.004     1.1966        1.2206
ff_hot_low                  corner's own  11.184     1.1968        1.2568
ff_cold_high                corner's own  11.704     1.1971        1.2229
ss_cold_high                corner's own  14.664     1.1972        1.2007
ss_cold_low_passives_low    corner's own  26.444     1.1964        1.2172
ss_hot_low_passives_low     corner's own  16.624     1.1972        1.2703
ff_hot_high_passives_high   corner's own  9.744      1.1975        1.2565
ff_cold_high_passives_high  corner's own  13.03      1.1975        1.213
==========================  ============  =========  ============  ===========

Bench supply
------------

==========================  =================  ====  ======  ===========  =========  ============  ============
crossing                    conditions         dips  peak_v  peak_dip_v   return_us  return_dip_v  vref_final_v
==========================  =================  ====  ======  ===========  =========  ============  ============
ss_hot_low                  edge=10n hold=10u  17    1.2592  0.59987      18.959     0.89989       1.1966
ss_hot_low                  edge=10n hold=50u  17    1.2437  0.79989      19.341     0.19985       1.1966
ss_hot_low                  edge=1u hold=10u   17    1.2558  0.6          18.82      0.89999       1.1966
ss_hot_low                  edge=1u hold=50u   17    1.2454  0.79999      18.953     0.3           1.1966
ff_hot_low                  edge=10n hold=10u  17    1.2789  0.69987      12.761     -2.6437e-07   1.1968
ff_hot_low                  edge=10n hold=50u  17    1.2828  0.59986      13.072     -5.3114e-07   1.1968
ff_hot_low                  edge=1u hold=10u   17    1.2774  0.7          12.41      5.0968e-08    1.1968
ff_hot_low                  edge=1u hold=50u   17    1.2783  0.6          12.71      2.3184e-09    1.1968
ff_cold_high                edge=10n hold=10u  20    1.2521  1.2999       11.056     -2.0898e-06   1.1971
ff_cold_high                edge=10n hold=50u  20    1.2505  1.2999       11.35      -6.6938e-07   1.1971
ff_cold_high                edge=1u hold=10u   20    1.2495  0.6          10.937     0.1           1.1971
ff_cold_high                edge=1u hold=50u   20    1.245   1.4999       11.422     -8.0561e-07   1.1971
ss_cold_high                edge=10n hold=10u  20    1.3622  1.2999       14.344     -5.2967e-06   1.1972
ss_cold_high                edge=10n hold=50u  20    1.3596  1.2999       14.495     -5.5064e-06   1.1972
ss_cold_high                edge=1u hold=10u   20    1.3496  1.3          14.751     1.3598e-08    1.1972
ss_cold_high                edge=1u hold=50u   20    1.3451  1.3          14.954     1.3601e-08    1.1972
ss_cold_low_passives_low    edge=10n hold=10u  17    1.269   1.0999       19.595     -1.3046e-06   1.1964
ss_cold_low_passives_low    edge=10n hold=50u  17    1.2204  -1.3024e-06  19.943     0.1           1.1964
ss_cold_low_passives_low    edge=1u hold=10u   17    1.2658  1.2          20.659     -3.7619e-08   1.1964
ss_cold_low_passives_low    edge=1u hold=50u   17    1.2275  -3.0454e-08  19.659     -3.0454e-08   1.1964
ss_hot_low_passives_low     edge=10n hold=10u  17    1.3024  0.69988      15.083     0.89992       1.1972
ss_hot_low_passives_low     edge=10n hold=50u  17    1.2613  -9.325e-07   16.28      0.19985       1.1972
ss_hot_low_passives_low     edge=1u hold=10u   17    1.3035  0.7          14.33      2.3528e-07    1.1972
ss_hot_low_passives_low     edge=1u hold=50u   17    1.2672  5.901e-08    15.312     0.3           1.1972
ff_hot_high_passives_high   edge=10n hold=10u  20    1.276   1.2999       11.31      -1.6478e-06   1.1975
ff_hot_high_passives_high   edge=10n hold=50u  20    1.2785  1.2999       11.559     -1.8364e-06   1.1975
ff_hot_high_passives_high   edge=1u hold=10u   20    1.2803  1.2999       11.21      4.6758e-07    1.1975
ff_hot_high_passives_high   edge=1u hold=50u   20    1.2821  1.2999       11.45      3.9293e-08    1.1975
ff_cold_high_passives_high  edge=10n hold=10u  20    1.3377  1.2999       13.267     -1.3922e-06   1.1975
ff_cold_high_passives_high  edge=10n hold=50u  20    1.3343  1.2999       13.523     -2.674e-06    1.1975
ff_cold_high_passives_high  edge=1u hold=10u   20    1.322   1.3          13.276     -2.5182e-07   1.1975
ff_cold_high_passives_high  edge=1u hold=50u   20    1.3185  1.3          13.272     0.1           1.1975
==========================  =================  ====  ======  ===========  =========  ============  ============

Bench enable
------------

==========================  ============  ======  ===========  =========  ===========
crossing                    conditions    off_na  off_vref_mv  settle_us  vref_peak_v
==========================  ============  ======  ===========  =========  ===========
ss_hot_low                  corner's own  6.9343  0.0096524    17.475     1.2184
ff_hot_low                  corner's own  88.907  0.0071813    12.05      1.2534
ff_cold_high                corner's own  1.4191  0.00039274   10.107     1.2293
ss_cold_high                corner's own  1.1797  0.00082479   12.659     1.2176
ss_cold_low_passives_low    corner's own  1.0659  0.00065648   16.799     1.2123
ss_hot_low_passives_low     corner's own  6.8794  0.0096477    14.315     1.2584
ff_hot_high_passives_high   corner's own  93.52   0.0063399    10.617     1.2622
ff_cold_high_passives_high  corner's own  1.3295  0.0004757    12.476     1.2342
==========================  ============  ======  ===========  =========  ===========

Bench supply_step
-----------------

==========================  ============  ==========  ============
crossing                    conditions    vref_min_v  vref_final_v
==========================  ============  ==========  ============
ss_hot_low                  corner's own  1.1966      1.1966
ff_hot_low                  corner's own  1.1968      1.1968
ff_cold_high                corner's own  1.1616      1.1967
ss_cold_high                corner's own  1.1613      1.1966
ss_cold_low_passives_low    corner's own  1.1964      1.1964
ss_hot_low_passives_low     corner's own  1.1972      1.1972
ff_hot_high_passives_high   corner's own  1.1623      1.1967
ff_cold_high_passives_high  corner's own  1.1615      1.1971
==========================  ============  ==========  ============

Bench tc
--------

==========================  ============  ======  ==========
crossing                    conditions    tc_ppm  vref_27c_v
==========================  ============  ======  ==========
ss_hot_low                  corner's own  22.936  1.201
ff_hot_low                  corner's own  24.289  1.2013
ff_cold_high                corner's own  23.824  1.2017
ss_cold_high                corner's own  22.462  1.2015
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
ss_hot_low_passives_low     corner's own  1.1972
ff_hot_high_passives_high   corner's own  1.1975
ff_cold_high_passives_high  corner's own  1.1975
==========================  ============  ======

Bench psrr
----------

==========================  ===========================  =========  ==========
crossing                    conditions                   vref_op_v  psrr_1k_db
==========================  ===========================  =========  ==========
ss_hot_low                  code=0.0                     1.1303     50.068
ss_hot_low                  code=1.0                     1.1344     50.188
ss_hot_low                  code=2.0                     1.1385     50.111
ss_hot_low                  code=3.0                     1.1427     50.224
ss_hot_low                  code=4.0                     1.1468     50.042
ss_hot_low                  code=5.0                     1.151      50.148
ss_hot_low                  code=6.0                     1.1551     50.057
ss_hot_low                  code=7.0                     1.1592     50.154
ss_hot_low                  code=8.0                     1.1634     49.908
ss_hot_low                  code=9.0                     1.1676     49.997
ss_hot_low                  code=10.0                    1.1717     49.893
ss_hot_low                  code=11.0                    1.1758     49.971
ss_hot_low                  code=12.0                    1.18       49.769
ss_hot_low                  code=13.0                    1.1841     49.836
ss_hot_low                  code=14.0                    1.1883     49.716
ss_hot_low                  code=15.0                    1.1924     49.77
ss_hot_low                  code=16.0                    1.1966     49.396
ss_hot_low                  code=17.0                    1.2007     49.436
ss_hot_low                  code=18.0                    1.2049     49.303
ss_hot_low                  code=19.0                    1.209      49.327
ss_hot_low                  code=20.0                    1.2131     49.108
ss_hot_low                  code=21.0                    1.2173     49.115
ss_hot_low                  code=22.0                    1.2214     48.959
ss_hot_low                  code=23.0                    1.2255     48.944
ss_hot_low                  code=24.0                    1.2297     48.701
ss_hot_low                  code=25.0                    1.2339     48.669
ss_hot_low                  code=26.0                    1.238      48.488
ss_hot_low                  code=27.0                    1.2421     48.431
ss_hot_low                  code=28.0                    1.2463     48.18
ss_hot_low                  code=29.0                    1.2504     48.097
ss_hot_low                  code=30.0                    1.2545     47.88
ss_hot_low                  code=31.0                    1.2586     47.766
ff_hot_low                  code=0.0                     1.13       50.377
ff_hot_low                  code=1.0                     1.1342     50.485
ff_hot_low                  code=2.0                     1.1383     50.495
ff_hot_low                  code=3.0                     1.1425     50.612
ff_hot_low                  code=4.0                     1.1467     50.582
ff_hot_low                  code=5.0                     1.1508     50.71
ff_hot_low                  code=6.0                     1.155      50.738
ff_hot_low                  code=7.0                     1.1592     50.88
ff_hot_low                  code=8.0                     1.1634     50.862
ff_hot_low                  code=9.0                     1.1676     51.024
ff_hot_low                  code=10.0                    1.1718     51.079
ff_hot_low                  code=11.0                    1.1759     51.263
ff_hot_low                  code=12.0                    1.1801     51.284
ff_hot_low                  code=13.0                    1.1843     51.494
ff_hot_low                  code=14.0                    1.1884     51.591
ff_hot_low                  code=15.0                    1.1926     51.835
ff_hot_low                  code=16.0                    1.1968     51.735
ff_hot_low                  code=17.0                    1.201      52.009
ff_hot_low                  code=18.0                    1.2051     52.159
ff_hot_low                  code=19.0                    1.2093     52.484
ff_hot_low                  code=20.0                    1.2135     52.603
ff_hot_low                  code=21.0                    1.2177     52.98
ff_hot_low                  code=22.0                    1.2218     53.198
ff_hot_low                  code=23.0                    1.226      53.634
ff_hot_low                  code=24.0                    1.2302     53.816
ff_hot_low                  code=25.0                    1.2344     54.271
ff_hot_low                  code=26.0                    1.2386     54.445
ff_hot_low                  code=27.0                    1.2428     54.842
ff_hot_low                  code=28.0                    1.2469     54.698
ff_hot_low                  code=29.0                    1.2511     54.808
ff_hot_low                  code=30.0                    1.2553     54.406
ff_hot_low                  code=31.0                    1.2595     54.033
ff_cold_high                code=0.0                     1.1589     53.679
ff_cold_high                code=1.0                     1.1613     53.741
ff_cold_high                code=2.0                     1.1636     53.664
ff_cold_high                code=3.0                     1.166      53.725
ff_cold_high                code=4.0                     1.1684     53.581
ff_cold_high                code=5.0                     1.1708     53.64
ff_cold_high                code=6.0                     1.1732     53.564
ff_cold_high                code=7.0                     1.1756     53.622
ff_cold_high                code=8.0                     1.178      53.444
ff_cold_high                code=9.0                     1.1804     53.499
ff_cold_high                code=10.0                    1.1828     53.425
ff_cold_high                code=11.0                    1.1852     53.479
ff_cold_high                code=12.0                    1.1876     53.342
ff_cold_high                code=13.0                    1.19       53.394
ff_cold_high                code=14.0                    1.1924     53.321
ff_cold_high                code=15.0                    1.1948     53.372
ff_cold_high                code=16.0                    1.1971     53.161
ff_cold_high                code=17.0                    1.1995     53.211
ff_cold_high                code=18.0                    1.2019     53.139
ff_cold_high                code=19.0                    1.2043     53.188
ff_cold_high                code=20.0                    1.2067     53.058
ff_cold_high                code=21.0                    1.2091     53.105
ff_cold_high                code=22.0                    1.2115     53.035
ff_cold_high                code=23.0                    1.2138     53.081
ff_cold_high                code=24.0                    1.2162     52.922
ff_cold_high                code=25.0                    1.2186     52.966
ff_cold_high                code=26.0                    1.221      52.897
ff_cold_high                code=27.0                    1.2234     52.94
ff_cold_high                code=28.0                    1.2258     52.817
ff_cold_high                code=29.0                    1.2282     52.859
ff_cold_high                code=30.0                    1.2306     52.791
ff_cold_high                code=31.0                    1.2329     52.832
ss_cold_high                code=0.0                     1.1594     49.422
ss_cold_high                code=1.0                     1.1618     49.49
ss_cold_high                code=2.0                     1.1642     49.442
ss_cold_high                code=3.0                     1.1665     49.508
ss_cold_high                code=4.0                     1.1689     49.4
ss_cold_high                code=5.0                     1.1712     49.463
ss_cold_high                code=6.0                     1.1736     49.412
ss_cold_high                code=7.0                     1.1759     49.473
ss_cold_high                code=8.0                     1.1783     49.321
ss_cold_high                code=9.0                     1.1807     49.38
ss_cold_high                code=10.0                    1.183      49.327
ss_cold_high                code=11.0                    1.1854     49.384
ss_cold_high                code=12.0                    1.1877     49.273
ss_cold_high                code=13.0                    1.1901     49.328
ss_cold_high                code=14.0                    1.1925     49.273
ss_cold_high                code=15.0                    1.1948     49.326
ss_cold_high                code=16.0                    1.1972     49.11
ss_cold_high                code=17.0                    1.1995     49.162
ss_cold_high                code=18.0                    1.2019     49.108
ss_cold_high                code=19.0                    1.2042     49.159
ss_cold_high                code=20.0                    1.2066     49.05
ss_cold_high                code=21.0                    1.209      49.099
ss_cold_high                code=22.0                    1.2113     49.043
ss_cold_high                code=23.0                    1.2137     49.09
ss_cold_high                code=24.0                    1.2161     48.946
ss_cold_high                code=25.0                    1.2184     48.991
ss_cold_high                code=26.0                    1.2208     48.935
ss_cold_high                code=27.0                    1.2231     48.979
ss_cold_high                code=28.0                    1.2255     48.872
ss_cold_high                code=29.0                    1.2278     48.913
ss_cold_high                code=30.0                    1.2302     48.857
ss_cold_high                code=31.0                    1.2325     48.897
ss_cold_low_passives_low    code=0.0                     1.1589     47.846
ss_cold_low_passives_low    code=1.0                     1.1613     47.909
ss_cold_low_passives_low    code=2.0                     1.1636     47.898
ss_cold_low_passives_low    code=3.0                     1.1659     47.953
ss_cold_low_passives_low    code=4.0                     1.1683     47.905
ss_cold_low_passives_low    code=5.0                     1.1706     47.956
ss_cold_low_passives_low    code=6.0                     1.1729     47.942
ss_cold_low_passives_low    code=7.0                     1.1753     47.995
ss_cold_low_passives_low    code=8.0                     1.1777     47.906
ss_cold_low_passives_low    code=9.0                     1.18       47.958
ss_cold_low_passives_low    code=10.0                    1.1823     47.941
ss_cold_low_passives_low    code=11.0                    1.1847     47.992
ss_cold_low_passives_low    code=12.0                    1.187      47.937
ss_cold_low_passives_low    code=13.0                    1.1893     47.987
ss_cold_low_passives_low    code=14.0                    1.1917     47.968
ss_cold_low_passives_low    code=15.0                    1.194      48.017
ss_cold_low_passives_low    code=16.0                    1.1964     47.828
ss_cold_low_passives_low    code=17.0                    1.1987     47.878
ss_cold_low_passives_low    code=18.0                    1.201      47.86
ss_cold_low_passives_low    code=19.0                    1.2034     47.908
ss_cold_low_passives_low    code=20.0                    1.2057     47.853
ss_cold_low_passives_low    code=21.0                    1.2081     47.901
ss_cold_low_passives_low    code=22.0                    1.2104     47.882
ss_cold_low_passives_low    code=23.0                    1.2127     47.929
ss_cold_low_passives_low    code=24.0                    1.2151     47.843
ss_cold_low_passives_low    code=25.0                    1.2174     47.89
ss_cold_low_passives_low    code=26.0                    1.2198     47.871
ss_cold_low_passives_low    code=27.0                    1.2221     47.918
ss_cold_low_passives_low    code=28.0                    1.2244     47.862
ss_cold_low_passives_low    code=29.0                    1.2268     47.91
ss_cold_low_passives_low    code=30.0                    1.2291     47.89
ss_cold_low_passives_low    code=31.0                    1.2314     47.938
ss_hot_low_passives_low     code=0.0                     1.1313     50.405
ss_hot_low_passives_low     code=1.0                     1.1353     50.497
ss_hot_low_passives_low     code=2.0                     1.1394     50.472
ss_hot_low_passives_low     code=3.0                     1.1435     50.553
ss_hot_low_passives_low     code=4.0                     1.1476     50.457
ss_hot_low_passives_low     code=5.0                     1.1517     50.524
ss_hot_low_passives_low     code=6.0                     1.1558     50.473
ss_hot_low_passives_low     code=7.0                     1.1599     50.525
ss_hot_low_passives_low     code=8.0                     1.1641     50.372
ss_hot_low_passives_low     code=9.0                     1.1681     50.411
ss_hot_low_passives_low     code=10.0                    1.1722     50.331
ss_hot_low_passives_low     code=11.0                    1.1763     50.35
ss_hot_low_passives_low     code=12.0                    1.1804     50.202
ss_hot_low_passives_low     code=13.0                    1.1845     50.2
ss_hot_low_passives_low     code=14.0                    1.1886     50.083
ss_hot_low_passives_low     code=15.0                    1.1927     50.055
ss_hot_low_passives_low     code=16.0                    1.1969     49.723
ss_hot_low_passives_low     code=17.0                    1.201      49.676
ss_hot_low_passives_low     code=18.0                    1.2051     49.523
ss_hot_low_passives_low     code=19.0                    1.2092     49.444
ss_hot_low_passives_low     code=20.0                    1.2133     49.231
ss_hot_low_passives_low     code=21.0                    1.2174     49.119
ss_hot_low_passives_low     code=22.0                    1.2214     48.909
ss_hot_low_passives_low     code=23.0                    1.2255     48.757
ss_hot_low_passives_low     code=24.0                    1.2297     48.533
ss_hot_low_passives_low     code=25.0                    1.2338     48.346
ss_hot_low_passives_low     code=26.0                    1.2379     48.074
ss_hot_low_passives_low     code=27.0                    1.2419     47.84
ss_hot_low_passives_low     code=28.0                    1.246      47.52
ss_hot_low_passives_low     code=29.0                    1.2501     47.239
ss_hot_low_passives_low     code=30.0                    1.2542     46.886
ss_hot_low_passives_low     code=31.0                    1.2583     46.552
ff_hot_high_passives_high   code=0.0                     1.1303     50.301
ff_hot_high_passives_high   code=1.0                     1.1345     50.377
ff_hot_high_passives_high   code=2.0                     1.1387     50.313
ff_hot_high_passives_high   code=3.0                     1.1429     50.388
ff_hot_high_passives_high   code=4.0                     1.1471     50.253
ff_hot_high_passives_high   code=5.0                     1.1513     50.327
ff_hot_high_passives_high   code=6.0                     1.1555     50.262
ff_hot_high_passives_high   code=7.0                     1.1597     50.334
ff_hot_high_passives_high   code=8.0                     1.1639     50.155
ff_hot_high_passives_high   code=9.0                     1.1681     50.226
ff_hot_high_passives_high   code=10.0                    1.1723     50.162
ff_hot_high_passives_high   code=11.0                    1.1765     50.232
ff_hot_high_passives_high   code=12.0                    1.1807     50.099
ff_hot_high_passives_high   code=13.0                    1.1849     50.167
ff_hot_high_passives_high   code=14.0                    1.1891     50.103
ff_hot_high_passives_high   code=15.0                    1.1933     50.171
ff_hot_high_passives_high   code=16.0                    1.1975     49.929
ff_hot_high_passives_high   code=17.0                    1.2017     49.995
ff_hot_high_passives_high   code=18.0                    1.2059     49.933
ff_hot_high_passives_high   code=19.0                    1.2101     49.999
ff_hot_high_passives_high   code=20.0                    1.2143     49.872
ff_hot_high_passives_high   code=21.0                    1.2185     49.936
ff_hot_high_passives_high   code=22.0                    1.2227     49.875
ff_hot_high_passives_high   code=23.0                    1.2269     49.939
ff_hot_high_passives_high   code=24.0                    1.2312     49.773
ff_hot_high_passives_high   code=25.0                    1.2353     49.836
ff_hot_high_passives_high   code=26.0                    1.2395     49.776
ff_hot_high_passives_high   code=27.0                    1.2437     49.838
ff_hot_high_passives_high   code=28.0                    1.2479     49.716
ff_hot_high_passives_high   code=29.0                    1.2521     49.778
ff_hot_high_passives_high   code=30.0                    1.2563     49.718
ff_hot_high_passives_high   code=31.0                    1.2605     49.78
ff_cold_high_passives_high  code=0.0                     1.159      49.043
ff_cold_high_passives_high  code=1.0                     1.1614     49.088
ff_cold_high_passives_high  code=2.0                     1.1638     49.015
ff_cold_high_passives_high  code=3.0                     1.1662     49.058
ff_cold_high_passives_high  code=4.0                     1.1687     48.929
ff_cold_high_passives_high  code=5.0                     1.1711     48.971
ff_cold_high_passives_high  code=6.0                     1.1735     48.899
ff_cold_high_passives_high  code=7.0                     1.1759     48.94
ff_cold_high_passives_high  code=8.0                     1.1783     48.786
ff_cold_high_passives_high  code=9.0                     1.1807     48.825
ff_cold_high_passives_high  code=10.0                    1.1831     48.754
ff_cold_high_passives_high  code=11.0                    1.1855     48.793
ff_cold_high_passives_high  code=12.0                    1.188      48.67
ff_cold_high_passives_high  code=13.0                    1.1904     48.706
ff_cold_high_passives_high  code=14.0                    1.1928     48.637
ff_cold_high_passives_high  code=15.0                    1.1952     48.673
ff_cold_high_passives_high  code=16.0                    1.1975     48.506
ff_cold_high_passives_high  code=17.0                    1.1999     48.54
ff_cold_high_passives_high  code=18.0                    1.2023     48.472
ff_cold_high_passives_high  code=19.0                    1.2047     48.498
ff_cold_high_passives_high  code=20.0                    1.2071     48.382
ff_cold_high_passives_high  code=21.0                    1.2095     48.414
ff_cold_high_passives_high  code=22.0                    1.2119     48.348
ff_cold_high_passives_high  code=23.0                    1.2144     48.379
ff_cold_high_passives_high  code=24.0                    1.2168     48.243
ff_cold_high_passives_high  code=25.0                    1.2192     48.273
ff_cold_high_passives_high  code=26.0                    1.2216     48.208
ff_cold_high_passives_high  code=27.0                    1.224      48.237
ff_cold_high_passives_high  code=28.0                    1.2264     48.128
ff_cold_high_passives_high  code=29.0                    1.2288     48.156
ff_cold_high_passives_high  code=30.0                    1.2312     48.092
ff_cold_high_passives_high  code=31.0                    1.2336     48.12
ss_hot_low                  code=0.0 temp=125 vdd=1.62   1.1303     50.068
ss_hot_low                  code=1.0 temp=125 vdd=1.62   1.1344     50.188
ss_hot_low                  code=2.0 temp=125 vdd=1.62   1.1385     50.111
ss_hot_low                  code=3.0 temp=125 vdd=1.62   1.1427     50.224
ss_hot_low                  code=4.0 temp=125 vdd=1.62   1.1468     50.042
ss_hot_low                  code=5.0 temp=125 vdd=1.62   1.151      50.148
ss_hot_low                  code=6.0 temp=125 vdd=1.62   1.1551     50.057
ss_hot_low                  code=7.0 temp=125 vdd=1.62   1.1592     50.154
ss_hot_low                  code=8.0 temp=125 vdd=1.62   1.1634     49.908
ss_hot_low                  code=9.0 temp=125 vdd=1.62   1.1676     49.997
ss_hot_low                  code=10.0 temp=125 vdd=1.62  1.1717     49.893
ss_hot_low                  code=11.0 temp=125 vdd=1.62  1.1758     49.971
ss_hot_low                  code=12.0 temp=125 vdd=1.62  1.18       49.769
ss_hot_low                  code=13.0 temp=125 vdd=1.62  1.1841     49.836
ss_hot_low                  code=14.0 temp=125 vdd=1.62  1.1883     49.716
ss_hot_low                  code=15.0 temp=125 vdd=1.62  1.1924     49.77
ss_hot_low                  code=16.0 temp=125 vdd=1.62  1.1966     49.396
ss_hot_low                  code=17.0 temp=125 vdd=1.62  1.2007     49.436
ss_hot_low                  code=18.0 temp=125 vdd=1.62  1.2049     49.303
ss_hot_low                  code=19.0 temp=125 vdd=1.62  1.209      49.327
ss_hot_low                  code=20.0 temp=125 vdd=1.62  1.2131     49.108
ss_hot_low                  code=21.0 temp=125 vdd=1.62  1.2173     49.115
ss_hot_low                  code=22.0 temp=125 vdd=1.62  1.2214     48.959
ss_hot_low                  code=23.0 temp=125 vdd=1.62  1.2255     48.944
ss_hot_low                  code=24.0 temp=125 vdd=1.62  1.2297     48.701
ss_hot_low                  code=25.0 temp=125 vdd=1.62  1.2339     48.669
ss_hot_low                  code=26.0 temp=125 vdd=1.62  1.238      48.488
ss_hot_low                  code=27.0 temp=125 vdd=1.62  1.2421     48.431
ss_hot_low                  code=28.0 temp=125 vdd=1.62  1.2463     48.18
ss_hot_low                  code=29.0 temp=125 vdd=1.62  1.2504     48.097
ss_hot_low                  code=30.0 temp=125 vdd=1.62  1.2545     47.88
ss_hot_low                  code=31.0 temp=125 vdd=1.62  1.2586     47.766
ff_hot_low                  code=0.0 temp=125 vdd=1.62   1.13       50.377
ff_hot_low                  code=1.0 temp=125 vdd=1.62   1.1342     50.485
ff_hot_low                  code=2.0 temp=125 vdd=1.62   1.1383     50.495
ff_hot_low                  code=3.0 temp=125 vdd=1.62   1.1425     50.612
ff_hot_low                  code=4.0 temp=125 vdd=1.62   1.1467     50.582
ff_hot_low                  code=5.0 temp=125 vdd=1.62   1.1508     50.71
ff_hot_low                  code=6.0 temp=125 vdd=1.62   1.155      50.738
ff_hot_low                  code=7.0 temp=125 vdd=1.62   1.1592     50.88
ff_hot_low                  code=8.0 temp=125 vdd=1.62   1.1634     50.862
ff_hot_low                  code=9.0 temp=125 vdd=1.62   1.1676     51.024
ff_hot_low                  code=10.0 temp=125 vdd=1.62  1.1718     51.079
ff_hot_low                  code=11.0 temp=125 vdd=1.62  1.1759     51.263
ff_hot_low                  code=12.0 temp=125 vdd=1.62  1.1801     51.284
ff_hot_low                  code=13.0 temp=125 vdd=1.62  1.1843     51.494
ff_hot_low                  code=14.0 temp=125 vdd=1.62  1.1884     51.591
ff_hot_low                  code=15.0 temp=125 vdd=1.62  1.1926     51.835
ff_hot_low                  code=16.0 temp=125 vdd=1.62  1.1968     51.735
ff_hot_low                  code=17.0 temp=125 vdd=1.62  1.201      52.009
ff_hot_low                  code=18.0 temp=125 vdd=1.62  1.2051     52.159
ff_hot_low                  code=19.0 temp=125 vdd=1.62  1.2093     52.484
ff_hot_low                  code=20.0 temp=125 vdd=1.62  1.2135     52.603
ff_hot_low                  code=21.0 temp=125 vdd=1.62  1.2177     52.98
ff_hot_low                  code=22.0 temp=125 vdd=1.62  1.2218     53.198
ff_hot_low                  code=23.0 temp=125 vdd=1.62  1.226      53.634
ff_hot_low                  code=24.0 temp=125 vdd=1.62  1.2302     53.816
ff_hot_low                  code=25.0 temp=125 vdd=1.62  1.2344     54.271
ff_hot_low                  code=26.0 temp=125 vdd=1.62  1.2386     54.445
ff_hot_low                  code=27.0 temp=125 vdd=1.62  1.2428     54.842
ff_hot_low                  code=28.0 temp=125 vdd=1.62  1.2469     54.698
ff_hot_low                  code=29.0 temp=125 vdd=1.62  1.2511     54.808
ff_hot_low                  code=30.0 temp=125 vdd=1.62  1.2553     54.406
ff_hot_low                  code=31.0 temp=125 vdd=1.62  1.2595     54.033
ff_cold_high                code=0.0 temp=125 vdd=1.62   1.13       50.377
ff_cold_high                code=1.0 temp=125 vdd=1.62   1.1342     50.485
ff_cold_high                code=2.0 temp=125 vdd=1.62   1.1383     50.495
ff_cold_high                code=3.0 temp=125 vdd=1.62   1.1425     50.612
ff_cold_high                code=4.0 temp=125 vdd=1.62   1.1467     50.582
ff_cold_high                code=5.0 temp=125 vdd=1.62   1.1508     50.71
ff_cold_high                code=6.0 temp=125 vdd=1.62   1.155      50.738
ff_cold_high                code=7.0 temp=125 vdd=1.62   1.1592     50.88
ff_cold_high                code=8.0 temp=125 vdd=1.62   1.1634     50.862
ff_cold_high                code=9.0 temp=125 vdd=1.62   1.1676     51.024
ff_cold_high                code=10.0 temp=125 vdd=1.62  1.1718     51.079
ff_cold_high                code=11.0 temp=125 vdd=1.62  1.1759     51.263
ff_cold_high                code=12.0 temp=125 vdd=1.62  1.1801     51.284
ff_cold_high                code=13.0 temp=125 vdd=1.62  1.1843     51.494
ff_cold_high                code=14.0 temp=125 vdd=1.62  1.1884     51.591
ff_cold_high                code=15.0 temp=125 vdd=1.62  1.1926     51.835
ff_cold_high                code=16.0 temp=125 vdd=1.62  1.1968     51.735
ff_cold_high                code=17.0 temp=125 vdd=1.62  1.201      52.009
ff_cold_high                code=18.0 temp=125 vdd=1.62  1.2051     52.159
ff_cold_high                code=19.0 temp=125 vdd=1.62  1.2093     52.484
ff_cold_high                code=20.0 temp=125 vdd=1.62  1.2135     52.603
ff_cold_high                code=21.0 temp=125 vdd=1.62  1.2177     52.98
ff_cold_high                code=22.0 temp=125 vdd=1.62  1.2218     53.198
ff_cold_high                code=23.0 temp=125 vdd=1.62  1.226      53.634
ff_cold_high                code=24.0 temp=125 vdd=1.62  1.2302     53.816
ff_cold_high                code=25.0 temp=125 vdd=1.62  1.2344     54.271
ff_cold_high                code=26.0 temp=125 vdd=1.62  1.2386     54.445
ff_cold_high                code=27.0 temp=125 vdd=1.62  1.2428     54.842
ff_cold_high                code=28.0 temp=125 vdd=1.62  1.2469     54.698
ff_cold_high                code=29.0 temp=125 vdd=1.62  1.2511     54.808
ff_cold_high                code=30.0 temp=125 vdd=1.62  1.2553     54.406
ff_cold_high                code=31.0 temp=125 vdd=1.62  1.2595     54.033
ss_cold_high                code=0.0 temp=125 vdd=1.62   1.1303     50.068
ss_cold_high                code=1.0 temp=125 vdd=1.62   1.1344     50.188
ss_cold_high                code=2.0 temp=125 vdd=1.62   1.1385     50.111
ss_cold_high                code=3.0 temp=125 vdd=1.62   1.1427     50.224
ss_cold_high                code=4.0 temp=125 vdd=1.62   1.1468     50.042
ss_cold_high                code=5.0 temp=125 vdd=1.62   1.151      50.148
ss_cold_high                code=6.0 temp=125 vdd=1.62   1.1551     50.057
ss_cold_high                code=7.0 temp=125 vdd=1.62   1.1592     50.154
ss_cold_high                code=8.0 temp=125 vdd=1.62   1.1634     49.908
ss_cold_high                code=9.0 temp=125 vdd=1.62   1.1676     49.997
ss_cold_high                code=10.0 temp=125 vdd=1.62  1.1717     49.893
ss_cold_high                code=11.0 temp=125 vdd=1.62  1.1758     49.971
ss_cold_high                code=12.0 temp=125 vdd=1.62  1.18       49.769
ss_cold_high                code=13.0 temp=125 vdd=1.62  1.1841     49.836
ss_cold_high                code=14.0 temp=125 vdd=1.62  1.1883     49.716
ss_cold_high                code=15.0 temp=125 vdd=1.62  1.1924     49.77
ss_cold_high                code=16.0 temp=125 vdd=1.62  1.1966     49.396
ss_cold_high                code=17.0 temp=125 vdd=1.62  1.2007     49.436
ss_cold_high                code=18.0 temp=125 vdd=1.62  1.2049     49.303
ss_cold_high                code=19.0 temp=125 vdd=1.62  1.209      49.327
ss_cold_high                code=20.0 temp=125 vdd=1.62  1.2131     49.108
ss_cold_high                code=21.0 temp=125 vdd=1.62  1.2173     49.115
ss_cold_high                code=22.0 temp=125 vdd=1.62  1.2214     48.959
ss_cold_high                code=23.0 temp=125 vdd=1.62  1.2255     48.944
ss_cold_high                code=24.0 temp=125 vdd=1.62  1.2297     48.701
ss_cold_high                code=25.0 temp=125 vdd=1.62  1.2339     48.669
ss_cold_high                code=26.0 temp=125 vdd=1.62  1.238      48.488
ss_cold_high                code=27.0 temp=125 vdd=1.62  1.2421     48.431
ss_cold_high                code=28.0 temp=125 vdd=1.62  1.2463     48.18
ss_cold_high                code=29.0 temp=125 vdd=1.62  1.2504     48.097
ss_cold_high                code=30.0 temp=125 vdd=1.62  1.2545     47.88
ss_cold_high                code=31.0 temp=125 vdd=1.62  1.2586     47.766
ss_cold_low_passives_low    code=0.0 temp=125 vdd=1.62   1.1313     50.405
ss_cold_low_passives_low    code=1.0 temp=125 vdd=1.62   1.1353     50.497
ss_cold_low_passives_low    code=2.0 temp=125 vdd=1.62   1.1394     50.472
ss_cold_low_passives_low    code=3.0 temp=125 vdd=1.62   1.1435     50.553
ss_cold_low_passives_low    code=4.0 temp=125 vdd=1.62   1.1476     50.457
ss_cold_low_passives_low    code=5.0 temp=125 vdd=1.62   1.1517     50.524
ss_cold_low_passives_low    code=6.0 temp=125 vdd=1.62   1.1558     50.473
ss_cold_low_passives_low    code=7.0 temp=125 vdd=1.62   1.1599     50.525
ss_cold_low_passives_low    code=8.0 temp=125 vdd=1.62   1.1641     50.372
ss_cold_low_passives_low    code=9.0 temp=125 vdd=1.62   1.1681     50.411
ss_cold_low_passives_low    code=10.0 temp=125 vdd=1.62  1.1722     50.331
ss_cold_low_passives_low    code=11.0 temp=125 vdd=1.62  1.1763     50.35
ss_cold_low_passives_low    code=12.0 temp=125 vdd=1.62  1.1804     50.202
ss_cold_low_passives_low    code=13.0 temp=125 vdd=1.62  1.1845     50.2
ss_cold_low_passives_low    code=14.0 temp=125 vdd=1.62  1.1886     50.083
ss_cold_low_passives_low    code=15.0 temp=125 vdd=1.62  1.1927     50.055
ss_cold_low_passives_low    code=16.0 temp=125 vdd=1.62  1.1969     49.723
ss_cold_low_passives_low    code=17.0 temp=125 vdd=1.62  1.201      49.676
ss_cold_low_passives_low    code=18.0 temp=125 vdd=1.62  1.2051     49.523
ss_cold_low_passives_low    code=19.0 temp=125 vdd=1.62  1.2092     49.444
ss_cold_low_passives_low    code=20.0 temp=125 vdd=1.62  1.2133     49.231
ss_cold_low_passives_low    code=21.0 temp=125 vdd=1.62  1.2174     49.119
ss_cold_low_passives_low    code=22.0 temp=125 vdd=1.62  1.2214     48.909
ss_cold_low_passives_low    code=23.0 temp=125 vdd=1.62  1.2255     48.757
ss_cold_low_passives_low    code=24.0 temp=125 vdd=1.62  1.2297     48.533
ss_cold_low_passives_low    code=25.0 temp=125 vdd=1.62  1.2338     48.346
ss_cold_low_passives_low    code=26.0 temp=125 vdd=1.62  1.2379     48.074
ss_cold_low_passives_low    code=27.0 temp=125 vdd=1.62  1.2419     47.84
ss_cold_low_passives_low    code=28.0 temp=125 vdd=1.62  1.246      47.52
ss_cold_low_passives_low    code=29.0 temp=125 vdd=1.62  1.2501     47.239
ss_cold_low_passives_low    code=30.0 temp=125 vdd=1.62  1.2542     46.886
ss_cold_low_passives_low    code=31.0 temp=125 vdd=1.62  1.2583     46.552
ss_hot_low_passives_low     code=0.0 temp=125 vdd=1.62   1.1313     50.405
ss_hot_low_passives_low     code=1.0 temp=125 vdd=1.62   1.1353     50.497
ss_hot_low_passives_low     code=2.0 temp=125 vdd=1.62   1.1394     50.472
ss_hot_low_passives_low     code=3.0 temp=125 vdd=1.62   1.1435     50.553
ss_hot_low_passives_low     code=4.0 temp=125 vdd=1.62   1.1476     50.457
ss_hot_low_passives_low     code=5.0 temp=125 vdd=1.62   1.1517     50.524
ss_hot_low_passives_low     code=6.0 temp=125 vdd=1.62   1.1558     50.473
ss_hot_low_passives_low     code=7.0 temp=125 vdd=1.62   1.1599     50.525
ss_hot_low_passives_low     code=8.0 temp=125 vdd=1.62   1.1641     50.372
ss_hot_low_passives_low     code=9.0 temp=125 vdd=1.62   1.1681     50.411
ss_hot_low_passives_low     code=10.0 temp=125 vdd=1.62  1.1722     50.331
ss_hot_low_passives_low     code=11.0 temp=125 vdd=1.62  1.1763     50.35
ss_hot_low_passives_low     code=12.0 temp=125 vdd=1.62  1.1804     50.202
ss_hot_low_passives_low     code=13.0 temp=125 vdd=1.62  1.1845     50.2
ss_hot_low_passives_low     code=14.0 temp=125 vdd=1.62  1.1886     50.083
ss_hot_low_passives_low     code=15.0 temp=125 vdd=1.62  1.1927     50.055
ss_hot_low_passives_low     code=16.0 temp=125 vdd=1.62  1.1969     49.723
ss_hot_low_passives_low     code=17.0 temp=125 vdd=1.62  1.201      49.676
ss_hot_low_passives_low     code=18.0 temp=125 vdd=1.62  1.2051     49.523
ss_hot_low_passives_low     code=19.0 temp=125 vdd=1.62  1.2092     49.444
ss_hot_low_passives_low     code=20.0 temp=125 vdd=1.62  1.2133     49.231
ss_hot_low_passives_low     code=21.0 temp=125 vdd=1.62  1.2174     49.119
ss_hot_low_passives_low     code=22.0 temp=125 vdd=1.62  1.2214     48.909
ss_hot_low_passives_low     code=23.0 temp=125 vdd=1.62  1.2255     48.757
ss_hot_low_passives_low     code=24.0 temp=125 vdd=1.62  1.2297     48.533
ss_hot_low_passives_low     code=25.0 temp=125 vdd=1.62  1.2338     48.346
ss_hot_low_passives_low     code=26.0 temp=125 vdd=1.62  1.2379     48.074
ss_hot_low_passives_low     code=27.0 temp=125 vdd=1.62  1.2419     47.84
ss_hot_low_passives_low     code=28.0 temp=125 vdd=1.62  1.246      47.52
ss_hot_low_passives_low     code=29.0 temp=125 vdd=1.62  1.2501     47.239
ss_hot_low_passives_low     code=30.0 temp=125 vdd=1.62  1.2542     46.886
ss_hot_low_passives_low     code=31.0 temp=125 vdd=1.62  1.2583     46.552
ff_hot_high_passives_high   code=0.0 temp=125 vdd=1.62   1.1294     49.654
ff_hot_high_passives_high   code=1.0 temp=125 vdd=1.62   1.1336     49.764
ff_hot_high_passives_high   code=2.0 temp=125 vdd=1.62   1.1378     49.713
ff_hot_high_passives_high   code=3.0 temp=125 vdd=1.62   1.142      49.828
ff_hot_high_passives_high   code=4.0 temp=125 vdd=1.62   1.1462     49.702
ff_hot_high_passives_high   code=5.0 temp=125 vdd=1.62   1.1504     49.822
ff_hot_high_passives_high   code=6.0 temp=125 vdd=1.62   1.1546     49.782
ff_hot_high_passives_high   code=7.0 temp=125 vdd=1.62   1.1588     49.911
ff_hot_high_passives_high   code=8.0 temp=125 vdd=1.62   1.1631     49.762
ff_hot_high_passives_high   code=9.0 temp=125 vdd=1.62   1.1673     49.901
ff_hot_high_passives_high   code=10.0 temp=125 vdd=1.62  1.1715     49.875
ff_hot_high_passives_high   code=11.0 temp=125 vdd=1.62  1.1757     50.026
ff_hot_high_passives_high   code=12.0 temp=125 vdd=1.62  1.1799     49.927
ff_hot_high_passives_high   code=13.0 temp=125 vdd=1.62  1.1841     50.093
ff_hot_high_passives_high   code=14.0 temp=125 vdd=1.62  1.1883     50.088
ff_hot_high_passives_high   code=15.0 temp=125 vdd=1.62  1.1925     50.272
ff_hot_high_passives_high   code=16.0 temp=125 vdd=1.62  1.1967     50.032
ff_hot_high_passives_high   code=17.0 temp=125 vdd=1.62  1.2009     50.229
ff_hot_high_passives_high   code=18.0 temp=125 vdd=1.62  1.2051     50.249
ff_hot_high_passives_high   code=19.0 temp=125 vdd=1.62  1.2093     50.471
ff_hot_high_passives_high   code=20.0 temp=125 vdd=1.62  1.2135     50.417
ff_hot_high_passives_high   code=21.0 temp=125 vdd=1.62  1.2177     50.663
ff_hot_high_passives_high   code=22.0 temp=125 vdd=1.62  1.2219     50.716
ff_hot_high_passives_high   code=23.0 temp=125 vdd=1.62  1.2261     50.999
ff_hot_high_passives_high   code=24.0 temp=125 vdd=1.62  1.2304     50.934
ff_hot_high_passives_high   code=25.0 temp=125 vdd=1.62  1.2346     51.228
ff_hot_high_passives_high   code=26.0 temp=125 vdd=1.62  1.2388     51.284
ff_hot_high_passives_high   code=27.0 temp=125 vdd=1.62  1.243      51.581
ff_hot_high_passives_high   code=28.0 temp=125 vdd=1.62  1.2472     51.476
ff_hot_high_passives_high   code=29.0 temp=125 vdd=1.62  1.2514     51.715
ff_hot_high_passives_high   code=30.0 temp=125 vdd=1.62  1.2556     51.623
ff_hot_high_passives_high   code=31.0 temp=125 vdd=1.62  1.2598     51.714
ff_cold_high_passives_high  code=0.0 temp=125 vdd=1.62   1.1294     49.654
ff_cold_high_passives_high  code=1.0 temp=125 vdd=1.62   1.1336     49.764
ff_cold_high_passives_high  code=2.0 temp=125 vdd=1.62   1.1378     49.713
ff_cold_high_passives_high  code=3.0 temp=125 vdd=1.62   1.142      49.828
ff_cold_high_passives_high  code=4.0 temp=125 vdd=1.62   1.1462     49.702
ff_cold_high_passives_high  code=5.0 temp=125 vdd=1.62   1.1504     49.822
ff_cold_high_passives_high  code=6.0 temp=125 vdd=1.62   1.1546     49.782
ff_cold_high_passives_high  code=7.0 temp=125 vdd=1.62   1.1588     49.911
ff_cold_high_passives_high  code=8.0 temp=125 vdd=1.62   1.1631     49.762
ff_cold_high_passives_high  code=9.0 temp=125 vdd=1.62   1.1673     49.901
ff_cold_high_passives_high  code=10.0 temp=125 vdd=1.62  1.1715     49.875
ff_cold_high_passives_high  code=11.0 temp=125 vdd=1.62  1.1757     50.026
ff_cold_high_passives_high  code=12.0 temp=125 vdd=1.62  1.1799     49.927
ff_cold_high_passives_high  code=13.0 temp=125 vdd=1.62  1.1841     50.093
ff_cold_high_passives_high  code=14.0 temp=125 vdd=1.62  1.1883     50.088
ff_cold_high_passives_high  code=15.0 temp=125 vdd=1.62  1.1925     50.272
ff_cold_high_passives_high  code=16.0 temp=125 vdd=1.62  1.1967     50.032
ff_cold_high_passives_high  code=17.0 temp=125 vdd=1.62  1.2009     50.229
ff_cold_high_passives_high  code=18.0 temp=125 vdd=1.62  1.2051     50.249
ff_cold_high_passives_high  code=19.0 temp=125 vdd=1.62  1.2093     50.471
ff_cold_high_passives_high  code=20.0 temp=125 vdd=1.62  1.2135     50.417
ff_cold_high_passives_high  code=21.0 temp=125 vdd=1.62  1.2177     50.663
ff_cold_high_passives_high  code=22.0 temp=125 vdd=1.62  1.2219     50.716
ff_cold_high_passives_high  code=23.0 temp=125 vdd=1.62  1.2261     50.999
ff_cold_high_passives_high  code=24.0 temp=125 vdd=1.62  1.2304     50.934
ff_cold_high_passives_high  code=25.0 temp=125 vdd=1.62  1.2346     51.228
ff_cold_high_passives_high  code=26.0 temp=125 vdd=1.62  1.2388     51.284
ff_cold_high_passives_high  code=27.0 temp=125 vdd=1.62  1.243      51.581
ff_cold_high_passives_high  code=28.0 temp=125 vdd=1.62  1.2472     51.476
ff_cold_high_passives_high  code=29.0 temp=125 vdd=1.62  1.2514     51.715
ff_cold_high_passives_high  code=30.0 temp=125 vdd=1.62  1.2556     51.623
ff_cold_high_passives_high  code=31.0 temp=125 vdd=1.62  1.2598     51.714
==========================  ===========================  =========  ==========

Bench loop
----------

==========================  ==========  ==========  =============  ======
crossing                    conditions  dc_gain_db  crossover_khz  pm_deg
==========================  ==========  ==========  =============  ======
ss_hot_low                  code=0.0    49.186      65.493         64.47
ss_hot_low                  code=16.0   49.139      65.219         64.386
ss_hot_low                  code=31.0   49.053      64.685         64.896
ff_hot_low                  code=0.0    39.396      102.58         57.929
ff_hot_low                  code=16.0   39.313      101.91         57.824
ff_hot_low                  code=31.0   39.136      100.34         58.492
ff_cold_high                code=0.0    48.633      81.967         63.98
ff_cold_high                code=16.0   48.62       81.913         63.959
ff_cold_high                code=31.0   48.608      81.874         64.526
ss_cold_high                code=0.0    48.285      49.678         70.791
ss_cold_high                code=16.0   48.27       49.656         70.759
ss_cold_high                code=31.0   48.255      49.637         71.159
ss_cold_low_passives_low    code=0.0    48.572      74.349         65.425
ss_cold_low_passives_low    code=16.0   48.549      74.225         65.372
ss_cold_low_passives_low    code=31.0   48.523      74.075         65.803
ss_hot_low_passives_low     code=0.0    49.214      102.14         57.499
ss_hot_low_passives_low     code=16.0   49.161      101.64         57.394
ss_hot_low_passives_low     code=31.0   49.057      100.63         57.984
ff_hot_high_passives_high   code=0.0    40.79       69.669         64.13
ff_hot_high_passives_high   code=16.0   40.759      69.586         64.098
ff_hot_high_passives_high   code=31.0   40.728      69.521         64.798
ff_cold_high_passives_high  code=0.0    47.875      49.838         72.038
ff_cold_high_passives_high  code=16.0   48.013      49.894         71.89
ff_cold_high_passives_high  code=31.0   48.089      49.931         72.244
==========================  ==========  ==========  =============  ======

Bench trim
----------

==========================  ==========  ========  ============  ============
crossing                    conditions  span_pct  step_max_pct  step_min_pct
==========================  ==========  ========  ============  ============
ss_hot_low                  temp=27     7.9718    0.26105       0.25629
ff_hot_low                  temp=27     8.0537    0.26282       0.25865
ff_cold_high                temp=27     8.0392    0.26258       0.25855
ss_cold_high                temp=27     7.9531    0.2611        0.25566
ss_cold_low_passives_low    temp=27     7.8942    0.26168       0.25365
ss_hot_low_passives_low     temp=27     7.8942    0.26168       0.25365
ff_hot_high_passives_high   temp=27     8.0936    0.26386       0.25786
ff_cold_high_passives_high  temp=27     8.0936    0.26386       0.25786
==========================  ==========  ========  ============  ============

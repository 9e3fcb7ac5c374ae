Crossings run
=============

Typed out by ``python3 -m samref.crossings`` from the logs of
``make crossings``. Each bench ran once at each crossing below, without
mismatch, with the pnp array, the OTA pair and the mirror extracted from
their layouts and the other blocks from the schematic. The rows are those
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

- tc_mid_code, met on the schematic: 24.776 ppm/C (at most 80) at ff_hot_low; 8 values from 22.506 to 24.776
- startup_time, met on the schematic: 25.404 us (at most 50) at ss_cold_low_passives_low; 8 values from 9.564 to 25.404
- supply_current, met on the schematic: 13.86712 uA (at most 30) at ss_hot_low_passives_low; 8 values from 6.6644 to 13.867
- vref_typical, met on the schematic: 1.19527 V (at least 1.194, at most 1.206) at ss_hot_low; 8 values from 1.1953 to 1.1966
- vref_corners, met on the schematic: 1.19527 V (at least 1.176, at most 1.224) at ss_hot_low; 8 values from 1.1953 to 1.1966
- startup_idle_current, met on the schematic: 0.2276967 uA (at most 0.3) at ff_cold_high; 8 values from 0.090799 to 0.2277
- latch_recovery, met on the schematic: 1.19527 V (at least 1.176, at most 1.224) at ss_hot_low; 8 values from 1.1953 to 1.1966
- startup_final, met on the schematic: 1.19527 V (at least 1.176, at most 1.224) at ss_hot_low; 8 values from 1.1953 to 1.1966
- startup_peak, met on the schematic: 1.26523 V (at most 1.32) at ss_hot_low_passives_low; 8 values from 1.2083 to 1.2652
- supply_peak, missed on the schematic: 1.36364 V (at most 1.32) at ss_cold_high edge=1u hold=10u; 32 values from 1.2155 to 1.3636, 4 outside
- supply_return, met on the schematic: 18.233 us (at most 20) at ss_cold_low_passives_low edge=1u hold=10u; 32 values from 10.141 to 18.233
- supply_step_min, met on the schematic: 1.16125 V (at least 1.14) at ff_hot_high_passives_high; 8 values from 1.1612 to 1.1959
- supply_final, met on the schematic: 1.19527 V (at least 1.176, at most 1.224) at ss_hot_low edge=10n hold=10u; 32 values from 1.1953 to 1.1966
- off_current, missed on the schematic: 94.1973 nA (at most 10) at ff_hot_high_passives_high; 8 values from 0.90104 to 94.197, 2 outside
- enable_time, met on the schematic: 17.1968 us (at most 50) at ss_cold_low_passives_low; 8 values from 9.5326 to 17.197
- enable_peak, met on the schematic: 1.26758 V (at most 1.32) at ff_hot_high_passives_high; 8 values from 1.208 to 1.2676
- off_vref, met on the schematic: 0.01938606 mV (at most 50) at ss_hot_low; 8 values from 0.00017567 to 0.019386
- psrr_1k, met on the schematic: 47.22993 dB (at least 45) at ss_hot_low_passives_low code=31.0; 256 values from 47.23 to 56.318
- psrr_trim_ends, met on the schematic: 47.22993 dB (at least 45) at ss_hot_low_passives_low code=31.0; 256 values from 47.23 to 56.318
- psrr_trim_ends_hot_low_supply, met on the schematic: 47.22993 dB (at least 45) at ss_cold_low_passives_low code=31.0 temp=125 vdd=1.62; 256 values from 47.23 to 56.318
- phase_margin, met on the schematic: 57.5586 degrees (at least 55) at ss_hot_low_passives_low code=16.0; 24 values from 57.559 to 71.775
- phase_margin_trim_ends, met on the schematic: 57.5586 degrees (at least 55) at ss_hot_low_passives_low code=16.0; 24 values from 57.559 to 71.775
- trim_span, met on the schematic: 7.90132 % (at least 7.75) at ss_cold_low_passives_low temp=27; 8 values from 7.9013 to 8.098
- trim_step_max, met on the schematic: 0.263851 % (at most 0.3) at ff_hot_high_passives_high temp=27; 8 values from 0.25895 to 0.26385
- trim_step_min, met on the schematic: 0.254175 % (at least 0.2) at ss_cold_low_passives_low temp=27; 8 values from 0.25417 to 0.25873

Bench vref
----------

==========================  ============  ======  ======  ==========
crossing                    conditions    vref_v  idd_ua  startup_ua
==========================  ============  ======  ======  ==========
ss_hot_low                  corner's own  1.1953  10.401  0.10883
ff_hot_low                  corner's own  1.1955  13.72   0.1777
ff_cold_high                corner's own  1.1962  8.8305  0.2277
ss_cold_high                corner's own  1.1963  6.7017  0.16002
ss_cold_low_passives_low    corner's own  1.1955  8.7954  0.090799
ss_hot_low_passives_low     corner's own  1.1959  13.867  0.12692
ff_hot_high_passives_high   corner's own  1.1962  10.39   0.21967
ff_cold_high_passives_high  corner's own  1.1966  6.6644  0.21147
==========================  ============  ======  ======  ==========

Bench startup
-------------

==========================  ============  =========  ============  ===========
crossing                    conditions    settle_us  vref_final_v  vref_peak_v
==========================  ============  =========  ============  ===========
ss_hot_low                  corner's own  18.95      1.1953        1.2185
ff_hot_low                  corner's own  10.684     1.1955        1.2571
ff_cold_high                corner's own  11.084     1.1962        1.2184
ss_cold_high                corner's own  17.404     1.1963        1.2518
ss_cold_low_passives_low    corner's own  25.404     1.1955        1.2083
ss_hot_low_passives_low     corner's own  15.59      1.1959        1.2652
ff_hot_high_passives_high   corner's own  9.564      1.1962        1.2585
ff_cold_high_passives_high  corner's own  13.444     1.1966        1.2272
==========================  ============  =========  ============  ===========

Bench supply
------------

==========================  =================  ====  ======  ===========  =========  ============  ============
crossing                    conditions         dips  peak_v  peak_dip_v   return_us  return_dip_v  vref_final_v
==========================  =================  ====  ======  ===========  =========  ============  ============
ss_hot_low                  edge=10n hold=10u  17    1.2545  0.59989      16.547     0.099899      1.1953
ss_hot_low                  edge=10n hold=50u  17    1.225   1.3999       18.084     0.19985       1.1953
ss_hot_low                  edge=1u hold=10u   17    1.2506  0.6          16.24      0.89999       1.1953
ss_hot_low                  edge=1u hold=50u   17    1.2257  1.3999       17.15      0.3           1.1953
ff_hot_low                  edge=10n hold=10u  17    1.2617  0.7999       12.115     0.89994       1.1955
ff_hot_low                  edge=10n hold=50u  17    1.2575  0.1999       12.249     -3.2506e-06   1.1955
ff_hot_low                  edge=1u hold=10u   17    1.2636  0.79999      11.42      0.89998       1.1955
ff_hot_low                  edge=1u hold=50u   17    1.259   0.1          11.77      8.4301e-09    1.1955
ff_cold_high                edge=10n hold=10u  20    1.2798  1.2999       10.141     -1.0061e-06   1.1962
ff_cold_high                edge=10n hold=50u  20    1.2782  1.2999       10.289     0.099873      1.1962
ff_cold_high                edge=1u hold=10u   20    1.2592  1.2999       10.17      -2.1422e-07   1.1962
ff_cold_high                edge=1u hold=50u   20    1.258   1.2999       10.211     0.1           1.1962
ss_cold_high                edge=10n hold=10u  20    1.3558  1.2999       13.167     -2.6179e-06   1.1963
ss_cold_high                edge=10n hold=50u  20    1.2794  1.2999       13.442     -4.8105e-06   1.1963
ss_cold_high                edge=1u hold=10u   20    1.3636  1.3          13.67      -1.395e-07    1.1963
ss_cold_high                edge=1u hold=50u   20    1.3134  1.3          13.92      -1.4092e-07   1.1963
ss_cold_low_passives_low    edge=10n hold=10u  17    1.2267  1.2          17.886     -3.9084e-06   1.1955
ss_cold_low_passives_low    edge=10n hold=50u  17    1.2214  -1.8006e-06  17.516     -1.8006e-06   1.1955
ss_cold_low_passives_low    edge=1u hold=10u   17    1.2155  1.3999       18.233     -4.6643e-07   1.1955
ss_cold_low_passives_low    edge=1u hold=50u   17    1.2257  -4.7098e-07  17.63      0.3           1.1955
ss_hot_low_passives_low     edge=10n hold=10u  17    1.2965  0.6999       13.594     0.099967      1.1959
ss_hot_low_passives_low     edge=10n hold=50u  17    1.2589  -1.3661e-05  14.957     0.29991       1.1959
ss_hot_low_passives_low     edge=1u hold=10u   17    1.2937  0.79999      13.46      0.89999       1.1959
ss_hot_low_passives_low     edge=1u hold=50u   17    1.2636  6.2083e-08   13.807     0.4           1.1959
ff_hot_high_passives_high   edge=10n hold=10u  20    1.2693  1.3999       10.642     -4.3459e-06   1.1962
ff_hot_high_passives_high   edge=10n hold=50u  20    1.2719  1.2999       10.907     -4.116e-06    1.1962
ff_hot_high_passives_high   edge=1u hold=10u   20    1.2773  1.2999       10.49      3.0938e-07    1.1962
ff_hot_high_passives_high   edge=1u hold=50u   20    1.2794  1.2999       10.75      4.2203e-08    1.1962
ff_cold_high_passives_high  edge=10n hold=10u  20    1.3162  1.2999       12.33      -5.3516e-07   1.1966
ff_cold_high_passives_high  edge=10n hold=50u  20    1.3195  1.2999       12.393     0.099883      1.1966
ff_cold_high_passives_high  edge=1u hold=10u   20    1.3276  1.3          12.334     -2.406e-07    1.1966
ff_cold_high_passives_high  edge=1u hold=50u   20    1.3287  1.3          12.31      0.1           1.1966
==========================  =================  ====  ======  ===========  =========  ============  ============

Bench enable
------------

==========================  ============  =======  ===========  =========  ===========
crossing                    conditions    off_na   off_vref_mv  settle_us  vref_peak_v
==========================  ============  =======  ===========  =========  ===========
ss_hot_low                  corner's own  7.3355   0.019386     16.37      1.2185
ff_hot_low                  corner's own  89.561   0.014323     11.457     1.2526
ff_cold_high                corner's own  0.92673  0.00020044   9.5326     1.234
ss_cold_high                corner's own  0.92245  0.00027767   12.374     1.2183
ss_cold_low_passives_low    corner's own  0.90104  0.00021069   17.197     1.208
ss_hot_low_passives_low     corner's own  7.2785   0.019376     13.35      1.2583
ff_hot_high_passives_high   corner's own  94.197   0.011944     10.148     1.2676
ff_cold_high_passives_high  corner's own  1.0645   0.00017567   11.889     1.2535
==========================  ============  =======  ===========  =========  ===========

Bench supply_step
-----------------

==========================  ============  ==========  ============
crossing                    conditions    vref_min_v  vref_final_v
==========================  ============  ==========  ============
ss_hot_low                  corner's own  1.1953      1.1953
ff_hot_low                  corner's own  1.1955      1.1955
ff_cold_high                corner's own  1.1646      1.1958
ss_cold_high                corner's own  1.1619      1.1957
ss_cold_low_passives_low    corner's own  1.1955      1.1955
ss_hot_low_passives_low     corner's own  1.1959      1.1959
ff_hot_high_passives_high   corner's own  1.1612      1.1954
ff_cold_high_passives_high  corner's own  1.164       1.1962
==========================  ============  ==========  ============

Bench tc
--------

==========================  ============  ======  ==========
crossing                    conditions    tc_ppm  vref_27c_v
==========================  ============  ======  ==========
ss_hot_low                  corner's own  23.881  1.1999
ff_hot_low                  corner's own  24.776  1.2003
ff_cold_high                corner's own  22.506  1.2006
ss_cold_high                corner's own  23.416  1.2004
ss_cold_low_passives_low    corner's own  23.38   1.2
ss_hot_low_passives_low     corner's own  23.38   1.2
ff_hot_high_passives_high   corner's own  23.141  1.2007
ff_cold_high_passives_high  corner's own  23.141  1.2007
==========================  ============  ======  ==========

Bench latch
-----------

==========================  ============  ======
crossing                    conditions    vref_v
==========================  ============  ======
ss_hot_low                  corner's own  1.1953
ff_hot_low                  corner's own  1.1955
ff_cold_high                corner's own  1.1962
ss_cold_high                corner's own  1.1963
ss_cold_low_passives_low    corner's own  1.1955
ss_hot_low_passives_low     corner's own  1.1959
ff_hot_high_passives_high   corner's own  1.1962
ff_cold_high_passives_high  corner's own  1.1966
==========================  ============  ======

Bench psrr
----------

==========================  ===========================  =========  ==========
crossing                    conditions                   vref_op_v  psrr_1k_db
==========================  ===========================  =========  ==========
ss_hot_low                  code=0.0                     1.129      50.499
ss_hot_low                  code=1.0                     1.1331     50.696
ss_hot_low                  code=2.0                     1.1372     50.598
ss_hot_low                  code=3.0                     1.1414     50.791
ss_hot_low                  code=4.0                     1.1455     50.528
ss_hot_low                  code=5.0                     1.1497     50.715
ss_hot_low                  code=6.0                     1.1538     50.602
ss_hot_low                  code=7.0                     1.1579     50.784
ss_hot_low                  code=8.0                     1.1621     50.409
ss_hot_low                  code=9.0                     1.1663     50.58
ss_hot_low                  code=10.0                    1.1704     50.455
ss_hot_low                  code=11.0                    1.1745     50.618
ss_hot_low                  code=12.0                    1.1787     50.328
ss_hot_low                  code=13.0                    1.1828     50.481
ss_hot_low                  code=14.0                    1.187      50.341
ss_hot_low                  code=15.0                    1.1911     50.483
ss_hot_low                  code=16.0                    1.1953     49.917
ss_hot_low                  code=17.0                    1.1994     50.04
ss_hot_low                  code=18.0                    1.2035     49.888
ss_hot_low                  code=19.0                    1.2077     49.996
ss_hot_low                  code=20.0                    1.2118     49.688
ss_hot_low                  code=21.0                    1.2159     49.779
ss_hot_low                  code=22.0                    1.2201     49.609
ss_hot_low                  code=23.0                    1.2242     49.682
ss_hot_low                  code=24.0                    1.2284     49.284
ss_hot_low                  code=25.0                    1.2325     49.337
ss_hot_low                  code=26.0                    1.2367     49.147
ss_hot_low                  code=27.0                    1.2408     49.178
ss_hot_low                  code=28.0                    1.2449     48.84
ss_hot_low                  code=29.0                    1.249      48.847
ss_hot_low                  code=30.0                    1.2532     48.633
ss_hot_low                  code=31.0                    1.2573     48.613
ff_hot_low                  code=0.0                     1.1287     50.659
ff_hot_low                  code=1.0                     1.1328     50.814
ff_hot_low                  code=2.0                     1.137      50.827
ff_hot_low                  code=3.0                     1.1412     50.996
ff_hot_low                  code=4.0                     1.1454     50.927
ff_hot_low                  code=5.0                     1.1495     51.111
ff_hot_low                  code=6.0                     1.1537     51.146
ff_hot_low                  code=7.0                     1.1579     51.351
ff_hot_low                  code=8.0                     1.1621     51.247
ff_hot_low                  code=9.0                     1.1663     51.477
ff_hot_low                  code=10.0                    1.1704     51.544
ff_hot_low                  code=11.0                    1.1746     51.806
ff_hot_low                  code=12.0                    1.1788     51.777
ff_hot_low                  code=13.0                    1.1829     52.077
ff_hot_low                  code=14.0                    1.1871     52.195
ff_hot_low                  code=15.0                    1.1913     52.547
ff_hot_low                  code=16.0                    1.1955     52.378
ff_hot_low                  code=17.0                    1.1996     52.778
ff_hot_low                  code=18.0                    1.2038     52.965
ff_hot_low                  code=19.0                    1.208      53.446
ff_hot_low                  code=20.0                    1.2122     53.493
ff_hot_low                  code=21.0                    1.2163     54.055
ff_hot_low                  code=22.0                    1.2205     54.324
ff_hot_low                  code=23.0                    1.2247     54.991
ff_hot_low                  code=24.0                    1.2289     54.923
ff_hot_low                  code=25.0                    1.2331     55.609
ff_hot_low                  code=26.0                    1.2372     55.758
ff_hot_low                  code=27.0                    1.2414     56.318
ff_hot_low                  code=28.0                    1.2456     55.828
ff_hot_low                  code=29.0                    1.2498     55.908
ff_hot_low                  code=30.0                    1.2539     55.119
ff_hot_low                  code=31.0                    1.2581     54.49
ff_cold_high                code=0.0                     1.158      54.472
ff_cold_high                code=1.0                     1.1604     54.628
ff_cold_high                code=2.0                     1.1628     54.514
ff_cold_high                code=3.0                     1.1652     54.67
ff_cold_high                code=4.0                     1.1676     54.421
ff_cold_high                code=5.0                     1.17       54.575
ff_cold_high                code=6.0                     1.1723     54.46
ff_cold_high                code=7.0                     1.1747     54.615
ff_cold_high                code=8.0                     1.1771     54.294
ff_cold_high                code=9.0                     1.1795     54.446
ff_cold_high                code=10.0                    1.1819     54.332
ff_cold_high                code=11.0                    1.1843     54.484
ff_cold_high                code=12.0                    1.1867     54.236
ff_cold_high                code=13.0                    1.1891     54.387
ff_cold_high                code=14.0                    1.1915     54.272
ff_cold_high                code=15.0                    1.1939     54.424
ff_cold_high                code=16.0                    1.1962     54.04
ff_cold_high                code=17.0                    1.1986     54.187
ff_cold_high                code=18.0                    1.201      54.074
ff_cold_high                code=19.0                    1.2034     54.221
ff_cold_high                code=20.0                    1.2058     53.98
ff_cold_high                code=21.0                    1.2082     54.125
ff_cold_high                code=22.0                    1.2106     54.013
ff_cold_high                code=23.0                    1.2129     54.159
ff_cold_high                code=24.0                    1.2153     53.851
ff_cold_high                code=25.0                    1.2177     53.994
ff_cold_high                code=26.0                    1.2201     53.883
ff_cold_high                code=27.0                    1.2225     54.026
ff_cold_high                code=28.0                    1.2249     53.789
ff_cold_high                code=29.0                    1.2273     53.93
ff_cold_high                code=30.0                    1.2297     53.82
ff_cold_high                code=31.0                    1.232      53.962
ss_cold_high                code=0.0                     1.1586     49.707
ss_cold_high                code=1.0                     1.1609     49.847
ss_cold_high                code=2.0                     1.1633     49.77
ss_cold_high                code=3.0                     1.1656     49.91
ss_cold_high                code=4.0                     1.168      49.719
ss_cold_high                code=5.0                     1.1703     49.858
ss_cold_high                code=6.0                     1.1727     49.776
ss_cold_high                code=7.0                     1.1751     49.915
ss_cold_high                code=8.0                     1.1774     49.652
ss_cold_high                code=9.0                     1.1798     49.787
ss_cold_high                code=10.0                    1.1822     49.702
ss_cold_high                code=11.0                    1.1845     49.838
ss_cold_high                code=12.0                    1.1869     49.64
ss_cold_high                code=13.0                    1.1892     49.773
ss_cold_high                code=14.0                    1.1916     49.685
ss_cold_high                code=15.0                    1.1939     49.819
ss_cold_high                code=16.0                    1.1963     49.471
ss_cold_high                code=17.0                    1.1986     49.601
ss_cold_high                code=18.0                    1.201      49.514
ss_cold_high                code=19.0                    1.2034     49.645
ss_cold_high                code=20.0                    1.2057     49.447
ss_cold_high                code=21.0                    1.2081     49.575
ss_cold_high                code=22.0                    1.2104     49.486
ss_cold_high                code=23.0                    1.2128     49.615
ss_cold_high                code=24.0                    1.2152     49.351
ss_cold_high                code=25.0                    1.2175     49.477
ss_cold_high                code=26.0                    1.2199     49.386
ss_cold_high                code=27.0                    1.2222     49.512
ss_cold_high                code=28.0                    1.2246     49.312
ss_cold_high                code=29.0                    1.2269     49.436
ss_cold_high                code=30.0                    1.2293     49.344
ss_cold_high                code=31.0                    1.2316     49.469
ss_cold_low_passives_low    code=0.0                     1.158      48.076
ss_cold_low_passives_low    code=1.0                     1.1604     48.167
ss_cold_low_passives_low    code=2.0                     1.1627     48.151
ss_cold_low_passives_low    code=3.0                     1.165      48.237
ss_cold_low_passives_low    code=4.0                     1.1674     48.161
ss_cold_low_passives_low    code=5.0                     1.1697     48.247
ss_cold_low_passives_low    code=6.0                     1.1721     48.228
ss_cold_low_passives_low    code=7.0                     1.1744     48.313
ss_cold_low_passives_low    code=8.0                     1.1768     48.182
ss_cold_low_passives_low    code=9.0                     1.1791     48.268
ss_cold_low_passives_low    code=10.0                    1.1814     48.246
ss_cold_low_passives_low    code=11.0                    1.1838     48.332
ss_cold_low_passives_low    code=12.0                    1.1861     48.248
ss_cold_low_passives_low    code=13.0                    1.1884     48.334
ss_cold_low_passives_low    code=14.0                    1.1908     48.31
ss_cold_low_passives_low    code=15.0                    1.1931     48.397
ss_cold_low_passives_low    code=16.0                    1.1955     48.126
ss_cold_low_passives_low    code=17.0                    1.1978     48.213
ss_cold_low_passives_low    code=18.0                    1.2001     48.19
ss_cold_low_passives_low    code=19.0                    1.2025     48.276
ss_cold_low_passives_low    code=20.0                    1.2048     48.189
ss_cold_low_passives_low    code=21.0                    1.2071     48.277
ss_cold_low_passives_low    code=22.0                    1.2095     48.252
ss_cold_low_passives_low    code=23.0                    1.2118     48.341
ss_cold_low_passives_low    code=24.0                    1.2142     48.199
ss_cold_low_passives_low    code=25.0                    1.2165     48.288
ss_cold_low_passives_low    code=26.0                    1.2189     48.264
ss_cold_low_passives_low    code=27.0                    1.2212     48.355
ss_cold_low_passives_low    code=28.0                    1.2235     48.264
ss_cold_low_passives_low    code=29.0                    1.2259     48.357
ss_cold_low_passives_low    code=30.0                    1.2282     48.333
ss_cold_low_passives_low    code=31.0                    1.2305     48.428
ss_hot_low_passives_low     code=0.0                     1.13       50.586
ss_hot_low_passives_low     code=1.0                     1.134      50.724
ss_hot_low_passives_low     code=2.0                     1.1381     50.7
ss_hot_low_passives_low     code=3.0                     1.1422     50.83
ss_hot_low_passives_low     code=4.0                     1.1463     50.694
ss_hot_low_passives_low     code=5.0                     1.1504     50.813
ss_hot_low_passives_low     code=6.0                     1.1545     50.765
ss_hot_low_passives_low     code=7.0                     1.1586     50.872
ss_hot_low_passives_low     code=8.0                     1.1627     50.627
ss_hot_low_passives_low     code=9.0                     1.1668     50.721
ss_hot_low_passives_low     code=10.0                    1.1709     50.646
ss_hot_low_passives_low     code=11.0                    1.175      50.724
ss_hot_low_passives_low     code=12.0                    1.1791     50.528
ss_hot_low_passives_low     code=13.0                    1.1832     50.587
ss_hot_low_passives_low     code=14.0                    1.1873     50.48
ss_hot_low_passives_low     code=15.0                    1.1914     50.517
ss_hot_low_passives_low     code=16.0                    1.1956     50.001
ss_hot_low_passives_low     code=17.0                    1.1997     50.012
ss_hot_low_passives_low     code=18.0                    1.2038     49.871
ss_hot_low_passives_low     code=19.0                    1.2079     49.854
ss_hot_low_passives_low     code=20.0                    1.212      49.59
ss_hot_low_passives_low     code=21.0                    1.216      49.542
ss_hot_low_passives_low     code=22.0                    1.2201     49.352
ss_hot_low_passives_low     code=23.0                    1.2242     49.268
ss_hot_low_passives_low     code=24.0                    1.2284     48.902
ss_hot_low_passives_low     code=25.0                    1.2325     48.783
ss_hot_low_passives_low     code=26.0                    1.2365     48.538
ss_hot_low_passives_low     code=27.0                    1.2406     48.375
ss_hot_low_passives_low     code=28.0                    1.2447     48.005
ss_hot_low_passives_low     code=29.0                    1.2488     47.798
ss_hot_low_passives_low     code=30.0                    1.2529     47.485
ss_hot_low_passives_low     code=31.0                    1.257      47.23
ff_hot_high_passives_high   code=0.0                     1.129      50.688
ff_hot_high_passives_high   code=1.0                     1.1332     50.825
ff_hot_high_passives_high   code=2.0                     1.1374     50.738
ff_hot_high_passives_high   code=3.0                     1.1416     50.874
ff_hot_high_passives_high   code=4.0                     1.1458     50.671
ff_hot_high_passives_high   code=5.0                     1.15       50.807
ff_hot_high_passives_high   code=6.0                     1.1542     50.718
ff_hot_high_passives_high   code=7.0                     1.1584     50.853
ff_hot_high_passives_high   code=8.0                     1.1626     50.581
ff_hot_high_passives_high   code=9.0                     1.1668     50.715
ff_hot_high_passives_high   code=10.0                    1.171      50.625
ff_hot_high_passives_high   code=11.0                    1.1752     50.759
ff_hot_high_passives_high   code=12.0                    1.1794     50.555
ff_hot_high_passives_high   code=13.0                    1.1836     50.688
ff_hot_high_passives_high   code=14.0                    1.1878     50.598
ff_hot_high_passives_high   code=15.0                    1.192      50.731
ff_hot_high_passives_high   code=16.0                    1.1962     50.375
ff_hot_high_passives_high   code=17.0                    1.2004     50.506
ff_hot_high_passives_high   code=18.0                    1.2046     50.418
ff_hot_high_passives_high   code=19.0                    1.2088     50.549
ff_hot_high_passives_high   code=20.0                    1.213      50.349
ff_hot_high_passives_high   code=21.0                    1.2172     50.479
ff_hot_high_passives_high   code=22.0                    1.2214     50.391
ff_hot_high_passives_high   code=23.0                    1.2256     50.522
ff_hot_high_passives_high   code=24.0                    1.2298     50.256
ff_hot_high_passives_high   code=25.0                    1.234      50.386
ff_hot_high_passives_high   code=26.0                    1.2382     50.299
ff_hot_high_passives_high   code=27.0                    1.2424     50.429
ff_hot_high_passives_high   code=28.0                    1.2466     50.231
ff_hot_high_passives_high   code=29.0                    1.2508     50.361
ff_hot_high_passives_high   code=30.0                    1.255      50.274
ff_hot_high_passives_high   code=31.0                    1.2592     50.405
ff_cold_high_passives_high  code=0.0                     1.1581     48.758
ff_cold_high_passives_high  code=1.0                     1.1606     48.904
ff_cold_high_passives_high  code=2.0                     1.1629     48.819
ff_cold_high_passives_high  code=3.0                     1.1654     49.002
ff_cold_high_passives_high  code=4.0                     1.1677     48.823
ff_cold_high_passives_high  code=5.0                     1.1702     48.967
ff_cold_high_passives_high  code=6.0                     1.1726     48.914
ff_cold_high_passives_high  code=7.0                     1.175      49.057
ff_cold_high_passives_high  code=8.0                     1.1774     48.85
ff_cold_high_passives_high  code=9.0                     1.1798     48.988
ff_cold_high_passives_high  code=10.0                    1.1822     48.927
ff_cold_high_passives_high  code=11.0                    1.1846     49.064
ff_cold_high_passives_high  code=12.0                    1.187      48.898
ff_cold_high_passives_high  code=13.0                    1.1894     49.032
ff_cold_high_passives_high  code=14.0                    1.1919     48.964
ff_cold_high_passives_high  code=15.0                    1.1943     49.097
ff_cold_high_passives_high  code=16.0                    1.1966     48.83
ff_cold_high_passives_high  code=17.0                    1.199      48.959
ff_cold_high_passives_high  code=18.0                    1.2014     48.886
ff_cold_high_passives_high  code=19.0                    1.2038     49.014
ff_cold_high_passives_high  code=20.0                    1.2062     48.838
ff_cold_high_passives_high  code=21.0                    1.2086     48.964
ff_cold_high_passives_high  code=22.0                    1.211      48.887
ff_cold_high_passives_high  code=23.0                    1.2134     49.012
ff_cold_high_passives_high  code=24.0                    1.2159     48.782
ff_cold_high_passives_high  code=25.0                    1.2183     48.904
ff_cold_high_passives_high  code=26.0                    1.2207     48.824
ff_cold_high_passives_high  code=27.0                    1.2231     48.946
ff_cold_high_passives_high  code=28.0                    1.2255     48.764
ff_cold_high_passives_high  code=29.0                    1.2279     48.884
ff_cold_high_passives_high  code=30.0                    1.2303     48.801
ff_cold_high_passives_high  code=31.0                    1.2327     48.921
ss_hot_low                  code=0.0 temp=125 vdd=1.62   1.129      50.499
ss_hot_low                  code=1.0 temp=125 vdd=1.62   1.1331     50.696
ss_hot_low                  code=2.0 temp=125 vdd=1.62   1.1372     50.598
ss_hot_low                  code=3.0 temp=125 vdd=1.62   1.1414     50.791
ss_hot_low                  code=4.0 temp=125 vdd=1.62   1.1455     50.528
ss_hot_low                  code=5.0 temp=125 vdd=1.62   1.1497     50.715
ss_hot_low                  code=6.0 temp=125 vdd=1.62   1.1538     50.602
ss_hot_low                  code=7.0 temp=125 vdd=1.62   1.1579     50.784
ss_hot_low                  code=8.0 temp=125 vdd=1.62   1.1621     50.409
ss_hot_low                  code=9.0 temp=125 vdd=1.62   1.1663     50.58
ss_hot_low                  code=10.0 temp=125 vdd=1.62  1.1704     50.455
ss_hot_low                  code=11.0 temp=125 vdd=1.62  1.1745     50.618
ss_hot_low                  code=12.0 temp=125 vdd=1.62  1.1787     50.328
ss_hot_low                  code=13.0 temp=125 vdd=1.62  1.1828     50.481
ss_hot_low                  code=14.0 temp=125 vdd=1.62  1.187      50.341
ss_hot_low                  code=15.0 temp=125 vdd=1.62  1.1911     50.483
ss_hot_low                  code=16.0 temp=125 vdd=1.62  1.1953     49.917
ss_hot_low                  code=17.0 temp=125 vdd=1.62  1.1994     50.04
ss_hot_low                  code=18.0 temp=125 vdd=1.62  1.2035     49.888
ss_hot_low                  code=19.0 temp=125 vdd=1.62  1.2077     49.996
ss_hot_low                  code=20.0 temp=125 vdd=1.62  1.2118     49.688
ss_hot_low                  code=21.0 temp=125 vdd=1.62  1.2159     49.779
ss_hot_low                  code=22.0 temp=125 vdd=1.62  1.2201     49.609
ss_hot_low                  code=23.0 temp=125 vdd=1.62  1.2242     49.682
ss_hot_low                  code=24.0 temp=125 vdd=1.62  1.2284     49.284
ss_hot_low                  code=25.0 temp=125 vdd=1.62  1.2325     49.337
ss_hot_low                  code=26.0 temp=125 vdd=1.62  1.2367     49.147
ss_hot_low                  code=27.0 temp=125 vdd=1.62  1.2408     49.178
ss_hot_low                  code=28.0 temp=125 vdd=1.62  1.2449     48.84
ss_hot_low                  code=29.0 temp=125 vdd=1.62  1.249      48.847
ss_hot_low                  code=30.0 temp=125 vdd=1.62  1.2532     48.633
ss_hot_low                  code=31.0 temp=125 vdd=1.62  1.2573     48.613
ff_hot_low                  code=0.0 temp=125 vdd=1.62   1.1287     50.659
ff_hot_low                  code=1.0 temp=125 vdd=1.62   1.1328     50.814
ff_hot_low                  code=2.0 temp=125 vdd=1.62   1.137      50.827
ff_hot_low                  code=3.0 temp=125 vdd=1.62   1.1412     50.996
ff_hot_low                  code=4.0 temp=125 vdd=1.62   1.1454     50.927
ff_hot_low                  code=5.0 temp=125 vdd=1.62   1.1495     51.111
ff_hot_low                  code=6.0 temp=125 vdd=1.62   1.1537     51.146
ff_hot_low                  code=7.0 temp=125 vdd=1.62   1.1579     51.351
ff_hot_low                  code=8.0 temp=125 vdd=1.62   1.1621     51.247
ff_hot_low                  code=9.0 temp=125 vdd=1.62   1.1663     51.477
ff_hot_low                  code=10.0 temp=125 vdd=1.62  1.1704     51.544
ff_hot_low                  code=11.0 temp=125 vdd=1.62  1.1746     51.806
ff_hot_low                  code=12.0 temp=125 vdd=1.62  1.1788     51.777
ff_hot_low                  code=13.0 temp=125 vdd=1.62  1.1829     52.077
ff_hot_low                  code=14.0 temp=125 vdd=1.62  1.1871     52.195
ff_hot_low                  code=15.0 temp=125 vdd=1.62  1.1913     52.547
ff_hot_low                  code=16.0 temp=125 vdd=1.62  1.1955     52.378
ff_hot_low                  code=17.0 temp=125 vdd=1.62  1.1996     52.778
ff_hot_low                  code=18.0 temp=125 vdd=1.62  1.2038     52.965
ff_hot_low                  code=19.0 temp=125 vdd=1.62  1.208      53.446
ff_hot_low                  code=20.0 temp=125 vdd=1.62  1.2122     53.493
ff_hot_low                  code=21.0 temp=125 vdd=1.62  1.2163     54.055
ff_hot_low                  code=22.0 temp=125 vdd=1.62  1.2205     54.324
ff_hot_low                  code=23.0 temp=125 vdd=1.62  1.2247     54.991
ff_hot_low                  code=24.0 temp=125 vdd=1.62  1.2289     54.923
ff_hot_low                  code=25.0 temp=125 vdd=1.62  1.2331     55.609
ff_hot_low                  code=26.0 temp=125 vdd=1.62  1.2372     55.758
ff_hot_low                  code=27.0 temp=125 vdd=1.62  1.2414     56.318
ff_hot_low                  code=28.0 temp=125 vdd=1.62  1.2456     55.828
ff_hot_low                  code=29.0 temp=125 vdd=1.62  1.2498     55.908
ff_hot_low                  code=30.0 temp=125 vdd=1.62  1.2539     55.119
ff_hot_low                  code=31.0 temp=125 vdd=1.62  1.2581     54.49
ff_cold_high                code=0.0 temp=125 vdd=1.62   1.1287     50.659
ff_cold_high                code=1.0 temp=125 vdd=1.62   1.1328     50.814
ff_cold_high                code=2.0 temp=125 vdd=1.62   1.137      50.827
ff_cold_high                code=3.0 temp=125 vdd=1.62   1.1412     50.996
ff_cold_high                code=4.0 temp=125 vdd=1.62   1.1454     50.927
ff_cold_high                code=5.0 temp=125 vdd=1.62   1.1495     51.111
ff_cold_high                code=6.0 temp=125 vdd=1.62   1.1537     51.146
ff_cold_high                code=7.0 temp=125 vdd=1.62   1.1579     51.351
ff_cold_high                code=8.0 temp=125 vdd=1.62   1.1621     51.247
ff_cold_high                code=9.0 temp=125 vdd=1.62   1.1663     51.477
ff_cold_high                code=10.0 temp=125 vdd=1.62  1.1704     51.544
ff_cold_high                code=11.0 temp=125 vdd=1.62  1.1746     51.806
ff_cold_high                code=12.0 temp=125 vdd=1.62  1.1788     51.777
ff_cold_high                code=13.0 temp=125 vdd=1.62  1.1829     52.077
ff_cold_high                code=14.0 temp=125 vdd=1.62  1.1871     52.195
ff_cold_high                code=15.0 temp=125 vdd=1.62  1.1913     52.547
ff_cold_high                code=16.0 temp=125 vdd=1.62  1.1955     52.378
ff_cold_high                code=17.0 temp=125 vdd=1.62  1.1996     52.778
ff_cold_high                code=18.0 temp=125 vdd=1.62  1.2038     52.965
ff_cold_high                code=19.0 temp=125 vdd=1.62  1.208      53.446
ff_cold_high                code=20.0 temp=125 vdd=1.62  1.2122     53.493
ff_cold_high                code=21.0 temp=125 vdd=1.62  1.2163     54.055
ff_cold_high                code=22.0 temp=125 vdd=1.62  1.2205     54.324
ff_cold_high                code=23.0 temp=125 vdd=1.62  1.2247     54.991
ff_cold_high                code=24.0 temp=125 vdd=1.62  1.2289     54.923
ff_cold_high                code=25.0 temp=125 vdd=1.62  1.2331     55.609
ff_cold_high                code=26.0 temp=125 vdd=1.62  1.2372     55.758
ff_cold_high                code=27.0 temp=125 vdd=1.62  1.2414     56.318
ff_cold_high                code=28.0 temp=125 vdd=1.62  1.2456     55.828
ff_cold_high                code=29.0 temp=125 vdd=1.62  1.2498     55.908
ff_cold_high                code=30.0 temp=125 vdd=1.62  1.2539     55.119
ff_cold_high                code=31.0 temp=125 vdd=1.62  1.2581     54.49
ss_cold_high                code=0.0 temp=125 vdd=1.62   1.129      50.499
ss_cold_high                code=1.0 temp=125 vdd=1.62   1.1331     50.696
ss_cold_high                code=2.0 temp=125 vdd=1.62   1.1372     50.598
ss_cold_high                code=3.0 temp=125 vdd=1.62   1.1414     50.791
ss_cold_high                code=4.0 temp=125 vdd=1.62   1.1455     50.528
ss_cold_high                code=5.0 temp=125 vdd=1.62   1.1497     50.715
ss_cold_high                code=6.0 temp=125 vdd=1.62   1.1538     50.602
ss_cold_high                code=7.0 temp=125 vdd=1.62   1.1579     50.784
ss_cold_high                code=8.0 temp=125 vdd=1.62   1.1621     50.409
ss_cold_high                code=9.0 temp=125 vdd=1.62   1.1663     50.58
ss_cold_high                code=10.0 temp=125 vdd=1.62  1.1704     50.455
ss_cold_high                code=11.0 temp=125 vdd=1.62  1.1745     50.618
ss_cold_high                code=12.0 temp=125 vdd=1.62  1.1787     50.328
ss_cold_high                code=13.0 temp=125 vdd=1.62  1.1828     50.481
ss_cold_high                code=14.0 temp=125 vdd=1.62  1.187      50.341
ss_cold_high                code=15.0 temp=125 vdd=1.62  1.1911     50.483
ss_cold_high                code=16.0 temp=125 vdd=1.62  1.1953     49.917
ss_cold_high                code=17.0 temp=125 vdd=1.62  1.1994     50.04
ss_cold_high                code=18.0 temp=125 vdd=1.62  1.2035     49.888
ss_cold_high                code=19.0 temp=125 vdd=1.62  1.2077     49.996
ss_cold_high                code=20.0 temp=125 vdd=1.62  1.2118     49.688
ss_cold_high                code=21.0 temp=125 vdd=1.62  1.2159     49.779
ss_cold_high                code=22.0 temp=125 vdd=1.62  1.2201     49.609
ss_cold_high                code=23.0 temp=125 vdd=1.62  1.2242     49.682
ss_cold_high                code=24.0 temp=125 vdd=1.62  1.2284     49.284
ss_cold_high                code=25.0 temp=125 vdd=1.62  1.2325     49.337
ss_cold_high                code=26.0 temp=125 vdd=1.62  1.2367     49.147
ss_cold_high                code=27.0 temp=125 vdd=1.62  1.2408     49.178
ss_cold_high                code=28.0 temp=125 vdd=1.62  1.2449     48.84
ss_cold_high                code=29.0 temp=125 vdd=1.62  1.249      48.847
ss_cold_high                code=30.0 temp=125 vdd=1.62  1.2532     48.633
ss_cold_high                code=31.0 temp=125 vdd=1.62  1.2573     48.613
ss_cold_low_passives_low    code=0.0 temp=125 vdd=1.62   1.13       50.586
ss_cold_low_passives_low    code=1.0 temp=125 vdd=1.62   1.134      50.724
ss_cold_low_passives_low    code=2.0 temp=125 vdd=1.62   1.1381     50.7
ss_cold_low_passives_low    code=3.0 temp=125 vdd=1.62   1.1422     50.83
ss_cold_low_passives_low    code=4.0 temp=125 vdd=1.62   1.1463     50.694
ss_cold_low_passives_low    code=5.0 temp=125 vdd=1.62   1.1504     50.813
ss_cold_low_passives_low    code=6.0 temp=125 vdd=1.62   1.1545     50.765
ss_cold_low_passives_low    code=7.0 temp=125 vdd=1.62   1.1586     50.872
ss_cold_low_passives_low    code=8.0 temp=125 vdd=1.62   1.1627     50.627
ss_cold_low_passives_low    code=9.0 temp=125 vdd=1.62   1.1668     50.721
ss_cold_low_passives_low    code=10.0 temp=125 vdd=1.62  1.1709     50.646
ss_cold_low_passives_low    code=11.0 temp=125 vdd=1.62  1.175      50.724
ss_cold_low_passives_low    code=12.0 temp=125 vdd=1.62  1.1791     50.528
ss_cold_low_passives_low    code=13.0 temp=125 vdd=1.62  1.1832     50.587
ss_cold_low_passives_low    code=14.0 temp=125 vdd=1.62  1.1873     50.48
ss_cold_low_passives_low    code=15.0 temp=125 vdd=1.62  1.1914     50.517
ss_cold_low_passives_low    code=16.0 temp=125 vdd=1.62  1.1956     50.001
ss_cold_low_passives_low    code=17.0 temp=125 vdd=1.62  1.1997     50.012
ss_cold_low_passives_low    code=18.0 temp=125 vdd=1.62  1.2038     49.871
ss_cold_low_passives_low    code=19.0 temp=125 vdd=1.62  1.2079     49.854
ss_cold_low_passives_low    code=20.0 temp=125 vdd=1.62  1.212      49.59
ss_cold_low_passives_low    code=21.0 temp=125 vdd=1.62  1.216      49.542
ss_cold_low_passives_low    code=22.0 temp=125 vdd=1.62  1.2201     49.352
ss_cold_low_passives_low    code=23.0 temp=125 vdd=1.62  1.2242     49.268
ss_cold_low_passives_low    code=24.0 temp=125 vdd=1.62  1.2284     48.902
ss_cold_low_passives_low    code=25.0 temp=125 vdd=1.62  1.2325     48.783
ss_cold_low_passives_low    code=26.0 temp=125 vdd=1.62  1.2365     48.538
ss_cold_low_passives_low    code=27.0 temp=125 vdd=1.62  1.2406     48.375
ss_cold_low_passives_low    code=28.0 temp=125 vdd=1.62  1.2447     48.005
ss_cold_low_passives_low    code=29.0 temp=125 vdd=1.62  1.2488     47.798
ss_cold_low_passives_low    code=30.0 temp=125 vdd=1.62  1.2529     47.485
ss_cold_low_passives_low    code=31.0 temp=125 vdd=1.62  1.257      47.23
ss_hot_low_passives_low     code=0.0 temp=125 vdd=1.62   1.13       50.586
ss_hot_low_passives_low     code=1.0 temp=125 vdd=1.62   1.134      50.724
ss_hot_low_passives_low     code=2.0 temp=125 vdd=1.62   1.1381     50.7
ss_hot_low_passives_low     code=3.0 temp=125 vdd=1.62   1.1422     50.83
ss_hot_low_passives_low     code=4.0 temp=125 vdd=1.62   1.1463     50.694
ss_hot_low_passives_low     code=5.0 temp=125 vdd=1.62   1.1504     50.813
ss_hot_low_passives_low     code=6.0 temp=125 vdd=1.62   1.1545     50.765
ss_hot_low_passives_low     code=7.0 temp=125 vdd=1.62   1.1586     50.872
ss_hot_low_passives_low     code=8.0 temp=125 vdd=1.62   1.1627     50.627
ss_hot_low_passives_low     code=9.0 temp=125 vdd=1.62   1.1668     50.721
ss_hot_low_passives_low     code=10.0 temp=125 vdd=1.62  1.1709     50.646
ss_hot_low_passives_low     code=11.0 temp=125 vdd=1.62  1.175      50.724
ss_hot_low_passives_low     code=12.0 temp=125 vdd=1.62  1.1791     50.528
ss_hot_low_passives_low     code=13.0 temp=125 vdd=1.62  1.1832     50.587
ss_hot_low_passives_low     code=14.0 temp=125 vdd=1.62  1.1873     50.48
ss_hot_low_passives_low     code=15.0 temp=125 vdd=1.62  1.1914     50.517
ss_hot_low_passives_low     code=16.0 temp=125 vdd=1.62  1.1956     50.001
ss_hot_low_passives_low     code=17.0 temp=125 vdd=1.62  1.1997     50.012
ss_hot_low_passives_low     code=18.0 temp=125 vdd=1.62  1.2038     49.871
ss_hot_low_passives_low     code=19.0 temp=125 vdd=1.62  1.2079     49.854
ss_hot_low_passives_low     code=20.0 temp=125 vdd=1.62  1.212      49.59
ss_hot_low_passives_low     code=21.0 temp=125 vdd=1.62  1.216      49.542
ss_hot_low_passives_low     code=22.0 temp=125 vdd=1.62  1.2201     49.352
ss_hot_low_passives_low     code=23.0 temp=125 vdd=1.62  1.2242     49.268
ss_hot_low_passives_low     code=24.0 temp=125 vdd=1.62  1.2284     48.902
ss_hot_low_passives_low     code=25.0 temp=125 vdd=1.62  1.2325     48.783
ss_hot_low_passives_low     code=26.0 temp=125 vdd=1.62  1.2365     48.538
ss_hot_low_passives_low     code=27.0 temp=125 vdd=1.62  1.2406     48.375
ss_hot_low_passives_low     code=28.0 temp=125 vdd=1.62  1.2447     48.005
ss_hot_low_passives_low     code=29.0 temp=125 vdd=1.62  1.2488     47.798
ss_hot_low_passives_low     code=30.0 temp=125 vdd=1.62  1.2529     47.485
ss_hot_low_passives_low     code=31.0 temp=125 vdd=1.62  1.257      47.23
ff_hot_high_passives_high   code=0.0 temp=125 vdd=1.62   1.1281     50.093
ff_hot_high_passives_high   code=1.0 temp=125 vdd=1.62   1.1323     50.272
ff_hot_high_passives_high   code=2.0 temp=125 vdd=1.62   1.1365     50.206
ff_hot_high_passives_high   code=3.0 temp=125 vdd=1.62   1.1407     50.393
ff_hot_high_passives_high   code=4.0 temp=125 vdd=1.62   1.1449     50.198
ff_hot_high_passives_high   code=5.0 temp=125 vdd=1.62   1.1491     50.395
ff_hot_high_passives_high   code=6.0 temp=125 vdd=1.62   1.1533     50.34
ff_hot_high_passives_high   code=7.0 temp=125 vdd=1.62   1.1575     50.551
ff_hot_high_passives_high   code=8.0 temp=125 vdd=1.62   1.1618     50.291
ff_hot_high_passives_high   code=9.0 temp=125 vdd=1.62   1.166      50.514
ff_hot_high_passives_high   code=10.0 temp=125 vdd=1.62  1.1702     50.475
ff_hot_high_passives_high   code=11.0 temp=125 vdd=1.62  1.1744     50.72
ff_hot_high_passives_high   code=12.0 temp=125 vdd=1.62  1.1786     50.541
ff_hot_high_passives_high   code=13.0 temp=125 vdd=1.62  1.1828     50.806
ff_hot_high_passives_high   code=14.0 temp=125 vdd=1.62  1.187      50.792
ff_hot_high_passives_high   code=15.0 temp=125 vdd=1.62  1.1912     51.089
ff_hot_high_passives_high   code=16.0 temp=125 vdd=1.62  1.1954     50.719
ff_hot_high_passives_high   code=17.0 temp=125 vdd=1.62  1.1996     51.034
ff_hot_high_passives_high   code=18.0 temp=125 vdd=1.62  1.2038     51.048
ff_hot_high_passives_high   code=19.0 temp=125 vdd=1.62  1.208      51.406
ff_hot_high_passives_high   code=20.0 temp=125 vdd=1.62  1.2122     51.251
ff_hot_high_passives_high   code=21.0 temp=125 vdd=1.62  1.2164     51.648
ff_hot_high_passives_high   code=22.0 temp=125 vdd=1.62  1.2206     51.697
ff_hot_high_passives_high   code=23.0 temp=125 vdd=1.62  1.2248     52.149
ff_hot_high_passives_high   code=24.0 temp=125 vdd=1.62  1.229      51.886
ff_hot_high_passives_high   code=25.0 temp=125 vdd=1.62  1.2332     52.361
ff_hot_high_passives_high   code=26.0 temp=125 vdd=1.62  1.2374     52.392
ff_hot_high_passives_high   code=27.0 temp=125 vdd=1.62  1.2416     52.879
ff_hot_high_passives_high   code=28.0 temp=125 vdd=1.62  1.2458     52.575
ff_hot_high_passives_high   code=29.0 temp=125 vdd=1.62  1.25       52.967
ff_hot_high_passives_high   code=30.0 temp=125 vdd=1.62  1.2543     52.74
ff_hot_high_passives_high   code=31.0 temp=125 vdd=1.62  1.2585     52.888
ff_cold_high_passives_high  code=0.0 temp=125 vdd=1.62   1.1281     50.093
ff_cold_high_passives_high  code=1.0 temp=125 vdd=1.62   1.1323     50.272
ff_cold_high_passives_high  code=2.0 temp=125 vdd=1.62   1.1365     50.206
ff_cold_high_passives_high  code=3.0 temp=125 vdd=1.62   1.1407     50.393
ff_cold_high_passives_high  code=4.0 temp=125 vdd=1.62   1.1449     50.198
ff_cold_high_passives_high  code=5.0 temp=125 vdd=1.62   1.1491     50.395
ff_cold_high_passives_high  code=6.0 temp=125 vdd=1.62   1.1533     50.34
ff_cold_high_passives_high  code=7.0 temp=125 vdd=1.62   1.1575     50.551
ff_cold_high_passives_high  code=8.0 temp=125 vdd=1.62   1.1618     50.291
ff_cold_high_passives_high  code=9.0 temp=125 vdd=1.62   1.166      50.514
ff_cold_high_passives_high  code=10.0 temp=125 vdd=1.62  1.1702     50.475
ff_cold_high_passives_high  code=11.0 temp=125 vdd=1.62  1.1744     50.72
ff_cold_high_passives_high  code=12.0 temp=125 vdd=1.62  1.1786     50.541
ff_cold_high_passives_high  code=13.0 temp=125 vdd=1.62  1.1828     50.806
ff_cold_high_passives_high  code=14.0 temp=125 vdd=1.62  1.187      50.792
ff_cold_high_passives_high  code=15.0 temp=125 vdd=1.62  1.1912     51.089
ff_cold_high_passives_high  code=16.0 temp=125 vdd=1.62  1.1954     50.719
ff_cold_high_passives_high  code=17.0 temp=125 vdd=1.62  1.1996     51.034
ff_cold_high_passives_high  code=18.0 temp=125 vdd=1.62  1.2038     51.048
ff_cold_high_passives_high  code=19.0 temp=125 vdd=1.62  1.208      51.406
ff_cold_high_passives_high  code=20.0 temp=125 vdd=1.62  1.2122     51.251
ff_cold_high_passives_high  code=21.0 temp=125 vdd=1.62  1.2164     51.648
ff_cold_high_passives_high  code=22.0 temp=125 vdd=1.62  1.2206     51.697
ff_cold_high_passives_high  code=23.0 temp=125 vdd=1.62  1.2248     52.149
ff_cold_high_passives_high  code=24.0 temp=125 vdd=1.62  1.229      51.886
ff_cold_high_passives_high  code=25.0 temp=125 vdd=1.62  1.2332     52.361
ff_cold_high_passives_high  code=26.0 temp=125 vdd=1.62  1.2374     52.392
ff_cold_high_passives_high  code=27.0 temp=125 vdd=1.62  1.2416     52.879
ff_cold_high_passives_high  code=28.0 temp=125 vdd=1.62  1.2458     52.575
ff_cold_high_passives_high  code=29.0 temp=125 vdd=1.62  1.25       52.967
ff_cold_high_passives_high  code=30.0 temp=125 vdd=1.62  1.2543     52.74
ff_cold_high_passives_high  code=31.0 temp=125 vdd=1.62  1.2585     52.888
==========================  ===========================  =========  ==========

Bench loop
----------

==========================  ==========  ==========  =============  ======
crossing                    conditions  dc_gain_db  crossover_khz  pm_deg
==========================  ==========  ==========  =============  ======
ss_hot_low                  code=0.0    49.289      66.485         64.442
ss_hot_low                  code=16.0   49.242      66.204         64.358
ss_hot_low                  code=31.0   49.155      65.659         64.853
ff_hot_low                  code=0.0    39.437      103.39         58.103
ff_hot_low                  code=16.0   39.354      102.7          57.998
ff_hot_low                  code=31.0   39.177      101.11         58.639
ff_cold_high                code=0.0    48.632      82.694         64.116
ff_cold_high                code=16.0   48.619      82.634         64.097
ff_cold_high                code=31.0   48.607      82.596         64.662
ss_cold_high                code=0.0    48.274      50.013         71.043
ss_cold_high                code=16.0   48.258      50.003         71.001
ss_cold_high                code=31.0   48.243      50.001         71.383
ss_cold_low_passives_low    code=0.0    48.557      75.097         65.551
ss_cold_low_passives_low    code=16.0   48.543      74.968         65.499
ss_cold_low_passives_low    code=31.0   48.507      74.817         65.923
ss_hot_low_passives_low     code=0.0    49.302      103.06         57.662
ss_hot_low_passives_low     code=16.0   49.248      102.55         57.559
ss_hot_low_passives_low     code=31.0   49.144      101.52         58.126
ff_hot_high_passives_high   code=0.0    40.833      70.67          64.129
ff_hot_high_passives_high   code=16.0   40.802      70.58          64.101
ff_hot_high_passives_high   code=31.0   40.771      70.515         64.791
ff_cold_high_passives_high  code=0.0    46.01       50.115         71.712
ff_cold_high_passives_high  code=16.0   47.077      50.29          71.482
ff_cold_high_passives_high  code=31.0   47.598      50.439         71.775
==========================  ==========  ==========  =============  ======

Bench trim
----------

==========================  ==========  ========  ============  ============
crossing                    conditions  span_pct  step_max_pct  step_min_pct
==========================  ==========  ========  ============  ============
ss_hot_low                  temp=27     7.9787    0.26058       0.25671
ff_hot_low                  temp=27     8.0584    0.26262       0.25847
ff_cold_high                temp=27     8.0434    0.26245       0.25873
ss_cold_high                temp=27     7.9596    0.26033       0.25601
ss_cold_low_passives_low    temp=27     7.9013    0.25895       0.25417
ss_hot_low_passives_low     temp=27     7.9013    0.25895       0.25417
ff_hot_high_passives_high   temp=27     8.098     0.26385       0.25796
ff_cold_high_passives_high  temp=27     8.098     0.26385       0.25796
==========================  ==========  ========  ============  ============

Crossings run
=============

Typed out by ``python3 -m samref.crossings`` from the logs of
``make crossings``. Each bench ran once at each crossing below, without
mismatch, with the pnp array, the OTA pair and the mirror extracted from
their layouts and the other blocks from the schematic. The rows are those
of signoff/samref.toml, judged at the crossings.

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

- tc_mid_code, met on the schematic: 24.2243 ppm/C (at most 80) at ff_hot_low; 8 values from 22.395 to 24.224
- startup_time, met on the schematic: 31.124 us (at most 50) at ss_cold_low_passives_low; 8 values from 9.104 to 31.124
- supply_current, met on the schematic: 13.81527 uA (at most 30) at ss_hot_low_passives_low; 8 values from 6.6293 to 13.815
- vref_typical, met on the schematic: 1.1955 V (at least 1.194, at most 1.206) at ss_hot_low; 8 values from 1.1955 to 1.1966
- vref_corners, met on the schematic: 1.1955 V (at least 1.176, at most 1.224) at ss_hot_low; 8 values from 1.1955 to 1.1966
- startup_idle_current, met on the schematic: 0.181896 uA (at most 0.3) at ff_cold_high; 8 values from 0.066903 to 0.1819
- latch_recovery, met on the schematic: 1.1955 V (at least 1.176, at most 1.224) at ss_hot_low; 8 values from 1.1955 to 1.1966
- startup_final, met on the schematic: 1.1955 V (at least 1.176, at most 1.224) at ss_hot_low; 8 values from 1.1955 to 1.1966
- startup_peak, met on the schematic: 1.24813 V (at most 1.32) at ff_hot_low; 8 values from 1.2069 to 1.2481
- supply_peak, missed on the schematic: 1.33693 V (at most 1.32) at ff_hot_high_passives_high; 8 values from 1.1993 to 1.3369, 1 outside
- supply_return, met on the schematic: 18.8 us (at most 20) at ss_hot_low; 8 values from 8.96 to 18.8
- supply_step_min, met on the schematic: 1.15917 V (at least 1.14) at ff_hot_high_passives_high; 8 values from 1.1592 to 1.1961
- supply_final, met on the schematic: 1.1955 V (at least 1.176, at most 1.224) at ss_hot_low; 8 values from 1.1955 to 1.1966
- psrr_1k, met on the schematic: 49.01049 dB (at least 45) at ss_hot_low_passives_low code=31.0; 24 values from 49.01 to 54.856
- phase_margin, met on the schematic: 58.1643 degrees (at least 55) at ss_hot_low_passives_low code=16.0; 24 values from 58.164 to 71.394
- psrr_trim_ends, met on the schematic: 49.01049 dB (at least 45) at ss_hot_low_passives_low code=31.0; 24 values from 49.01 to 54.856
- psrr_trim_ends_hot_low_supply, met on the schematic: 49.01049 dB (at least 45) at ss_cold_low_passives_low code=31.0 temp=125 vdd=1.62; 24 values from 49.01 to 53.701
- trim_span, met on the schematic: 7.77783 % (at least 7.75) at ss_cold_low_passives_low temp=27; 8 values from 7.7778 to 7.9737
- trim_step_max, met on the schematic: 0.267064 % (at most 0.3) at ss_hot_low temp=27; 8 values from 0.26217 to 0.26706
- trim_step_min, met on the schematic: 0.24812 % (at least 0.2) at ss_cold_low_passives_low temp=27; 8 values from 0.24812 to 0.25385

Bench vref
----------

==========================  ============  ======  ======  ==========
crossing                    conditions    vref_v  idd_ua  startup_ua
==========================  ============  ======  ======  ==========
ss_hot_low                  corner's own  1.1955  10.362  0.066903
ff_hot_low                  corner's own  1.1956  13.643  0.098416
ff_cold_high                corner's own  1.1962  8.7848  0.1819
ss_cold_high                corner's own  1.1963  6.6848  0.1431
ss_cold_low_passives_low    corner's own  1.1955  8.775   0.069795
ss_hot_low_passives_low     corner's own  1.1961  13.815  0.071664
ff_hot_high_passives_high   corner's own  1.1963  10.33   0.15825
ff_cold_high_passives_high  corner's own  1.1966  6.6293  0.1764
==========================  ============  ======  ======  ==========

Bench startup
-------------

==========================  ============  =========  ============  ===========
crossing                    conditions    settle_us  vref_final_v  vref_peak_v
==========================  ============  =========  ============  ===========
ss_hot_low                  corner's own  14.064     1.1955        1.2069
ff_hot_low                  corner's own  9.664      1.1956        1.2481
ff_cold_high                corner's own  11.664     1.1962        1.2343
ss_cold_high                corner's own  19.444     1.1963        1.2366
ss_cold_low_passives_low    corner's own  31.124     1.1955        1.2278
ss_hot_low_passives_low     corner's own  14.284     1.1961        1.2384
ff_hot_high_passives_high   corner's own  9.104      1.1963        1.2204
ff_cold_high_passives_high  corner's own  13.904     1.1966        1.2261
==========================  ============  =========  ============  ===========

Bench supply
------------

==========================  ============  ===========  ==============  ==============  ===========  ==============  ==============  ======  =========  ============
crossing                    conditions    dip1_peak_v  dip1_return_us  dip1_vdd_min_v  dip2_peak_v  dip2_return_us  dip2_vdd_min_v  peak_v  return_us  vref_final_v
==========================  ============  ===========  ==============  ==============  ===========  ==============  ==============  ======  =========  ============
ss_hot_low                  corner's own  1.2159       18.8            0.80998         1.2075       9.1619          -3.5481e-08     1.2159  18.8       1.1955
ff_hot_low                  corner's own  1.2649       11.4            0.80998         1.2593       7.7034          1.2719e-07      1.2649  11.4       1.1956
ff_cold_high                corner's own  1.2125       8.14            0.98999         1.2063       9.4292          -1.418e-07      1.2125  9.4292     1.1962
ss_cold_high                corner's own  1.2069       8.14            0.99            1.2141       10.826          -2.0329e-07     1.2141  10.826     1.1963
ss_cold_low_passives_low    corner's own  1.2856       10.32           0.81            1.2052       13.564          -1.9496e-07     1.2856  13.564     1.1955
ss_hot_low_passives_low     corner's own  1.2642       15.12           0.80998         1.2333       8.5979          -3.622e-08      1.2642  15.12      1.1961
ff_hot_high_passives_high   corner's own  1.3369       8.96            0.98995         1.2773       6.2434          1.4466e-07      1.3369  8.96       1.1963
ff_cold_high_passives_high  corner's own  1.199        8.3             0.99            1.1993       9.5171          -1.3883e-07     1.1993  9.5171     1.1966
==========================  ============  ===========  ==============  ==============  ===========  ==============  ==============  ======  =========  ============

Bench supply_step
-----------------

==========================  ============  ==========  ============
crossing                    conditions    vref_min_v  vref_final_v
==========================  ============  ==========  ============
ss_hot_low                  corner's own  1.1955      1.1955
ff_hot_low                  corner's own  1.1956      1.1956
ff_cold_high                corner's own  1.1633      1.1959
ss_cold_high                corner's own  1.1606      1.1957
ss_cold_low_passives_low    corner's own  1.1955      1.1955
ss_hot_low_passives_low     corner's own  1.1961      1.1961
ff_hot_high_passives_high   corner's own  1.1592      1.1955
ff_cold_high_passives_high  corner's own  1.1625      1.1962
==========================  ============  ==========  ============

Bench tc
--------

==========================  ============  ======  ==========
crossing                    conditions    tc_ppm  vref_27c_v
==========================  ============  ======  ==========
ss_hot_low                  corner's own  22.795  1.1999
ff_hot_low                  corner's own  24.224  1.2003
ff_cold_high                corner's own  22.505  1.2006
ss_cold_high                corner's own  22.395  1.2004
ss_cold_low_passives_low    corner's own  23.355  1.2
ss_hot_low_passives_low     corner's own  23.355  1.2
ff_hot_high_passives_high   corner's own  22.578  1.2007
ff_cold_high_passives_high  corner's own  22.578  1.2007
==========================  ============  ======  ==========

Bench latch
-----------

==========================  ============  ======
crossing                    conditions    vref_v
==========================  ============  ======
ss_hot_low                  corner's own  1.1955
ff_hot_low                  corner's own  1.1956
ff_cold_high                corner's own  1.1962
ss_cold_high                corner's own  1.1963
ss_cold_low_passives_low    corner's own  1.1955
ss_hot_low_passives_low     corner's own  1.1961
ff_hot_high_passives_high   corner's own  1.1963
ff_cold_high_passives_high  corner's own  1.1966
==========================  ============  ======

Bench psrr
----------

==========================  ===========================  =========  ==========
crossing                    conditions                   vref_op_v  psrr_1k_db
==========================  ===========================  =========  ==========
ss_hot_low                  code=0.0                     1.1301     50.951
ss_hot_low                  code=16.0                    1.1955     50.495
ss_hot_low                  code=31.0                    1.2565     49.362
ff_hot_low                  code=0.0                     1.1298     51.505
ff_hot_low                  code=16.0                    1.1956     53.701
ff_hot_low                  code=31.0                    1.2572     53.238
ff_cold_high                code=0.0                     1.1585     54.856
ff_cold_high                code=16.0                    1.1962     54.467
ff_cold_high                code=31.0                    1.2314     54.437
ss_cold_high                code=0.0                     1.1591     50.958
ss_cold_high                code=16.0                    1.1963     50.88
ss_cold_high                code=31.0                    1.231      51.042
ss_cold_low_passives_low    code=0.0                     1.1586     50.507
ss_cold_low_passives_low    code=16.0                    1.1955     50.757
ss_cold_low_passives_low    code=31.0                    1.23       51.275
ss_hot_low_passives_low     code=0.0                     1.1311     52.15
ss_hot_low_passives_low     code=16.0                    1.1958     51.814
ss_hot_low_passives_low     code=31.0                    1.2561     49.01
ff_hot_high_passives_high   code=0.0                     1.13       50.904
ff_hot_high_passives_high   code=16.0                    1.1963     50.623
ff_hot_high_passives_high   code=31.0                    1.2582     50.689
ff_cold_high_passives_high  code=0.0                     1.1587     52.218
ff_cold_high_passives_high  code=16.0                    1.1966     51.655
ff_cold_high_passives_high  code=31.0                    1.2321     51.483
ss_hot_low                  code=0.0 temp=125 vdd=1.62   1.1301     50.951
ss_hot_low                  code=16.0 temp=125 vdd=1.62  1.1955     50.495
ss_hot_low                  code=31.0 temp=125 vdd=1.62  1.2565     49.362
ff_hot_low                  code=0.0 temp=125 vdd=1.62   1.1298     51.505
ff_hot_low                  code=16.0 temp=125 vdd=1.62  1.1956     53.701
ff_hot_low                  code=31.0 temp=125 vdd=1.62  1.2572     53.238
ff_cold_high                code=0.0 temp=125 vdd=1.62   1.1298     51.505
ff_cold_high                code=16.0 temp=125 vdd=1.62  1.1956     53.701
ff_cold_high                code=31.0 temp=125 vdd=1.62  1.2572     53.238
ss_cold_high                code=0.0 temp=125 vdd=1.62   1.1301     50.951
ss_cold_high                code=16.0 temp=125 vdd=1.62  1.1955     50.495
ss_cold_high                code=31.0 temp=125 vdd=1.62  1.2565     49.362
ss_cold_low_passives_low    code=0.0 temp=125 vdd=1.62   1.1311     52.15
ss_cold_low_passives_low    code=16.0 temp=125 vdd=1.62  1.1958     51.814
ss_cold_low_passives_low    code=31.0 temp=125 vdd=1.62  1.2561     49.01
ss_hot_low_passives_low     code=0.0 temp=125 vdd=1.62   1.1311     52.15
ss_hot_low_passives_low     code=16.0 temp=125 vdd=1.62  1.1958     51.814
ss_hot_low_passives_low     code=31.0 temp=125 vdd=1.62  1.2561     49.01
ff_hot_high_passives_high   code=0.0 temp=125 vdd=1.62   1.1292     50.399
ff_hot_high_passives_high   code=16.0 temp=125 vdd=1.62  1.1955     51.214
ff_hot_high_passives_high   code=31.0 temp=125 vdd=1.62  1.2575     52.937
ff_cold_high_passives_high  code=0.0 temp=125 vdd=1.62   1.1292     50.399
ff_cold_high_passives_high  code=16.0 temp=125 vdd=1.62  1.1955     51.214
ff_cold_high_passives_high  code=31.0 temp=125 vdd=1.62  1.2575     52.937
==========================  ===========================  =========  ==========

Bench loop
----------

==========================  ==========  ==========  =============  ======
crossing                    conditions  dc_gain_db  crossover_khz  pm_deg
==========================  ==========  ==========  =============  ======
ss_hot_low                  code=0.0    49.055      66.634         65.063
ss_hot_low                  code=16.0   49.008      66.345         64.978
ss_hot_low                  code=31.0   48.923      65.799         65.476
ff_hot_low                  code=0.0    39.433      104.24         58.574
ff_hot_low                  code=16.0   39.349      103.53         58.471
ff_hot_low                  code=31.0   39.175      101.92         59.127
ff_cold_high                code=0.0    48.628      83.726         64.625
ff_cold_high                code=16.0   48.615      83.661         64.606
ff_cold_high                code=31.0   48.602      83.62          65.18
ss_cold_high                code=0.0    48.268      51.216         70.993
ss_cold_high                code=16.0   48.252      51.167         70.977
ss_cold_high                code=31.0   48.237      51.127         71.394
ss_cold_low_passives_low    code=0.0    48.696      75.059         66.319
ss_cold_low_passives_low    code=16.0   48.675      74.927         66.267
ss_cold_low_passives_low    code=31.0   48.649      74.775         66.692
ss_hot_low_passives_low     code=0.0    49.167      103.53         58.267
ss_hot_low_passives_low     code=16.0   49.114      103            58.164
ss_hot_low_passives_low     code=31.0   49.012      101.97         58.742
ff_hot_high_passives_high   code=0.0    40.831      71.051         64.642
ff_hot_high_passives_high   code=16.0   40.799      70.961         64.615
ff_hot_high_passives_high   code=31.0   40.768      70.897         65.312
ff_cold_high_passives_high  code=0.0    48.19       52.661         70.544
ff_cold_high_passives_high  code=16.0   48.175      52.616         70.527
ff_cold_high_passives_high  code=31.0   48.161      52.583         71.004
==========================  ==========  ==========  =============  ======

Bench trim
----------

==========================  ==========  ========  ============  ============
crossing                    conditions  span_pct  step_max_pct  step_min_pct
==========================  ==========  ========  ============  ============
ss_hot_low                  temp=27     7.8533    0.26706       0.2509
ff_hot_low                  temp=27     7.9344    0.26316       0.25181
ff_cold_high                temp=27     7.9175    0.26646       0.25385
ss_cold_high                temp=27     7.8354    0.26487       0.2505
ss_cold_low_passives_low    temp=27     7.7778    0.26463       0.24812
ss_hot_low_passives_low     temp=27     7.7778    0.26463       0.24812
ff_hot_high_passives_high   temp=27     7.9737    0.26217       0.25328
ff_cold_high_passives_high  temp=27     7.9737    0.26217       0.25328
==========================  ==========  ========  ============  ============

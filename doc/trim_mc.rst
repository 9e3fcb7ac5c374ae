Trim span and steps under mismatch
==================================

Typed out by ``python3 -m samref.trimmc`` from the sample folders of a
mismatch run of the trim bench. Each sample is one mismatch draw, with
signoff's fixed seed for its number, at 27 C, as the trim rows are judged.
The span and the largest and smallest steps are as the bench printed them,
and the step from code 15 to 16 is read from the same curve. A sample that
misses a row is counted here and fails the run.

Run: ``signoff sim on the trim bench of signoff/samref.toml: --corner tt --samples 300 -j 3, then --corner slow_cold --at temp=27 --samples 40 -j 3``

Sample folders:

- build/h3/mc_after10/tt/spec/trim
- build/h3/mc_after10/slow_cold/spec/trim

tt, 300 samples
---------------

==============  =============  =============  =======  =============  =======  ===============
figure (%)      row            limit          worst    worst sample   mean     samples missing
==============  =============  =============  =======  =============  =======  ===============
span_pct        trim_span      at least 7.75  7.8671   tt_sample_93   8.0199   0
step_max_pct    trim_step_max  at most 0.3    0.28083  tt_sample_112  0.26845  0
step_min_pct    trim_step_min  at least 0.2   0.21329  tt_sample_210  0.24075  0
step_15_16_pct  none                          0.28083  tt_sample_112  0.24792
==============  =============  =============  =======  =============  =======  ===============

The step from code 15 to 16 averages 2.9755 mV, and the other 30 steps 3.1093 mV.

slow_cold_temp_27.0, 40 samples
-------------------------------

==============  =============  =============  =======  =============================  =======  ===============
figure (%)      row            limit          worst    worst sample                   mean     samples missing
==============  =============  =============  =======  =============================  =======  ===============
span_pct        trim_span      at least 7.75  7.85     slow_cold_temp_27.0_sample_8   7.9846   0
step_max_pct    trim_step_max  at most 0.3    0.28856  slow_cold_temp_27.0_sample_35  0.26842  0
step_min_pct    trim_step_min  at least 0.2   0.22762  slow_cold_temp_27.0_sample_9   0.24741  0
step_15_16_pct  none                          0.28856  slow_cold_temp_27.0_sample_35  0.25709
==============  =============  =============  =======  =============================  =======  ===============

The step from code 15 to 16 averages 3.0865 mV, and the other 30 steps 3.0926 mV.

Trim span and steps under mismatch
==================================

Typed out by ``python3 -m samref.trimmc`` from the sample folders of a
mismatch run of the trim bench. Each sample is one mismatch draw, with
signoff's fixed seed for its number, at 27 C, as the trim rows are judged.
The span and the largest and smallest steps are as the bench printed them,
and the step from code 15 to 16 is read from the same curve. A sample that
misses a row is counted here and fails the run.

Run: ``make trim-mc``

Sample folders:

- build/trim_mc/tt/spec/trim
- build/trim_mc/slow_cold/spec/trim

tt, 300 samples
---------------

==============  =============  =============  =======  =============  =======  ===============
figure (%)      row            limit          worst    worst sample   mean     samples missing
==============  =============  =============  =======  =============  =======  ===============
span_pct        trim_span      at least 7.75  7.8628   tt_sample_93   8.0156   0
step_max_pct    trim_step_max  at most 0.3    0.29042  tt_sample_112  0.26866  0
step_min_pct    trim_step_min  at least 0.2   0.22326  tt_sample_210  0.24909  0
step_15_16_pct  none                          0.29043  tt_sample_112  0.25767
==============  =============  =============  =======  =============  =======  ===============

The step from code 15 to 16 averages 3.0927 mV, and the other 30 steps 3.1038 mV.

slow_cold_temp_27.0, 40 samples
-------------------------------

==============  =============  =============  =======  =============================  =======  ===============
figure (%)      row            limit          worst    worst sample                   mean     samples missing
==============  =============  =============  =======  =============================  =======  ===============
span_pct        trim_span      at least 7.75  7.8495   slow_cold_temp_27.0_sample_8   7.9849   0
step_max_pct    trim_step_max  at most 0.3    0.28739  slow_cold_temp_27.0_sample_35  0.26767  0
step_min_pct    trim_step_min  at least 0.2   0.23051  slow_cold_temp_27.0_sample_9   0.24767  0
step_15_16_pct  none                          0.28739  slow_cold_temp_27.0_sample_35  0.25608
==============  =============  =============  =======  =============================  =======  ===============

The step from code 15 to 16 averages 3.0743 mV, and the other 30 steps 3.0930 mV.

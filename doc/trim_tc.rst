Trimmed TC on transistors against the model
============================================

Typed out by ``python3 -m samref.trimtc`` from the sample folders of the
trim_tc bench (benches/trim_tc.sp) and from the model bench's coefficients
of the same corner. Each sample is one mismatch draw at tt, with signoff's
fixed seed for its number, every leaf extracted. It is trimmed at 27 C by
the sequencer's rule against a threshold of 1.20155 V with an ideal decision
(VREF against the threshold, no comparator and no noise), then swept from
-40 to 125 C in 5 C steps at the code found. The model's columns are its
10,000 parts at the same corner, trimmed once with the same ideal decision
and once as the model bench trims them (comparator offset, VTRIM's error and
the decision noise).

Run: the steps of ``make trim-tc`` at -j 2 with TRIM_TC_SAMPLES=1300 (58.6
minutes for the samples)

================================================  =======================  =====================  =========================
figure                                            transistors, 1300 parts  model, ideal decision  model, as the bench trims
================================================  =======================  =====================  =========================
box TC after trim, median (ppm/C)                 30.6                     30.5                   30.5
box TC after trim, 99th percentile (ppm/C)        58.5                     59.2                   59.4
box TC after trim, 99.87th percentile (ppm/C)     63.7                     69.4                   68.9
parts above 35 ppm/C (%)                          31.5                     30.5                   30.5
3 sigma after trim at 27 C, RMS from 1.200 V (%)  0.2225                   0.2227                 0.2312
mean error at -40 C after trim (mV)               -4.10                    -4.16                  -4.17
3 sigma at -40 C after trim (%)                   0.450                    0.450                  0.453
mean error at 125 C after trim (mV)               -4.78                    -4.67                  -4.68
3 sigma at 125 C after trim (%)                   0.700                    0.692                  0.697
================================================  =======================  =====================  =========================

The transistors' codes run from 9 to 22, and no part ended at code 0 or 31.
With 1300 parts the 99.87th percentile lies between the third largest and
second largest of the transistors' TCs.

Misses and failed runs
----------------------

- trimmed_tc missed: 63.7 ppm/C at the 99.87th percentile against at most 35
  ppm/C (a stretch row, which gates nothing)

Levels of cml_mux2_1 under mismatch, 300 samples
=================================================

The gating run takes the four sampled level rows of cml_mux2_1 with 30 samples at each corner. This page gives one larger draw of the same rows, made outside CI:

.. code-block:: sh

   signoff sim signoff/cml.toml mux2_1_levels --samples 300 --seed 23 -j 4 --out SCRATCH

It was run in the clean clone of commit 67a9ac6, after that clone's CI run had built the extracted netlists, on bench mux2_1_levels at typ_1p20V_25C and slow_1p08V_125C. The bench loads the extracted cml_mux2_1 with one extracted cml_buf_1 input, biases it from the extracted cml_bias_1, and takes in each sample the worst of the mux's eight input states. Seed 23 gives the samples numbered 230001 to 230300 at each corner. SCRATCH was a folder outside the clone. ``signoff sim`` is not a sign-off: it simulates the named rows only.

The figures below are copied from that run's SCRATCH/spec/values.csv and its printed summary. The ends are the mean less and plus three sigma of the 300 samples, and the last column gives the least and the greatest sample.

=========================  ===============  =============  ==================  ==================  =========  ================
row                        corner           limit (V)      mean - 3 sigma (V)  mean + 3 sigma (V)  sigma (V)  samples (V)
=========================  ===============  =============  ==================  ==================  =========  ================
mux2_1_low_level           typ_1p20V_25C    at least 0.33  0.3643              0.4183              0.0090     0.3540 to 0.4169
mux2_1_low_level           slow_1p08V_125C  at least 0.33  0.3349              0.3806              0.0076     0.3250 to 0.3776
mux2_1_high_level          typ_1p20V_25C    at most 0.03   0.0083              0.0146              0.0011     0.0089 to 0.0157
mux2_1_high_level          slow_1p08V_125C  at most 0.03   0.0129              0.0202              0.0012     0.0136 to 0.0209
mux2_1_swing_mismatch      typ_1p20V_25C    at least 0.30  0.3553              0.4056              0.0084     0.3455 to 0.4035
mux2_1_swing_mismatch      slow_1p08V_125C  at least 0.30  0.3211              0.3628              0.0069     0.3122 to 0.3607
mux2_1_swing_max_mismatch  typ_1p20V_25C    at most 0.45   0.3756              0.4321              0.0094     0.3741 to 0.4296
mux2_1_swing_max_mismatch  slow_1p08V_125C  at most 0.45   0.3477              0.3961              0.0081     0.3460 to 0.3946
=========================  ===============  =============  ==================  ==================  =========  ================

Each row is met at both corners at mean less or plus three sigma. The tightest is the low level at slow_1p08V_125C, 4.9 mV above its limit. The CI run's 30 samples gave 0.3398 V there (clean-clone CI run of commit 67a9ac6).

One sample of the 300 at slow_1p08V_125C, number 230241, has its highest low output 0.3250 V below VDD, under the 0.33 V of the library's input levels; the next lowest is 0.3376 V. The rows hold the mean less three sigma against the limit, so this sample does not fail a row, but the cell that such a mux drives would see its low input 5 mV above the characterised level. Which devices set that sample was not looked into.

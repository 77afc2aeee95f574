Tail sink headroom
==================

.. Written by python -m sg13cml.study.headroom --report from build/headroom/*/figures.json. The section 'Chosen candidate' is kept when the page is written again.

The tail sink of cml_buf_1 and the replica sinks of cml_bias_1 are sized together, because the replica sinks copy the cells' sink at the same current density. At the slow corner a two-level stack has little headroom, so a shorter sink with less VDSAT leaves more of it, while a wider sink adds capacitance at the tail node and raises the even harmonics of the supply current. The always-on series device of cml_buf_1 is chosen with the sink.

Each candidate is drawn by the PCells with its sink sizes in both cells, extracted by signoff and measured on the extracted netlists against three ends:

* VDD less the low output at the slow corner, at mean less three sigma, at least 0.33 V.
* The larger swing at the typical corner, at mean plus three sigma, at most 0.45 V.
* The peak to peak and the even harmonics of the supply current against the kit's sg13g2_buf_1.

The sinks' saturation margin, the bias cell's supply current and loop, and the areas are given beside them. A candidate that helps one end and costs another is judged with its figures on all three.

=================  ======  ======  =======  =============  ========
candidate          sink w  sink l  fingers  series device  measured
=================  ======  ======  =======  =============  ========
sink_8_0p6_series  8u      0.6u    2        yes            yes
sink_8_0p6         8u      0.6u    2        no             yes
sink_16_0p3        16u     0.3u    4        no             yes
sink_8_0p3         8u      0.3u    2        no             yes
sink_12_0p4        12u     0.4u    4        no             yes
sink_16_0p6        16u     0.6u    4        no             yes
=================  ======  ======  =======  =============  ========

Running the study
-----------------

You rebuild and measure one candidate with ``make headroom CANDIDATE=NAME`` and every candidate with ``make headroom``. SAMPLES sets the mismatch samples (300 by default), JOBS the number of candidates run at once and CORES the number of ngspice runs of each candidate at once. Every ngspice run has one thread, and the bias loop bench always runs two at once.

The runner makes a project root for each candidate in build/headroom/NAME, with copies of signoff/, benches/ and cells/ and links to src/ and .venv/. In that root it builds the GDS with ``python -m sg13cml.build --set``, gives every sink instance of the schematics and benches the candidate's size, and runs ``signoff sim`` on each bench at both corners. Where a candidate's series setting differs from the committed cml_buf_1's, its schematic gains or loses the device gated by VDD between TAIL and the sink's drain (FOOT), and the operating-point bench holds its copy of the sink at that drain. The root's cells are then extracted by ``signoff extract`` for the supply-current deck of ``make study`` (1 GHz square wave, ideal supply), and every figure is written to figures.json with its command. The command that measured each candidate and its commit are listed below.

=================  ==============  =======  ======  ================================================================================
candidate          commit          samples  time    command
=================  ==============  =======  ======  ================================================================================
sink_8_0p6_series  commit 0fe47a7  300      1228 s  ``python -m sg13cml.study.headroom --candidate sink_8_0p6_series --samples 300``
sink_8_0p6         commit 0fe47a7  300      1187 s  ``python -m sg13cml.study.headroom --candidate sink_8_0p6 --samples 300``
sink_16_0p3        commit dea45d6  300      2230 s  ``python -m sg13cml.study.headroom --candidate sink_16_0p3 --samples 300``
sink_8_0p3         commit dea45d6  300      1950 s  ``python -m sg13cml.study.headroom --candidate sink_8_0p3 --samples 300``
sink_12_0p4        commit 0fe47a7  300      1350 s  ``python -m sg13cml.study.headroom --candidate sink_12_0p4 --samples 300``
sink_16_0p6        commit dea45d6  300      2081 s  ``python -m sg13cml.study.headroom --candidate sink_16_0p6 --samples 300``
=================  ==============  =======  ======  ================================================================================

signoff runs sample N with the seed N, so every candidate sees the same seeds, 1 to the number of samples. A figure under mismatch is signoff's own statistic where it prints one (the sampled rows of values.csv). The operating-point margins are also taken from each sample's log as the mean less three sample standard deviations, which must agree with signoff's sampled rows and with the spread that it prints. With 0 samples signoff leaves the sampled rows out, and the level tables give the nominal levels.

Levels of cml_buf_1
-------------------

The levels are in mV, at mean less three sigma for a lower bound and mean plus three sigma for an upper one.

=================  =======  ===========================  ============================  ============================  ===========================  =============================  ==============================  ==============================  =============================
candidate          samples  VDD less low, typ_1p20V_25C  VDD less high, typ_1p20V_25C  smaller swing, typ_1p20V_25C  larger swing, typ_1p20V_25C  VDD less low, slow_1p08V_125C  VDD less high, slow_1p08V_125C  smaller swing, slow_1p08V_125C  larger swing, slow_1p08V_125C
=================  =======  ===========================  ============================  ============================  ===========================  =============================  ==============================  ==============================  =============================
sink_8_0p6_series  300      376.2                        3.8                           374.2                         430.7                        348.3                          6.1                             344.8                           395.0
sink_8_0p6         300      382.9                        4.0                           380.8                         439.0                        356.2                          6.4                             352.6                           405.1
sink_16_0p3        300      382.5                        4.6                           380.6                         458.4                        360.5                          7.3                             356.9                           421.8
sink_8_0p3         300      376.4                        4.4                           374.5                         454.8                        354.8                          6.9                             351.1                           417.0
sink_12_0p4        300      382.1                        4.3                           380.1                         449.8                        357.5                          6.9                             353.8                           414.1
sink_16_0p6        300      388.2                        4.3                           386.0                         442.0                        361.2                          6.8                             357.4                           408.2
=================  =======  ===========================  ============================  ============================  ===========================  =============================  ==============================  ==============================  =============================

Levels of the two-level stack
-----------------------------

The stack is the schematic two-level stack of the two_level_levels bench, with the devices of cml_buf_1 and its sink, on the extracted cml_bias_1.

=================  =======  ===========================  ============================  ============================  ===========================  =============================  ==============================  ==============================  =============================
candidate          samples  VDD less low, typ_1p20V_25C  VDD less high, typ_1p20V_25C  smaller swing, typ_1p20V_25C  larger swing, typ_1p20V_25C  VDD less low, slow_1p08V_125C  VDD less high, slow_1p08V_125C  smaller swing, slow_1p08V_125C  larger swing, slow_1p08V_125C
=================  =======  ===========================  ============================  ============================  ===========================  =============================  ==============================  ==============================  =============================
sink_8_0p6_series  300      367.0                        14.2                          358.4                         413.7                        336.6                          19.8                            323.4                           370.9
sink_8_0p6         300      367.0                        14.2                          358.4                         413.7                        336.6                          19.8                            323.4                           370.9
sink_16_0p3        300      361.5                        15.3                          353.8                         421.8                        335.5                          21.4                            322.9                           378.0
sink_8_0p3         300      360.1                        15.1                          352.4                         422.0                        333.8                          20.8                            321.3                           376.5
sink_12_0p4        300      365.0                        14.7                          356.6                         417.8                        337.5                          20.5                            324.1                           374.6
sink_16_0p6        300      371.4                        14.5                          362.5                         412.9                        341.8                          20.6                            327.9                           372.1
=================  =======  ===========================  ============================  ============================  ===========================  =============================  ==============================  ==============================  =============================

Speed
-----

=================  =========================  ===========================  ================================  ==================================
candidate          delay (ps), typ_1p20V_25C  delay (ps), slow_1p08V_125C  toggle rate (GHz), typ_1p20V_25C  toggle rate (GHz), slow_1p08V_125C
=================  =========================  ===========================  ================================  ==================================
sink_8_0p6_series  44.0                       47.8                         3.127                             2.608
sink_8_0p6         48.2                       51.1                         3.202                             2.712
sink_16_0p3        45.3                       48.8                         3.291                             2.816
sink_8_0p3         47.8                       51.0                         3.246                             2.756
sink_12_0p4        46.8                       50.1                         3.246                             2.756
sink_16_0p6        45.8                       49.2                         3.231                             2.741
=================  =========================  ===========================  ================================  ==================================

Supply current
--------------

The peak to peak is in uA, and each harmonic of the 1 GHz square wave is given against sg13g2_buf_1.

=================  ===============  =============  ================  =====  ========  =======  ========
candidate          corner           cml_buf_1 p-p  sg13g2_buf_1 p-p  ratio  2 GHz     4 GHz    8 GHz
=================  ===============  =============  ================  =====  ========  =======  ========
sink_8_0p6_series  typ_1p20V_25C    57.4           198.0             0.290  -13.1 dB  -8.8 dB  -8.9 dB
sink_8_0p6_series  slow_1p08V_125C  42.3           110.4             0.383  -11.7 dB  -7.5 dB  -3.4 dB
sink_8_0p6         typ_1p20V_25C    42.6           198.0             0.215  -14.6 dB  -9.7 dB  -10.3 dB
sink_8_0p6         slow_1p08V_125C  32.9           110.4             0.298  -13.1 dB  -8.0 dB  -4.5 dB
sink_16_0p3        typ_1p20V_25C    52.0           198.0             0.263  -10.4 dB  -7.1 dB  -8.7 dB
sink_16_0p3        slow_1p08V_125C  39.5           110.4             0.358  -9.7 dB   -5.8 dB  -3.2 dB
sink_8_0p3         typ_1p20V_25C    41.7           198.0             0.211  -14.4 dB  -9.8 dB  -10.3 dB
sink_8_0p3         slow_1p08V_125C  31.6           110.4             0.286  -13.4 dB  -8.4 dB  -4.6 dB
sink_12_0p4        typ_1p20V_25C    47.5           198.0             0.240  -12.3 dB  -8.3 dB  -9.4 dB
sink_12_0p4        slow_1p08V_125C  36.2           110.4             0.328  -11.4 dB  -6.9 dB  -3.8 dB
sink_16_0p6        typ_1p20V_25C    52.9           198.0             0.267  -10.7 dB  -7.0 dB  -8.7 dB
sink_16_0p6        slow_1p08V_125C  40.4           110.4             0.366  -9.8 dB   -5.7 dB  -3.2 dB
=================  ===============  =============  ================  =====  ========  =======  ========

Sink margin
-----------

VDS less VDSAT of the buffer's sink and of the replica's sink, in mV, from the operating-point bench.

=================  =====================  =======================  =================================  ======================  ========================  ==================================
candidate          buffer, typ_1p20V_25C  buffer, slow_1p08V_125C  buffer, slow_1p08V_125C, mismatch  replica, typ_1p20V_25C  replica, slow_1p08V_125C  replica, slow_1p08V_125C, mismatch
=================  =====================  =======================  =================================  ======================  ========================  ==================================
sink_8_0p6_series  204.8                  41.1                     27.6                               193.1                   35.3                      24.6
sink_8_0p6         260.1                  98.9                     84.3                               193.1                   35.3                      24.7
sink_16_0p3        335.4                  196.6                    182.5                              270.4                   134.8                     126.2
sink_8_0p3         301.7                  158.2                    142.6                              235.8                   95.7                      86.2
sink_12_0p4        312.0                  166.4                    152.3                              246.0                   103.5                     94.7
sink_16_0p6        308.9                  158.6                    144.7                              242.5                   95.1                      86.3
=================  =====================  =======================  =================================  ======================  ========================  ==================================

Bias cell and area
------------------

=================  ===============================  =================================  =================================  ===================================  ===================================  ===============  ================
candidate          bias supply (uA), typ_1p20V_25C  bias supply (uA), slow_1p08V_125C  phase margin (deg), typ_1p20V_25C  phase margin (deg), slow_1p08V_125C  phase margin (deg), fast_1p32V_m40C  cml_buf_1 (um2)  cml_bias_1 (um2)
=================  ===============================  =================================  =================================  ===================================  ===================================  ===============  ================
sink_8_0p6_series  373.8                            308.2                              70.9                               80.3                                 62.6                                 72.6             1040.3
sink_8_0p6         373.8                            308.2                              70.9                               80.3                                 62.6                                 72.6             1040.3
sink_16_0p3        375.7                            311.4                              59.8                               72.0                                 50.3                                 82.3             1054.8
sink_8_0p3         374.3                            309.2                              65.7                               76.2                                 57.2                                 67.7             1025.7
sink_12_0p4        375.1                            310.2                              64.3                               75.5                                 55.2                                 87.1             1064.4
sink_16_0p6        375.6                            310.8                              65.5                               76.5                                 56.1                                 96.8             1079.0
=================  ===============================  =================================  =================================  ===================================  ===================================  ===============  ================

Amplifier
---------

Figures that the bias benches print beside their rows.

=================  ==============================  =============  ===============  ===============
candidate          figure                          typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
=================  ==============================  =============  ===============  ===============
sink_8_0p6_series  bias_1_loop.amp_margin_v        0.2119         0.1946
sink_8_0p6_series  bias_1_loop.loop_error_mv       1.69           1.198
sink_8_0p6_series  bias_1_loop.nmos_margin_v       0.2119         0.1946
sink_8_0p6_series  bias_1_loop.pmos_margin_v       0.4827         0.3075
sink_8_0p6_series  bias_1_loop_fast.amp_margin_v                                   0.2035
sink_8_0p6_series  bias_1_loop_fast.loop_error_mv                                  2.029
sink_8_0p6_series  bias_1_loop_fast.nmos_margin_v                                  0.2035
sink_8_0p6_series  bias_1_loop_fast.pmos_margin_v                                  0.6426
sink_8_0p6         bias_1_loop.amp_margin_v        0.2119         0.1946
sink_8_0p6         bias_1_loop.loop_error_mv       1.69           1.198
sink_8_0p6         bias_1_loop.nmos_margin_v       0.2119         0.1946
sink_8_0p6         bias_1_loop.pmos_margin_v       0.4827         0.3075
sink_8_0p6         bias_1_loop_fast.amp_margin_v                                   0.2035
sink_8_0p6         bias_1_loop_fast.loop_error_mv                                  2.029
sink_8_0p6         bias_1_loop_fast.nmos_margin_v                                  0.2035
sink_8_0p6         bias_1_loop_fast.pmos_margin_v                                  0.6426
sink_16_0p3        bias_1_loop.amp_margin_v        0.1228         0.07158
sink_16_0p3        bias_1_loop.loop_error_mv       4.28           5.459
sink_16_0p3        bias_1_loop.nmos_margin_v       0.1228         0.07158
sink_16_0p3        bias_1_loop.pmos_margin_v       0.5716         0.4305
sink_16_0p3        bias_1_loop_fast.amp_margin_v                                   0.1301
sink_16_0p3        bias_1_loop_fast.loop_error_mv                                  4.026
sink_16_0p3        bias_1_loop_fast.nmos_margin_v                                  0.1301
sink_16_0p3        bias_1_loop_fast.pmos_margin_v                                  0.7159
sink_8_0p3         bias_1_loop.amp_margin_v        0.1897         0.1517
sink_8_0p3         bias_1_loop.loop_error_mv       2.318          2.611
sink_8_0p3         bias_1_loop.nmos_margin_v       0.1897         0.1517
sink_8_0p3         bias_1_loop.pmos_margin_v       0.5049         0.3504
sink_8_0p3         bias_1_loop_fast.amp_margin_v                                   0.1916
sink_8_0p3         bias_1_loop_fast.loop_error_mv                                  2.343
sink_8_0p3         bias_1_loop_fast.nmos_margin_v                                  0.1916
sink_8_0p3         bias_1_loop_fast.pmos_margin_v                                  0.6545
sink_12_0p4        bias_1_loop.amp_margin_v        0.152          0.1123
sink_12_0p4        bias_1_loop.loop_error_mv       3.406          3.953
sink_12_0p4        bias_1_loop.nmos_margin_v       0.152          0.1123
sink_12_0p4        bias_1_loop.pmos_margin_v       0.5425         0.3897
sink_12_0p4        bias_1_loop_fast.amp_margin_v                                   0.1537
sink_12_0p4        bias_1_loop_fast.loop_error_mv                                  3.367
sink_12_0p4        bias_1_loop_fast.nmos_margin_v                                  0.1537
sink_12_0p4        bias_1_loop_fast.pmos_margin_v                                  0.6923
sink_16_0p6        bias_1_loop.amp_margin_v        0.1283         0.09031
sink_16_0p6        bias_1_loop.loop_error_mv       4.114          4.744
sink_16_0p6        bias_1_loop.nmos_margin_v       0.1283         0.09032
sink_16_0p6        bias_1_loop.pmos_margin_v       0.5662         0.4117
sink_16_0p6        bias_1_loop_fast.amp_margin_v                                   0.1292
sink_16_0p6        bias_1_loop_fast.loop_error_mv                                  4.052
sink_16_0p6        bias_1_loop_fast.nmos_margin_v                                  0.1292
sink_16_0p6        bias_1_loop_fast.pmos_margin_v                                  0.7168
=================  ==============================  =============  ===============  ===============

Chosen candidate
----------------

The library keeps sink_8_0p6, the 8u/0.6u sink of two fingers without the series device. It is the default of the cell records, and the sign-off run of commit aed5ab2 holds it.

A candidate is kept only if it passes every binding row, and among those the one with the most saturation margin at the slow corner whose peak to peak and even harmonics are no worse than those of today's cell, sink_8_0p6_series. The candidates fare as follows on the figures above.

=================  ===========================================================================================
candidate          outcome
=================  ===========================================================================================
sink_16_0p3        misses the larger swing of cml_buf_1 at typ_1p20V_25C, 458.4 mV against at most 450 mV
sink_8_0p3         misses the same row with 454.8 mV
sink_12_0p4        passes it by 0.2 mV, but its harmonics at 2 and 4 GHz are 0.3 to 0.8 dB above today's
sink_16_0p6        passes every binding row, but its harmonics at 2 and 4 GHz are 1.8 to 2.4 dB above today's
sink_8_0p6_series  today's cell, 41 mV of margin in the buffer's sink at slow
sink_8_0p6         passes every binding row, 99 mV of margin in the buffer's sink at slow, harmonics lower
=================  ===========================================================================================

A short sink has less VDSAT, but its current matches worse, and the two 0.3u sinks lose the larger swing at typ. The other sinks give more margin (95 to 135 mV in the replica at slow), but the wider ones put more drain capacitance on the tail node, which raises the even harmonics. Every sink other than 8u/0.6u also lowers VBIAS, which costs the bias loop 5 to 12 degrees of phase margin at ff and takes it under the stated 60 degrees.

Leaving out the series device lowers the peak to peak of the supply current from 57.4 to 42.6 uA at typ and from 42.3 to 32.9 uA at slow, and every harmonic at 2, 4 and 8 GHz by 0.5 to 1.5 dB. It costs delay, 48.2 instead of 44.0 ps at typ and 51.1 instead of 47.8 ps at slow, because the sink's drain capacitance now sits on the tail node, while the toggle rate rises from 2.61 to 2.71 GHz at slow. The levels stay inside their rows: the larger swing at typ grows from 430.7 to 439.0 mV and the low level at slow from 348.3 to 356.2 mV.

The replica keeps only 35 mV of margin at slow with either 8u/0.6u candidate, 25 mV at mean less three sigma, because it copies a two-level stack. The stated 0.10 V of margin at mean less three sigma is missed by both the buffer (84 mV here) and the replica, and both rows are listed in signoff/pending.

You rebuild and measure any candidate with ``make headroom CANDIDATE=NAME``.

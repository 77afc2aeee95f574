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
sink_8_0p6         8u      0.6u    2        no             not yet
sink_16_0p3        16u     0.3u    4        no             not yet
sink_8_0p3         8u      0.3u    2        no             not yet
sink_12_0p4        12u     0.4u    4        no             not yet
=================  ======  ======  =======  =============  ========

Running the study
-----------------

You rebuild and measure one candidate with ``make headroom CANDIDATE=NAME`` and every candidate with ``make headroom``. SAMPLES sets the mismatch samples (300 by default), JOBS the number of candidates run at once and CORES the number of ngspice runs of each candidate at once. Every ngspice run has one thread, and the bias loop bench always runs two at once.

The runner makes a project root for each candidate in build/headroom/NAME, with copies of signoff/, benches/ and cells/ and links to src/ and .venv/. In that root it builds the GDS with ``python -m sg13cml.build --set``, gives every sink instance of the schematics and benches the candidate's size, and runs ``signoff sim`` on each bench at both corners. Without the series device, the device of cml_buf_1 gated by VDD is removed, its foot node becomes TAIL, and the operating-point bench probes xdut.tail. The root's cells are then extracted by ``signoff extract`` for the supply-current deck of ``make study`` (1 GHz square wave, ideal supply), and every figure is written to figures.json with its command. The command that measured each candidate and its commit are listed below.

=================  ==============  =======  =====  ==============================================================================
candidate          commit          samples  time   command
=================  ==============  =======  =====  ==============================================================================
sink_8_0p6_series  commit 9bde921  0        529 s  ``python -m sg13cml.study.headroom --candidate sink_8_0p6_series --samples 0``
=================  ==============  =======  =====  ==============================================================================

A figure under mismatch is signoff's own statistic where it prints one (the sampled rows of values.csv). The operating-point rows carry no samples, so their sampled margins are taken from each sample's log as the mean less three sample standard deviations, and checked against the spread that signoff prints. With 0 samples signoff leaves the sampled rows out, and the level tables give the nominal levels.

Levels of cml_buf_1
-------------------

The levels are in mV, at mean less three sigma for a lower bound and mean plus three sigma for an upper one.

=================  =======  ===========================  ============================  ===========================  =============================  ==============================  =============================
candidate          samples  VDD less low, typ_1p20V_25C  smaller swing, typ_1p20V_25C  larger swing, typ_1p20V_25C  VDD less low, slow_1p08V_125C  smaller swing, slow_1p08V_125C  larger swing, slow_1p08V_125C
=================  =======  ===========================  ============================  ===========================  =============================  ==============================  =============================
sink_8_0p6_series  0        409.6                        407.0                         407.0                        378.1                          373.8                           373.8
=================  =======  ===========================  ============================  ===========================  =============================  ==============================  =============================

Levels of the two-level stack
-----------------------------

The stack is the schematic two-level stack of the two_level_levels bench, with the devices of cml_buf_1 and its sink, on the extracted cml_bias_1.

=================  =======  ===========================  ============================  ===========================  =============================  ==============================  =============================
candidate          samples  VDD less low, typ_1p20V_25C  smaller swing, typ_1p20V_25C  larger swing, typ_1p20V_25C  VDD less low, slow_1p08V_125C  smaller swing, slow_1p08V_125C  larger swing, slow_1p08V_125C
=================  =======  ===========================  ============================  ===========================  =============================  ==============================  =============================
sink_8_0p6_series  0        400.5                        389.9                         389.9                        365.7                          350.1                           350.1
=================  =======  ===========================  ============================  ===========================  =============================  ==============================  =============================

Speed
-----

=================  =========================  ===========================  ================================  ==================================
candidate          delay (ps), typ_1p20V_25C  delay (ps), slow_1p08V_125C  toggle rate (GHz), typ_1p20V_25C  toggle rate (GHz), slow_1p08V_125C
=================  =========================  ===========================  ================================  ==================================
sink_8_0p6_series  43.9                       47.7                         3.172                             2.638
=================  =========================  ===========================  ================================  ==================================

Supply current
--------------

The peak to peak is in uA, and each harmonic of the 1 GHz square wave is given against sg13g2_buf_1.

=================  ===============  =============  ================  =====  ========  =======  =======
candidate          corner           cml_buf_1 p-p  sg13g2_buf_1 p-p  ratio  2 GHz     4 GHz    8 GHz
=================  ===============  =============  ================  =====  ========  =======  =======
sink_8_0p6_series  typ_1p20V_25C    58.5           198.0             0.295  -12.9 dB  -8.7 dB  -8.7 dB
sink_8_0p6_series  slow_1p08V_125C  43.0           110.4             0.390  -11.6 dB  -7.4 dB  -3.2 dB
=================  ===============  =============  ================  =====  ========  =======  =======

Sink margin
-----------

VDS less VDSAT of the buffer's sink and of the replica's sink, in mV, from the operating-point bench.

=================  =====================  =======================  =================================  ======================  ========================  ==================================
candidate          buffer, typ_1p20V_25C  buffer, slow_1p08V_125C  buffer, slow_1p08V_125C, mismatch  replica, typ_1p20V_25C  replica, slow_1p08V_125C  replica, slow_1p08V_125C, mismatch
=================  =====================  =======================  =================================  ======================  ========================  ==================================
sink_8_0p6_series  202.1                  38.4                     no samples                         183.7                   15.5                      no samples
=================  =====================  =======================  =================================  ======================  ========================  ==================================

Bias cell and area
------------------

=================  ===============================  =================================  =================================  ===================================  ===================================  ===============  ================
candidate          bias supply (uA), typ_1p20V_25C  bias supply (uA), slow_1p08V_125C  phase margin (deg), typ_1p20V_25C  phase margin (deg), slow_1p08V_125C  phase margin (deg), fast_1p32V_m40C  cml_buf_1 (um2)  cml_bias_1 (um2)
=================  ===============================  =================================  =================================  ===================================  ===================================  ===============  ================
sink_8_0p6_series  355.9                            295.2                              71.1                               83.6                                 71.7                                 72.6             711.2
=================  ===============================  =================================  =================================  ===================================  ===================================  ===============  ================

Amplifier
---------

The bias benches printed no amplifier figures at the commits measured.

Chosen candidate
----------------

Not chosen yet. The chosen candidate and the reason for it are entered here once every candidate has been measured with 300 samples.

Design review
=============

The plan of sg13cml was reviewed against the requirements before any cell was drawn. Each reading tried to break the plan with a concrete case (headroom, range, stability and start-up at the worst corner, with real loads and parasitics) and reported only the faults it could show. The plan was then fixed. The table keeps each finding with the fix and the bench or run that covers it now.

A row marked "not covered yet" names the part that will cover it. Figures come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A resistor-set tail reference gives 92 to 107 uA and 0.28 to 0.31 V of swing at the slow corner, below the 100 uA and 0.30 V rows, because the mirror's VDS differs from the diode's.
     - high
     - Replica bias. The bias cell holds a two-level 1x stack and an amplifier that holds its low output at 2/3 VDD, so the swing is VDD/3 at every corner.
     - Row bias_1_tail and rows buf_1_swing and buf_1_swing_max on the extracted cells, the clean-clone CI run of commit 76e080b: 150.3 uA and 120.6 uA of tail current, and a smaller swing of 0.409 V at typ_1p20V_25C and 0.360 V at slow_1p08V_125C.
   * - R2
     - With drive levels 0.25 V apart, the off device of a lower pair sees about 0.51 to 0.56 V of VGS at the slow corner and leaks.
     - high
     - Drive levels 0.30 V apart, a steering rule of at most 5 % of the tail in the off lower device, and a DC bench for every two-level cell.
     - For cml_mux2_1, the stated row mux2_1_off_share (at most 5 %) and the rows mux2_1_share_check and mux2_1_current_check on bench mux2_1_steering, a DC bench on the extracted cell that reads the current of each lower device on copies held at its gate, source and drain voltages in all eight input states. In the clean-clone CI run of commit 67a9ac6, the off lower device carries at most 1.97 % of the lower pair's current at typ_1p20V_25C and 3.03 % at slow_1p08V_125C. A second form, the drop of the high output when the deselected input turns opposite, gives a share that differs from the copies' by at most 1.01 % and 1.68 % of the share (limit 10 %), and the copies' currents add up to the supply current within 2e-5 % (limit 2 %). The steering benches of cml_dlat_1 and cml_dff_1 are not built yet.
   * - R3
     - A passing output may sit at levels that no characterised input covers.
     - high
     - Inputs are driven at exactly the worst passing output levels, VDD - 0.33 V and VDD - 0.03 V, in the characteriser and in sign-off.
     - Rows buf_1_chain_low_level, buf_1_chain_high_level, buf_1_chain_swing and buf_1_chain_swing_max on bench buf_1_chain, three cml_buf_1 in a chain with the first driven at the library levels. In the clean-clone CI run of commit a7127e2, the third stage swings 0.417 V at typ_1p20V_25C and 0.369 V at slow_1p08V_125C, with its low output 0.417 V and 0.370 V and its high output 0.1 mV and 0.8 mV below VDD. The chain swings about 8 mV more than a buffer driven at the library levels, because a real high input sits almost at VDD.
   * - R4
     - The tail node was estimated with the input high at VDD and without body effect, and the replica's sink sat at another VDS than the cells' sinks.
     - medium
     - The sink is sized for the slow corner's tail node and the replica copies a two-level stack with its held-on gates at the input high level.
     - Rows buf_1_sink_margin and bias_1_replica_margin (VDS less VDSAT at least 0) and the stated rows buf_1_tail_node, bias_1_replica_tail and buf_1_tail_current on bench operating_point. VDSAT is the kit model's vdss of a copy of the 8u/0.6u sink with the same gate and drain voltage. The buffer's margin is taken at its sink's drain, below the always-on series device, in both input states. In the sign-off run of commit 5e385c0 (make check in a fresh checkout), the buffer's tail node is 0.502 V at typ_1p20V_25C and 0.401 V at slow_1p08V_125C, its sink's drain 0.445 V and 0.340 V, with 0.202 V and 0.038 V of margin, at 152.8 uA and 128.9 uA of tail current. The replica's tail node is 0.427 V and 0.317 V, with 0.184 V and 0.015 V of margin, so at the slow corner the replica's sink, and every two-level cell's, is only 15 mV from leaving saturation. For cml_mux2_1, row mux2_1_sink_margin and the stated rows mux2_1_tail_node and mux2_1_tail_current on bench mux2_1_steering, the least of its eight input states: in the clean-clone CI run of commit 67a9ac6 its tail node is 0.439 V at typ_1p20V_25C and 0.335 V at slow_1p08V_125C, with 0.197 V and 0.034 V of margin, at 150.5 uA and 127.1 uA of tail current.
   * - R5
     - With only one or two tails on VBIAS, the loop's second pole lies below its unity gain and VBIAS rings.
     - medium
     - A MOS capacitor of about 1 pF from VBIAS to VSS inside cml_bias_1 sets the dominant pole. The loop is designed to a phase margin of at least 60 degrees, a VBIAS excursion of at most 1 mV after an input edge (1 mV moves every tail by at most 0.8 %), and settling within a tenth of that excursion in at most 5 ns.
     - Stated rows bias_1_phase_margin, bias_1_disturbance and bias_1_settle on bench bias_1_loop, and the same rows with the suffix _fast on bench bias_1_loop_fast at ff, 1.32 V and -40 C. The loop is opened at the gate of the replica's sink in the extracted cml_bias_1 and measured by Tian's method, with one and with 20 extracted cml_buf_1 on VBIAS. In the clean-clone CI run of commit a7127e2, the least phase margin is 71.1 degrees at typ_1p20V_25C, 78.9 degrees at slow_1p08V_125C and 69.7 degrees at the fast cold point, each with one buffer on the line, at unity-gain frequencies of 51, 23 and 90 MHz. An ideal 50 ps ramp at the inputs of one unloaded buffer moves VBIAS by at most 0.22 mV, a spike coupled from the tail node that settles within 0.07 ns with no ringing.
   * - R6
     - A fixture bias cell fed from the cell's own VDD puts 250 uA into the cell's leakage.
     - medium
     - The fixture's bias cell has its own supply source, and the characteriser uses the same fixture.
     - Leakage items of check arcs for cml_buf_1, the clean-clone CI run of commit 76e080b: all pass, with 184 uW of leakage for cml_buf_1 at typ_1p20V_25C, its own 154 uA at 1.2 V, and the bias cell's current left out.
   * - R7
     - CML switching energy is a few fJ against about 180 fJ of static charge a nanosecond, so the energy comparison may compare two figures at the noise floor.
     - medium
     - The characteriser uses sign-off's definition. Items that cannot agree for that reason stay pending under a 'tool:' reason.
     - Energy items of check arcs for cml_buf_1 pass at both corners. The characteriser's energy of Y at 10 ps and 1 fF was -2.88 fJ at typ_1p20V_25C against -2.87 fJ in sign-off's own run of commit 76e080b, both set mostly by the load's CV2 that the definition removes. No 'tool:' row was needed. The energy items of cml_mux2_1 pass at both corners in the clean-clone CI run of commit 67a9ac6: from A0 at typ_1p20V_25C the characteriser gives -2.839 fJ against -2.82 fJ in sign-off's run, and from S at slow_1p08V_125C -1.994 fJ against -1.998 fJ.
   * - R8
     - One clock buffer driving five flip-flops reaches only about 0.1 V of clock swing at 2 GHz at the slow corner.
     - high
     - A differential clock tree written into the structural netlist, at most about 50 fF a buffer.
     - Not covered yet. The core bench comes with cml_core.
   * - R9
     - Resistor bodies may not be compared in LVS, so a doubled load resistor could pass.
     - medium
     - Every replica-biased cell has a maximum-swing row of 0.45 V. The planted fault must fail buf_1_swing_max.
     - Fault load_resistor_length fails buf_1_swing_max in the clean-clone CI run of commit 76e080b. LVS of the same fault fails too, because the check does compare rppd length after merging series segments.
   * - R10
     - A resistor-tail buffer designed for 0.40 V at typical swings only 0.28 to 0.31 V at the slow corner.
     - high
     - cml_bufr_1 is sized for at least 0.34 V at the slow corner and has no maximum-swing row.
     - Not covered yet. The bench comes with cml_bufr_1.
   * - R11
     - The demonstrator's path is about 535 ps at the slow corner, so a locked 2.0 GHz has no margin.
     - high
     - The stated rate is 1.0 GHz and 2.0 GHz is printed beside it.
     - Not covered yet. The bench comes with cml_lfsr5.
   * - R12
     - Characterisation with 5 by 5 constraint grids and the study push CI over its budget.
     - high
     - Constraint grids of 3 by 3, the study outside the gating run, and every step's time in doc/ci_budget.rst.
     - doc/ci_budget.rst. In the clean-clone CI runs of commit a7127e2, sign-off of the two cells with their eight benches takes 66 s on 8 cores and 120 s on 2, and the whole of make check 178 s and 230 s. Constraint grids are not built yet.
   * - R13
     - Abutment of 15 row cells needs 900 junctions against 500 outside a release, and a fault built with a plain make recharacterises the library.
     - medium
     - CI checks a sample of junctions, a release all of them, and each fault rebuilds only its own cell.
     - doc/ci_budget.rst. Check abutment covered 10 side-by-side junctions in the clean-clone CI run of commit 76e080b. Each fault's build is `make cell-gds CELL=cml_buf_1`, or none for the LEF fault.
   * - R14
     - An rppd load segment with heads and EXTBlock is about 3.6 um long and does not fit upright in a 3.36 um upper band.
     - low
     - Load segments lie horizontally in the upper band.
     - doc/template.rst. Four horizontal strip rows in the upper band, and checks drc and abutment of both cells pass.
   * - R15
     - A schematic two-level mux of the buffer's sizes, biased by cml_bias_1, has its low output 0.320 V below VDD at the slow corner at mean less three sigma, under the 0.33 V of the characterised input levels. Mismatch costs most of it, a third of it in the bias cell.
     - high
     - The divider has 36 segments instead of 12. The replica copies two cells, with two sink units, and copies the off devices of both two-level stacks (off upper device, off lower device and the upper device above it, 16u a unit, gates on VREF), so that the loop adds their leak to the tail. A larger amplifier pair lowered the mean and was not kept. The steps and the sigma shares are in doc/study/levels.rst. The 0.50 V lower-level class is not drawn.
     - Rows mux2_1_low_level, mux2_1_high_level, mux2_1_swing_mismatch and mux2_1_swing_max_mismatch of bench mux2_1_levels, on the extracted cml_mux2_1 and cml_bias_1, 30 samples at both corners, the worst of the eight input states in each sample. In the clean-clone CI run of commit 67a9ac6, mean less three sigma of the low output is 0.340 V below VDD at slow_1p08V_125C and 0.372 V at typ_1p20V_25C, the high output stays within 0.020 V of VDD, and the swings lie between 0.326 V and 0.431 V. One draw of 300 samples with seed 23, outside CI on the same commit (doc/study/mux2_1_levels.rst), gives 0.335 V for the low output at slow_1p08V_125C, with one sample of the 300 at 0.325 V. These rows replace those of bench two_level_levels, a schematic stack of the buffer's devices, whose deck stays for ``make study-levels``. In the clean-clone CI run of commit cb03502, on that bench, on the extracted cml_bias_1 with the schematic stack, mean less three sigma of the low output is 0.342 V below VDD at slow_1p08V_125C and 0.378 V at typ_1p20V_25C. The high output stays within 0.021 V of VDD, and the swings lie between 0.329 V and 0.414 V. The off lower device carries 3.1 % of the tail at slow. The cost is in the bias cell: 147 sites instead of 80 (711 instead of 387 um2), 356 uA instead of 252 uA at typ, and a replica sink with only 15 mV of saturation margin at slow, because the copies' drain current lowers VHIGH from 30 mV to 54 mV below VDD.
   * - R16
     - The extracted cml_buf_1 toggled at 1 GHz draws 38 uA of peak-to-peak supply current against 195 uA for sg13g2_buf_1, but its even harmonics are only 2 to 17 dB below the kit cell's.
     - high
     - The study measures the tail node and the output common mode beside the supply current, with an ideal source and through a stated supply network. The series device now puts the tail on its inner columns, and the tail's riser starts at the top of the pair, which lowers the tail's wiring capacitance to VSS from 0.68 to 0.45 fF and its diffusion from 5.76 to 5.16 um2. A 54 fF MOS capacitor from VDD to VSS under the pair was also tried and is not kept, because in the study's bench it lowered the 8 GHz harmonic through the network by only 0.2 dB and raised the peak to peak from an ideal source by 1.7 %, at both corners. Most of the remaining ripple is the charge of the tail and foot nodes, so leaving out the series device, with its gate and diffusion on both nodes, is the larger lever.
     - doc/study/cml_buf_1.rst, generated by ``make study`` on commit 21574f2. With the 1 GHz square wave and an ideal source, the peak-to-peak supply current is 0.295 of the kit cell's at typ_1p20V_25C and 0.390 at slow_1p08V_125C, and the harmonics at 2, 4 and 8 GHz are 12.9, 8.7 and 8.7 dB below the kit cell's at typ and 11.6, 7.4 and 3.2 dB at slow. Before the tail change, the study's run on commit ba420cf gave 0.297 and 0.391, and 12.8, 8.6, 8.7 and 11.4, 7.2, 3.2 dB. The 10 GHz harmonic at slow stays 4 dB above the kit cell's, whose own edges are slow there. The page now holds the run on commit 3e6543b, after R20 and R22, with the buffer drawn without its series device: 0.215 and 0.298 of the kit cell's peak to peak, and harmonics 14.6, 9.7, 10.3 dB below the kit cell's at typ and 13.1, 8.0, 4.5 dB at slow.
   * - R17
     - The sampled level rows of cml_buf_1 pass with thin margins at both ends, so a change made for R15 can break the larger swing at the typical corner.
     - medium
     - Every change to the bias cell was measured at both ends (doc/study/levels.rst), and the sampled rows stay in the gating run. cml_buf_1 has an always-on series device in its tail, gate on VDD, which puts its sink at the replica's VDS, so that it no longer runs about 2 % above the replica's current. R22 takes the device out again.
     - Rows buf_1_low_level and buf_1_swing_max_mismatch of bench buf_1_levels, 30 samples at both corners. In the clean-clone CI run of commit cb03502, mean less three sigma of the low output of cml_buf_1 is 0.353 V at slow_1p08V_125C, 23 mV above the limit, and mean plus three sigma of the larger swing is 0.435 V at typ_1p20V_25C, 15 mV under it.
   * - R18
     - The characteriser's tests passed with six wrong picks planted in a copy (least instead of greatest max_transition and max_capacitance, flip() not inverting, mean instead of worst tables, a zero delay accepted, the settle check on one output and side, a Liberty result at the wrong temperature). The benches' picks had no tests.
     - medium
     - A test for each pick with unequal values in both orders or a case just past the limit, and each bench's control block run on stand-in cells with unequal outputs in both orders.
     - tests/test_characterise.py, tests/test_liberty.py and tests/test_benches.py. Each of the six changes, written into a scratch copy of the characteriser, failed at least one of the new tests. The toggle search now stops at the first failing rate (tests/test_toggle.py).
   * - R19
     - A project row unmet:stretch:bias_1_supply (356 uA at typ against the stated 300 uA) fails sign-off's lock check, because the locked list allowed only 'tool:' rows.
     - high
     - The locked list carries unmet:stretch:*, so every measured and missed stated row is listed with its figure, corner and limit.
     - ``signoff lock`` in CI. signoff/pending lists unmet:stretch:bias_1_supply (373.78 uA at typ_1p20V_25C and 308.18 uA at slow_1p08V_125C against 300 uA) and the two sink-margin rows under mismatch of R21, from the sign-off run of commit aed5ab2, and unmet:stretch:mux2_1_toggle (1.8953 GHz at typ_1p20V_25C and 1.4648 GHz at slow_1p08V_125C against 2.0 GHz) and unmet:stretch:mux2_1_sink_margin_mismatch (0.0175 V at slow_1p08V_125C against 0.10 V), from the clean-clone CI run of commit 67a9ac6.
   * - R20
     - The bias amplifier's output device (4u/2u) sits 9 mV inside triode at typ and 88 mV at ff, 1.32 V, -40 C, and the replica swings 4.9 mV over VDD/3 at typ and 6.3 mV under at slow before mismatch. A sink with less VDSAT lowers VBIAS further.
     - high
     - The suggested wider, shorter input pair does not help. That device's VDS less VDSAT is about VBIAS less VREF plus its threshold whatever the pair's size, and a schematic sweep of the old amplifier, made for this change and not kept in the project, gave -36 mV at typ for 8u/1u and -57 mV for 16u/0.5u. The amplifier now mirrors both input currents onto VBIAS, through a second PMOS mirror and an NMOS mirror (2u/4u), so that VBIAS is driven by two output devices whose sources sit on the rails. The input pair is 4u/4u and the NMOS mirror 4u long, because the mirrors' mismatch counts at the input in the ratio of their transconductance to the pair's, and ten loop capacitors instead of five keep the phase margin above 60 degrees at ff. The bias cell grows from 147 to 215 sites (1040 instead of 711 um2) and from 356 to 374 uA at typ.
     - Rows bias_1_loop_error (within 10 mV) and bias_1_amp_margin (at least 0) on bench bias_1_loop, and the same rows with the suffix _fast on bench bias_1_loop_fast. The margins are read on copies of the two output devices held at their gate and drain voltages, which tests/test_loop.py checks against the devices' own vdss on the schematic. In the sign-off run of commit aed5ab2 the error is 1.69, 1.20 and 2.03 mV at typ_1p20V_25C, slow_1p08V_125C and the fast cold point, and the lesser margin 0.212, 0.195 and 0.203 V. Before, on the schematic of commit a9fb6b7 read on the old output device itself, they were 4.9, -6.3 and 28.8 mV and -0.009, 0.047 and -0.088 V. The schematic's DC point equals the extracted cell's, because the extraction adds only capacitance. The least phase margin is 70.9, 80.3 and 62.6 degrees.
   * - R21
     - The sweep rejected an 8u/0.3u sink on a mismatch bench that reads about 20 mV low (ideal one-unit replica, no leak copy).
     - medium
     - No short sink was excluded before it ran on cml_bias_1 with its replica sinks changed alike, with 300 samples on extracted cells.
     - doc/study/headroom.rst, six candidates on extracted cells with 300 samples at both corners. Both 0.3u sinks fail a binding row, the larger swing of cml_buf_1 at typ_1p20V_25C at mean plus three sigma (0.458 V for 16u/0.3u and 0.455 V for 8u/0.3u), and not the low level. The kept 8u/0.6u sink leaves 82 mV of saturation margin in cml_buf_1 and 22 mV in the replica at slow_1p08V_125C at mean less three sigma (30 samples, sign-off run of commit aed5ab2), under the stated 0.10 V, so both rows are listed as unmet:stretch in signoff/pending. cml_mux2_1, whose tail sits at the replica's tail node, keeps 17.5 mV at slow_1p08V_125C on row mux2_1_sink_margin_mismatch (30 samples, clean-clone CI run of commit 67a9ac6), also listed as unmet:stretch.
   * - R22
     - The series device does not put the buffer's sink at the replica's VDS, and it costs half the peak to peak of the supply current.
     - medium
     - The replica's gates sit on the divider's first tap (33 mV below VDD at typ and 30 mV at slow), and the amplifier and the leak copies draw from VDD. The series device is now the PCell option series, and cml_buf_1 is drawn without it. Its tail node then sits 63 mV above the replica's at slow, because the replica copies a two-level stack.
     - The benches operating_point and bias_1, and doc/study/headroom.rst, where the 8u/0.6u sink with and without the device runs on the same bench. Without it, the peak to peak of the supply current at 1 GHz is 42.6 instead of 57.4 uA at typ and 32.9 instead of 42.3 uA at slow, and every harmonic at 2, 4 and 8 GHz is 0.5 to 1.5 dB lower. The buffer's delay grows from 44.0 to 48.2 ps at typ and from 47.8 to 51.1 ps at slow, and its toggle rate from 3.13 to 3.20 GHz at typ and from 2.61 to 2.71 GHz at slow.
   * - R23
     - A cml_buf_2 with pairs wide enough for its tail node at slow has about 45 fF of input, so a root driving two or three of them carries 90 to 135 fF against the 50 fF rule, and the 2 GHz tree target is beyond the flip-flop itself.
     - medium
     - The tree is sized for the stated 1.0 GHz: about 100 fF on a cml_buf_2 and 50 fF on a cml_buf_1, a cml_buf_2 input counted as 45 fF, a root with at most two intermediates, and the root's swing printed.
     - Not covered yet. The clock-swing figures come with the core bench of cml_core and the lfsr5 bench of cml_lfsr5.
   * - R24
     - A holding pair narrower than the tracking pair loses the latch's levels in hold at the slow corner with D opposite to the stored value (6 um keeps 28 mV on the low level, 3 um flips to D), because the whole tail then flows through the holding pair and the off G device's leak is steered against the state.
     - high
     - The holding pair is as wide as the tracking pair, and the level rows of a storing cell are taken in hold with D opposite to the stored value, after a stored 1 and after a stored 0.
     - Not covered yet. The sampled hold rows come with the level benches of cml_dlat_1 and cml_dff_1 (later cml_rxlat_1) at slow_1p08V_125C.
   * - R25
     - A latch in hold has no defined DC state, so a bare operating point lands on the balanced point, `.nodeset` picks a state unreliably, and a divide-by-two from a balanced start does not toggle for several nanoseconds.
     - high
     - Every bench of a storing cell writes its state first and reads both stored values, the divide-by-two starts from `.ic` and drops its first cycles, and the latch and the flip-flop each get a sign-off start.
     - Not covered yet. The level, steering and toggle benches and the [[cell]] entries come with cml_dlat_1 and cml_dff_1.
   * - R26
     - A 10 % push-out setup lies far from the real boundary (about 125 ps at typ where the flip-flop still stores at 40 ps), while sign-off requires the cell to be disturbed 30 % short of each constraint, and the latch has no clock-to-Q at its closing edge.
     - high
     - Setup and hold are the least separation at which the right value is stored, by bisection to 0.5 ps over a fixed count of steps against the closing edge, with the 10 % push-out separations printed beside them in the datasheet.
     - Not covered yet. The constraint items of check arcs and a second search in a hand-written deck come with the sequential characteriser of cml_dlat_1.
   * - R27
     - A clock tree of at most two levels serves four flip-flops, while cml_lfsr5 has five and five receiver latches, and a cml_buf_1 leaf on 50 fF gives edges of about 0.235 ns at slow, beyond a clock-slew index that ends at 0.2 ns.
     - high
     - The tree takes as many levels as the block needs, each buffer driving two buffer inputs or one storing cell, and the storing cells' clock-slew index reaches 0.35 ns.
     - Not covered yet. The clock swing and edge time at every storing cell come with the core and lfsr5 benches, and the index with the Liberty of cml_dlat_1 and cml_dff_1.
   * - R28
     - Sequential characterisation of the latch and the flip-flop needs about 1,800 transients at two corners, about 105 CPU-minutes in schematic, which fits the 120-minute limit on 2 cores only if extraction costs each run less than about 1.6 times.
     - medium (risk)
     - One ngspice process runs a whole search, one extracted run is timed before the grids are fixed, and doc/ci_budget.rst records the step on 8 and on 2 cores.
     - Not covered yet. The budget figures come with the CI runs of the latch and flip-flop issues.
   * - R29
     - The Verilog models of cml_buf_1 and cml_mux2_1 gave a valid output with an input pair alike or a complement open.
     - low
     - A table primitive gives x unless every input pair is complementary.
     - tests/test_models.py, with planted fault buf_complement_ignored.

Second review
-------------

A second reading of the plan and the specification added two cases. Nothing was simulated for the review itself. The first case was then run on the schematics and the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Every bench used matched devices, so a cell whose low output misses VDD - 0.33 V under mismatch would ship. Under the kit's mismatch models (30 samples, seeds 1 to 30), the low output of cml_buf_1 with 4u/0.3u tail sinks sat 0.359 V below VDD at slow_1p08V_125C with a sigma of 11.1 mV, so mean less three sigma was 0.325 V, under the limit, although all 30 samples passed. The suggested reference of 0.35 VDD pushes the largest swing at typ_1p20V_25C over 0.45 V at three sigma.
     - high
     - The tail sinks of cml_buf_1 and of the replica are 8u/0.6u, which keeps their W/L and saturation voltage, and the bias amplifier's pair and mirror are twice as long at the same W/L. The reference stays at VDD/3. Two-level cells, whose low output is about 0.02 V shallower at the slow corner, would reach only about 0.316 V at three sigma, so their steering loss must shrink before they are drawn.
     - Rows buf_1_low_level, buf_1_high_level, buf_1_swing_mismatch and buf_1_swing_max_mismatch of signoff/cml.toml on bench buf_1_levels, 30 samples at both corners. In the clean-clone CI run of commit 76e080b, on the extracted cells, mean less three sigma of the low output is 0.342 V below VDD at slow_1p08V_125C, and mean plus three sigma of the larger swing is 0.444 V at typ_1p20V_25C.
   * - S2
     - The kit's comparison LFSR, built only from sg13g2_dfrbp_1 and sg13g2_xor2_1, resets to 00000 and stays there, and it has no seed load or comparator, so the supply-noise study would compare different functions.
     - medium
     - The kit block gets the same ports, serial seed load and comparator from further kit cells, and both blocks' states and MATCH are checked against the Python reference at each clock rate before any current is recorded.
     - Not covered yet. The row unbuilt:study:cml_lfsr5 of signoff/pending carries the rule.

Changes to the template
-----------------------

Two changes of this library's layout depart from the slice template in doc/template.rst. They are listed here so that a review can take them up; neither has been reviewed yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - change
     - reason
     - checked by
   * - T1
     - With series=1, the always-on series device of cml_buf_1 (an 8u/0.13u sg13_lv_nmos) sits in the upper band, right of the loads and above the sink, although the band table allows only rppd strips or PMOS in an NWell there. The library's cml_buf_1 is drawn with series=0 since R22, so only a cell drawn with the option departs.
     - In the device band it needs 21 sites instead of 15, which makes the buffer 40 % larger.
     - DRC, LVS and abutment of signoff, run on a copy of the project with the series=1 GDS, schematic and LEF in place for each sink size of doc/study/headroom.rst, on the bias cell of commit a9fb6b7. That run is not repeated in CI, which checks the library's own series=0 cells.
   * - T2
     - cml_bias_1 uses Metal3 for two lines: RLOW over the copy of the off lower devices, and VREF to the amplifier and to the copies' gates.
     - Both lines cross Metal2 bars of the device band that no Metal2 or Metal1 route can pass without widening the cell.
     - DRC, LVS and the LEF check of signoff. The LEF carries the Metal3 as an obstruction, so the router loses two horizontal tracks over the bias cell.


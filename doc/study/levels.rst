Output levels under mismatch
============================

Every replica-biased cell must keep its low output at least 0.33 V below VDD at mean less three sigma, and its larger swing at most 0.45 V at mean plus three sigma, because the tables are characterised at those levels. The two-level cells are the hard case. Their off lower device leaks part of the tail past the selected pair, and the cell's own devices add their mismatch to that of the bias cell, which stands once in a row.

Bench
-----

The bench two_level_levels holds a two-level stack with the devices of cml_buf_1 (two upper pairs on a select pair, one 8u/0.6u sink, two-segment loads), biased by cml_bias_1 and loaded by one cml_buf_1 input. The stack is a schematic subcircuit written in the deck, because cml_mux2_1 is not drawn yet. The select pair is driven at the library levels, and the unselected data pair is driven opposite to the selected one, so that the off lower device's leak lands on the high side. The bench prints:

==================  ==========================================================================
figure              meaning
==================  ==========================================================================
low_drop_v          VDD less the higher of the two low outputs
high_drop_v         VDD less the lower of the two high outputs
swing_v             the smaller single-ended swing
swing_max_v         the larger single-ended swing
off_share_pct       current of the off lower device as a share of the tail, the larger of both data states
==================  ==========================================================================

The first four figures are sampled rows of signoff/cml.toml (30 samples, seeds 1 to 30, both corners), with the limits of the sampled rows of cml_buf_1. The off share is a stretch row with the steering rule's 5 %. When cml_mux2_1 is drawn, its own bench takes these rows over.

Sigma shares
------------

``python -m sg13cml.study.shares`` runs the bench on the schematic cells with the kit's mismatch sections, once with every device varying and once for each group of devices, with the others held at nominal (``mm_ok=0``). Each device of cml_bias_1, cml_buf_1 and the stack belongs to exactly one group, and a device that no group names stops the study. ``make study-levels`` runs it for the low level at slow_1p08V_125C and the larger swing at typ_1p20V_25C, 100 samples each, into build/study/.

Two things limit what the study can tell you. A held device draws no random number, so seed N of one group is not the same draw as seed N of the whole, and each sigma is an independent estimate with about 7 % standard error at 100 samples. The root sum of the group sigmas therefore scatters around the whole's sigma. In the kit's mismatch sections a held rppd sits at its own mean, 0.6 % above the plain corner value, so absolute levels differ slightly from the corner runs.

The table gives the sigma of VDD less the low output at slow_1p08V_125C, in mV. The first column was run by the study on the schematics of commit 58105c4, with the group table of that design. The second was run on the schematics of this change.

=============================  ==============  ==============
group                          before          after
=============================  ==============  ==============
tail sinks                     4.37            4.00
bias divider                   2.49            0.77
cell's loads                   3.12            3.29
bias amplifier                 2.28            3.13
cell's pairs                   1.19            1.35
replica and its leak copies    3.57            4.84
root sum                       7.38            7.90
whole                          7.43            8.50
whole mean                     342.3           363.5
mean less three sigma          320.0           337.9
=============================  ==============  ==============

For the larger swing at typ_1p20V_25C the whole's sigma went from 7.81 to 8.68 mV and its mean from 388.9 to 392.3 mV (root sum 8.57 and 7.78 mV).

The larger divider and the second sink unit cut their groups' sigma as expected. The copies of the off devices add a sigma of their own, because their leak is exponential in their threshold and all cells of a row share it, and the amplifier's group grew as well. The levels therefore improve through the mean, which the copies raise by about 20 mV at slow, and not through the sigma.

Steps
-----

Each change to the bias cell was measured at both ends before the next one, with ``signoff sim --schematic --samples 300`` of the benches two_level_levels and buf_1_levels on a copy of the schematics that carried the step. The figures are in mV: mean, sigma and mean less three sigma of the stack's low level at slow, and mean plus three sigma of cml_buf_1's larger swing at typ.

====  ==================================================================  ======================  ==========
step  change                                                              stack low, slow         buf_1 max
====  ==================================================================  ======================  ==========
0     the bias cell of commit 58105c4                                     343.1 / 7.25 / 321.4    440.5
1     divider of 36 segments instead of 12, VREF after the 12th           343.2 / 7.82 / 319.7    441.3
2a    step 1 with an amplifier pair of 8u/4u instead of 4u/2u            340.9 / 7.60 / 318.1    442.0
2b    step 1 with an amplifier pair of 16u/4u                             330.8 / 7.36 / 308.7    442.9
3     step 1 with two replica units: 16u pairs, two 8u/0.6u sinks         342.8 / 6.24 / 324.1    437.1
3b    step 3 with each unit's load as two parallel chains of four         343.3 / 5.79 / 325.9    437.3
4     step 3b with copies of the off devices, 8u a unit, gates on VREF    349.1 / 6.45 / 329.8    438.3
4b    step 4 with the copies' gates at VDD less 11/36 of VDD              354.8 / 6.55 / 335.2    441.2
5     step 4b with the series device in the tail of cml_buf_1             354.8 / 6.55 / 335.2    434.3
6     as built: step 3, copies of 16u a unit on VREF, series device       363.7 / 8.39 / 338.5    436.6
====  ==================================================================  ======================  ==========

The divider of step 1 shows no change of the whole within the spread of 300 samples, but the study puts its own share down from 2.5 to 0.8 mV, and its current falls from 74 to 25 uA at typ, so it was kept. Both larger amplifier pairs lowered the mean at slow by more than they cut the sigma, so the pair stays 4u/2u. The second replica unit was the largest single gain in sigma and was kept. The loads of step 3b gained 1.8 mV for three more resistor columns and were not kept. The copies of step 4 raised the mean by 6 mV at slow. Gates at the tap of step 4b raised it by another 6 mV, but the tap would need a second reference line through the cell, so the built cell doubles the copies on VREF instead (step 6). The series device of step 5 lowers cml_buf_1's larger swing at typ by 7 mV and leaves the stack unchanged.

The stack reaches 0.33 V at slow in the schematic with 8.5 mV to spare at 300 samples, so the 0.50 V lower-level class is not needed on these figures. The gating row takes 30 samples, whose mean less three sigma scatters by a few mV around the 300-sample figure. With seeds 1 to 30 the schematic gives 0.3296 V at slow, a miss by 0.4 mV, both from ``signoff sim --schematic`` and from the study's whole run, which agree to 0.01 mV. The extracted cells draw other numbers for the same seeds, because extraction renames and reorders the devices. Their figures, which gate, are given in doc/design_review.rst, rows R15 and R17.

Later changes
-------------

The bias cell was rebuilt after these steps (doc/design_review.rst, rows R20 and R22). Its amplifier now mirrors both input currents onto VBIAS, with a 4u/4u input pair, and the replica's gates sit on the divider's first tap with the copies' drains on VDD. The replica then no longer sits below the cells' VDS, so the stack's mean at slow falls back towards VDD/3. The figures of the current cells, with 300 samples on the extracted cells, are in doc/study/headroom.rst.

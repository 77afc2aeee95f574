Slice template
==============

Every sg13cml cell is a row cell on one site, CmlSite, and abuts its neighbours on all four sides. Rows are flipped in turn, so two rows share a rail. The numbers below are held by one object, ``sg13cml.template.CANVAS``, and every cell reads them from there. All values are in um, measured from the cell's lower left corner, with the VSS rail centred on y = 0.

Site and rails
--------------

========================  ==============================================
item                      value
========================  ==============================================
site                      CmlSite, 0.48 wide
cell height               10.08 (24 tracks of 0.42)
cell width                a whole number of sites
VSS rail                  Metal1, 0.44 wide, centred on y = 0
VDD rail                  Metal1, 0.44 wide, centred on y = 10.08
substrate tie             Activ 0.30 high and pSD 0.36 high, centred on y = 0 and full width, with the pSD 0.03 past each side
tie contacts              0.16 square, at x = 0.24 + n × 0.48
bias line VBIAS           Metal2, 0.30 wide, centred on y = 0.84, full width
side clearance            0.16 from the left and right edges, for every shape that is not one of the full-width strips above
========================  ==============================================

The whole VBIAS strip is the VBIAS pin. Metal2 is the router's vertical layer, so the router must leave the bias track free.

Bands
-----

=====================  ==================  ===========================================
band                   from y to y         holds
=====================  ==================  ===========================================
bias band              0.22 to 1.26        the tail gates' Metal1 stubs and their Via1 to VBIAS
device band            1.26 to 6.30        sg13_lv_nmos only
upper band             6.30 to 9.66        rppd strips, or PMOS in an NWell
=====================  ==================  ===========================================

The band edge is y = 6.30. Poly of the device band stays at or below y = 6.06, which keeps it 0.20 from the SalBlock of the lowest strip.

Two cells can depart from this table, and doc/design_review.rst lists both as T1 and T2 for review. cml_buf_1 drawn with series=1 has an always-on series device (8u/0.13u, gate on VDD) in the upper band, right of its loads, with the tail on the device's inner diffusion columns. The library's cml_buf_1 is drawn with series=0 and has no such device. cml_bias_1 runs two lines on Metal3, which its LEF declares as obstructions.

Each cell's tail sink sits next to the bias line. Its Activ starts at y = 1.26 and its gate reaches VBIAS with a short Metal1 stub and one Via1 at y = 0.84.

Load strips
-----------

You lay rppd segments horizontally in the upper band, on four strip rows. An upright segment with its heads is longer than the band is high.

================================  =======================
item                              value
================================  =======================
strip width (rppd w)              0.50
gap between strips                0.40
strip rows, lower edges           6.46, 7.36, 8.26, 9.16
top of the highest strip          9.66
pSD and EXTBlock                  0.18 around the poly of a column, one box a column (6.28 to 9.84)
SalBlock                          0.20 beyond the body's sides, over the body's length
head                              0.43 of poly past each end of the body, contact centred 0.28 from the poly's end
================================  =======================

The gap of 0.40 lets two neighbouring strips have different lengths: the SalBlock of the longer strip then stays 0.20 from the shorter strip's head. A cell whose loads are two segments a side fills the four rows and is at least 8 sites wide for a 2.38 um segment; cml_buf_1 is 15 sites wide.

NWell in cells with PMOS
------------------------

==========================  ======================
item                        value
==========================  ======================
NWell                       y = 6.30 to 9.77, left and right edges set by the cell
NWell tie (ntap)            Activ y = 9.23 to 9.53, 0.24 inside the NWell's sides
tie metal                   Metal1 from y = 9.25 up into the VDD rail
PMOS pSD                    top at or below y = 9.20
PMOS Activ                  from y = 6.65
==========================  ======================

The NWell stops 0.31 below the VDD edge, half the NWell spacing, so that NWells of two flipped rows never touch with a narrow overlap when their cells are offset along the row.

Pins
----

Signal pins are Metal1 rectangles centred on the pin grid, x = n × 0.48. VDD and VSS are pins over the whole rails, and VBIAS is a pin over the whole Metal2 strip. Every port carries a label on its metal in the top cell.

Operating point
---------------

Every 1x cell steers the current of one 8u/0.6u tail sink, whose gate is VBIAS. The replica in cml_bias_1 copies two cells at once, with two such sinks. The figures below are the extracted cells' own, from the benches operating_point and bias_1 in the sign-off run of commit aed5ab2. VDSAT is the kit model's saturation voltage (vdss) of a copy of the sink at the same gate and drain voltage. Each sink's drain is its cell's tail node.

=======================================  =================  ===================
quantity                                 typ_1p20V_25C      slow_1p08V_125C
=======================================  =================  ===================
tail current of one replica sink         150.3 uA           127.1 uA
tail current of cml_buf_1                153.6 uA           130.6 uA
tail node of cml_buf_1 (TAIL)            0.502 V            0.399 V
tail node of the replica (RTAIL)         0.435 V            0.336 V
sink VDSAT                               0.242 V            0.301 V
sink VDS less VDSAT, cml_buf_1           0.260 V            0.099 V
sink VDS less VDSAT, replica             0.193 V            0.035 V
VDD less VHIGH                           0.033 V            0.030 V
=======================================  =================  ===================

The replica's held-on gates sit on the divider's first tap, VDD/36 below VDD, and only gates hang on that tap. The replica copies two two-level stacks, whose lower device runs at a small VDS, so its tail node is the one that a two-level cell will have. At the slow corner its sinks keep 35 mV of saturation margin. A one-level cell such as cml_buf_1 has no device between its pair and its sink, so its tail node sits 63 mV above the replica's at slow, and it carries 2.7 % more current than one replica sink at slow and 2.1 % at typ.

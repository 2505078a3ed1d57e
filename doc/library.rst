Ixtrak 15-track library
=======================

The library is drawn on one template. Every cell is a whole number of 0.48 um sites wide and 5.55 um tall, with VGND at the bottom edge and VPWR at the top, but inv_32, which spans two rows of it (section Double-height template). The nfets lie below the nwell edge at y = 2.59 and the pfets above it. Coordinates below are in um from the bottom left corner of the cell. The template is kept in the library table (cells/ixtrak_15t.toml), and every design rule that the generator uses is read by name from the kit's own files at build time.

Cells
-----

==========  ================  =========================================  ========  ========  ==========================
cell        function          stages, nfet and pfet W (fingers)          width     area um2  kit cell, area um2
==========  ================  =========================================  ========  ========  ==========================
inv_4       Y = !A            2.6 and 4.0 (2)                            1.44      7.992     inv_4, 6.256
inv_8       Y = !A            5.2 and 8.0 (4)                            2.40      13.32     inv_8, 11.261
inv_16      Y = !A            10.4 and 16.0 (8)                          4.32      23.976    inv_16, 20.019
inv_32      Y = !A            20.8 and 32.0 (16), over two rows          4.32      47.952    two inv_16, 40.038
clkinv_8    Y = !A            4.29 and 12.0 (6)                          3.36      18.648    clkinv_8, 16.266
buf_4       X = A             1.1 and 1.1 (2), then 2.6 and 4.0 (2)      2.88      15.984    buf_4, 7.507
buf_8       X = A             1.95 and 3.0 (2), then 5.2 and 8.0 (4)     3.36      18.648    buf_8, 15.014
buf_16      X = A             2.6 and 4.0 (2), then 10.4 and 16.0 (8)    5.28      29.304    buf_16, 27.526
clkbuf_8    X = A             1.1 and 2.0 (2), then 2.96 and 8.0 (4)     3.36      18.648    clkbuf_8, 13.763
clkbuf_16   X = A             1.44 and 4.0 (2), then 5.76 and 16.0 (8)   5.28      29.304    clkbuf_16, 25.024
tie_1       HI = 1, LO = 0    0.55 and 0.55 (1)                          1.44      7.992     conb_1, 3.754
decap_8     decoupling        1.74 and 2.545 of L 3.04 (1)               3.84      21.312    decap_8, 10.010
tap_1       well ties         none                                       0.48      2.664     tapvpwrvgnd_1, 1.251
fill_1      filler            none                                       0.48      2.664     fill_1, 1.251
fill_2      filler            none                                       0.96      5.328     fill_2, 2.502
fill_4      filler            none                                       1.92      10.656    fill_4, 5.005
fill_8      filler            none                                       3.84      21.312    fill_8, 10.010
==========  ================  =========================================  ========  ========  ==========================

Every name carries the prefix ``ixtrak_15t__``. The areas are the figures of ``signoff run signoff/ixtrak_15t.toml`` on the committed sources, and the kit's are the SIZE of its sky130_fd_sc_hd LEF. The output stages of inv_4, inv_8, inv_16, buf_4, buf_8 and buf_16 have the total device widths of the kit's cells of the same name, and clkinv_8 and clkbuf_8 have the pfet widths of the kit's clkinv_8 and clkbuf_8. The pull-ups are pfet_01v8, where the kit uses pfet_01v8_hvt. The first stage of buf_4 is the least that two fingers allow (0.55 of nfet and of pfet per finger, where a drain contact still fits inside the drain li1, section Devices and pins), which gives it 2.2 um of gate against the kit buf_4's 1.65. The first stage of buf_16 has a quarter of the output stage's 26.4 um of gate (nfet 2.6 and pfet 4.0), so its stage effort is near 4, where the kit buf_16's first stage has 9.9 um and an effort of 2.7. Both fit in two fingers, so buf_16 takes 11 sites and not the 13 of the plan's estimate.

The nfets of clkbuf_16 balance its output edges. ``sh benches/sizing.sh clkbuf_16 tt`` (and ``ss``) runs benches/clkbuf_16_sizing.sp, which sweeps the output nfet on the schematic in steps of 0.04, with the first nfet at a quarter of it (the ratio of the pfets), and prints the 20 to 80 % transitions of X into 100 fF from a 0.1 ns input ramp. Some rows of the two sweeps of this change follow, with the balance as the difference over the shorter edge.

==========  =========  ===================  ===================
output n    first n    tt rise, fall ps     ss rise, fall ps
==========  =========  ===================  ===================
4.80        1.20       61.3, 67.2 (9.6 %)   82.1, 98.2 (19.6 %)
5.40        1.35       59.9, 60.1 (0.2 %)   79.8, 87.3 (9.4 %)
5.76        1.44       59.3, 56.8 (4.5 %)   78.7, 82.3 (4.5 %)
6.20        1.55       58.8, 53.5 (9.8 %)   77.7, 77.2 (0.6 %)
6.72        1.68       58.3, 50.4 (15.6 %)  76.7, 72.5 (5.9 %)
==========  =========  ===================  ===================

5.40 balances the typical corner best, but after extraction it reaches 10.7 % at the slow corner. 5.76 and 1.44 keep both locked corners near 4.5 %, and these are the widths of the schematic. The spec row clkbuf_16_balance takes this balance from the cell's bench (benches/clkbuf_16.sp, section Independent benches) on the extracted cell at both corners and bounds it at 10 %. Its figures follow, from the sign-off run of the change that added clkbuf_16 (capacitance only) and from the ``make test`` run of the change that added the characteriser, which extracts wiring resistance too. The bench of the change that added the independent benches gave 4.55 % at tt and 4.51 % at ss.

=============  ===========  ===================  ===================
corner         extraction   rise, fall ps        balance
=============  ===========  ===================  ===================
tt_025C_1v80   C            64.2, 61.9           3.7 %
ss_100C_1v60   C            86.8, 92.2           6.1 %
tt_025C_1v80   RC           89.3, 85.4           4.6 %
ss_100C_1v60   RC           112.5, 117.6         4.5 %
tt_025C_1v80   RC, wide     86.3, 81.0           6.6 %
ss_100C_1v60   RC, wide     109.8, 113.5         3.4 %
=============  ===========  ===================  ===================

The last two rows are from the ``make test`` run of the change that widened the drain buses (section Devices and pins). The widening shortens the fall more than the rise at tt, and the balance moves from 4.6 to 6.6 % there, inside the bound.

The plan gave the output nfet as the kit's 6.72 or more, which is what the kit's weaker hvt pull-ups need. With pfet_01v8 pull-ups 6.72 gives 15.6 % at the typical corner, so the nfet is narrower than the kit's.

The nfet of clkinv_8 balances its output edges into the last load of its starting index (8 times 141 fF, 1.126 pF) from a 0.1 ns input ramp. ``sh benches/sizing.sh clkinv_8 tt`` (and ``ss``) sweeps it on the schematic from 3.30 to 7.20 in steps of 0.03, which keep each of the six fingers on the grid, with the pfet at 12.0. Some rows of the two sweeps of the change that added clkinv_8 follow.

==========  ===================  ===================
nfet        tt rise, fall ps     ss rise, fall ps
==========  ===================  ===================
4.08        757, 754 (0.4 %)     957, 1121 (17.1 %)
4.26        757, 717 (5.6 %)     957, 1065 (11.3 %)
4.29        757, 711 (6.5 %)     957, 1057 (10.4 %)
4.35        757, 700 (8.2 %)     957, 1040 (8.6 %)
4.44        757, 683 (10.8 %)    957, 1015 (6.0 %)
4.68        757, 643 (17.7 %)    958, 956 (0.2 %)
==========  ===================  ===================

The corners want different nfets (4.08 at tt and 4.68 at ss), because the fall slows more than the rise from tt to ss, so on the schematic no one width balances both better than 4.35 does, at 8.2 % and 8.6 %. The spec row clkinv_8_balance takes the balance at the same load and ramp from the cell's bench (benches/clkinv_8.sp) on the extracted cell at both corners and bounds it at 10 %. Extraction slows the rise by about 190 ps at tt and both edges by about 205 ps at ss, so 4.35 failed that row at tt (10.8 %). The balance section of the bench was therefore run on extractions of the cell drawn at several nfet widths, in a scratch copy of the change that added clkinv_8, with the results below.

==========  ===================  ===================
nfet        tt rise, fall ps     ss rise, fall ps
==========  ===================  ===================
4.23        950, 880 (7.9 %)     1163, 1282 (10.2 %)
4.26        950, 875 (8.6 %)     1163, 1273 (9.4 %)
4.29        950, 869 (9.4 %)     1163, 1263 (8.6 %)
4.32        950, 863 (10.0 %)    1163, 1254 (7.8 %)
4.35        950, 857 (10.8 %)    1163, 1245 (7.0 %)
==========  ===================  ===================

4.29 keeps both corners furthest inside the bound, and it is the nfet of the schematic, 1.28 times the kit clkinv_8's 3.36.

clkbuf_8 has the kit clkbuf_8's pfets (2.0 in its first stage and 8.0 in its output stage), and its output nfet balances the edges as clkbuf_16's does, into 100 fF from a 0.1 ns input ramp. ``sh benches/sizing.sh clkbuf_8 tt`` (and ``ss``) sweeps it on the schematic from 2.20 to 4.60 in steps of 0.02, which keep each of the four fingers on the grid. The first nfet stays at 1.1, the least that two fingers allow, because a quarter of the output nfet (the ratio of the pfets, which clkbuf_16 keeps) would be narrower. Some rows of the two sweeps of the change that added clkbuf_8 follow.

==========  ======================  ======================
output n    tt rise, fall ps        ss rise, fall ps
==========  ======================  ======================
2.78        105.6, 105.4 (0.2 %)    135.2, 155.7 (15.2 %)
2.88        105.7, 101.6 (4.0 %)    135.3, 150.0 (10.8 %)
2.96        105.7, 98.8 (7.0 %)     135.4, 145.8 (7.6 %)
3.04        105.8, 96.3 (9.9 %)     135.5, 141.9 (4.7 %)
3.18        105.9, 92.2 (14.9 %)    135.7, 135.6 (0.1 %)
==========  ======================  ======================

As with clkinv_8 the corners want different nfets (2.78 at tt and 3.18 at ss), and 2.96 balances both best on the schematic. The balance section of benches/clkbuf_8.sp, run through ``signoff sim`` on extractions of the cell drawn at four widths in scratch copies of the change, gave the figures below, and the spec row clkbuf_8_balance bounds it at 10 %.

==========  ======================  ======================
output n    tt rise, fall ps        ss rise, fall ps
==========  ======================  ======================
2.88        137.4, 131.2 (4.7 %)    171.5, 188.3 (9.8 %)
2.96        137.5, 128.5 (7.0 %)    171.7, 183.9 (7.1 %)
3.04        137.6, 125.9 (9.3 %)    171.8, 179.7 (4.6 %)
3.12        137.7, 123.6 (11.5 %)   172.0, 175.9 (2.3 %)
==========  ======================  ======================

Extraction slows both edges by about 30 ps at tt and 36 to 38 ps at ss, and 2.96 stays the width of the schematic, 0.88 times the kit clkbuf_8's 3.36.

decap_8 decouples VPWR from VGND through two long-channel devices, an nfet_01v8 with its gate on VPWR and its source and drain on VGND, and a pfet_01v8 with its gate on VGND and its source and drain on VPWR, as in the kit's decap cells. Each is one finger of L 3.04 between contact columns on the first and last vertical tracks, moved 0.02 inward as every end column is (section Devices and pins), so the channel runs along x. The nfet is 1.74 wide and the pfet 2.545, which leaves a middle band from y = 1.975 to 2.77 for the two gate tabs. The nfet's tab stands at x = 1.20 and the pfet's at x = 2.64. Each tab's contact keeps 0.19 from the n diffusion (licon.14) or 0.235 from the p diffusion (Magic's licon.9 with psdm.5a), and each tab keeps 0.21 (poly.2) from the 0.13 endcap of the other device's gate. li1 runs from each tab across the other device's band to its rail. The implants of this cell meet at y = 2.645 rather than at the well edge, so that the drawn psdm keeps licon.9 (0.11) from the pfet tab's contact and still encloses the p diffusion by 0.125. The generator takes the band from these rules and refuses a schematic whose devices would narrow it (cellgen tests Decap.*). The LEF gives the rails and every li1 shape as an obstruction and no signal pin, with class CORE as the kit's OpenROAD platform gives its decap cells, because the placer takes a CORE SPACER for a filler. The Liberty files mark the cell with cell_footprint "ixtrak_15t__decap", as the kit's Liberty marks its decap cells.

The bench benches/decap_8.sp, which ``signoff run`` simulates on the extracted cell at both corners, holds VPWR at the supply with an ac source of 1 V on it. The capacitance between VPWR and VGND is the imaginary part of the ac current over 2 pi f, and the current drawn from VPWR comes from an operating point. An ideal 100 fF capacitor on a source of its own is read by the same lines (benches/decap_measure.sp), and the spec row decap_8_standin holds its reading within 1 % at both frequencies. The spec rows decap_8_cap and decap_8_current hold the capacitance at 10 MHz to at least 90 fF and the current to at most 1 nA at every corner. The kit's models have no gate tunnelling, so the current row catches only a short. The kit's sky130_fd_sc_hd__decap_8, whose pull-up is a pfet_01v8_hvt of W 0.87 and L 2.89 beside an nfet of W 0.55, goes through the same measurement lines (benches/decap_8_kit.sp) in the reference configuration, whose rows decap_8_kit_standin and decap_8_kit_current hold its stand-in reading and its current to the same bounds. scripts/decap_bench.py runs both benches through ``signoff sim`` at both corners and writes reports/decap_bench.txt, from which the datasheet and the kit comparison take their figures. The figures of the ``make`` run of this change follow.

==============  ===================  =========  ==========  ==========  ========
corner          cell                 C 10 MHz   C 1 GHz     fF per um2  current
==============  ===================  =========  ==========  ==========  ========
tt_025C_1v80    decap_8              104.6 fF   102.0 fF    4.91        3.6 fA
tt_025C_1v80    kit decap_8          34.8 fF    34.7 fF     3.48        0.11 fA
ss_100C_1v60    decap_8              102.9 fF   100.4 fF    4.83        0.38 fA
ss_100C_1v60    kit decap_8          34.2 fF    34.2 fF     3.42        0.21 fA
==============  ===================  =========  ==========  ==========  ========

The drawn gates (5.29 um2 of nfet and 7.74 um2 of pfet) over the oxide thickness of the kit's tt models (toxe 4.148 nm for nfet_01v8 and 4.23 nm for pfet_01v8) give 107.2 fF by hand, and the bench reads 2.4 % below that at tt. tests/test_decap_bench.py works the hand figure from the GDS and the model files and requires the bench within 25 % of it. The currents are far below ngspice's current tolerance (1 pA), so they show only that no device conducts between the rails. At 1 GHz the capacitance reads 2.5 % lower than at 10 MHz, as resistance in series with the gates (the long channels, and the li1 from the tabs to the rails) would make it. No run has separated the two.

Template
--------

================================  ==================================================================
item                              value
================================  ==================================================================
site                              ixtrak_15t, 0.48 by 5.55, CLASS CORE, SYMMETRY Y
VGND and VPWR rails               met1, 0.74 wide, centred on the bottom and top edges, full width
nwell                             y = 2.59 to 0.19 past the top edge, 0.19 past both side edges
nsdm                              y = 0.19 below the bottom edge to 2.59, full width
psdm                              y = 2.59 to 0.19 past the top edge, full width
areaid.standardc and prBoundary   the cell boundary
horizontal tracks                 y = 0.185 + 0.37 j, j = 0 to 14 (rails on 0 and 14)
vertical tracks                   x = 0.24 + 0.48 i
n diffusion band                  y = 0.235 to at most 2.12
poly contacts                     y = 2.31 to 2.48, npc from 2.21 to 2.58
p diffusion band                  y = 2.77 at least to 5.315
gates                             L = 0.15 on the site edges, poly from y = 0.105 to 5.445
================================  ==================================================================

The poly contact keeps 0.19 from n diffusion (licon.14) and 0.11 from the drawn psdm edge (licon.9). Magic checks licon.9 only against the implant that it infers from the diffusion, and the kit's KLayout deck has no such rule, so the generator checks the drawn psdm itself and refuses to write a cell that breaks it.

Double-height template
----------------------

inv_32 spans two rows on a site of its own. Ground runs on both outer rails and power in the middle, so the cell meets the rails of a row in R0 and of the row above it in MX, whichever of its own flips it is placed in. The lower half is the single-height template and the upper half its mirror about y = 5.55. The library table names the site (double_site) and gives the cell rows = 2.

================================  ==================================================================
item                              value
================================  ==================================================================
site                              ixtrak_15t_double, 0.48 by 11.1, CLASS CORE, SYMMETRY X Y
VGND rails                        met1, 0.74 wide, centred on the bottom and top edges, full width
VPWR rail                         met1, y = 5.18 to 5.92, full width
nwell                             y = 2.59 to 8.51, 0.19 past both side edges
nsdm                              y = 0.19 below the bottom edge to 2.59, and 8.51 to 0.19 past the top edge
psdm                              y = 2.59 to 8.51
horizontal tracks                 y = 0.185 + 0.37 j, j = 0 to 29; track j mirrors to track 29 - j
gates                             poly from y = 0.105 to 10.995, each column the gate of four fingers
================================  ==================================================================

The generator draws the lower half from the schematic with every device at half its width and finger count, as a single-height cell whose top edge is the middle of the cell. The pfet gates, the pfet source straps and a piece of li1 from each drain column run up to that edge, and the upper half is the mirror of the lower. A shape that reaches the middle joins its mirror, so each poly column runs from 0.105 above the bottom edge to 0.105 below the top edge and crosses the nwell between the two p diffusions (y = 5.315 to 5.785) without diffusion under it. The middle rail carries mcon only in the source columns, two in each (tracks 14 and 15). The li1 of each pfet drain column runs on under the rail from track 13 of the lower half to track 16 of the upper half, so the outputs of the two halves are joined inside the cell. That li1 lies in the port of Y but off the tracks, and the extension check of the generator judges it as it judges a widened bus. A and Y each have strips in both middle bands (A on tracks 5 to 7 and 22 to 24 of the left column), in one port, and the pin checks hold in both halves. A schematic whose devices do not split into two equal halves (an odd nf, or W that is not a multiple of 0.01) is refused. cellgen tests DoubleHeight.* check the rails, the well and implants, the mirror of every device shape, the poly columns, the pins on mirrored tracks, the contacts of the middle rail and the antenna areas, which are twice inv_16's.

Design rules
------------

The generator reads each rule from one kit file under the kit's own name, matched exactly, and no rule value is written in the project. The sources are listed in the [rules] table of cells/ixtrak_15t.toml. Magic's values are the numbers of its DRC statements in nm, and the latch-up distances are read from the text of their messages. The KLayout decks give the value at the end of each rule's message. Four rules need a written source. Magic names m1.4 and m1.5 met1.4 and met1.5, and the deck of sign-off (sky130A_mr.drc) gives m1.4 no number and 0.005 under m1.4a, which never answers a search for m1.4. Magic holds licon.9 only as its sum with psdm.5a (0.235), so the psdm enclosure that Magic calls psd.5a is taken off again. Where one name carries several values in a file (poly.8 and the standard-cell W limit diff/tap.2), the text of the message picks one. An absent rule, an unreadable kit file or a garbled statement of a requested rule stops the generator with the file and line.

The set below is what ``build/cmake/cellgen/ixtrak_cellgen --kit cells/ixtrak_15t.toml`` printed on the kit of this machine.

==========  =========  ==============  ==============================
rule        value um   kit file        used for
==========  =========  ==============  ==============================
poly.1a     0.15       sky130A.tech    gate length
poly.2      0.21       sky130A.tech    poly margin to the cell edge
poly.4      0.075      sky130A.tech    gate strip to diffusion
poly.5      0.055      sky130A.tech    comparison with the lecture
poly.6      0.30       sky130A.tech    comparison with the lecture
poly.7      0.25       sky130A.tech    diffusion past the outer gates
poly.8      0.13       sky130A.tech    gate endcap
licon.1     0.17       sky130A.tech    contact size
licon.2     0.17       sky130A.tech    contact spacing
licon.5a    0.04       sky130A.tech    diffusion around a contact
licon.5c    0.06       sky130A.tech    diffusion past a contact column
licon.7     0.12       sky130A.tech    tap around its contact
licon.8     0.05       sky130A.tech    gate strip around its contact
licon.8a    0.08       sky130A.tech    gate strip past its contact
licon.9     0.11       sky130A.tech    poly contact to drawn psdm
licon.11    0.055      sky130A.lydrc   contact to gate
licon.14    0.19       sky130A.tech    poly contact to diffusion
licon.15    0.10       sky130A.lydrc   npc around a poly contact
li.1        0.17       sky130A.tech    pin width
li.3        0.17       sky130A.tech    li1 spacing and edge margin
li.5        0.08       sky130A.tech    li1 past a contact
mcon.1      0.17       sky130A.tech    mcon size
m1.4        0.03       sky130A.tech    comparison with the lecture
m1.5        0.06       sky130A.tech    comparison with the lecture
difftap.2   0.36       sky130A.tech    least finger width
difftap.3   0.27       sky130A_mr.drc  diffusion margin to the stage edge
nsdm.1      0.38       sky130A_mr.drc  implant overhang (half)
psdm.5a     0.125      sky130A.tech    tap implant, and licon.9
nsdm.5a     0.125      sky130A.tech    tap implant
LU.2, LU.3  15         sky130A.tech    not used yet (taps of the block)
==========  =========  ==============  ==============================

The kit against the lecture
---------------------------

A test (tests/test_lecture.py) compares the layer map read from the kit's sky130A.lyp with the layer table of Lecture 03: Layout, section Sky130 Layers, and the rule values above with the rule excerpt of its section (Some) Inter-Layer Rules. Each disagreement is printed at the end of ``make test`` and the kit's value is used. The run of this change printed one finding, on two layers.

==========  =======  =====
layer       lecture  kit
==========  =======  =====
met1.pin    68/5     68/16
met1.label  68/16    68/5
==========  =======  =====

The 26 other layers of the table and the rules poly.4, poly.5, poly.6, poly.7, m1.4 and m1.5 agree.

Devices and pins
----------------

A stage is an nfet and a pfet that share gate and drain, and the generator groups a schematic's transistors into stages by gate net. The stages form one chain, from the stage whose gate is the input port to the stage whose drain is the output port, and each inner net is the drain of one stage and the gate of the next. A cell of N stages has output A when N is even and !A when N is odd. The generator refuses two devices of one type on a gate net, a stage off the chain, a loop and a schematic whose nf differs from the fold.

A stage is folded into the least even number of fingers at which both devices fit their diffusion bands (1.885 of nfet and 2.545 of pfet per finger), so both ends of each diffusion are sources. A stage with F fingers takes F + 1 contact columns, and the cell is as many sites wide as it has columns. A later stage of four fingers or more shares its first column with the last source column of the stage before, so a cell of such stages with F fingers in all takes F + 1 sites (buf_8 7, clkbuf_16 and buf_16 11). A later stage of two fingers keeps a column of its own (review finding V1), so buf_4 takes 6. Every transistor is drawn by the folded MOSFET of the geometry core (geom/src/mosfet.cpp), which takes the finger count, W, L and the column grid and gives the diffusion, the gates, the S/D contacts, the gate strip and its contacts. Contact columns stand on the vertical tracks. An end column is moved inward until the diffusion keeps half the diffusion spacing (0.135) from the edge of the stage, which is 0.02 on this template and leaves the contact 0.06 from the gate. The primitive refuses a device that would break poly.7, poly.8, poly.4, licon.11, licon.14 or the least finger width. The nfet and pfet of a stage share their gates, so both reach across the gate strip and the strip is drawn once. Source straps run on li1 to an mcon under their rail.

In a shared column the diffusions of the two stages merge, and the column's source contacts, li1 and mcon are drawn once and tie both stages to the rail. Where the two stages' fingers differ in width, the wider diffusion stops poly.7 (0.25) before its own first or last gate, which on this template leaves 0.08 to the narrower stage's poly, above poly.4 (0.075). The generator refuses a shared column where that step would come nearer than poly.4, naming both rules. The column's contacts lie within the narrower diffusion, 0.06 inside its end (licon.5c), so each keeps its enclosure. The shared column lies too near the previous stage's last gate for a gate contact (poly.2), so the later stage's first gate contact is two columns on. The steps of the cells follow.

==========  =================  =================  =========================
cell        nfet fingers       pfet fingers       step
==========  =================  =================  =========================
buf_8       0.975, then 1.3    1.5, then 2.0      x = 1.115 in both bands
buf_16      1.3, then 1.3      2.0, then 2.0      none
clkbuf_8    0.55, then 0.74    1.0, then 2.0      x = 1.115 in both bands
clkbuf_16   0.72, then 0.72    2.0, then 2.0      none
==========  =================  =================  =========================

The drain wiring depends on the finger count.

==================  ==============================================================================
stage               drain wiring on li1
==================  ==============================================================================
two fingers         the drain column, tracks 1 to 13
more fingers        the last drain column on tracks 1 to 13; each other drain column on tracks
                    1 to 5 (nfet) and 7 to 13 (pfet); a bus on track 5 and one on track 7 from
                    the first drain column to the last, each widened away from the middle band
==================  ==============================================================================

The source li1 under a bus ends 0.17 short of it, so those source columns lose contacts but keep their diffusion. Each bus is then widened away from the middle band over its whole length, to 0.17 from the end of the source li1 that the fingers keep, so the widening costs no contact. The widened buses of the cells follow.

==========  ============  ===============  ===============
cell        nfet finger   nfet bus, y      pfet bus, y
==========  ============  ===============  ===============
inv_8       1.3           1.56 to 2.12     2.69 to 3.13
inv_16      1.3           1.56 to 2.12     2.69 to 3.13
clkinv_8    0.715         1.095 to 2.12    2.69 to 3.13
buf_8       1.3           1.56 to 2.12     2.69 to 3.13
buf_16      1.3           1.56 to 2.12     2.69 to 3.13
clkbuf_8    0.74          1.11 to 2.12     2.69 to 3.13
clkbuf_16   0.72          1.10 to 2.12     2.69 to 3.13
==========  ============  ===============  ===============

Every stage is contacted in each source column short of its last drain column, other than a column that it shares with the stage before, and the input stage's first contact is in the input pin's column. The poly from a contact's edge to the near edge of the farthest gate is then 0.56, and the generator refuses a stage where it would exceed the table's gate_contact_reach of 0.66. One npc band runs along the contacts. On an input stage of more than two fingers, li1 runs from the input pin along the contacts at the height of the poly contacts (y = 2.31 to 2.48) and ends 0.23 short of the last drain column. The link from a stage's last drain column to the next stage runs the same way, along the height of the poly contacts to the next stage's last gate contact.

Every signal pin is a set of li1 rectangles 0.17 wide. A rectangle along a vertical track has its ends half a pin width past a horizontal track and spans an odd number of tracks, at least three for an input. A rectangle along a horizontal track runs from one vertical track to another, and only outputs have such rectangles. The generator checks every pin before it writes. The input pin sits in the left column on tracks 5 to 7. The output pin of a stage of two fingers is its drain column, and the output pin of a wider stage is the whole of its drain wiring, buses and their widenings included. A widening and an input's li1 along its gate contacts are in the pin's port but are neither 0.17 wide nor centred on a track, so the centring test judges the other rectangles of the pin, which carry the access points. The generator's extension check requires each widening of an output to lie against one such rectangle over its whole length, the li1 of an input to join one, and both to keep li.3 (0.17) from li1 of every other net. A drain contact must lie within its pin, 0.08 inside track 1 and track 13, so an nfet finger narrower than 0.545 has no room for its drain contact and is refused. The kit's nfet_01v8 models have no bin for a finger under 0.42 at L = 0.15, so ngspice cannot simulate such a finger although the standard-cell rule allows 0.36. VPB and VNB are labelled on nwell and on the substrate, and are tied to the rails only by tap_1.

tie_1 drives HI from a pfet whose gate is LO and LO from an nfet whose gate is HI, each of one finger of 0.55, so that no gate is tied straight to a rail. The pfet lies between columns 0 and 1 and the nfet between columns 1 and 2, and each gate is contacted in the middle band on the side away from the other gate. LO is column 0 on tracks 1 to 7 (the pfet's gate contact), a turn along track 1 and column 1 on tracks 1 to 3 (the nfet's drain). HI is column 2 on tracks 5 to 13 (the nfet's gate contact), a turn along track 13 and column 1 on tracks 11 to 13 (the pfet's drain). The drains sit at the inner ends of their diffusions, where nothing else is near, so those columns stay on their tracks and only the sources at the cell's side edges move inward.

Abutment
--------

Cells abut in any order and flip, side by side and across a shared rail. A shape that does not reach an edge keeps half its layer's spacing from every edge (diff and tap 0.135, poly 0.105, li1 0.085). The implants, the nwell and the rails run the full width, and the implants and nwell reach 0.19 past the top and bottom edges, so that two rows sharing a rail see one implant and one well across it. Npc that reaches the left edge lies in the band from y = 2.21 to 2.58, where the npc of a flipped neighbour merges with it.

tap_1 ties the substrate to VGND with a p+ tap at y = 0.315 to 0.845 and the nwell to VPWR with an n+ tap at y = 4.705 to 5.235, each through one licon, li1 and an mcon under its rail. Its own psdm and nsdm cover only the taps, and a band of the logic cells' implant 0.19 either side of each edge is kept, because implants that met the neighbours' at a corner would break nsdm.1, nsdm.2, psdm.1 and psdm.2 in the kit's KLayout deck. The flow places taps with ``tapcell -distance 14``.

Views
-----

================  ======================================  ===============================
view              file                                    written by
================  ======================================  ===============================
schematic         cells/cdl/CELL.cdl                      written directly
layout            build/gds/CELL.gds                      cellgen
Magic layout      build/mag/CELL.mag                      cellgen
abstract          lef/CELL.lef, lef/ixtrak_15t.site.lef   cellgen, committed and compared
timing and power  lib/ixtrak_15t__CORNER.lib               ixtrak_char, committed and compared
functional model  verilog/CELL.v                          ixtrak_char, committed and compared
picture           doc/datasheets/CELL.svg                 cellgen, committed and compared
datasheet         doc/datasheets/CELL.rst                 char/datasheet.py, committed and compared
================  ======================================  ===============================

Each input pin of the LEF carries ANTENNAGATEAREA, the gate area that it drives (W times L of both devices of the input stage, 0.7425 um2 on buf_8), and each output pin ANTENNADIFFAREA, the drain diffusion on it (on buf_8, two drain columns of 0.33 between gates under 1.3 of nfet and 2.0 of pfet, 2.178 um2). tie_1's outputs carry both. ``signoff`` does not check antennas, and the router reads these areas to avoid antenna violations in a block.

The generator builds every view of a cell in memory before it writes any file. A missing or garbled schematic, a missing kit file, a layer name that the kit's layer properties lack, a missing or garbled design rule or a cell that breaks the template stops it with a message that names the file and line, and no view is written.

Each cell has a one-page datasheet in doc/datasheets/. It gives the function, drive, size and area beside the kit's counterpart (named by the key kit of the cell in cells/ixtrak_15t.toml, with its SIZE read from the kit's sky130_fd_sc_hd.lef), the picture of the layout, each pin's direction, capacitance at both corners, antenna areas and distinct met1 tracks in the proof block, each stage's devices from the schematic, the delays and transitions at input slews of 23.1, 122 and 651 ps by the second, fourth and sixth loads of the starting index (section Characterisation) at both corners, max_capacitance, the energy of each edge at the middle point of the starting index, and the leakage in each input state. Every figure is a table entry or a figure of a file that ``make`` writes or reads (the Liberty files, the LEF, the schematic, char/ixtrak_15t.toml for the starting index and build/reports/pin_access.txt), never of the report of ``signoff run``, and the page names its sources. The generator draws the picture through the geometry core's SVG writer. It takes each layer's fill colour, frame colour and dither pattern from the kit's sky130A.lyp, where a layer's pattern C\ *n* is the custom pattern of order *n* + 1, and draws the layers in the file's order on a black canvas, as KLayout does. The boundary and areaid.standardc are drawn as outlines only, and the pin labels go on top with a light halo. All numbers are written in hundredths of a pixel at 100 pixels per um, so a rebuild gives equal bytes. tests/test_datasheet.py compares inv_4's cell_fall at 122 ps and the fourth load with its Liberty entry and every cell's widths with its schematic.

The Magic layout is written for Magic's sky130A technology. Magic keeps one type for each point of a plane, so the writer derives its types from the drawn layers with the core's Boolean operations: scnmos and scpmos (gates under areaid.standardc), ndiff, pdiff, ndiffc, pdiffc, psubdiff, nsubdiff and their contacts, poly, polycont, locali, viali, metal1 and nwell. Magic grows nsdm, psdm and npc back from those types when it writes GDS, and on inv_4 that gave 1.8 um2 less nsdm than the drawn implant, so the drawn implants, npc and areaid.standardc go into the .mag as mask hints. Pins become port labels in the schematic's order, and the cell carries its abutment box and LEF class, site and symmetry as properties. A test (tests/test_mag_writer.py) has Magic read each .mag and write GDS, and compares it with the core's GDS on diff, tap, poly, licon1, li1, mcon, met1, nwell, nsdm, psdm and npc. Every difference is empty. Magic 8.3.629 prints "Mask-hint property number of values is not divisible by four" for every mask-hint line that it reads, also for lines that it has written itself, and applies the hints in full.

Characterisation
----------------

The characteriser (char/, the program ixtrak_char) writes one Liberty file per corner, lib/ixtrak_15t__tt_025C_1v80.lib and lib/ixtrak_15t__ss_100C_1v60.lib, and the Verilog models. It simulates the netlists that ``signoff extract`` writes (build/extracted/CELL.spice) with the kit's combined models (libs.tech/combined/sky130.lib.spice), read through a model file of the devices that those netlists use (below), so that its tables and the re-simulation of sign-off see one circuit. Every cell is extracted with wiring resistance (parasitics = "rc"), because the drain buses of every stage of more than two fingers carry the whole output current through li1. The cells, their pins and functions come from the schematics through the generator, and the corners from the locked limits file.

=================  ===================================================================================================
item               value
=================  ===================================================================================================
corners            tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v60 (ss, 1.60 V, 100 C)
delay thresholds   50 % of the supply on input and output
slew thresholds    20 and 80 %, slew_derate_from_library 1
input waveform     a straight ramp from rail to rail, whose 20 to 80 % time is the index value
input slews        0.01, 0.0231, 0.0531, 0.122, 0.282, 0.4286, 0.651, 0.988 and 1.5 ns to start
loads              0.125, 0.403, 1.30, 4.19, 13.5, 43.6 and 141 fF times the drive to start
index              per cell and corner, the starting points, the middles that the centre check adds and a load past max_capacitance, at most 12 of each
units              1 ns, 1 pF, 1 V, 1 mA, energy in pJ, leakage in nW
=================  ===================================================================================================

Each Liberty file holds at its own corner only. At 1.6 V the cells are slower at 25 C and at -40 C than at 100 C (temperature inversion), so ss_100C_1v60 does not bound the delay of the slow process below 100 C, and the library has no Liberty file for those temperatures.

The loads are the kit inv_4's over its drive, so inv_4 has the kit's loads and the larger cells scale with theirs. One ngspice process (``-b``, one thread) runs each arc of a cell at one corner. It loads the models once and sweeps a list of points in a control loop, altering the load and the input pulse: the table points and the centres of the table's cells, and in later rounds the points that the refinement of the index asks for (section Table centres), each round in a process and folder of its own. At each point the input rises, the output settles, and the input falls. Each half lasts the ramp plus 1 ns plus 25 time constants of a 10 kohm pull-up over the drive, and the output must have settled within 1 % of its rail a hundredth of the settling time before its end. A second process per cell and corner finds the leakage in every input state and the charge of each input. Up to JOBS processes (default ``nproc``) run at once, each in its own folder under build/char/, the costliest first (devices of the netlist times points). The characteriser reads the waveforms that ngspice writes and measures them itself. A missing point, a garbled number, an ngspice error or an output that has not settled stops it with the cell, arc and corner named, and no Liberty file is written. ``make characterise`` runs again only when a source of the netlists or of the characteriser has changed.

The figures are defined as follows.

* A delay runs from the 50 % crossing of the input to that of the output. Where other inputs can sensitise an arc, each such state is simulated and the slowest is taken at each table point.
* rise_power is the energy drawn from VPWR and VPB from the start of the input edge until a hundredth of the settling time before the next edge while the output rises, less the settled supply current at that time over the same span and less C V\ :sup:`2` of the load.
* fall_power is the same while the output falls, with no load term, so rise_power plus fall_power is the energy of one output cycle beyond the load's C V\ :sup:`2`, which Liberty readers add as switching power.
* Leakage is the power drawn from VPWR and VPB at rest in each input state, and cell_leakage_power is the mean over the states. A supply current below ngspice's current tolerance (abstol, 1 pA) is not resolved, so its leakage is written as 0 (char tests Leakage.*). tie_1 and decap_8 draw no static current in the kit's models, and their figures before this rule were noise of either sign, -3.1e-8 nW and -8.1e-6 nW at tt.
* The rise and fall capacitance of an input is the charge that its source delivers over a ramp of 1.5 ns (20 to 80 %) in each direction divided by the supply, with the smallest table load on the output, and capacitance is their mean.
* max_capacitance is the load at which the slower output transition at the fastest input slew reaches default_max_transition (1.5 ns), interpolated between table loads. Where that load lies past the last load of the index, the refinement (section Table centres) adds a load a tenth past its extrapolation from the last two loads and checks again, so that the tables hold every load up to max_capacitance and a timer never extrapolates them in load within the allowed range. An index with no room left holds max_capacitance at its last load. The index reaches max_capacitance, rather than max_capacitance being held at the last load of the starting index, because holding it would cut the load that a driver may take, clkinv_8's at tt from 1.78 to 1.13 pF.

Each Verilog model carries a specify block with cell_rise and cell_fall of the typical corner's tables at an input slew of 0.122 ns and a load of 4.19 fF times the drive (16.8 fF on inv_4). ``signoff run`` re-simulates the delays, slews, capacitances, leakage and the sum of the two energies. Two figures that it does not re-simulate are compared with hand calculations in char's tests. inv_4's max_capacitance at the typical corner is 0.607 pF against 0.594 pF worked from the pull-up's current (MaxCapacitance.Inv4AgainstTheHandFigure), and at its largest load neither rise_power nor fall_power holds the load's 1.82 pJ (Energy.Inv4LoadEnergyOnTheRisingEdge).

Model files
~~~~~~~~~~~

ngspice spends several seconds parsing the kit's combined library in every process, and with every device of the kit loaded each transient runs slower. For each corner the characteriser therefore writes build/char/models/CORNER.spice (build/reference/char/models/ for the kit's cells) from the kit's section of that corner in sky130.lib.spice: the section's .param lines, the parameter files and models_global.spice that it includes, whole, and of continuous/models_fet.spice only the subcircuits that the netlists name, with any that those call. The other files of the section (the bipolar, diode, resistor and capacitor models, the legacy corner files and the rescap files) are left out, and the file's head names them. Every deck of the library and of the reference cells includes the written file. A netlist device that the file does not define stops the characteriser with the device and the netlist named, and so does a corner whose section the kit's library lacks or a line of the section that it does not read (char tests ModelFile.*, NetlistDevices.* and Runs.CornerWithoutKitSectionStops and Runs.UndefinedDeviceStopsNamingDeviceAndNetlist, with the made-up corner nokit and the made-up device sky130_fd_pr__nfet_nokit). ``signoff`` and the benches keep loading the kit's library as it is.

The written file gives the same waveforms as the kit's section: ModelFileRuns.Inv4WaveformsEqualTheKitsSection runs inv_4's arc at three table points at each locked corner both ways and requires equal wrdata text. One arc of inv_4 at tt (71 points) took the following on one core, the median of three runs each. The 71 waveforms of the first two runs were byte for byte equal.

==================================================  ======
deck                                                time s
==================================================  ======
the kit's section, the steps of the change before   7.48
the written file, the steps of the change before    2.85
the written file and the step control below         1.17
==================================================  ======

Time steps
~~~~~~~~~~

Before this change each transient's step was capped at a 400th of its half period under ngspice's default tolerances (reltol 1e-3, trtol 7), so every point took about 850 steps wherever its edges lay. The step control was chosen by a study outside the repository. The arcs of inv_4, buf_8 and clkbuf_16 at both corners (the 63 table points each, with the written model file, on the extractions of the change before) were run with each setting and measured against a run with a ceiling of a 2000th of the half period, reltol 1e-6 and trtol 0.1, by a one-off script that measures as the characteriser does. The table gives the largest differences over the six arcs, the number of figures past the bounds of the convergence test below out of 2268 (63 points, two edges, delay, transition and energy, six arcs), and the time of clkbuf_16's arc at tt on one core, the mean of two runs (the two runs of a setting differed by up to 30 % on this machine).

==============================  ===============  ===============  ==========  ========  ======
ceiling, method, reltol, trtol  delay            transition       energy      past      time s
==============================  ===============  ===============  ==========  ========  ======
1/400, trap, 1e-3, 7            0.95 %, 6.57 ps  5.78 %, 4.99 ps  1.12 %      41        18.7
1/20, trap, 1e-4, 1             14.9 %, 6.42 ps  7.71 %, 20.5 ps  2.80 %      457       6.3
1/20, gear, 1e-4, 1             6.84 %, 3.81 ps  4.40 %, 13.1 ps  1.28 %      447       6.9
1/20, trap, 1e-5, 1             0.97 %, 1.04 ps  1.06 %, 5.36 ps  0.78 %      16        9.2
1/20, trap, 3e-5, 0.3           0.49 %, 0.93 ps  0.97 %, 4.10 ps  0.77 %      14        9.2
1/20, gear, 1e-5, 1             2.78 %, 0.80 ps  0.92 %, 4.92 ps  0.28 %      11        11.9
1/20, trap, 1e-5, 0.3           0.26 %, 0.42 ps  0.45 %, 2.22 ps  0.61 %      0         13.4
1/20, trap, 1e-5, 0.3, KLU      0.26 %, 0.42 ps  0.45 %, 2.22 ps  0.61 %      0         9.3
==============================  ===============  ===============  ==========  ========  ======

The percentage and the ps of a column are each the largest over all points, not always at one point, and the energy is the difference over the energy of the point's cycle (both edges, with the load's C V\ :sup:`2`). The setting that the plan named (a 20th of the half period, reltol 1e-4, trtol 1) is three times faster than the old steps but moves inv_4's delay at 0.988 ns and the smallest load by 0.5 ps (14.9 %) and transitions by up to 20.5 ps (clkbuf_16 at ss). With reltol 1e-4 the trapezoidal rule also rings in the settled tail: clkbuf_16's supply current swung by 1.4 uA at tt where the leakage is 3 nA, and over a 36 ns window that moved one energy by 90 fJ. Gear integration damps the ringing but errs more in delay at the same tolerances. The library takes a ceiling of a 20th of the half period, the trapezoidal rule, reltol 1e-5 and trtol 0.3, with ngspice's default abstol (1e-12), vntol (1e-6) and chgtol (1e-14) written into each deck, and the KLU solver, which gave the same figures in less time. The settling time stays at 25 pull-up time constants: with a ceiling that is a share of the half period the settled tail costs few steps, and clkbuf_16's arc at tt took 9.2 s with the settling time scaled by 0.4 and 10.5 s scaled by 2, against 9.3 s as it is (means of two runs), while a shorter tail would leave less of the energy's decay inside the window.

The convergence test (char test ConvergenceRuns.Inv4AndClkbuf16AgreeWithTenTimesTighterSteps) runs three points each of inv_4 and clkbuf_16 at both locked corners, the fastest slew at the smallest load, the fifth slew at the fourth load and the slowest slew at the largest load, with the production settings and with every tolerance and the ceiling ten times tighter (a 200th of the half period, reltol 1e-6, trtol 0.03, abstol 1e-13, vntol 1e-7, chgtol 1e-15). Delays and transitions must agree within 0.5 % or 0.5 ps, and energies within 1 % of the point's energy per cycle, the supply's energy over both output edges of the tighter run. In its run for this change the largest differences were 0.36 ps in delay and 2.24 ps (0.13 %) in transition, both on inv_4's rising output at ss at the slow point, and 0.07 fJ in energy. The bounds are tested on figures just past each of them in both directions (Convergence.*).

The tighter runs also showed a fault in the measurement of the change before. It read the settled current at the end of each half period, but ngspice reads the pulse's times through ``$&`` in six digits, so the next input edge could begin a few femtoseconds earlier, and the current of that edge, taken as leakage over the whole window, entered the energy. The output and the current are now read a hundredth of the settling time before the end (MeasurePoint.SettledCurrentIsReadBeforeTheNextEdge, which fails with the reading at the end). The largest changes of the tables against those of the change before follow, each the entry that moved most in its table kind over all cells (in ps or fJ where the entry is small).

=================  =============================  =============================
table              tt_025C_1v80                   ss_100C_1v60
=================  =============================  =============================
cell_rise          inv_4, +0.60 % (+0.64 ps)      inv_4, +0.56 % (+0.74 ps)
cell_fall          inv_8, +0.94 % (+0.59 ps)      inv_4, +0.96 % (+0.81 ps)
rise_transition    clkinv_8, -1.96 % (-0.22 ps)   buf_4, -0.92 % (-0.57 ps)
fall_transition    inv_4, -5.39 % (-0.31 ps)      inv_4, -3.22 % (-0.28 ps)
rise_power         buf_8, +33.4 fJ                buf_8, +56.8 fJ
fall_power         inv_16, +208.5 fJ              clkinv_8, +119.1 fJ
input capacitance  under 0.01 %                   under 0.01 %
leakage            under 0.05 %                   under 0.05 %
=================  =============================  =============================

The energies that moved most lie at the fastest slew and the two largest loads, where the old reading took the next edge's current over the longest windows. inv_16's fall_power at tt there was -226.8 fJ and is -18.3 fJ, in line with its neighbours in the row.

Budget
~~~~~~

The cost of one point per device of the cell with the production settings follows, from one arc of each cell at each corner on one core (three arcs at once on separate cores, in the run of this change). The devices are the transistors of the extracted netlist.

==================  =======  =====================  ============================
cell                devices  s per point, tt, ss    s per point and device
==================  =======  =====================  ============================
inv_4               4        0.021, 0.027           0.0060
buf_8               12       0.063, 0.061           0.0052
clkbuf_16           20       0.134, 0.109           0.0061
kit's clkbuf_16     40       0.265, 0.257           0.0065
==================  =======  =====================  ============================

With the kit's whole library and the old steps a point cost about 0.021 s per device (review X5). The next release has 20 cells with arcs and 296 devices, at about 160 points per arc with the check at the centre of every table cell, and two corners, so 296 x 160 x 2 x 0.0065 s = 616 s of one core. The nine reference cells have 212 devices at 63 points and two corners, 174 s, and the static decks take 0.1 to 0.4 s per cell and corner. That is about 800 s of one core, 6.7 minutes on 2 cores, against the planned 9. With the check at every table centre (section Table centres) today's nine cells take 111 to 225 points per arc and corner, 2500 in all, and the nine reference cells 1134, so 3634 points over both corners against 2412 with the check at the middle load. The characterisation step of .ci/run on a clean clone on 2 cores took 229 s in the run of the change that added the centre check (281 s in an earlier run of it), against 169 s for the 2412 points in the run of the change before and 663 s before the model files and the step control.

Table centres
~~~~~~~~~~~~~

A static timer reads a delay between table points by bilinear interpolation, so a table is only as good as its interpolation. The kit's seven slews leave a gap from 0.65 to 1.5 ns across which an inverter's delay bends away from a straight line, and the library's index has 0.4286 and 0.988 ns added to close it. The kit's seven loads step by a factor of 3.2, and between them an inverter's delay at slow slews bends as well.

The characteriser therefore checks every table at the centre of each of its cells, the middle of the slew interval and the geometric middle of the load interval, where bilinear interpolation errs most. For every arc of the library's cells at each corner it simulates the table points and the centres in one ngspice process, and compares each delay and transition at a centre with the bilinear interpolation of its table. Where other inputs can sensitise an arc, the slowest state is taken, as in the tables. A centre fails when it misses by more than 5 % and by more than 2 ps, the Liberty tolerance of the specification.

Where a centre fails, the cell's index grows. The characteriser simulates the middles of the failing cell's four edges and reads the centre in one direction only: in slew between the simulations on the cell's two slews at the centre load, and in load between those on its two loads at the centre slew. It adds the middle of the slew interval or of the load interval, whichever of the two readings errs more from the simulated centre (slew on a tie), simulates the new row or column and the centres beside it, and checks again. Failing cells are taken worst first, and the additions of one round go in together. Where the load at which the slower transition at the fastest slew reaches 1.5 ns, extrapolated from the last two loads, lies past the last load, a round with room left also adds a load a tenth past it (for an output with several arcs the least of their loads counts, and of several outputs the greatest), and its column and the centres beside it are simulated and checked like any other. The centres' additions take the room first. The starting nine slews and seven loads stay in every index, so that the datasheets and the comparison with the kit read the same points of every cell. An index holds at most 12 slews and 12 loads (index_limit in char/ixtrak_15t.toml), and an added value is kept to seven significant digits, as the Liberty file prints it. Each cell thus has its own index at each corner, written as its own lu_table_template and power_lut_template (delay_CELL and energy_CELL). A point is simulated once however many rounds need it, and the rounds of a cell depend on its own figures alone, so two runs give equal bytes whatever the number of jobs.

A centre that still fails when its direction is full stops the characteriser with the cell, arc, table, corner and point, and no Liberty file is written, unless signoff/pending has a row interpolation:CELL whose reason names the point as the report does (for example ``0.8194 ns and 0.09727 pF``). Then the Liberty file is written and the report marks the point as listed. A row that names no failing centre of a characterised cell also stops it, so that a mended cell leaves the list. The kit's cells of the reference check skip the check and keep the kit's seven loads, because ``signoff`` compares their tables with the kit's own, so their max_capacitance is held at the last load where it lies past it (the kit's clkinv_8 at tt in the run of this change).

reports/interpolation.txt gives each cell's index at each corner with the centres of its final index (over every arc) and the points simulated over every round (table points, centres, edge middles and the centres of cells that were later split), then the worst centre of each cell, corner and table with its share of the tolerance (the smaller of the difference over 2 ps and over 5 % of the ngspice value, so a centre past 1 fails), and any other centre that fails. It is committed and compared with each rebuild. tests/test_interpolation_report.py works inv_4's cell_fall centre at tt by hand from its four table entries, one of them on a load that the refinement added, and checks that each Liberty index is the one that the report gives and that every max_capacitance lies inside its tables. The char tests Refinement.* run the refinement on surfaces written for them: the centre of one interval by hand in both directions, the direction chosen when either error is the larger, a plane that needs nothing, curves in load or in slew alone that add only loads or only slews, a centre just inside and just past the tolerance, steps that no index straightens and that stop at 12, each point simulated once, two runs alike, and the load past max_capacitance: one a tenth past the limit of a plane, none for a limit just inside the last load and one for a limit just past it, several rounds for a transition that saturates, none without room, where max_capacitance is held at the last load, and one without the centre check. CoveringLoad.* takes the greatest load over outputs and the least over the arcs of one output, each in both orders, and the slower edge either way round, and fails on an arc not named IN->OUT or on transitions missing or not a number. Listing.* covers a refinement that stops at 12 naming its point, a listed cell that passes at 12, a row of another point or cell and a row under which nothing fails, and PointRecords.* a log whose centre record is missing, garbled, out of order or of another point.

The indexes and the worst centre of each cell and corner in the ``make`` run of this change follow, with the load of the centre in fF.

==========  =============  ==========  =======  =========  ===============  =======  =======  ==========  ========  ==========  =========
cell        corner         index       centres  simulated  table            slew ns  load fF  ngspice ps  table ps  difference  tolerance
==========  =============  ==========  =======  =========  ===============  =======  =======  ==========  ========  ==========  =========
inv_4       tt_025C_1v80   9 by 12     88       242        cell_fall        0.2024   40.38    108.83      105.17    -3.36 %     0.672
inv_8       tt_025C_1v80   9 by 12     88       240        cell_fall        0.2024   5.79     37.29       35.94     -3.62 %     0.674
inv_16      tt_025C_1v80   9 by 12     88       240        cell_fall        0.2024   11.59    40.57       39.19     -3.40 %     0.680
inv_32      tt_025C_1v80   9 by 9      64       168        cell_fall        1.2440   2508.10  740.46      705.38    -4.74 %     0.947
clkinv_8    tt_025C_1v80   9 by 9      64       155        cell_rise        0.8194   194.40   372.18      353.73    -4.96 %     0.991
buf_4       tt_025C_1v80   9 by 8      56       128        cell_rise        0.2024   9.34     132.28      129.44    -2.15 %     0.430
buf_8       tt_025C_1v80   9 by 8      56       128        cell_fall        0.2024   18.69    166.17      162.70    -2.09 %     0.418
buf_16      tt_025C_1v80   9 by 8      56       128        fall_transition  0.2024   3.59     26.64       27.60     3.60 %      0.480
clkbuf_8    tt_025C_1v80   9 by 8      56       128        cell_rise        0.2024   18.69    158.58      155.04    -2.23 %     0.446
clkbuf_16   tt_025C_1v80   9 by 8      56       128        cell_rise        0.2024   37.37    182.98      179.31    -2.00 %     0.401
inv_4       ss_100C_1v60   9 by 8      56       138        cell_fall        0.2024   30.13    128.96      122.63    -4.91 %     0.982
inv_8       ss_100C_1v60   9 by 8      56       138        cell_fall        0.2024   60.27    131.34      125.02    -4.81 %     0.962
inv_16      ss_100C_1v60   9 by 8      56       138        cell_fall        0.2024   120.54   135.06      128.78    -4.65 %     0.931
inv_32      ss_100C_1v60   9 by 7      48       111        cell_rise        1.2440   777.59   672.67      639.86    -4.88 %     0.976
clkinv_8    ss_100C_1v60   9 by 10     72       184        cell_rise        0.2024   18.69    85.88       81.90     -4.64 %     0.928
buf_4       ss_100C_1v60   9 by 7      48       111        cell_rise        0.2024   9.34     179.55      176.14    -1.89 %     0.379
buf_8       ss_100C_1v60   9 by 7      48       111        fall_transition  0.2024   5.79     30.41       31.23     2.68 %      0.408
buf_16      ss_100C_1v60   9 by 7      48       111        fall_transition  0.2024   3.59     33.57       34.34     2.28 %      0.384
clkbuf_8    ss_100C_1v60   9 by 7      48       111        rise_transition  0.2024   1.80     31.09       32.01     2.95 %      0.459
clkbuf_16   ss_100C_1v60   9 by 7      48       111        rise_transition  0.2024   3.59     36.88       38.11     3.32 %      0.612
==========  =============  ==========  =======  =========  ===============  =======  =======  ==========  ========  ==========  =========

Every index grows in load only, and no slew is added. The centre check adds loads to the inverters alone. At tt inv_4, inv_8 and inv_16 take the geometric middles of the four intervals above 1.30 fF times the drive, inv_32 those of the two from 4.19 to 43.6 fF times the drive, and clkinv_8 one, between 4.19 and 13.5 fF times the drive. At ss inv_4, inv_8 and inv_16 take one, between 13.5 and 43.6 fF times the drive, and clkinv_8 two, between 4.19 and 43.6 fF times the drive. At tt every logic cell but inv_32 reaches 1.5 ns past the last load of the starting index (141 fF times the drive) and takes a load past max_capacitance, from 160 fF times the drive (inv_16, buf_16 and clkbuf_16) to 245 fF times the drive (clkinv_8), and at ss only clkinv_8 does, at 184 fF times the drive. inv_4 at tt thus holds 12 loads. The library's cells took 2949 simulated points over both corners (1685 at tt and 1264 at ss).

Two runs apart from the check itself tried it when it was added. A probe of that change, a one-off program outside the repository linked to the characteriser's library so that it measures as the characteriser does, simulated 21 points per cell and corner: 20 drawn with a fixed seed (slews from 0.023 to 1.5 ns and loads from the second to the last of the starting index, evenly on a log scale) and the point of 0.896 ns and 99.5 fF times the drive over 4, which the check at the middle load had missed. Against the refined tables none of the 378 points was past both 5 % and 2 ps. The furthest was clkinv_8's cell_rise at tt at 0.896 ns and 199 fF, 4.81 % (18.8 ps) low, 0.961 of the tolerance. Against the tables of the change before, 6 of the same points were past, among them inv_4's cell_fall at tt at 0.896 ns and 99.5 fF, 5.32 % (16.7 ps) low, which the refined table reads 0.70 % (2.18 ps) low. The rows of that miss (interpolation:loads: for inv_4, inv_8, inv_16 and clkinv_8) have left signoff/pending. The second run characterised inv_4 with its pfets renamed to pfet_01v8_hvt in its extracted netlist, in a scratch folder (review X2). It ended without a stop, on 10 slews by 11 loads at tt and 9 by 9 at ss. Its worst centres were cell_fall at 1.244 ns and 12.5 fF at tt, -4.86 % (-2.54 ps, 0.971 of the tolerance), and cell_fall at 1.244 ns and 9.34 fF at ss, -4.87 % (-7.26 ps, 0.974).

The characteriser is checked against tables that nobody here wrote. signoff/hd_reference.toml (kind models) names sky130_fd_sc_hd__inv_4, inv_8, inv_16, clkinv_8, buf_4, buf_8, buf_16, clkbuf_8 and clkbuf_16, and char/hd_reference.toml characterises their layouts, extracted by ``signoff extract`` with wiring resistance as the library's cells are, into build/reference/lib/. Nothing of them enters the library. The reference check of ``signoff`` compares their delays and slews with the kit's own Liberty, and its arcs check of kind models also compares a point between table points. The reference tables have the library's nine slews, because that check also compares a point between table points.

The medians of the reference check in the ``signoff run`` of the change that wrote the model files and set the time steps by tolerance follow, each over the delay and slew entries of the nine cells at that corner that the check compares (2124 at tt and 2268 at ss).

=============  ======================  ==============================
corner         median error (max 10)   furthest cell, its median
=============  ======================  ==============================
tt_025C_1v80   7.19 %                  buf_4, 13 %
ss_100C_1v60   9.13 %                  buf_16, 20.2 %
=============  ======================  ==============================

In the change that added buf_4, buf_16 and clkbuf_8, with the kit's whole library and the old steps, they were 7.23 % and 9.13 %. With the six cells before buf_4, buf_16 and clkbuf_8, in the change that added inv_8, inv_16 and clkinv_8, the medians were 6.10 % at tt and 9.53 % at ss, and with inv_4, buf_8 and clkbuf_16 alone, in the change that added the nine slews, 7.59 % and 9.93 %. In one ``signoff run signoff/hd_reference.toml`` of that change with the kit's cells extracted with capacitance only, the medians were 5.84 % at tt and 18.8 % at ss. The kit's typical tables lie closest to capacitance-only netlists (inv_4 within 1 to 4 % per table), and its slow tables lie about 20 % above what the combined models give on them. Wiring resistance slows the kit's cells by about 10 %, so at ss the two offsets partly cancel, and the typical corner is the sharper check of the characteriser. A corner that misses the 10 % bar can't stand on the pending list in kind models, so it would be left out of signoff/hd_reference.toml and listed as hd_reference:liberty:CORNER/present with its medians.

Wiring resistance
~~~~~~~~~~~~~~~~~

The change that added inv_8, inv_16 and clkinv_8 widened the drain buses of every stage of more than two fingers. Its effect was measured by characterising clkbuf_16 and inv_16 once more from a scratch copy of that change with the widening taken out of the generator. That copy's clkbuf_16 tables equal those committed before the change, entry for entry. The same layouts with the widening were also extracted with capacitance only and characterised in the same way. The figures below are the tables' entries at tt at the specify point (an input slew of 0.122 ns and 67.1 fF, which is 4.19 fF times the drive), in ps.

=========  ===============  ===========  ==========  ==========  ==============
cell       table            RC, narrow   RC, wide    C, wide     RC wide over C
=========  ===============  ===========  ==========  ==========  ==============
inv_16     cell_rise        91.71        90.92       78.80       +15.4 %
inv_16     cell_fall        65.42        64.74       53.40       +21.2 %
inv_16     rise_transition  70.23        68.24       59.26       +15.2 %
inv_16     fall_transition  48.95        46.66       40.23       +16.0 %
clkbuf_16  cell_rise        173.15       172.58      152.13      +13.4 %
clkbuf_16  cell_fall        187.90       187.39      161.17      +16.3 %
clkbuf_16  rise_transition  68.54        66.76       49.88       +33.8 %
clkbuf_16  fall_transition  65.81        63.05       48.32       +30.5 %
=========  ===============  ===========  ==========  ==========  ==============

The widening shortens the delays by 0.3 to 1.0 % and the transitions by 2.6 to 4.7 %. The resistance still costs 13 to 21 % of the delays and 15 to 34 % of the transitions, so most of it lies outside the buses. The widening is kept, because it costs no area and no contact.

A second study of the same change looked for the rest. It took the RC netlists of the widened cells and set the resistors of one net at a time to 1 milliohm, and ngspice ran each copy at the same point (a 0.122 ns ramp into 67.1 fF at tt) beside the full RC and the capacitance-only netlists. With every resistor shorted, the copy gave the capacitance-only figures within 0.01 ps. The share of the resistance's cost that each net carries follows, as cell_rise, cell_fall, rise_transition and fall_transition. The shares of the nets add up to 97 to 103 %.

==========================  ====================  ====================
nets shorted                inv_16                clkbuf_16
==========================  ====================  ====================
VGND and VPWR               47, 40, 57, 47 %      47, 52, 42, 41 %
the output (Y or X)         10, 13, 41, 40 %      7, 7, 20, 25 %
A                           42, 47, 3, 4 %        11, 11, 0, 1 %
A_N                         none                  39, 31, 32, 25 %
VPB and VNB                 -2, -1, 2, 11 %       -3, 0, 6, 10 %
==========================  ====================  ====================

The supply nets carry the largest share, almost all of it in Magic's branches of 124 to 329 ohm from each rail node to the source terminals, which lump the source contacts and straps, while the rails themselves add well under 1 ohm. The gate nets come next and cost delay, not transition, except A_N, which drives clkbuf_16's output stage. The output net costs little delay but a third of the transitions' penalty, split about evenly between its branches to the drain terminals and its li1.

Independent benches
~~~~~~~~~~~~~~~~~~~

Each logic cell has a testbench of its own in benches/ (CELL.sp), written apart from the characteriser and sharing no code or deck with it. ``signoff run`` simulates each at both corners on the extracted netlist through a [[bench]] entry of signoff/ixtrak_15t.toml. One copy of the cell, with its output open, takes a 2 ns rail-to-rail ramp up and down on A, and the charge that the source delivers over each ramp, divided by the supply, is the rise and fall capacitance. A second copy takes a straight ramp whose 20 to 80 % time is the fourth slew of the tables (0.122 ns) and drives the fifth load (13.5 fF times the drive, so 54.1 fF on inv_4), which gives both delays (50 % to 50 %) and both transitions (20 to 80 %). The benches of clkbuf_8 and clkbuf_16 also drive 100 fF from a 0.1 ns ramp for the balance rows, and clkinv_8's drives the last load of its starting index, 1.126 pF, from the same ramp.

A second bench of each logic cell, benches/max_load.py, runs as a command of signoff at each corner on the extracted netlist. It reads the cell's max_capacitance and the fastest and slowest slews of its tables (0.01 and 1.5 ns) from the Liberty file of the corner, writes a deck with one copy of the cell for each slew, max_capacitance on its output and the same straight ramps, runs ngspice, and compares both delays and both transitions with the tables as a timer reads them: bilinear inside the index and, past either end, along the line through its two outermost points.

The post script benches/liberty_difference.py reads the bench's log and the Liberty file of the corner, checks that the file's thresholds are those the bench measures at, takes the table entry at the bench's slew and load (which must be a point of the index), and prints each difference. The spec rows follow.

======================================  ==========================================================
row                                     bound, at both corners
======================================  ==========================================================
CELL_cap_rise, CELL_cap_fall            charge over swing within 5 % of rise_capacitance and
                                        fall_capacitance, either way
CELL_cell_rise, CELL_cell_fall,         the larger of 5 % and 2 ps of the table entry, less the
CELL_rise_transition,                   difference, is at least 0
CELL_fall_transition
clkbuf_8_balance, clkbuf_16_balance     rise and fall transitions into 100 fF differ by at most
                                        10 % of the shorter
clkinv_8_balance                        rise and fall transitions into 1.126 pF differ by at most
                                        10 % of the shorter
CELL_max_load                           at max_capacitance and at 0.01 and 1.5 ns, the least of
                                        the eight margins, the larger of 5 % and 2 ps of the table
                                        as a timer reads it less the difference, is at least 0
======================================  ==========================================================

The largest differences in the ``signoff run`` of the change that wrote the model files and set the time steps by tolerance follow. Every row passes at both corners. The balance rows gave 6.78 % at tt and 3.26 % at ss for clkbuf_16, 7.03 % and 7.12 % for clkbuf_8, and 9.35 % and 8.60 % for clkinv_8. With the steps of the change before, the delays and transitions of the tables lay up to 0.67 % (buf_4's fall_transition at tt) from the benches, and the least margin was 3.41 ps.

==========  ===================  ===================================  ==================
cell        capacitance          delay or transition                  least margin
==========  ===================  ===================================  ==================
inv_4       0.027 % (ss, rise)   -0.22 % (ss, fall_transition)        3.81 ps
inv_8       -0.033 % (tt, fall)  -0.19 % (ss, fall_transition)        3.92 ps
inv_16      -0.044 % (ss, fall)  -0.15 % (ss, fall_transition)        4.27 ps
clkinv_8    -0.052 % (ss, fall)  -0.18 % (tt, fall_transition)        4.58 ps
buf_4       -0.018 % (ss, fall)  -0.10 % (ss, rise_transition)        4.25 ps
buf_8       -0.036 % (ss, fall)  -0.10 % (tt, fall_transition)        4.12 ps
buf_16      -0.033 % (tt, fall)  -0.10 % (ss, rise_transition)        4.88 ps
clkbuf_8    -0.036 % (tt, fall)  -0.08 % (tt, rise_transition)        6.80 ps
clkbuf_16   -0.048 % (ss, fall)  -0.10 % (ss, rise_transition)        7.20 ps
==========  ===================  ===================================  ==================

The rows CELL_max_load in the ``signoff run`` of this change follow, with the figure furthest from its table as a share of the ngspice value (positive where the table reads more) and the least margin, which is that of the shortest figure, a delay at 0.01 ns, in every row.

==========  ===============  ====================================  =======  ===============  ====================================  =======
cell        tt max_cap fF    tt furthest figure                    margin   ss max_cap fF    ss furthest figure                    margin
==========  ===============  ====================================  =======  ===============  ====================================  =======
inv_4       607              +0.27 % (fall_transition, 1.5 ns)     26.4 ps  493              -1.53 % (cell_fall, 1.5 ns)           30.9 ps
inv_8       1205             +0.19 % (fall_transition, 1.5 ns)     27.3 ps  980              -1.51 % (cell_fall, 1.5 ns)           31.7 ps
inv_16      2331             +0.14 % (fall_transition, 1.5 ns)     27.6 ps  1907             -1.69 % (cell_fall, 1.5 ns)           32.0 ps
inv_32      4293             -0.67 % (cell_fall, 1.5 ns)           27.6 ps  3569             -2.12 % (cell_fall, 1.5 ns)           31.6 ps
clkinv_8    1783             +0.54 % (fall_transition, 1.5 ns)     49.3 ps  1339             +0.30 % (fall_transition, 1.5 ns)     46.4 ps
buf_4       606              +0.09 % (rise_transition, 1.5 ns)     32.4 ps  492              +0.30 % (fall_transition, 1.5 ns)     39.1 ps
buf_8       1210             +0.05 % (rise_transition, 1.5 ns)     31.8 ps  982              +0.20 % (fall_transition, 1.5 ns)     37.5 ps
buf_16      2339             +0.03 % (rise_transition, 0.01 ns)    33.8 ps  1910             +0.27 % (fall_transition, 1.5 ns)     40.0 ps
clkbuf_8    1206             +0.08 % (rise_transition, 0.01 ns)    53.1 ps  927              +0.14 % (fall_transition, 1.5 ns)     52.8 ps
clkbuf_16   2339             +0.07 % (rise_transition, 1.5 ns)     53.8 ps  1761             +0.19 % (rise_transition, 1.5 ns)     53.0 ps
==========  ===============  ====================================  =======  ===============  ====================================  =======

Tests run each deck on a stand-in cell (a capacitor on A and an output of known edges, with unequal rise and fall in both orders) and the post script on hand-made logs, among them a missing, a garbled and an off-grid figure, each of which must fail. tests/test_max_load.py runs max_load's deck in ngspice on a stand-in inverter of two ideal switches, each through a resistor, whose edges on 0.09 pF are worked by hand (50 % after ln 2 RC, 20 to 80 % in ln 4 RC) with the pull-up twice the pull-down and the other way round. It also reads a made Liberty file past its last load by hand, requires OpenSTA's reading of that file (report_dcalc) inside the index and past both ends of it to equal the bench's, takes the least margin in any order, passes figures just inside 5 % and fails those just past it, and fails on a missing or garbled Liberty, netlist, variable or ngspice log.

Proof block
-----------

The proof block tree128 is a structural netlist that block/tree128/generate.py writes from the library table and the typical Liberty file. A clock tree fans out from the input clk and a data tree from din, each in three levels of four to 64 leaves, and each leaf drives an output port. The clock tree is built of the clock cells (names starting with clk) and the data tree of the other logic cells. Each tree's strongest cell drives its first level and the tree's cells take the other inner places in turn, so every logic cell of the table appears and a cell added to the table joins its tree. inv_32 is the root driver of the data tree and takes two more inner places of it. The leaves are the smallest logic cell (inv_4). A tie_1 drives two more output ports. A decap_8 follows the root driver of each tree in the netlist (clk_decap0 and data_decap0), because decap_8 and fill_8 are both eight sites wide and the filler step would place only whichever of them it lists first. The decaps have no signal pin, so the placer puts them where it likes. In the run below their lower left corners lie 21 and 16 um from those of the clock and data root drivers. The netlist (block/tree128/tree128.v) and its floorplan (block/tree128/floorplan.mk) are generated files, committed with their generator, and a test compares them with a fresh run.

OpenROAD-flow-scripts (``make block``, work folders under build/block/) takes the netlist as written, on the library's own platform (platform/ixtrak_15t/), through floorplan, tap insertion, power grid, placement, clock tree step, global and detailed routing, filler insertion and the final report, and writes 6_final.odb and 6_final.gds. Nothing is resized, buffered or repaired. A hook at the start of the floorplan marks every instance and signal net dont_touch, no clock is defined, and the platform turns off tie repair, port buffering, timing-driven placement, timing repair after the clock tree and global route, and antenna repair. The flow runs on one thread (NUM_CORES=1) so that the placement and the reports are the same on every machine.

=====================  ==========================================================================
platform item          value
=====================  ==========================================================================
technology LEF         the kit's sky130_fd_sc_hd__nom.tlef with the sites ixtrak_15t and
                       ixtrak_15t_double, made at build time
rows                   single rows of ixtrak_15t, and double rows of ixtrak_15t_double
                       (ADDITIONAL_SITES) over pairs of them
cell LEF and GDS       build/lef/ and build/gds/, the views just built (nothing of the kit's cells)
Liberty                build/lib/ixtrak_15t__tt_025C_1v80.lib
tracks                 li1, met1 and met2 at 0.48 in x from 0.24 and 0.37 in y from 0.185,
                       met3 to met5 as on the sky130hd platform
power grid             met1 rails 0.74 wide along the rows, met4 and met5 stripes
taps and fillers       ``tapcell -distance 14`` with tap_1, then fill_8, fill_4, fill_2 and fill_1
                       as fillers, widest first
routing layers         met1 to met5
=====================  ==========================================================================

The filler step fills each gap with the widest fill cells first (FILL_CELLS of the platform), and a test of the block (tests/test_block.py) requires the platform to list every fill cell of the table in that order and the routed block to hold each of them. initialize_floorplan snaps the core to whole sites and rows, so a requested utilisation of 70 % would place a block this small near 80 %. The generator therefore writes DIE_AREA and CORE_AREA itself, on multiples of 0.48 in x and 5.55 in y, and sizes the core for 70 % with the taps counted. The rules for resistance, capacitance and the GDS layer map are those of the sky130hd platform, because the metal stack is the kit's.

initialize_floorplan lays the double rows over pairs of single rows from the bottom of the core, so each starts on a row in R0, whose bottom rail is VGND, and they alternate R0 and MX. An inv_32 on a double row therefore meets VGND with both outer rails and VPWR with its middle one in either orientation. A wrong pair would join VPWR and VGND, which the LVS of the routed check would find. ``tapcell`` puts its taps in the single rows only, and the detailed placer places inv_32 as a cell of two rows and legalises the rest around it. A test of the block (tests/test_block.py) reads the routed DEF and requires every double row to start on a row in R0 (N in DEF) and every inv_32 to sit on a double row. Its cases of a double row one row up and an inv_32 one row up fail, and a DEF without double rows or without inv_32 fails too.

``signoff run`` checks the routed block (section [routed] of signoff/ixtrak_15t.toml): every row cell as now drawn, DRC in Magic and in the kit's KLayout deck, and LVS of the GDS against the database. ``signoff`` does not check antennas, so ``make block`` runs check_antennas on the routed database (scripts/antennas.py) and stops when it finds a violation that is not listed as antenna:tree128 in signoff/pending. The router reads the antenna areas of the LEF views (section Views).

The figures of the ``make block`` run of the change that added inv_32 follow, with those of signoff routed from the ``make test`` run of the same change.

==============================================  ============================================
figure                                          value
==============================================  ============================================
logic cells and tie, decaps, taps, fillers      171, 2, 19, 102 (294 instances); the fillers
                                                are 23 fill_8, 16 fill_4, 26 fill_2 and
                                                37 fill_1
inv_32                                          data_l0_0 at (37.92, 22.2) in MX, data_l2_2 at
                                                (45.12, 55.5) and data_l2_9 at (40.8, 11.1) in
                                                R0, each on a double row
rows                                            11 single and 5 double
core, die                                       48.48 by 61.05 um, 67.68 by 83.25 um
utilisation after placement and at the finish   69.7 %
detailed-route violations                       6 after the first iteration, 1 after the second
                                                and third, 0 after the fourth (the last)
wire length                                     2649 um (met1 729, met2 1120, met3 800)
antenna violations                              0
signoff routed                                  DRC clean in Magic and KLayout, 392 devices match
==============================================  ============================================

Before inv_32, in the change that added decap_8, the block held 295 instances in a core of 51.36 by 55.5 um, and 396 devices matched. Before decap_8, in the change that added buf_4, buf_16, clkbuf_8 and the wider fillers, the block held 273 instances in a core of 55.68 by 49.95 um, and 392 devices matched. With decap_8 as CORE SPACER, as the kit's own LEF gives its decap cells, the detailed placer warned that it took the two decaps for fillers (DPL-0037), and the flow left them out of its utilisation (68.2 %).

With fill_1 as the only filler and six kinds of logic cell, in the change that added inv_8, inv_16 and clkinv_8, the block took 324 fillers (516 instances) in a core of 42.72 by 66.6 um. With the block's first cells only (inv_4, buf_8, clkbuf_16 and tie_1), in the change that added the block, the core was 53.28 by 55.5 um, the router left no violation after its first iteration, and 406 devices matched.

Pin access
~~~~~~~~~~

The library gives the router at least two access points on distinct met1 tracks for every pin, and scripts/pin_access.py counts them in the block. The router keeps access points for each unique instance (master and orientation), but dbBlock.getAccessPoints() names a point only by its master pin and gives it relative to the lower left corner of the instance, already turned to the orientation of the instances that it was found for, and no Python or Tcl call joins a point to its orientation. For each orientation that the block uses, ``make`` therefore writes a copy of the placed block that keeps only the instances in that orientation and runs the router's pin access on it (build/block/pin_access_ORIENT.odb). The count reads these databases. For each instance pin it takes the access points that lie, once placed, on a crossing of a vertical met2 track and a horizontal met1 track (x = 0.24 + 0.48 i and y = 0.185 + 0.37 j on this platform) and counts the distinct met1 tracks among them. Each master pin is judged at its worst orientation, and a pin with fewer than two distinct tracks is a shortfall. For a master two rows high the count also gives the distinct tracks in each of its rows as placed, at the orientation whose weaker row has the fewest, and a row with fewer than two is a shortfall too, so that a pin reached in one half only shows. The count writes reports/pin_access.txt, prints each shortfall and exits non-zero on a shortfall that is not listed in signoff/pending as pin_access:CELL/PIN. ``make pin-access`` writes the databases again from the placed block (build/block/placed.def) with the LEF of the current build, and ``make pin-access-count`` runs the count. The same tree of the kit's cells (in each place the counterpart that the library table names, the cell of the same name, conb_1 for tie_1 and one inv_16 for inv_32) is placed on the sky130hd platform and taken through placement and pin access only, and its count is written to reports/pin_access_hd.txt without failing. On sky130hd the vertical tracks are met2's (0.46 from 0.23), which is the kit's site pitch.

The fewest distinct met1 tracks of each pin over its orientations, from the two reports of the ``make`` run of the change that added inv_32, follow. The other cells give the same counts as in the change that added buf_4, buf_16 and clkbuf_8.

=========  =====  ================  =========
cell       pin    Ixtrak            kit hd
=========  =====  ================  =========
inv_4      A      3                 1
inv_4      Y      11                6
inv_8      A      3                 1
inv_8      Y      11                6
inv_16     A      3                 1
inv_16     Y      11                6
inv_32     A      6 (3 and 3)       1 (inv_16)
inv_32     Y      22 (11 and 11)    6 (inv_16)
clkinv_8   A      3                 1
clkinv_8   Y      11                5
buf_4      A      3                 1
buf_4      X      11                3
buf_8      A      3                 1
buf_8      X      11                3
buf_16     A      3                 1
buf_16     X      11                6
clkbuf_8   A      3                 2
clkbuf_8   X      11                3
clkbuf_16  A      3                 2
clkbuf_16  X      11                6
tie_1      HI     8                 4 (conb_1)
tie_1      LO     6                 4 (conb_1)
=========  =====  ================  =========

The figures in parentheses are those of inv_32's lower and upper rows. No pin of the library falls short. Every input of the kit's cells but those of clkbuf_8 and clkbuf_16 is offered on one met1 track only. The router also places access points on the li1 along the gate contacts of a wide input stage (inv_8, inv_16 and clkinv_8 have 5 to 9 points on A), all on track 6, so they add no track to the count.

A pin moved half a pitch in y (0.185) still spans two tracks, so the count passes it. That case is a test of the count listed as a known miss, and the generator's pin-centring test is what catches such a pin. The fault pin_off_track (tests/faults/pin_off_track.patch) shifts every signal pin of the LEF views 0.24 in x, between two vertical tracks. Its build rebuilds the views and the pin-access databases in the fault copy, and the count must report the shortfalls.

Comparison with the kit
-----------------------

doc/kit_comparison.rst sets every logic cell beside its counterpart in the kit at both corners, which the library table names (key kit, and kit_count where the counterpart is several cells in parallel). For most cells it is the kit's cell of the same name (sky130_fd_sc_hd__inv_4, inv_8, inv_16, clkinv_8, buf_4, buf_8, buf_16, clkbuf_8 and clkbuf_16), and for inv_32, which the kit lacks, two sky130_fd_sc_hd__inv_16 in parallel. ``make kit-comparison`` writes it (study/kit_comparison.py) from the library's Liberty files, the Liberty files of the kit's cells that the reference configuration characterises, and the two pin-access reports. Both columns come from the same characteriser on netlists that ``signoff extract`` wrote with wiring resistance, so the ratios compare like with like. The document is committed and compared with each rebuild.

Drive names differ between libraries, so the study also places each cell in a chain of copies of itself, each driving four copies (FO4). The load is four times the pin capacitance, each input slew is the output transition of the previous copy (found by fixed-point iteration), the FO4 delay is the mean of the two edges, and the energy per transition is the mean internal energy of the two edges plus C V\ :sup:`2` / 2 of the load. A hand calculation in a test, written apart from the study, works out inv_4's FO4 delay and energy per transition at tt from its pin capacitance and the table entries around the FO4 point, copied into the test (89.1 ps and 70.4 fJ, on the loads of 30.1 and 54.1 fF either side of the FO4 load of 37.8 fF, the first of which the centre check added). Both agree with the study's figures within 0.1 %. The figures below are from the ``make`` run of the change that refined each cell's index at the table centres, as ratios of Ixtrak over the kit. Against the change before, the FO4 load of every inverter at tt now falls between a starting load and one that the refinement added, and the inverters' FO4 delays at tt rose by 0.3 to 0.7 % (inv_4's from 88.5 to 89.1 ps), which moves some of their ratios at tt by 0.01.

==========  ======  ==================  ==================  ==================  ==========================
cell        area    FO4 delay tt, ss    energy tt, ss       EDP tt, ss          leakage at tt, worst state
==========  ======  ==================  ==================  ==================  ==========================
inv_4       1.28    0.81, 0.75          0.98, 0.98          0.79, 0.74          56 (A = 1)
inv_8       1.18    0.82, 0.77          0.98, 0.99          0.81, 0.75          56 (A = 1)
inv_16      1.20    0.81, 0.76          1.00, 1.00          0.82, 0.77          56 (A = 1)
inv_32      1.20    0.94, 0.85          1.00, 1.01          0.94, 0.86          56 (A = 1)
clkinv_8    1.15    0.81, 0.73          1.06, 1.06          0.85, 0.77          56 (A = 1)
buf_4       2.13    0.90, 0.86          1.31, 1.31          1.18, 1.12          49 (A = 0)
buf_8       1.24    0.83, 0.78          1.00, 1.01          0.84, 0.79          46 (A = 0)
buf_16      1.06    0.89, 0.84          0.80, 0.80          0.71, 0.68          46 (A = 0)
clkbuf_8    1.35    0.87, 0.79          1.08, 1.09          0.94, 0.86          50 (A = 0)
clkbuf_16   1.17    0.87, 0.79          0.95, 0.95          0.82, 0.75          50 (A = 0)
==========  ======  ==================  ==================  ==================  ==========================

The rows of inv_32 are from the ``make`` run of the change that added it. Its counterpart has twice the area, capacitance, energies and leakage of one kit inv_16, and the delays and transitions of one at half the load, which is the table point of the same index because the loads scale with the drive. In the FO4 chain each inv_16 of a pair drives four times its own input capacitance, as in inv_16's own chain, so the pair's FO4 delay is inv_16's (119 ps at tt) and its energy twice inv_16's. The study applies this in one place (class Parallel of study/kit_comparison.py), and tests/test_kit_comparison.py checks the kit side of inv_32 against the reference Liberty's inv_16 read directly. inv_32's FO4 delay is 112 ps at tt, 0.94 of the pair's, where inv_16 reaches 0.81 of the kit inv_16's, because its input reaches the gates of one half through the poly columns only (design review, finding T9).

clkinv_8's nfet is 1.28 times the kit's, which raises its input capacitance to 1.06 to 1.07 times the kit's and with it the FO4 load and energy (1.06 at both corners).

The tall cells are 10 to 19 % faster at FO4 at tt and 14 to 27 % at ss for the same output device widths, and the inverters and buf_8 and clkbuf_16 take nearly the same energy. Nearly all of the inverters' gain is on the rising output. inv_4's cell_rise is 0.63 to 0.81 of the kit's, while its cell_fall is 0.93 to 0.98. The kit's pull-ups are pfet_01v8_hvt and the library's are pfet_01v8, and the nfets are of one kind in both, so the gain comes from the threshold of the pull-up and not from the tall template. The same pull-up costs leakage. In the input state in which the output stage's pfets are off, the cells leak 46 to 56 times as much as the kit's at tt and 218 to 380 times at ss, up to 6.3 nW for inv_4 and 25 nW for inv_16, buf_16 and clkbuf_16 at ss. A slow input edge also draws more crossing current through it, so inv_4's rise energy at 282 ps and light loads is 1.11 to 1.17 times the kit's. The hvt twins of the next release will set like against like on the pull-up as well.

The tall template loses in area. At equal drive the cells other than buf_4 are 1.06 to 1.35 times the kit's, because every stage takes a contact column per finger plus one. A later stage of four fingers or more shares its column with the stage before, so buf_8 and clkbuf_16 lost a site each in the change that added the shared columns (buf_8 from 1.42 to 1.24 times the kit's, clkbuf_16 from 1.28 to 1.17). The cells of many fingers lose least (buf_16 1.06, clkinv_8 1.15, clkbuf_16 1.17), because their extra column is shared among more fingers. buf_4 loses most (2.13), because both its stages have two fingers, each with a column of its own, where the kit's buf_4 folds into 2.76 um.

The first stages set the input capacitance. It is within 4 % of the kit's on inv_4, inv_8, inv_16, buf_8 and clkbuf_16, and 6 to 7 % above it on clkinv_8. buf_16's first stage has 6.6 um of gate against the kit's 9.9 (a stage effort near 4 against 2.7), so its input takes 0.67 times the kit's capacitance, and its FO4 energy and EDP are 0.80 and 0.68 to 0.71 of the kit's. buf_4's and clkbuf_8's first nfets cannot be narrower than two fingers of 0.55 (section Devices and pins), so they take 1.71 and 1.29 times the kit's capacitance, and the FO4 load, which is four times that capacitance, raises their FO4 energy to 1.31 and 1.08 to 1.09. buf_4 is the one cell whose FO4 EDP is above the kit's (1.18 at tt and 1.12 at ss). The template gains in pin access. Every pin of the nine cells reaches at least 3 distinct met1 tracks for A and 11 for the output in the proof block, against 1 or 2 for the kit's inputs and 3 to 6 for its outputs.

doc/kit_comparison.rst also sets decap_8 beside the kit's decap_8 at both corners, from reports/decap_bench.txt (section Cells). decap_8 gives 3.0 times the kit's capacitance in 2.13 times its area, 1.41 times its capacitance per um2 at both corners (4.91 against 3.48 fF per um2 at tt). The kit's decap_8 holds a pfet of W 0.87 and an nfet of W 0.55 in its 2.72 um row, where the tall row holds 2.545 and 1.74 in a cell only 0.16 wider. The kit's Liberty gives its decap cells a leakage of 0.00324 nW, which is 1 pS across 1.8 V, where the library's characteriser writes 0 (section Characterisation).

Planned parts
-------------

The next release adds inv_32 on a double-height site and the hvt twins of every logic cell beside decap_8, and later work adds thick-oxide drivers and the fast corner. signoff/pending lists every cell, corner and view that is not built yet.

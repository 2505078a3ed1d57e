Ixtrak 15-track library
=======================

The library is drawn on one template. Every cell is a whole number of 0.48 um sites wide and 5.55 um tall, with VGND at the bottom edge and VPWR at the top. The nfets lie below the nwell edge at y = 2.59 and the pfets above it. Coordinates below are in um from the bottom left corner of the cell. The template is kept in the library table (cells/ixtrak_15t.toml), and every design rule that the generator uses is read by name from the kit's own files at build time.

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

Design rules
------------

The generator reads each rule from one kit file under the kit's own name, matched exactly, and no rule value is written in the project. The sources are listed in the [rules] table of cells/ixtrak_15t.toml. Magic's values are the numbers of its DRC statements in nm, and the latch-up distances are read from the text of their messages. The KLayout decks give the value at the end of each rule's message. Four rules need a written source. Magic names m1.4 and m1.5 met1.4 and met1.5, and the deck of sign-off (sky130A_mr.drc) gives m1.4 no number and 0.005 under m1.4a, which never answers a search for m1.4. Magic holds licon.9 only as its sum with psdm.5a (0.235), so the psdm enclosure that Magic calls psd.5a is taken off again. Where one name carries several values in a file (poly.8 and the standard-cell W limit diff/tap.2), the text of the message picks one. An absent rule, an unreadable kit file or a garbled statement of a requested rule stops the generator with the file and line.

The set below is what ``build/cmake/cellgen/ixtrak_cellgen --kit cells/ixtrak_15t.toml`` printed on the kit of this machine.

==========  =========  =============  ==============================
rule        value um   kit file       used for
==========  =========  =============  ==============================
poly.1a     0.15       sky130A.tech   gate length
poly.2      0.21       sky130A.tech   poly margin to the cell edge
poly.4      0.075      sky130A.tech   gate strip to diffusion
poly.5      0.055      sky130A.tech   comparison with the lecture
poly.6      0.30       sky130A.tech   comparison with the lecture
poly.7      0.25       sky130A.tech   diffusion past the outer gates
poly.8      0.13       sky130A.tech   gate endcap
licon.1     0.17       sky130A.tech   contact size
licon.2     0.17       sky130A.tech   contact spacing
licon.5a    0.04       sky130A.tech   diffusion around a contact
licon.5c    0.06       sky130A.tech   diffusion past a contact column
licon.7     0.12       sky130A.tech   tap around its contact
licon.8     0.05       sky130A.tech   gate strip around its contact
licon.8a    0.08       sky130A.tech   gate strip past its contact
licon.9     0.11       sky130A.tech   poly contact to drawn psdm
licon.11    0.055      sky130A.lydrc  contact to gate
licon.14    0.19       sky130A.tech   poly contact to diffusion
licon.15    0.10       sky130A.lydrc  npc around a poly contact
li.1        0.17       sky130A.tech   pin width
li.3        0.17       sky130A.tech   li1 spacing and edge margin
li.5        0.08       sky130A.tech   li1 past a contact
mcon.1      0.17       sky130A.tech   mcon size
m1.4        0.03       sky130A.tech   comparison with the lecture
m1.5        0.06       sky130A.tech   comparison with the lecture
difftap.2   0.36       sky130A.tech   least finger width
difftap.3   0.27       sky130A_mr.drc diffusion margin to the stage edge
nsdm.1      0.38       sky130A_mr.drc implant overhang (half)
psdm.5a     0.125      sky130A.tech   tap implant, and licon.9
nsdm.5a     0.125      sky130A.tech   tap implant
LU.2, LU.3  15         sky130A.tech   not used yet (taps of the block)
==========  =========  =============  ==============================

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

A stage is an nfet and a pfet that share gate and drain. It is folded into an even number of fingers, so both ends of each diffusion are sources, and a stage with F fingers is F + 1 sites wide. Every transistor is drawn by the folded MOSFET of the geometry core (geom/src/mosfet.cpp), which takes the finger count, W, L and the column grid and gives the diffusion, the gates, the S/D contacts, the gate strip and its contacts. Contact columns stand on the vertical tracks. The source column at each end is moved inward until the diffusion keeps half the diffusion spacing (0.135) from the edge of the stage, which is 0.02 on this template and leaves the contact 0.06 from the gate. The primitive refuses a device that would break poly.7, poly.8, poly.4, licon.11, licon.14 or the least finger width. The nfet and pfet of a stage share their gates, so both reach across the gate strip and the strip is drawn once. Source straps run on li1 to an mcon under their rail. The drain column carries the output on li1 across the middle band.

Every signal pin is a li1 rectangle 0.17 wide, centred on a vertical track, whose ends lie half a pin width past a horizontal track, so that it spans an odd number of tracks. The input pin sits in the left column on tracks 5 to 7 and is contacted to the gate strip there. The output pin of inv_4 spans tracks 1 to 13 on the drain column. VPB and VNB are labelled on nwell and on the substrate, and are tied to the rails only by tap_1.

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
functional model  verilog/CELL.v                          cellgen, committed and compared
================  ======================================  ===============================

The generator builds every view of a cell in memory before it writes any file. A missing or garbled schematic, a missing kit file, a layer name that the kit's layer properties lack, a missing or garbled design rule or a cell that breaks the template stops it with a message that names the file and line, and no view is written.

The Magic layout is written for Magic's sky130A technology. Magic keeps one type for each point of a plane, so the writer derives its types from the drawn layers with the core's Boolean operations: scnmos and scpmos (gates under areaid.standardc), ndiff, pdiff, ndiffc, pdiffc, psubdiff, nsubdiff and their contacts, poly, polycont, locali, viali, metal1 and nwell. Magic grows nsdm, psdm and npc back from those types when it writes GDS, and on inv_4 that gave 1.8 um2 less nsdm than the drawn implant, so the drawn implants, npc and areaid.standardc go into the .mag as mask hints. Pins become port labels in the schematic's order, and the cell carries its abutment box and LEF class, site and symmetry as properties. A test (tests/test_mag_writer.py) has Magic read each .mag and write GDS, and compares it with the core's GDS on diff, tap, poly, licon1, li1, mcon, met1, nwell, nsdm, psdm and npc. Every difference is empty. Magic 8.3.629 prints "Mask-hint property number of values is not divisible by four" for every mask-hint line that it reads, also for lines that it has written itself, and applies the hints in full.

Planned parts
-------------

The pin-access count of the proof block must count the access points of each instance orientation separately and judge the worst one. An MPin belongs to the master, so the N and FS instances of a cell share it, and pooling their points lets a pin that has one track in each orientation show two.

A stage of more than two fingers must contact its gate strip at several points along the middle band rather than at the input column alone, with the drain buses joined past the last finger, and one delay of such a cell must be checked with wiring resistance extracted (parasitics = "rc").

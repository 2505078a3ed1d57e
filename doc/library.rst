Ixtrak 15-track library
=======================

The library is drawn on one template. Every cell is a whole number of 0.48 um sites wide and 5.55 um tall, with VGND at the bottom edge and VPWR at the top. The nfets lie below the nwell edge at y = 2.59 and the pfets above it. Coordinates below are in um from the bottom left corner of the cell, and every value is kept in the library table (cells/ixtrak_15t.toml), which the generator reads.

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

Devices and pins
----------------

A stage is an nfet and a pfet that share gate and drain. It is folded into an even number of fingers, so both ends of each diffusion are sources, and a stage with F fingers is F + 1 sites wide. Contact columns stand on the vertical tracks. The source column at each end is moved 0.02 inward, which keeps the diffusion 0.135 from the side edge and the contact 0.06 from the gate. Source straps run on li1 to an mcon under their rail. The drain column carries the output on li1 across the middle band.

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
abstract          lef/CELL.lef, lef/ixtrak_15t.site.lef   cellgen, committed and compared
functional model  verilog/CELL.v                          cellgen, committed and compared
================  ======================================  ===============================

The generator builds every view of a cell in memory before it writes any file. A missing or garbled schematic, a missing kit file, a layer name that the kit's layer properties lack or a cell that breaks the template stops it with a message that names the file and line, and no view is written.

Planned parts
-------------

The pin-access count of the proof block must count the access points of each instance orientation separately and judge the worst one. An MPin belongs to the master, so the N and FS instances of a cell share it, and pooling their points lets a pin that has one track in each orientation show two.

A stage of more than two fingers must contact its gate strip at several points along the middle band rather than at the input column alone, with the drain buses joined past the last finger, and one delay of such a cell must be checked with wiring resistance extracted (parasitics = "rc").

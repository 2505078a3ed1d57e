Design review
=============

Before any design work, reviewers who had no part in the plan worked concrete cases through it. Each finding below gives the failing case, its severity, the fix that the plan or the design now carries, and the test or run that covers it. Where the part is not built yet, the last column names the part of the plan that will cover it, and the part stands on signoff/pending. Findings R1 to R10 come from the first review of the plan, S1 and S3 from a second reading of the plan and the specification, P1 to P5 from the review of characterisation and of the proof block, W1 to W4 from a review of the stages of more than two fingers, V1 to V5 from the fourth round (shared source columns, widened buses, nine slews and datasheets), T1 from the first sign-off run of the cells, T2 to T4 from building the geometry core's rule set and Magic writer, T5 from sizing clkbuf_16, T6 and T7 from drawing inv_8, inv_16 and clkinv_8 and widening the buses, T8 from sizing buf_4 and clkbuf_8, T9 and T10 from drawing and characterising inv_32, T11 from a re-simulation at max_capacitance, and X2 to X5 from the fifth round (the index of the tables, decap_8 and the characterisation budget). X1 of that round concerns the hvt twins of the next release and enters here with them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - high
     - The n diffusion started 0.135 above the bottom edge and poly.8 adds 0.13 of endcap, so two rows sharing a rail put gate ends 0.01 apart against poly.2 (0.21).
     - n diffusion from y = 0.235, p diffusion to y = 5.315, poly 0.105 inside the top and bottom edges.
     - signoff abutment on inv_4, buf_8, clkbuf_16, tie_1, tap_1 and fill_1 (every pair side by side in every flip, and across a shared rail each cell with itself and a sample of the others) in the sign-off run of the change that added buf_8, clkbuf_16 and tie_1, and signoff routed (Magic and KLayout DRC) on the tree128 block, whose rows share their rails in both flips, in the ``make test`` run of the change that added the block.
   * - R2
     - high
     - A poly contact must keep 0.19 from n diffusion (licon.14) and 0.235 from p diffusion (Magic's licon.9 with psdm.5a). A middle band of 0.55 put the contact 0.19 from the p diffusion.
     - A middle band of at least 0.595. S1 moved the contact further down within it.
     - signoff drc (Magic and the KLayout deck) on inv_4, buf_8, clkbuf_16, tie_1, tap_1 and fill_1 in the same run, with the poly contacts of every stage of buf_8 and clkbuf_16 and both of tie_1 at y = 2.31 to 2.48.
   * - R3
     - high
     - Nwell stopped at the side edges, so a cell at a row end had 0.135 of nwell around its p diffusion against diff/tap.8 (0.18), and tap_1's n tap broke diff/tap.10.
     - Nwell reaches 0.19 past both side edges and the top edge.
     - signoff drc with each of inv_4, buf_8, clkbuf_16, tie_1, tap_1 and fill_1 between taps, and signoff abutment, in the same run, and signoff routed DRC on the tree128 block, with a cell at each end of every row, in the ``make test`` run of the change that added the block.
   * - R4
     - high
     - CI planned at 30 minutes on 8 cores adds up to 70 to 105 minutes on 2 cores, against the 60-minute limit.
     - Plan on 2 cores, print nproc and step times, narrow fault builds, load models once per cell and corner.
     - .ci/run prints nproc and the time of each step; a run under taskset -c 0,1 is given with each landing.
   * - R5
     - high
     - Datasheets made from the report of ``signoff run`` cannot equal the committed copies, because that report comes later and is emptied at each run.
     - Datasheets use only what ``make`` produces.
     - signoff rebuilt on doc/datasheets/ (every page and picture, against the copies that ``make`` writes), and tests/test_datasheet.py.
   * - R6
     - medium
     - The pin-access count is not a check of ``signoff``, so ``fails = "pin_access"`` is refused, and a fault without a build changes nothing in build/.
     - Each fault has its own build; pin_off_track is an entry with a command and says.
     - signoff faults on cut_inner_node_lvs, cut_inner_node_logic and drop_poly7 (each with its own build), and on pin_off_track, an entry with a build, a command (``make pin-access-count``) and says (shortfall).
   * - R7
     - medium
     - A pin moved 0.185 in y still covers two tracks, so a count of two distinct tracks passes it.
     - The planted fault moves pins 0.24 in x. The y case becomes a listed miss of the count's tests.
     - The generator's pin check, cellgen test PinCheck.HalfPitchInY, and the check that cellgen runs on every cell before it writes. The count's own case, tests/test_pin_access.py with inv_4/A moved 0.185 in y, is a listed miss (an expected failure of the count).
   * - R8
     - medium
     - The KLayout deck has no poly.4 to poly.7, gives m1.4 no number and names 0.005 as m1.4a, so a lookup by name failed or took 0.005 by prefix.
     - One named source per rule, matched exactly, with m1.4 and m1.5 through a written alias to Magic's met1.4 and met1.5.
     - geom tests RuleSet.LongerNameNeverAnswersShorter (m1.4a never answers m1.4), RuleSet.OutputWithoutNumberHasNoValue and RuleSet.KitKlayoutM1_4HasNoValue (m1.4 of the deck of sign-off has no number and fails), RuleSet.AbsentRuleFailsNamingIt and RuleSet.UnknownRuleFailsNamingIt, RuleSet.MatchesWholeNameInParentheses, and RuleSet.KitMagicRules (m1.4 and m1.5 through met1.4 and met1.5 of the kit's Magic file).
   * - R9
     - medium
     - An odd finger count puts a drain at the end of a diffusion 0.115 from the side edge, against difftap.3 with a neighbour.
     - Every stage has an even finger count and stages never share a contact column.
     - cellgen refuses a schematic whose nf differs from the least even fold (cellgen test Stages.FingerCountAtTheBandLimits); signoff drc and abutment in the same run on inv_4 (2 fingers), buf_8 (2 + 4), clkbuf_16 (2 + 8) and tie_1, whose one-finger devices end in a drain only at an inner end, away from every edge.
   * - R10
     - low
     - ``tapcell -distance 14`` places taps 28 um apart, staggered by 14 um between rows, not 14 um apart.
     - Text corrected; LU.2 and LU.3 still hold with about 1 um of margin.
     - signoff routed DRC (Magic's full rules, LU.2 and LU.3 among them) on the tree128 block with its 18 taps from ``tapcell -distance 14``, in the ``make test`` run of the change that added the block.
   * - S1
     - high
     - The plan's poly contact at y = 2.365 to 2.535 lies 0.055 from the drawn psdm at 2.59, where licon.9 needs 0.11. Magic infers the implant from the diffusion and the KLayout deck has no licon.9, so the violation passes. A trial inv_4 with the plan's contact passed ``signoff run --only drc`` while a KLayout separation check of poly licon against drawn psdm found the 0.055 gap.
     - Poly contacts at y = 2.31 to 2.48, npc from 2.21 to 2.58, n diffusion band to 2.12.
     - cellgen's implant check on every cell before it writes, with cellgen test ImplantCheck.PolyContactJustInsideAndOutsideTheSpacing (0.105 fails, 0.11 passes).
   * - S3
     - medium
     - In inv_16 one poly contact at the input column feeds eight fingers. About 36 fF of gate through 152 ohm of contact and about 70 ohm per finger of strip adds roughly 12 ps on average, which a capacitance-only extraction leaves out of both Liberty and its re-simulation. These figures are the review's estimate and have not been simulated here.
     - Stages above two fingers get gate contacts along the middle band and drain buses joined past the last finger; one delay is checked with wiring resistance.
     - inv_16 is contacted in source columns 0, 2, 4 and 6, at most 0.56 of poly from its farthest gate, and the generator refuses a stage past 0.66 (cellgen tests Stages.GateContactReachAtTheTableLimit and FoldedMosfet.GateContactReach). At tt at the specify point (0.122 ns, 67.1 fF), inv_16's cell_rise is 90.92 ps and its cell_fall 64.74 ps with wiring resistance, against 78.80 and 53.40 ps in a second characterisation of the capacitance-only extraction of the same layout, 12.1 and 11.3 ps more, in the change that added inv_16.
   * - P1
     - high
     - ``signoff`` plants each fault in a copy of the project and its build, where the copied CMakeCache.txt still names the original tree, so ``cmake -S . -B build/cmake`` in the copy exits 1 and ``cmake --build`` builds the original sources. Every C++ fault either fails its build or is never planted.
     - A fault build configures a fresh CMake folder inside the copy by a relative path (``make views CMAKE_BUILD=build/cmake-fault``).
     - signoff faults on drop_poly7, cut_inner_node_lvs, cut_inner_node_logic and pin_off_track, each caught in the ``make test`` run of the change that added the block.
   * - P2
     - high
     - The pin_off_track build stopped after pin access while the count read the routed database, so in the fault copy the count read the old database and passed. Naming the new file instead made the clean run fail with a missing database.
     - ``make`` writes the databases that the count always reads (build/block/pin_access_ORIENT.odb, from the placed block and pin access only). The fault build (``make pin-access``) deletes and writes them again from the placed block with the LEF of its own build.
     - signoff faults on pin_off_track: the clean copy and the fault copy both hold the databases, and only the fault copy's count reports shortfalls.
   * - P3
     - medium
     - dbBlock.getAccessPoints() gives each point in its instance's frame with no orientation, so inv_4/A placed in R0 and MX shows its points pooled, and a pin with one track in each orientation shows two and passes. No Python or Tcl call joins a point to its orientation.
     - For each orientation that the block uses, pin access runs on a copy of the placed block that keeps only the instances in that orientation, and each master pin is judged at its worst orientation.
     - tests/test_pin_access.py (worst orientation from unequal counts in both orders, inv_4/A placed in four orientations against its LEF rectangle, three tracks in each), and reports/pin_access.txt, which lists every pin per orientation.
   * - P4
     - medium
     - In kind models an accuracy miss (a reference median or an arcs item) can't stand on the pending list, so a reference median of 12 % at ss would fail ``make test``.
     - A corner that misses is left out of signoff/hd_reference.toml and listed as hd_reference:liberty:CORNER/present, with the medians of an ``--only`` run as the reason.
     - signoff reference on signoff/hd_reference.toml in the ``make test`` run of the change that added the characteriser: 7.59 % at tt and 9.93 % at ss, so no corner is left out. With the kit's cells extracted with capacitance only, one run of the same change gave 18.8 % at ss, which this rule would have left out. The arcs check of kind models also compares points between table points, and the reference tables carry two more slews for it (doc/library.rst, section Characterisation).
   * - P5
     - medium
     - initialize_floorplan snaps the core corner to whole sites and rows, so CORE_UTILIZATION 70 places a small block at 80 % or more while the report would say 70.
     - block/tree128/generate.py writes DIE_AREA and CORE_AREA on multiples of 0.48 and 5.55, sized for 70 % with the taps counted.
     - tests/test_block.py reads the utilisation that the flow reports after placement and at the finish and fails outside 68 to 72 %. The ``make`` run of the change that added the block reported 69.8 %.
   * - W1
     - medium
     - Drain buses on the diffusion edges (1.95 to 2.12 and 2.77 to 2.94) centred the output strap at 2.445, off track 6, and left an mcon on track 7 hanging 0.08 outside the bus.
     - Buses on track 5 (1.95 to 2.12) and track 7 (2.69 to 2.86), each drain column on tracks, the last one on tracks 1 to 13.
     - cellgen's pin check on buf_8 and clkbuf_16 before it writes, cellgen test Stages.BufferColumnsAndOutputPin, and PinCheck.HorizontalRectangleOnAndOffTrack (a bus 0.005 off its track or past its column fails).
   * - W2
     - medium
     - Each 0.96 um of a 0.17 li1 bus is 72 ohm, so clkbuf_16's bus and strap add 63 to 119 ohm, 10 to 20 % of its drive, and up to 15 ps between its edges, which a capacitance-only extraction hides from the Liberty and from its re-simulation.
     - Every cell is extracted and characterised with parasitics = "rc". Buses may widen away from the middle band.
     - signoff arcs at both corners on the RC netlists that the tables were made from, and spec clkbuf_16_balance on the RC netlist (4.55 % at tt, 4.51 % at ss), in the ``make test`` run of the change that added the characteriser. Characterised once on capacitance-only netlists of the same layouts, the delays at an input slew of 0.122 ns and 4.19 fF per drive were 8 to 17 % shorter and clkbuf_16's transitions 28 to 38 % shorter than in the committed tables, more than the review's estimate. The straps from the rails and the buses are both in that figure, and widening them is not done yet.
   * - W3
     - low
     - Source contacts stopping 0.17 short of a bus left their li1 end, 0.08 past the contact, 0.09 from the bus against li.3.
     - The source li1, not the contact, ends 0.17 short of the bus.
     - signoff drc on buf_8 and clkbuf_16 in the sign-off run of the change that added them.
   * - W4
     - low
     - A contact every two fingers put the last contact under the output strap, and moved left, separate npc pieces came 0.17 apart against npc.2 (0.27).
     - Contacts in every source column short of the last drain column, under one npc band along the stage.
     - signoff drc on buf_8 and clkbuf_16 in the same run.
   * - V1
     - high
     - buf_4 drawn 2 + 2 in 5 sites, with the output stage sharing its source column. Its one drain column at x = 1.68 carries the strap (li1 1.595 to 1.765). A gate contact beside the shared column ends at 1.465, 0.13 from the strap against li.3 (0.17), or its poly comes 0.17 from the first stage's last gate against poly.2 (0.21). A contact beyond the strap needs the link from the first stage to cross it.
     - A later stage of two fingers keeps a column of its own, and only a later stage of four fingers or more shares. Such a stage takes no gate contact in the shared column. buf_4 takes 6 sites (15.98 um2, 2.13 times the kit's).
     - signoff drc and lvs of buf_4, buf_8, buf_16, clkbuf_8 and clkbuf_16 in the ``make test`` run of the change that added buf_4, buf_16 and clkbuf_8, and the generator's tests of shared columns (cellgen tests SharedColumn.*: a wider stage after and before the shared column, equal widths, a step 0.07 from the narrower poly refused at L = 0.16, and a chain whose two-finger later stage keeps its column).
   * - V2
     - medium
     - A bus widened to 0.17 from the last source contact comes 0.09 from that contact's li1, the W3 fault again.
     - The widening stops 0.17 from the end of the source li1 (buf_8 and inv_16: nfet bus from 1.56, pfet bus to 3.13).
     - signoff drc (Magic and the KLayout deck) and abutment on inv_8, inv_16, clkinv_8, buf_8 and clkbuf_16, and signoff routed on the tree128 block, in the ``make test`` run of the change that added inv_8, inv_16 and clkinv_8. The generator's extension check refuses a widening 0.165 from other li1 and draws one at 0.17 (cellgen test ExtensionCheck.WideningJustInsideAndPastTheSpacing).
   * - V3
     - medium
     - A widened bus is no longer 0.17 wide and centred on a track, so the pin-centring test fails, and left out of the pin it becomes an obstruction on the output's own net touching its pin.
     - The whole bus is in the output pin's port. The centring test judges every other rectangle of the pin, and each widening must lie against one of them over its whole length.
     - cellgen tests Stages.BusesWidenToTheSourceLi1 and ExtensionCheck.WideningOffItsStripAndDetachedInputStrip, the checks that cellgen runs on every cell before it writes, and the block's pin-access report (11 distinct met1 tracks on every output) in the same run.
   * - V4
     - high
     - The plan's CI table gave characterisation 6 minutes. At 0.68 s per point on 2 cores, nine cells with arcs and three reference cells at 63 points, with 24 points per arc for the interpolation check, take about 24 minutes, and the table's sum reaches 61 to 63 minutes against the 45.
     - The interpolation check simulates the middle load only (eight points per arc) and the library's cells only, and the CI time is measured on 2 cores with each change rather than planned. Since X2 the check simulates the centre of every table cell, which the model files and the step control of X5 pay for.
     - The characterisation step of .ci/run on 2 cores (taskset -c 0,1) in each clean-clone run. With the nine slews and the check on the three central cells it took 443 s, and the whole run 1126 s, in the run of the change that added them, against 300 s and 729 s in that of the change before. The block step, which that change did not touch, took 131 s against 98 s, so the host ran about a third slower. With inv_8, inv_16 and clkinv_8 and the kit's three cells of the same names added, the characterisation took 376 s and the whole run 780 s on 2 cores in the run of the change that added them, with the block step at 80 s on a faster host.
   * - V5
     - low
     - The datasheet heading named the kit cell of the same name, but the kit has no tie_1 or tap_1 and gives no area of its fill and tap cells in Liberty. reports/interpolation.txt was to be rebuilt but stood in no [[rebuilt]] pair.
     - Each cell's counterpart is the key kit of its entry in cells/ixtrak_15t.toml (``sky130_fd_sc_hd__conb_1`` for tie_1, tapvpwrvgnd_1 for tap_1, fill_1 for fill_1), and its area is the SIZE of the kit's LEF. ``reports/*.txt``, ``doc/datasheets/*.rst`` and ``doc/datasheets/*.svg`` are [[rebuilt]] pairs.
     - signoff rebuilt on reports/ and doc/datasheets/ (31 items) in the ``make test`` run of the change that added the datasheets.
   * - T1
     - medium
     - tap_1 with psdm over its whole lower half and nsdm over its upper half met its neighbours' implants at a corner, breaking nsdm.1, nsdm.2, psdm.1 and psdm.2 of the KLayout deck, alone between taps and in every abutment. Found by the first ``signoff run`` of a trial layout.
     - tap_1's implants cover only its taps, and a band of the logic implant reaches 0.19 either side of each edge, as it does in the logic cells.
     - signoff drc and abutment on tap_1 beside inv_4 and fill_1.
   * - T2
     - low
     - The kit's Magic technology file leaves the messages of capm.7 and cap2m.7 without a closing quote (sky130A.tech lines 4769 and 4792), so a reader that refused every open quote could not read the file at all.
     - An open quote runs to the end of its statement and fails the load only when a source asks for that statement's rule.
     - geom tests RuleSet.OpenQuoteOfRequestedRuleFails and RuleSet.OpenQuoteOfOtherRuleIsSkipped, and RuleSet.KitMagicRules on the kit's file.
   * - T3
     - medium
     - No kit file gives licon.9 (0.11) by itself. Magic holds it only as "licon.9 + psdm.5a" (0.235), and neither KLayout deck codes it, so a search by exact name finds nothing.
     - licon.9 is Magic's sum less the psdm enclosure that Magic names psd.5a (0.125), written as such in the [rules] table.
     - geom tests RuleSet.LessSubtractsOtherRule and RuleSet.LessOfAbsentRuleFails; cellgen's implant check reads licon.9 from the rule set.
   * - T4
     - medium
     - Magic grows nsdm, psdm and npc back from its own types when it writes GDS. A .mag of inv_4 with the derived types alone gave 2.20 um2 of nsdm where the drawn implant is 4.00 um2, and lost the drawn npc reaching the cell edge.
     - The Magic writer puts the drawn implants, npc and areaid.standardc into the .mag as mask hints.
     - tests/test_mag_writer.py, with a case that drops the nsdm hint and must see the difference.
   * - T5
     - medium
     - The plan sized clkbuf_16's output nfet at the kit's 6.72 or more. With pfet_01v8 pull-ups the schematic sweep gives output transitions of 58.3 and 50.4 ps into 100 fF at the typical corner, 15.6 % apart against the 10 % bound. The best width at that corner alone (5.40) reached 10.7 % at the slow corner after extraction.
     - Output nfet 5.76 and first nfet 1.44, from the sweeps at both locked corners (doc/library.rst, section Cells).
     - signoff spec clkbuf_16_balance on the extracted cell at both corners, and benches/clkbuf_16_sizing.sp.
   * - T6
     - low
     - The bus of a six-finger stage (clkinv_8) has its centre on a drain column of the same pin, so the Magic writer gave the bus's label to the column and then found the bus unlabelled. A widening from y = 1.095 (clkinv_8 with an nfet of 4.29) has its centre off the 5 nm grid, so the generator put its label off the grid and the GDS writer refused it.
     - Labels sit at the centre of their shape snapped down to the grid. A label goes to the pin shape centred on it within half a grid step, and failing that to a shape that holds it and has no label yet.
     - geom tests MagWriter.LabelGoesToTheShapeCentredOnIt and MagWriter.LabelHalfAGridStepOffTheCentre, each with the two shapes in both orders, and tests/test_mag_writer.py on every cell.
   * - T7
     - medium
     - The plan widened the drain buses to recover the delay that wiring resistance costs (W2). At tt at the specify point the widening shortens clkbuf_16's delays by 0.3 % and its transitions by 2.6 and 4.2 %, and inv_16's delays by 0.9 and 1.0 % and its transitions by 2.8 and 4.7 %. Against the capacitance-only extraction of the widened layouts, the delays are still 13 to 21 % longer and the transitions 15 to 34 % longer, so most of the resistance lies outside the buses.
     - None yet. The widening stays, as it costs no area or contact. Shorting the resistors of one net at a time puts 40 to 57 % of the cost on the supply nets (Magic's branches from the rails to the source terminals), 31 to 47 % of the delay cost on the gate nets and 20 to 41 % of the transition cost on the output net (doc/library.rst, section Wiring resistance). No change of the layout has been tried against these.
     - The characterisations and the study by net of doc/library.rst, section Wiring resistance, in the change that added inv_8, inv_16 and clkinv_8.
   * - T8
     - medium
     - The clkbuf_16 sizing bench keeps the first nfet at a quarter of the output nfet. For clkbuf_8 that is 0.72 to 0.80, two fingers of 0.36 to 0.40, where a drain contact needs a finger of 0.545 inside the drain li1 (section Devices and pins of the library manual), so the generator refuses the cell. The same bound makes buf_4's least first stage 1.1 of nfet and 1.1 of pfet, whose input takes 1.71 times the kit buf_4's capacitance.
     - clkbuf_8's first nfet is held at 1.1 in its sweep (benches/clkbuf_8_sizing.sp) and only the output nfet is swept. buf_4 keeps the least stage. Its FO4 energy is 1.31 and its FO4 EDP 1.12 to 1.18 times the kit's, the one cell above the kit's EDP. A first stage of one finger would need a drain at a diffusion's end, which the template does not allow.
     - The sweeps and the extracted balance runs of doc/library.rst, section Cells, the spec row clkbuf_8_balance (7.03 % at tt and 7.12 % at ss in the ``make test`` run of the change that added buf_4, buf_16 and clkbuf_8), and doc/kit_comparison.rst of the same change.
   * - T9
     - medium
     - inv_32's input reaches the gates of one half only through its eight poly columns (0.15 wide, about 6.1 um from one gate strip to the other), because every column of the p bands carries source or drain li1 and the VPWR rail crosses the middle on met1. On the extracted cell at tt, at the fourth slew and the fifth load of its table (433 fF), the fall and rise delays are 119.7 and 168.1 ps, against 106.7 and 154.0 ps with the resistors of the A net shorted, and 108.4 and 154.9 ps for inv_16 at half that load. inv_32's FO4 delay is 112 ps at tt, where inv_16's is 97.1 ps.
     - None yet. The cell keeps the plan's nine sites and its join by poly, and its FO4 delay is still 0.94 (tt) and 0.85 (ss) times that of two kit inv_16. A join on li1 would need a column of its own, a tenth site and 11 % more area, and has not been drawn.
     - The shorted-net runs were a scratch ngspice deck on the extraction of this change (build/extracted/ixtrak_15t__inv_32.spice with the models of the characteriser), not kept. The tables of inv_32 in lib/ and doc/kit_comparison.rst of the change that added inv_32 carry the delay as it is.
   * - T10
     - low
     - The characteriser took the area of every cell of the library table as its width times one row, so the first Liberty files with inv_32 gave it 23.976 um2 instead of 47.952.
     - The area is the width times the rows that the cell spans, which the generator gives with the drawing.
     - char test Config.TableCellsTakeTheAreaOfEveryRow, which reads the library table and requires 47.952 um2 for inv_32 and 23.976 for inv_16.
   * - T11
     - high
     - clkinv_8's tables at tt ended at 1.126 pF under a max_capacitance of 1.783 pF, where a timer's extrapolated delay erred 7.7 %.
     - Each index takes a load past max_capacitance.
     - spec rows CELL_max_load, char tests CoveringLoad.*
   * - X2
     - high
     - inv_4 with hvt pull-ups (the project's extraction with the pfets renamed) on 9 slews by 9 loads fails three table centres at tt, up to -9.1 % (-3.76 ps) at 1.244 ns and 10.8 fF, so a characteriser that stops on a failing centre would stop on the next release's twins, and CI would fail on every landing. 10 slews by 9 loads and 9 by 12 still fail, and 10 by 12 passes all 99 centres.
     - Each cell gets its own index at each corner. The characteriser simulates the centre of every cell of each table and, where one fails, the middles of that cell's four edges, adds the middle of its slew or load interval in the direction whose single-direction reading errs more, and checks again, up to 12 slews and 12 loads. The starting nine slews and seven loads stay in every index. A cell that would need a thirteenth stops the characteriser, unless signoff/pending lists it as interpolation:CELL with the point.
     - char tests Refinement.* and Listing.*, tests/test_interpolation_report.py and reports/interpolation.txt. In the run of this change on inv_4 with pfet_01v8_hvt pull-ups (a scratch copy) the characteriser ended without a stop on 10 slews by 11 loads at tt and 9 by 9 at ss, every centre within the tolerance (worst 0.974 of it), and an ngspice probe of 378 points drawn off the grid found none of the library's refined tables past both 5 % and 2 ps (doc/library.rst, section Table centres).
   * - X3
     - medium
     - decap_8 with W across the whole bands leaves 0.39 between the two gate polys (the nfet's endcap to 2.25, the pfet's from 2.64), where a contact tab of 0.27 leaves 0.12 against poly.2 (0.21), and poly.11 forbids a notched gate. Two tabs offset in x need a band of 0.795, as in the kit's decap_8 (0.83).
     - nfet W 1.74 and pfet W 2.545, a middle band from y = 1.975 to 2.77, tabs at x = 1.20 and 2.64, and L 3.04 between end columns moved 0.02 inward (the plan's 3.08 put them on the tracks, 0.23 of diffusion apart across an abutment against difftap.3). The drawn psdm would have lain 0.055 from the pfet tab's contact, so the implants of this cell meet at y = 2.645 (licon.9, as S1). The plan estimated 102 fF at tt and 100 fF at ss before extraction, and the extracted cell gives 104.6 and 102.9 fF.
     - signoff drc, abutment and lvs of decap_8, cellgen tests Decap.NfetJustPastItsBandIsRefused and Decap.PfetJustPastItsBandIsRefused (0.005 more of either W breaks poly.2) and the implant check on every cell, the spec row decap_8_cap at both corners, and tests/test_decap_bench.py, which works 107.2 fF by hand from the drawn gates and the kit's toxe, 2.4 % above the bench at tt, in the run of the change that added decap_8.
   * - X4
     - medium
     - decap_8 and fill_8 are both eight sites wide, and ``filler_placement`` places only whichever is listed first (104 and 0 either way on a test block), so the routed check fails for the other.
     - decap_8 is instantiated in the block's netlist beside the root driver of each tree (clk_decap0 and data_decap0), and the fillers stay fill_8, fill_4, fill_2 and fill_1. Its LEF class is CORE, as the kit's OpenROAD platform gives its decap cells, because with CORE SPACER the detailed placer took the two instances for fillers (DPL-0037) and the flow left them out of the utilisation.
     - tests/test_block.py test_routed_block_holds_every_cell_of_the_table, which failed naming decap_8 on the block routed before this change, with its cases of a cell missing at the start, middle and end of the table, and signoff routed with decap_8 in the block in the run of the change that added decap_8.
   * - X5
     - medium
     - The plan's characterisation budget (0.07 s per point, doubled) predicted 3.3 minutes for six cells against 8.0 measured. With the kit's whole model library and a step ceiling of a 400th of the window, a point cost about 0.021 s of one core per device of the cell, so the next release (296 devices, about 160 points per arc, 2 corners, and the reference cells) would take about 17.5 minutes on 2 cores, and CI would pass its plan of 45 minutes.
     - Each corner's model file holds only the kit's devices that the netlists use (build/char/models/), and the step is set by ngspice's tolerances (trapezoidal rule, reltol 1e-5, trtol 0.3, the KLU solver) under a ceiling of a 20th of the half period. The plan's first setting (reltol 1e-4, trtol 1) missed the convergence bounds by up to 0.5 ps in delay and 20 ps in transition and was not taken. A point now costs 0.0052 to 0.0065 s per device, and the next release comes to about 6.7 minutes of characterisation on 2 cores (doc/library.rst, section Budget).
     - char tests ModelFileRuns.Inv4WaveformsEqualTheKitsSection and ConvergenceRuns.Inv4AndClkbuf16AgreeWithTenTimesTighterSteps, and the characterisation step of .ci/run on 2 cores, 169 s in the clean-clone run of the change that wrote the model files against 663 s in the run of the change before on the same day, both over 2412 points.

# Ixtrak

Ixtrak is a standard-cell library for high drive on the SkyWater SKY130 process (sky130A, 1.8 V devices). Its rows are 15 met1 tracks tall (5.55 um on a 0.48 um site named ixtrak_15t), twice the height of the kit's sky130_fd_sc_hd rows. A strong driver therefore needs fewer, wider fingers, its internal wiring fits on li1, and met1 over a cell carries only the two rails. The strongest inverter spans two rows on a second site (ixtrak_15t_double, 0.48 by 11.1 um). Every signal pin is a set of li1 rectangles centred on crossings of the vertical and horizontal routing tracks, so the router reaches it from more than one met1 track.

Each cell starts as a CDL schematic in cells/cdl/, written directly and never derived from the layout. The cell generator (cellgen/) reads the schematic and the library table (cells/ixtrak_15t.toml), folds the transistors on the template and writes GDS, a Magic layout (.mag) and LEF. It draws through the project's own C++17 geometry core (geom/). The core holds rectangles and Manhattan polygons on the kit's named layers with Boolean operations from Boost.Polygon, draws every transistor with one folded MOSFET primitive, reads its layer map from the kit's KLayout layer properties and every design rule by name from the kit's Magic technology file and KLayout DRC decks, and writes its own GDSII stream with fixed timestamps, so two builds give equal bytes. The characteriser (char/, also C++17) runs ngspice on the netlists that `signoff extract` writes, with wiring resistance, and writes one Liberty file per corner (tt_025C_1v80 and ss_100C_1v60; each holds at its own corner only, as doc/library.rst, section Characterisation, says) and a Verilog model of each cell whose specify block takes its delays from the typical corner. The LEF, Liberty and Verilog views in lef/, lib/ and verilog/, the reports in reports/ and the datasheets in doc/datasheets/ are generated files, committed and compared with each rebuild.

| cell | function | size (um) | area (um2) |
|---|---|---|---|
| ixtrak_15t__inv_4 | Y = !A, nfet 2.6 and pfet 4.0 in two fingers | 1.44 by 5.55 | 7.992 |
| ixtrak_15t__inv_8 | Y = !A, nfet 5.2 and pfet 8.0 in four fingers | 2.40 by 5.55 | 13.32 |
| ixtrak_15t__inv_16 | Y = !A, nfet 10.4 and pfet 16.0 in eight fingers | 4.32 by 5.55 | 23.976 |
| ixtrak_15t__inv_32 | Y = !A over two rows on the site ixtrak_15t_double (VGND on both outer rails, VPWR in the middle), nfet 20.8 and pfet 32.0 in sixteen fingers | 4.32 by 11.1 | 47.952 |
| ixtrak_15t__clkinv_8 | Y = !A with balanced edges, nfet 4.29 and pfet 12.0 in six fingers | 3.36 by 5.55 | 18.648 |
| ixtrak_15t__buf_4 | X = A, two stages, output nfet 2.6 and pfet 4.0 in two fingers | 2.88 by 5.55 | 15.984 |
| ixtrak_15t__buf_8 | X = A, two stages, output nfet 5.2 and pfet 8.0 in four fingers | 3.36 by 5.55 | 18.648 |
| ixtrak_15t__buf_16 | X = A, two stages, output nfet 10.4 and pfet 16.0 in eight fingers | 5.28 by 5.55 | 29.304 |
| ixtrak_15t__clkbuf_8 | X = A with balanced edges, output nfet 2.96 and pfet 8.0 in four fingers | 3.36 by 5.55 | 18.648 |
| ixtrak_15t__clkbuf_16 | X = A with balanced edges, output nfet 5.76 and pfet 16.0 in eight fingers | 5.28 by 5.55 | 29.304 |
| ixtrak_15t__tie_1 | HI = 1 and LO = 0, no gate tied to a rail | 1.44 by 5.55 | 7.992 |
| ixtrak_15t__decap_8 | decoupling between VPWR and VGND, two long-channel devices of L 3.04 | 3.84 by 5.55 | 21.312 |
| ixtrak_15t__tap_1 | substrate and nwell ties to VGND and VPWR | 0.48 by 5.55 | 2.664 |
| ixtrak_15t__fill_1 | filler | 0.48 by 5.55 | 2.664 |
| ixtrak_15t__fill_2 | filler | 0.96 by 5.55 | 5.328 |
| ixtrak_15t__fill_4 | filler | 1.92 by 5.55 | 10.656 |
| ixtrak_15t__fill_8 | filler | 3.84 by 5.55 | 21.312 |

The areas are the figures of `signoff run signoff/ixtrak_15t.toml` on the committed sources. The kit's sky130_fd_sc_hd__inv_4, inv_8, inv_16, clkinv_8, buf_4, buf_8, buf_16, clkbuf_8 and clkbuf_16 take 6.26, 11.26, 20.02, 16.27, 7.51, 15.01, 27.53, 13.76 and 25.02 um2, so the tall cells are 6 to 35 % larger at equal pull-up width, and buf_4, whose two stages of two fingers cannot share a column, is 2.13 times the kit's. inv_32 takes 1.20 times the area of two kit inv_16. The template, the pins and the abutment rules are described in doc/library.rst, and the findings of the design review in doc/design_review.rst.

## Building and testing

On a fresh machine, from the repository root:

    make
    make test

`make` installs the Debian packages below that are missing (with apt-get when run as root, otherwise it stops and prints the one command to run), builds the C++ tools, writes every cell's views into build/, extracts the cells with `signoff extract`, runs the decap bench, characterises them at both corners into build/lib/ and build/verilog/, builds and routes the proof block, and writes the comparison with the kit and the datasheets. `make test` installs the Python packages into a virtual environment under build/, runs the unit tests (ctest and pytest), then `signoff run signoff/ixtrak_15t.toml` and `signoff run signoff/hd_reference.toml`, and prints signoff/pending, the list of every figure, cell, view and fault that is not met or not built yet, each with its reason.

The characteriser writes a model file per corner with only the kit's devices that the netlists use (build/char/models/), runs as many ngspice processes at once as there are cores (JOBS=N sets another number), also simulates each arc at the centre of every cell of its tables, adds the middle of a slew or load interval wherever a centre interpolates past the Liberty tolerance (5 % and 2 ps), adds a load a tenth past max_capacitance wherever the slower transition at the fastest slew would reach 1.5 ns only past the last load, so that every allowed load lies inside the tables, up to 12 slews and 12 loads, stops if a centre still misses then and signoff/pending does not list it as interpolation:CELL, and writes each cell's index and the worst centre per cell, corner and table into build/reports/interpolation.txt. It also characterises the kit's sky130_fd_sc_hd__inv_4, inv_8, inv_16, clkinv_8, buf_4, buf_8, buf_16, clkbuf_8 and clkbuf_16 into build/reference/lib/, which only the reference check reads. For the proof block (`make block`), block/tree128/generate.py writes a clock tree and a data tree of every logic cell fanning out to 128 leaves, OpenROAD-flow-scripts places and routes it on the library's own platform (platform/ixtrak_15t/) under build/block/, and scripts/pin_access.py counts the router's access points on every pin into reports/pin_access.txt, beside the same count for a tree of the kit's cells (reports/pin_access_hd.txt). doc/library.rst, section Proof block, gives the flow and its figures. `make kit-comparison` writes build/doc/kit_comparison.rst and `make datasheets` build/doc/datasheets/. The unit tests include the comparison of the kit's layers and rules with Lecture 03: Layout, whose findings they print, and Magic's reading of every .mag.

The step times of .ci/run on a clean clone of cf7ba39 (the change that adds inv_32, before its last edits of tests and documents) with an empty HOME, on 2 cores (`taskset -c 0,1`), follow. The characterisation simulates 3913 points: 2779 table points, centres and edge middles of the library's ten logic cells over both corners, and 1134 table points of the nine reference cells. inv_32 adds 279 points, and its extracted netlist has 32 transistors. The change before, which added decap_8, took 307 s for the characterisation and 1414 s in all in its own clean-clone run. Times of different runs on this machine compare only loosely.

| step | s |
|---|---|
| packages | 5 |
| Python packages | 16 |
| tools and views | 148 |
| extraction | 28 |
| characterisation | 410 |
| block | 215 |
| kit comparison, with the decap bench | 38 |
| datasheets | 41 |
| make | 44 |
| make test (unit tests, both `signoff run`, faults included) | 843 |
| total | 1788 |

benches/ holds the ngspice testbenches. decap_8's bench (benches/decap_8.sp) measures the capacitance between VPWR and VGND at 10 MHz and 1 GHz and the current drawn from VPWR on the extracted cell, and the kit's decap_8 goes through the same lines (benches/decap_8_kit.sp). `make` runs both through `signoff sim` at both corners with scripts/decap_bench.py and writes build/reports/decap_bench.txt (committed as reports/decap_bench.txt), which the datasheet and the kit comparison read. Each logic cell has one (benches/CELL.sp), written apart from the characteriser, which `signoff run` simulates on the extracted cell at both corners. It measures the input capacitance, both delays and transitions at one table point and, for clkbuf_8, clkbuf_16 and clkinv_8, the balance of the output edges (into 100 fF, 100 fF and 1.126 pF), and benches/liberty_difference.py prints each figure's difference from the Liberty table for the spec rows of signoff/ixtrak_15t.toml. benches/max_load.py, also run by `signoff run` for each logic cell at both corners, simulates both delays and transitions at the cell's max_capacitance at the fastest and the slowest slew and compares them with the tables as a timer reads them. `sh benches/sizing.sh clkbuf_16 tt` (or `ss`) repeats the schematic sweep of benches/clkbuf_16_sizing.sp that chose clkbuf_16's nfet widths in about 30 s, `sh benches/sizing.sh clkinv_8 tt` the one for clkinv_8 in about 40 s, and `sh benches/sizing.sh clkbuf_8 tt` the one for clkbuf_8 in about 25 s.

doc/datasheets/ holds a one-page datasheet of each cell (CELL.rst, with the picture of its layout in CELL.svg). char/datasheet.py writes the pages from the Liberty files, the LEF, the schematic, the block's pin-access report and, for decap_8, the decap bench's report, and the generator draws the pictures with the colours and stipples of the kit's KLayout layer properties. Both are committed and compared with each rebuild.

doc/kit_comparison.rst sets every logic cell beside its counterpart in the kit at both corners (area, capacitance, delays, transitions, energy, leakage, FO4 delay and energy-delay product, and pin-access tracks), and decap_8 beside the kit's decap_8 (capacitance at 10 MHz and 1 GHz, capacitance per um2, area and current). The counterpart is the kit's cell of the same name, or two sky130_fd_sc_hd__inv_16 in parallel for inv_32, which the kit lacks. `make kit-comparison`, part of `make`, writes it with study/kit_comparison.py from both characterised Liberty files, the pin-access reports and the decap bench's report, and doc/library.rst, section Comparison with the kit, gives the main differences.

The project needs the `signoff` command, the project's sign-off tool, which is installed on the machine and configured by signoff/ixtrak_15t.toml for the library and signoff/hd_reference.toml for the check of the characteriser against the kit's own tables. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

The proof block needs OpenROAD (openroad on the PATH) and OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) with its sky130hd platform, and KLayout, as installed on the machine. The build uses cmake, g++, make, libboost-dev, libtomlplusplus-dev, libgtest-dev, python3-venv, python3-pip and rsync from Debian, the SKY130 kit under $PDK_ROOT (default /opt/pdk), ngspice and Magic with the kit's sky130A set-up as installed on the machine, and pytest, gdstk, klayout and docutils from PyPI, which `make test` installs into a virtual environment under build/. .ci/run installs the Debian packages and runs both commands with the time of each step.

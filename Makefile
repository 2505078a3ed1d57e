PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= /usr/bin/python3
JOBS ?= $(shell nproc)

build := build
# a fault copy configures its own folder here by a relative path, because a copied
# CMakeCache.txt still names the original tree
CMAKE_BUILD ?= $(build)/cmake
cellgen := $(CMAKE_BUILD)/cellgen/ixtrak_cellgen
characteriser := $(CMAKE_BUILD)/char/ixtrak_char
venv := $(build)/venv

debian_packages := cmake g++ make libboost-dev libtomlplusplus-dev libgtest-dev python3-venv python3-pip rsync

.PHONY: all packages configure tools generator views extract decap-bench characterise block pin-access \
	pin-access-count kit-comparison datasheets test

all: tools views decap-bench characterise block kit-comparison datasheets

# installs what is missing when run as root, else names the command to run
packages:
	@missing=$$(for package in $(debian_packages); do \
	    dpkg-query -W -f='$${Status}' $$package 2>/dev/null | grep -q 'install ok installed' || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	    if [ "$$(id -u)" = 0 ]; then \
	        apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; \
	    else \
	        echo "missing Debian packages; run: sudo apt-get install" $$missing; exit 1; \
	    fi; \
	fi

configure: packages
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release

tools: configure
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# the geometry core and the generator alone, without the unit tests
generator: configure
	cmake --build $(CMAKE_BUILD) -j $(JOBS) --target ixtrak_cellgen

# CELLS narrows the views to some cells, as a fault build does
views: generator
	$(cellgen) cells/ixtrak_15t.toml $(build) $(CELLS)

# the netlists that the characteriser and signoff's re-simulation share
extract: views
	signoff extract signoff/ixtrak_15t.toml
	signoff extract signoff/hd_reference.toml

# decap_8 and the kit's decap_8 through their benches at both corners; reports/decap_bench.txt
# is the committed copy
decap-bench: extract
	$(MAKE) --no-print-directory $(build)/reports/decap_bench.txt

decap_sources := scripts/decap_bench.py benches/decap_8.sp benches/decap_8_kit.sp benches/decap_measure.sp \
	signoff/ixtrak_15t.toml signoff/hd_reference.toml $(build)/lef/ixtrak_15t__decap_8.lef \
	$(build)/extracted/ixtrak_15t__decap_8.spice $(build)/extracted/sky130_fd_sc_hd__decap_8.spice

$(build)/reports/decap_bench.txt: $(decap_sources)
	$(PYTHON) scripts/decap_bench.py --out $@

# runs again only when a source of the netlists or of the characteriser has changed;
# remove build/lib to force it
characterise: tools extract
	$(MAKE) --no-print-directory $(build)/lib/characterised

char_sources := $(characteriser) $(cellgen) $(wildcard char/*.toml) cells/ixtrak_15t.toml \
	$(wildcard cells/cdl/*.cdl) signoff/ixtrak_15t.toml signoff/hd_reference.toml signoff/pending

$(build)/lib/characterised: $(char_sources)
	$(characteriser) char/ixtrak_15t.toml $(build) --jobs $(JOBS)
	$(characteriser) char/hd_reference.toml $(build)/reference --jobs $(JOBS)
	touch $@

# proof block: the tree of every logic cell placed and routed by OpenROAD-flow-scripts on
# platform/ixtrak_15t, and the same tree of the kit's cells placed on sky130hd
FLOW_HOME ?= /opt/orfs/flow
block_build := $(build)/block
kit_build := $(build)/block_hd
results := $(block_build)/results/ixtrak_15t/tree128/base
kit_results := $(kit_build)/results/sky130hd/tree128/base
kit_tech_lef := $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
kit_cell_lef := $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
kit_liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# one thread, so that the placement and the reports are the same on any machine
orfs = $(MAKE) --no-print-directory -C $(FLOW_HOME) IXTRAK_ROOT=$(CURDIR) IXTRAK_BUILD=$(CURDIR)/$(build) NUM_CORES=1
openroad_python = openroad -python -exit -no_init

make_lefs = $(PYTHON) platform/ixtrak_15t/make_lefs.py \
	--kit-lef $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
	--site-lef $(build)/lef/ixtrak_15t.site.lef --tech-out $(block_build)/platform/ixtrak_15t.tlef \
	--cells-out $(block_build)/platform/ixtrak_15t_merged.lef $(filter-out %.site.lef,$(wildcard $(build)/lef/*.lef))
write_placed = openroad -exit -no_init -threads 1 block/tree128/write_placed.tcl

# runs again only when a source of the block or of the views has changed; remove
# build/block to force it
block: characterise
	$(MAKE) --no-print-directory $(block_build)/routed

block_sources := $(build)/lib/characterised $(wildcard block/tree128/*) $(wildcard platform/ixtrak_15t/*) \
	scripts/pin_access.py scripts/antennas.py scripts/liberty.py

$(block_build)/routed: $(block_sources)
	rm -rf $(block_build) $(kit_build)
	$(PYTHON) block/tree128/generate.py cells/ixtrak_15t.toml $(build)/lib/ixtrak_15t__tt_025C_1v80.lib \
	    $(block_build)/tree128
	$(PYTHON) block/tree128/generate.py cells/ixtrak_15t.toml $(build)/lib/ixtrak_15t__tt_025C_1v80.lib \
	    $(kit_build)/tree128 --kit-liberty $(kit_liberty)
	$(make_lefs)
	$(orfs) DESIGN_CONFIG=$(CURDIR)/block/tree128/config.mk WORK_HOME=$(CURDIR)/$(block_build) finish
	$(openroad_python) scripts/antennas.py $(results)/6_final.odb --pending signoff/pending \
	    --report $(block_build)/antennas.rpt
	$(orfs) DESIGN_CONFIG=$(CURDIR)/block/tree128/config_hd.mk WORK_HOME=$(CURDIR)/$(kit_build) place
	PLACED_ODB=$(results)/3_place.odb PLACED_DEF=$(block_build)/placed.def $(write_placed)
	PLACED_ODB=$(kit_results)/3_place.odb PLACED_DEF=$(kit_build)/placed.def $(write_placed)
	$(openroad_python) scripts/pin_access.py databases --tech $(kit_tech_lef) --lef $(kit_cell_lef) \
	    --placed $(kit_build)/placed.def --out $(kit_build)
	$(openroad_python) scripts/pin_access.py count --compare-only --title "pin access of the tree of the kit's cells" \
	    --report $(build)/reports/pin_access_hd.txt $(kit_build)/pin_access_*.odb
	$(MAKE) --no-print-directory pin-access pin-access-count
	touch $@

# the count always reads these databases; the pin_off_track fault rebuilds them from the
# placed block with the LEF of its own build
pin-access:
	$(make_lefs)
	$(openroad_python) scripts/pin_access.py databases --tech $(block_build)/platform/ixtrak_15t.tlef \
	    --lef $(block_build)/platform/ixtrak_15t_merged.lef --placed $(block_build)/placed.def --out $(block_build)

pin-access-count:
	$(openroad_python) scripts/pin_access.py count --pending signoff/pending \
	    --report $(build)/reports/pin_access.txt $(block_build)/pin_access_*.odb

# the logic cells beside the kit's, both from the characteriser on extracted netlists;
# doc/kit_comparison.rst is the committed copy
comparison_cells := inv_4 inv_8 inv_16 inv_32 clkinv_8 buf_4 buf_8 buf_16 clkbuf_8 clkbuf_16
comparison_corners := tt_025C_1v80 ss_100C_1v60

kit-comparison: block
	$(MAKE) --no-print-directory $(build)/doc/kit_comparison.rst

$(build)/doc/kit_comparison.rst: $(build)/lib/characterised $(build)/block/routed study/kit_comparison.py scripts/liberty.py \
		scripts/access_report.py scripts/start_index.py scripts/counterparts.py char/ixtrak_15t.toml \
		cells/ixtrak_15t.toml scripts/decap_bench.py $(build)/reports/decap_bench.txt
	$(PYTHON) study/kit_comparison.py --cells $(comparison_cells) --corners $(comparison_corners) \
	    --char char/ixtrak_15t.toml \
	    --ours '$(build)/lib/ixtrak_15t__{corner}.lib' --kit '$(build)/reference/lib/hd_reference__{corner}.lib' \
	    --access $(build)/reports/pin_access.txt --kit-access $(build)/reports/pin_access_hd.txt \
	    --decap-bench $(build)/reports/decap_bench.txt --out $@

# one page per cell from the Liberty files, the LEF, the schematic and the block's access report;
# the generator writes the pictures beside them, and doc/datasheets/ holds the committed copies
library_cells := $(shell sed -n 's/^name = "\(ixtrak_15t__[a-z0-9_]*\)"$$/\1/p' cells/ixtrak_15t.toml)
datasheets := $(build)/doc/datasheets

datasheets: block
	$(MAKE) --no-print-directory $(datasheets)/written

$(datasheets)/written: $(build)/lib/characterised $(build)/block/routed char/datasheet.py scripts/liberty.py \
		scripts/access_report.py scripts/start_index.py scripts/counterparts.py cells/ixtrak_15t.toml \
		char/ixtrak_15t.toml $(wildcard cells/cdl/*.cdl) scripts/decap_bench.py $(build)/reports/decap_bench.txt
	for cell in $(library_cells); do \
	    $(PYTHON) char/datasheet.py --cell $$cell --table cells/ixtrak_15t.toml --char char/ixtrak_15t.toml \
	        --liberty $(foreach corner,$(comparison_corners),$(build)/lib/ixtrak_15t__$(corner).lib) \
	        --lef $(build)/lef/$$cell.lef --schematic cells/cdl/$$cell.cdl --access $(build)/reports/pin_access.txt \
	        --decap-bench $(build)/reports/decap_bench.txt --out $(datasheets)/$$cell.rst || exit 1; \
	done
	touch $@

$(venv)/installed: requirements.txt
	$(PYTHON) -m venv $(venv)
	$(venv)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# signoff/pending is printed whatever the verdict
test: all $(venv)/installed
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure
	$(venv)/bin/pytest -q tests
	status=0; signoff run signoff/ixtrak_15t.toml || status=$$?; \
	signoff run signoff/hd_reference.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

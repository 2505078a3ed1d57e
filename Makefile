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

.PHONY: all packages configure tools generator views extract characterise test

all: tools views characterise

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

# runs again only when a source of the netlists or of the characteriser has changed;
# remove build/lib to force it
characterise: tools extract
	$(MAKE) --no-print-directory $(build)/lib/characterised

char_sources := $(characteriser) $(cellgen) $(wildcard char/*.toml) cells/ixtrak_15t.toml \
	$(wildcard cells/cdl/*.cdl) signoff/ixtrak_15t.toml signoff/hd_reference.toml

$(build)/lib/characterised: $(char_sources)
	$(characteriser) char/ixtrak_15t.toml $(build) --jobs $(JOBS)
	$(characteriser) char/hd_reference.toml $(build)/reference --jobs $(JOBS)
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

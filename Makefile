PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= /usr/bin/python3
JOBS ?= $(shell nproc)

build := build
# a fault copy configures its own folder here by a relative path, because a copied
# CMakeCache.txt still names the original tree
CMAKE_BUILD ?= $(build)/cmake
cellgen := $(CMAKE_BUILD)/cellgen/ixtrak_cellgen
venv := $(build)/venv

.PHONY: all configure tools generator views test

all: tools views

configure:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release

tools: configure
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# the geometry core and the generator alone, without the unit tests
generator: configure
	cmake --build $(CMAKE_BUILD) -j $(JOBS) --target ixtrak_cellgen

# CELLS narrows the views to some cells, as a fault build does
views: generator
	$(cellgen) cells/ixtrak_15t.toml $(build) $(CELLS)

$(venv)/installed: requirements.txt
	$(PYTHON) -m venv $(venv)
	$(venv)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# signoff/pending is printed whatever the verdict
test: all $(venv)/installed
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure
	$(venv)/bin/pytest -q tests
	status=0; signoff run signoff/ixtrak_15t.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= /usr/bin/python3
JOBS ?= $(shell nproc)

build := build
cmake_build := $(build)/cmake
cellgen := $(cmake_build)/cellgen/ixtrak_cellgen
venv := $(build)/venv

.PHONY: all tools views test

all: views

tools:
	cmake -S . -B $(cmake_build) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(cmake_build) -j $(JOBS)

views: tools
	$(cellgen) cells/ixtrak_15t.toml $(build)

$(venv)/installed: requirements.txt
	$(PYTHON) -m venv $(venv)
	$(venv)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# signoff/pending is printed whatever the verdict
test: views $(venv)/installed
	ctest --test-dir $(cmake_build) --output-on-failure
	$(venv)/bin/pytest -q tests
	status=0; signoff run signoff/ixtrak_15t.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

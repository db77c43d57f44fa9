# Grismo build

PYTHON ?= python3
SIGNOFF ?= signoff
STAMP = build/.setup
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all setup views netlists check-geometry check-rules tables sizing sizing-search test signoff summary crossings clean

all: views check-geometry check-rules sizing summary

# Install the Python packages and look for the ones that come with the machine
setup: $(STAMP)

$(STAMP): pyproject.toml
	@echo "setup: installing gdstk, scipy and pytest"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore gdstk scipy pytest
	@$(PYTHON) -c "import numpy" || { echo "setup: numpy is missing from $(PYTHON)"; exit 1; }
	@$(PYTHON) -c "import klayout.db" || { echo "setup: the klayout module is missing from $(PYTHON)"; exit 1; }
	@command -v klayout >/dev/null || { echo "setup: the klayout program is not on PATH"; exit 1; }
	@mkdir -p build && touch $(STAMP)

# Every GDS, SPICE schematic and LEF under build/
views: setup
	$(PYTHON) -m grismo.build

# The committed schematics and LEF views, after a generator change
netlists: setup
	$(PYTHON) -m grismo.build --commit

# Centroids, dummies and guard rings of every built cell
check-geometry: views
	$(PYTHON) -m grismo.check.geometry

# The project's own LU.b and wide-metal spacing measurement of every built cell
check-rules: views
	$(PYTHON) -m grismo.check.rules

# Device tables and mismatch constants for the sizing, from ngspice runs
tables: setup
	$(PYTHON) -m grismo.sizing.tables
	$(PYTHON) -m grismo.sizing.mismatch

# gm/ID sizing of the FCS cell and the common-mode loop, from the committed tables
sizing: setup
	$(PYTHON) -m grismo.sizing.report

# Grid of mirror units and sense amplifiers that the sizes in the code were picked from
sizing-search: setup
	$(PYTHON) -m grismo.sizing.search

test: setup
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run signoff/primitives.toml

# Typical-corner benches of the specification on the schematics
summary: views
	@for bench in pair mirror array cap; do \
		echo "summary: $$bench bench at tt on the schematics"; \
		$(SIGNOFF) sim signoff/primitives.toml $$bench --corner tt --schematic | grep -E "^row [a-z_]+,|rror" || exit 1; \
	done

# Benches of the locked rows once at each crossing, on the extracted netlists, outside CI
crossings: views
	$(PYTHON) -m grismo.crossings --signoff $(SIGNOFF)

clean:
	rm -rf build

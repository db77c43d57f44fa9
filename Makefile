# Grismo build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# Base Python of the environment, picked by scripts/setup-environment when empty
PYTHON ?=
VENV ?= .venv
ENV_PYTHON = $(VENV)/bin/python
STAMP = $(VENV)/grismo-setup
SIGNOFF ?= signoff

# Cores of each signoff call, half the machine's by default
JOBS ?= $(shell cores=$$(nproc 2>/dev/null || echo 2); echo $$(( cores > 1 ? cores / 2 : 1 )))

# Form of a value: "1 word, digits only, not zero" for a positive whole number
WHOLE_OTHER = $(subst 9,,$(subst 8,,$(subst 7,,$(subst 6,,$(subst 5,,$(subst 4,,$(subst 3,,$(subst 2,,$(subst 1,,$(subst 0,,$(1)))))))))))
WHOLE_FORM = $(words $(1)) word, $(if $(call WHOLE_OTHER,$(1)),other characters,digits only), $(if $(subst 0,,$(1)),not zero,zero)

# Refuse a JOBS other than a positive whole number before any target runs, for every target.
# A summary run that passed -j 0 to signoff had not ended after 10 minutes.
ifneq ($(call WHOLE_FORM,$(JOBS)),1 word, digits only, not zero)
$(error JOBS=$(JOBS) is not a positive whole number of cores, such as JOBS=2)
endif

# Refuse a SAMPLES or SEED other than a positive whole number in the same way, where one is given
ifneq ($(origin SAMPLES),undefined)
ifneq ($(call WHOLE_FORM,$(SAMPLES)),1 word, digits only, not zero)
$(error SAMPLES=$(SAMPLES) is not a positive whole number of samples, such as SAMPLES=500)
endif
endif
ifneq ($(origin SEED),undefined)
ifneq ($(call WHOLE_FORM,$(SEED)),1 word, digits only, not zero)
$(error SEED=$(SEED) is not a positive whole number, such as SEED=1)
endif
endif

# Sample count and seed of the mismatch runs, where given
MC_OPTIONS = $(if $(SAMPLES),--samples $(SAMPLES)) $(if $(SEED),--seed $(SEED))

.PHONY: all setup views netlists fingers signoff-fingers check-geometry check-rules tables sizing sizing-search operating-point test signoff summary crossings mc-corners mc500 mc-split clean FORCE

all: views check-geometry check-rules sizing operating-point summary

# Make the environment and install the packages and the project into it
setup: $(STAMP)

# A base named with PYTHON is judged on every run, so that it replaces an environment made on another.
$(STAMP): pyproject.toml scripts/setup-environment $(if $(PYTHON),FORCE)
	@scripts/setup-environment $(VENV) "$(PYTHON)"
	@touch $(STAMP)

FORCE:

# Every GDS, SPICE schematic and LEF under build/, the DDGA netlists among them
views: setup
	$(ENV_PYTHON) -m grismo.build
	$(ENV_PYTHON) -m grismo.ddga.netlist --folder build/cells

# The committed schematics and LEF views, and the DDGA netlists from the sizing, after a generator or sizing change
netlists: setup
	$(ENV_PYTHON) -m grismo.build --commit
	$(ENV_PYTHON) -m grismo.ddga.netlist

# Flat copy of the DDGA and of cell A with one device a finger, as an extraction of the layout will hold them
fingers: setup
	$(ENV_PYTHON) -m grismo.ddga.fingers --folder build/fingers

# Centroids, dummies and guard rings of every built cell
check-geometry: views
	$(ENV_PYTHON) -m grismo.check.geometry

# The project's own LU.b and wide-metal spacing measurement of every built cell
check-rules: views
	$(ENV_PYTHON) -m grismo.check.rules

# Device tables and mismatch constants for the sizing, from ngspice runs
tables: setup
	$(ENV_PYTHON) -m grismo.sizing.tables -j $(JOBS)
	$(ENV_PYTHON) -m grismo.sizing.mismatch

# gm/ID sizing of the FCS cell and the common-mode loop, from the committed tables
sizing: setup
	$(ENV_PYTHON) -m grismo.sizing.report

# Grid of mirror units and sense amplifiers that the sizes in the code were picked from
sizing-search: setup
	$(ENV_PYTHON) -m grismo.sizing.search -j $(JOBS)

# Operating point of the DDGA at tt from its committed schematic, every IB at 20 uA
operating-point: setup
	$(ENV_PYTHON) -m grismo.ddga.operating

test: setup
	$(ENV_PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run -j $(JOBS) signoff/primitives.toml
	$(SIGNOFF) run -j $(JOBS) signoff/ddga.toml

# Typical-corner benches of the specification on the schematics
# Keep each bench's output in build/ and print its rows alone, or all of it when the bench fails
summary: views
	@for bench in pair mirror array cap; do \
		echo "summary: $$bench bench at tt on the schematics, $(JOBS) cores"; \
		$(SIGNOFF) sim -j $(JOBS) signoff/primitives.toml $$bench --corner tt --schematic > build/summary_$$bench.txt 2>&1 \
			|| { cat build/summary_$$bench.txt; exit 1; }; \
		grep -E "^row [a-z_]+," build/summary_$$bench.txt || { cat build/summary_$$bench.txt; exit 1; }; \
	done

# DDGA sign-off on the schematic and on the finger copy, with each bench's run time, outside CI
signoff-fingers: views fingers
	$(ENV_PYTHON) -m grismo.ddga.runtime -j $(JOBS) --signoff $(SIGNOFF)

# Benches of the locked rows once at each crossing, outside CI: the primitives extracted, the DDGA on its schematic
crossings: views
	$(ENV_PYTHON) -m grismo.crossings --signoff $(SIGNOFF) -j $(JOBS)

# Mismatch rows with 40 samples at ss_hot, ff_cold and the cold crossing, on the schematic, outside CI
mc-corners: views
	$(ENV_PYTHON) -m grismo.ddga.montecarlo corners --signoff $(SIGNOFF) -j $(JOBS) $(MC_OPTIONS)

# Mismatch rows with 500 samples at tt and at the worst corner of each from mc-corners, outside CI
mc500: views
	$(ENV_PYTHON) -m grismo.ddga.montecarlo reference --signoff $(SIGNOFF) -j $(JOBS) $(MC_OPTIONS)

# Variance of each mismatch row split by device group, at its worst IB, outside CI
mc-split: setup
	$(ENV_PYTHON) -m grismo.ddga.variance -j $(JOBS) $(MC_OPTIONS)

clean:
	rm -rf build

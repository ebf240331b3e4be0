CONFIG  := signoff/kalreg.toml
LIMITS  := signoff/kalreg.limits.toml
CORNERS := $(shell python3 -c "import tomllib; print(*(c['name'] for c in tomllib.load(open('$(LIMITS)', 'rb'))['corner']))")
BENCHES := dc loop startup step
SIM     := signoff sim $(CONFIG)

# The Python packages live in build/venv, made from requirements.txt the first time a
# target needs them, and every recipe finds them first on its PATH.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv typ corner test check layout rules pex mc crossings crossings-extracted model sweeps datasheet slow-edge edges

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	@# numpy's wheel still carries its deprecated distutils, whose compiler tables name GCC's native-CPU -march flag;
	@# nothing here imports or compiles with it, so it goes, and the venv must hold no such flag
	rm -rf $(VENV)/lib/python*/site-packages/numpy/distutils
	@if grep -rlqs -e '-march=nativ[e]' $(VENV); then echo "make venv: the native-CPU -march flag is in $(VENV)" >&2; exit 1; fi
	touch $@

typ: layout
	@for bench in $(BENCHES); do $(SIM) $$bench --corner typ --samples 0 || exit 1; done

corner:
	@if [ -z "$(C)" ]; then echo "usage: make corner C=NAME, with NAME one of: $(CORNERS)" >&2; exit 2; fi
	@case " $(CORNERS) " in *" $(C) "*) ;; *) echo "unknown corner '$(C)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
	@$(MAKE) -s layout
	@for bench in $(BENCHES); do $(SIM) $$bench --corner $(C) --samples 0 || exit 1; done

test: venv
	python3 -m pytest -q tests

check: venv test layout rules
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

CROSSINGS := ff_low_hot,ss_bcs_low_hot,ff_wcs_high_cold,ss_wcs_high_cold
JOBS      := 8

mc: layout
	python3 -m kalreg.mc --samples 200 --jobs $(JOBS)

CROSS := signoff sim benches/crossings.toml dc loop step step_train startup ramp --corner $(CROSSINGS) --samples 0 -j $(JOBS)

crossings: venv
	$(CROSS) --schematic --out build/crossings

# the same runs with kalreg_core from its extraction
crossings-extracted: layout
	$(CROSS) --out build/crossings_extracted

layout: venv
	@if [ -z "$(PDK_ROOT)" ]; then echo "make layout: PDK_ROOT is not set" >&2; exit 2; fi
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kalreg_core.py

rules: layout
	python3 layout/rules.py build/gds/kalreg_core.gds --cell kalreg_core

pex: layout
	signoff extract signoff/kalreg_core.toml kalreg_core
	signoff sim $(CONFIG) loop step step_train --corner typ -j $(JOBS) --out build/pex

FROM   := 1m
TO     := 20m
EDGE   := 10n
CORNER := typ

MODEL := python3 -m kalreg.model predict --corner $(CORNER) --from $(FROM) --to $(TO) --edge $(EDGE)

model: venv
	@$(MODEL) --check
	@$(MAKE) -s layout
	signoff extract signoff/kalreg_core.toml kalreg_core
	$(MODEL) --jobs 4

sweeps: layout
	signoff extract signoff/kalreg_core.toml kalreg_core
	python3 -m kalreg.model sweep --corner typ --run "make sweeps at typ on commit $$(git rev-parse --short HEAD)" --jobs 4

# the datasheet's tables and curves from a finished signoff run of signoff/kalreg.toml
RUN      := build/signoff/kalreg
RUN_NAME := signoff run on commit $(shell git rev-parse --short HEAD)

datasheet: venv
	python3 -m kalreg.characteristics $(RUN)/spec/values.csv doc/characteristics.rst --run "$(RUN_NAME)"
	python3 -m kalreg.model_table $(RUN)/spec/model $(RUN)/spec/values.csv doc/model_figures.rst --run "$(RUN_NAME)"
	python3 -m kalreg.curves $(RUN) doc --run "$(RUN_NAME)"

slow-edge: layout
	$(SIM) step_slow --corner $(CORNER) --samples 0

# step_edge over edge time and load pair at every corner
edges: layout
	python3 -m kalreg.edges --jobs $(JOBS) --run "make edges on commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"

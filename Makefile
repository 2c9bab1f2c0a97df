# signoff (on PATH) is the project's sign-off; only SIGNOFF PASS is signed off.
CONFIG := signoff/lewskim.toml
SIMDIR := build/signoff/lewskim.sim.inl/spec/inl/tt
VENV := build/venv
# the interpreter that makes the venv, never the venv's own
BASE_PYTHON := $(shell python3 -c 'import sys; print(sys.executable if sys.prefix == sys.base_prefix else sys.base_prefix + "/bin/python3")')

# the venv comes first on PATH, so signoff's post commands (python3) run in it too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PY ?= python3
GMID_JOBS ?= 4

.PHONY: venv sim test tables pytest layout layout-plot signoff crossings clean

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# typical whole-cell transfer of both ranges at tt, and its plot
sim: venv
	signoff sim $(CONFIG) inl --corner tt
	$(PY) tools/plot_transfer.py $(SIMDIR)/transfer.txt doc/transfer_tt.png

# gm/ID tables into build/gmid (not committed), GMID_JOBS ngspice runs at once
tables: venv
	$(PY) tools/gmid.py build --jobs $(GMID_JOBS)

pytest: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

# the drawn skimmer and OTA into build/gds (not committed)
layout: venv
	$(PY) layout/core.py

layout-plot: layout
	$(PY) tools/plot_layout.py doc/layout.png build/gds/skimmer.gds build/gds/ota.gds

# every configuration in signoff/, all of them run even when one fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: venv layout
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

test: tables pytest signoff

clean:
	rm -rf build

# the shortest whole-cell runs at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low ff_hot_low_rchigh ss_cold_rclow ff_hot_rchigh
CROSS_BENCHES := skim dark inl inj loop noise park recovery history switches
crossings: venv
	@for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings.toml $$b --corner $$c --out build/crossings/$$b.$$c | grep -v '^Not a sign-off'; \
	done; done

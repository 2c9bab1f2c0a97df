# Lewskim: background-skimming readout unit cell, SKY130, 1.8 V.
# signoff (on PATH) is the project's sign-off; only SIGNOFF PASS is signed off.
PY ?= python3
CONFIG := signoff/lewskim.toml
SIMDIR := build/signoff/lewskim.sim.inl/spec/inl/tt

.PHONY: sim test tables pytest signoff clean

# Typical whole-cell transfer, both ranges, at tt: the inl bench and a PNG of OUT against signal.
sim:
	signoff sim $(CONFIG) inl --corner tt
	$(PY) tools/plot_transfer.py $(SIMDIR)/transfer.txt doc/transfer_tt.png \
	  --title "Lewskim transfer, schematic, tt (make sim: signoff sim inl --corner tt, $$(date +%F))"

# The gm/ID and delay tables the block sizes come from (build/gmid/, not committed).
tables:
	$(PY) tools/gmid.py build --jobs 4

pytest:
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

test: tables pytest signoff

clean:
	rm -rf build

# HADRIS build, checks and sign-off

PYTHON ?= $(or $(PYTHON_EXE),python3)
export PYTHONPATH := $(CURDIR)/src

CELLS := xo_amp xo_vco xo_bias xo_clk xo_zpd logic_inv logic_nand2 logic_nor2 logic_tinv logic_tgate logic_dffr

.PHONY: setup layout netlist signoff test check-guard demo pytest plain-start detect-corners clean run-pytest run-check-guard run-signoff

# Install the Python packages that the project imports
setup:
	$(PYTHON) -m pip install -q --no-cache-dir numpy klayout pytest

layout:
	$(PYTHON) -m hadris.cells build/gds $(CELLS)

netlist:
	bash scripts/netlist.sh $(CELLS)

check-guard: layout
	$(MAKE) run-check-guard

signoff: layout netlist
	$(MAKE) run-signoff

pytest: setup layout netlist
	$(MAKE) run-pytest

# Run pytest, the guard check and the sign-off side by side on the views that
# the prerequisites built. pytest keeps one core busy, and the sign-off spreads
# its runs over the cores it is given, so together they fill the machine.
test: setup layout netlist
	$(MAKE) -j3 run-pytest run-check-guard run-signoff
	@echo "open rows in signoff/pending:"
	@cat signoff/pending

run-pytest:
	$(PYTHON) -m pytest -v

run-check-guard:
	$(PYTHON) -m hadris.checks guard --table src/hadris/cells/guards.toml --gds build/gds --cells $(CELLS)

run-signoff:
	signoff run signoff/xo.toml

demo: setup layout netlist
	$(PYTHON) -m hadris.bench amp_op tt
	$(PYTHON) -m hadris.bench amp_negres tt
	$(PYTHON) -m hadris.bench amp_swing tt
	$(PYTHON) -m hadris.bench bias_op tt

# Run the full plain start of the extracted amplifier, outside CI
plain-start: setup layout
	signoff extract signoff/xo.toml xo_amp
	$(PYTHON) -m hadris.plain_start build/extracted/xo_amp.spice tt ss_cold ff_hot --regrowth doc/plain_regrowth.csv

# Run the detect deck at the three corners without mismatch, outside CI
detect-corners: setup layout netlist
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/xo.toml detect --corner $$corner --at mismatch_off=0 || exit 1; \
	done

clean:
	rm -rf build

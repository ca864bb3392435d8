# HADRIS build, checks and sign-off

PYTHON ?= $(or $(PYTHON_EXE),python3)
export PYTHONPATH := $(CURDIR)/src

CELLS := xo_amp xo_vco

.PHONY: setup layout netlist signoff test check-guard demo pytest plain-start clean

# Install the Python packages that the project imports
setup:
	$(PYTHON) -m pip install -q --no-cache-dir numpy klayout pytest

layout:
	$(PYTHON) -m hadris.cells build/gds $(CELLS)

netlist:
	bash scripts/netlist.sh $(CELLS)

check-guard: layout
	$(PYTHON) -m hadris.checks guard --table src/hadris/cells/guards.toml --gds build/gds --cells $(CELLS)

signoff: layout netlist
	signoff run signoff/xo.toml

pytest: setup layout netlist
	$(PYTHON) -m pytest -v

test: pytest check-guard
	signoff run signoff/xo.toml
	@echo "open rows in signoff/pending:"
	@cat signoff/pending

demo: setup layout netlist
	$(PYTHON) -m hadris.bench amp_op tt
	$(PYTHON) -m hadris.bench amp_negres tt
	$(PYTHON) -m hadris.bench amp_swing tt

# Run the full plain start of the extracted amplifier, outside CI
plain-start: setup layout
	signoff extract signoff/xo.toml xo_amp
	$(PYTHON) -m hadris.plain_start build/extracted/xo_amp.spice tt ss_cold

clean:
	rm -rf build

# HADRIS build, checks and sign-off

PYTHON ?= $(or $(PYTHON_EXE),python3)
export PYTHONPATH := $(CURDIR)/src

CELLS := xo_amp

.PHONY: setup layout netlist signoff test check-guard demo pytest clean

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

clean:
	rm -rf build

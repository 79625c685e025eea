# delmix build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := gain nf stability startup cancel

.PHONY: all typical benches cells test pytest signoff pending r1 cpu clean

# whole channel at the typical corner
all: typical

typical:
	$(SIGNOFF) sim signoff/delmix.toml cancel --corner tt --samples 0
	$(SIGNOFF) sim signoff/delmix.toml gain --corner tt

# every bench at the typical corner, with its temperatures and samples
benches:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim signoff/delmix.toml $$bench --corner tt || exit 1; \
	done

# cells written by a tool
cells:
	$(PYTHON) tools/vm_cells.py

# rx_path drawn in Magic and extracted for simulation
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout picture
layout:
	$(MAGIC) layout/rx_path.tcl
	$(MAGIC) layout/extract.tcl
	$(PYTHON) layout/simnetlist.py build/layout/rx_path.fingers.spice cells/rx_path.spice \
	  build/layout/rx_path.sim.spice

# picture of the layout for the docs
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/rx_path.gds doc/rx_path.png

# what CI runs
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# R1: chosen code magnitudes at tt and ss 85 C, SI at 0 and 45 degrees
r1:
	@for phase in 0 45; do \
	  DELMIX_SI_PHASE=$$phase $(SIGNOFF) sim signoff/delmix.toml cancel --corner tt --samples 0 || exit 1; \
	  DELMIX_SI_PHASE=$$phase $(SIGNOFF) sim signoff/delmix.toml cancel --corner ss --at temp=85 --samples 0 || exit 1; \
	done

# CPU seconds of every bench run of the last sign-off
cpu:
	$(PYTHON) -m delmix.cpu build/signoff/delmix

clean:
	rm -rf build spec

# delmix build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical cells test pytest signoff pending r8 r9 carriers corners-cancel crossed \
  crossed-cancel s4 datasheet reference cpu clean

# whole channel at the typical corner, every bench, progress as it runs
all: typical

typical: layout
	$(PYTHON) tools/typical.py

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
test: pytest pending layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# R8: four-phase gain against a 16-phase sweep at ss -40 C
r8: layout
	$(PYTHON) tools/r8_sweep.py

# crossed corners, recorded in doc/crossed.rst
crossed: layout
	$(PYTHON) tools/records.py crossed

# the cancel bench at the crossed corners, recorded in doc/crossed_cancel.rst
crossed-cancel: layout
	$(PYTHON) tools/records.py crossed_cancel 4

# S4: the noise equivalent's gain against the transient's, recorded in
# doc/s4_transient.rst
s4: build/layout/rx_path.sim.spice
	$(PYTHON) tools/records.py s4 4

# datasheet runs at tt over carrier and supply, and the noise over corners,
# written to doc/datasheet.rst with its curves
datasheet: build/layout/rx_path.sim.spice
	$(PYTHON) tools/datasheet.py 6

# the extracted I path, drawn once for the cancel records so that a record
# started beside a running one leaves its netlist alone
build/layout/rx_path.sim.spice:
	$(MAKE) layout

# R9: cancellation at eight SI phases at tt, 0.5 GHz
r9: build/layout/rx_path.sim.spice
	$(PYTHON) tools/records.py r9 3

# the canceller at 0.15 and 1 GHz at the diagonal SI phases
carriers: build/layout/rx_path.sim.spice
	$(PYTHON) tools/records.py carriers 3

# the canceller at slow hot and fast cold
corners-cancel: build/layout/rx_path.sim.spice
	$(PYTHON) tools/records.py corners_cancel 3

# this machine's speed, from one fixed transient
reference:
	$(PYTHON) -m delmix.cpu --reference benches/reference.sp build/reference

# ngspice counts and CPU seconds of every bench run of the last sign-off
RUN ?= build/signoff/delmix
cpu:
	$(PYTHON) -m delmix.cpu $(RUN)

clean:
	rm -rf build spec

# R2: replica weights against the half-axis model at 0.15, 0.5 and 1 GHz, doc/r2_weights.rst
.PHONY: r2 r22 nf-codes distortion
r2: layout
	$(PYTHON) tools/vm_records.py r2 3

# R22: replica level against the VM's linearity at ss, doc/r22_levels.rst
r22: layout
	$(PYTHON) tools/vm_records.py r22 3

# the VM's full-level compression once a corner, at the nominal draw
distortion: layout
	$(SIGNOFF) sim benches/records.toml distortion --corner tt,ss,ff --samples 0 -j 3

# NF at canceller codes over corners, doc/nf_codes.rst; the largest codes that the sign-off,
# corners-cancel and carriers runs picked
NF_CODES ?= -10,18 -12,17 -15,17 -19,3 -15,23 4,24 22,16 20,-2 14,-18 -2,-17 -19,-13
nf-codes: layout
	$(PYTHON) tools/vm_records.py nf 3 $(NF_CODES)

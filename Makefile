# moth-inject
PYTHON ?= .venv/bin/python
CORNER ?= tt_25c
N ?= 15
CONFIG = signoff/mdll.toml

.PHONY: all venv test unit signoff pending ring blocks checks block-sweeps ipd selgen refpath divider cp prescale loop loop-full step-check droop startup pump-offset logic logic-sweep flow layout model model-rerun plots lock

all: test

# Set up Python
venv: .venv/bin/python
.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# Run the measurement tests, then the whole sign-off, then the open list
test: venv unit signoff pending

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run one bench at one corner while working
ring: venv
	$(PYTHON) benches/run.py ring $(CORNER)

blocks: venv
	$(PYTHON) benches/run.py blocks $(CORNER)

checks: venv
	$(PYTHON) benches/run.py checks $(CORNER)

# Run the block sweeps that feed no row or model figure, at one corner
block-sweeps: ipd selgen refpath divider cp prescale

prescale: venv
	$(PYTHON) benches/$@.py $(CORNER)

ipd selgen refpath divider cp: venv
	$(PYTHON) benches/$@.py $(CORNER) full

# Run the loop bench: the fitting pass, the settling run and ten transistor cycles
loop: venv
	$(PYTHON) benches/run.py loop $(CORNER)

# Run the whole loop on transistors from the tune pass on, at the 2 ps step (about an hour a corner)
loop-full: venv
	$(PYTHON) benches/lock.py --full --n=$(N) $(CORNER)

# Run the locked transistor loop with the ipd through 20 mV supply steps at every corner, and the
# fixed-V_c supply response, against the model of the last sign-off run (about two hours)
droop: venv
	$(PYTHON) benches/droop.py --hold --model 'build/signoff/mdll/spec/blocks/{corner}/command.log'

# Hold the CI loop's coarser step limit against the 1 ps run (about an hour)
step-check: venv
	$(PYTHON) benches/step_check.py $(CORNER)

# Take the control logic through the stock OpenROAD flow and simulate its routed netlist
flow: venv
	$(PYTHON) flow/run.py

# Draw doc/layout.png from the last flow run
layout:
	$(PYTHON_EXE) flow/layout_png.py

# Run the model bench: the blocks that the model reads, then the model
model: venv
	$(PYTHON) benches/run.py model $(CORNER)

# Run the model again on the block figures of the last sign-off run's blocks bench
model-rerun: venv
	$(PYTHON) benches/behavioural.py $(CORNER) build/signoff/mdll/spec/blocks/$(CORNER)/command.log

# Lint, synthesise and simulate the control logic
logic: venv
	$(PYTHON) benches/logic.py

# Cold-start the logic at every N on the three corners' plants
logic-sweep: venv
	$(PYTHON) benches/logic.py sweep

# Start the ring from its latched state at every corner, FORCE held N + 2 REF cycles
startup: venv
	for corner in tt_25c ss_125c ff_m40c; do $(PYTHON) benches/startup.py $$corner full || exit 1; done

# Run the PFD and pump at lock at one corner (about 15 minutes a code)
pump-offset: venv
	$(PYTHON) benches/pump_offset.py $(CORNER)

plots: venv
	.venv/bin/pip install -q -r requirements-plots.txt
	$(PYTHON) doc/plots.py
	$(PYTHON) benches/noise.py plot tt_25c

lock:
	signoff lock

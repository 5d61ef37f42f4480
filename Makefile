# ==============================================================================
# Makefile  layouts, netlists, tests and sign-off of vernal-tick
# ==============================================================================

PYTHON ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python
CELLS  := osc_a_stage osc_b_stage noheader_stage long_buffer schmitt_buffer rise_latch mim_tile \
          osc_a osc_b osc_noheader osc_latch wake_osc wake_osc_b wake_osc_noheader wake_osc_schmitt \
          wake_osc_latch

.PHONY: all layouts layout-check netlists netlist datasheet jitter jitter-sources sizing sizing-candidates sizing-extracted sizing-leakage sizing-trade sizing-wiring \
	study timestep duty duty-rival crossings signoff test venv clean

all: layouts netlists layout-check signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

layouts: venv
	$(PY) -m vernal_tick.build --root build $(CELLS)

# guard rings and column dummies of every built cell, read from the GDS alone;
# the venv has no KLayout, so the check runs in the interpreter that has it
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-check:
	PYTHONPATH=$(CURDIR) $(KLAYOUT_PYTHON) -m vernal_tick.layout_check

# netlists and bench decks for sign-off's rebuilt check; 'make netlist' refreshes the committed ones
netlists:
	bash xschem/netlist.sh build/netlist
	bash xschem/bench.sh build/benches build/benches/templates

netlist:
	bash xschem/netlist.sh netlist
	bash xschem/bench.sh benches cace/templates

# ------------------------------------------------------------------------------
# Sizing model
# ------------------------------------------------------------------------------

# the commit that a document's run was made on, marked dirty where the tree was
RUN_OF := the run of commit $$(git describe --always --dirty)

# grid of the centred sizes, written into the datasheet section of doc/sizing.rst
sizing: venv
	$(PY) -m vernal_tick.sizing --out build/sizing --doc doc/sizing_grid.rst --source "make sizing, $(RUN_OF)"

sizing-candidates: venv
	$(PY) -m vernal_tick.sizing.candidates --out build/sizing/candidates --doc doc/sizing_candidates.rst \
		--source "make sizing-candidates, $(RUN_OF)"

# off-current of the starved NMOS against its length, and the trade of
# starved width against buffer length
sizing-leakage: venv
	$(PY) -m vernal_tick.sizing.leakage --out build/sizing/leakage --doc doc/sizing_leakage.rst

sizing-trade: venv
	$(PY) -m vernal_tick.sizing.trade --out build/sizing/trade --doc doc/sizing_trade.rst \
		--source "make sizing-trade, $(RUN_OF)"

# wiring of the ring nodes from the netlist of the last signoff run, into the
# table that the model reads
sizing-wiring: venv
	$(PY) -m vernal_tick.sizing.wiring --source "the signoff run of commit $$(git describe --always --dirty)"

# model beside the extracted figures of the last signoff run
sizing-extracted: venv
	$(PY) -m vernal_tick.sizing.extracted --out build/sizing/extracted --doc doc/sizing_extracted.rst \
		--source "the signoff run of commit $$(git describe --always --dirty)"

# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

# the Letter's comparisons on the extracted rivals, over supply; after make on
# the same commit, whose tt figures of wake_osc the study must equal
study: layouts venv
	$(PY) -m vernal_tick.studies --out build/study --doc doc/studies.rst --plot doc/studies_supply.png \
		--source "make study, $(RUN_OF)" --signoff-source "the signoff run of commit $$(git describe --always --dirty)"

# tran bench at step caps of 1/2000 and 1/8000 of the period, outside CI
timestep: layouts venv
	$(PY) -m vernal_tick.studies.timestep --out build/timestep --doc doc/wake_osc_timestep.rst \
		--source "make timestep, $(RUN_OF)"

# ring timing and the duty attempts on the schematic, outside CI
duty: venv
	$(PY) -m vernal_tick.studies.duty --out build/duty --doc doc/wake_osc_duty.rst \
		--source "make duty, signoff sim --schematic, $(RUN_OF)"

# latch rival on its schematic and extracted netlist at the 20 corner points,
# outside CI; the area comes from the last signoff run, so lvs runs first
duty-rival: layouts venv
	signoff run signoff/wake_osc.toml --only lvs,pex
	$(PY) -m vernal_tick.studies.duty_rival --out build/duty_rival --doc doc/wake_osc_duty_rival.rst \
		--source "make duty-rival, signoff sim, $(RUN_OF)"

# wake_osc and its rivals where the kit's capacitor and resistor corners cross
# the transistor corners, with the keys bench and the buffer trip, outside CI
crossings: layouts venv
	$(PY) -m vernal_tick.studies.crossings --out build/crossings --doc doc/wake_osc_crossings.rst \
		--source "make crossings, $(RUN_OF)"

# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

# trrandom amplitudes of the jitter testbench from .noise; make netlist then
# writes the bench deck
jitter-sources: venv
	$(PY) -m vernal_tick.jitter.sources

# jitter bench beside its hand estimate and its floor with the sources at zero
jitter: layouts venv
	signoff extract signoff/wake_osc.toml wake_osc
	$(PY) -m vernal_tick.jitter --doc doc/wake_osc_jitter.rst --source "make jitter, $(RUN_OF)"

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# CACE runs on signoff's extracted netlist, copied after the layout build so
# that CACE takes it as newer than the GDS and never extracts on its own
CACE_NETLIST := build/cace/netlist

datasheet: layouts venv
	signoff extract signoff/wake_osc.toml wake_osc
	mkdir -p $(CACE_NETLIST)/pex $(CACE_NETLIST)/layout
	cp build/extracted/wake_osc.spice $(CACE_NETLIST)/pex/wake_osc.spice
	cp build/extracted/wake_osc.spice $(CACE_NETLIST)/layout/wake_osc.spice
	$(PY) -m vernal_tick.datasheet --doc doc/cace --source "make datasheet, $(RUN_OF)"

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: layouts netlists
	signoff run signoff/wake_osc.toml

# The layouts are built before the tests, so that the device footprints and
# model-range checks that the fixtures read come from the build and do not
# count against the tests' share of the CI time.
test: venv layouts
	$(PY) -m pytest -q
	$(MAKE) all

clean:
	rm -rf build

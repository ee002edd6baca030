VENV    := .venv
PYTHON  := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
HV_CELLS := hv_inverter hv_nand2 hv_transmission_gate hv_flip_flop \
            hv_delay_gap hv_delay_transfer hv_delay_reset hv_delay_watchdog
TRIM_CELLS := hv_inverter hv_nand2
CELLS   := cfc_ota fvc_caps cint $(HV_CELLS) fvc_phases trim_dac fvc
# cells with matched transistor groups, which the guard-ring check judges
GUARDED := cfc_ota fvc_phases trim_dac fvc
TOOLS   := signoff xschem ngspice magic netgen patch
# xschem wants a .xschem folder under HOME; give it one of its own.
XHOME   := $(abspath build/xschem_home)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
# cells that no mismatch sample runs on, simulated with their parallel devices merged
SIMULATED := fvc
SIM_NETLISTS := $(SIMULATED:%=build/sim/%.spice)

.PHONY: all setup tools netlists gds sim test guard signoff transfer_study transfer_sweep clean

all: netlists gds sim

# SET-UP
setup: tools $(VENV)/.installed

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) xschem/$*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# the netlists of fvc_phases, trim_dac and fvc carry their cells' subcircuits
FVC_PARTS := fvc_phases trim_dac fvc_caps $(HV_CELLS)
build/netlist/fvc_phases.spice: $(HV_CELLS:%=xschem/%.sch) $(HV_CELLS:%=xschem/%.sym)
build/netlist/trim_dac.spice: $(TRIM_CELLS:%=xschem/%.sch) $(TRIM_CELLS:%=xschem/%.sym)
build/netlist/fvc.spice: $(FVC_PARTS:%=xschem/%.sch) $(FVC_PARTS:%=xschem/%.sym)

# LAYOUTS
gds: $(LAYOUTS)

build/gds/%.gds: layout/%.py $(wildcard tayprim/*.py)
	@mkdir -p $(@D)
	$(PYTHON) layout/$*.py $@

# fvc_phases, trim_dac and fvc draw their parts with the parts' own scripts
build/gds/fvc_phases.gds: $(HV_CELLS:%=layout/%.py)
build/gds/trim_dac.gds: $(TRIM_CELLS:%=layout/%.py)
build/gds/fvc.gds: $(FVC_PARTS:%=layout/%.py)

# SIMULATION NETLISTS
sim: $(SIM_NETLISTS)

# signoff extract gives a cell's own netlist once its extracted key is set, so Magic's comes from a copy
# of the configuration without the key.
build/sim/%.spice: build/gds/%.gds build/netlist/%.spice tayprim/sim_netlist.py signoff/cfc_loop.toml
	@mkdir -p build/sim/magic
	sed '/^extracted = /d' signoff/cfc_loop.toml > build/sim/magic/cfc_loop.toml
	signoff extract build/sim/magic/cfc_loop.toml $* --out build/sim/magic/logs --to build/sim/magic
	$(PYTHON) -m tayprim.sim_netlist build/sim/magic/$*.spice $@

# CHECKS
# Two workers, each taking whole files, so that a file's shared layout or runs are made once.
test:
	$(PYTHON) -m pytest -q -n 2 --dist loadfile

guard: $(GUARDED:%=build/gds/%.gds)
	$(PYTHON) -m tayprim.checks.guard_ring $^

signoff: all
	signoff run signoff/cfc_loop.toml

# STUDIES OUTSIDE CI
# fvc_transfer with its own parameters set to STUDY_SETTINGS, at STUDY_CORNERS, one core each, in build/STUDY.
# A given .param would not override the bench's own, so the study runs a copy of the deck with its parameter
# line replaced, through a copy of the configuration that allows a run four hours.
STUDY ?= transfer_study
STUDY_SETTINGS ?= periods=4 sweep=0 fixed_code=-1 preset_error=0
STUDY_CORNERS ?= tt ss_hot ff_cold sf_hot fs_cold
transfer_study: all
	@mkdir -p build/$(STUDY)
	sed 's/ periods=4 sweep=0 fixed_code=-1 preset_error=0$$/ $(STUDY_SETTINGS)/' benches/fvc_transfer.sp \
	  > build/$(STUDY)/fvc_transfer.sp
	grep -q ' $(STUDY_SETTINGS)$$' build/$(STUDY)/fvc_transfer.sp
	sed 's|^deck = "benches/fvc_transfer.sp"$$|deck = "build/$(STUDY)/fvc_transfer.sp"\nminutes = 240|' signoff/cfc_loop.toml \
	  > build/$(STUDY)/cfc_loop.toml
	grep -q '^minutes = 240$$' build/$(STUDY)/cfc_loop.toml
	for corner in $(STUDY_CORNERS); do \
	  signoff sim build/$(STUDY)/cfc_loop.toml fvc_transfer --corner $$corner --samples 0 -j 1 \
	    --out build/$(STUDY)/$$corner > build/$(STUDY)/$$corner.out 2>&1 & \
	done; wait

# from 6 to 12 MHz in 0.5 MHz steps, each run read over its 24th VD50 period
transfer_sweep:
	$(MAKE) transfer_study STUDY=transfer_sweep STUDY_SETTINGS="periods=24 sweep=1 fixed_code=-1 preset_error=0"
	$(PYTHON) -m tayprim.transfer_sweep build/transfer_sweep $(STUDY_CORNERS) \
	  --table doc/fvc_transfer_sweep.md --plot doc/fvc_transfer_sweep.svg

clean:
	rm -rf build

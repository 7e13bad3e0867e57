# jindamp: make targets (the README's table says what each builds and runs).

BUILD   ?= build
PYTHON  ?= python3
# the kit, where the machine keeps it unless the environment says otherwise
export PDK_ROOT ?= /opt/pdk
VENV    := $(BUILD)/venv
# The project's Python packages (requirements.txt) live in a virtual environment
# under build/, first on PATH for every recipe: pytest, the benches' post
# scripts, the model and the datasheet run in it. The system's Python is
# externally managed and refuses pip.
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG  := signoff/jindamp.toml
CORE    := signoff/jindamp_core.toml
BENCHES := loop whole startup noise drift loop_hl bias_hl
CORNERS := typical,slow_cold,slow_hot,fast_cold
CORES   ?= $(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := jindamp_bias jindamp_stage1 jindamp_trimdac jindamp_stage2 jindamp_out jindamp_dfc
GDS     := $(DRAWN:%=$(BUILD)/layout/%.gds)
# the drawn core places the blocks above, so it is no leaf: not in DRAWN (make pex)
CORE_GDS := $(BUILD)/layout/jindamp_core.gds
PEX     := $(DRAWN:%=$(BUILD)/pex/%.spice)
# the crossings of the ranges (sweeps/crossings.toml) and the benches run there
CROSSINGS := fast_hot_low,slow_cold_high,slow_cold_bcs,fast_hot_wcs
CROSS_BENCHES := loop startup noise trimdac stage1 dr1_comparator dr2_range dr4_polarity whole

include rtl/rtl.mk

.PHONY: all venv typ test pytest signoff corner mc layout layout-png lvs pex sweeps model logic datasheet

all: cosim pex venv

venv: $(VENV)/installed

# made afresh whenever requirements.txt changes; python3 here is the system's,
# since the environment's bin is not there yet
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Magic draws each block from the kit's device generators; a script that
# fails leaves no GDS behind. Magic writes rppd without EXTBlock, so
# layout/extblock.py adds it to the GDS.
layout: $(GDS) $(CORE_GDS)

$(BUILD)/layout/%.gds: layout/%.tcl circuits/%.sp
	@mkdir -p $(BUILD)/layout
	rm -f $@ $(BUILD)/layout/$*.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(BUILD)/layout/$*.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# the core reads the blocks' GDS (the rule above, which also writes its LEF
# abstract beside its own GDS)
$(CORE_GDS): $(GDS)

typ: cosim pex venv
	signoff sim $(CONFIG) $(BENCHES) --corner typical -j $(CORES) --out $(BUILD)/typ
	cat $(BUILD)/typ/spec/table.md

pytest: cosim venv
	$(PYTHON) -m pytest -q tests

signoff: cosim pex venv
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

corner: cosim pex venv
	-signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 -j $(CORES) --out $(BUILD)/corner
	cat $(BUILD)/corner/spec/table.md

mc: cosim pex venv
	-signoff sim $(CONFIG) whole --corner typical --samples 20 -j $(CORES) --out $(BUILD)/mc
	cat $(BUILD)/mc/spec/table.md

# the drawn blocks' checks, through the sign-off command (Magic and Netgen)
lvs: layout
	signoff run $(CORE) --only drc,lvs

# the extracted netlists that every bench simulates (build/pex/CELL.spice): Magic
# extracts the wiring's capacitance with each finger an instance, then
# layout/merge.py joins the parallel fingers, which cuts the devices that the
# simulator evaluates about fourfold
pex: $(PEX) $(BUILD)/pex/jindamp_core.spice $(BUILD)/pex/jindamp_core_split.spice

# the loop bench's copy of the extracted core, with M5's gate brought out as v1g
$(BUILD)/pex/jindamp_core_split.spice: $(BUILD)/pex/jindamp_core.spice layout/split.py
	$(PYTHON) layout/split.py $< XS2 $@

$(BUILD)/pex/%.spice: $(BUILD)/layout/%.gds layout/pex.tcl layout/merge.py circuits/%.sp
	@mkdir -p $(BUILD)/pex/$*
	rm -f $@
	cd $(BUILD)/pex/$* && CELL=$* GDS=$(abspath $<) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/pex.tcl) > ../$*.log 2>&1 || { tail -20 $(BUILD)/pex/$*.log; exit 1; }
	$(PYTHON) layout/merge.py $(BUILD)/pex/$*/$*.fingers.spice $@ circuits/$*.sp

# outside CI; results are kept when a bench fails (build/sweeps/*/spec): the
# crossings, and the heavy-load mode's whole bench over 10 seeds a corner
sweeps: cosim pex venv
	-signoff sim sweeps/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CORES) --out $(BUILD)/sweeps/crossings
	cat $(BUILD)/sweeps/crossings/spec/table.md
	-signoff sim $(CONFIG) whole --corner $(CORNERS) --samples 10 --at hl=1 --at cl=1n -j $(CORES) --out $(BUILD)/sweeps/heavy_load
	cat $(BUILD)/sweeps/heavy_load/spec/table.md

# the model at the four corners, in the normal and the heavy-load mode: block
# simulations, model figures and the transistor loop beside them (build/model/spec;
# each run's model.json holds the curves)
model: cosim pex venv
	signoff sim $(CONFIG) model model_hl --corner $(CORNERS) --samples 0 -j $(CORES) --out $(BUILD)/model
	cat $(BUILD)/model/spec/table.md

# the calibration logic: self-checking bench and reset test in Icarus, then the kit's
# stock OpenROAD flow (build/logic, build/flow)
logic:
	SIGNOFF_DIR=$(BUILD)/logic bash benches/logic.sh
	bash flow/run.sh

# the datasheet: its own benches at the four corners in both modes (sweeps/datasheet.toml;
# results kept when one fails), then doc/datasheet.md and doc/datasheet_*.png from those
# runs and the last sign-off run (make signoff or make test: build/signoff/jindamp)
DS_BENCHES := psrr slew swing settle loop_cl idd_off en_done noise_curve step_small dr1_comparator
DS_HL_BENCHES := slew settle loop_cl_hl en_done noise_curve dr1_comparator
HEAD_WORDS := $(shell git describe --always --dirty 2>/dev/null || echo "no git")
SIGNOFF_RUN ?= signoff run signoff/jindamp.toml, results in $(BUILD)/signoff/jindamp
DATASHEET_RUN ?= make datasheet on $(HEAD_WORDS), results in $(BUILD)/datasheet and $(BUILD)/datasheet_hl
datasheet: cosim pex venv
	-signoff sim sweeps/datasheet.toml $(DS_BENCHES) --corner $(CORNERS) --samples 0 -j $(CORES) --out $(BUILD)/datasheet
	-signoff sim sweeps/datasheet.toml $(DS_HL_BENCHES) --corner $(CORNERS) --samples 0 --at hl=1 --at cl=1n -j $(CORES) --out $(BUILD)/datasheet_hl
	$(PYTHON) doc/datasheet.py --signoff $(BUILD)/signoff/jindamp/spec --datasheet $(BUILD)/datasheet/spec \
	  --datasheet-hl $(BUILD)/datasheet_hl/spec \
	  --signoff-run "$(SIGNOFF_RUN)" --datasheet-run "$(DATASHEET_RUN)"

# the small layout pictures in doc/ (committed; made from build/layout)
layout-png: layout
	for c in $(DRAWN) jindamp_core; do $(PYTHON_EXE) layout/render.py $(BUILD)/layout/$$c.gds doc/layout_$$c.png || exit 1; done

# Hubal build and test
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.cir)))
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(CELLS)))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIGS := signoff/hubal.toml signoff/hubal_core.toml
LAYOUTS := $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(basename $(notdir $(wildcard layout/*.tcl)))))

.PHONY: all netlist schematics rtl flow layout prerequisites test check signoff sweep montecarlo clean

all: netlist rtl flow layout

schematics: $(addprefix cells/,$(addsuffix .sch,$(CELLS)))

cells/%.sch: cells/%.cir tools/schgen.py
	python3 tools/schgen.py $<

netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $(abspath $<) > $(BUILD)/netlist/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

rtl:
	rtl/build.sh

# The stock OpenROAD flow on hubal_cal into build/flow/, with the routed netlist in kit cells
flow:
	rtl/flow.sh

layout: $(LAYOUTS)

# Each script writes build/layout/CELL.gds itself; stdin is closed so that Magic exits on a script error.
$(BUILD)/layout/%.gds: layout/%.tcl layout/common/draw.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/layout/$*.log; echo "magic wrote no GDS for $*"; exit 1; }

# The four builds are independent, so they run side by side; each one's output is printed when it ends.
prerequisites:
	@$(MAKE) --no-print-directory -j4 --output-sync=target netlist rtl flow layout

# every configuration runs, and a failed one fails the target at the end
signoff: prerequisites
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: netlist rtl layout
	python3 layout/rules.py $(LAYOUTS)
	python3 -m pytest -q tests

test: signoff check

# Model sweeps outside CI: block-bench mismatch samples at each corner, then 1000 channels
SWEEP_CORNERS := typical slow_cold fast_hot
SWEEP_SAMPLES := $(foreach corner,$(SWEEP_CORNERS),$(BUILD)/sweep/$(corner)/spec/values.csv)

$(BUILD)/sweep/%/spec/values.csv: tools/sweep.toml $(NETLISTS) $(LAYOUTS)
	@mkdir -p $(BUILD)/sweep
	signoff sim tools/sweep.toml ota bias dac comparator ladder switches --corner $* -j 2 --out $(BUILD)/sweep/$* \
		> $(BUILD)/sweep/$*.log 2>&1 || { tail -20 $(BUILD)/sweep/$*.log; exit 1; }

# a full signoff run of signoff/hubal.toml, for the calibration bench's codes and the mismatch bench's samples
SWEEP_REFERENCE ?= $(BUILD)/signoff/hubal

# signoff output folders of Monte Carlo samples of the calibration bench (make montecarlo's), when there are any
SWEEP_MONTECARLO ?=
# one transistor trial of the replica at code 12 at each corner, to check the model's ramp
SWEEP_REPLICA ?= $(BUILD)/replica

$(BUILD)/replica/spec/values.csv: tools/sweep.toml benches/replica.sp $(NETLISTS) $(LAYOUTS)
	signoff sim tools/sweep.toml replica --corner typical,slow_cold,fast_hot -j 2 --out $(BUILD)/replica \
		> $(BUILD)/replica.log 2>&1 || { tail -20 $(BUILD)/replica.log; exit 1; }

sweep: $(SWEEP_SAMPLES) $(SWEEP_REPLICA)/spec/values.csv
	python3 model/sweep.py --samples $(BUILD)/sweep --reference $(SWEEP_REFERENCE) --replica $(SWEEP_REPLICA) \
		$(if $(SWEEP_MONTECARLO),--montecarlo $(SWEEP_MONTECARLO)) --out doc/sweeps.md

# Transistor Monte Carlo of the search outside CI: the calibration bench on mismatch samples, one run a corner
MONTECARLO_CORNERS := typical fast_hot
MONTECARLO_SAMPLES ?= 8
MONTECARLO_SEED ?= 7
MONTECARLO_JOBS ?= 2
MONTECARLO = signoff sim tools/montecarlo.toml calibration --corner $(1) --samples $(MONTECARLO_SAMPLES) \
	--seed $(MONTECARLO_SEED) -j $(MONTECARLO_JOBS) --out $(BUILD)/montecarlo/$(1)

# A sample whose run stops is listed as a miss in the record, so a failed sim does not stop the target here.
$(BUILD)/montecarlo/%/spec/values.csv: tools/montecarlo.toml prerequisites
	@mkdir -p $(BUILD)/montecarlo
	$(call MONTECARLO,$*) > $(BUILD)/montecarlo/$*.log 2>&1 || tail -20 $(BUILD)/montecarlo/$*.log

montecarlo: $(foreach corner,$(MONTECARLO_CORNERS),$(BUILD)/montecarlo/$(corner)/spec/values.csv)
	python3 tools/montecarlo.py $(addprefix $(BUILD)/montecarlo/,$(MONTECARLO_CORNERS)) \
		--samples $(MONTECARLO_SAMPLES) --command "$(call MONTECARLO,CORNER) for CORNER in $(MONTECARLO_CORNERS)" \
		--out doc/montecarlo.md

clean:
	rm -rf $(BUILD)

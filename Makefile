SIGNOFF ?= signoff
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the post scripts of the benches run python3 from PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

LAYOUT_CELLS := booster input_switches hold_capacitors bottom_switches bottom_switches_iq hold_switch clock_generator \
	sampler_core sampler
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_LEF := build/layout/sampler.lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

FLOW_INPUTS := $(wildcard rtl/*.sv flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh)
FLOW_NETLIST := build/flow/wake_control.spice
FLOW_GDS := build/flow/results/sky130hd/wake_control/base/6_final.gds

BUILT := $(FLOW_NETLIST) $(LAYOUT_GDS) $(LAYOUT_LEF)
BENCH ?= track
CORNER ?= tt

.PHONY: all test pytest signoff layout sim crossings mismatch precision flow logic-params clean \
	mismatch-iq hold-unit-iq channels-iq

# a failed recipe leaves no target behind
.DELETE_ON_ERROR:

all: $(VENV)/done $(BUILT)
	$(SIGNOFF) sim signoff/sampler.toml sfdr --corner tt --samples 0

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: pytest signoff

# each script writes build/layout/CELL.gds, and the macro's also its lef; both
# are removed first so that a script that stops early leaves nothing behind to
# be judged. Magic exits with 0 after an error in a script, so only the files
# written tell
define run_magic
@mkdir -p build/layout
@rm -f build/layout/$(1).gds $(filter build/layout/$(1).lef,$(LAYOUT_LEF))
@magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl < /dev/null > build/layout/$(1).log 2>&1 || \
	{ echo "layout: magic failed on layout/$(1).tcl, see build/layout/$(1).log" >&2; exit 1; }
@for file in build/layout/$(1).gds $(filter build/layout/$(1).lef,$(LAYOUT_LEF)); do \
	test -s $$file || { echo "layout: $$file not written, see build/layout/$(1).log" >&2; exit 1; }; \
	echo "layout: $$file"; \
done
endef

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	$(call run_magic,$*)

# gds that the core's and the macro's scripts read; these lines must follow
# their gds read lines
build/layout/sampler_core.gds: $(patsubst %,build/layout/%.gds,hold_capacitors booster input_switches bottom_switches hold_switch clock_generator)

build/layout/sampler.gds build/layout/sampler.lef &: layout/sampler.tcl layout/paint.tcl build/layout/sampler_core.gds $(FLOW_GDS)
	$(call run_magic,sampler)

# make layout rebuilds every cell, because the faults of signoff/*.toml build
# with it after patching a copy and must never meet a gds that looks current
layout:
	@rm -f $(LAYOUT_GDS) $(LAYOUT_LEF)
	@$(MAKE) --no-print-directory $(LAYOUT_GDS)

# routed wake-up logic
$(FLOW_NETLIST) $(FLOW_GDS) &: $(FLOW_INPUTS) | $(VENV)/done
	@flow/run.sh

# one bench at one corner, no mismatch samples
sim: $(VENV)/done $(BUILT)
	$(SIGNOFF) sim signoff/sampler.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

pytest: $(VENV)/done
	python3 -m pytest -q tests

# the quadrature pair's configurations are those named sampler_iq*, and they
# run without the release bars while the pair is not drawn; every other
# configuration, a new one included, is the single macro's and runs with them
PAIR_CONFIGS := $(filter signoff/sampler_iq%,$(CONFIGS))
RELEASE_CONFIGS := $(filter-out $(PAIR_CONFIGS),$(CONFIGS))

signoff: $(VENV)/done $(BUILT)
	@for config in $(RELEASE_CONFIGS); do \
		echo "signoff run $$config --release"; \
		$(SIGNOFF) run $$config --release || exit 1; \
	done
	@for config in $(PAIR_CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# every bench at the corner crossings, outside ci
crossings: $(VENV)/done $(BUILT)
	scripts/crossings.sh

# sfdr with 30 fixed-seed mismatch samples at its lowest corner, outside ci
mismatch: $(VENV)/done $(BUILT)
	$(SIGNOFF) sim signoff/sampler.toml sfdr --corner ss_cold --samples 30 --out build/mismatch > build/mismatch.txt
	python3 -m measure.mismatch build/mismatch/spec/values.csv --row sfdr_mismatch --corner ss_cold --samples 30

# the pair's match bench with 30 fixed-seed samples at every corner, outside ci
mismatch-iq: $(VENV)/done $(BUILT)
	scripts/mismatch_iq.sh

# the single sampler's settling, noise, wake-up and pd rows on each channel
# of the pair, outside ci
channels-iq: $(VENV)/done $(BUILT)
	scripts/channels_iq.sh

# the pair's gain match with one hold unit of channel i 0.13% large, on a copy
hold-unit-iq: $(VENV)/done $(BUILT)
	scripts/hold_unit_iq.sh

# the sfdr deck and the pair's match bench at tt with their tolerances and
# largest step, then with both halved (the match bench's record doubled)
precision: $(VENV)/done $(BUILT)
	scripts/sfdr_precision.sh
	scripts/match_precision.sh

# wake_control through the stock OpenROAD flow, its slack and route figures,
# and build/flow/wake_control.spice
flow: $(VENV)/done
	@flow/run.sh

# the logic bench runs the model with the parameters of one model bench run at
# tt, kept in benches/logic/typical.params so that it needs no transistor run
logic-params: $(VENV)/done $(BUILT)
	$(SIGNOFF) sim signoff/sampler.toml model --corner tt --samples 0 --out build/logic_params
	{ echo "# written by make logic-params from the model bench at tt, build/logic_params/spec/model/tt/model.params"; \
	  cat build/logic_params/spec/model/tt/model.params; } > benches/logic/typical.params

clean:
	rm -rf build

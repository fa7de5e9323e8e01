SIGNOFF ?= signoff
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the post scripts of the benches run python3 from PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

LAYOUT_CELLS := booster input_switches hold_capacitors bottom_switches bottom_switches_iq hold_switch clock_generator sampler_core sampler
FLOW_NETLIST := build/flow/wake_control.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BENCH ?= track
CORNER ?= tt

.PHONY: all test pytest signoff layout sim crossings mismatch precision flow logic-params clean \
	mismatch-iq hold-unit-iq channels-iq

all: $(VENV)/done
	$(SIGNOFF) sim signoff/sampler.toml sfdr --corner tt --samples 0

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: pytest flow layout signoff

# each script writes build/layout/CELL.gds; the gds is removed first so that a
# script that stops early leaves nothing behind to be judged
# the macro places the routed wake-up logic, so the flow runs first where it
# has not run yet; make flow runs it again after a change of its inputs
layout: | $(FLOW_NETLIST)
	@mkdir -p build/layout
	@rm -f build/layout/sampler.lef
	@for cell in $(LAYOUT_CELLS); do \
		rm -f build/layout/$$cell.gds; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { echo "layout: $$cell.gds not written, see build/layout/$$cell.log" >&2; exit 1; }; \
		echo "layout: build/layout/$$cell.gds"; \
	done
	@test -s build/layout/sampler.lef || { echo "layout: sampler.lef not written, see build/layout/sampler.log" >&2; exit 1; }
	@echo "layout: build/layout/sampler.lef"

$(FLOW_NETLIST): | $(VENV)/done
	@flow/run.sh

# one bench at one corner, no mismatch samples
sim: $(VENV)/done
	$(SIGNOFF) sim signoff/sampler.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

pytest: $(VENV)/done
	python3 -m pytest -q tests

signoff: $(VENV)/done
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# every bench at the corner crossings, outside ci
crossings: $(VENV)/done layout flow
	scripts/crossings.sh

# sfdr with 30 fixed-seed mismatch samples at its lowest corner, outside ci
mismatch: $(VENV)/done layout
	$(SIGNOFF) sim signoff/sampler.toml sfdr --corner ss_cold --samples 30 --out build/mismatch > build/mismatch.txt
	python3 -m measure.mismatch build/mismatch/spec/values.csv --row sfdr_mismatch --corner ss_cold --samples 30

# the pair's match bench with 30 fixed-seed samples at every corner, outside ci
mismatch-iq: $(VENV)/done layout
	scripts/mismatch_iq.sh

# the single sampler's settling, noise, wake-up and pd rows on each channel
# of the pair, outside ci
channels-iq: $(VENV)/done layout
	scripts/channels_iq.sh

# the pair's gain match with one hold unit of channel i 0.13% large, on a copy
hold-unit-iq: $(VENV)/done layout
	scripts/hold_unit_iq.sh

# the sfdr deck and the pair's match bench at tt with their tolerances and
# largest step, then with both halved (the match bench's record doubled)
precision: $(VENV)/done layout
	scripts/sfdr_precision.sh
	scripts/match_precision.sh

# wake_control through the stock OpenROAD flow, its slack and route figures,
# and build/flow/wake_control.spice
flow: $(VENV)/done
	@flow/run.sh

# the logic bench runs the model with the parameters of one model bench run at
# tt, kept in benches/logic/typical.params so that it needs no transistor run
logic-params: $(VENV)/done layout
	$(SIGNOFF) sim signoff/sampler.toml model --corner tt --samples 0 --out build/logic_params
	{ echo "# written by make logic-params from the model bench at tt, build/logic_params/spec/model/tt/model.params"; \
	  cat build/logic_params/spec/model/tt/model.params; } > benches/logic/typical.params

clean:
	rm -rf build

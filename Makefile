SIGNOFF ?= signoff
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the post scripts of the benches run python3 from PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test pytest signoff precision clean

all: $(VENV)/done
	$(SIGNOFF) sim signoff/sampler.toml sfdr --corner tt --samples 0

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: pytest signoff

pytest: $(VENV)/done
	python3 -m pytest -q tests

signoff: $(VENV)/done
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# sfdr deck at tt with its tolerances and largest step, then with both halved
precision: $(VENV)/done
	scripts/sfdr_precision.sh

clean:
	rm -rf build

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test pytest signoff precision clean

all:
	$(SIGNOFF) sim signoff/sampler.toml sfdr --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# sfdr deck at tt with its tolerances and largest step, then with both halved
precision:
	scripts/sfdr_precision.sh

clean:
	rm -rf build

# benign-pixel: cells, logic, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim check test clean
all: cells logic

include mk/cells.mk
include mk/logic.mk
include mk/layout.mk
include mk/logicbench.mk
include mk/flow.mk
include mk/model.mk
include mk/plots.mk
include mk/late.mk

# ngspice start-up file for runs by hand, with the kit's compiled models
build/spiceinit/.spiceinit:
	@mkdir -p $(@D)
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	  for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done; } > $@

# whole converter with its logic at tt, eight hits in four pairs side by side
sim: all build/spiceinit/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit $(PYTHON) scripts/hits.py

test:
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; OPEN (pending rows only) and PASS are accepted
check: all test
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; status=1 ;; esac; \
	done; exit $$status

clean:
	rm -rf build

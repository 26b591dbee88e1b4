PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EYE_RUN := build/signoff/samlux.sim.eye/spec/eye/typ

.PHONY: all eye devices line prbs crossings test pytest signoff

all: eye

# a missed row makes signoff sim exit 1, so only the plot's own failure stops the target
eye:
	-signoff sim signoff/samlux.toml eye --corner typ
	$(PYTHON) -m samlux.plots $(EYE_RUN)/eye.txt doc/eye_typ.png --title "typical corner"

devices:
	$(PYTHON) -m samlux.devices

line:
	$(PYTHON) -m samlux.line benches/lib/line.spice

prbs:
	$(PYTHON) -m samlux.prbs benches/lib/prbs7.spice

# outside ci: every bench's rows at the crossings that no locked corner covers
crossings:
	$(PYTHON) -m samlux.crossings

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config -j 8"; \
		signoff run $$config -j 8 || exit 1; \
	done

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EYE_RUN := build/signoff/samlux.sim.eye/spec/eye/typ
LONG_EYE_CORNERS := typ slow_hot slow_cold fast_cold slow_hot_bcs

.PHONY: all eye devices line prbs crossings long-eyes datasheet test pytest signoff gds layout-rules layout-png

KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_CIRCUITS := samlux_core tia tia_amplifier tia_feedback trim_dac trim_unit
CORE_GDS := build/gds/samlux_core.gds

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

# outside ci: the model's prbs7 and prbs15 eyes with noise at every corner
# every corner is simulated and every eye recorded before a failed model run fails the target
long-eyes:
	@status=0; \
	for corner in $(LONG_EYE_CORNERS); do \
		echo "signoff sim signoff/samlux.toml model --corner $$corner --out build/long_eyes/$$corner"; \
		signoff sim signoff/samlux.toml model --corner $$corner --out build/long_eyes/$$corner || status=1; \
	done; \
	echo "$(PYTHON) -m samlux.longeye build/long_eyes $(LONG_EYE_CORNERS)"; \
	$(PYTHON) -m samlux.longeye build/long_eyes $(LONG_EYE_CORNERS) || status=1; \
	exit $$status

# from the last signoff run and long-eyes, which this target does not start
datasheet:
	$(PYTHON) -m samlux.datasheet

# outside ci: every bench's rows at the crossings that no locked corner covers
crossings:
	$(PYTHON) -m samlux.crossings

test: pytest layout-rules signoff

gds: $(CORE_GDS)

$(CORE_GDS): layout/samlux_core.py $(addprefix circuits/,$(addsuffix .spice,$(CORE_CIRCUITS)))
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/samlux_core.py

layout-rules: $(CORE_GDS)
	$(PYTHON) -m layout.rules $(CORE_GDS)

layout-png: $(CORE_GDS)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/picture.py

pytest:
	$(PYTHON) -m pytest -q

# the revision goes beside the reports for the datasheet
signoff: gds
	@mkdir -p build/signoff
	git describe --always --dirty > build/signoff/revision.txt
	@for config in $(CONFIGS); do \
		echo "signoff run $$config -j 8"; \
		signoff run $$config -j 8 || exit 1; \
	done

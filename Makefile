# every python step runs in a virtual environment under build/, because the system python3
# of some machines refuses pip installs; signoff's bench commands find it first on PATH
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EYE_RUN := build/signoff/samlux.sim.eye/spec/eye/typ
CORNERS := typ slow_hot slow_cold fast_cold slow_hot_bcs

.PHONY: all venv bench eye devices line prbs crossings long-eyes coupling datasheet test pytest signoff gds schematic wiring-check layout-rules layout-png

KLAYOUT ?= klayout
# the kit's pcell library writes a fixed file name into the temporary folder as it loads, so two
# klayout runs at once (fault copies, parallel makes) each get a folder of their own
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$(mktemp -d)
CORE_CIRCUITS := samlux_core tia tia_amplifier tia_feedback trim_dac trim_unit trim_reference
OUTPUT_CIRCUITS := samlux_output gain_stage buffer
LEAVES := samlux_core samlux_output bias
CORE_GDS := build/gds/samlux_core.gds
LEAF_GDS := $(addprefix build/gds/,$(addsuffix .gds,$(LEAVES)))
EXTRACTED := build/extracted/samlux_core.spice

all: eye

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# one bench at one corner with the project's environment, for example make bench BENCH=model CORNER=slow_hot
CONFIG ?= signoff/samlux.toml
CORNER ?= typ
bench: $(VENV)/ready gds
	@test -n "$(BENCH)" || { echo "make bench: name the bench, for example make bench BENCH=eye" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# a missed row makes signoff sim exit 1, so only the plot's own failure stops the target
eye: $(VENV)/ready gds
	-signoff sim signoff/samlux.toml eye --corner typ
	$(PYTHON) -m samlux.plots $(EYE_RUN)/eye.txt doc/eye_typ.png --title "typical corner"

devices: $(VENV)/ready
	$(PYTHON) -m samlux.devices

line: $(VENV)/ready
	$(PYTHON) -m samlux.line benches/lib/line.spice

prbs: $(VENV)/ready
	$(PYTHON) -m samlux.prbs benches/lib/prbs7.spice

# outside ci: the model's prbs7 and prbs15 eyes with noise at every corner
# every corner is simulated and every eye recorded before a failed model run fails the target
long-eyes: $(VENV)/ready gds
	@status=0; \
	for corner in $(CORNERS); do \
		echo "signoff sim signoff/samlux.toml model --corner $$corner --out build/long_eyes/$$corner"; \
		signoff sim signoff/samlux.toml model --corner $$corner --out build/long_eyes/$$corner || status=1; \
	done; \
	echo "$(PYTHON) -m samlux.longeye build/long_eyes $(CORNERS)"; \
	$(PYTHON) -m samlux.longeye build/long_eyes $(CORNERS) || status=1; \
	exit $$status

# outside ci: the eye at slow_cold against the far end's coupling, for the datasheet
coupling: $(VENV)/ready gds
	$(PYTHON) -m samlux.coupling

# from the last signoff run, long-eyes and coupling, which this target does not start
datasheet: $(VENV)/ready
	$(PYTHON) -m samlux.datasheet

# outside ci: every bench's rows at the crossings that no locked corner covers
crossings: $(VENV)/ready gds
	$(PYTHON) -m samlux.crossings

test: pytest layout-rules wiring-check signoff

gds: $(LEAF_GDS)

$(CORE_GDS): layout/samlux_core.py layout/drawing.py $(addprefix circuits/,$(addsuffix .spice,$(CORE_CIRCUITS)))
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/samlux_core.py

build/gds/samlux_output.gds: layout/samlux_output.py layout/drawing.py $(addprefix circuits/,$(addsuffix .spice,$(OUTPUT_CIRCUITS)))
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/samlux_output.py

build/gds/bias.gds: layout/bias.py layout/drawing.py circuits/bias.spice
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/bias.py

$(EXTRACTED): $(CORE_GDS)
	signoff extract signoff/samlux_core.toml

# the schematic top and the opened tias of the loop and floors benches, wiring from the extraction
schematic: $(VENV)/ready $(EXTRACTED)
	$(PYTHON) -m samlux.schematic $(EXTRACTED)

# fails when the committed opened tias' wiring is more than 5% off the drawn core's
wiring-check: $(VENV)/ready $(EXTRACTED)
	$(PYTHON) -m samlux.schematic --check $(EXTRACTED)

# every drawn leaf is measured, and any leaf with a violation fails the target
layout-rules: $(VENV)/ready gds
	@status=0; \
	for gds in $(LEAF_GDS); do \
		echo "$(PYTHON) -m layout.rules $$gds"; \
		$(PYTHON) -m layout.rules $$gds || status=1; \
	done; \
	exit $$status

layout-png: gds
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/picture.py

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q

# the revision goes beside the reports for the datasheet
signoff: $(VENV)/ready gds
	@mkdir -p build/signoff
	git describe --always --dirty > build/signoff/revision.txt
	@for config in $(CONFIGS); do \
		echo "signoff run $$config -j 8"; \
		signoff run $$config -j 8 || exit 1; \
	done

# epigap make targets. Every simulation goes through the signoff command.

CONFIG  := signoff/epigap.toml
CORNER  ?= tt
TEMP    ?=
VDD     ?=
SEEDS   ?= 30
RAMP    ?= 1m
JOBS    ?= $(shell nproc)

# Python packages live in a virtual environment, which the benches' python3 resolves to
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := op tc psrr loop startup noise trim_ron wake codes

# CORNER names a process; the corner of the specification with that process is run
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
CORNER_NAME = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))

AT = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

.PHONY: sim corners mc startup crossings test pytest signoff gmid gds layout antenna density model trim datasheet draws clean

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

sim: $(VENV)/ready gds
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER_NAME) $(AT) -j $(JOBS) --out build/sim/$(CORNER)

corners: $(VENV)/ready gds
	signoff sim $(CONFIG) $(BENCHES) -j $(JOBS) --out build/sim/corners

mc: $(VENV)/ready gds
	signoff sim $(CONFIG) spread --corner tt --samples $(SEEDS) -j $(JOBS) --out build/sim/mc

startup: $(VENV)/ready gds
	signoff sim $(CONFIG) startup --at ramp=1u,$(RAMP) -j $(JOBS) --out build/sim/startup

# Shortest benches at the crossings of the corners, run once outside CI (doc/notes/corners.md)
crossings: $(VENV)/ready gds
	$(PYTHON) char/crossings.py

gmid: $(VENV)/ready
	$(PYTHON) char/gmid.py

test: pytest antenna density signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The drawn cells' configurations run beside the models configuration, two cores each, and print
# their logs after it; their DRC and LVS run on one core, so in turn they would leave cores idle.
ANALOG_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: $(VENV)/ready gds
	@mkdir -p build/logs; status=0; \
	for config in $(ANALOG_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/$$name.rc; \
	  ( signoff run $$config -j 2 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	wait; \
	for config in $(ANALOG_CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || { echo "$$config: signoff run failed"; status=1; }; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# The layout scripts need Python with the klayout module: the machine's PYTHON_EXE
LEAVES := core mirror replica leak startup trim shift
LAYOUT_PYTHON = TMPDIR=$(CURDIR)/build/tmp $(or $(PYTHON_EXE),python3)

# The kit's PCell library writes and deletes a fixed file in the temporary folder while it loads,
# so builds of several checkouts at once (the planted faults) each get a folder of their own.
gds:
	@mkdir -p build/tmp
	@for leaf in $(LEAVES); do $(LAYOUT_PYTHON) layout/epigap_$$leaf.py || exit 1; done
	@$(LAYOUT_PYTHON) layout/epigap.py
	@$(LAYOUT_PYTHON) layout/epigap_tile.py

layout: $(VENV)/ready gds
	@status=0; for cell in $(LEAVES) macro; do \
	  signoff run signoff/epigap_$$cell.toml -j $(JOBS) || status=1; \
	done; \
	$(or $(PYTHON_EXE),python3) tapeout/antenna.py || status=1; \
	$(or $(PYTHON_EXE),python3) tapeout/density.py || status=1; \
	exit $$status

# The kit's antenna deck on every drawn cell and on the macro, one cell at a time (doc/notes/antenna.md)
antenna: gds
	$(or $(PYTHON_EXE),python3) tapeout/antenna.py

# The kit's density deck on the filled test tile, and the macro's own density (doc/notes/tapeout.md)
density: gds
	$(or $(PYTHON_EXE),python3) tapeout/density.py

# Block data and the model against the macro at every corner; the logs hold the fitted parameters
model: $(VENV)/ready gds
	signoff sim $(CONFIG) model -j $(JOBS) --out build/sim/model
	@for log in build/sim/model/spec/model/*/command.log; do echo "== $$log"; cat $$log; done

# Coarse and fine codes from VREF at 27 and 100 C at the default codes, with the bow and the
# code steps from the model
trim: $(VENV)/ready gds
	signoff sim $(CONFIG) tc --corner $(CORNER_NAME) $(AT) --out build/sim/trim
	@grep -E "^(target_slope|model_curvature|code|fine|model_box_tc|box_tc|best_code|best_fine|best_box_tc) =" \
	  build/sim/trim/spec/tc/*/command.log

# From the last signoff run of signoff/epigap.toml
datasheet: $(VENV)/ready
	$(PYTHON) doc/datasheet.py

# The trimmed box TC at tt over 16 mismatch draws, for the datasheet's plot; outside CI
draws: $(VENV)/ready gds
	signoff sim $(CONFIG) tc --corner tt --samples 16 -j $(JOBS) --out build/sim/draws

clean:
	rm -rf build

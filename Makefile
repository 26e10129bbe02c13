# albpixelfront

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/albpixelfront.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
DRAWN := $(basename $(notdir $(wildcard layout/[a-z]*.py)))
DRAWN := $(filter-out picture drawing channel spacing,$(DRAWN))

.PHONY: typ test unit signoff layout spacing extract pictures corners crossings mc mismatch spread hysteresis headroom model-parameters totspread schematic datasheet clean

# whole channel at typical
typ:
	$(SIGNOFF) sim $(CONFIG) hit noise power --corner tt

# what CI runs: the unit tests beside the layout, then the sign-off
test:
	$(MAKE) -j2 unit layout
	$(MAKE) spacing
	$(MAKE) signoff

# the drawn blocks, then the channel from them: build/gds/CELL.gds
layout:
	@mkdir -p build/gds
	@for cell in $(DRAWN) channel; do \
	  echo "layout $$cell"; \
	  $(KLAYOUT) -zz -r layout/$$cell.py || exit 1; \
	done

# the kit's wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f) on every drawn
# cell and the channel, which the kit's deck that signoff's drc check runs
# can miss between two wide lines (layout/spacing.py)
spacing:
	$(KLAYOUT) -zz -rd cells="$(DRAWN) channel" -r layout/spacing.py

# extraction of the drawn blocks and the channel, the wiring between blocks,
# then hit and noise at tt on the extracted channel
extract: layout
	@for cell in $(DRAWN) channel; do \
	  $(SIGNOFF) extract signoff/$$cell.toml || exit 1; \
	done
	$(PYTHON) -m albpixelfront.wiring
	$(SIGNOFF) sim $(CONFIG) hit noise --corner tt --samples 0

# small pictures of the drawn blocks in docs/
pictures: layout
	@for cell in $(DRAWN) channel; do \
	  $(KLAYOUT) -zz -rd cell=$$cell -r layout/picture.py || exit 1; \
	done

# one worker a core that this process may run on: pytest-xdist's "auto" counts
# the machine's physical cores where psutil is installed, which taskset and a
# CI runner's cgroup do not change
CORES := $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))' 2>/dev/null || echo 2)
unit:
	$(PYTHON) -m pytest -q -n $(CORES) tests

# the channel's configuration in the background, the small ones beside it:
# the channel's run is bound by its cores, and the others fill its tail.
# signoff run with no -j takes the cores of the process's CPU affinity
# (os.sched_getaffinity), so under taskset -c 0,1 each of the two runs two
# tools at a time on those two cores
signoff:
	@mkdir -p build
	@echo "signoff run $(CONFIG) (its report follows the others)"
	@$(SIGNOFF) run $(CONFIG) > build/signoff-channel.log 2>&1 & channel=$$!; \
	status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	wait $$channel || status=1; \
	echo "signoff run $(CONFIG)"; \
	cat build/signoff-channel.log; \
	exit $$status
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every transistor row's bench at the four corners: docs/records/corners.md
corners:
	$(PYTHON) -m albpixelfront.records corners

# the crossings that no locked corner runs: docs/records/crossings.md
crossings:
	$(PYTHON) -m albpixelfront.records crossings

# fixed-seed mismatch run, 100 samples at tt: docs/records/mismatch.md
mc mismatch:
	$(PYTHON) -m albpixelfront.records mismatch

# threshold spread by matched group, 20 samples at tt: docs/records/spread.md
spread:
	$(PYTHON) -m albpixelfront.records spread

# double firing with input noise, 20 hits each of 2000 and 10000 e-: docs/records/hysteresis.md
hysteresis:
	$(PYTHON) -m albpixelfront.records hysteresis

# operating-point headroom at the corners and at fast devices hot
headroom:
	$(PYTHON) -m albpixelfront.headroom docs/headroom.md

clean:
	rm -rf build

# the datasheet from its own runs: docs/datasheet.md and docs/datasheet/*.png
# (trim's 30 samples on DATASHEET_CORES cores beside the other runs in turn;
# needs matplotlib, build/gds from make layout and the model's parameters)
DATASHEET_CORES ?= 6
datasheet:
	$(PYTHON) -m albpixelfront.datasheet --signoff $(SIGNOFF) --cores $(DATASHEET_CORES)

# the model's parameters at the four corners: albpixelfront/model_parameters.json
# (a row the run misses still leaves the parameters; the collector fails on
# a corner that wrote none)
model-parameters:
	@for corner in tt slow_cold slow_hot fast_cold; do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out build/model_$$corner \
	    || echo "model-parameters: signoff sim at $$corner missed a row; its parameters are collected all the same"; \
	done
	$(PYTHON) -m albpixelfront.model_bench --collect albpixelfront/model_parameters.json \
	  build/model_tt build/model_slow_cold build/model_slow_hot build/model_fast_cold \
	  --run "signoff sim $(CONFIG) model on commit $$(git describe --always --dirty)"

# time over threshold from each mismatch sample's return current, 30 samples at tt: docs/records/totspread.md
totspread:
	$(PYTHON) -m albpixelfront.records totspread

# every transistor row's bench at the four corners on the schematic: docs/records/schematic.md and .csv
schematic:
	$(PYTHON) -m albpixelfront.records schematic

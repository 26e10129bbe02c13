# albpixelfront

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/albpixelfront.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ test unit signoff corners crossings mc spread headroom clean

# whole channel at typical
typ:
	$(SIGNOFF) sim $(CONFIG) hit noise power --corner tt

# what CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every transistor row's bench at the four corners: docs/records/corners.md
corners:
	$(PYTHON) -m albpixelfront.records corners

# the crossings that no locked corner runs: docs/records/crossings.md
crossings:
	$(PYTHON) -m albpixelfront.records crossings

# fixed-seed mismatch run, 100 samples at tt: docs/records/mismatch.md
mc:
	$(PYTHON) -m albpixelfront.records mismatch

# threshold spread by matched group, 20 samples at tt: docs/records/spread.md
spread:
	$(PYTHON) -m albpixelfront.records spread

# operating-point headroom at the corners and at fast devices hot
headroom:
	$(PYTHON) -m albpixelfront.headroom docs/headroom.md

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Makefile  verity-beat benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/verity_beat.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
RUNS    := build/signoff/verity_beat.sim

.PHONY: all beat pairlaw layout layout-png test check clean

all: beat

# main job: the 500 MHz beat at typical
beat:
	mkdir -p build
	signoff sim $(CONFIG) beat --corner typical | tee build/beat.txt
	@grep -hE '^(beat_mhz|if_dbm|cg_db) = ' $(RUNS).beat/spec/beat/typical/*.log

# squaring pair alone against square law, every corner
pairlaw:
	signoff sim $(CONFIG) pairlaw --corner typical,slow_cold,slow_hot,fast_hot

# drawn core from the kit's cells, and its picture
layout:
	$(PYTHON) layout/core.py

layout-png: layout
	$(PYTHON) layout/png.py build/layout/core.gds doc/core_layout.png

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

# ----------------------------------------------------------------------------
# Makefile  verity-beat benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/verity_beat.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
RUNS    := build/signoff/verity_beat.sim

# The kit's PCell library writes a fixed file in the temporary folder while it
# loads, so each checkout draws with its own to keep parallel runs apart.
LAYOUT_TMP := $(CURDIR)/build/tmp

comma := ,

# S11 curves at the four corners, and the PNGs whose records are committed
S11_RUNS    := build/signoff/s11curve
S11_CORNERS := typical,slow_cold,slow_hot,fast_hot
S11_NOTE    := made by make s11curve: signoff sim $(CONFIG) s11 --corner $(S11_CORNERS), extracted core
PLOTS       := s11 sweep ifresponse rx gain band safe

# model records beside the transistor figures of the last signoff run
SIGNOFF_RUN  := build/signoff/verity_beat
RECORD_NOTE   = of signoff run $(SIGNOFF_RUN) at commit $$(git rev-parse --short HEAD), core extracted

# LO leak over mismatch samples at typical
LEAK_RUNS    := build/signoff/leak
LEAK_SAMPLES := 32
LEAK_COMMAND := signoff sim $(CONFIG) beat --corner typical --samples $(LEAK_SAMPLES) -j 2 --out $(LEAK_RUNS)

CROSSING_RUNS    := build/signoff/crossings
CROSSING_BENCHES := s11 beat power startup stability ifbw lna rx
CROSSINGS        := slow_cold_bcs,slow_hot_wcs,fast_hot_low_vcc,fast_cold_wcs

# crossing corners beside the locked four, written into build/
define CROSSINGS_TOML
include = "$(CONFIG)"

[[corner]]
name    = "slow_cold_bcs"
process = "ss"
vdd     = 1.425
temp    = 0
res     = "bcs"
cap     = "bcs"
hbt     = "wcs"

[[corner]]
name    = "slow_hot_wcs"
process = "ss"
vdd     = 1.425
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "fast_hot_low_vcc"
process = "ff"
vdd     = 1.425
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[corner]]
name    = "fast_cold_wcs"
process = "ff"
vdd     = 1.575
temp    = 0
res     = "wcs"
cap     = "wcs"
hbt     = "bcs"
endef
export CROSSINGS_TOML

.PHONY: all beat pairlaw leak layout layout-png rf-feed crossings s11curve sweep ifresponse rxcurve safeinput range plots test test-model check clean

all: beat

# main job: the 500 MHz beat at typical
beat: layout
	signoff sim $(CONFIG) beat --corner typical > build/beat.txt; status=$$?; \
	cat build/beat.txt; exit $$status
	@grep -hE '^(beat_mhz|if_dbm|cg_db) = ' $(RUNS).beat/spec/beat/typical/*.log

# squaring pair alone against square law, every corner
pairlaw: layout
	signoff sim $(CONFIG) pairlaw --corner typical,slow_cold,slow_hot,fast_hot

# drawn core from the kit's cells, and its picture
layout:
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) $(PYTHON) layout/core.py

layout-png: layout
	TMPDIR=$(LAYOUT_TMP) $(PYTHON) layout/png.py build/layout/core.gds doc/core_layout.png

# LO leak of every mismatch sample, run once and never in CI
# The record is written only when every sample has its figure.
leak: layout
	mkdir -p doc
	$(LEAK_COMMAND); status=$$?; \
	$(PYTHON) tools/records.py leak --run $(LEAK_RUNS) --samples $(LEAK_SAMPLES) \
	  --note "made by make leak: $(LEAK_COMMAND) at commit $(shell git describe --always --dirty), core extracted" \
	  && exit $$status

# each rf input's wiring capacitance from the extracted core, and its computed resistance
rf-feed: layout
	signoff extract signoff/core.toml core
	TMPDIR=$(LAYOUT_TMP) $(PYTHON) layout/core.py --extracted build/extracted/core.spice

# each block's shortest bench at the crossings, run once and never in CI
# The CSV is written even when a row misses, and make then fails.
crossings: layout
	mkdir -p build doc
	printf '%s\n' "$$CROSSINGS_TOML" > build/crossings.toml
	signoff validate build/crossings.toml
	signoff sim build/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 \
	  --out $(CROSSING_RUNS) > build/crossings.txt 2>&1; status=$$?; \
	cat build/crossings.txt; \
	{ echo "# made by make crossings: spec/values.csv of signoff sim build/crossings.toml, core extracted"; \
	  cat $(CROSSING_RUNS)/spec/values.csv; } > build/crossings.csv && \
	cp build/crossings.csv doc/crossings.csv && exit $$status

# S11 against frequency at every corner, run once and never in CI
# The CSV is written even when the row misses, and make then fails.
s11curve: layout
	mkdir -p build doc
	signoff sim $(CONFIG) s11 --corner $(S11_CORNERS) -j 2 --out $(S11_RUNS); status=$$?; \
	$(PYTHON) tools/plots.py s11csv --out doc/s11.csv --note "$(S11_NOTE)" \
	  $(addprefix $(S11_RUNS)/spec/s11/,$(subst $(comma), ,$(S11_CORNERS))) && exit $$status

# IF output against input power, transistors and model, every corner
# Both read a finished signoff run, and a corner that fails is written into
# the CSV before make fails.
sweep:
	$(PYTHON) tools/records.py sweep --run $(SIGNOFF_RUN) \
	  --note "made by make sweep: transistors from the p1db bench's sweep.csv and P1dB $(RECORD_NOTE); model from that run's model.params, -45 to -10 dBm"; \
	status=$$?; $(PYTHON) tools/plots.py png sweep && exit $$status

# IF response against beat frequency, model and transistor chain
ifresponse:
	$(PYTHON) tools/records.py ifresponse --run $(SIGNOFF_RUN) \
	  --note "made by make ifresponse: model from model.params $(RECORD_NOTE), at -35 dBm per tone; transistors from the model bench's AC run of the chain from x_sq to the output"; \
	status=$$?; $(PYTHON) tools/plots.py png ifresponse && exit $$status

# receiver S11, LNA gain against frequency and the gain law, from the lna bench's runs
RX_CORNERS := typical slow_cold slow_hot fast_hot

rxcurve:
	$(PYTHON) tools/plots.py rxcsv $(addprefix $(SIGNOFF_RUN)/spec/lna/,$(RX_CORNERS)) \
	  --note "made by make rxcurve: the lna bench's curves $(RECORD_NOTE)" && \
	$(PYTHON) tools/plots.py gaincsv $(addprefix $(SIGNOFF_RUN)/spec/lna/,$(RX_CORNERS)) \
	  --note "made by make rxcurve: the lna bench's gain law and band $(RECORD_NOTE)"; \
	status=$$?; $(PYTHON) tools/plots.py png rx gain band && exit $$status

# largest input per tone that keeps every LNA VCE within 1.5 V, against vgc
# at fast_hot, run once and never in CI
SAFE_RUNS := build/signoff/safeinput

safeinput: layout
	mkdir -p doc
	signoff sim $(CONFIG) safeinput --corner fast_hot --out $(SAFE_RUNS)
	{ echo "# made by make safeinput: signoff sim $(CONFIG) safeinput --corner fast_hot at commit $$(git rev-parse --short HEAD), core extracted"; \
	  cat $(SAFE_RUNS)/spec/safeinput/fast_hot/safeinput.csv; } > doc/safeinput.csv

# SNR edge of the input range at vgc = 0 from the rx bench, every corner, run
# once and never in CI; the full-gain edges and both departures come from
# signoff run (rx, lnap1db and mingain)
RANGE_RUNS := build/signoff/range

range: layout
	signoff sim $(CONFIG) rx --corner $(S11_CORNERS) --at vgc_v=0 -j 2 --out $(RANGE_RUNS)

plots:
	$(PYTHON) tools/plots.py png $(PLOTS)

# the model tests once, through test-model
test: test-model
	$(PYTHON) -m pytest -q tests --ignore=tests/test_model.py

# real-number model in Icarus and Verilator, built under build/model
test-model:
	$(PYTHON) -m pytest -q tests/test_model.py

check: test-model test layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

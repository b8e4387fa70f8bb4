PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml

.PHONY: all cells decks check-layout signoff pelgrom ota-model tgate-cold crossings fault-draw tables test clean

all: check-layout signoff pelgrom ota-model

cells:
	$(PYTHON) -m mirscap.primitives.library --gds build/gds --spice build/spice

decks:
	$(PYTHON) benches/mim_deck.py --output build/benches/mim.sp

# The file list comes from the library, so a cell that was not written fails as a missing GDS.
LIBRARY_GDS = $$($(PYTHON) -m mirscap.primitives.library --list | sed 's|.*|build/gds/&.gds|')

check-layout: cells
	$(PYTHON) -m mirscap.checks.layout $(LIBRARY_GDS)

# A score of the layout check outside CI, never a gate. Ring gaps and dropped dummies are drawn at random
# in copies of the built cells. The seed is checked when the Makefile is read, so nothing is built without one.
ifneq ($(filter fault-draw,$(MAKECMDGOALS)),)
ifeq ($(SEED),)
$(error fault-draw needs a seed, as in make fault-draw SEED=7)
endif
endif

fault-draw: cells
	$(PYTHON) -m mirscap.checks.fault_draw --seed $(SEED) $(LIBRARY_GDS)

# OPEN exits 0 and FAIL or ERROR exit non-zero, so the loop stops on the first failing configuration.
signoff: cells decks
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config > build/$$name.signoff.txt 2>&1; status=$$?; \
		cat build/$$name.signoff.txt; \
		if [ $$status -ne 0 ]; then echo "make: signoff run $$config failed ($$status)"; exit 1; fi; \
		tail -n 1 build/$$name.signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "make: no verdict line from $$config"; exit 1; }; \
	done
	@echo "== signoff/pending"
	@grep -vE '^\s*(#|$$)' signoff/pending

# The pair's Monte Carlo spread against the Pelgrom estimate, on the samples of the sign-off run itself.
pelgrom: signoff
	$(PYTHON) benches/pair_pelgrom.py build/signoff/primitives/spec/values.csv

# The OTA hand model of the committed sizes at every corner of the integrator limits. It exits non-zero
# when a locked row or a headroom check misses at any corner.
ota-model:
	$(PYTHON) -m mirscap.model.ota

# The switch bench once at the integrator's cold corners, outside CI, for the transmission gate note.
tgate-cold: cells
	$(SIGNOFF) sim benches/tgate_cold.toml tgate --corner ss_cold,sf_cold,fs_cold

# Every primitive bench once at the four crossings, outside CI, for the crossings note. signoff sim exits
# non-zero when a run fails or a figure misses its row, and every bench runs before the target fails.
CROSSINGS = ss_cold_typical,ff_hot_low_vdd,ss_cap_low,ff_cap_high
CROSSING_BENCHES = mim pair mirror tgate

crossings: cells decks
	@mkdir -p build
	@status=0; for bench in $(CROSSING_BENCHES); do \
		echo "== signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS)"; \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) > build/crossings.$$bench.txt 2>&1 || status=1; \
		cat build/crossings.$$bench.txt; \
	done; \
	if [ $$status -ne 0 ]; then echo "make: a crossing run failed or missed its row"; fi; \
	exit $$status

# Every committed device table of mirscap/model/tables, one ngspice run a device and length.
tables:
	$(PYTHON) -m mirscap.model.tables

test:
	$(PYTHON) -m pytest -q
	$(MAKE) all

clean:
	rm -rf build

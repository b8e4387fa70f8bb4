PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml

.PHONY: all cells decks layout-check signoff pelgrom tgate-cold test clean

all: layout-check signoff pelgrom

cells:
	$(PYTHON) -m mirscap.primitives.library --gds build/gds --spice build/spice

decks:
	$(PYTHON) benches/mim_deck.py --output build/benches/mim.sp

layout-check: cells
	$(PYTHON) -m mirscap.checks.layout build/gds/*.gds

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

# The switch bench once at the integrator's cold corners, outside CI, for the transmission gate note.
tgate-cold: cells
	$(SIGNOFF) sim benches/tgate_cold.toml tgate --corner ss_cold,sf_cold,fs_cold

test:
	$(PYTHON) -m pytest -q
	$(MAKE) all

clean:
	rm -rf build

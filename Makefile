PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/primitives.toml signoff/integrator.toml

.PHONY: all cells layouts netlists decks check-layout signoff schematic-run extracted-compare pelgrom ota-model ota-compare ota-op tgate-cold crossings fault-draw tables test clean mc size sizing-compare

all: check-layout signoff pelgrom ota-model ota-compare sizing-compare extracted-compare

cells:
	$(PYTHON) -m mirscap.primitives.library --gds build/gds --spice build/spice

# The OTA and the CMFB are drawn from the sizes file that the schematics read.
layouts:
	$(PYTHON) -m mirscap.layout.ota --gds build/gds/ota.gds
	$(PYTHON) -m mirscap.layout.cmfb --gds build/gds/cmfb.gds

# xschem waits on its prompt without -q and needs a writable HOME, so it gets one under build.
XSCHEM = HOME=$(CURDIR)/build/xschem_home xschem -n -x -q -s --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	--tcl "source xschem/sizes.tcl; set top_is_subckt 1" --netlist_path build/spice
SCHEMATICS = ota cmfb

netlists:
	@mkdir -p build/spice build/xschem_home
	@for cell in $(SCHEMATICS); do \
		rm -f build/spice/$$cell.spice; \
		$(XSCHEM) --netlist_filename $$cell.spice xschem/$$cell.sch </dev/null || exit 1; \
		test -s build/spice/$$cell.spice || { echo "make: xschem wrote no netlist of $$cell"; exit 1; }; \
	done
	$(PYTHON) -m mirscap.checks.netlist build/spice $(SCHEMATICS)
	$(PYTHON) -m mirscap.model.ota --params build/spice/ota_bias.spice

decks:
	$(PYTHON) benches/mim_deck.py --output build/benches/mim.sp

# The file list comes from the library, so a cell that was not written fails as a missing GDS.
LIBRARY_GDS = $$($(PYTHON) -m mirscap.primitives.library --list | sed 's|.*|build/gds/&.gds|')
LAYOUT_GDS = build/gds/ota.gds build/gds/cmfb.gds

check-layout: cells layouts
	$(PYTHON) -m mirscap.checks.layout $(LIBRARY_GDS) $(LAYOUT_GDS)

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
signoff: cells layouts netlists decks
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
	@grep -vE '^\s*$$' signoff/pending

# The pair's Monte Carlo spread against the Pelgrom estimate, on the samples of the sign-off run itself.
pelgrom: signoff
	$(PYTHON) benches/pair_pelgrom.py build/signoff/primitives/spec/values.csv

# The OTA hand model of the committed sizes at every corner of the integrator limits. It exits non-zero
# when a locked row or a headroom check misses at any corner.
ota-model:
	$(PYTHON) -m mirscap.model.ota

# The sign-off run judges the extracted cells, so the comparisons with the hand model and with the sizing
# study read the same benches run on the schematics. signoff sim exits non-zero when a figure misses a stretch
# row (the OTA's current does), so its exit is not taken. A run that failed leaves its figures missing, and
# each comparison then fails on them.
SCHEMATIC_BENCHES = loop cmfb step ota_noise ota_offset

schematic-run: netlists decks
	-$(SIGNOFF) sim signoff/integrator.toml $(SCHEMATIC_BENCHES) --schematic --out build/schematic > build/schematic.txt 2>&1
	@tail -n 3 build/schematic.txt

# The OTA's simulated figures on the schematic beside the hand model's, at every corner (doc/ota.md).
ota-compare: schematic-run
	$(PYTHON) benches/ota_compare.py build/schematic/spec

# The OTA-level figures on the schematic against the extracted cells of the sign-off run. It fails where
# extraction costs more than 5 degrees of phase margin or 2 dB of DC gain at a corner.
extracted-compare: signoff schematic-run
	$(PYTHON) benches/extracted_compare.py build/schematic/spec/values.csv build/signoff/integrator/spec/values.csv

# The OTA's operating point at every corner with the summing nodes at VCMI - 0.1 V and VCMI + 0.1 V.
ota-op: netlists
	$(PYTHON) -m mirscap.model.ota_op

# The switch bench once at the integrator's cold corners, outside CI, for the transmission gate note.
tgate-cold: cells
	$(SIGNOFF) sim benches/tgate_cold.toml tgate --corner ss_cold,sf_cold,fs_cold

# Every primitive bench, and the OTA's loop and cmfb benches, once at the four crossings, outside CI, for the
# crossings note and the OTA and CMFB note. signoff sim exits
# non-zero when a run fails or a figure misses its row, and every bench runs before the target fails.
CROSSINGS = ss_cold_typical,ff_hot_low_vdd,ss_cap_low,ff_cap_high
CROSSING_BENCHES = mim pair mirror tgate
OTA_CROSSING_BENCHES = loop cmfb

crossings: cells layouts netlists decks
	@mkdir -p build
	@status=0; for bench in $(CROSSING_BENCHES); do \
		echo "== signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS)"; \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) > build/crossings.$$bench.txt 2>&1 || status=1; \
		cat build/crossings.$$bench.txt; \
	done; \
	for bench in $(OTA_CROSSING_BENCHES); do \
		echo "== signoff sim benches/crossings_ota.toml $$bench --corner $(CROSSINGS)"; \
		$(SIGNOFF) sim benches/crossings_ota.toml $$bench --corner $(CROSSINGS) > build/crossings.$$bench.txt 2>&1 || status=1; \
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

# The ota_offset bench at 300 Monte Carlo samples at tt, outside CI, and doc/ota_offset_mc.md from its runs:
# samples, mean, sigma, both 3 sigma ends, the seeds and the hand model's sigma, for all 300 and for
# samples 1 to 30, the seeds of the sign-off run. The writer fails on a missing file,
# an unreadable line or a sample count other than 300, and then leaves the report as it was.
mc: netlists
	$(SIGNOFF) sim signoff/integrator.toml ota_offset --samples 300
	$(PYTHON) benches/offset_report.py build/signoff/integrator.sim.ota_offset --samples 300 --first 30 --hand-model \
		--output doc/ota_offset_mc.md --command "make mc: $(SIGNOFF) sim signoff/integrator.toml ota_offset --samples 300"

# The sizing study, outside CI: a fixed count of optuna trials from a seed, each netlisting its own sizes and
# running the loop, cmfb, step and ota_noise benches and the operating points at every corner, then the CMFB
# capacitors and the replica trim of the best trials. It writes the chosen sizes into mirscap/model/ota_sizes.toml
# and the records of doc/ota_sizing.
ifneq ($(filter size,$(MAKECMDGOALS)),)
ifeq ($(TRIALS)$(SEED),)
$(error size needs a trial count and a seed, as in make size TRIALS=60 SEED=1)
endif
endif

size:
	@test -n "$(TRIALS)" -a -n "$(SEED)" || { echo "make: size needs both TRIALS and SEED"; exit 1; }
	$(PYTHON) -m mirscap.sizing.study --trials $(TRIALS) --seed $(SEED)
	$(PYTHON) -m mirscap.sizing.centre --seed $(SEED)
	$(PYTHON) -m mirscap.sizing.report --seed $(SEED) --output doc/ota_sizing

# The study's record of the chosen point against the same benches on the schematic at tt and sf_cold, within
# 1 %, and its settling figure against the hand calculation at tt, within 15 %.
sizing-compare: schematic-run
	$(PYTHON) -m mirscap.sizing.compare doc/ota_sizing/chosen.csv build/schematic/spec/values.csv

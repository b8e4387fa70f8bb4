# mirscap

mirscap is the first integrator of the audio delta-sigma modulator in a digital MEMS microphone readout, on sky130. Its gain against the DAC is set by triple sampling (2M + 1 with C_S = M·C_DAC), so the readout needs no PGA. Every layout is drawn by the project's own klayout.db generators, and each generator writes the GDS and the SPICE netlist for LVS from the same arguments.

The primitive library is being built first. It holds the common-centroid MiM capacitor array, the p-tap guard ring, the deep n-well ring, the interdigitated differential pair, the ratioed current mirror and the transmission gate with half-size dummies, the pair and the mirror in both nfet_01v8 and pfet_01v8, with their design notes in doc. A ring alone holds no device, so each ring size is signed off as a test cell (test_ptap_ring_{w}x{h}, test_dnw_ring_{w}x{h}) that draws the ring around one nfet whose body it is. The OTA has a hand model (doc/ota_hand_model.md) that reads device tables made by ngspice from the kit's models at every corner of the integrator limits, and a search over it that gives the start of the sizing study. The study (doc/ota_sizing.md) is an optuna search over the simulated benches at every corner. The OTA and its switched-capacitor CMFB are xschem schematics whose sizes come from the study's sizes file. Their layouts are stacks of those primitives' rows about one axis (mirscap/layout), drawn from the same sizes file, and `signoff run signoff/integrator.toml` judges the OTA's locked rows on the extracted cells at every corner (doc/ota.md). The bootstrapped switch and the integrator itself are still open, and `signoff/pending` lists every item that is not built or not met.

## Set-up

On a fresh machine with the tools below:

```
make          # builds every layout, netlist and generated deck, runs the layout check and `signoff run` on each configuration, prints signoff/pending, compares the pair's Monte Carlo spread with its Pelgrom estimate, prints the OTA hand model, runs the OTA's benches on the schematics and compares them with the sizing study's chosen point and with the extracted cells
make test     # pytest, then make
make crossings      # each primitive bench, and the OTA's loop and cmfb benches on the extracted cells, once at the four crossing corners, outside CI (crossings note, doc/ota.md)
make check-layout   # the layout check alone, on every cell of the library and the assembled ota and cmfb (doc/layout_check.md)
make fault-draw SEED=7   # ring gaps and dropped dummies drawn at random in copies of the cells, scored by the layout check, outside CI
make tables   # rebuilds the committed device tables of mirscap/model/tables at every integrator corner
make ota-model   # the OTA hand model of mirscap/model/ota_sizes.toml at every integrator corner (part of make)
make netlists    # the xschem netlists of the ota and cmfb schematics, checked against their symbols
make layouts     # the GDS of the ota and cmfb cells from mirscap/model/ota_sizes.toml
make ota-compare # the OTA's simulated figures on the schematic beside the hand model's (part of make)
make extracted-compare # the OTA-level figures on the schematic against the extracted cells of the last sign-off run; fails past 5 degrees of phase margin or 2 dB of gain lost (part of make)
make ota-op      # the OTA's operating point at every corner, summing nodes at VCMI -/+ 0.1 V and outputs at both ends of their range
make size TRIALS=60 SEED=1    # the sizing study, outside CI: the trials, then the CMFB capacitors and replica trim of the best ones, written to mirscap/model/ota_sizes.toml and the records in doc/ota_sizing
make sizing-compare   # the study's chosen point against the same benches on the schematic at tt and sf_cold, and its settling against a hand calculation (part of make)
make mc          # the OTA offset bench at 300 Monte Carlo samples, outside CI, written to doc/ota_offset_mc.md
```

CI runs `.ci/run`, which makes a Python 3.11 virtual environment in `build/venv`, installs `requirements.txt` into it and calls `make test`. It takes `python3.11` where one is on the PATH, or else `python3` if that is 3.11, and stops with a message where neither is. Every package of the stack installs from PyPI at the pinned version, so none has a stand-in.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows over corners, and the faults |
| ngspice, Magic, Netgen, KLayout | called by `signoff` and by the benches |
| xschem | netlists the schematics in batch |
| sky130A under `$PDK_ROOT` | layers, rules and models |
| Python 3.11 | generators, checks and post-processing (numpy, scipy, optuna, spicelib, klayout, gdstk, pytest, pinned in `requirements.txt`) |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which is the state of the library while it is being built.

## Repository

| folder | contents |
|---|---|
| mirscap/primitives | layer and rule table, the generators, and the list of cells built at every size |
| mirscap/checks | the netlist check of the xschem netlists, the layout check for closed rings, complete dummy rings, the finger order of pairs and mirrors, the dummies of the transmission gate and shapes on layers that a cell kind never holds, and the wiring balance of differential nets in an extracted netlist |
| xschem | schematics and symbols of the ota and cmfb, and the Tcl that reads their sizes |
| mirscap/model | the Pelgrom estimate of a pair's offset from the kit's mismatch model, the device tables at every integrator corner and their generator, the OTA hand model with its search and its sizes, and the OTA operating-point check |
| mirscap/sizing | the optuna sizing study over the simulated benches, its records and the comparison of its chosen point with the sign-off run |
| benches | ngspice decks, their post-processing scripts, and the generator of the mim deck |
| signoff | configurations, the locked limits and the pending list |
| tests | pytest, with cases/, fixtures/ and faults/ |
| doc | design notes and the design review table |

benches/mim.sp is written by benches/mim_deck.py from the integrator array's group list, and sign-off compares the committed deck with a fresh one.

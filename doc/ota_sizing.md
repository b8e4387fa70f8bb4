# OTA sizing study

The OTA's sizes come from an optuna study over the simulated benches, not from the hand model. The hand model (doc/ota_hand_model.md) gives the start and bounds the search, and `signoff run signoff/integrator.toml` judges the chosen design at every corner, not the study.

## Study

`make size TRIALS=N SEED=S` runs `python -m mirscap.sizing.study --trials N --seed S` and then `python -m mirscap.sizing.report --seed S`, which writes the records in doc/ota_sizing. The study is a TPE sampler of optuna seeded with S, kept in a journal file under build/sizing/seed_S, with a fixed count of trials. Every run starts a fresh journal. The first trial is the hand model's point, mirscap/model/ota_hand_sizes.toml. At the end, the chosen trial's sizes are written to mirscap/model/ota_sizes.toml, the file that xschem/sizes.tcl reads for both schematics, with a first line that names the command, the seed and the trial.

Each trial writes its sizes and bias levels into a folder of its own (build/sizing/seed_S/trial_NNNN), netlists the ota and cmfb schematics there with xschem in batch (xschem/sizes.tcl reads the file named in MIRSCAP_SIZES), checks the netlists as `make netlists` does, and runs batch ngspice with one thread a run and as many runs at once as there are cores. The benches are the sign-off decks themselves, made runnable at a corner with the kit header that signoff writes.

| stage | runs at every corner | targets judged |
|---|---|---|
| first | the operating point at VCMI ± 0.1 V (DR12) and at both ends of the output range (DR13), the loop bench | DC gain, phase margin of the differential and common-mode loops at code 0, every device 50 mV above Vdsat, the tail within 10 % of its design current, the held outputs within 1 mV |
| second | the cmfb, step and ota_noise benches | settling at code 6, OTA plus CMFB current from VDDA, common-mode error at the end of P1 and of P2 |

A trial runs its second stage only while the summed miss of its first stage is no larger than that of the best complete trial so far, since it could never be chosen. Its second-stage targets then read as met, beside first-stage misses that already rule it out. A trial whose netlist or simulation fails, or whose output lacks a figure or holds one that is not a finite number, is a failed trial. optuna keeps it out of the sampler and the pick never sees it. A run that is still going after 300 s, about six times the longest run, fails the trial in the same way.

### Search space

The variables are the fingers of every device of the hand model's search, the lengths that the hand model may give each device, VCMI in steps of 2 mV, and the trim of the CMFB replica. Each device's fingers run from half to twice the hand model's point, inside the hand model's own range, and VCMI from 60 mV below to 60 mV above it. The replica runs at the sink's current density times the trim, from 1.00 to 1.40, because the CMFB's switches leave a charge on VBIAS that the replica must take up (doc/ota.md). The hand model's replica of 4.7 µm is a trim of 1.17.

### Targets

The targets are the project's own, well inside the locked rows, and each must hold at all 11 corners.

| figure | target | locked row |
|---|---|---|
| DC gain | at least 70 dB | 60 dB |
| phase margin, code 0 | at least 70° | 60° |
| settling at code 6, step bench | at most 110 ns | 140 ns (integrator) |
| OTA plus CMFB from VDDA | at most 75 µA | 150 µA (integrator) |
| common-mode error, end of P1 and P2 | within ±5 mV | ±5 mV (integrator, stretch) |
| every device above Vdsat | at least 50 mV | |

Each trial's constraint value is its worst miss over the corners divided by the target. The study minimises the worst current over the corners. The chosen trial is the feasible one of least current, or, where none is feasible, the complete trial of least summed miss.

## Results

RESULTS

## The step bench

The step bench (benches/step.sp) holds two copies of the OTA and CMFB, each in a bench-level integrator at code 6 with kit MiM capacitors for C_DAC and C_S (10 units together), C_I (16 units), the summing-node wiring and the next stage, and 500 Ω bench switches that follow the clock table, P3 included. A preset packet in period 6 walks one copy to OUTP = 0.65 V and the other to OUTP = 1.15 V, and the measured packet in period 9 steps each 0.2 V a side back inward, the largest step of 0.4 V differential. ota_settling_ns runs from the rise of P2 to the last time in P2 that the differential output enters the band of 0.1 % of the step about its value at the end of the following P1. The two copies are mirror images, so their differential figures agree exactly without mismatch. The slew rate of each direction is the mean slope of one output from 2 ns to 12 ns after P3 opens in the preset packet, which goes beyond the pair's linear range. The slew time is the time from the release of P3 until the differential output of the measured packet moves at less than half its largest rate.

At the start of P1 the CMFB's capacitors meet the unequal outputs and kick them about 5 mV apart, and the loop takes that back within 15 ns, so the search for the band stops at the fall of P2. An output still outside the band there voids the run.

HAND

## Open items

OPEN

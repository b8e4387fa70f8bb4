# OTA sizing study

The OTA's sizes come from an optuna study over the simulated benches, not from the hand model. The hand model (doc/ota_hand_model.md) gives the start and bounds the search, and `signoff run signoff/integrator.toml` judges the chosen design at every corner, not the study.

## Study

`make size TRIALS=N SEED=S` runs `python -m mirscap.sizing.study --trials N --seed S` and then `python -m mirscap.sizing.report --seed S`, which writes the records in doc/ota_sizing. The study is a TPE sampler of optuna seeded with S, kept in a journal file under build/sizing/seed_S, with a fixed count of trials. Every run starts a fresh journal. The first trial is the hand model's point, mirscap/model/ota_hand_sizes.toml. At the end, the chosen trial's sizes are written to mirscap/model/ota_sizes.toml, the file that xschem/sizes.tcl reads for both schematics, with a first line that names the command, the seed and the trial.

Each trial writes its sizes and bias levels into a folder of its own (build/sizing/seed_S/trial_NNNN), netlists the ota and cmfb schematics there with xschem in batch (xschem/sizes.tcl reads the file named in MIRSCAP_SIZES), checks the netlists as `make netlists` does, and runs batch ngspice with one thread a run and as many runs at once as there are cores. The benches are the sign-off decks themselves, made runnable at a corner with the kit header that signoff writes.

| stage | runs at every corner | targets judged |
|---|---|---|
| first | the operating point at VCMI ± 0.1 V (DR12) and at both ends of the output range (DR13), the loop bench | DC gain, phase margin of the differential and common-mode loops at code 0, every device 50 mV above Vdsat, the tail within 10 % of its design current, the held outputs within 1 mV, the offset estimate, each sink's current against the tail's |
| second | the cmfb, step and ota_noise benches | settling at code 6, OTA plus CMFB current from VDDA, common-mode error at the end of P1 and of P2, in-band noise at the OTA input |

A trial runs its second stage only while the summed miss of its first stage is no larger than that of the best complete trial so far, since it could never be chosen. Its second-stage targets then read as met, beside first-stage misses that already rule it out. A trial whose netlist or simulation fails, or whose output lacks a figure or holds one that is not a finite number, is a failed trial. optuna keeps it out of the sampler and the pick never sees it. A run that is still going after 300 s, about six times the longest run, fails the trial in the same way.

### CMFB capacitors and replica trim

The common-mode error follows the replica's current error, and a sampled trim seldom puts it inside ±5 mV at every corner. Long sinks also load VCMC with their gates, so the 50 fF sense capacitors couple too little of a common-mode error onto it to take the error back within the bench's ten periods, and the error then spreads with the corner. After the trials, `python -m mirscap.sizing.centre --seed S` therefore takes the two complete trials of least summed miss with the common-mode error left out, and runs each with the CMFB's MiM capacitors at 5 µm and at 8 µm a side. For each it runs the cmfb bench at every corner at the trial's trim and 0.05 above it, moves the trim along that line to where the middle of the errors' span at the ends of P1 and P2 is zero, and runs the whole trial again there. The pick among these runs follows the same rule as the study's, and its sizes, capacitors and trim are written to the sizes file.

### Search space

The variables are the fingers of every device of the hand model's search, the lengths that the hand model may give each device (the sinks and the pfet sources up to 10 µm, where the device tables end), VCMI in steps of 2 mV, and the trim of the CMFB replica. The replica's cascode follows the nfet cascode's current density. After the hand model's point, four more starts are enqueued: that point with the sink at 4, 6, 8 and 10 µm and 34 fingers, the top of its range, which the noise budget points to. Each device's fingers run from half to twice the hand model's point, inside the hand model's own range, and VCMI from 60 mV below to 60 mV above it. The replica runs at the sink's current density times the trim, from 1.00 to 1.40, because the CMFB's switches leave a charge on VBIAS that the replica must take up (doc/ota.md). The hand model's replica of 4.7 µm is a trim of 1.17.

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
| offset at the OTA input, 3 sigma, estimate | at most 3.5 mV | ±10 mV at the integrator input |
| sink current over tail current | at least 1.01 | |
| noise at the OTA input, 20 Hz to 20 kHz | at most 8 µV | 10 µV at the integrator input (doc/ota_noise.md) |

The offset is the hand model's Pelgrom sum over the pair, the sinks and the pfet sources, on the gm of the simulated operating point, because a Monte Carlo run in every trial would cost 30 runs at each corner. At the committed sizes it gives 3.48 mV at tt against the hand model's 3.48 mV (tests/test_sizing.py), and the ota_offset bench of the sign-off run measures the chosen point. A sink that carries less than the whole tail lets its nfet cascode turn off while the pair is steered, which the hand model's check forbids. The study asks 1 % more, so that the model's check holds at the chosen point.

Each trial's constraint value is its worst miss over the corners divided by the target. The study minimises the worst current over the corners. The chosen trial is the feasible one of least current, or, where none is feasible, the complete trial of least summed miss.

## Runs

### First run, without the noise bound

The first run, `make size TRIALS=120 SEED=1` of 2026-12-21 with the targets above but without the noise bound and the sink-over-tail check of the next run, with the replica a plain diode and the sinks at most 2 µm long, made 120 trials. None was feasible: 25 ran both stages, and every one missed 70 dB of DC gain. The pick, trial 117, had the least summed miss:

| figure | hand model's point (trial 0), worst | trial 117, worst |
|---|---|---|
| DC gain | 64.52 dB (sf_cold) | 65.39 dB (sf_cold) |
| phase margin | 77.98° (ff_cold) | 76.94° (ff_hot) |
| settling | 91.17 ns (ss_hot) | 98.28 ns (ss_hot) |
| current | 76.20 µA (ff_hot) | 65.83 µA (ff_hot) |
| common-mode error | 4.51 mV (ff_cold) | 4.74 mV (ss_hot) |
| least margin above Vdsat | 76.5 mV (fs_hot) | 77.0 mV (fs_hot) |
| offset, 3 sigma | 3.48 mV (tt) | 3.15 mV (tt) |
| noise, 20 Hz to 20 kHz | 18.47 µV (fs_hot) | 15.37 µV (ss_hot) |

Its sizes were not kept. Trial 117 gave each pfet source 27 fingers against a tail of 61, so a sink carried only 0.94 of the tail at ff_hot in the hand model (`python -m mirscap.model.ota` on its sizes), and the model's check that no nfet cascode turns off while the pair is steered failed. The study now holds that check on the simulated operating point, and it carries the noise bound of the noise sizing (doc/ota_noise.md) from the next run on.

### Second run, with the noise bound

`make size TRIALS=60 SEED=1` of 2026-12-21 made 60 trials with every target above. None was feasible, and 8 failed because ngspice found no operating point ("Transient op failed"), seven times in the operating-point check and once in the loop bench at ff_hot. The long-sink starts led: the hand model's point with the sink at 34 fingers gave 11.0 µV, 9.26 µV, 8.37 µV and 7.85 µV of worst noise at 4, 6, 8 and 10 µm, against 18.5 µV at 2 µm. No sampled trial came closer to the targets. The trials with less current lost DC gain, settling or offset, and those with less noise drew more current (doc/ota_sizing/noise_front.csv).

The centring step then ran trials 4 (10 µm) and 3 (8 µm) with 5 µm and 8 µm capacitors. With 5 µm capacitors the common-mode error stayed at 5.39 mV and 5.17 mV after centring. Trial 4 with 8 µm capacitors and a trim of 1.01 held it to 4.46 mV and had the least summed miss, 0.094, and trial 3 with 8 µm capacitors failed on an operating point at sf_hot. The chosen sizes are trial 4's, with 8 µm CMFB capacitors and an 8.11 µm replica:

| device | kind | hand model: fingers x L (um) | chosen: fingers x L (um) |
| --- | --- | --- | --- |
| pair | pfet | 60 x 0.5 | 60 x 0.5 |
| tail | pfet | 63 x 2 | 63 x 2 |
| source | pfet | 32 x 2 | 32 x 2 |
| pcascode | pfet | 26 x 0.15 | 26 x 0.15 |
| ncascode | nfet | 5 x 1 | 5 x 1 |
| sink | nfet | 17 x 2 | 34 x 10 |
| reference | nfet | 22 x 2 | 22 x 2 |
| mirror_vbp | nfet | 3 x 2 | 3 x 2 |
| diode_vbp | pfet | 3 x 2 | 3 x 2 |
| mirror_vbpc | nfet | 2 x 2 | 2 x 2 |
| diode_vbpc | pfet | 3 x 1 | 3 x 1 |
| source_vbnc | pfet | 2 x 2 | 2 x 2 |
| diode_vbnc | nfet | 5 x 0.5 | 5 x 0.5 |
| level_vbnc | nfet | 8 x 0.5 | 8 x 0.5 |
| source_replica | pfet | 3 x 2 | 3 x 2 |
| VCMI (V) |  | 0.236 | 0.236 |
| replica width (um) | nfet | 4.7 | 8.11 |

The table gives each target's worst value over the corners and its margin, for the hand model's point as the study ran it and for the chosen point after centring (`python -m mirscap.sizing.report --seed 1`). A negative margin is a miss.

| figure | target | trial 0: worst (corner) | trial 4: worst (corner) | trial 0: margin | trial 4: margin |
| --- | --- | --- | --- | --- | --- |
| dc_gain_db | >= 70 | 64.52 (sf_cold) | 65.32 (sf_cold) | -5.482 | -4.678 |
| phase_margin_deg | >= 70 | 77.98 (ff_cold) | 70.52 (ff_hot) | +7.984 | +0.5228 |
| ota_settling_ns | <= 110 | 91.17 (ss_hot) | 87.95 (ss_hot) | +18.83 | +22.05 |
| current_ua | <= 75 | 76.2 (ff_hot) | 76.2 (ff_hot) | -1.201 | -1.202 |
| cm_error_mv | <= 5 | 6.49 (ff_cold) | 4.455 (ff_hot) | -1.49 | +0.5455 |
| saturation_margin_mv | >= 50 | 76.49 (fs_hot) | 76.49 (fs_hot) | +26.49 | +26.49 |
| tail_error | <= 0.1 | 0.07232 (ff_hot) | 0.07232 (ff_hot) | +0.02768 | +0.02768 |
| hold_error_mv | <= 1 | 0.001 (tt) | 0 (tt) | +0.999 | +1 |
| offset_mv | <= 3.5 | 3.484 (tt) | 2.493 (sf_cold) | +0.01562 | +1.007 |
| sink_over_tail | >= 1.01 | 0.9991 (ff_hot) | 0.9991 (ff_hot) | -0.01088 | -0.01089 |
| noise_uvrms | <= 8 | 18.47 (fs_hot) | 7.847 (fs_hot) | -10.47 | +0.1529 |
| unity_gain_mhz | recorded | 9.903 (ss_hot) | 9.455 (ss_hot) |  |  |
| slew_up_v_us | recorded | 7.559 (ss_cold) | 7.244 (ss_cold) |  |  |
| slew_down_v_us | recorded | 6.87 (ss_cold) | 6.098 (ss_hot) |  |  |
| slew_up_ns | recorded | 5.242 (ff_hot) | 6.642 (ff_hot) |  |  |
| slew_down_ns | recorded | 5.242 (ff_hot) | 6.642 (ff_hot) |  |  |

The noise target holds at every corner, and so do settling, phase margin, common-mode error, saturation and offset. Three targets are missed.

- DC gain, 65.3 dB at sf_cold against 70 dB. The 0.15 µm pfet cascodes that the low-overdrive VBPC diode allows limit the output resistance (doc/ota_hand_model.md). Every trial of both runs that gave them 0.5 µm or 1 µm left saturation by 15 mV to 128 mV, and the best trial that kept saturation reached 67.5 dB at 48 µA, with other misses. A longer cascode needs a VBPC stack or more current in the VBPC branch, which is a schematic change.
- Current, 76.2 µA at ff_hot against 75 µA. The chosen point keeps the hand model's currents. The trials below 75 µA missed the offset, settling or common-mode targets.
- Sink current over tail current, 0.999 at ff_hot against the study's 1.01. The hand model's own check of at least 1 holds (`make ota-model`), as it did at the hand model's point.

The chosen point's figures agreed with `signoff run signoff/integrator.toml` of 2026-12-21 to the printed digit at tt and at sf_cold, in DC gain, phase margin, unity-gain frequency, current, settling and noise (`make sizing-compare`). The study ran the CMFB before its start-up branch (doc/ota.md, DR31). With the branch, the sign-off run of the same day gives settling 0.08 % (tt) and 0.09 % (sf_cold) shorter and a phase margin 0.03° larger at sf_cold, and the rest to the printed digit, against the comparison's 1 %. The pick does not depend on the simulator: the study's runs start ngspice with the same settings that signoff uses.

The Pareto front of current against settling margin (doc/ota_sizing/pareto.csv, doc/ota_sizing/pareto.svg) and of current against noise for the trials that settle within 110 ns (doc/ota_sizing/noise_front.csv, doc/ota_sizing/noise_front.svg) are written by `python -m mirscap.sizing.report --seed 1` from the trials as sampled, before centring. Each CSV names its generator in its first line. The chosen point's figures at every corner are in doc/ota_sizing/chosen.csv.

## The step bench

The step bench (benches/step.sp) holds two copies of the OTA and CMFB, each in a bench-level integrator at code 6 with kit MiM capacitors for C_DAC and C_S (10 units together), C_I (16 units), the summing-node wiring and the next stage, and 500 Ω bench switches that follow the clock table, P3 included. A preset packet in period 6 walks one copy to OUTP = 0.65 V and the other to OUTP = 1.15 V, and the measured packet in period 9 steps each 0.2 V a side back inward, the largest step of 0.4 V differential. ota_settling_ns runs from the rise of P2 to the last time in P2 that the differential output enters the band of 0.1 % of the step about its value at the end of the following P1. The two copies are mirror images, so their differential figures agree exactly without mismatch. The slew rate of each direction is the mean slope of one output from 2 ns to 12 ns after P3 opens in the preset packet, which goes beyond the pair's linear range. The slew time is the time from the release of P3 until the differential output of the measured packet moves at less than half its largest rate.

At the start of P1 the CMFB's capacitors meet the unequal outputs and kick them about 5 mV apart, and the loop takes that back within 15 ns, so the search for the band stops at the fall of P2. An output still outside the band there voids the run.

The settling figure is checked against a hand calculation at tt. P3 shorts the outputs, so after it each side travels from VCM to half the final difference, 0.05 V. That lies inside the pair's linear edge SR/ω_u, so the step settles with the single time constant 1/ω_u from 0.05 V to 0.1 % of the 0.2 V step on a side: t = 8 ns + ln(0.05/0.0002)/ω_u. With the step bench's mean slew rate of 7.86 V/µs and the loop bench's unity-gain frequency of 11.54 MHz at code 6 (chosen point, tt), the calculation gives 84.17 ns against the bench's 76.60 ns, 9.0 % above it (`make sizing-compare`, which fails beyond 15 %).

## Open items

- DC gain and current miss the project's targets, as above. Both are goals on signoff/pending.
- The trials do not centre the replica's trim themselves, so the study's sampler saw the common-mode error of sampled trims, and the fronts are those of the trials before centring.
- ngspice finds no operating point for some trials, mostly in the operating-point check with its differential servo. That failed 8 trials of the second run and one pair of the centring step. The check's start is not made more robust yet.

# OTA and CMFB

The OTA is the fully differential folded cascode of the hand model (doc/ota_hand_model.md): a pfet input pair in its own n-well tied to the common source, nfet folding sinks whose gates are the control node VCMC, an nfet and a pfet cascode on each side, and a bias network that mirrors IBIAS. A replica of one folding sink at the sink's current density, fed from VBP, sets the level VBIAS that the switched-capacitor CMFB refers the outputs to (DR27). The CMFB is a cell of its own. It senses the outputs through two capacitors onto VCMC and refreshes two more capacitors between VCM and VBIAS once a period.

Both are xschem schematics drawn with the kit's symbols (xschem/ota.sch, xschem/cmfb.sch) and nothing ideal. Every device size is a `tcleval()` attribute that calls xschem/sizes.tcl, which reads mirscap/model/ota_sizes.toml, the file that the sizing study writes (doc/ota_sizing.md), or the file named in MIRSCAP_SIZES, which a sizing trial sets for its own netlists. Its `[cmfb]` table holds the CMFB's sizes and the replica's width. The study writes the replica's width and keeps the rest of that table. The hand model's search writes mirscap/model/ota_hand_sizes.toml, which is the study's first trial. `make netlists` runs xschem in batch (`-n -x -q -s` with the kit's xschemrc, a fresh HOME and standard input closed) and writes build/spice/ota.spice and build/spice/cmfb.spice. `python -m mirscap.checks.netlist` then requires one subcircuit whose ports are the symbol's pins in order, and a positive number for every W, L, mult and MF, because xschem writes `?` where a size lookup fails and exits 0. The same target writes build/spice/ota_bias.spice with VCMI, VCM and IBIAS for the benches.

## Ports

| ota port | dir | note |
|---|---|---|
| INP, INN | in | summing nodes, about VCMI = 0.236 V |
| OUTP, OUTN | out | 0.9 V ± 0.25 V; OUTP − OUTN follows INP − INN with positive gain |
| VCMC | in | gates of both folding sinks, from the CMFB |
| VBIAS | out | the sink replica's gate and its cascode's drain, the CMFB's bias level |
| IBIAS | in | 10 µA into the pin, into the nfet reference diode |
| VDDA, VSS | supply | |

| cmfb port | dir | note |
|---|---|---|
| OUTP, OUTN | in | OTA outputs |
| VCM | in | 0.9 V |
| VBIAS | in | from the ota |
| VCMC | out | to the ota |
| P1, P1D, P2, P2D | in | clocks of the architecture's table |
| RST | in | sets VCMC to VBIAS's level through the start-up branch; it must be asserted at every power-up and after an interruption of the supply or IBIAS, and held until the bias network has settled (Start-up from VCMC away from VBIAS) |
| VDDD, VSS | supply | switch inverters |

## CMFB

The sense capacitors stay between each output and VCMC. The refreshed capacitors sit between VCM and VBIAS in P2 and across the sense capacitors in P1. On the VCMC and VBIAS side each refreshed capacitor has an nfet of 0.84/0.15 µm, which conducts well at the 0.55 V to 0.69 V of those nodes at rest, and these open on P1 and P2. While an output near the top of its range lifts the plate above VCMC or VBIAS, the nfet barely conducts at the cold low-supply corners, and the refresh then depends on the differential output. On the output and VCM side it has a transmission gate of 2/0.15 µm and 4/0.15 µm, which opens on P1D and P2D, 3 ns later. The capacitor's charge is therefore set when the constant-level side opens, and the switch on the moving side can no longer change it. The nfet that releases VCMC has half-size dummies on VCMC, and the nfet that releases the capacitor from VBIAS has them on the capacitor. While the integrator's RST holds the outputs at VCM, a start-up branch sets VCMC (DR31, see Start-up from VCMC away from VBIAS). MNBC, a copy of the replica sink with its width and the sink's length and its gate on VBIAS, draws the replica's current through MNBE, an nfet that RST turns on. The pfet mirror MPBX and MPBO (5/2 µm fingers, from VDDD) multiplies that current by `start_ratio`, 16, into MNBD, a diode of 16 copies of the replica. MNBD therefore sits at the replica's current density and at VBIAS's level with a sixteenth of its impedance, and MNST, an nfet of 8/0.15 µm (`start_width`), joins it to VCMC in RST. The branch draws about 23 µA from VDDD in RST and nothing after it, because MNBE then cuts the copy's current and MPBU, a pfet of 0.84/0.15 µm, holds the mirror's gates at VDDD. The loop bench's operating point failed at tt_hot and fs_hot ("Transient op failed") once the branch joined VCMC, so the bench now starts Newton with its outputs at VCM (`.nodeset`), as the operating-point check does. VBIAS itself is no longer switched onto VCMC, so the sinks' gates do not drag it. Every switch that needs a complementary gate has its own inverter.

All four are MiM squares of `capacitor_side`, 8 µm at the sizes of the sizing study (about 130 fF each) and 5 µm (about 50 fF) before it. The long sinks load VCMC with their gates, and the 5 µm capacitors coupled too little of a common-mode error onto it to take the error back within the cmfb bench's ten periods (doc/ota_sizing.md).

The first CMFB had transmission gates on both sides, all opening on P1 and P2, with dummies only on the VCMC side. Its output common mode at the end of P2 spread over 34 mV across the corners at every replica width from 3.0 µm to 4.0 µm (±17 mV at best, at 3.2 µm), because switch charge reached the refreshed capacitors and, through the CMFB's lack of gain on VBIAS, the outputs. With the phase order above the error no longer depends much on the corner, and the replica width centres it (`signoff sim signoff/integrator.toml cmfb`, all 11 corners, common mode at the end of P2 and P1):

| replica width | end of P2 | end of P1 |
|---|---|---|
| 4.0 µm, the finger ratio 85 µm × 3/63.5 | −10.2 mV to −8.0 mV | −12.8 mV to −8.3 mV |
| 4.4 µm | −5.3 mV to −1.3 mV | −7.8 mV to −1.9 mV |
| 4.5 µm | −4.1 mV to +0.4 mV | −6.7 mV to −0.3 mV |
| 4.7 µm, chosen for the 85/2 µm sinks | −1.9 mV to +3.6 mV | −4.5 mV to +2.9 mV |

At the sizes of the sizing study the replica is 8.11 µm, a trim of 1.01 on the 170/10 µm sinks' current density, set by the study's centring step. For the 85/2 µm sinks the replica was 17 % wider than the finger ratio gives, so VBIAS carries about 7 mV against the charge that the switches still leave on the capacitors. Which switch leaves it was not isolated. With ideal switches in place of the CMFB's, a scratch run of the cmfb bench (not committed) centred the error near 4.1 µm. The width must be trimmed again whenever the sink, the replica's current or the switches change.

### Cascoded replica

The replica sink's drain sat at VBIAS, its own Vgs, while the sinks' drains sit at the folding node, about 0.3 V. The replica now has an nfet cascode MREPC of `replica_cascode_width` (2.35 µm, the main cascode's current density at the replica's current) and the nfet cascode's length, with its gate on VBNC, so the replica sink's drain sits at the folding node's level. At the committed sizes its margin over Vdsat is within 6 mV of the sink's at every corner. Both forms were run on 2026-12-21 with the cmfb bench at all 11 corners (`signoff sim signoff/integrator.toml cmfb --corner tt,tt_cold` and so on, two corners a run), each at two replica widths, and again at the width that those two runs place at the centre of the end-of-P2 and end-of-P1 errors taken together. The long sinks were netlisted from scratch copies of the sizes file, with the replica's width scaled with the sink's W/L, and are not committed.

| sink | replica | centring width | end of P2 | end of P1 | VCMC − VBIAS spread |
|---|---|---|---|---|---|
| 85/2 µm, 17 fingers (committed) | diode | 4.74 µm | −1.5 mV to +4.2 mV (5.7 mV) | −4.1 mV to +3.5 mV (7.6 mV) | 3.6 mV |
| 85/2 µm | cascoded | 4.89 µm | −2.0 mV to +4.5 mV (6.5 mV) | −4.5 mV to +3.8 mV (8.3 mV) | 3.3 mV |
| 170/8 µm, 34 fingers | diode | 8.90 µm | −4.7 mV to +4.5 mV (9.2 mV) | −4.3 mV to +4.7 mV (9.0 mV) | 1.9 mV |
| 170/8 µm | cascoded | 9.04 µm | −4.9 mV to +4.8 mV (9.6 mV) | −4.4 mV to +4.9 mV (9.3 mV) | 2.0 mV |
| 30/6 µm, 6 fingers (DR30) | diode | 1.72 µm | −5.0 mV to +5.7 mV (10.7 mV) | −5.4 mV to +5.7 mV (11.1 mV) | 14.8 mV |
| 30/6 µm | cascoded | 1.75 µm | −4.1 mV to +4.4 mV (8.5 mV) | −4.5 mV to +4.4 mV (8.9 mV) | 13.1 mV |

The spread in brackets is the greatest minus the least error over the 11 corners, and the last column is the spread of VCMC − VBIAS at the end of P2. The extremes of the 170/8 µm rows fall at tt, ss_cold, sf_hot and ff_hot. From the replica's width step at tt the sink's gm/Id is about 17 V⁻¹ at 85/2 µm, 16 V⁻¹ at 170/8 µm and 8 V⁻¹ at 30/6 µm. At the first two the cascode gains nothing, because the replica's Vds moves VBIAS by only 1.1 mV (cold) to 2.0 mV (hot). At 30/6 µm, the low gm/Id of DR30, VCMC − VBIAS spreads over 14.8 mV as DR30 found, and the cascode narrows the error's spread by 2.2 mV. The schematic therefore keeps the cascode, with the replica's width re-centred to 4.89 µm. MREPC is the device of least margin at 18 of the 22 points of `python -m mirscap.model.ota_op`, with 127 mV at fs_cold.

Two terms remain that neither form touches. The part of the error that VCMC − VBIAS does not explain, which the CMFB adds, spreads over 3.1 mV at the committed sink and over 8.7 mV at 170/8 µm, where it follows the pfet corner and the supply (5.3 mV at ss_cold, 13.9 mV at ff_hot) and sets the whole spread. A replica narrower than the sink's 5 µm fingers also falls in another width range of the kit's models. In a scratch .op (not committed) a single 1.72/6 µm nfet needs 10.5 mV to 19.6 mV more Vgs than 5/6 µm fingers at the same current density, both diode-connected, against 0.3 mV to 0.6 mV for 4.74/2 µm, so at 30/6 µm that is most of the VCMC − VBIAS spread. A replica drawn from the sink's fingers is not built yet.

## Benches

| bench | circuit | figures |
|---|---|---|
| loop | two copies of OTA and CMFB in the integrating-phase network, at code 0 and code 6 | dc_gain_db, phase_margin_deg (differential and common-mode loop, code 0), unity_gain_mhz (code 6), the operating point (op_*) |
| cmfb | OTA and CMFB in the code-0 network, clocked, RST for two periods | cm_error_mv ten periods after a 100 mV common-mode step, with both outputs at VCM, current_ua from VDDA, vddd_current_ua, slew_up_v_us and slew_down_v_us of a 0.4 V differential step |
| ota_offset | OTA in an ideal DC servo that zeroes the differential output | offset_mv, 30 Monte Carlo samples in CI, 300 in `make mc` (doc/ota_offset_mc.md) |
| ota_noise | OTA and CMFB in the code-6 network, input held by the bench | noise_1k_nv, noise_100k_nv, noise_uvrms (20 Hz to 20 kHz) and each device group's share |
| step | two copies of OTA and CMFB in a bench-level integrator at code 6, clocked, with P3 and bench switches of 500 Ω | ota_settling_ns of the largest step (0.4 V differential) from each end of the output range; its steps end 0.1 V from VCM; slew_up_v_us and slew_down_v_us, slew_up_ns and slew_down_ns |
| startup | two copies of OTA and CMFB in the code-0 network, clocked, VCMC started 0.3 V below and 0.3 V above VBIAS, RST for two periods | startup_periods for each start, VCMC and VBIAS at the fall of RST |

The integrating-phase network is the architecture's: C_DAC = 4 C_u, C_S = k C_u with its bottom plate held, C_I = 16 C_u, one C_u of switches and wiring on each summing node, two C_u of next stage and a 6.9 µm MiM (about 0.1 pF) of wiring on each output, all cap_mim_m3_1 at the corner's capacitance. The CMFB brings its own capacitors.

The summing nodes have only capacitors and off switches in P2, so the AC benches give them their DC level through 1e12 H inductors to VCMI and close the output common mode at DC through an ideal sense into VCMC, behind another 1e12 H inductor (DR8). Both inductors are open at every frequency of the sweeps. ngspice's transient fails on those inductors ("timestep too small" at a clock edge, seen at fs_hot), so the clocked cmfb bench ties the summing nodes to VCMI and the outputs to VCM through ideal RST switches instead, and lets them float after RST. The loop bench prints the operating point that it used, and the operating-point test (`python -m mirscap.model.ota_op`, `make ota-op`, run by tests/test_ota_op.py) moves the summing nodes to VCMI − 0.1 V and VCMI + 0.1 V (DR1, DR12).

### Loop gain

The loop is cut at each OTA output by Middlebrook's double injection. A voltage source in series between the output and its network and a current source into the output each inject, one run at a time, with the same sign on both sides for the common-mode loop and opposite signs for the differential loop. From the returned voltage ratio Tv and current ratio Ti the loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2), which keeps the loading of both sides. The margin is 180° plus the phase of T where |T| first falls through 1.

The probe was checked against a loop cut the plain way (tests/cases/loop_open.sp): the network is driven at the OTA's outputs, and the outputs see a replica network whose summing nodes hang on a second OTA's gates. At tt, code 0 and 1 MHz, where both injections count, the probe gives 25.17 dB at −89.8° and the cut loop 25.17 dB at −89.8° (tests/test_loop_probe.py). With the probe sources reversed the figures no longer agree, which the same test requires.

## Results

Every locked row that belongs to the OTA holds on the extracted cells at all 11 corners in `signoff run signoff/integrator.toml` of 2026-12-21 (Layout, below). On the schematic, `make schematic-run` of the same day gives DC gain 65.3 dB to 68.3 dB against 60 dB, and phase margin at least 70.5° (ff_hot) against 60°, differential and common-mode, at the sizes of the sizing study (doc/ota_sizing.md).

The table is the output of `make ota-compare` (`python3 benches/ota_compare.py build/schematic/spec`) after that run, which is `signoff sim signoff/integrator.toml loop cmfb step ota_noise ota_offset --schematic`. Each cell reads simulated / hand model.

| corner | DC gain (dB) | phase margin, code 0 (deg) | unity gain, code 6 (MHz) | current (uA) | slew up, code 0 (V/us) | slew down, code 0 (V/us) | noise at 1 kHz (nV/rtHz) | noise 20 Hz to 20 kHz (uV) | common-mode margin (deg) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 67.97 / 67.96 | 77.16 / 82.13 | 11.54 / 12.3 | 73.15 / 73.15 | 9.738 / 10.51 | 9.872 / 10.51 | 83.31 / 82.87 | 7.498 / 7.426 | 96.3 |
| tt_cold | 68 / 68.03 | 77.47 / 83.27 | 13.64 / 14.49 | 71.35 / 71.29 | 9.337 / 10.04 | 9.791 / 10.04 | 74.22 / 74.23 | 6.548 / 6.527 | 96.8 |
| tt_hot | 67.83 / 67.83 | 73.18 / 77.06 | 10.74 / 11.44 | 74.33 / 74.32 | 10.05 / 10.79 | 9.721 / 10.79 | 84.86 / 84.44 | 7.771 / 7.698 | 96.4 |
| ss_cold | 67.36 / 67.09 | 78.27 / 83.2 | 11.82 / 13.02 | 68.75 / 68.66 | 7.989 / 8.979 | 8.435 / 8.979 | 74.99 / 74.63 | 6.629 / 6.576 | 96.9 |
| ss_hot | 67.83 / 67.81 | 75.23 / 78.62 | 9.455 / 10.41 | 72.43 / 72.43 | 8.611 / 9.782 | 8.64 / 9.782 | 85.45 / 84.99 | 7.842 / 7.76 | 95.5 |
| ff_cold | 67.9 / 67.88 | 76.7 / 83.38 | 15.7 / 16.09 | 73.9 / 73.88 | 11.09 / 11.22 | 11.29 / 11.22 | 73.55 / 73.68 | 6.476 / 6.466 | 97.8 |
| ff_hot | 67.09 / 67.06 | 70.53 / 75.08 | 12.16 / 12.51 | 76.2 / 76.18 | 11.96 / 11.9 | 10.58 / 11.9 | 84.28 / 83.94 | 7.7 / 7.644 | 98.0 |
| sf_cold | 65.32 / 65.06 | 77.8 / 83.46 | 12.99 / 13.82 | 68.82 / 68.78 | 8.843 / 9.585 | 9.388 / 9.585 | 75.11 / 74.84 | 6.634 / 6.588 | 99.3 |
| sf_hot | 66.04 / 65.98 | 70.75 / 74.09 | 10.32 / 10.99 | 72.56 / 72.56 | 9.68 / 10.44 | 9.389 / 10.44 | 85.01 / 84.85 | 7.797 / 7.757 | 97.6 |
| fs_cold | 68.31 / 68.31 | 77.47 / 83.24 | 13.2 / 14.02 | 69.47 / 69.43 | 9.107 / 9.718 | 9.46 / 9.718 | 74.97 / 74.9 | 6.623 / 6.594 | 96.8 |
| fs_hot | 67.99 / 67.94 | 74.8 / 79.22 | 10.55 / 11.24 | 72.99 / 72.98 | 9.85 / 10.55 | 9.58 / 10.55 | 85.58 / 85.25 | 7.847 / 7.78 | 96.1 |

| figure | simulated against hand model, least | greatest | at |
| --- | --- | --- | --- |
| DC gain (dB) | -0.03 | +0.27 | tt_cold, ss_cold |
| phase margin, code 0 (deg) | -6.68 | -3.35 | ff_cold, sf_hot |
| unity gain, code 6 (MHz) | -9.2 % | -2.4 % | ss_cold, ff_cold |
| current (uA) | +0.0 % | +0.1 % | sf_hot, ss_cold |
| slew up, code 0 (V/us) | -12.0 % | +0.5 % | ss_hot, ff_hot |
| slew down, code 0 (V/us) | -11.7 % | +0.6 % | ss_hot, ff_cold |
| noise at 1 kHz (nV/rtHz) | -0.2 % | +0.5 % | ff_cold, ss_hot |
| noise 20 Hz to 20 kHz (uV) | +0.2 % | +1.1 % | ff_cold, ss_hot |

| offset at tt | samples | sigma, simulated (mV) | sigma, hand model (mV) | simulated against model | mean (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | worse end (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ota_offset | 30 | 0.767 | 0.827 | -7.3 % | +0.088 | -2.213 | +2.390 | +2.390 |

The hand model states its device reader within 1.5 % of ngspice and its cascoded-branch gain within 0.2 dB. DC gain, current and noise fall inside or near that. Three figures do not.

- **Phase margin.** The simulated margin is 3.4° to 6.7° below the model's. At the hand model's sizes it was 4.5° to 6.9° below, where the extra lag grew in proportion to frequency as a second non-dominant pole near 190 MHz would give, and the pair's gate-drain capacitance, which the model counts only as capacitance to ground, took roughly half of it (scratch variants of the tt loop deck, not committed). The rest is not identified, and the model is not mended yet. The margin is 10.5° above the row at every corner.
- **Slew.** The model slews both outputs at the half tail current on the code-0 load. The bench gives 8.0 V/µs to 12.0 V/µs, 0.7 % above to 12.0 % below the model, and the two directions now lie within 0.5 V/µs of each other at most corners. At the hand model's sizes the falling side was 12 % to 30 % faster than the model and the rising side slower. What changed it was not examined.
- **Unity-gain frequency.** The bench is 2.4 % to 9.2 % below the model. Part of it is the next stage, the output wiring and the summing-node switches, which the bench draws as MiM units that move with the corner's capacitance and the model holds at their nominal values. The 8 µm CMFB capacitors, whose series load on each output the model holds at its 0.1 pF, add to the bench's load. The rest was not examined at these sizes.

The offset at tt comes from the 30 samples of the sign-off run. Thirty samples give a sigma 7 % below the model, inside the ±13 % that 30 samples allow at one sigma. The long sinks have a larger area and a smaller gm against the pair's, so their part of the offset falls, and the worse end is now +2.39 mV against the ±3.5 mV goal. The 300-sample run of `make mc` is in doc/ota_offset_mc.md.

The noise bench puts 50.1 % of the in-band noise in the sinks, 33.2 % in the pair and 16.6 % in the pfet sources at tt (share_*_pct of the run), against 91.5 % in the 2 µm sinks of the hand model's sizes. The hand calculation from the three devices' own noise (tests/test_ota_noise_bench.py) checks the density at 1 kHz and the sinks' share. The tail and the bias network are common mode and do not appear. The budget behind the 8 µV goal is in doc/ota_noise.md.

## Operating point

`python -m mirscap.model.ota_op` measures the ota at four points at every corner. The summing nodes are set to VCMI − 0.1 V and to VCMI + 0.1 V with both outputs at 0.9 V (DR12), and to VCMI with OUTP at 0.65 V and OUTN at 1.15 V and the other way round (DR13). An ideal sense into VCMC, held between the rails, puts the output common mode on the mean of the two levels. An ideal DC servo of gain 1e4 sets the input difference that holds the output difference, with INP raising OUTP as in the offset bench. With that servo, gmin and source stepping fail at VCMI + 0.1 V at tt, so the deck gives ngspice a nodeset at the point's output levels and no input difference.

The check requires every device of the ota, the diodes included, to keep Vds at least 50 mV above the model's Vdsat, the two pair currents to add up to the tail's within 0.1 %, and the tail current to lie within 10 % of its design value, 10 µA × 3/22 × 63/3 = 28.64 µA. The output common mode and the output difference must each lie within 1 mV of their targets. The run of `python -m mirscap.model.ota_op` on 2026-12-21 passes at every corner and point:

| corner | point | least margin | device | tail against design | input difference |
|---|---|---|---|---|---|
| tt | summing nodes at VCMI ∓ 0.1 V | 222 mV | XMSRCP | +2.3 % / +1.7 % | 0 |
| tt | outputs at 0.65 V and 1.15 V | 199 mV | XMSRCN / XMSRCP | +2.0 % | 0.230 mV |
| tt_cold | summing nodes at VCMI ∓ 0.1 V | 191 mV | XMSRCP | −0.7 % / −1.3 % | 0 |
| tt_cold | outputs at 0.65 V and 1.15 V | 132 mV | XMNCP / XMNCN | −1.0 % | 0.230 mV |
| tt_hot | summing nodes at VCMI ∓ 0.1 V | 196 mV | XMSINKP | +4.2 % / +3.7 % | 0 |
| tt_hot | outputs at 0.65 V and 1.15 V | 195 mV | XMSINKP / XMSINKN | +4.0 % | 0.232 mV |
| ss_cold | summing nodes at VCMI ∓ 0.1 V | 139 mV | XMSRCP | −5.0 % / −5.9 % | 0 |
| ss_cold | outputs at 0.65 V and 1.15 V | 115 mV | XMNCP / XMNCN | −5.4 % | 0.250 mV |
| ss_hot | summing nodes at VCMI ∓ 0.1 V | 189 mV | XMSRCP | +1.1 % / +0.5 % | 0 |
| ss_hot | outputs at 0.65 V and 1.15 V | 142 mV | XMPCN / XMPCP | +0.9 % | 0.234 mV |
| ff_cold | summing nodes at VCMI ∓ 0.1 V | 267 mV | XMSRCP | +3.4 % / +2.9 % | 0 |
| ff_cold | outputs at 0.65 V and 1.15 V | 149 mV | XMNCP / XMNCN | +3.2 % | 0.232 mV |
| ff_hot | summing nodes at VCMI ∓ 0.1 V | 178 mV | XMSINKP | +7.2 % / +6.8 % | 0 |
| ff_hot | outputs at 0.65 V and 1.15 V | 176 mV | XMSINKP / XMSINKN | +7.0 % | 0.248 mV |
| sf_cold | summing nodes at VCMI ∓ 0.1 V | 145 mV | XMSRCP | −4.9 % / −6.1 % | 0 |
| sf_cold | outputs at 0.65 V and 1.15 V | 121 mV | XMSRCN / XMSRCP | −5.4 % | 0.306 mV |
| sf_hot | summing nodes at VCMI ∓ 0.1 V | 164 mV | XMSINKP | +1.2 % / +0.6 % | 0 |
| sf_hot | outputs at 0.65 V and 1.15 V | 131 mV | XMPCN / XMPCP | +0.9 % | 0.278 mV |
| fs_cold | summing nodes at VCMI ∓ 0.1 V | 204 mV | XMSRCP | −3.9 % / −4.7 % | 0 |
| fs_cold | outputs at 0.65 V and 1.15 V | 101 mV | XMNCP / XMNCN | −4.3 % | 0.228 mV |
| fs_hot | summing nodes at VCMI ∓ 0.1 V | 227 mV | XMSINKP | +1.9 % / +1.4 % | 0 |
| fs_hot | outputs at 0.65 V and 1.15 V | 76 mV | XMPCN / XMPCP | +1.6 % | 0.232 mV |

On the summing-node rows the tail column gives VCMI − 0.1 V and then VCMI + 0.1 V. On the output rows the device column gives OUTP at 0.65 V and then at 1.15 V. The two output points mirror each other, so their margin, tail current and input difference are the same, and the input difference takes the sign of the output difference. Over the 0.5 V output difference the input difference gives a large-signal gain of 2170 at tt and 1630 at sf_cold. The output ends take the least margin at every corner. At tt_hot and ff_hot the sinks set it, within 2 mV at all four points, and elsewhere a cascode or a pfet source of one side does. The least of all is 76 mV at fs_hot, on the pfet cascode of the side at 1.15 V. BSIM's Vdsat is small in moderate inversion (40 mV to 100 mV here), so these margins are larger than a Vgs − Vth view would give.

## Start-up from VCMC away from VBIAS

The startup bench (benches/startup.sp) checks that RST sets VCMC before the integrator runs (DR31). It holds two copies of the OTA and CMFB in the code-0 network of the cmfb bench, with the same clocks and the same ideal RST switches on the summing nodes and outputs. A first operating point gives the VBIAS level of the run. The deck is then parsed again with an `.ic` without `uic`, which holds VCMC of one copy 0.3 V below that level and of the other 0.3 V above it through the transient's operating point and then releases it. RST is high for the first two periods, so the CMFB's start-up branch must bring VCMC to VBIAS's level in that time. Both starts share one run, one model load and one VBIAS level, and both print startup_periods, so the row judges the worse start. RST must be asserted at every power-up and after an interruption of the supply or IBIAS, and held until the bias network has settled, which takes some microseconds after a fast supply ramp. Released earlier, or never asserted, the outputs can stay at a rail for more than 25 periods.

After RST falls, the output common mode is read at the end of every P1 and P2 for 25 periods, the wait of DR26. The count is the first period after RST from which every read lies within ±5 mV of VCM. A start that is still outside the band at the last read prints 26, which fails the row's 25 and the goal's 2 periods and keeps the run's other figures for diagnosis. A run that ends before the last read prints an `Error:` line and no figure, which voids it.

| figure | meaning |
|---|---|
| startup_periods | the count, printed once for each start |
| startup_low_periods, startup_high_periods | the count of the start below and of the start above VBIAS |
| vcmc_low_rst_v, vbias_low_rst_v, vcmc_high_rst_v, vbias_high_rst_v | VCMC and VBIAS at the fall of RST |
| vbias_level_v, vcmc_low_start_v, vcmc_high_start_v | VBIAS of the first operating point, and each VCMC at t = 0 |
| cm_low_last_mv, cm_high_last_mv | output common mode against VCM at the last read |
| vcmc_vbias_low_last_mv, vcmc_vbias_high_last_mv | VCMC against VBIAS at the last read |

The stretch row ota_startup runs at ss_cold and sf_cold only, where the start switch is weakest, with at most 25 periods, and the project's goal on it is 2 periods.

### The start-up branch

The sinks of the sizing study, 170/10 µm, hang about 19 pF of gate on VCMC (two thirds of the gate oxide of both sinks, by hand). The first CMFB set VCMC in RST through one 0.84/0.15 µm switch from VBIAS, whose only source is the replica's 1.36 µA, and `signoff run signoff/integrator.toml` of 2026-12-21 at the chosen sizes gave, before the branch:

| corner | start | VCMC at the fall of RST | VBIAS at the fall of RST | common mode − VCM at the last read | periods |
|---|---|---|---|---|---|
| ss_cold | 0.3 V below | 0.453 V | 0.457 V | −18.4 mV | 26 |
| ss_cold | 0.3 V above | 0.952 V | 0.722 V | −151.6 mV | 26 |
| sf_cold | 0.3 V below | 0.413 V | 0.415 V | −39.2 mV | 26 |
| sf_cold | 0.3 V above | 0.831 V | 0.747 V | +0.6 mV | 22 |

VBIAS settles at 0.687 V at ss_cold and 0.644 V at sf_cold. Started below, VCMC followed VBIAS through the switch, but the sinks' gates dragged VBIAS itself down, and the replica could not charge them in two periods. Started above, the switch left VCMC 0.23 V above VBIAS at ss_cold. A wider switch alone cannot mend this, because VBIAS has no more current to give. The start-up branch (see CMFB) therefore sets VCMC from a diode of its own at the replica's current density, 16 times the replica, and leaves VBIAS out of RST.

The branch was sized with scratch copies of the cmfb netlist (not committed), the switch from VBIAS replaced by the branch at several ratios and switch widths, and `signoff sim signoff/integrator.toml startup --corner ss_cold,sf_cold` of 2026-12-21. These copies had no MPBU, which holds the mirror off outside RST and does not act in it. The chosen line is repeated by the sign-off run below.

| start-up branch | ss_cold, below / above | sf_cold, below / above |
|---|---|---|
| none, 0.84 µm switch from VBIAS | 26 / 26 | 26 / 22 |
| ratio 8, 2 µm switch | 11 / 19 | 11 / 6 |
| ratio 16, 4 µm switch | 8 / 8 | 8 / 6 |
| ratio 16, 8 µm switch (chosen) | 8 / 7 | 8 / 6 |
| ratio 24, 6 µm switch | 8 / 7 | 7 / 6 |
| ratio 24, 8 µm switch | 8 / 7 | 7 / 6 |

Past ratio 16 and a 4 µm switch, the count no longer falls at ss_cold. The 8 µm switch brings the start from above to within 0.7 mV of VBIAS at ss_cold, against 11 mV with the 4 µm one. `tests/test_cmfb_start.py` checks the branch's connections and sizes against the replica, and runs an `.op` with RST high at tt, ss_cold and sf_cold. There VCMC lies within 2 mV of VBIAS (+0.10 mV at tt, −1.22 mV at ss_cold and −1.17 mV at sf_cold). The current from VDDD, 24.21 µA, 22.12 µA and 22.21 µA, lies within 10 % of the hand calculation: 17 times the replica's current of 10 µA × 3/22, 23.18 µA. With RST low at tt, VDDD gives 1.8 nA.

### At the chosen sizes

With the start-up branch, `signoff run signoff/integrator.toml` of 2026-12-21 meets the ota_startup row: 8 periods at ss_cold and 8 at sf_cold, the start from below the worse at both. The goal of 2 periods is missed. A run of the bench at all 11 corners, outside the row's two (`signoff sim signoff/integrator.toml startup` with every corner, the same day), gives:

| corner | VBIAS level (V) | VCMC − VBIAS at the fall of RST, below / above (mV) | VBIAS against its level at the fall of RST, below / above (mV) | VCMC − VBIAS settled (mV) | periods, below / above |
|---|---|---|---|---|---|
| tt | 0.640 | +5.1 / +1.7 | +6.6 / −1.5 | +2.9 | 8 / 6 |
| tt_cold | 0.674 | +4.2 / +1.0 | +5.2 / −1.4 | +3.6 | 7 / 6 |
| tt_hot | 0.614 | +5.7 / +2.3 | +8.1 / −1.6 | +2.2 | 8 / 5 |
| ss_cold | 0.687 | +2.1 / +0.7 | +5.9 / −0.6 | +4.1 | 8 / 7 |
| ss_hot | 0.627 | +3.2 / +1.4 | +8.9 / −1.1 | +2.8 | 8 / 6 |
| ff_cold | 0.661 | +5.5 / +2.2 | +4.2 / −1.8 | +3.1 | 8 / 6 |
| ff_hot | 0.601 | +7.3 / +3.2 | +7.3 / −2.1 | +1.6 | 8 / 10 |
| sf_cold | 0.644 | +2.8 / +0.0 | +5.5 / −1.2 | +2.9 | 8 / 6 |
| sf_hot | 0.585 | +4.6 / +1.5 | +8.2 / −1.4 | +1.6 | 8 / 5 |
| fs_cold | 0.699 | +2.5 / +1.9 | +6.2 / −0.8 | +4.3 | 7 / 6 |
| fs_hot | 0.639 | +3.4 / +1.1 | +8.9 / −1.1 | +2.9 | 8 / 6 |

Every start from below leaves RST with VBIAS 4 mV to 9 mV above its level, and with VCMC above its settled level, while the start from above leaves VBIAS within 2.1 mV. After RST the output common mode first moves away from VCM: in the scratch run with ratio 16 and a 4 µm switch, VCMC left RST 2.6 mV above its settled level at ss_cold and the common mode fell to 80 mV below VCM in the second period. It then came back by a factor of 0.75 a period over the next two periods and of 0.4 a period after them. The start from above at ff_hot, 10 periods, is the slowest of all, outside the row's corners.

### The 2-period goal

Three attempts were run on the scratch copies above, each at ss_cold and sf_cold (periods below / above):

| attempt | ss_cold | sf_cold |
|---|---|---|
| 1. ratio and switch width, 8 to 24 and 2 µm to 8 µm (table above) | 8 / 7 at best | 7 / 6 at best |
| 2. the diode MNBD narrowed against the copy by 4 %, 6 % and 8 % (ratio 24, 8 µm switch), so that RST leaves VCMC nearer its settled level above VBIAS | 8 / 7, 8 / 6, 8 / 3 | 7 / 5, 7 / 4, 7 / 4 |
| 3. the VBP branch doubled (mirror_vbp and diode_vbp at 6 fingers, 1.36 µA more from VDDA), ratio 24, 8 µm switch, with the diode as drawn and narrowed by 8 % | 6 / 7, 6 / 3 | 5 / 6, 6 / 4 |

The best point is 6 periods at both corners (attempt 3 with the narrowed diode). Two things bind. First, the settled VCMC lies above VBIAS by an amount that changes with the corner (1.6 mV to 4.3 mV in the table above), because the replica is trimmed to take up the charge of the CMFB's switches. A branch set to VBIAS, or to a fixed step above it, misses that level by a millivolt or more at some corner, and from there the common mode needs more than two periods. Second, the start from below disturbs VBIAS through the bias network. Doubling the VBP branch's current brought VBIAS within 0.2 mV of its level at the fall of RST and took 2 periods off that start. Which device couples the start into VBP was not isolated. Neither the narrowed diode, a trim fitted at two corners, nor the doubled VBP branch, which adds current against the 75 µA goal that is already missed, is drawn. The goal stays on signoff/pending with 8 periods.

### Before the study

At the sizes committed before the sizing study (85/2 µm sinks, 5 µm CMFB capacitors), `signoff sim signoff/integrator.toml startup --corner ss_cold,sf_cold` of 2026-12-21, with the start switch at 0.84/0.15 µm, gave:

| corner | start | VCMC − VBIAS at the fall of RST | common mode − VCM at the end of the first P1 | periods |
|---|---|---|---|---|
| ss_cold | 0.3 V below | −1.91 mV | +77.4 mV | 4 |
| ss_cold | 0.3 V above | +1.55 mV | +15.8 mV | 4 |
| sf_cold | 0.3 V below | −0.11 mV | +48.1 mV | 4 |
| sf_cold | 0.3 V above | −0.03 mV | +64.6 mV | 5 |

The row was met there, and the goal was missed at both corners. The switch did not limit it, because VCMC is within 2 mV of VBIAS when RST falls from either side. The settled VCMC, however, lies 6.5 mV above VBIAS at both corners (vcmc_vbias_low_last_mv and vcmc_vbias_high_last_mv), since the replica is made wide enough for VBIAS to carry the charge that the CMFB's switches leave (see CMFB). RST therefore releases the sinks 6.5 mV low. The outputs rise until the sense capacitors lift VCMC, and the common mode, up to 77 mV high after RST, falls by a factor of 2 to 4 each period. A scratch run of the bench with both starts at VBIAS itself (`start_offset=0`, not committed) needs 5 periods at both corners. The ss_cold start from below reads +5.06 mV at the end of P1 in period 3, so its count of 4 lies on the edge of the band.

Wider start switches set VCMC closer to VBIAS and do not help. The sweep below comes from scratch runs of the bench with MNST's W edited in a copy of the cmfb netlist (not committed), run in the compatibility mode that signoff uses, and its 0.84 µm line repeats the signoff run above.

| start switch W | ss_cold, below / above | sf_cold, below / above | largest VCMC − VBIAS at the fall of RST |
|---|---|---|---|
| 0.84 µm | 4 / 4 | 4 / 5 | 1.91 mV |
| 1.5 µm | 3 / 5 | 4 / 5 | 0.49 mV |
| 3 µm | 3 / 5 | 4 / 5 | 0.13 mV |
| 6 µm | 3 / 6 | 3 / 5 | 0.04 mV |

The width therefore stayed at 0.84 µm. That sweep was of the switch from VBIAS, which the start-up branch has replaced since, and `start_width` now sizes the branch's switch. At those sizes the 2-period goal needed VCMC near its settled level, not at VBIAS, when the outputs are released, or a faster common-mode correction after RST. The first is attempt 2 of The 2-period goal above, and the second has not been tried.

## Layout

Both cells are drawn by klayout.db generators from the MOS row primitive (mirscap/primitives/mos_row.py), the interdigitated pair's finger list (`pair_fingers`) and MiM units. Their sizes come from the sizes file that the schematics read (mirscap/model/ota_sizes.toml), so a new sizing needs no retyping. `make layouts` runs `python -m mirscap.layout.ota` and `python -m mirscap.layout.cmfb` and writes build/gds/ota.gds and build/gds/cmfb.gds. The LVS schematic of each cell is its xschem netlist.

### Stack of rows

mirscap/layout/stack.py places rows in bands about one vertical axis, the top band first. A band holds one centred row, or a row of the P half on the left and its mirror image for the N half on the right. Every row is a mos_row: one diff strip, one metal 2 bus for each diffusion net below it and for each gate net above it, and its own closed tap ring (p-tap for an nfet row, n-tap in n-well for a pfet row). Devices that share a source are drawn as two-finger units around their own drains, in ABBA order for two matched devices. A device with an odd finger count puts its last finger at a row end.

Each end of a row carries a dummy whose gate and both diffusions are on one net. signoff's LVS drops such shorted dummies, so the schematics need none. A dummy with its gate on the body and its diffusions on a signal net is not shorted, and the first drawing, which had them, failed LVS with 23 nfet and 17 pfet classes against 11 and 11.

Every bus runs out on metal 2 to a metal 3 trunk of its net in a channel beside the stack, and a ring joins the trunk of its body by a metal 2 stub at the height of its diff, where no bus crosses it. Differential nets run in mirror order in the two channels. A net that needs a trunk on both sides has its two trunks joined by a metal 4 line below the stack. Some nets run in trunks inside the gap between the two halves instead (below). Ports are labelled on their trunks, and the OTA's inputs on the pair's gate buses.

### OTA

| band, top first | rows |
|---|---|
| 1 | bias_p: the VBP diode, the replica's source and the VBNC source (pfet, 2 µm) |
| 2 | diode_vbpc (pfet, 1 µm) |
| 3 | pfet sources, P left and N right (2 µm) |
| 4 | pfet cascodes, P left and N right (0.15 µm) |
| 5 | tail (pfet, 2 µm) |
| 6 | input pair, interdigitated, in its own n-well tied to COMMON (0.5 µm) |
| 7 | nfet cascodes, P left and N right (1 µm) |
| 8 to 11 | sinks, P left and N right, 9, 9, 8 and 8 fingers a side (10 µm) |
| 12, 13 | replica cascode (2.34/1 µm), replica (8.11/10 µm) |
| 14 | bias_n: the IBIAS reference and the VBP and VBPC mirrors (nfet, 2 µm) |
| 15, 16 | diode_vbnc, level_vbnc (nfet, 0.5 µm) |

The pair sits between the pfets and the nfets, and FOLDP and FOLDN run in two trunks inside the gap between the halves, 1.5 µm either side of the axis. The folding nodes therefore go straight down from the pair's drains to the cascodes and sinks below it. The input buses lie above the pair's diff, with a COMMON bus below them and the pair's COMMON ring above them, so that each input has one COMMON neighbour and the other input as its other neighbour. No trunk reaches the pair above its drain buses, so no output, clock or bias line runs beside or across the inputs (tests/test_stack.py).

### CMFB

The four MiM units of `capacitor_side` sit in two rows at the top, the sense capacitors above the refreshed ones and the P half on the left. They are drawn directly, because the mim_array primitive places units in point-symmetric pairs and refuses four single units on four bottom buses. Every switch, switch dummy and inverter half is a row of its own, in mirrored bands. Each dummy switch or pfet half sits in the bands just below its switch, next to the inverter that drives it, and the start-up branch follows in centred rows at the bottom. The transmission gates are drawn as an nfet row and a pfet row. The tgate primitive was not used, because its hold-side dummies are not part of the CMFB's schematic, whose late-opening side needs none (see CMFB). The switch rows have no end dummies.

A clock edge coupled onto VCMC moves the output common mode by the coupled charge over the two sense capacitors, about 7 mV for each femtofarad of 1.8 V clock. Coupling into the refreshed capacitors' plates acts in the same way. The level nets VCMC and VBIAS and the refreshed capacitors' plates YP, YN, XP and XN therefore run in six trunks inside a 13 µm gap between the halves, at ±1 µm, ±3 µm and ±5 µm, and the capacitors' top plates and the refreshed capacitors' bottom plates lead inward to them. Every clock runs outward to the side channels, so no clock line crosses or runs beside a level line. In the side channels the supply trunks run between the outputs and the clocks. The largest clock couplings left are 0.20 fF, from P1 to VCMC and from P2 to VBIAS.

Three drawings came before this one. Each was run on the cmfb bench with copies of the extracted netlists, in which parts were swapped for the schematic or capacitors were removed (scratch runs of 2026-12-21, not committed). The error is the output common mode against VCM at the end of P2, and the schematic gives −1.24 mV at tt and +1.38 mV at ss_cold.

| drawing | run | tt | ss_cold |
|---|---|---|---|
| switch rows with end dummies, level and plate trunks in the side channels | both cells extracted | −71.9 mV | |
| | extracted OTA, schematic CMFB | −0.62 mV | +1.90 mV |
| | schematic OTA, extracted CMFB | −72.3 mV | |
| | the same, capacitors from clocks to VCMC, VBIAS, YP and YN removed | +0.67 mV | |
| | the 0.84 µm level switches of the schematic as two 0.42 µm fingers, no layout | −1.26 mV | |
| switch rows without end dummies | schematic OTA, extracted CMFB | −14.9 mV | |
| level trunks inside the gap | both cells extracted | −3.03 mV | −15.5 mV |
| | schematic OTA, extracted CMFB | | −15.4 mV |
| | the same, every capacitor on XP, XN, OUTP and OUTN removed | | +0.26 mV |
| | the same, every capacitor on a clock removed | | +1.46 mV |
| plate trunks inside the gap as well, inverters beside their switches | both cells extracted | −0.92 mV | +1.28 mV |

The first drawing coupled 11.8 fF from P1 to VCMC, 11.1 fF from P2 to VBIAS and 6.9 fF from P2B to each top plate. The dummies' gates had needed a bus of the switch's level net beside the clock bus, and clock buses crossed the level trunks. In the third drawing P1 still coupled 8.4 fF to XN and 4.6 fF to XP, whose trunks ran beside P1's.

### Extraction

`signoff run signoff/integrator.toml` extracts both cells with capacitance only, and every bench of the configuration runs on the extracted cells. Magic's resistance extraction of the OTA gave 82,560 resistors, 72,000 of them on VSS in the rows' tap rings. The loop bench then took 351 s at tt with rings contacted every 5 µm (12,614 resistors, a scratch drawing), against 16 s with capacitance only and 4.9 s on the schematic (single runs on one core, 2026-12-21). With the transient benches at 11 corners that cannot fit CI's hour, so the cells are extracted with capacitance only, and the resistance extraction of the OTA is open on signoff/pending.

The extracted cells hold every finger as a device of its own, 476 in the OTA with its dummies against 22 instances with multipliers in the schematic. The cmfb bench took 413 s at tt with both cells extracted and 50 s with the OTA's schematic and the extracted CMFB. The transient benches therefore run at reltol 1e-4 instead of 1e-5, the cmfb and startup benches with a largest step of 2 ns instead of 0.5 ns and the step bench with 0.5 ns instead of 0.25 ns. Each setting was run against the former one on the extracted cells at tt (2026-12-21, one core a run on a shared machine):

| bench | figure | former settings | new settings |
|---|---|---|---|
| cmfb | common-mode error, end of P2 | −0.938 mV | −0.926 mV |
| cmfb | current | 73.1534 µA | 73.1534 µA |
| cmfb | slew up, slew down | 10.1905 V/µs, 8.7872 V/µs | 10.1896 V/µs, 8.7884 V/µs |
| cmfb | run time, side by side | 413 s | 154 s |
| step | settling, both copies | 75.903 ns, 75.856 ns | 75.905 ns, 75.858 ns |
| step | slew up, slew down | 8.1541 V/µs, 7.0176 V/µs | 8.1549 V/µs, 7.0166 V/µs |
| step | slew times | 6.467 ns, 6.484 ns | 6.631 ns, 6.649 ns |
| step | run time, at different loads | 825 s | 305 s |

The slew times of the step bench move by 0.16 ns, a third of the new step, and they bound no row. A pulse train that put a breakpoint every 0.125 ns into the measured period alone, with a 2 ns step before it, took longer than the former settings (1002 s) and was dropped.

### Net balance

`python -m mirscap.checks.balance` (mirscap/checks/balance.py) adds the wiring capacitance of each side of a differential pair in the netlist that `signoff extract` writes, and flags a pair whose sides differ by more than 2 % of the larger. It counts C elements only, so the devices' own capacitance is not in it. On the drawing of 2026-12-21 (`signoff extract signoff/integrator.toml ota` and `cmfb`):

| cell | pair | sides (fF) | difference |
|---|---|---|---|
| ota | INP, INN | 59.77, 60.47 | 1.15 % |
| ota | FOLDP, FOLDN | 177.87, 177.56 | 0.17 % |
| ota | CSP, CSN | 94.16, 94.23 | 0.08 % |
| ota | OUTP, OUTN | 72.99, 73.02 | 0.05 % |
| cmfb | YP, YN | 16.96, 16.52 | 2.59 % |
| cmfb | XP, XN | 25.41, 25.43 | 0.06 % |
| cmfb | OUTP, OUTN | 35.94, 36.58 | 1.75 % |

The OTA's four pairs are within 2 %. The first OTA drawing had every sink row with both sides interleaved, a folding trunk of its own in each side channel and the input buses in the order INP, INN beside the pair's ring. It gave 354 fF and 342 fF on the folding nodes and 51.8 fF against 56.4 fF on the inputs (8.2 %), and extraction cost 7.5° of phase margin at tt. The pair moved down beside the cascodes and sinks, the sinks split into left and right halves, their buses spaced 1 µm apart and the folding trunks moved into the gap. The folding nodes then fell to 178 fF, and the loss to 3.8°. A COMMON bus below the input buses, 0.6 µm bus spacing on the pair, brought the inputs within 1.2 %. In the CMFB, YP runs beside the VCMC trunk and YN beside the VBIAS trunk, so their sides differ by 0.44 fF. The 2 % rule applies to the OTA's pairs, and this pair was not mended.

### Area

| cell | drawn | area |
|---|---|---|
| ota | 23 rows in 16 bands, 266.8 µm × 224.7 µm | 59,934 µm² |
| cmfb | 38 rows and 4 MiM units, 152.7 µm × 233.9 µm | 35,715 µm² |

The areas are signoff's lvs figures (ota.area_um2 and cmfb.area_um2) of `signoff run signoff/integrator.toml` of 2026-12-21.

### After extraction

`make extracted-compare` (`python3 benches/extracted_compare.py build/schematic/spec/values.csv build/signoff/integrator/spec/values.csv`) sets the figures of `signoff run signoff/integrator.toml` of 2026-12-21, on the extracted cells, beside those of `make schematic-run` of the same day on the schematics. It fails where extraction costs more than 5° of phase margin or 2 dB of DC gain at a corner. Each cell reads schematic / extracted. The phase margin is the least of the differential and common-mode loops at code 0, and the common-mode error is the cmfb bench's at the end of P2.

| corner | DC gain (dB) | phase margin (deg) | unity gain (MHz) | current (uA) | common-mode error (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 67.97 / 67.97 | 77.16 / 73.34 | 11.5 / 10.5 | 73.15 / 73.15 | -1.21 / -0.93 |
| tt_cold | 68.00 / 68.00 | 77.47 / 73.37 | 13.6 / 12.5 | 71.35 / 71.35 | -0.24 / -0.03 |
| tt_hot | 67.83 / 67.83 | 73.18 / 69.89 | 10.7 / 9.79 | 74.33 / 74.33 | -2.11 / -1.71 |
| ss_cold | 67.36 / 67.36 | 78.27 / 74.33 | 11.8 / 10.9 | 68.75 / 68.75 | +1.37 / +1.28 |
| ss_hot | 67.83 / 67.83 | 75.23 / 71.80 | 9.46 / 8.72 | 72.43 / 72.43 | +0.01 / +0.36 |
| ff_cold | 67.90 / 67.90 | 76.70 / 72.48 | 15.7 / 14.2 | 73.90 / 73.91 | -2.61 / -2.28 |
| ff_hot | 67.09 / 67.09 | 70.53 / 67.55 | 12.2 / 10.9 | 76.20 / 76.20 | -4.65 / -4.03 |
| sf_cold | 65.32 / 65.32 | 77.80 / 73.81 | 13 / 11.9 | 68.82 / 68.82 | -0.50 / -0.20 |
| sf_hot | 66.04 / 66.04 | 70.75 / 68.00 | 10.3 / 9.42 | 72.56 / 72.56 | -2.34 / -1.84 |
| fs_cold | 68.31 / 68.31 | 77.47 / 73.31 | 13.2 / 12.1 | 69.47 / 69.47 | +1.58 / +1.84 |
| fs_hot | 67.99 / 67.99 | 74.80 / 71.14 | 10.6 / 9.62 | 72.99 / 72.99 | -0.09 / +0.36 |

| offset at tt | sigma (mV) | mean (mV) |
| --- | --- | --- |
| schematic | 0.767 | +0.088 |
| extracted | 0.653 | -0.185 |

Extraction costs 2.8° to 4.2° of phase margin (ff_cold the most) and no DC gain, and the least margin is 67.55° at ff_hot against the 60° row. The unity-gain frequency falls by 8 % to 11 %, from the wiring on the outputs and the folding nodes. The current does not move, and the common-mode error stays within −4.03 mV to +1.84 mV with both outputs at VCM, and passes ±5 mV with the outputs away from VCM (Open items). The offset's sigma at tt comes from 30 Monte Carlo samples of each netlist, whose draws differ, so the two sigmas differ within the ±13 % that 30 samples allow at one sigma, and no layout effect can be read from them. The startup bench gives 9 and 7 periods at ss_cold and 8 and 6 at sf_cold on the extracted cells, against 8 and 7 and 8 and 6 on the schematic.

### Crossings

The loop and cmfb benches ran once on the extracted cells at the four crossings of the crossings note (`signoff sim benches/crossings_ota.toml loop cmfb --corner ss_cold_typical,ff_hot_low_vdd,ss_cap_low,ff_cap_high` of 2026-12-21, which `make crossings` runs with the primitive benches):

| crossing | DC gain (dB) | phase margin (deg) | unity gain (MHz) | common-mode error, end of P2 (mV) | current (µA) |
|---|---|---|---|---|---|
| ss_cold_typical: ss, −40 °C, 1.62 V | 67.36 | 73.24 | 11.91 | +1.28 | 68.75 |
| ff_hot_low_vdd: ff, 85 °C, 1.62 V, low res and cap | 65.97 | 67.84 | 10.40 | −1.91 | 73.13 |
| ss_cap_low: ss, −40 °C, 1.62 V, low res and cap | 67.36 | 72.11 | 12.99 | +1.19 | 68.75 |
| ff_cap_high: ff, 85 °C, 1.98 V, high res and cap | 67.09 | 70.25 | 9.20 | −2.88 | 76.20 |

The DC gain and phase-margin rows are met at all four, and the common-mode error stays within ±5 mV. The current of 76.20 µA at ff_cap_high is above the project's 75 µA goal, as at ff_hot, which is already on signoff/pending.

## Open items

- DC gain 65.3 dB at sf_cold against the project's 70 dB, and 76.2 µA at ff_hot against 75 µA. Both are goals on signoff/pending, and the sizing study gives the reasons (doc/ota_sizing.md).
- Start-up from VCMC away from VBIAS takes 8 periods at ss_cold and sf_cold with the start-up branch, which meets the row's 25 and misses the goal's 2 (The 2-period goal, above).
- The common-mode error of the cmfb bench is −4.03 mV to +1.84 mV at the end of P2 on the extracted cells (After extraction, above), and −4.65 mV to +1.57 mV on the schematic, with both outputs at VCM. With the outputs stepping 0.2 V a side away from VCM every period, the error passes ±5 mV at ss_cold and fs_cold, and at code 6 with no signal it lies just past −5 mV at ff_hot. On the schematic it was −4.45 mV to +1.60 mV before the start-up branch (Start-up from VCMC away from VBIAS). The shift follows the level at which RST leaves VCMC: in scratch runs of the cmfb bench at ff_hot (not committed), start switches of 2 µm and 8 µm gave the same −4.65 mV, and a copy eight times narrower than the replica, which leaves VCMC far lower, gave −2.65 mV. So the bench's read, 22 periods after RST, still carries part of the start, which was not examined further. The replica's trim was not centred again. Its spread over the corners comes mostly from the CMFB side and not from the replica (Cascoded replica, above), and what in the CMFB sets it was not isolated.
- The phase-margin difference between model and simulation is explained only in part (above).
- The offset meets its ±3.5 mV aim with the long sinks: −2.21 mV to +2.39 mV at 30 samples, and −2.36 mV to +2.38 mV at 300 (`make mc` of 2026-12-21, doc/ota_offset_mc.md), both on the schematic.
- The OTA is judged after capacitance-only extraction, and its resistance extraction is open (Extraction, above).

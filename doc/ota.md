# OTA and CMFB

The OTA is the fully differential folded cascode of the hand model (doc/ota_hand_model.md): a pfet input pair in its own n-well tied to the common source, nfet folding sinks whose gates are the control node VCMC, an nfet and a pfet cascode on each side, and a bias network that mirrors IBIAS. A replica of one folding sink at the sink's current density, fed from VBP, sets the level VBIAS that the switched-capacitor CMFB refers the outputs to (DR27). The CMFB is a cell of its own. It senses the outputs through two capacitors onto VCMC and refreshes two more capacitors between VCM and VBIAS once a period.

Both are xschem schematics drawn with the kit's symbols (xschem/ota.sch, xschem/cmfb.sch) and nothing ideal. Every device size is a `tcleval()` attribute that calls xschem/sizes.tcl, which reads mirscap/model/ota_sizes.toml, the file that the sizing study writes (doc/ota_sizing.md), or the file named in MIRSCAP_SIZES, which a sizing trial sets for its own netlists. Its `[cmfb]` table holds the CMFB's sizes and the replica's width. The study writes the replica's width and keeps the rest of that table. The hand model's search writes mirscap/model/ota_hand_sizes.toml, which is the study's first trial. `make netlists` runs xschem in batch (`-n -x -q -s` with the kit's xschemrc, a fresh HOME and standard input closed) and writes build/spice/ota.spice and build/spice/cmfb.spice. `python -m mirscap.checks.netlist` then requires one subcircuit whose ports are the symbol's pins in order, and a positive number for every W, L, mult and MF, because xschem writes `?` where a size lookup fails and exits 0. The same target writes build/spice/ota_bias.spice with VCMI, VCM and IBIAS for the benches.

## Ports

| ota port | dir | note |
|---|---|---|
| INP, INN | in | summing nodes, about VCMI = 0.236 V |
| OUTP, OUTN | out | 0.9 V ± 0.25 V; OUTP − OUTN follows INP − INN with positive gain |
| VCMC | in | gates of both folding sinks, from the CMFB |
| VBIAS | out | the sink replica's gate and drain, the CMFB's bias level |
| IBIAS | in | 10 µA into the pin, into the nfet reference diode |
| VDDA, VSS | supply | |

| cmfb port | dir | note |
|---|---|---|
| OUTP, OUTN | in | OTA outputs |
| VCM | in | 0.9 V |
| VBIAS | in | from the ota |
| VCMC | out | to the ota |
| P1, P1D, P2, P2D | in | clocks of the architecture's table |
| RST | in | sets VCMC to VBIAS |
| VDDD, VSS | supply | switch inverters |

## CMFB

The sense capacitors (50 fF MiM each) stay between each output and VCMC. The refreshed capacitors (50 fF each) sit between VCM and VBIAS in P2 and across the sense capacitors in P1. On the VCMC and VBIAS side each refreshed capacitor has an nfet of 0.84/0.15 µm, which conducts well at the 0.55 V to 0.69 V of those nodes, and these open on P1 and P2. On the output and VCM side it has a transmission gate of 2/0.15 µm and 4/0.15 µm, which opens on P1D and P2D, 3 ns later. The capacitor's charge is therefore set when the constant-level side opens, and the switch on the moving side can no longer change it. The nfet that releases VCMC has half-size dummies on VCMC, and the nfet that releases the capacitor from VBIAS has them on the capacitor. An RST nfet of 0.84/0.15 µm (`start_width`) ties VCMC to VBIAS while the integrator's RST holds the outputs at VCM. Every switch that needs a complementary gate has its own inverter.

The first CMFB had transmission gates on both sides, all opening on P1 and P2, with dummies only on the VCMC side. Its output common mode at the end of P2 spread over 34 mV across the corners at every replica width from 3.0 µm to 4.0 µm (±17 mV at best, at 3.2 µm), because switch charge reached the refreshed capacitors and, through the CMFB's lack of gain on VBIAS, the outputs. With the phase order above the error no longer depends much on the corner, and the replica width centres it (`signoff sim signoff/integrator.toml cmfb`, all 11 corners, common mode at the end of P2 and P1):

| replica width | end of P2 | end of P1 |
|---|---|---|
| 4.0 µm, the finger ratio 85 µm × 3/63.5 | −10.2 mV to −8.0 mV | −12.8 mV to −8.3 mV |
| 4.4 µm | −5.3 mV to −1.3 mV | −7.8 mV to −1.9 mV |
| 4.5 µm | −4.1 mV to +0.4 mV | −6.7 mV to −0.3 mV |
| 4.7 µm, chosen | −1.9 mV to +3.6 mV | −4.5 mV to +2.9 mV |

The replica is 17 % wider than the finger ratio gives, so VBIAS carries about 7 mV against the charge that the switches still leave on the capacitors. Which switch leaves it was not isolated. With ideal switches in place of the CMFB's, a scratch run of the cmfb bench (not committed) centred the error near 4.1 µm. The width must be trimmed again whenever the sink, the replica's current or the switches change.

## Benches

| bench | circuit | figures |
|---|---|---|
| loop | two copies of OTA and CMFB in the integrating-phase network, at code 0 and code 6 | dc_gain_db, phase_margin_deg (differential and common-mode loop, code 0), unity_gain_mhz (code 6), the operating point (op_*) |
| cmfb | OTA and CMFB in the code-0 network, clocked, RST for two periods | cm_error_mv ten periods after a 100 mV common-mode step, current_ua from VDDA, vddd_current_ua, slew_up_v_us and slew_down_v_us of a 0.4 V differential step |
| ota_offset | OTA in an ideal DC servo that zeroes the differential output | offset_mv, 30 Monte Carlo samples in CI, 300 in `make mc` (doc/ota_offset_mc.md) |
| ota_noise | OTA and CMFB in the code-6 network, input held by the bench | noise_1k_nv, noise_100k_nv, noise_uvrms (20 Hz to 20 kHz) and each device group's share |
| step | two copies of OTA and CMFB in a bench-level integrator at code 6, clocked, with P3 and bench switches of 500 Ω | ota_settling_ns of the largest step (0.4 V differential) from each end of the output range, slew_up_v_us and slew_down_v_us, slew_up_ns and slew_down_ns |
| startup | two copies of OTA and CMFB in the code-0 network, clocked, VCMC started 0.3 V below and 0.3 V above VBIAS, RST for two periods | startup_periods for each start, VCMC and VBIAS at the fall of RST |

The integrating-phase network is the architecture's: C_DAC = 4 C_u, C_S = k C_u with its bottom plate held, C_I = 16 C_u, one C_u of switches and wiring on each summing node, two C_u of next stage and a 6.9 µm MiM (about 0.1 pF) of wiring on each output, all cap_mim_m3_1 at the corner's capacitance. The CMFB brings its own capacitors.

The summing nodes have only capacitors and off switches in P2, so the AC benches give them their DC level through 1e12 H inductors to VCMI and close the output common mode at DC through an ideal sense into VCMC, behind another 1e12 H inductor (DR8). Both inductors are open at every frequency of the sweeps. ngspice's transient fails on those inductors ("timestep too small" at a clock edge, seen at fs_hot), so the clocked cmfb bench ties the summing nodes to VCMI and the outputs to VCM through ideal RST switches instead, and lets them float after RST. The loop bench prints the operating point that it used, and the operating-point test (`python -m mirscap.model.ota_op`, `make ota-op`, run by tests/test_ota_op.py) moves the summing nodes to VCMI − 0.1 V and VCMI + 0.1 V (DR1, DR12).

### Loop gain

The loop is cut at each OTA output by Middlebrook's double injection. A voltage source in series between the output and its network and a current source into the output each inject, one run at a time, with the same sign on both sides for the common-mode loop and opposite signs for the differential loop. From the returned voltage ratio Tv and current ratio Ti the loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2), which keeps the loading of both sides. The margin is 180° plus the phase of T where |T| first falls through 1.

The probe was checked against a loop cut the plain way (tests/cases/loop_open.sp): the network is driven at the OTA's outputs, and the outputs see a replica network whose summing nodes hang on a second OTA's gates. At tt, code 0 and 1 MHz, where both injections count, the probe gives 25.17 dB at −89.8° and the cut loop 25.17 dB at −89.8° (tests/test_loop_probe.py). With the probe sources reversed the figures no longer agree, which the same test requires.

## Results

Every locked row that belongs to the OTA holds on the schematic at all 11 corners in `signoff run signoff/integrator.toml`: DC gain 64.5 dB to 67.2 dB against 60 dB, and phase margin at least 78.0° (ff_cold) against 60°, differential and common-mode. The rows themselves stay open until the layout is extracted.

The table is the output of `make ota-compare` (`python3 benches/ota_compare.py build/signoff/integrator/spec`) after `signoff run signoff/integrator.toml` of 2026-12-21, the first run with the two-sided offset rows of the lock. Each cell reads simulated / hand model.

| corner | DC gain (dB) | phase margin, code 0 (deg) | unity gain, code 6 (MHz) | current (uA) | slew up, code 0 (V/us) | slew down, code 0 (V/us) | noise at 1 kHz (nV/rtHz) | noise 20 Hz to 20 kHz (uV) | common-mode margin (deg) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 66.88 / 66.89 | 79.33 / 84.81 | 12.03 / 12.25 | 73.15 / 73.15 | 9.46 / 10.51 | 12.59 / 10.51 | 218.4 / 217.8 | 18.28 / 18.18 | 89.4 |
| tt_cold | 66.97 / 66.97 | 78.65 / 84.76 | 14.21 / 14.42 | 71.35 / 71.29 | 8.964 / 10.04 | 12.61 / 10.04 | 199.5 / 199.6 | 16.62 / 16.59 | 89.7 |
| tt_hot | 66.8 / 66.79 | 79.08 / 84.28 | 11.27 / 11.47 | 74.33 / 74.32 | 9.777 / 10.79 | 12.53 / 10.79 | 217.8 / 217.6 | 18.3 / 18.23 | 89.3 |
| ss_cold | 66.38 / 66.12 | 79.35 / 84.68 | 12.32 / 12.96 | 68.75 / 68.66 | 7.537 / 8.979 | 11.01 / 8.979 | 201.6 / 200.4 | 16.8 / 16.66 | 89.7 |
| ss_hot | 66.78 / 66.78 | 79.76 / 84.27 | 9.903 / 10.41 | 72.43 / 72.43 | 8.412 / 9.782 | 10.98 / 9.782 | 219.4 / 219 | 18.45 / 18.35 | 89.2 |
| ff_cold | 66.86 / 66.85 | 77.98 / 84.91 | 16.35 / 16.01 | 73.91 / 73.88 | 10.91 / 11.22 | 14.09 / 11.22 | 197.7 / 198.7 | 16.46 / 16.51 | 89.9 |
| ff_hot | 66.18 / 66.15 | 78.4 / 84.33 | 12.84 / 12.61 | 76.2 / 76.18 | 11.6 / 11.9 | 13.99 / 11.9 | 216.1 / 216 | 18.15 / 18.09 | 89.6 |
| sf_cold | 64.52 / 64.28 | 78.94 / 84.94 | 13.52 / 13.75 | 68.82 / 68.78 | 8.362 / 9.585 | 12.5 / 9.585 | 201.9 / 202 | 16.82 / 16.79 | 90.5 |
| sf_hot | 65.27 / 65.27 | 79.18 / 84.27 | 10.91 / 11.11 | 72.56 / 72.57 | 9.269 / 10.44 | 12.61 / 10.44 | 218 / 217.8 | 18.32 / 18.25 | 89.7 |
| fs_cold | 67.21 / 67.21 | 78.67 / 84.77 | 13.76 / 13.95 | 69.47 / 69.43 | 8.747 / 9.718 | 12.07 / 9.718 | 201.5 / 201.7 | 16.79 / 16.77 | 89.5 |
| fs_hot | 66.9 / 66.9 | 79.15 / 84.35 | 11.05 / 11.23 | 72.99 / 72.98 | 9.686 / 10.55 | 11.99 / 10.55 | 219.8 / 219.5 | 18.47 / 18.39 | 89.2 |

| figure | simulated against hand model, least | greatest | at |
| --- | --- | --- | --- |
| DC gain (dB) | -0.02 | +0.26 | tt, ss_cold |
| phase margin, code 0 (deg) | -6.93 | -4.50 | ff_cold, ss_hot |
| unity gain, code 6 (MHz) | -4.9 % | +2.1 % | ss_cold, ff_cold |
| current (uA) | -0.0 % | +0.1 % | sf_hot, ss_cold |
| slew up, code 0 (V/us) | -16.1 % | -2.5 % | ss_cold, ff_hot |
| slew down, code 0 (V/us) | +12.3 % | +30.4 % | ss_hot, sf_cold |
| noise at 1 kHz (nV/rtHz) | -0.5 % | +0.6 % | ff_cold, ss_cold |
| noise 20 Hz to 20 kHz (uV) | -0.3 % | +0.8 % | ff_cold, ss_cold |

| offset at tt | samples | sigma, simulated (mV) | sigma, hand model (mV) | simulated against model | mean (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | worse end (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ota_offset | 30 | 1.053 | 1.160 | -9.2 % | +0.326 | -2.835 | +3.486 | +3.486 |

The hand model states its device reader within 1.5 % of ngspice and its cascoded-branch gain within 0.2 dB. DC gain, current and noise fall inside or near that. Four figures do not, and we read them as follows.

- **Phase margin.** The simulated margin is 4.5° to 6.9° below the model's. At tt the extra lag grows in proportion to frequency, 1.6° at 5 MHz, 5.6° at the 18.1 MHz crossover and 9.3° at 30 MHz, as a second non-dominant pole near 190 MHz would give, while the model has one, the folding-node pole at 203 MHz. In scratch variants of the tt loop deck (not committed), 60 fF added between each folding node and its pair gate cost another 2.3°, so the pair's own gate-drain capacitance, which the model counts only as capacitance to ground, takes roughly half of the difference. Doubling the nfet cascode made the margin 1.3° smaller rather than larger, so the rest does not come from the cascode's gm. The remainder is not identified, and the model is not mended yet. The margin is 18° above the row at every corner.
- **Slew.** The model slews both outputs at the half tail current, 10.5 V/µs at tt on the code-0 load. The bench gives 9.46 V/µs up and 12.59 V/µs down, whose mean, 11.0 V/µs, is 5 % above the model. During the step the output common mode falls by 23 mV in 15 ns at tt (1.5 V/µs), which adds to the falling side and takes from the rising one. The common-mode loop senses through 50 fF onto the sinks' gates, which carry far more capacitance, and crosses over at only 4.2 MHz at tt (cm_crossover_mhz of the loop bench), so it is slow on this time scale. The mean of both directions lies between 0.9 % below and 11.4 % above the model over the corners.
- **Unity-gain frequency.** The bench is 4.9 % low at ss_cold and ss_hot and 2 % high at ff_cold and ff_hot. The bench draws the next stage, the output wiring and the summing-node switches as MiM units, which move with the corner's capacitance (170.6 fF a unit with the capacitance high against 149.6 fF at tt), while the model holds them at their nominal 0.3 pF, 0.1 pF and 0.15 pF. With those three loads scaled by the corner's unit, the model's unity-gain frequency moves by −3.6 % at ss_hot, −3.5 % at ss_cold, +4.3 % at ff_cold and +0.1 % at tt, and lies 1.4 % to 2.1 % above the bench at those four corners (the model evaluated with its three load constants scaled, a scratch run that is not committed).
- **Offset.** Thirty samples give a sigma 9 % below the model, inside the ±13 % that 30 samples allow at one sigma. `make mc` gives 1.153 mV from 300 samples, 0.6 % below the model's 1.160 mV. The sinks contribute most, because their gm is about 2.2 times the pair's. An offset has no sign, so the ota_offset row and its goal bound both ends of the 3 sigma spread to ±3.5 mV, and the figure is the end of larger magnitude. Both ends are given below. The 30 samples are those of the sign-off run, and the same values came out as samples 1 to 30 of `make mc` of 2026-12-21 (doc/ota_offset_mc.md), because signoff draws seed K for sample K.

| samples | run | mean − 3 sigma | mean + 3 sigma | worse end | ±3.5 mV goal |
|---|---|---|---|---|---|
| 30 | `signoff run signoff/integrator.toml`, 2026-12-21 | −2.835 mV | +3.486 mV | +3.486 mV | met |
| 300 | `make mc`, 2026-12-21 | −3.410 mV | +3.507 mV | +3.507 mV | missed |

The noise bench puts 91.5 % of the in-band noise in the sinks, 5.6 % in the pair and 2.8 % in the pfet sources at tt, and the hand calculation from the three devices' own noise (tests/test_ota_noise_bench.py) gives 217.7 nV/√Hz at 1 kHz against the bench's 218.4 nV/√Hz. The tail and the bias network are common mode and do not appear.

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

The startup bench (benches/startup.sp) checks that RST sets VCMC before the integrator runs (DR31). It holds two copies of the OTA and CMFB in the code-0 network of the cmfb bench, with the same clocks and the same ideal RST switches on the summing nodes and outputs. A first operating point gives the VBIAS level of the run. The deck is then parsed again with an `.ic` without `uic`, which holds VCMC of one copy 0.3 V below that level and of the other 0.3 V above it through the transient's operating point and then releases it. RST is high for the first two periods, so the CMFB's start switch (MNST) must bring VCMC back to VBIAS in that time. Both starts share one run, one model load and one VBIAS level, and both print startup_periods, so the row judges the worse start.

After RST falls, the output common mode is read at the end of every P1 and P2 for 25 periods, the wait of DR26. The count is the first period after RST from which every read lies within ±5 mV of VCM. A start that is still outside the band at the last read prints 26, which fails the row's 25 and the goal's 2 periods and keeps the run's other figures for diagnosis. A run that ends before the last read prints an `Error:` line and no figure, which voids it.

| figure | meaning |
|---|---|
| startup_periods | the count, printed once for each start |
| startup_low_periods, startup_high_periods | the count of the start below and of the start above VBIAS |
| vcmc_low_rst_v, vbias_low_rst_v, vcmc_high_rst_v, vbias_high_rst_v | VCMC and VBIAS at the fall of RST |
| vbias_level_v, vcmc_low_start_v, vcmc_high_start_v | VBIAS of the first operating point, and each VCMC at t = 0 |
| cm_low_last_mv, cm_high_last_mv | output common mode against VCM at the last read |
| vcmc_vbias_low_last_mv, vcmc_vbias_high_last_mv | VCMC against VBIAS at the last read |

The stretch row ota_startup runs at ss_cold and sf_cold only, where the start switch is weakest, with at most 25 periods, and the project's goal on it is 2 periods. `signoff sim signoff/integrator.toml startup --corner ss_cold,sf_cold` of 2026-12-21, with the start switch at 0.84/0.15 µm, gives:

| corner | start | VCMC − VBIAS at the fall of RST | common mode − VCM at the end of the first P1 | periods |
|---|---|---|---|---|
| ss_cold | 0.3 V below | −1.91 mV | +77.4 mV | 4 |
| ss_cold | 0.3 V above | +1.55 mV | +15.8 mV | 4 |
| sf_cold | 0.3 V below | −0.11 mV | +48.1 mV | 4 |
| sf_cold | 0.3 V above | −0.03 mV | +64.6 mV | 5 |

The row is met, and the goal is missed at both corners. The switch does not limit it, because VCMC is within 2 mV of VBIAS when RST falls from either side. The settled VCMC, however, lies 6.5 mV above VBIAS at both corners (vcmc_vbias_low_last_mv and vcmc_vbias_high_last_mv), since the replica is made wide enough for VBIAS to carry the charge that the CMFB's switches leave (see CMFB). RST therefore releases the sinks 6.5 mV low. The outputs rise until the sense capacitors lift VCMC, and the common mode, up to 77 mV high after RST, falls by a factor of 2 to 4 each period. A scratch run of the bench with both starts at VBIAS itself (`start_offset=0`, not committed) needs 5 periods at both corners. The ss_cold start from below reads +5.06 mV at the end of P1 in period 3, so its count of 4 lies on the edge of the band.

Wider start switches set VCMC closer to VBIAS and do not help. The sweep below comes from scratch runs of the bench with MNST's W edited in a copy of the cmfb netlist (not committed), run in the compatibility mode that signoff uses, and its 0.84 µm line repeats the signoff run above.

| start switch W | ss_cold, below / above | sf_cold, below / above | largest VCMC − VBIAS at the fall of RST |
|---|---|---|---|
| 0.84 µm | 4 / 4 | 4 / 5 | 1.91 mV |
| 1.5 µm | 3 / 5 | 4 / 5 | 0.49 mV |
| 3 µm | 3 / 5 | 4 / 5 | 0.13 mV |
| 6 µm | 3 / 6 | 3 / 5 | 0.04 mV |

The width therefore stays at 0.84 µm. The long sinks of the next sizing step raise VCMC at ss_cold and add gate capacitance on it (DR31), so the sweep is repeated with them. Each width is set as `start_width` in the `[cmfb]` table of mirscap/model/ota_sizes.toml, followed by `make netlists` and `signoff sim signoff/integrator.toml startup --corner ss_cold,sf_cold`. The 2-period goal needs VCMC near its settled level, not at VBIAS, when the outputs are released, or a faster common-mode correction after RST. Neither has been tried yet.

## Open items

- The project's own aims are missed on the schematic as in the hand model: DC gain 64.5 dB at sf_cold against 70 dB, and 76.2 µA at ff_hot against 75 µA. Both are goals in signoff/integrator.toml and rows of signoff/pending, for the optimiser of the sizing issue.
- The OTA-level settling aim of 110 ns needs the step bench of the sizing issue.
- The in-band noise at the OTA input is 16.5 µV to 18.5 µV against the 16 µV of the project's stretch row, which is the locked 10 µV noise row referred back to the OTA at M = 1.5. The sinks' flicker noise is the lever (DR10).
- The offset meets its ±3.5 mV aim at 30 samples (worse end +3.49 mV, the mean plus 3 sigma) but not at 300 (+3.51 mV). The lower ends, −2.83 mV and −3.41 mV, are inside it.
- The common mode at the end of P1, where the integrator's output is read, lies 0.4 mV to 3.0 mV below the end of P2 over the corners, which points at the charge that the VCMC-side nfet leaves on VCMC when it opens. That was not isolated.
- The phase-margin difference between model and simulation is explained only in part (above).
- Start-up takes 4 to 5 periods at ss_cold and sf_cold against the 2-period goal, because RST releases VCMC at VBIAS, 6.5 mV below its settled level. The start switch is sized again with the long sinks.

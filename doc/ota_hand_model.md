# OTA hand model

The OTA is a fully differential folded cascode with a pfet input pair in its own n-well tied to the common source, nfet folding sinks whose gates are the CMFB's control node VCMC, and cascodes of both types. The hand model in `mirscap/model/ota.py` takes every device's Vgs, gm, gmb, gds, Vdsat, capacitances and noise from device tables that batch ngspice made on the kit's models at each corner of the integrator limits, and never from a square law. From the sizes, IBIAS = 10 µA, VCMI and the integrator's capacitors it finds the operating point of every device and the figures of the locked rows that belong to the OTA, at all 11 corners. The sizing study (doc/ota_sizing.md) starts from its chosen sizes, and the simulated OTA figures are held against it in doc/ota.md.

## Circuit

| device | type | role | gate | drain | source, body |
|---|---|---|---|---|---|
| pair | pfet | input, each side | summing node | folding node | common source, its own n-well |
| tail | pfet | tail current | VBP | common source | VDD |
| source | pfet | output-branch current, each side | VBP | pfet cascode source | VDD |
| pcascode | pfet | cascode, each side | VBPC | output | cascode source, body at VDD |
| ncascode | nfet | cascode, each side | VBNC | output | folding node, body at VSS |
| sink | nfet | folding sink, each side | VCMC | folding node | VSS |
| reference | nfet | diode taking IBIAS | VBN | VBN | VSS |
| mirror_vbp | nfet | mirror of the reference | VBN | VBP | VSS |
| diode_vbp | pfet | diode setting VBP | VBP | VBP | VDD |
| mirror_vbpc | nfet | mirror of the reference | VBN | VBPC | VSS |
| diode_vbpc | pfet | low-overdrive diode setting VBPC | VBPC | VBPC | VDD |
| source_vbnc | pfet | current of the VBNC stack | VBP | VBNC | VDD |
| diode_vbnc | nfet | replica of the nfet cascode, top of the stack | VBNC | VBNC | level node, body at VSS |
| level_vbnc | nfet | wide diode at the bottom of the stack | level node | level node | VSS |
| source_replica | pfet | current of the CMFB's sink replica (DR27) | VBP | VCMC replica | VDD |

Every pfet current source and mirror shares the tail's length, and both nfet mirrors share the reference's, so the bias currents follow the finger ratios. The CMFB's replica of a sink runs at the sink's current density, so its Vgs is VCMC and only its current enters the model. Every device is a whole number of 5 µm fingers, the width of the primitives' fingers and of the table's unit device.

The nfet cascode bias needs a stack. At the currents of this OTA every device runs in weak or moderate inversion, so a diode at a higher current density than the cascode sits only a few tens of mV above the cascode's Vgs, too little to keep the sink in saturation. Read from the tt table, a 5/2 µm diode at 5 µA needs 0.676 V and an 80/0.15 µm cascode at 15 µA (Vds 0.5 V, Vsb 0.3 V) 0.615 V. A device in triode under the replica would need a W/L far below one 5 µm finger at 2 µm, the tables' longest length when the stack was chosen. The wide diode `level_vbnc` under the replica therefore lifts the folding node by its own Vgs, less the difference between the cascode's Vgs and the replica's. The pfet side needs no stack, because a short pfet has a much lower |Vth| than a long one (0.792 V against 1.118 V for 20 µm at 15 µA, Vds 0.5 V and Vsb 0.3 V, in the tt table), so a single long diode leaves enough voltage across the pfet sources.

## Device tables

`python -m mirscap.model.tables` (`make tables`) runs one ngspice process a device type and length, one thread each, in parallel over the cores, and writes `mirscap/model/tables/CORNER.tsv` for every corner of `signoff/integrator.limits.toml`, with the model lines that signoff writes for a run without mismatch. The unit device is one finger, W = 5 µm, with drain and source areas as the kit's xschem symbols set them (AD = AS = 0.29 W). The first line of each table names the command, and the second the corner and the kit's MiM unit of 8.5 µm × 8.5 µm at that corner, which scales every MiM capacitor of the model. A test rebuilds the tt table and compares it byte for byte with the committed one.

The tables also hold the long lengths of 4, 6, 8 and 10 µm, for long folding sinks and pfet current sources, on a coarser grid of Vgs in 100 mV steps and six drain voltages without 1.2 V. The short lengths keep their grid, and their rows are the same as before. The reader takes the grid of each device and length from its rows, and a length that the table does not hold, 12 µm for one, stops it with an error that names the lengths it holds. Lengths are not interpolated. All 11 tables were built on 2026-12-21 with `python -m mirscap.model.tables --corner NAME --workers 2`, one corner a run, and take 9.96 MB together (6.90 MB with the short lengths alone). A finer grid at the long lengths does not fit in 10 MB. The short lengths' grid there would take about 13.8 MB in all, and the seven drain voltages with 100 mV steps of Vgs about 10.5 MB.

| axis | short lengths | long lengths |
|---|---|---|
| L | 0.15, 0.5, 1 and 2 µm | 4, 6, 8 and 10 µm |
| \|Vds\| | 0.15, 0.25, 0.35, 0.5, 0.8, 1.2 and 1.6 V | 0.15, 0.25, 0.35, 0.5, 0.8 and 1.6 V |
| \|Vsb\| | 0, 0.3 and 0.6 V | 0, 0.3 and 0.6 V |
| \|Vgs\| | 0.3 V to 1.6 V in 50 mV steps | 0.3 V to 1.6 V in 100 mV steps |

| column | meaning |
|---|---|
| id_w | drain current a µm of width |
| gm_id, gmb_id, gds_id | gm, gmb and gds over the drain current |
| vdsat | Vdsat of the model |
| cgg_w | gate capacitance a µm |
| cdd_w, css_w | drain and source capacitance to AC ground a µm, intrinsic and junction |
| sth_1k, sfl_1k, sth_100k, sfl_100k | channel thermal and flicker density of the drain current at 1 kHz and 100 kHz, A²/Hz a µm, from the device's own noise generators in `.noise` |

Two drain voltages, as first planned, cannot carry gds. In the tt table gds/Id of the 5/2 µm nfet at Vgs = 0.75 V is 2.48 V⁻¹ at 0.15 V, 0.34 V⁻¹ at 0.25 V, 0.13 V⁻¹ at 0.35 V and 0.078 V⁻¹ at 0.5 V, so the drain voltages are dense where the current sources and sinks sit. Every column is interpolated by pchip along the seven drain voltages, the three source-body voltages and Vgs, as a logarithm where it spans decades. The third source-body voltage is there because the cascodes and the VBNC replica sit between 0.3 V and 0.6 V.

The reader is the project's own. pygmid (the Python port of the gm/ID starter kit) was read for this purpose and does not serve, for three reasons. Its sweep writes a Spectre netlist and calls `spectre`, which this machine does not have, and reads PSF files, so it cannot make the tables. Its `Lookup` reads only MATLAB or pickle files and interpolates linearly over the grid, and a straight line between the 0.25 V and 0.35 V rows reads the gds of the folding sink 22 % high where pchip is within 1.5 % (`test_pchip_carries_gds_where_a_straight_line_does_not`). It also extrapolates past the grid without a word and prints a warning with NaN where it cannot interpolate, while the project's reader stops with an error on any point outside the table.

The reader agrees with an ngspice `.op` of the same device within 5 % for Vgs, gm and gds at tt and sf_cold, for the chosen pair and nfet cascode at their operating points and for four devices between grid points (`tests/test_device_op.py`). The largest error is +1.4 % on the gds of a 20/2 µm sink at tt at Vds = 0.3 V, between two drain voltages of the table (`pytest -s tests/test_device_op.py` prints every error).

At the long lengths the same file holds an 8 µm nfet sink and pfet source against an ngspice `.op` and `.noise` of the device, for Vgs, gm, gds and the thermal and flicker densities at 1 kHz, each within 5 %.

| device | corner | Vgs | gm | gds | sth_1k | sfl_1k |
|---|---|---|---|---|---|---|
| nfet 40/8 µm, 20 µA, Vds 0.4 V | tt | −0.02 % | +0.39 % | +2.27 % | −0.37 % | −0.51 % |
| nfet 40/8 µm, 20 µA, Vds 0.4 V | sf_cold | −0.03 % | +0.53 % | +3.16 % | −0.34 % | −0.59 % |
| pfet 80/8 µm, 15 µA, Vds 0.3 V | tt | 0.00 % | +0.33 % | +2.03 % | −0.69 % | −0.36 % |
| pfet 80/8 µm, 15 µA, Vds 0.3 V | sf_cold | +0.02 % | +0.71 % | +1.78 % | −0.92 % | +0.53 % |

The coarse grid carries gm, Vgs and the noise densities well, but gds less so. The test's `ngspice_op`, run on the same two devices at 5 µA to 40 µA and Vds of 0.2 V to 0.6 V at tt and sf_cold found gm, Vgs and the noise within 3.6 % everywhere, and gds off by 5 % or more at 8 of 78 biases. The worst are +9.7 % for the nfet at 10 µA and Vds 0.3 V at tt, where gds/Id changes fast between the 100 mV steps of Vgs and the short lengths' 50 mV steps would read +0.6 %, and −9.7 % for the pfet at 15 µA and Vds 0.2 V at tt, between the 0.15 V and 0.25 V rows, where the short lengths' full grid would read −9.5 %. The same nfet reads +5.0 % at sf_cold. The other misses, of 5.4 % to 7.7 % at 40 µA, come mostly from the spacing of the drain voltages, which the short grid shares. The gds of a long device is therefore good to about 10 % in the hand model.

## Model

`operating_point` solves the bias network first (each diode with Vds equal to its Vgs, each mirror with its Vds set by the diode it feeds) and then the signal path, where the tail current, the pfet source current and the node voltages of the folding node, the pfet cascode source and the common source depend on one another through Vds. It iterates until every node moves by less than 10 µV and fails where a device would need a bias outside the table. The summing node is at VCMI and both outputs at VCM = 0.9 V. The sinks carry the half tail plus the source current, since the CMFB sets VCMC for that.

| figure | how the model takes it |
|---|---|
| current | IBIAS, the four bias branches, the tail and both pfet sources, against the 150 µA row |
| saturation margin | Vds − Vdsat of every device, at least 50 mV |
| sink over tail | each sink's current over the tail current, at least 1, so that neither nfet cascode turns off when the pair steers the whole tail to one side |
| input common-mode range | summing-node voltages that keep the tail and the pair 50 mV above Vdsat, which must hold VCMI ± 0.1 V (DR12) |
| output range | outputs that keep both cascodes 50 mV above Vdsat, which must hold 0.65 V to 1.15 V (DR13) |
| DC gain | gm of the pair times the share of its current that enters the nfet cascode, times the two cascoded output resistances in parallel |
| poles | output pole from that resistance and the load, folding-node pole from gm + gmb of the nfet cascode over the drain capacitances of the sink and the pair and the cascode's source capacitance |
| phase margin, unity-gain frequency | the loop β·A/((1 + s/p1)(1 + s/p2)), at code 0 for the margin and code 6 for the frequency |
| slew | 0.25 V on one side of the code-6 load, at the half tail current down and at the lesser of the half tail and the source current up (DR4) |
| settling | 8 ns of P3, slewing until the pair leaves its limit, then the exact step response of the two-pole loop down to 0.1 % of the 0.2 V step on one side, in the slower direction |
| offset | pair, sinks and pfet sources with the kit's mismatch constants (`mirscap.model.mismatch`), referred to the pair by gm ratios, times (4 + k)/(4 + 2k) at codes 0 and 6, 3 sigma (DR6) |
| noise | thermal and flicker drain noise of the pair, the sinks and the sources from the tables, flicker as a power law through the 1 kHz and 100 kHz densities, integrated over 20 Hz to 20 kHz at the OTA input and at the integrator input at M = 1.5 (DR10) |

The loads are those of the architecture. At code k the summing node holds (4 + k) C_u, the pair's Cgg and 0.15 pF of wiring and switches, so β = C_I/(C_I + C_sum) with C_I = 16 C_u. The output holds 0.3 pF of next stage, the CMFB's 0.1 pF, 0.1 pF of wiring, C_I in series with the summing node and the drain capacitance of both cascodes. C_u is the kit's unit at the corner (149.6 fF at tt, 170.6 fF with the capacitance high).

The model leaves out the switch time constants, the pfet cascode node (a pole-zero doublet of the output resistance), the CMFB loop, the common-mode drift while the two sides slew at different currents, and the sampled (folded) thermal noise and kT/C, which belong to the noise study. Its cascoded-branch gain agrees with an ngspice AC run of the same branch within 0.2 dB at tt and sf_cold (`test_cascoded_branch_gain_against_ngspice`).

## Sizing search

`python -m mirscap.model.ota --search --seed 1 --generations 150 --workers 8` runs scipy's differential evolution from a fixed start (`ota.START`: the plan's 100/0.5 µm pair, 2 µm current sources from 1.25 µA mirror units). It varies the finger count of every device, the lengths of the pair, the tail, the cascodes, the sink, the reference and the two bias diodes among the table's lengths of 2 µm and below, and VCMI from 0.05 V to 0.4 V. Its cost is the shortfall of every check at every corner, weighted 1000 for a locked row and for headroom and 10 for the project's own targets, plus the worst current over 75 µA as a tie-break. The workers only share the evaluations, and a two-generation search at seed 5 wrote the same sizes with 1 and with 4 workers. The targets are well inside the limits:

| figure | locked row | target |
|---|---|---|
| OTA plus CMFB current | ≤ 150 µA | ≤ 75 µA |
| DC gain | ≥ 60 dB | ≥ 70 dB |
| settling at code 6 | ≤ 140 ns | ≤ 110 ns |
| phase margin at code 0 | ≥ 60° | |
| offset at the integrator input, 3 sigma | −10 mV to 10 mV | −3.5 mV to 3.5 mV at code 0 (the plan's OTA target) |

The locked offset row bounds both ends of the Monte Carlo spread about its mean. The model's offset is a 3 sigma spread about a zero mean, which reaches both ends alike, so `read_limits` takes the nearer end of the row as a bound on its magnitude and the checks compare the larger magnitude of codes 0 and 6 with it.

The plan asks for at least 20 µA in every output branch and slew direction. With IBIAS counted in the current, that alone is 80 µA and cannot meet the 75 µA target. The search therefore holds the settling figure, which covers both slew directions, and the sink-over-tail check, which keeps every output branch at or above half the tail so that both directions slew at the same current.

## Chosen sizes and figures

The sizes in `mirscap/model/ota_hand_sizes.toml` are the best of three searches with the same start, 150 generations each, at seeds 1, 2 and 3. Each met every locked row and every headroom check at all 11 corners, and none met all the targets:

| search | cost | worst current | worst DC gain | worst settling | worst offset, code 0 |
|---|---|---|---|---|---|
| `--seed 1 --generations 150` (chosen) | 7.45 | 76.2 µA (ff_hot) | 64.3 dB (sf_cold) | 116.5 ns (ss_hot) | 3.48 mV |
| `--seed 2 --generations 150` | 7.83 | 76.1 µA (ff_hot) | 63.9 dB (sf_cold) | 114.3 ns (ss_hot) | 3.17 mV |
| `--seed 3 --generations 150` | 8.56 | 74.6 µA (ff_hot) | 63.4 dB (sf_cold) | 116.8 ns (ss_hot) | 3.42 mV |

Each search took about 17 minutes on 8 cores.

Every locked row holds with room to spare, but the DC gain and settling targets are missed by about 6 dB and 5 ns to 7 ns, and the chosen sizes draw 1.2 µA more than the current target at ff_hot. The pfet cascode is what limits the gain. The VBPC diode relies on the low |Vth| of a 0.15 µm pfet, so the cascode stays at 0.15 µm, where the model gives it a gm/gds of only 5.7 to 11.5 over the corners, and the pfet side's output resistance is a quarter to a half of the nfet side's. A longer cascode would need either more current in the VBPC branch or a VBPC stack that costs output range. The sizing study takes these targets over on the simulated figures (doc/ota_sizing.md).

The tables below are the output of `python -m mirscap.model.ota --sizes mirscap/model/ota_hand_sizes.toml`. These sizes are the first trial of the sizing study (doc/ota_sizing.md), which chooses the sizes that the schematics draw.

### Sizes

| device | kind | fingers | W (um) | L (um) |
| --- | --- | --- | --- | --- |
| pair | pfet | 60 | 300 | 0.5 |
| tail | pfet | 63 | 315 | 2 |
| source | pfet | 32 | 160 | 2 |
| pcascode | pfet | 26 | 130 | 0.15 |
| ncascode | nfet | 5 | 25 | 1 |
| sink | nfet | 17 | 85 | 2 |
| reference | nfet | 22 | 110 | 2 |
| mirror_vbp | nfet | 3 | 15 | 2 |
| diode_vbp | pfet | 3 | 15 | 2 |
| mirror_vbpc | nfet | 2 | 10 | 2 |
| diode_vbpc | pfet | 3 | 15 | 1 |
| source_vbnc | pfet | 2 | 10 | 2 |
| diode_vbnc | nfet | 5 | 25 | 0.5 |
| level_vbnc | nfet | 8 | 40 | 0.5 |
| source_replica | pfet | 3 | 15 | 2 |

VCMI = 0.236 V

### Figures at each corner

| corner | current (uA) | gain (dB) | PM code 0 (deg) | UGF code 6 (MHz) | folding pole (MHz) | slew up/down (ns) | settling (ns) | offset 3s code 0/6 (mV) | input range (V) | tail/pair margin (V) | output range (V) | least margin (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 73.1 | 66.9 | 84.8 | 12.2 | 203 | 16.3/16.3 | 101.6 | 3.48/2.17 | -0.40 to 0.79 | 0.505/0.589 | 0.50 to 1.39 | 0.222 (source) |
| tt_cold | 71.3 | 67.0 | 84.8 | 14.4 | 235 | 19.4/19.4 | 90.9 | 3.42/2.14 | -0.47 to 0.66 | 0.373/0.659 | 0.57 to 1.45 | 0.191 (source) |
| tt_hot | 74.3 | 66.8 | 84.3 | 11.5 | 173 | 14.8/14.8 | 106.0 | 3.36/2.10 | -0.35 to 0.90 | 0.616/0.533 | 0.44 to 1.34 | 0.196 (sink) |
| ss_cold | 68.7 | 66.1 | 84.7 | 13.0 | 213 | 22.4/22.4 | 100.8 | 3.42/2.14 | -0.47 to 0.47 | 0.180/0.655 | 0.59 to 1.32 | 0.140 (source) |
| ss_hot | 72.4 | 66.8 | 84.3 | 10.4 | 161 | 17.0/17.0 | 116.5 | 3.36/2.10 | -0.34 to 0.71 | 0.421/0.531 | 0.46 to 1.22 | 0.189 (source) |
| ff_cold | 73.9 | 66.9 | 84.9 | 16.0 | 261 | 16.7/16.7 | 82.2 | 3.41/2.13 | -0.48 to 0.85 | 0.567/0.662 | 0.55 to 1.55 | 0.267 (source) |
| ff_hot | 76.2 | 66.2 | 84.3 | 12.6 | 187 | 12.9/12.9 | 96.7 | 3.36/2.10 | -0.35 to 1.10 | 0.811/0.536 | 0.42 to 1.44 | 0.178 (sink) |
| sf_cold | 68.8 | 64.3 | 84.9 | 13.8 | 231 | 20.3/20.3 | 95.0 | 3.44/2.15 | -0.55 to 0.43 | 0.146/0.740 | 0.54 to 1.31 | 0.145 (source) |
| sf_hot | 72.6 | 65.3 | 84.3 | 11.1 | 167 | 15.4/15.4 | 109.2 | 3.37/2.11 | -0.43 to 0.67 | 0.388/0.615 | 0.40 to 1.21 | 0.164 (sink) |
| fs_cold | 69.4 | 67.2 | 84.8 | 13.9 | 228 | 20.0/20.0 | 93.7 | 3.43/2.15 | -0.39 to 0.53 | 0.245/0.577 | 0.60 to 1.25 | 0.204 (source) |
| fs_hot | 73.0 | 66.9 | 84.4 | 11.2 | 172 | 15.2/15.2 | 108.2 | 3.37/2.11 | -0.27 to 0.77 | 0.488/0.452 | 0.47 to 1.15 | 0.228 (sink) |

### Worst corner of each check

| check | kind | bound | worst value | corner | verdict |
| --- | --- | --- | --- | --- | --- |
| dc_gain_db | limit | >= 60 | 64.28 | sf_cold | met |
| settling_ns | limit | <= 140 | 116.5 | ss_hot | met |
| current_ua | limit | <= 150 | 76.18 | ff_hot | met |
| offset_mv | limit | <= 10 | 3.48 | tt | met |
| phase_margin_deg | limit | >= 60 | 84.27 | ss_hot | met |
| current_ua | target | <= 75 | 76.18 | ff_hot | missed |
| dc_gain_db | target | >= 70 | 64.28 | sf_cold | missed |
| settling_ns | target | <= 110 | 116.5 | ss_hot | missed |
| offset_mv | target | <= 3.5 | 3.48 | tt | met |
| saturation_margin_v | constraint | >= 0.05 | 0.1397 | ss_cold | met |
| sink_over_tail | constraint | >= 1 | 1 | ff_hot | met |
| tail_margin_v | constraint | >= 0.05 | 0.1459 | sf_cold | met |
| pair_margin_v | constraint | >= 0.05 | 0.4517 | fs_hot | met |
| output_low_v | constraint | <= 0.65 | 0.5999 | fs_cold | met |
| output_high_v | constraint | >= 1.15 | 1.152 | fs_hot | met |

### Branch currents at tt (uA)

| ibias | vbp | vbpc | vbnc | replica | tail | sources |
| --- | --- | --- | --- | --- | --- | --- |
| 10.00 | 1.40 | 0.95 | 0.93 | 1.41 | 29.21 | 29.26 |

### In-band noise at tt (uV rms, 20 Hz to 20 kHz)

| ota_thermal | ota_flicker | ota_total | integrator_flicker | integrator_thermal |
| --- | --- | --- | --- | --- |
| 3.80 | 17.78 | 18.18 | 11.11 | 2.38 |

## Cases of the design review

| finding | case through the model | result |
|---|---|---|
| DR1 | VCMI = 0.6 V with the chosen sizes, at every 1.62 V corner | no operating point at ss_cold, sf_cold and fs_cold, and 28 mV of tail margin at sf_hot. The tail keeps 61 mV at ss_hot and 128 mV at fs_hot, because the wide pair needs less \|Vgs\| when hot than the review's 40/1 µm pair, so those two corners are listed misses (`test_dr1_vcmi_of_0v6_leaves_the_tail_no_headroom`) |
| DR4 | the pfet sources cut to about 10 µA each (22 fingers) | 112.6 ns at tt_hot and 124.0 ns at ss_hot, beside the review's 136 ns and 149 ns, against 106.0 ns and 116.5 ns with the chosen 14.9 µA and 14.5 µA. The model is 23 ns to 25 ns more optimistic than the review, because the wide pair keeps gm/Id at 15.9 at 85 °C (the review took 12.4) and slewing ends where the pair leaves its limit rather than after the whole step (`test_dr4_10ua_sources_settle_slower`) |
| DR6 | offset at codes 0 and 6 | 3.48 mV and 2.17 mV at 3 sigma at tt, and 3.36 mV to 3.48 mV at code 0 over the corners, against the 10 mV row and the plan's 3.5 mV target |
| DR10 | in-band noise at tt | 17.8 µV of flicker and 3.8 µV of thermal noise at the OTA input, 11.1 µV and 2.4 µV at the integrator input at M = 1.5. The sinks give 92 % of the flicker power, as the review found |
| DR12 | 40/1 µm against 100/0.5 µm pair, summing node at 0.25 V, sf_cold | 80.8 mV of tail margin with 40/1 µm and 180.6 mV with 100/0.5 µm (`test_dr12_long_pair_keeps_less_tail_margin`). The chosen VCMI keeps the summing node's ± 0.1 V inside the input range at every corner |

## Running

    python -m mirscap.model.ota            # the report of the committed sizes at every corner
    python -m mirscap.model.ota --corner tt
    make tables                            # rebuild the device tables

`make` runs the report (`make ota-model`), which exits non-zero when a locked row or a headroom check misses at any corner.

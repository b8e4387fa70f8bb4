# Ratioed current mirror

The mirror is a row of equal unit devices on one diff strip. One unit is the reference, whose drain is IN, and `ratio` units are the output, whose drains join at OUT. Every unit is drawn as two fingers of half its width around its own drain, so each unit has source diffusion on both sides and units abut on the shared source S. The reference sits in the middle of the output units (OOROO at a ratio of 4), which puts its centroid on the output's where the ratio is even. One dummy finger at each end, with source, drain and gate all tied off (drain and source on S, gate on the body), carries on the poly pitch.

`current_mirror(device, ratio, width, length)` draws the cell current_mirror_{device}_r{ratio}_w{width}_l{length}, with the device type (nfet or pfet) in the name. The width and length are those of one unit. The ratio must be a whole number of units, 1 or more.

| port | net |
|---|---|
| IN | reference drain |
| OUT | output drains |
| G | every gate, on one metal 2 bus above the row |
| S | sources, on the metal 2 bus nearest the row |
| B | body: the p-tap ring of an nfet mirror, or the n-well and its n-tap ring of a pfet mirror |

The diode connection of the reference (IN to G) is made outside the cell, so that a cascoded bias can drive G from elsewhere. The row, its buses and its ring are the ones of the differential pair (see Interdigitated differential pair, Layout).

## Sizes

| cell | device | unit W/L | output units |
|---|---|---|---|
| current_mirror_nfet_r1_w2_l1 | nfet_01v8 | 2/1 µm | 1 |
| current_mirror_nfet_r2_w1_l0p5 | nfet_01v8 | 1/0.5 µm | 2 |
| current_mirror_nfet_r4_w5_l2 | nfet_01v8 | 5/2 µm | 4 |
| current_mirror_pfet_r1_w4_l1 | pfet_01v8 | 4/1 µm | 1 |
| current_mirror_pfet_r2_w2_l0p5 | pfet_01v8 | 2/0.5 µm | 2 |
| current_mirror_pfet_r4_w10_l2 | pfet_01v8 | 10/2 µm | 4 |

The 5/2 µm nfet mirror at a ratio of 4 is the OTA's folding sinks (20/2 µm from a 10 µA unit), and the 10/2 µm pfet mirror at 4 its tail. Every size passes DRC, LVS and extraction in `signoff run signoff/primitives.toml`.

The generator stops with an error, and the library writes no file, on a ratio that is not a whole number of units, a unit whose half is narrower than 0.42 µm (diff/tap.2), a length under 0.15 µm, a size off the 5 nm grid, or an unknown device type.

## Ratio bench

The mirror bench holds the OTA's two mirrors, current_mirror_nfet_r4_w5_l2 with S and B at 0 V and current_mirror_pfet_r4_w10_l2 with S and B at VDD, both extracted with wiring resistance. 10 µA from an ideal source flows into each reference, whose IN is tied to G in the bench. A voltage-controlled source holds each output at its own gate voltage, so the two drains sit at the same voltage, and the bench prints ratio_error_pct = 100 (I_OUT / (4 I_IN) − 1) for each mirror. The row mirror_ratio holds both to ±1 % at each corner. A second operating point with the output at VDD/2 is printed for the datasheet.

| corner | nfet, output at V_G | pfet, output at V_G | nfet, output at VDD/2 | pfet, output at VDD/2 | V_G nfet | V_G pfet |
|---|---|---|---|---|---|---|
| tt | +0.089 % | +0.083 % | +1.02 % | −0.51 % | 0.741 V | 0.544 V |
| ss_cold | +0.102 % | +0.094 % | +0.25 % | −0.82 % | 0.787 V | 0.273 V |
| ff_hot | +0.081 % | +0.076 % | +1.64 % | −0.23 % | 0.701 V | 0.808 V |

The figures are from `signoff run signoff/primitives.toml` of 2026-12-20. With the drains held equal, the error at V_G comes from the wiring resistance alone, which is why the bench cells are extracted with resistance. With capacitance alone the extracted netlist gives the schematic's result, an error near 1e-10 %. The test of the bench recomputes the figure from the printed currents and the drawn ratio of 4 to 1, and checks the VDD/2 error against the output conductance of one unit simulated alone (0.933 % against 0.939 % for the nfet and −0.604 % against −0.591 % for the pfet at tt).

Note that the pfet mirror's gate sits at 0.273 V at ss_cold, so a 10/2 µm unit at 10 µA needs 1.35 V of V_SG there. The OTA's tail and its reference must leave room for that.

# Transmission gate

The switch is an nfet_01v8 of W and a pfet_01v8 of 2W in parallel between A and B, both at the shortest gate of 0.15 µm. The nfet's gate is CLK and the pfet's CLKB, so the switch conducts while CLK is high. Both clocks are ports, because every switch of the integrator gets its own local inverter outside the cell, which fails the row (Edge time and skew).

Each device has half-size dummies on the hold side B. A dummy row takes half the device's finger count at the same finger width, with drain and source both on B and its gate on the opposite clock (CLKB for the nfet dummies, CLK for the pfet dummies). When the switch opens, the dummies turn on and take back from B about the half of the channel charge that the switch leaves there. The cell names only W, as tgate_w{W}, and the netlist is written from the same arguments as the layout, one line per finger, dummies included.

| port | net |
|---|---|
| A | driven side, metal 2 bus at the outer edge of each row |
| B | hold side, metal 2 bus next to the diff of each row |
| CLK, CLKB | gate clocks, metal 2 buses between the two rows |
| VDD | pfet body, the n-well and its n-tap ring |
| VSS | nfet body, the p-tap ring |

## Layout

`tgate(width, fingers)` draws two rows with the shared MOS row generator (doc/diff_pair.md describes the row), each in its own body ring. The nfet row is at the bottom and the pfet row is placed upside down above it, so that the clock buses of both rows face each other across the 1 µm between the rings, and the A and B buses lie at the outer edges. The switch fingers alternate between B and A and end on B, so the dummy fingers continue the same diff strip on the B diffusion.

Metal 3 straps join each net's bus in the nfet row to the same bus in the pfet row, with one via2 at each end. The straps repeat along the row in groups of A, B, A, CLK and CLKB, whole groups only, so a wider switch gets more groups. This order keeps the hold node's wiring balanced between the two clocks. CLK falls as CLKB rises, so equal coupling from each into B cancels, and only the difference steps the held voltage. A first layout placed the straps in the order A, B, CLK, CLKB with the pfet row upright. Its extraction gave B 0.58 fF more coupling to CLK than to CLKB in tgate_w2 (2.55 fF in tgate_w40), enough for a 2.5 mV step on 400 fF from the wiring alone. With the present order and the flipped row the difference is 3 aF, 8 aF and 40 aF for the three sizes (`signoff run` extraction of 2026-12-20).

| cell | nfet | pfet | fingers of each device | dummies of each row | size |
|---|---|---|---|---|---|
| tgate_w2 | 2/0.15 µm | 4/0.15 µm | 2 | 1 | 6.41 × 16.45 µm |
| tgate_w10 | 10/0.15 µm | 20/0.15 µm | 4 | 2 | 8.81 × 20.93 µm |
| tgate_w40 | 40/0.15 µm | 80/0.15 µm | 8 | 4 | 13.61 × 28.43 µm |

Every size passes DRC, LVS and extraction in `signoff run signoff/primitives.toml`. LVS drops shorted dummies, so it cannot see them. The layout check reads the finger order back from the GDS and requires, in each row, switch fingers between A and B on the row's own clock, dummies on B alone with the opposite clock, and dummies whose widths add up to half the switch's width, which must be the W of the name (twice W for the pfet). The fault tgate_dummy_clock puts every dummy on its switch's own clock, and `signoff run` requires the layout check to fail on it.

The generator stops with an error, and the library writes no file, on an odd or zero finger count (the dummies could not be half of it), a width that does not split into equal fingers on the 5 nm grid, a finger under 0.42 µm, a length under 0.15 µm or off the grid, and an unknown kit.

## Injection bench

The tgate bench holds tgate_w10, the DAC reference switch (10/20 µm), extracted with wiring resistance. A is driven by an ideal source at the input voltage and B sits on an ideal 400 fF hold capacitor. The transient starts from the operating point with the switch closed, so B already equals the input. At 10 ns CLK falls and CLKB rises, both as 100 ps linear ramps (80 ps from 10 to 90 %). The step is V(B) at 13 ns minus V(B) at 9.5 ns, that is the held value against the value just before the edges, which equals the input. The bench repeats this at inputs of 0.5, 0.7, 0.9, 1.1 and 1.3 V, and the row tgate_injection holds every printed pedestal_mv to ±1 mV at tt, ss_cold and ff_hot.

Two more switches share the input source and the clocks. One is the main switch alone, four nfet and four pfet fingers of the cell's sizes from the kit, each finger with the drain and source areas that Magic extracts for a main finger. The other is a second tgate_w10 whose CLKB comes from a local inverter on CLK, as in the integrator. That inverter has 2.6/4.0 µm kit devices, four times the widths of the hd library's inv_1 but with the standard-threshold pfet.

| figure | what it is | judged |
|---|---|---|
| pedestal_mv | step with the half-size dummies, one for each input | yes |
| pedestal_bare_mv | step of the switch without dummies, same input | no |
| pedestal_inverter_mv | step with CLKB from the local inverter, same input | no |
| inverter_rise_ps | 10 to 90 % rise of the local inverter's CLKB | no |
| inverter_delay_ps | CLK falling through VDD/2 to that CLKB rising through VDD/2 | no |
| ron_0p00_ohm to ron_1p90_ohm | on-resistance every 0.1 V up to VDD | no |
| ron_vdd_ohm | on-resistance with A at VDD | no |
| ron_max_ohm, ron_max_at_v | largest on-resistance of a 10 mV sweep, and where | no |

### Hold step

The tables are from `signoff sim benches/tgate_cold.toml tgate` of 2026-12-20, on the extracted netlist at every corner. The configuration adds sf_cold and fs_cold to the three locked corners (see Cold corners). The row is met at all five corners with A driven from a low-impedance source and CLK and CLKB crossing with no skew. A source resistance of 1 kΩ at A fails it, because the channel charge then divides unevenly between A and B. `signoff run signoff/primitives.toml` of the same day printed the same fifteen values at tt, ss_cold and ff_hot and ended SIGNOFF PASS.

Step with the dummies (pedestal_mv, mV)

| input | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| 0.5 V | +0.145 | −0.020 | +0.372 | +0.027 | −0.025 |
| 0.7 V | −0.045 | −0.032 | −0.107 | −0.035 | −0.032 |
| 0.9 V | −0.038 | −0.030 | −0.112 | −0.030 | −0.030 |
| 1.1 V | −0.045 | −0.031 | −0.080 | −0.030 | −0.044 |
| 1.3 V | −0.219 | −0.087 | −0.373 | −0.064 | −0.227 |

Step without the dummies (pedestal_bare_mv, mV)

| input | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| 0.5 V | −11.29 | −8.19 | −13.58 | −9.20 | −8.19 |
| 0.7 V | −8.34 | −5.65 | −9.63 | −6.74 | −5.43 |
| 0.9 V | −3.34 | −3.23 | −2.96 | −4.12 | −1.78 |
| 1.1 V | +3.30 | +0.58 | +4.99 | −0.57 | +3.49 |
| 1.3 V | +9.77 | +6.35 | +12.52 | +4.96 | +9.47 |

The dummies take the worst step from 13.6 mV to 0.37 mV. Without them the nfet's electrons dominate at low inputs and the pfet's holes at high inputs. With them the largest steps are left at the two ends of the input range, where one device carries most of the channel, so the split of its charge between A and B decides what is left. On the schematic the worst step is +0.933 mV at ff_hot and 0.5 V (`signoff sim benches/tgate_cold.toml tgate --schematic`, 2026-12-20), so the extracted cell does better than its schematic there.

### Other sizes on 400 fF

The row is judged on tgate_w10 only. Copies of the deck with the other two cells in its place, extracted with resistance (`signoff sim` on scratch configurations of 2026-12-20, not kept), gave these worst steps with the dummies at the three locked corners:

| cell | tt | ss_cold | ff_hot |
|---|---|---|---|
| tgate_w2 | −0.048 mV | −0.023 mV | −0.081 mV |
| tgate_w40 | −2.95 mV | −1.20 mV | −4.79 mV |

tgate_w40 holds four times the channel charge of tgate_w10, and the part of it that the dummies leave grows with it, so on 400 fF it misses the row by up to a factor of 4.8. It is meant for larger loads, where the same charge makes a proportionally smaller step.

### Edge time and skew

The bench's 100 ps ramp is close to what the local inverter gives on the CLKB of tgate_w10. The inverter's own figures from the same run are below.

| | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| 10 to 90 % rise | 76 ps | 101 ps | 72 ps | 106 ps | 80 ps |
| delay behind CLK | 62 ps | 89 ps | 51 ps | 88 ps | 72 ps |

The step grows with the ramp, because a slow edge lets more of the channel charge flow out to the driven side A, which the dummies on B then overcompensate. The worst of the five inputs, extracted and (in parentheses) on the schematic, is given below. The 100 ps row is from the runs above. The others are from `signoff sim benches/tgate_cold.toml tgate --corner tt,ss_cold,ff_hot --at edge=50p,150p,200p,300p,500p`, with and without `--schematic`, of 2026-12-20.

| ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 50 ps | −0.089 (+0.238) | −0.054 (−0.058) | −0.153 (+0.493) |
| 100 ps | −0.219 (+0.463) | −0.087 (−0.120) | −0.373 (+0.933) |
| 150 ps | −0.350 (+0.670) | −0.134 (−0.181) | +0.713 (+1.321) |
| 200 ps | +0.486 (+0.863) | −0.181 (−0.241) | +1.023 (+1.665) |
| 300 ps | +0.792 (+1.206) | −0.276 (−0.359) | +1.564 (+2.242) |
| 500 ps | +1.304 (+1.762) | −0.465 (−0.585) | +2.392 (+3.083) |

Skew between CLK and CLKB is far more harmful than a slow edge. With CLKB early, the nfet dummy draws its channel through the still closed nfet from A, so the nfet's charge lands on B uncompensated and the step goes negative, most at 0.5 V. With CLKB late the pfet's charge is left over and the step goes positive, most at 1.3 V. The worst of the five inputs on the extracted netlist at a 100 ps ramp is given below, from `signoff sim benches/tgate_cold.toml tgate --corner tt,ss_cold,ff_hot --at skew=-50p,-20p,20p,50p` and `--at skew=-10p,10p` of 2026-12-20. A positive skew delays CLKB.

| skew | tt | ss_cold | ff_hot |
|---|---|---|---|
| −50 ps | −3.913 | −2.110 | −6.331 |
| −20 ps | −1.007 | −0.543 | −1.837 |
| −10 ps | −0.366 | −0.222 | −0.868 |
| 0 | −0.219 | −0.087 | −0.373 |
| +10 ps | +0.449 | +0.062 | +1.014 |
| +20 ps | +0.582 | +0.232 | +1.408 |
| +50 ps | +1.891 | +1.147 | +3.145 |

At ff_hot the row holds up to a 150 ps ramp, and a skew of 10 ps already takes it to +1.014 mV. A local inverter on CLK delays CLKB by 51 to 89 ps, and the third switch of the bench shows what that costs.

Step with CLKB from the local inverter (pedestal_inverter_mv, mV)

| input | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| 0.5 V | +0.656 | +0.085 | +1.734 | +0.257 | +0.078 |
| 0.7 V | +0.121 | −0.027 | +0.881 | −0.014 | −0.023 |
| 0.9 V | +0.403 | +0.013 | +1.546 | −0.012 | +0.247 |
| 1.1 V | +2.074 | +1.257 | +2.982 | +0.743 | +2.325 |
| 1.3 V | +4.374 | +4.665 | +4.532 | +3.953 | +5.489 |

Note that the integrator's plan of one local inverter for the complementary gate gives up to 5.5 mV, more than five times the row. The CLK that reaches the switch must be delayed to match the inverter to well under 10 ps at every corner, or both gates must come from matched stages of one driver. Two equal buffers fed by complementary clocks are not matched in this sense, because their rising and falling delays differ, and they fail the row.

### Hand estimate

One point is compared with a hand estimate of the channel charge. The test test_bare_step_against_the_channel_charge in tests/test_tgate_bench.py runs the bench's switch without dummies in plain ngspice on the kit's combined models at tt (`.lib` of the combined sky130.lib.spice, section tt, which loads the same files as a sign-off run), with the input at 0.5 V. It runs the nfet fingers alone, the pfet fingers alone and both together, each on its own 400 fF, and takes each device's threshold and junction capacitance from the operating point before the edge.

- The nfet's channel holds W L C_ox (VDD − V_in − V_th) = 10 µm × 0.15 µm × 8.32 fF/µm² × (1.8 − 0.5 − 0.815) V = 6.06 fC, with C_ox from the kit's 4.148 nm oxide. Half of it goes to B.
- Overlap and fringe capacitance (cgdo and cf of the kit's models) couple the whole clock swing onto B. That is 2.46 fF for the nfet and 1.29 fF for the pfet.
- The pfet's threshold is 0.961 V at this input, above its 0.5 V of gate drive, so it holds no channel and adds only its overlap.
- B's capacitance is the 400 fF plus the drain junctions at the operating point (4.85 fF of nfet, 1.38 fF of pfet).

| switch at 0.5 V, tt | simulated | hand estimate | ratio |
|---|---|---|---|
| nfet alone | −17.70 mV | −18.43 mV | 0.96 |
| pfet alone | +6.41 mV | +5.78 mV | 1.11 |
| both | −11.29 mV | −12.65 mV | 0.89 |

The figures are from `python -m pytest -s tests/test_tgate_bench.py -k channel_charge` of 2026-12-20. The simulated step of both devices equals the bench's pedestal_bare_mv at tt and 0.5 V. The test passes a ratio between 0.75 and 1.33 of the same sign. Taking the whole channel charge onto B, or turning the pfet's sign, puts the estimate outside that band, and a second test holds that.

## On-resistance

Two closed copies of tgate_w10 share A, which a DC source sweeps from 0 V to VDD in 10 mV steps. B of one copy sits 0.5 mV above A and B of the other 0.5 mV below, and the on-resistance is 1 mV over the difference of their currents. Taking the difference cancels the leakage of B's junctions, which would otherwise be a fair part of the current at 100 kΩ. The table is from the same run as the hold steps, on the extracted netlist with wiring resistance, in ohms.

| A | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| 0.0 V | 114 | 113 | 113 | 103 | 109 |
| 0.1 V | 120 | 122 | 117 | 109 | 118 |
| 0.2 V | 127 | 134 | 121 | 118 | 129 |
| 0.3 V | 137 | 153 | 127 | 130 | 148 |
| 0.4 V | 151 | 185 | 134 | 149 | 179 |
| 0.5 V | 170 | 250 | 144 | 183 | 244 |
| 0.6 V | 203 | 440 | 156 | 258 | 444 |
| 0.7 V | 263 | 1.50 k | 172 | 504 | 1.63 k |
| 0.8 V | 404 | 15.0 k | 190 | 2.16 k | 14.9 k |
| 0.9 V | 810 | 94.4 k | 210 | 25.6 k | 9.69 k |
| 1.0 V | 1.16 k | 13.8 k | 241 | 27.0 k | 1.91 k |
| 1.1 V | 752 | 2.33 k | 293 | 3.95 k | 772 |
| 1.2 V | 511 | 855 | 335 | 1.09 k | 482 |
| 1.3 V | 395 | 517 | 320 | 572 | 363 |
| 1.4 V | 330 | 386 | 288 | 404 | 300 |
| 1.5 V | 289 | 318 | 262 | 325 | 261 |
| 1.6 V | 262 | 277 | 243 | 280 | 236 |
| 1.7 V | 242 | | 228 | | |
| 1.8 V | 227 | | 217 | | |
| 1.9 V | | | 209 | | |
| VDD | 227 | 270 | 203 | 273 | 232 |
| largest | 1.18 k at 0.98 V | 100.9 k at 0.89 V | 336 at 1.22 V | 53.1 k at 0.95 V | 22.3 k at 0.84 V |

Contacts and wiring add about 37 Ω at 0 V. On the schematic the switch reads 77 Ω there at tt and 1.15 kΩ at its worst, at 0.98 V (`signoff sim benches/tgate_cold.toml tgate --schematic`, 2026-12-20). This is why the bench cell is extracted with resistance.

### Dead zone at the cold corners

At −40 °C and 1.62 V the switch is nearly open around mid-rail, because the thresholds of the nfet and the pfet, both raised by body effect, add up to more than the supply. With the source at 0.9 V at ss, −40 °C, one finger of each reads 0.948 V (nfet) and 1.093 V (pfet), against 0.72 V and 0.9 V of gate drive (operating point in ngspice on the kit's combined models, section ss, 2026-12-20).

- At ss_cold the switch measures 94.4 kΩ at 0.9 V and peaks at 100.9 kΩ at 0.89 V. It is above 10 kΩ from 0.8 V to 1.0 V and above 1 kΩ from 0.7 V to 1.1 V.
- At sf_cold it peaks at 53.1 kΩ at 0.95 V and is above 10 kΩ at 0.9 V and 1.0 V.
- At fs_cold it peaks at 22.3 kΩ at 0.84 V and is above 10 kΩ at 0.8 V.
- At tt the worst is 1.18 kΩ and at ff_hot 336 Ω.

The design review (Findings, DR2) gives 80 kΩ at 0.9 V against 450 Ω at 1.3 V for a 10/20 µm gate at ss_cold. We measure 94.4 kΩ at 0.9 V on both the schematic and the extracted cell, and 455 Ω (schematic) or 517 Ω (extracted) at 1.3 V. The curve is steep there, and 0.89 V already gives 100.9 kΩ, so the two agree on the finding.

Every tgate that the integrator uses at 0.9 V sits in this dead zone at the cold corners. That covers RST to VCM, RSTD, the CMFB switches and the P3 output short. On 400 fF, 94.4 kΩ is a time constant of 38 ns, and settling to 0.1 % takes 260 ns. Their loads are small, but each must be sized by its own settling bench at ss_cold, sf_cold and fs_cold, or replaced by a single nfet or a bootstrapped switch. The DAC reference switches at 0.5 V and 1.3 V stay below 580 Ω at every corner.

## Cold corners

sf_cold and fs_cold are corners of the integrator's locked limits, not of the primitives', so CI does not run them. benches/tgate_cold.toml includes the primitives' limits, adds both corners as the integrator defines them, and holds the bench with tgate_w10 extracted with resistance. It lives in benches/ because CI runs every configuration under signoff/. The cold record is made outside CI by `make tgate-cold`, which runs

    signoff sim benches/tgate_cold.toml tgate --corner ss_cold,sf_cold,fs_cold

and without `--corner` the same file also runs tt and ff_hot, as for the tables above. The sf_cold and fs_cold columns come from that five-corner run, and the cold run of the same day printed the same figures. The row's ±1 mV holds at both (worst −0.064 mV at sf_cold and −0.227 mV at fs_cold, both at 1.3 V).

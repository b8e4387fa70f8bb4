# Crossing corners of the primitives

The locked corners of the primitives tie each process to its own supply and passives. ss_cold is slow transistors at −40 °C and 1.62 V with resistors and capacitors high, and ff_hot is fast transistors at 85 °C and 1.98 V with both low. The crossings break those pairings. They put fast transistors at the low supply and turn the passives against the transistors, and every primitive bench is run once at each of them, outside CI.

| corner | process | temperature | VDD | res and cap |
|---|---|---|---|---|
| ss_cold_typical | ss | −40 °C | 1.62 V | typical |
| ff_hot_low_vdd | ff | 85 °C | 1.62 V | low |
| ss_cap_low | ss | −40 °C | 1.62 V | low |
| ff_cap_high | ff | 85 °C | 1.98 V | high |

The corners live in benches/crossings.toml, which includes the primitives' locked limits and holds the sign-off configuration's four benches and the five cells that they instantiate, with the same four cells extracted with wiring resistance. It stays in benches/ because CI runs every configuration under signoff/. Every row is judged against its locked limit, and no limit is changed.

A corner without res and cap takes the kit's own section of its process, which loads the nominal resistor and capacitor parameters and the typical discrete passives (the ss section of the kit's combined model library). signoff accepts res and cap only together, both typical by default or both low or high, so ss_cold_typical is the locked ss_cold with the kit's typical passives.

## What the passive corner reaches

The passive corner moves only the kit's resistor and capacitor devices. Of the four benches only mim holds such devices, the MiM units of mim_array_4x5. The wiring resistance and capacitance from extraction are fixed values and do not follow the corner. So the pair, the mirror and the switch gave the same figures at ss_cold_typical and ss_cap_low, and for the mirror and the switch these equal the locked ss_cold in the design notes of the mirror (Ratio bench) and of the switch (Hold step). At ff_cap_high they equal the locked ff_hot. The condition that is new to the transistor benches is ff_hot_low_vdd. The MiM unit error follows the capacitor corner alone.

## Running

    make crossings

builds the cells and decks and then runs, for each of mim, pair, mirror and tgate,

    signoff sim benches/crossings.toml BENCH --corner ss_cold_typical,ff_hot_low_vdd,ss_cap_low,ff_cap_high

Every bench is run before the target fails. `signoff sim` judges each row over the named corners, writes its status (met or missed) into spec/table.md, and exits non-zero when a run fails or a figure misses its row. The target fails when any of the four commands does. Each bench's output is kept in build/crossings.BENCH.txt and its table in build/signoff/crossings.sim.BENCH/spec.

The pair's row takes 30 Monte Carlo samples. With `--corner`, signoff runs all 30 at each crossing with its fixed seeds (1 to 30, the seeds of the sign-off run) and judges the 3 sigma at each corner on its own. That is 120 runs, which take under a minute on 8 cores.

We do not use `signoff run benches/crossings.toml --only spec` for this. A row with samples and no corners of its own runs at the typical corner alone, so the offset would be taken at tt only, and the locked row cannot be given corners. A trial run on a scratch copy of the configuration showed exactly that, and it repeated tt, ss_cold and ff_hot as well. Note also that `signoff run` on this file stops with SIGNOFF ERROR, because the pending row crossings:integrator starts with the file's name and signoff reads it as a check of this configuration. `signoff sim` does not read the pending list.

The figures below are from `make crossings` of 2026-12-20 on the configuration as committed, which took 113 s on 8 cores with cells and decks. Two earlier runs of the same day, whose configuration listed every cell of the library, printed the same figures. Every bench met its row at every crossing. `make crossings` ran again on 2026-12-21, after the locked pair_offset row gained its lower bound. Every row was met, the pair figures are those below, and the worst figures of the mim, mirror and tgate rows were those of 2026-12-20.

## MiM array

mim_match holds the extracted capacitance of every active unit of mim_array_4x5 to ±0.5 % of the mean unit.

| corner | mean unit | unit error, worst | limit |
|---|---|---|---|
| ss_cold_typical | 150.68 fF | +0.0058 % | ±0.5 % |
| ff_hot_low_vdd | 131.31 fF | +0.0068 % | ±0.5 % |
| ss_cap_low | 131.31 fF | +0.0068 % | ±0.5 % |
| ff_cap_high | 171.58 fF | +0.0052 % | ±0.5 % |

The largest coupling from another bus is 0.67 fF at every crossing.

## Differential pair

pair_offset holds both ends of the 3 sigma spread of the extracted diff_pair_pfet_w100_l0p5_f20's offset over 30 samples, the mean minus 3 sigma and the mean plus 3 sigma, to ±5 mV. Its figure is the end of larger magnitude, which is the lower end at every crossing.

| corner | mean − 3σ | mean + 3σ | worse end | σ | limit |
|---|---|---|---|---|---|
| ss_cold_typical | −4.00 mV | 3.45 mV | −4.00 mV | 1.243 mV | ±5 mV |
| ff_hot_low_vdd | −4.03 mV | 3.46 mV | −4.03 mV | 1.248 mV | ±5 mV |
| ss_cap_low | −4.00 mV | 3.45 mV | −4.00 mV | 1.243 mV | ±5 mV |
| ff_cap_high | −4.03 mV | 3.46 mV | −4.03 mV | 1.248 mV | ±5 mV |

The ideal tail and the drains held at 0.3 V leave the supply out of the bench, so ff_hot_low_vdd and ff_cap_high give the same samples. The spread is within 0.4 % of the sign-off run's 1.247 mV at tt (worse end −4.02 mV), because the offset is almost all threshold mismatch and the process corner shifts both devices alike.

## Current mirror

mirror_ratio holds the ratio error of both OTA mirrors, with the output at its own gate voltage, to ±1 %. The VDD/2 errors are printed for the datasheet and are not judged.

| corner | nfet, output at V_G | pfet, output at V_G | nfet, output at VDD/2 | pfet, output at VDD/2 | V_G nfet | V_G pfet |
|---|---|---|---|---|---|---|
| ss_cold_typical | +0.102 % | +0.094 % | +0.25 % | −0.82 % | 0.787 V | 0.273 V |
| ff_hot_low_vdd | +0.081 % | +0.076 % | +0.70 % | −0.59 % | 0.701 V | 0.448 V |
| ss_cap_low | +0.102 % | +0.094 % | +0.25 % | −0.82 % | 0.787 V | 0.273 V |
| ff_cap_high | +0.081 % | +0.076 % | +1.64 % | −0.23 % | 0.701 V | 0.808 V |
| limit | ±1 % | ±1 % | none | none | | |

## Transmission gate

tgate_injection holds the hold step of tgate_w10 with its dummies on 400 fF to ±1 mV at each input.

| input | ss_cold_typical | ff_hot_low_vdd | ss_cap_low | ff_cap_high |
|---|---|---|---|---|
| 0.5 V | −0.020 mV | −0.013 mV | −0.020 mV | +0.372 mV |
| 0.7 V | −0.032 mV | −0.050 mV | −0.032 mV | −0.107 mV |
| 0.9 V | −0.030 mV | −0.038 mV | −0.030 mV | −0.112 mV |
| 1.1 V | −0.031 mV | −0.186 mV | −0.031 mV | −0.080 mV |
| 1.3 V | −0.087 mV | −0.649 mV | −0.087 mV | −0.373 mV |

The limit is ±1 mV at every input. The worst step of all crossings is −0.649 mV at ff_hot_low_vdd and 1.3 V, against −0.373 mV at the same input at ff_hot. At 1.62 V the nfet has only 0.32 V of gate drive at that input, with its source 1.3 V above its body, so the pfet carries most of the channel.

Two printed figures that no row judges are worth noting at ff_hot_low_vdd:

- With CLKB from the local inverter, the step reaches +6.52 mV at 1.3 V. The switch note gives 5.49 mV at fs_cold as the worst of its five corners, so the low supply at ff is now the worst case for matching the clocks (Transmission gate, Edge time and skew).
- The on-resistance peaks at 787 Ω at 0.87 V, against 336 Ω at ff_hot. At ss_cold_typical and ss_cap_low the dead zone is that of ss_cold, 100.9 kΩ at 0.89 V.

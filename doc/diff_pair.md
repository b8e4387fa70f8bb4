# Interdigitated differential pair

The pair is two equal devices, A and B, drawn as one row of fingers on a single diff strip. Each device is drawn in units of two fingers around its own drain (S | gate | D | gate | S), as in the current mirror, and neighbouring units share their source diffusion. The units run in ABBA order, so both devices share the same centroid and any linear gradient along the row cancels. Every drain diffusion lies between two fingers of its own device, so DA and DB have the same number of diffusions of the same size, and the row starts and ends on the common source S. One dummy finger at each end carries on the poly pitch and keeps the end fingers' surroundings equal to those inside. Both of its diffusions are on S and its gate is tied to the body, so it is off and carries no current, and LVS drops it as a shorted device.

`diff_pair(device, width, length, fingers)` draws the cell diff_pair_{device}_w{width}_l{length}_f{fingers}, with the device type (nfet or pfet) in the name because both types are built at similar sizes. The width is that of each device, split into `fingers` fingers of width/fingers each. The finger count must be 2 or a multiple of 4:

- A multiple of 4 gives each device an even number of units, which run in whole ABBA groups.
- At 2 fingers each device has one unit, and the units run AB. The drains are still alike, but the centroids are one unit apart, so a gradient along the row shows up as offset. The small pairs diff_pair_nfet_w2_l0p15_f2 and diff_pair_pfet_w8_l0p5_f2 are drawn this way.
- Any other count, such as 6 or 10, cannot be drawn and stops the generator with an error.

| fingers of each device | units | row left to right, gates as A, B and d for a dummy |
|---|---|---|
| 2 | AB | S d S A DA A S B DB B S d S |
| 4 | ABBA | S d S A DA A S B DB B S B DB B S A DA A S d S |
| 20 | ABBA five times | as for 4, repeated, with the dummies at the ends only |

`pair_fingers(fingers)` returns the row itself, end dummies included, as the list of Finger records of the MOS row generator (mirscap/primitives/mos_row.py) on the nets DA, DB, GA, GB, S and B. It is meant for the OTA layout, which draws its input pair from the same list with its own nets mapped onto these. It stops with the same error as `diff_pair` on a finger count that cannot be drawn.

| port | net |
|---|---|
| DA, DB | drains, on metal 2 buses below the row |
| GA, GB | gates, on metal 2 buses above the row |
| S | common source, on the metal 2 bus nearest the row |
| B | body: the p-tap ring of an nfet pair, or the n-well and its n-tap ring of a pfet pair |

The n-well of a pfet pair is its own port B, so that the OTA can tie it to the common source (DR1). The netlist is written from the same arguments as the layout, one line per finger, dummies included.

## Layout

Every finger has its own poly contact above the diff, and a metal 1 stub from each gate contact climbs to its gate bus. Each source and drain column has a licon and mcon column over its full width, and its metal 1 stub runs down to its own bus. Stubs cross the other buses on metal 1 under metal 2, so no two nets share a layer where they cross. The gate pitch is at least 0.8 µm, which keeps the li and metal 1 of a gate contact and of the neighbouring column apart side by side, so the gate contacts all sit on one row and the npc is one strip over them. The dummy gates run straight up on metal 1 into the body ring.

The ring is 0.6 µm wide and 0.6 µm clear of everything in the row. A pfet pair's n-well covers the ring with the 0.18 µm of diff/tap.10.

## Sizes

| cell | device | W/L of each device | fingers of each device |
|---|---|---|---|
| diff_pair_nfet_w2_l0p15_f2 | nfet_01v8 | 2/0.15 µm | 2 of 1 µm |
| diff_pair_nfet_w10_l1_f4 | nfet_01v8 | 10/1 µm | 4 of 2.5 µm |
| diff_pair_nfet_w20_l0p5_f8 | nfet_01v8 | 20/0.5 µm | 8 of 2.5 µm |
| diff_pair_pfet_w8_l0p5_f2 | pfet_01v8 | 8/0.5 µm | 2 of 4 µm |
| diff_pair_pfet_w40_l1_f8 | pfet_01v8 | 40/1 µm | 8 of 5 µm |
| diff_pair_pfet_w100_l0p5_f20 | pfet_01v8 | 100/0.5 µm | 20 of 5 µm |

The last is the OTA's input pair (DR12). Every size passes DRC, LVS and extraction in `signoff run signoff/primitives.toml`.

The generator stops with an error, and the library writes no file, on a finger count other than 2 or a multiple of 4, a finger narrower than 0.42 µm (diff/tap.2), a length under 0.15 µm, a width or length off the 5 nm grid, or an unknown device type.

## Drains

The drains of the OTA's pair are its folding nodes, so they should carry the same diffusion and wiring. We measured both on diff_pair_pfet_w100_l0p5_f20 in the netlist of `signoff extract signoff/primitives.toml diff_pair_pfet_w100_l0p5_f20` (build/extracted). The diffusion is ad and pd, or as and ps where the device's source terminal is on the net, summed over the devices on each net. The capacitance is the sum of every extracted capacitor with one end on the net. These capacitors are part of the cell's wiring_fF figure in sign-off.

| figure | DA, one-finger ABBA | DB, one-finger ABBA | DA, two-finger units | DB, two-finger units |
|---|---|---|---|---|
| drain diffusion area | 17.25 µm² | 15.00 µm² | 15.00 µm² | 15.00 µm² |
| drain diffusion perimeter | 121.9 µm | 106.0 µm | 106.0 µm | 106.0 µm |
| capacitance | 25.85 fF | 22.47 fF | 23.40 fF | 22.23 fF |

The one-finger figures are from that command on commit 28a090a, the last with the one-finger row, on 2026-12-21. The two-finger figures are from the same command on the unit row on 2026-12-21, and the netlist of `signoff run signoff/primitives.toml` of the same day gives the same sums. The former row ended on DA at both sides, with both end dummies on DA's end diffusions, which gave DA 2.25 µm² more diffusion than DB.

The diffusion is now equal, and 1.17 fF of capacitance is left on DA. It comes from the order of the buses below the row. DA's bus lies between the S and DB buses, so DA couples 13.93 fF to S where DB couples 11.00 fF, while DB's bus, next to the ring, couples 3.23 fF to B where DA couples 2.11 fF. The other three orders were extracted with the same command, with the order changed in the generator for the trial, and left a larger gap or one of about the same size on DB:

| buses from the row outwards | DA | DB |
|---|---|---|
| S, DA, DB (drawn) | 23.40 fF | 22.23 fF |
| S, DB, DA | 22.28 fF | 23.37 fF |
| DA, S, DB | 21.54 fF | 22.64 fF |
| DA, DB, S | 21.54 fF | 24.41 fF |

The order S, DA, DB is therefore kept. Equal bus capacitance would need a layout in which both drain buses have the same neighbours, which the single row with all buses on one side does not give.

## Offset bench

The pair bench holds the OTA's pair, diff_pair_pfet_w100_l0p5_f20, extracted with wiring resistance, at the OTA's operating point: 38 µA from an ideal tail into S, B tied to S, gate A at VCMI = 0.15 V and both drains at 0.3 V, the folding node. A DC sweep of gate B over ±30 mV around gate A finds the gate-voltage difference at which the two drain currents are equal, and prints it as offset_mv. A sample whose currents do not cross inside the sweep fails its measure and voids the run, so an offset can never be clipped to the sweep's edge. The row pair_offset takes 30 Monte Carlo samples at tt with signoff's fixed seeds and holds both ends of their 3 sigma spread about the mean to ±5 mV. Its figure is the end of larger magnitude.

| figure | one-finger ABBA | two-finger units |
|---|---|---|
| mean − 3 sigma, 30 samples at tt | −4.019 mV | −2.991 mV |
| mean + 3 sigma | +3.461 mV | +2.705 mV |
| row figure, the worse end | −4.019 mV | −2.991 mV (limit ±5 mV) |
| 1 sigma of the 30 samples | 1.247 mV | 0.949 mV |
| Pelgrom estimate | 1.171 mV | 1.171 mV |
| measured over estimate | 1.064 | 0.811 |

Each column is from `signoff run signoff/primitives.toml` and `python3 benches/pair_pelgrom.py build/signoff/primitives/spec/values.csv`. The one-finger column is the run of 2026-12-21 that first held the row's lower bound, and the two-finger column the run of 2026-12-21 on the unit row. The extracted devices of the two rows differ, so the samples are not the same draws. The ratio of the two variances, 0.58, lies inside the 95 % range of 0.48 to 2.10 for two sets of 30 samples. The estimate is read from the kit's continuous models, which signoff loads. There the only mismatch term of pfet_01v8 is a threshold shift of 5.856 mV·µm/√(WL) for each instance, so each 5 × 0.5 µm finger has 3.70 mV, the 20 fingers of a device 0.83 mV, and the pair √2 times that. The comparison passes only between 2/3 and 3/2 of the estimate, which catches a factor of 2 either way. `make` runs it after each sign-off run, on that run's own 30 samples, and fails when the ratio is outside those bounds or a sample is missing. The nfet constant, 3.356 mV·µm, carries a size factor in the kit, which is 1.16 at 5 × 0.5 µm.

Without mismatch the extracted pair's offset comes from the layout alone (`signoff sim signoff/primitives.toml pair --samples 0 --corner tt,ss_cold,ff_hot`):

| corner | one-finger ABBA | two-finger units |
|---|---|---|
| tt | −56 nV | −7.65 µV |
| ss_cold | −47 nV | −7.57 µV |
| ff_hot | −70 nV | −7.72 µV |

The one-finger column is from 2026-12-20 and was run again on commit 28a090a on 2026-12-21 with the same result. The two-finger column is from 2026-12-21. Note that the unit row ends on an A unit at both sides, so the outermost source diffusion of each end carries the current of one A finger only, where every source diffusion of the former row carried one A and one B finger. The offset follows the device at the ends. With the units drawn BAAB for the trial it was +7.64 µV at tt. At under 1 % of the mismatch sigma it is left as it is.

## Wiring balance

`python -m mirscap.checks.balance NETLIST --pair A:B [--pair C:D ...] [--bound PERCENT]` compares the wiring capacitance of the two nets of each differential pair in the netlist that `signoff extract` writes. A net's total is the sum of every C element with a terminal on the net, to ground or to another net, so a capacitor between the two sides counts on both. Gate, overlap and junction capacitance are in the MOS models and are not counted. The check therefore also prints the diffusion of the MOS terminals on each net, as the sum of ad and pd over the drains and of as and ps over the sources. A pair is flagged when its difference exceeds the bound (2 % by default) of the larger side, and the check then exits 1. A missing file or net, an unreadable C value, an empty netlist or one without C elements is an error (exit 2), never a zero.

In a "c" extraction each net is one node that carries the schematic's net name. In an "rc" extraction signoff names the nodes of a net NET__PIECE (DA__label1xn30, DA__label1xt0), joins them to the bare net name with resistors, and spreads the net's capacitance over up to four of the pieces. A node belongs to the net named before its double underscore, and the check adds every node of the net. Extracted both ways, diff_pair_pfet_w100_l0p5_f20 gives the same totals to 6 digits (the c extraction is made from a copy of the configuration without the cell's rc entry).

For the OTA's input pair, extracted with resistance as signoff/primitives.toml sets it, `signoff extract signoff/primitives.toml diff_pair_pfet_w100_l0p5_f20` and `python -m mirscap.checks.balance build/extracted/diff_pair_pfet_w100_l0p5_f20.spice --pair DA:DB` print the following for the row of two-finger units (2026-12-21).

| net | nodes | C lines | wiring (fF) | ad (µm²) | as (µm²) | pd (µm) | ps (µm) |
|---|---|---|---|---|---|---|---|
| DA | 4 | 20 | 23.402 | 7.500 | 7.500 | 53.000 | 53.000 |
| DB | 4 | 24 | 22.229 | 7.500 | 7.500 | 53.000 | 53.000 |

The diffusion is now equal. DA is still the larger side by 1.173 fF, 5.01 % of DA, so the cell alone is flagged. The DA bus lies between the S and DB buses (see Drains). With the former one-finger row the check gave 25.850 fF against 22.469 fF (13.08 %), with 2.25 µm² more diffusion on DA from the end dummies. Note that the c extraction of the former row gave one end dummy as = 19.5 µm² and ps = 137.8 µm where the rc extraction gave 0, so the diffusion columns depend on the extraction while the wiring totals do not.

The OTA's pairs will be INP:INN, FOLDP:FOLDN, CSP:CSN (the pfet cascode sources) and OUTP:OUTN. The check has not been run on the OTA, whose layout is not drawn yet, and no make target runs it.

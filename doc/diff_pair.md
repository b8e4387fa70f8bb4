# Interdigitated differential pair

The pair is two equal devices, A and B, drawn as one row of fingers on a single diff strip. The fingers run in ABBA order, so both devices share the same centroid and any linear gradient along the row cancels. The diffusion between an A and a B finger is the common source S, and each row therefore starts and ends on A's drain. One dummy finger at each end carries on the poly pitch and keeps the end fingers' surroundings equal to those inside. Its drain and source are both on DA's end diffusion and its gate is tied to the body, so it is off and carries no current.

`diff_pair(device, width, length, fingers)` draws the cell diff_pair_{device}_w{width}_l{length}_f{fingers}, with the device type (nfet or pfet) in the name because both types are built at similar sizes. The width is that of each device, split into `fingers` fingers of width/fingers each. The finger count must be even, since each ABBA group gives each device two fingers.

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

The generator stops with an error, and the library writes no file, on an odd or zero finger count, a finger narrower than 0.42 µm (diff/tap.2), a length under 0.15 µm, a width or length off the 5 nm grid, or an unknown device type.

## Offset bench

The pair bench holds the OTA's pair, diff_pair_pfet_w100_l0p5_f20, extracted with wiring resistance, at the OTA's operating point: 38 µA from an ideal tail into S, B tied to S, gate A at VCMI = 0.15 V and both drains at 0.3 V, the folding node. A DC sweep of gate B over ±30 mV around gate A finds the gate-voltage difference at which the two drain currents are equal, and prints it as offset_mv. A sample whose currents do not cross inside the sweep fails its measure and voids the run, so an offset can never be clipped to the sweep's edge. The row pair_offset takes 30 Monte Carlo samples at tt with signoff's fixed seeds and holds both ends of their 3 sigma spread about the mean to ±5 mV. Its figure is the end of larger magnitude.

| figure | value |
|---|---|
| mean − 3 sigma, 30 samples at tt | −4.019 mV |
| mean + 3 sigma | +3.461 mV |
| row figure, the worse end | −4.019 mV (limit ±5 mV) |
| 1 sigma of the 30 samples | 1.247 mV |
| Pelgrom estimate | 1.171 mV |
| measured over estimate | 1.064 |

These figures are from `signoff run signoff/primitives.toml` and `python3 benches/pair_pelgrom.py build/signoff/primitives/spec/values.csv` of 2026-12-21, the first run with the row's lower bound. The sigma and the Pelgrom comparison equal those of the run of 2026-12-20, because the bench did not change. The comparison is of sigma, so the row's second bound leaves it as it was. The estimate is read from the kit's continuous models, which signoff loads. There the only mismatch term of pfet_01v8 is a threshold shift of 5.856 mV·µm/√(WL) for each instance, so each 5 × 0.5 µm finger has 3.70 mV, the 20 fingers of a device 0.83 mV, and the pair √2 times that. The comparison passes only between 2/3 and 3/2 of the estimate, which catches a factor of 2 either way. `make` runs it after each sign-off run, on that run's own 30 samples, and fails when the ratio is outside those bounds or a sample is missing. The nfet constant, 3.356 mV·µm, carries a size factor in the kit, which is 1.16 at 5 × 0.5 µm.

Without mismatch the extracted pair's offset is −56 nV at tt, −47 nV at ss_cold and −70 nV at ff_hot (`signoff sim signoff/primitives.toml pair --samples 0 --corner CORNER`, 2026-12-20). Note that the row ends on DA at both sides, so DA carries more diffusion and wiring than DB.

## Wiring balance

`python -m mirscap.checks.balance NETLIST --pair A:B [--pair C:D ...] [--bound PERCENT]` compares the wiring capacitance of the two nets of each differential pair in the netlist that `signoff extract` writes. A net's total is the sum of every C element with a terminal on the net, to ground or to another net, so a capacitor between the two sides counts on both. Gate, overlap and junction capacitance are in the MOS models and are not counted. The check therefore also prints the diffusion of the MOS terminals on each net, as the sum of ad and pd over the drains and of as and ps over the sources. A pair is flagged when its difference exceeds the bound (2 % by default) of the larger side, and the check then exits 1. A missing file or net, an unreadable C value, an empty netlist or one without C elements is an error (exit 2), never a zero.

In a "c" extraction each net is one node that carries the schematic's net name. In an "rc" extraction signoff names the nodes of a net NET__PIECE (DA__label1xn30, DA__label1xt0), joins them to the bare net name with resistors, and spreads the net's capacitance over up to four of the pieces. A node belongs to the net named before its double underscore, and the check adds every node of the net. Extracted both ways, diff_pair_pfet_w100_l0p5_f20 gives the same totals to 6 digits (the c extraction is made from a copy of the configuration without the cell's rc entry).

For the OTA's input pair, extracted with resistance as signoff/primitives.toml sets it, `signoff extract signoff/primitives.toml diff_pair_pfet_w100_l0p5_f20` and `python -m mirscap.checks.balance build/extracted/diff_pair_pfet_w100_l0p5_f20.spice --pair DA:DB` print the following.

| net | nodes | C lines | wiring (fF) | ad (µm²) | as (µm²) | pd (µm) | ps (µm) |
|---|---|---|---|---|---|---|---|
| DA | 4 | 20 | 25.850 | 9.750 | 7.500 | 68.900 | 53.000 |
| DB | 4 | 24 | 22.469 | 7.500 | 7.500 | 53.000 | 53.000 |

DA is the larger side by 3.381 fF, which is 13.08 % of DA, so the pair is flagged. This is the cell alone. The row ends on DA at both sides, and the end dummies add 2.25 µm² of diffusion to DA. Note that the c extraction of the same cell gives one end dummy as = 19.5 µm² and ps = 137.8 µm where the rc extraction gives 0, so the diffusion columns depend on the extraction while the wiring totals do not.

The OTA's pairs will be INP:INN, FOLDP:FOLDN, CSP:CSN (the pfet cascode sources) and OUTP:OUTN. The check has not been run on the OTA, whose layout is not drawn yet, and no make target runs it.

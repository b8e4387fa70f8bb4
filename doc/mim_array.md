# MiM capacitor array

The array holds cap_mim_m3_1 units of 8.5 µm × 8.5 µm (C_u = 149.6 fF at tt from the kit's area term and edge growth) on a grid with one ring of dummy units round it. Dummies have their top plate strapped to the bottom plate and tied to VSS, which is also the p-tap guard ring round the whole array.

## Assignment

Groups are named sets of units that share a top-plate port. A bottom-plate bus joins one or more groups, so the sampling units of one side (SP0 to SP5) each have their own top plate and share the bus SP_B. Units are placed in point-symmetric pairs about the array centre, nearest pairs first, and the buses take pairs in turn. Every bus and every group of two or more units therefore has its centroid on the centre. A bus with an odd count takes the centre place, which only an array with an odd number of rows and columns has.

The integrator's array (mim_array_4x5) is placed as follows, top row first:

| | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| row 3 | SN5 | SN3 | SN1 | SP3 | SP5 |
| row 2 | DACN | SP1 | DACP | DACN | DACP |
| row 1 | DACP | DACN | DACP | SP0 | DACN |
| row 0 | SP4 | SP2 | SN0 | SN2 | SN4 |

## Wiring

- Top plates leave through a via3 strip at the upper edge of each unit and a metal 4 stub into a channel above the row. The channel carries one metal 4 track for each unit over a metal 3 shield tied to VSS, and tracks are stacked by column so that no stub crosses another unit's track.
- Units of the left half leave to the left and the others to the right. A group of more than one unit is joined by metal 5 collectors beside the array and a metal 5 strap above it.
- Bottom plates drop through a via2 on a tab below each capm onto metal 2 buses that run under every column, and metal 1 bars below the array join each bus.

No top-plate wire passes over another unit. The kit's extraction rules give capm no capacitance of its own, so Magic couples metal 4 to the metal 3 plate under a capm as if the capm were not there, and a top-plate track crossing another unit would couple into that unit's bottom plate.

## Measured

The `mim` bench drives each bottom-plate bus alone with every top plate held at AC ground, and takes each unit's capacitance from the current into its top plate. DAC groups are measured as one group and divided by their four units. The figures below are from `signoff run signoff/primitives.toml` on the extracted mim_array_4x5.

| corner | mean unit | unit error, worst | coupling from other buses, largest group |
|---|---|---|---|
| tt | 150.68 fF | 0.0068 % (over all three corners) | 0.67 fF (DACP) |
| ss_cold | 171.58 fF | | 0.67 fF |
| ff_hot | 131.31 fF | | 0.67 fF |

The specification row mim_match allows ±0.5 %. The coupling is printed as coupling_ff for the integrator's wiring budget of 1.5 fF against 300 fF, and no row judges it here.

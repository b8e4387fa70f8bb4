# Layout check

Extraction and LVS cannot see a guard ring that is cut into pieces which the substrate still joins, a tap cut under whole metal, or a dummy that is missing from an array. The layout check (mirscap/checks/layout.py, KLayout Python on klayout.db) proves these on the GDS itself. `make check-layout` runs it on every cell of the library and on the assembled ota and cmfb cells, and `make` runs it before `signoff run`. It takes the library's file list from `python3 -m mirscap.primitives.library --list`, so a cell that was not written fails as a missing GDS and is never left out. The target draws the library and both assembled cells again first, and names build/gds/ota.gds and build/gds/cmfb.gds itself.

## Rings

Each layer of a ring is merged on its own, with minimum coherence so that two pieces which only touch at a corner stay apart, and must form exactly one polygon with exactly one hole. Merging the layers together would pass a tap that is cut under whole metal 1 (design review DR9). Where li and metal 1 also carry other wiring, only the polygons that touch the ring's tap count as the ring.

| ring | layers checked one by one |
|---|---|
| p-tap ring | tap outside nsdm, li, metal 1 |
| n-tap body ring of a pfet row | tap under nsdm, li, metal 1, and the n-well must cover the ring and its opening |
| deep n-well ring | n-tap, its li and metal 1, n-well; the p-tap ring inside, its li and metal 1 |

The deep n-well must cover the n-well ring's opening and nwell.6 beyond it, and stop nwell.5 short of the ring's outer edge. The p-tap ring of a deep n-well ring must lie inside the n-well ring's opening.

## Arrays and rows

| cell | dummies |
|---|---|
| mim_array_{rows}x{cols} | the capm units fill every place of the grid spanned by their centres, the outer places form a complete dummy ring, the grid is the (rows + 2) × (cols + 2) that the name calls for, and the guard ring encloses every unit |
| diff_pair_\*, current_mirror_\* | one row of fingers read back by connectivity (mirscap/checks/fingers.py), a dummy at each end and nowhere else with both sides on S, and 2 reference and 2 × ratio output fingers for a mirror. A pair's fingers form two-finger units, each with S outside and its own device's drain inside, in the order that the name's finger count calls for (AB at 2, ABBA groups at a multiple of 4). A pair named with any other count fails |
| tgate_w{w} | each row in its own body ring, switch fingers between A and B on their own clock, dummies of half the switch width on B on the opposite clock |
| test_ptap_ring_\*, test_dnw_ring_\* | one transistor inside the ring and no diff outside it |

## Assembled cells

The ota and cmfb cells are stacks of MOS rows, each drawn by `mos_row.draw_row` in its own tap ring, with their buses run out to metal 3 trunks beside the stack. Their names say nothing about what they hold, so the check takes what to expect from the generators' plan. `ota_stack()` and `cmfb_stack()` give each row with its fingers, device, finger width and length, and `stack.place()` gives the outer box of each row's ring in the cell. The plan is built from the sizes file when the check runs, so a GDS drawn from older sizes fails.

Every MOS row of the plan is checked inside its own box:

- The ring is a p-tap ring around an nfet row and an n-tap ring around a pfet row, and each of its layers must be closed, as for the primitives. The n-well must cover a pfet row's ring and its opening, and the ring must enclose the row's diff strip.
- The row is read back by connectivity over the whole cell, from diffusion up to metal 4. A via3 on capm joins the top plate of a capacitor and not the metal 3 bottom plate below it. The generator removes the bus labels when it assembles the cell, so a net takes the name of the planned bus that it reaches inside the box, and the ring's net takes the row's body net. The row is unreadable when a planned bus has no metal 2 under it, when two buses of different names or one name in two pieces are found, or when a port label on a bus's net gives another name.
- The first and the last finger must be dummies, each with its gate and both diffusions on one net. Every dummy of these cells is drawn that way, including the one on the drain beside a device with an odd finger count.
- The fingers must match the plan one by one from left to right in count, device kind, width and length, and in the nets of the gate, both diffusions and the body. The first finger that differs is named, as in `FAIL ota: row pair: finger 2 of 122 (A1) has its gate on INN, the plan has INP`.

Diff outside every planned box fails, so a row that the plan leaves out cannot pass unseen. A plan that cannot be built, a row whose ring is missing from its box, and a box with other than one diff strip all fail with the row's name.

A verdict that every row passes is printed once for the cell:

```
ota: rings of 23 rows closed on each layer (15 p-tap, 8 n-tap)
ota: n-well covers the ring and its opening of 8 pfet rows
ota: the ring of each of 23 rows encloses its diff strip
ota: dummies at both ends of 23 rows, each with its gate and both diffusions on one net
ota: fingers of 23 rows in the planned order, 476 in all
ota: no diff outside the planned rows
ota: 39198 shapes on 19 layers of an ota cell
```

The cmfb prints the same lines for its 38 rows (24 p-tap, 14 n-tap) and 176 fingers. Where a verdict fails on some row, each such row prints all of its lines of that verdict after `row NAME:`, so a tap cut under whole metal shows li and metal 1 closed beside the open tap. A row whose ring is open gets no n-well or enclosure verdict, and a row without both end dummies is not compared with the plan.

The check does not cover:

- The trunks, the metal 4 joins, the ports and the cmfb's four MiM units. They have no ring and no dummies, and their wiring is left to LVS.
- Whether a bus carries the net that the plan gives it, because a bus is named by where the plan puts it.
- The place of a row in the stack beyond its box, because each row is looked for in its planned box only.
- The symmetry of the two halves as such. Each half is compared with its own plan, the N half's mirrored finger order included.

## Shapes

Every shape of a cell, texts included, must lie on a layer that its kind of cell holds. A shape on a layer outside the kit table of mirscap/primitives/rules.py, or on a kit layer that the kind never holds (capm in a ring, dnwell in an array, n-well in an nfet row, metal 3 in a pair), fails with the layer and the count of shapes on it. The sets are those that the generators draw, and a generator that starts to draw on a new layer must add it to its kind's set. The ota and cmfb cells hold the layers of a pfet row with via2, metal 3, via3 and metal 4, and the cmfb also holds capm.

## Output

The check prints one line for each verdict, with FAIL in front of those that fail, and exits 1 when any line fails. A passing ring layer reads `test_ptap_ring_10x10: ring met1 closed`, and the last line of each cell counts its shapes and layers. It also fails, with the reason, on:

- no file given, a missing file, a file with no GDS header, and a GDS that KLayout cannot read;
- a GDS with more than one top cell;
- a top cell whose name matches none of the kinds above;
- a cell whose name calls for a ring or an array that has none;
- an assembled cell whose plan cannot be built, or whose planned rows are not all found in their boxes.

## Planted faults

The faults of signoff/primitives.toml are patches in tests/faults that `signoff run` applies to a copy of the project. Each one rebuilds the cells and runs `make check-layout`, which must fail with the text given.

| fault | what it breaks | the check prints |
|---|---|---|
| ring_gap | a 1 µm gap in one side of every tap ring, on tap, li and metal 1 | ring met1 open |
| tap_gap | the same gap on the tap only, li and metal 1 whole | ring tap open |
| dummy_missing | one dummy unit of every MiM array | dummy ring missing |
| pair_dummy_missing | the right-hand dummy finger of every pair | dummy missing at the right end |
| tgate_dummy_clock | the switch's dummies on its own clock | dummy ... sits on B with its gate on CLK |
| dnw_absent | the deep n-well of every deep n-well ring | deep n-well absent (no dnwell shapes) |

The ota and cmfb cells draw their rows through the same functions, so three of the faults redraw them as well, and the check catches each of them there.

| fault | in ota and cmfb | the check prints, for example |
|---|---|---|
| ring_gap | every row's ring in both cells | `FAIL ota: row bias_p: ring met1 open (1 polygon, 0 holes)` |
| tap_gap | every row's ring in both cells | `FAIL ota: row bias_p: ring tap open (1 polygon, 0 holes)` |
| pair_dummy_missing | the ota's input pair | `FAIL ota: row pair: dummy missing at the right end` |

The other three never reach these cells. The cmfb draws its capacitors itself and its switches as stacked rows, and neither cell holds a deep n-well ring. tests/test_stack_check.py applies every patch to a copy of the generators in a temporary folder and draws both cells from it. A cell that a fault reaches must fail with the fault's text, and every other cell must come out shape for shape as before. No fault that reaches the cells is missed.

The tests in tests/test_layout_check.py and tests/test_dnw_ring.py hold the limits of each verdict: a gap of one grid step (5 nm) across each layer of every ring kind fails, and the same cut one grid step short of the opening passes. Further cases are a tap cut under whole metal, two rings in one cell with either one open, a missing dummy at a corner, at an edge and at each row end, a pair dummy with a side on a drain, a pair unit around the other device's drain, a pair in another unit order than its name, a pair named with 1, 3, 6 or 10 fingers, and a garbled, truncated or missing GDS.

tests/test_stack_check.py draws the ota and cmfb cells as `make layouts` does and edits copies of them with klayout.db. The built cells pass. A one-grid-step gap across each layer of one nfet row's ring in the ota and one pfet row's ring in the cmfb fails and names the row, and the same cut one grid step short of the opening passes. An end dummy removed fails, at the right end of the ota's input pair and of a cmfb switch and at the left end of a mirror row in each cell, and so do two fingers on different gates swapped in the ota's input pair and in the cmfb's start-up diode row. A gate one grid step shorter than planned fails in a row of each cell. A missing GDS, a plan row with nothing in its box, a row without its diff, a drawn row that the plan leaves out, a plan that cannot be built and capm in the ota all fail.

## Random draw

`make fault-draw SEED=N` is a score of the check and never a gate. It cuts gaps and drops dummies at random in copies of the built cells (mirscap/checks/fault_draw.py) and prints, for each draw, whether the check caught it, then a line such as `fault draw seed 7: caught 40 of 40, survived 0`. It exits 0 whatever the score, and 2 when it cannot run: no file, a missing or unreadable GDS, a cell that fails the check unmutated, or a draw that cuts nothing. It draws on the cells of the library only, and the ota and cmfb cells are not scored.

- A gap goes straight across one layer of one closed ring (tap, li, metal 1, and the n-well where it is a ring of its own), on a random side away from the corners, from one grid step to 3 µm wide. A quarter of the draws are one grid step.
- A dropped dummy is an edge unit of a MiM array, whose capm is removed, or a dummy finger of a pair, a mirror or a switch, whose poly over diff is removed, because that is all the finger reader takes for a gate. The diffusions beside it merge, and its poly end, contact and strap stay behind.

Seeds 1, 2 and 3 each caught 40 of 40 on 2026-12-20. Over seeds 1 to 300 of the same day (12,000 draws), 5 survived, and each of them is a cut that opens nothing. They are metal 1 gaps of 5 nm to 40 nm on the top side of a row's body ring, within the x range of a dummy gate's 0.26 µm strap, which reaches from the opening into the ring to half its width. The gap stops at the ring's inner edge, so the strap below it still joins the metal on both sides, and the merged metal 1 is still one polygon with one hole. Seed 14 shows one of them (draw 32, current_mirror_pfet_r1_w4_l1).

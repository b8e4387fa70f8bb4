# Layout check

Extraction and LVS cannot see a guard ring that is cut into pieces which the substrate still joins, a tap cut under whole metal, or a dummy that is missing from an array. The layout check (mirscap/checks/layout.py, KLayout Python on klayout.db) proves these on the GDS itself. `make check-layout` runs it on every cell of the library, and `make` runs it before `signoff run`. It takes the file list from `python3 -m mirscap.primitives.library --list`, so a cell that was not written fails as a missing GDS and is never left out.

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

## Shapes

Every shape of a cell, texts included, must lie on a layer that its kind of cell holds. A shape on a layer outside the kit table of mirscap/primitives/rules.py, or on a kit layer that the kind never holds (capm in a ring, dnwell in an array, n-well in an nfet row, metal 3 in a pair), fails with the layer and the count of shapes on it. The sets are those that the generators draw, and a generator that starts to draw on a new layer must add it to its kind's set.

## Output

The check prints one line for each verdict, with FAIL in front of those that fail, and exits 1 when any line fails. A passing ring layer reads `test_ptap_ring_10x10: ring met1 closed`, and the last line of each cell counts its shapes and layers. It also fails, with the reason, on:

- no file given, a missing file, a file with no GDS header, and a GDS that KLayout cannot read;
- a GDS with more than one top cell;
- a top cell whose name matches none of the kinds above;
- a cell whose name calls for a ring or an array that has none.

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

The tests in tests/test_layout_check.py and tests/test_dnw_ring.py hold the limits of each verdict: a gap of one grid step (5 nm) across each layer of every ring kind fails, and the same cut one grid step short of the opening passes. Further cases are a tap cut under whole metal, two rings in one cell with either one open, a missing dummy at a corner, at an edge and at each row end, a pair dummy with a side on a drain, a pair unit around the other device's drain, a pair in another unit order than its name, a pair named with 1, 3, 6 or 10 fingers, and a garbled, truncated or missing GDS.

## Random draw

`make fault-draw SEED=N` is a score of the check and never a gate. It cuts gaps and drops dummies at random in copies of the built cells (mirscap/checks/fault_draw.py) and prints, for each draw, whether the check caught it, then a line such as `fault draw seed 7: caught 40 of 40, survived 0`. It exits 0 whatever the score, and 2 when it cannot run: no file, a missing or unreadable GDS, a cell that fails the check unmutated, or a draw that cuts nothing.

- A gap goes straight across one layer of one closed ring (tap, li, metal 1, and the n-well where it is a ring of its own), on a random side away from the corners, from one grid step to 3 µm wide. A quarter of the draws are one grid step.
- A dropped dummy is an edge unit of a MiM array, whose capm is removed, or a dummy finger of a pair, a mirror or a switch, whose poly over diff is removed, because that is all the finger reader takes for a gate. The diffusions beside it merge, and its poly end, contact and strap stay behind.

Seeds 1, 2 and 3 each caught 40 of 40 on 2026-12-20. Over seeds 1 to 300 of the same day (12,000 draws), 5 survived, and each of them is a cut that opens nothing. They are metal 1 gaps of 5 nm to 40 nm on the top side of a row's body ring, within the x range of a dummy gate's 0.26 µm strap, which reaches from the opening into the ring to half its width. The gap stops at the ring's inner edge, so the strap below it still joins the metal on both sides, and the merged metal 1 is still one polygon with one hole. Seed 14 shows one of them (draw 32, current_mirror_pfet_r1_w4_l1).

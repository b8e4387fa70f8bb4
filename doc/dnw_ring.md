# Deep n-well ring

The ring isolates a p-well from the substrate. A deep n-well (DNWELL, 64/18) lies under the whole cell, and its edge carries a closed n-well ring with an n-tap, li and metal 1 ring along its middle. The n-well ring and the deep n-well together enclose a p-well that is separated from the substrate. That isolated p-well is tapped by its own closed p-tap ring under li and metal 1, and the devices of a block go inside that p-tap ring. The largest size, about 60 × 40 µm, holds a bootstrapped input switch as DR2's fix first placed it. DR11 moved that switch into the substrate with its body at VSS, so the integrator no longer needs the ring, and it stays a library primitive.

`draw_dnw_ring(drawing, left, bottom, right, top, ring, nwell_net, pwell_net)` draws the ring into a host cell's drawing and returns the opening inside the p-tap ring. `dnw_ring(width, height)` is the stand-alone cell dnw_ring_{w}x{h}, with a decimal point written as p. Both tap rings have the same width, 0.6 µm by default. The n-tap ring and its n-well come from `draw_nwell_tap_ring` in the p-tap ring module, which draws the n-well as a ring only, so that its opening stays free for the p-well.

## Structure

From the outer edge inward, with the default 0.6 µm taps:

| from the outer edge | shape | set by |
|---|---|---|
| 0 to 1.43 µm | n-well ring | 0.4 µm beyond the deep n-well (nwell.5, Magic's deck) plus 1.03 µm inside it (nwell.6) |
| 0.4 µm | edge of the deep n-well, which covers everything inside it | nwell.5 |
| 0.415 to 1.015 µm | n-tap ring, with nsdm 0.125 µm beyond it | centred in the n-well, at least 0.18 µm from each edge (diff/tap.10) |
| 1.56 to 2.16 µm | p-tap ring, with psdm 0.125 µm beyond it | 0.13 µm from the n-well (diff/tap.11, Magic's deck) |
| 2.16 µm inward | opening for the devices | |

The n-well ring is 1.43 µm wide until the taps are wider than 1.07 µm. Beyond that, the n-tap and its two 0.18 µm enclosures set its width. Each tap ring carries one licon row and one mcon row along each side, as in the p-tap ring.

The smallest ring is 4.95 µm square with 0.6 µm taps, and 4.57 µm with the narrowest taps (0.41 µm). Its opening is then the 0.63 µm that the p-tap ring needs for its psdm hole. At that size the deep n-well is wider than its 3 µm (dnwell.1) and the n-well's opening wider than the 1.27 µm n-well spacing (nwell.2a). The generator stops with an error, and writes no file, on a ring under that size, a tap narrower than 0.41 µm, a value that is no number or is off the 5 nm grid, a net name that is not letters, digits and underscores, the same name for both nets, or an unknown kit.

A block that places two rings must keep their deep n-wells 6.3 µm apart (dnwell.2), and Magic's deck keeps any other n-well 4.5 µm from a deep n-well (nwell.7).

## Ports

| port | net |
|---|---|
| PW | the isolated p-well, labelled on the p-tap ring's metal 1 |
| NW | the n-well ring and the deep n-well, labelled on the n-tap ring's metal 1 |

The ports are named after the wells, not after supplies. The p-well is the body of the devices inside, and the block decides what it is tied to. The n-well is usually tied to VDD, but it must stay at or above both the p-well and the substrate, and that choice also belongs to the block.

## Test cells

A ring alone is a wire, and the sign-off LVS refuses a schematic without a device. Each size is therefore signed off as test_dnw_ring_{w}x{h}, which draws the same ring around one nfet_01v8 of 1 µm × 0.15 µm, the same device as in the p-tap ring's test cells. The transistor has no tap of its own, so its body is the isolated p-well, and LVS compares the p-tap ring as that transistor's body net. Its ports are D, G and S on their metal 1 pads, followed by PW and NW.

The transistor sits 1 µm inside the lower left corner of the p-tap ring's opening. Every size then keeps its n-diff within the 15 µm that LU.2.1 allows to a p-tap inside a deep n-well.

| cell | DRC | LVS | wiring in extraction |
|---|---|---|---|
| test_dnw_ring_15x15 | no violation | 1 device and 5 ports match | 55.92 fF |
| test_dnw_ring_30x20 | no violation | 1 device and 5 ports match | 147.5 fF |
| test_dnw_ring_60x40 | no violation | 1 device and 5 ports match | 583.3 fF |

These results are from `signoff run signoff/primitives.toml` of 2026-12-20, where DRC runs both the kit's KLayout deck and Magic's full deck. The stand-alone cells dnw_ring_15x15, dnw_ring_30x20 and dnw_ring_60x40 also had no DRC violation in a scratch run of the same day, in which LVS refused them for having no device.

## What extraction shows

Magic extracts PW and NW as nets of their own. NW joins the n-tap ring, the n-well ring and the deep n-well, which Magic connects. PW joins the p-tap ring and the whole of the n-well's opening above the deep n-well. An nfet at the centre of a 30 × 20 µm ring, far from the tap, still had PW as its body and matched in LVS (a scratch cell in a `signoff run --only drc,lvs` of 2026-12-20), so the device's place in the opening does not matter to extraction.

The junctions are extracted as capacitors only, and no diode appears between PW, NW and the substrate. A bench that needs the junctions as diodes, to see a forward-biased p-well for instance, must add them itself. Outside the deep n-well Magic makes the substrate a net of its own, untied_substrate, with no port, and signoff ties it to node 0 through 1 mΩ in the extracted netlist.

| capacitor | 15 × 15 µm | 30 × 20 µm | 60 × 40 µm |
|---|---|---|---|
| NW to PW | 22.9 fF | 65.4 fF | 275.2 fF |
| NW to substrate | 30.9 fF | 78.6 fF | 301.4 fF |
| PW to substrate | 1.42 fF | 2.73 fF | 6.00 fF |

These are from the extracted netlists of the same sign-off run. Magic's tech file gives 0.12 fF/µm² both between the p-well and the deep n-well and between the deep n-well and the substrate, which accounts for 17.7 fF and 24.2 fF of the 15 × 15 µm values. The capacitor between PW and the substrate grows with the p-tap ring's length, at about 30 aF/µm, although the deep n-well screens the p-well from the substrate. We take it as an artefact of the extraction, small enough that it only loads PW a little.

## What LVS and DRC do not see

LVS sees only that the transistor's body reaches the PW label and that NW is a net of its own. A ring cut into pieces still matches, and so does a cell whose deep n-well is left out altogether. PW is then simply the substrate. Scratch copies of test_dnw_ring_30x20 were run with `signoff run --only drc,lvs` on 2026-12-20, with these results:

| copy | LVS | DRC |
|---|---|---|
| 5 nm gap in the n-well | match | nwell.2a, nwell.1, nwell.7, nwell.5a and diff/tap.10 errors, among others |
| 5 nm gap in the n-tap, or in all of its layers | match | spacing and width errors at the gap |
| 5 nm gap in the p-tap | match | spacing and width errors at the gap |
| deep n-well pulled back by 5 nm | match | nwell.6 (KLayout) and nwell.5a (Magic) errors |
| deep n-well left out | match | no violation |

DRC catches a narrow gap only because the gap is narrower than the spacing rules. A gap as wide as those rules allow passes both DRC and LVS. Closure and isolation are therefore proved by the layout check (`python3 -m mirscap.checks.layout`), which reads each dnw_ring and test_dnw_ring cell as follows:

- The n-tap (tap under nsdm), its li, its metal 1 and the n-well, each merged on its own, form one polygon with one hole. The li, metal 1 and n-well count only where they touch the n-tap.
- The deep n-well covers the n-well's opening and 1.03 µm beyond it, and stays 0.4 µm inside the n-well's outer edge.
- The p-tap (tap outside nsdm), its li and its metal 1 form one polygon with one hole each, and the p-tap ring lies inside the n-well's opening.
- In a test cell, a transistor lies inside the p-tap ring's opening and no diff lies outside it.

The deep n-well left out fails the check with "deep n-well absent", which neither LVS nor DRC reports. The fault dnw_absent of signoff/primitives.toml plants exactly that bug, and `signoff run` requires the layout check to fail on it. The tests in tests/test_dnw_ring.py cut a 5 nm gap in each ring layer, move the deep n-well's edge by one grid step either way, and remove it, and the check must fail on each.

# P-tap guard ring

The ring is a closed band of p-tap under li and metal 1, with one licon row and one mcon row along each side between the corner squares. psdm covers the tap with its psd.5a enclosure. The ring that the arrays and blocks place is the plain output of `draw_ptap_ring`, drawn into the host cell's own drawing with the host's net name (VSS in the arrays, B in the nfet pairs and mirrors). `draw_ntap_ring` draws the same ring in n-tap under nsdm, with an n-well over the ring and its opening, for the pfet pairs and mirrors.

## Test cells

A ring alone is a wire, and the sign-off LVS refuses a schematic without a device. Each ring size is therefore signed off as a test cell, test_ptap_ring_{w}x{h}, which draws the same ring around one nfet_01v8 of 1 µm × 0.15 µm. The transistor has no tap of its own, so its body is the substrate that the ring taps, and LVS compares the ring as the body net of that device.

| port | net |
|---|---|
| D, G, S | drain, gate and source of the nfet, labelled on their metal 1 pads |
| VSS | the ring, labelled on its metal 1 |

The transistor sits 1 µm inside the lower left corner of the ring's opening, so that every size keeps its diff within the 15 µm latch-up distance to the tap (LU.2). The three sizes, 10 × 10, 20 × 8 and 40 × 30 µm, pass DRC, LVS and extraction in `signoff run signoff/primitives.toml`.

## What LVS does not see

LVS only sees that the body of the transistor reaches the VSS label. A ring cut into pieces still passes LVS where the substrate joins the pieces, and so does a ring whose tap is cut under whole metal 1. Closure is proved by the layout check alone. It merges tap, li and metal 1 each on its own, needs one polygon with one hole on every layer, and for a test cell it also needs a transistor inside the ring and no diff outside it. The ring_gap and tap_gap faults cut a ring on every layer and on the tap only, and the layout check must fail on each.

The deep n-well ring (doc/dnw_ring.md) meets the same refusal, and its sizes are signed off as the same kind of test cell.

* pair bench for diff_pair_pfet_w100_l0p5_f20: gate-voltage offset at equal drain currents

X1 DA DB GA GB S B diff_pair_pfet_w100_l0p5_f20
VBODY B S 0

* SUPPLY AND TAIL
VVDD VDD 0 {vdd}
ITAIL VDD S 38u

* GATES AT VCMI, GATE B OFFSET FROM GATE A, DRAINS AT THE FOLDING NODE
VGA GA 0 0.15
VOFFSET GB GA 0
VDA DA 0 0.3
VDB DB 0 0.3

* Gate B is swept 30 mV either side of gate A, six times the 5 mV limit. A sample whose currents
* do not cross in that window fails its measure, which voids the run instead of printing a clipped figure.
.control
set num_threads=1
dc VOFFSET -30m 30m 0.2m
meas dc offset_v when i(VDA)=i(VDB)
let offset_mv = 1000 * offset_v
print offset_mv
quit
.endc

.end

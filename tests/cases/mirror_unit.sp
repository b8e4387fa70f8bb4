* one unit of each mirror of the mirror bench at tt, for the hand estimate of the half-supply error
* Gate voltages are the ones that the mirror bench printed in the case mirror_run_tt.txt.
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27

VDD VDD 0 1.8

* NFET UNIT
VGN GN 0 0.74021
VDN DN 0 0.74021
XNA DN GN 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2
XNB DN GN 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2

* PFET UNIT
VGP GP 0 0.544724
VDP DP 0 0.544724
XPA DP GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2
XPB DP GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2

.control
set num_threads=1

* DRAIN AT THE GATE VOLTAGE
op
let current = -i(vdn) * 1e6
let conductance = (@m.xna.msky130_fd_pr__nfet_01v8[gds] + @m.xnb.msky130_fd_pr__nfet_01v8[gds]) * 1e6
echo "nfet_unit_v_drain = $&v(dn)"
echo "nfet_unit_id_ua = $&current"
echo "nfet_unit_gds_us = $&conductance"
let current = i(vdp) * 1e6
let conductance = (@m.xpa.msky130_fd_pr__pfet_01v8[gds] + @m.xpb.msky130_fd_pr__pfet_01v8[gds]) * 1e6
echo "pfet_unit_v_drain = $&v(dp)"
echo "pfet_unit_id_ua = $&current"
echo "pfet_unit_gds_us = $&conductance"

* DRAIN AT HALF THE SUPPLY
alter VDN dc = 0.9
alter VDP dc = 0.9
op
let current = -i(vdn) * 1e6
let conductance = (@m.xna.msky130_fd_pr__nfet_01v8[gds] + @m.xnb.msky130_fd_pr__nfet_01v8[gds]) * 1e6
echo "nfet_unit_v_drain = $&v(dn)"
echo "nfet_unit_id_ua = $&current"
echo "nfet_unit_gds_us = $&conductance"
let current = i(vdp) * 1e6
let conductance = (@m.xpa.msky130_fd_pr__pfet_01v8[gds] + @m.xpb.msky130_fd_pr__pfet_01v8[gds]) * 1e6
echo "pfet_unit_v_drain = $&v(dp)"
echo "pfet_unit_id_ua = $&current"
echo "pfet_unit_gds_us = $&conductance"

quit
.endc
.end

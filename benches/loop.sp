* loop: OTA and CMFB in the integrating-phase network, loop gain by Middlebrook's double injection at codes 0 and 6
.include $ROOT/build/spice/ota_bias.spice

* SUPPLIES AND LEVELS
* P2 is held high, so the CMFB's refreshed capacitors sit between VCM and VBIAS and the sense
* capacitors alone load the outputs, as in the integrating phase.
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VCMI CMI 0 {vcmi}
VCM CM 0 {vcm}
VP1 P1 0 0
VP2 P2 0 {vdd}
VRST RST 0 0

* CODE 0
IB0 VDDA BIAS0 {ibias}
XOTA0 SP0 SN0 OP0 ON0 CMC0 VB0 BIAS0 VDDA 0 ota
XCMFB0 FP0 FN0 CM VB0 CMC0 P1 P1 P2 P2 RST VDDD 0 cmfb

* Probe between each OTA output (OP, ON) and its network (FP, FN). The D sources and currents inject
* the differential mode and the C ones the common mode; the control section turns one kind on at a time.
VZPD0 FP0 XP0 DC 0 AC 0
VZPC0 XP0 OP0 DC 0 AC 0
VZND0 FN0 XN0 DC 0 AC 0 180
VZNC0 XN0 ON0 DC 0 AC 0
IZPD0 0 OP0 DC 0 AC 0
IZPC0 0 OP0 DC 0 AC 0
IZND0 0 ON0 DC 0 AC 0 180
IZNC0 0 ON0 DC 0 AC 0

XCIP0 SN0 FP0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XCIN0 SP0 FN0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XDACP0 SP0 CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XDACN0 SN0 CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XSWP0 SP0 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XSWN0 SN0 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XNEXTP0 FP0 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XNEXTN0 FN0 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XWIREP0 FP0 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XWIREN0 FN0 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1

* The summing nodes hang on capacitors and off switches in P2, so their DC level comes through
* inductors that are open at every frequency of the sweep (DR8). The output common mode is closed
* at DC by an ideal sense into VCMC, in the same way.
LSP0 SP0 CMI 1e12
LSN0 SN0 CMI 1e12
ECM0 SENSE0 0 VOL={v(VB0) + 100*((v(FP0) + v(FN0))/2 - vcm)}
LCM0 SENSE0 CMC0 1e12

* CODE 6
IB6 VDDA BIAS6 {ibias}
XOTA6 SP6 SN6 OP6 ON6 CMC6 VB6 BIAS6 VDDA 0 ota
XCMFB6 FP6 FN6 CM VB6 CMC6 P1 P1 P2 P2 RST VDDD 0 cmfb

VZPD6 FP6 XP6 DC 0 AC 0
VZPC6 XP6 OP6 DC 0 AC 0
VZND6 FN6 XN6 DC 0 AC 0 180
VZNC6 XN6 ON6 DC 0 AC 0
IZPD6 0 OP6 DC 0 AC 0
IZPC6 0 OP6 DC 0 AC 0
IZND6 0 ON6 DC 0 AC 0 180
IZNC6 0 ON6 DC 0 AC 0

XCIP6 SN6 FP6 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XCIN6 SP6 FN6 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XDACP6 SP6 CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XDACN6 SN6 CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XCSP6 SP6 CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=6 m=6
XCSN6 SN6 CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=6 m=6
XSWP6 SP6 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XSWN6 SN6 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XNEXTP6 FP6 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XNEXTN6 FN6 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XWIREP6 FP6 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XWIREN6 FN6 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1

LSP6 SP6 CMI 1e12
LSN6 SN6 CMI 1e12
ECM6 SENSE6 0 VOL={v(VB6) + 100*((v(FP6) + v(FN6))/2 - vcm)}
LCM6 SENSE6 CMC6 1e12

* START OF THE OPERATING POINT
* Newton starts with every output at VCM and VCMC and VBIAS at 0.6 V, inside the 0.59 V to 0.70 V of VBIAS over
* the corners. Without the outputs the operating point failed at tt_hot and fs_hot once the CMFB's start-up
* branch, off while RST is low, joined VCMC, and without VCMC and VBIAS it failed at ff_hot on the extracted
* cells ("Transient op failed"). A nodeset only starts the iteration and moves no settled level.
.nodeset v(OP0)={vcm} v(ON0)={vcm} v(FP0)={vcm} v(FN0)={vcm} v(XP0)={vcm} v(XN0)={vcm} v(OP6)={vcm} v(ON6)={vcm} v(FP6)={vcm} v(FN6)={vcm} v(XP6)={vcm} v(XN6)={vcm} v(CMC0)=0.6 v(VB0)=0.6 v(CMC6)=0.6 v(VB6)=0.6

.control
set num_threads=1

* OPERATING POINT
op
let summing = v(sp0)
let summing_diff = 1000*(v(sp0) - v(sn0))
let output = (v(op0) + v(on0))/2
let output_diff = 1000*(v(op0) - v(on0))
let control = v(cmc0)
let bias = v(vb0)
let supply = -1e6*i(vdda)/2
echo "op_summing_v = $&summing"
echo "op_summing_diff_mv = $&summing_diff"
echo "op_output_v = $&output"
echo "op_output_diff_mv = $&output_diff"
echo "op_vcmc_v = $&control"
echo "op_vbias_v = $&bias"
echo "op_current_ua = $&supply"

* INJECTIONS
* One run a kind: differential voltage, differential current, common-mode voltage, common-mode current.
alter @vzpd0[acmag] = 0.5
alter @vznd0[acmag] = 0.5
alter @vzpd6[acmag] = 0.5
alter @vznd6[acmag] = 0.5
ac dec 40 10 10g
alter @vzpd0[acmag] = 0
alter @vznd0[acmag] = 0
alter @vzpd6[acmag] = 0
alter @vznd6[acmag] = 0
alter @izpd0[acmag] = 0.5
alter @iznd0[acmag] = 0.5
alter @izpd6[acmag] = 0.5
alter @iznd6[acmag] = 0.5
ac dec 40 10 10g
alter @izpd0[acmag] = 0
alter @iznd0[acmag] = 0
alter @izpd6[acmag] = 0
alter @iznd6[acmag] = 0
alter @vzpc0[acmag] = 0.5
alter @vznc0[acmag] = 0.5
ac dec 40 10 10g
alter @vzpc0[acmag] = 0
alter @vznc0[acmag] = 0
alter @izpc0[acmag] = 0.5
alter @iznc0[acmag] = 0.5
ac dec 40 10 10g

* LOOP GAINS
* Tv is minus the voltage returned at the OTA over the voltage launched into the network, and Ti the
* current that the OTA side takes over the current that enters the network. Current flowing from the
* network through a probe source towards the OTA is i(vz), so the network takes minus i(vz).
let tv0 = -(ac1.v(op0) - ac1.v(on0))/(ac1.v(fp0) - ac1.v(fn0))
let ti0 = (1 + ac2.vzpd0#branch - ac2.vznd0#branch)/(ac2.vznd0#branch - ac2.vzpd0#branch)
let dm0 = (tv0*ti0 - 1)/(tv0 + ti0 + 2)
let tv6 = -(ac1.v(op6) - ac1.v(on6))/(ac1.v(fp6) - ac1.v(fn6))
let ti6 = (1 + ac2.vzpd6#branch - ac2.vznd6#branch)/(ac2.vznd6#branch - ac2.vzpd6#branch)
let dm6 = (tv6*ti6 - 1)/(tv6 + ti6 + 2)
let tvc = -(ac3.v(op0) + ac3.v(on0))/(ac3.v(fp0) + ac3.v(fn0))
let tic = (1 + ac4.vzpc0#branch + ac4.vznc0#branch)/(-ac4.vzpc0#branch - ac4.vznc0#branch)
let cm0 = (tvc*tic - 1)/(tvc + tic + 2)

* The OTA's own differential gain, from its pins, with its load, in the first run.
let open = (ac1.v(op0) - ac1.v(on0))/(ac1.v(sp0) - ac1.v(sn0))

let dm0_db = db(dm0)
let dm0_phase = 180/pi*cph(dm0)
let dm6_db = db(dm6)
let dm6_phase = 180/pi*cph(dm6)
let cm0_db = db(cm0)
let cm0_phase = 180/pi*cph(cm0)
let open_db = db(open)

* FIGURES
* The loop gain at 1 MHz, where the OTA's output impedance and the network's are of one order,
* so both injections count; the open-loop comparison in the tests reads it.
meas ac probe_1mhz_db find dm0_db at=1e6
meas ac probe_1mhz_deg find dm0_phase at=1e6

let gain = open_db[0]
echo "dc_gain_db = $&gain"
let low = dm0_db[0]
echo "loop_gain_low_db = $&low"
let low = cm0_db[0]
echo "cm_loop_gain_low_db = $&low"

meas ac crossover0 when dm0_db=0 cross=1
meas ac phase0 find dm0_phase at=crossover0
let margin = 180 + phase0
let mhz = crossover0/1e6
echo "crossover_mhz = $&mhz"
echo "phase_margin_deg = $&margin"
echo "dm_phase_margin_deg = $&margin"

meas ac crossoverc when cm0_db=0 cross=1
meas ac phasec find cm0_phase at=crossoverc
let margin = 180 + phasec
let mhz = crossoverc/1e6
echo "cm_crossover_mhz = $&mhz"
echo "phase_margin_deg = $&margin"
echo "cm_phase_margin_deg = $&margin"

meas ac crossover6 when dm6_db=0 cross=1
meas ac phase6 find dm6_phase at=crossover6
let margin = 180 + phase6
let mhz = crossover6/1e6
echo "unity_gain_mhz = $&mhz"
echo "code6_phase_margin_deg = $&margin"
.endc
.end

* loop_open: the OTA at code 0 with its loop cut at the outputs, the network driven, and a replica of the network on the outputs
.include $ROOT/build/spice/ota_bias.spice

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VCMI CMI 0 {vcmi}
VCM CM 0 {vcm}
VP1 P1 0 0
VP2 P2 0 {vdd}
VRST RST 0 0

* OTA UNDER TEST
* Its inputs are the summing nodes of the driven network, and its outputs see the replica network.
IB0 VDDA BIAS0 {ibias}
XOTA0 SP0 SN0 OP0 ON0 CMC0 VB0 BIAS0 VDDA 0 ota
ECM0 SENSE0 0 VOL={v(VB0) + 100*((v(OP0) + v(ON0))/2 - vcm)}
LCM0 SENSE0 CMC0 1e12

* DRIVEN NETWORK
VFP FP0 0 DC {vcm} AC 0.5
VFN FN0 0 DC {vcm} AC 0.5 180
XCMFB0 FP0 FN0 CM VB0 CMC0 P1 P1 P2 P2 RST VDDD 0 cmfb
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
LSP0 SP0 CMI 1e12
LSN0 SN0 CMI 1e12

* REPLICA NETWORK ON THE OUTPUTS
* A second OTA gives the replica summing nodes the gate load of the pair, and its own CMFB's sense
* capacitors see the replica sinks' gates. Its outputs are held, so it adds no loop of its own.
IBR VDDA BIASR {ibias}
XOTAR RSP RSN ROP RON RCMC RVB BIASR VDDA 0 ota
VROP ROP 0 {vcm}
VRON RON 0 {vcm}
LRCM VB0 RCMC 1e12
XCMFBR OP0 ON0 CM RVB RCMC P1 P1 P2 P2 RST VDDD 0 cmfb
XRCIP RSN OP0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XRCIN RSP ON0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XRDACP RSP CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XRDACN RSN CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XRSWP RSP 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XRSWN RSN 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XRNEXTP OP0 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XRNEXTN ON0 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XRWIREP OP0 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XRWIREN ON0 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
LRSP RSP CMI 1e12
LRSN RSN CMI 1e12

.control
set num_threads=1
op
ac dec 40 10 10g
let open = -(v(op0) - v(on0))/(v(fp0) - v(fn0))
let open_db = db(open)
let open_phase = 180/pi*cph(open)
meas ac open_1mhz_db find open_db at=1e6
meas ac open_1mhz_deg find open_phase at=1e6
meas ac open_100hz_db find open_db at=100
.endc
.end

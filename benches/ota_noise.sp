* ota_noise bench: OTA input-referred noise by .noise in the integrating-phase network at code 6 (M = 1.5)

* VCMI, VCM and IBIAS of the committed sizes (make netlists writes this file)
.include $ROOT/build/spice/ota_bias.spice

* SUPPLIES AND LEVELS
* P2 is held high and P1 and RST low, the CMFB's state while the integrator integrates. IBIAS is an
* ideal current, so the bias network's noise is the OTA's own.
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VCMI CMI 0 {vcmi}
VCM CM 0 {vcm}
VP1 P1 0 0
VP2 P2 0 {vdd}
VRST RST 0 0
IB VDDA BIAS {ibias}

* OTA AND CMFB
* The CMFB cell is there in its P2 state rather than a bench-level sense alone. In P2 its only tie to
* the OTA is the pair of sense capacitors from the outputs to VCMC (the P1 and RST switches are open,
* the refreshed capacitors sit between VCM and VBIAS), so the outputs carry the load that they carry in
* the integrator, and VCMC floats on those capacitors at every frequency of the sweep as it does in P2.
* VCMC drives both sinks alike, so how it is held moves the common mode only and not the differential
* noise; the cell's own switch noise lands in share_cmfb_pct and shows that it is negligible.
XOTA SP SN OP ON CMC VB BIAS VDDA 0 ota
XCMFB OP ON CM VB CMC P1 P1 P2 P2 RST VDDD 0 cmfb

* INPUT SOURCE
* The one AC source VIN sets the difference of the OTA's inputs, which are the summing nodes, through
* two controlled sources that split it half to each side about a common node IC. ngspice's inoise is
* onoise over the gain from VIN to the output. With the input difference held by VIN, that gain is the
* OTA's own differential gain under the network's load, and every noise generator inside the OTA
* reaches the output through that same gain (the feedback through C_I cannot move the held inputs), so
* inoise is the OTA's input-referred density with no source impedance, the figure of a data sheet and
* of the hand model. The common mode of the summing nodes stays free, so the common-mode loop and the
* network's capacitors are as in P2.
* VIN in series with a gate inside the closed loop reads higher: the loop then returns the OTA's own
* noise with the pair's gate capacitance on the summing node, and VIN's signal without it, so inoise
* would be the OTA's density times about 1 + Cgg/(C_I + C_sum), 14 % at tt.
VIN D 0 DC 0 AC 1
EIP SP IC D 0 0.5
EIN SN IC D 0 -0.5

* NETWORK AT CODE 6
* INP raises OUTP, so C_I runs from each output to the other side's summing node. In units of the kit's
* 8.5 um MiM unit at the corner: C_I = 16, C_DAC = 4 and C_S = 6 to VCM (their far plates sit on
* driven nodes in P2), 1 unit of wiring and switches on each summing node, 2 units of next stage and
* about 0.1 pF of wiring on each output, as in the hand model and the loop bench. With the input
* difference held, the summing-node capacitors carry the common mode only, and C_I loads each output.
XCIP SN OP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XCIN SP ON sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XDACP SP CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XDACN SN CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XCSP SP CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=6 m=6
XCSN SN CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=6 m=6
XSWP SP 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XSWN SN 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XNEXTP OP 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XNEXTN ON 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XWIREP OP 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XWIREN ON 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1

* DC CLOSURE
* The summing nodes hang on capacitors in P2, so their DC level comes from VCMI through an inductor to
* their common node IC (one inductor, since the input sources already tie both nodes to IC), and the
* output common mode from an ideal sense into VCMC through another. 1e12 H is 1.3e14 ohm at 20 Hz, five
* decades above the capacitors there, so neither carries signal or noise in the sweep, and inductors
* and controlled sources have no noise of their own.
LIC IC CMI 1e12
ECM SENSE 0 VOL={v(VB) + 100*((v(OP) + v(ON))/2 - vcm)}
LCM SENSE CMC 1e12

* START OF THE OPERATING POINT
* As in the loop bench: without a start the operating point failed at ff_hot on the extracted cells
* ("Transient op failed"). A nodeset only starts the iteration and moves no settled level.
.nodeset v(OP)={vcm} v(ON)={vcm} v(CMC)=0.6 v(VB)=0.6

* ngspice's meas refuses noise plots ("measure limited to tran, dc, sp, or ac analysis"), so each figure
* is read at a frequency that the sweep itself holds, and every read is checked. A check that fails
* echoes an Error line, and a vector that is not there stops ngspice with one; either voids the run.
.control
set num_threads=1

* OPERATING POINT
* The differential loop is open at DC, so a bias that leaves the outputs apart voids the run.
op
let out_cm_mv = 1000*((v(op) + v(on))/2 - v(cm))
let out_diff_mv = 1000*(v(op) - v(on))
let in_diff_uv = 1e6*(v(sp) - v(sn))
if abs(out_cm_mv) > 1 | abs(out_diff_mv) > 10 | abs(in_diff_uv) > 1
  echo "Error: the operating point is not centred: output common mode $&out_cm_mv mV off VCM, outputs $&out_diff_mv mV apart, inputs $&in_diff_uv uV apart"
end

* IN-BAND INTEGRAL AND DEVICE SHARES
* With a points-per-summary argument ngspice keeps every device's noise in the plots: in the spectrum
* plot onoise.DEVICE.PART (PART is id, 1overf, rd, rs, rg, igs, igd, igb and the body resistors), and in
* the integrated plot onoise_total.DEVICE and inoise_total.DEVICE, the rms over the sweep at the output
* and referred to the input, with their parts beside them. The integrated plot is written whole to
* ota_noise_totals.txt, where benches/ota_noise_post.py groups the devices and prints share_GROUP_pct.
* It takes the input-referred totals: in the integrating loop the noise gain is flat over the band, so
* they give each group's share of the loop's in-band output noise power, while this bench's own output
* is shaped by the OTA's open-loop output pole, a few kHz. The sweep runs exactly from 20 Hz to 20 kHz.
noise v(op,on) VIN dec 100 20 20k 1
print all > ota_noise_totals.txt
let band_uv = 1e6*inoise_total
echo "noise_uvrms = $&band_uv"
setplot previous
let last = length(frequency) - 1
let band_low = frequency[0]
let band_high = frequency[last]
if abs(band_low/20 - 1) > 1e-6 | abs(band_high/20e3 - 1) > 1e-6
  echo "Error: the noise sweep runs from $&band_low Hz to $&band_high Hz, not 20 Hz to 20 kHz"
end

* DENSITIES
noise v(op,on) VIN lin 2 1k 100k
setplot previous
let at_1k = frequency[0]
let at_100k = frequency[1]
if abs(at_1k/1e3 - 1) > 1e-9 | abs(at_100k/1e5 - 1) > 1e-9
  echo "Error: the density sweep holds $&at_1k Hz and $&at_100k Hz, not 1 kHz and 100 kHz"
end
let n1k = 1e9*inoise_spectrum[0]
let n100k = 1e9*inoise_spectrum[1]
let gain_1k_db = db(onoise_spectrum[0]/inoise_spectrum[0])

echo "noise_1k_nv = $&n1k"
echo "noise_100k_nv = $&n100k"
echo "ota_gain_1k_db = $&gain_1k_db"
quit
.endc

.end

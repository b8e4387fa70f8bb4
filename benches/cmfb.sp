* cmfb: OTA and switched-capacitor CMFB in the integrating-phase network at code 0, output common mode ten periods after a 100 mV common-mode step
.include $ROOT/build/spice/ota_bias.spice

* SUPPLIES AND LEVELS
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VCMI CMI 0 {vcmi}
VCM CM 0 {vcm}
IB VDDA IBIAS {ibias}

* CLOCKS
* Every edge starts at its time in the clock table and lasts 0.5 ns. RST falls at the end of the second period.
.param period=325.52n edge=0.5n
VP1 P1 0 PULSE(0 {vdd} 0 {edge} {edge} {157.76n-edge} {period})
VP1D P1D 0 PULSE(0 {vdd} 0 {edge} {edge} {160.76n-edge} {period})
VP2 P2 0 PULSE(0 {vdd} 162.76n {edge} {edge} {320.52n-162.76n-edge} {period})
VP2D P2D 0 PULSE(0 {vdd} 162.76n {edge} {edge} {323.52n-162.76n-edge} {period})
VRST RST 0 PWL(0 {vdd} {2*period} {vdd} {2*period+edge} 0)

* OTA AND CMFB
XOTA SP SN OUTP OUTN VCMC VBIAS IBIAS VDDA 0 ota
XCMFB OUTP OUTN CM VBIAS VCMC P1 P1D P2 P2D RST VDDD 0 cmfb

* NETWORK AT CODE 0
* C_I, C_DAC with its bottom plate held at VCM and 0.15 pF of switches and wiring on each summing
* node, 0.3 pF of next stage and 0.1 pF of wiring on each output, as MiM units of the corner.
XCIP SN OUTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XCIN SP OUTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XDACP SP DACP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XDACN SN DACN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XSWP SP 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XSWN SN 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XNEXTP OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XNEXTN OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XWIREP OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XWIREN OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1

* RST SWITCHES
* Ideal 100 ohm switches, in place of the integrator's, tie the summing nodes to VCMI and the outputs
* to VCM while RST is high. After RST the summing nodes float, so C_I alone closes the differential loop.
BRSTSP SP CMI I = v(sp, cmi) * v(rst) / v(vddd) * 10m
BRSTSN SN CMI I = v(sn, cmi) * v(rst) / v(vddd) * 10m
BRSTP OUTP CM I = v(outp, cm) * v(rst) / v(vddd) * 10m
BRSTN OUTN CM I = v(outn, cm) * v(rst) / v(vddd) * 10m

* COMMON-MODE STEP
* The output common mode at the end of P1 in period 11 is tracked and held on CLEVEL, whose 1 s
* leak through RLEVEL only keeps the operating point from a singular matrix. Ideal 10 ohm
* switches then hold both outputs 100 mV above it from the fall of P2 in period 11 to the rise of P2
* in period 12, so the CMFB samples a step of exactly 100 mV at the end of that P1. Outputs held only
* through a P2 would leave its charge untouched, and the OTA would take the step back before the
* next P1. The step comes nine periods after RST, which start-up needs.
.param sample_at={11*period+157.76n} step_on={11*period+320.52n} step_off={12*period+162.76n}
VTRACK TRACK 0 PWL(0 1 {sample_at-edge} 1 {sample_at} 0)
BTRACK LEVEL 0 I = (v(level) - (v(outp) + v(outn))/2) * v(track) * 1m
CLEVEL LEVEL 0 1p
RLEVEL LEVEL CM 1e12
BFORCE FORCE 0 V = v(level) + 0.1
VHOLD HOLD 0 PWL(0 0 {step_on} 0 {step_on+edge} 1 {step_off} 1 {step_off+edge} 0)
BSTEPP OUTP FORCE I = v(outp, force) * v(hold) * 100m
BSTEPN OUTN FORCE I = v(outn, force) * v(hold) * 100m

* DIFFERENTIAL STEP
* At the rise of P2 in period 24 the C_DAC bottom plates step 0.8 V apart each way, which moves
* 0.2 V onto each output through C_I (0.4 V differential, the largest step). OUTP rises, OUTN falls.
.param slew_at={24*period+162.76n}
VDACP DACP 0 PWL(0 {vcm} {slew_at} {vcm} {slew_at+edge} {vcm+0.8})
VDACN DACN 0 PWL(0 {vcm} {slew_at} {vcm} {slew_at+edge} {vcm-0.8})

* READ TIMES
* The ends of P1 before and in the step, the end of P2 before the step, the end of the first P1
* after it, the ends of P1 and P2 ten periods after it, and the whole period of the last read.
.csparam before_p1={sample_at}
.csparam step_p1={12*period+157.76n}
.csparam before_p2={step_on}
.csparam first_p1={13*period+157.76n}
.csparam read_p1={22*period+157.76n}
.csparam read_p2={22*period+320.52n}
.csparam average_from={22*period}
.csparam average_to={23*period}
.csparam slew_from={slew_at+5n}
.csparam slew_to={slew_at+20n}
.csparam slew_before={slew_at}
.csparam slew_after={25*period+157.76n}
.csparam stop={25*period+157.76n+edge}
.csparam vcm_level={vcm}

.control
set num_threads=1
* On the extracted cells a run at reltol 1e-5 and 0.5 ns took four times as long, for the same figures
* within 0.1 mV at tt (doc/ota.md, Layout).
option reltol=1e-4
tran 0.1n $&stop 0 2n

* COMMON MODE
foreach read before_p1 step_p1 before_p2 first_p1 read_p1 read_p2
  let moment = $read
  meas tran {$read}_p find v(outp) at=$&moment
  meas tran {$read}_n find v(outn) at=$&moment
end
let before = 1000 * ((before_p2_p + before_p2_n)/2 - vcm_level)
let step = 1000 * ((step_p1_p + step_p1_n)/2 - (before_p1_p + before_p1_n)/2)
let first = 1000 * ((first_p1_p + first_p1_n)/2 - vcm_level)
let error_p1 = 1000 * ((read_p1_p + read_p1_n)/2 - vcm_level)
let error_p2 = 1000 * ((read_p2_p + read_p2_n)/2 - vcm_level)
let differential = 1000 * (read_p2_p - read_p2_n)
echo "cm_error_mv = $&error_p2"
echo "cm_error_p1_mv = $&error_p1"
echo "cm_before_step_mv = $&before"
echo "cm_step_mv = $&step"
echo "cm_first_p1_mv = $&first"
echo "output_diff_mv = $&differential"

* LEVELS AT THE LAST READ
meas tran vcmc_read find v(vcmc) at=$&read_p2
meas tran vbias_read find v(vbias) at=$&read_p2
meas tran summing_p find v(sp) at=$&read_p2
meas tran summing_n find v(sn) at=$&read_p2
let summing = (summing_p + summing_n)/2
echo "vcmc_v = $&vcmc_read"
echo "vbias_v = $&vbias_read"
echo "summing_v = $&summing"

* SUPPLY CURRENTS
* The charge of each supply is read at both ends of the period, because an avg measure clips a
* window that runs past the end of the run without a word.
let vdda_charge = integ(i(vdda))
let vddd_charge = integ(i(vddd))
meas tran vdda_from find vdda_charge at=$&average_from
meas tran vdda_to find vdda_charge at=$&average_to
meas tran vddd_from find vddd_charge at=$&average_from
meas tran vddd_to find vddd_charge at=$&average_to
let analog = -1e6 * (vdda_to - vdda_from) / (average_to - average_from)
let digital = -1e6 * (vddd_to - vddd_from) / (average_to - average_from)
echo "current_ua = $&analog"
echo "vddd_current_ua = $&digital"

* SLEW
* The mean slope of each output from 5 ns to 20 ns after the step, where the pair is steered
* hard to one side; the first ns carry the step itself through C_I.
meas tran up_from find v(outp) at=$&slew_from
meas tran up_to find v(outp) at=$&slew_to
meas tran down_from find v(outn) at=$&slew_from
meas tran down_to find v(outn) at=$&slew_to
let up = (up_to - up_from) / (slew_to - slew_from) / 1e6
let down = (down_from - down_to) / (slew_to - slew_from) / 1e6
echo "slew_up_v_us = $&up"
echo "slew_down_v_us = $&down"
let output_diff = v(outp) - v(outn)
meas tran diff_before find output_diff at=$&slew_before
meas tran diff_after find output_diff at=$&slew_after
let moved = 1000 * (diff_after - diff_before)
echo "step_diff_mv = $&moved"
quit
.endc
.end

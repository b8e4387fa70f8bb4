* step: OTA and CMFB in a bench-level integrator at code 6, settling of the largest step from each end of the output range
.include $ROOT/build/spice/ota_bias.spice

* SUPPLIES AND LEVELS
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VCMI CMI 0 {vcmi}
VCM CM 0 {vcm}

* CLOCKS
* Every edge starts at its time in the clock table and lasts 0.5 ns. RST falls at the end of the second period.
.param period=325.52n edge=0.5n
VP1 P1 0 PULSE(0 {vdd} 0 {edge} {edge} {157.76n-edge} {period})
VP1D P1D 0 PULSE(0 {vdd} 0 {edge} {edge} {160.76n-edge} {period})
VP2 P2 0 PULSE(0 {vdd} 162.76n {edge} {edge} {320.52n-162.76n-edge} {period})
VP2D P2D 0 PULSE(0 {vdd} 162.76n {edge} {edge} {323.52n-162.76n-edge} {period})
VP3 P3 0 PULSE(0 {vdd} 162.76n {edge} {edge} {170.76n-162.76n-edge} {period})
VRST RST 0 PWL(0 {vdd} {2*period} {vdd} {2*period+edge} 0)

* PACKETS
* C_DAC and C_S (10 C_u a side) sample VCM on P1D and take the level of LEVELP or LEVELN on P2D, so a
* level d away from VCM moves d*10/16 onto the far output through C_I. The levels change only inside
* P1, where the P2D switches are open. The preset packet in period 6 walks each copy from VCM to one
* end of the output range (0.25 V a side), and the measured packet in period 9 steps it 0.2 V a side
* back inward, the largest step of 0.4 V differential.
.param preset=0.4 step=0.32
.param preset_at={6*period+60n} preset_end={7*period+60n} step_at={9*period+60n} step_end={10*period+60n}
VLOWP LOWP 0 PWL(0 {vcm} {preset_at} {vcm} {preset_at+edge} {vcm-preset} {preset_end} {vcm-preset}
+ {preset_end+edge} {vcm} {step_at} {vcm} {step_at+edge} {vcm+step} {step_end} {vcm+step} {step_end+edge} {vcm})
VLOWN LOWN 0 PWL(0 {vcm} {preset_at} {vcm} {preset_at+edge} {vcm+preset} {preset_end} {vcm+preset}
+ {preset_end+edge} {vcm} {step_at} {vcm} {step_at+edge} {vcm-step} {step_end} {vcm-step} {step_end+edge} {vcm})
VHIGHP HIGHP 0 PWL(0 {vcm} {preset_at} {vcm} {preset_at+edge} {vcm+preset} {preset_end} {vcm+preset}
+ {preset_end+edge} {vcm} {step_at} {vcm} {step_at+edge} {vcm-step} {step_end} {vcm-step} {step_end+edge} {vcm})
VHIGHN HIGHN 0 PWL(0 {vcm} {preset_at} {vcm} {preset_at+edge} {vcm-preset} {preset_end} {vcm-preset}
+ {preset_end+edge} {vcm} {step_at} {vcm} {step_at+edge} {vcm+step} {step_end} {vcm+step} {step_end+edge} {vcm})

* INTEGRATOR
* One copy a packet: LOW ends its preset with OUTP at 0.65 V and HIGH with OUTP at 1.15 V. C_I runs
* from each output to the other side's summing node, because INP raises OUTP. The bench switches are
* 500 ohm conductances that follow their clock: RST ties the summing nodes to VCMI and the outputs to
* VCM, P1 and P2 move the sampling capacitors' top plates, P1D and P2D their bottom plates, and P3 shorts
* the outputs for the first 8 ns of P2. Each switch keeps 1 nS when open: between P2D and P1 both
* plates of a sampling capacitor are open, and that floating pair stopped ngspice with "timestep too
* small". The settling figure at tt is 76.573 ns with the 1 nS and was 76.570 ns in a run without it.
.subckt stepcopy OUTP OUTN LEVELP LEVELN CMI CM IBIAS P1 P1D P2 P2D P3 RST VDDA VDDD
XOTA SP SN OUTP OUTN VCMC VBIAS IBIAS VDDA 0 ota
XCMFB OUTP OUTN CM VBIAS VCMC P1 P1D P2 P2D RST VDDD 0 cmfb

XCIP SN OUTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XCIN SP OUTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XCSP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=10 m=10
XCSN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=10 m=10
XSWP SP 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XSWN SN 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XNEXTP OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XNEXTN OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XWIREP OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XWIREN OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1

BTOP1P TOPP CMI I = v(topp, cmi) * (v(p1) / {vdd} * 2m + 1n)
BTOP1N TOPN CMI I = v(topn, cmi) * (v(p1) / {vdd} * 2m + 1n)
BTOP2P TOPP SP I = v(topp, sp) * (v(p2) / {vdd} * 2m + 1n)
BTOP2N TOPN SN I = v(topn, sn) * (v(p2) / {vdd} * 2m + 1n)
BBOT1P BOTP CM I = v(botp, cm) * (v(p1d) / {vdd} * 2m + 1n)
BBOT1N BOTN CM I = v(botn, cm) * (v(p1d) / {vdd} * 2m + 1n)
BBOT2P BOTP LEVELP I = v(botp, levelp) * (v(p2d) / {vdd} * 2m + 1n)
BBOT2N BOTN LEVELN I = v(botn, leveln) * (v(p2d) / {vdd} * 2m + 1n)
BSHORT OUTP OUTN I = v(outp, outn) * (v(p3) / {vdd} * 2m + 1n)
BRSTSP SP CMI I = v(sp, cmi) * (v(rst) / {vdd} * 2m + 1n)
BRSTSN SN CMI I = v(sn, cmi) * (v(rst) / {vdd} * 2m + 1n)
BRSTP OUTP CM I = v(outp, cm) * (v(rst) / {vdd} * 2m + 1n)
BRSTN OUTN CM I = v(outn, cm) * (v(rst) / {vdd} * 2m + 1n)
.ends

IBLOW VDDA BIASLOW {ibias}
IBHIGH VDDA BIASHIGH {ibias}
XLOW OUTPL OUTNL LOWP LOWN CMI CM BIASLOW P1 P1D P2 P2D P3 RST VDDA VDDD stepcopy
XHIGH OUTPH OUTNH HIGHP HIGHN CMI CM BIASHIGH P1 P1D P2 P2D P3 RST VDDA VDDD stepcopy

* READ TIMES
* The ends of P1 around each packet, the rise of P2 that starts it, and the release of P3.
.csparam preset_start={6*period+162.76n}
.csparam preset_released={6*period+170.76n}
.csparam before={9*period+157.76n}
.csparam start={9*period+162.76n}
.csparam released={9*period+170.76n}
.csparam final={10*period+157.76n}
.csparam p2_end={9*period+320.52n}
.csparam stop={10*period+157.76n+edge}
.csparam window={40n}

.control
set num_threads=1
* On the extracted cells at tt, reltol 1e-4 and a 0.5 ns step move the settling by 0.002 ns against 1e-5 and
* 0.25 ns, in under half the time (doc/ota.md, Extraction).
option reltol=1e-4
tran 0.05n $&stop 0 0.5n

* SETTLING
* The band is 0.1 % of the step that the copy took, about its value at the end of the following P1, and
* the settling time runs from the rise of P2 to the last time in P2 that the output enters the band. The
* CMFB's capacitors meet the unequal outputs at the start of P1 and kick them apart by about 5 mV, which
* the loop takes back within P1, so the search stops at the fall of P2, and an output still outside the
* band there voids the run.
let diff_low = v(outpl) - v(outnl)
let diff_high = v(outph) - v(outnh)
meas tran before_low find diff_low at=$&before
meas tran final_low find diff_low at=$&final
meas tran before_high find diff_high at=$&before
meas tran final_high find diff_high at=$&final
let step_low = final_low - before_low
let step_high = final_high - before_high
let error_low = abs(diff_low - final_low) - 1e-3 * abs(step_low)
let error_high = abs(diff_high - final_high) - 1e-3 * abs(step_high)
meas tran left_low when error_low=0 fall=last from=$&start to=$&p2_end
meas tran left_high when error_high=0 fall=last from=$&start to=$&p2_end
meas tran end_low find error_low at=$&p2_end
meas tran end_high find error_high at=$&p2_end
if end_low > 0 | end_high > 0
  echo "Error: an output is still outside the 0.1 % band at the fall of P2"
end
let settling_low = 1e9 * (left_low - start)
let settling_high = 1e9 * (left_high - start)
let moved_low = 1000 * step_low
let moved_high = 1000 * step_high
let began_low = 1000 * before_low
let began_high = 1000 * before_high
if abs(moved_low - 400) > 20 | abs(moved_high + 400) > 20
  echo "Error: the measured packets stepped by $&moved_low mV and $&moved_high mV, not +400 mV and -400 mV"
end
echo "ota_settling_ns = $&settling_low"
echo "ota_settling_ns = $&settling_high"
echo "settling_up_ns = $&settling_low"
echo "settling_down_ns = $&settling_high"
echo "step_up_mv = $&moved_low"
echo "step_down_mv = $&moved_high"
echo "start_up_mv = $&began_low"
echo "start_down_mv = $&began_high"

* SLEW RATE
* Each preset packet walks 0.25 V a side from VCM, beyond the pair's linear range, so the mean slope of
* one output from 2 ns to 12 ns after P3 opens is its slew rate. LOW's OUTP falls and HIGH's rises.
let slew_from = preset_released + 2n
let slew_to = preset_released + 12n
meas tran up_from find v(outph) at=$&slew_from
meas tran up_to find v(outph) at=$&slew_to
meas tran down_from find v(outpl) at=$&slew_from
meas tran down_to find v(outpl) at=$&slew_to
let up = (up_to - up_from) / (slew_to - slew_from) / 1e6
let down = (down_from - down_to) / (slew_to - slew_from) / 1e6
echo "slew_up_v_us = $&up"
echo "slew_down_v_us = $&down"

* SLEW TIME
* From the release of P3 to where the differential output of the measured packet first moves at less
* than half its largest rate in the 40 ns after that release.
let window_to = released + window
let rate_low = abs(deriv(diff_low))
let rate_high = abs(deriv(diff_high))
meas tran peak_low max rate_low from=$&released to=$&window_to
meas tran peak_high max rate_high from=$&released to=$&window_to
let half_low = rate_low - peak_low / 2
let half_high = rate_high - peak_high / 2
meas tran slowed_low when half_low=0 fall=1 from=$&released to=$&window_to
meas tran slowed_high when half_high=0 fall=1 from=$&released to=$&window_to
let slewing_low = 1e9 * (slowed_low - released)
let slewing_high = 1e9 * (slowed_high - released)
echo "slew_up_ns = $&slewing_low"
echo "slew_down_ns = $&slewing_high"
quit
.endc
.end

* startup: OTA and CMFB in the integrating-phase network at code 0, VCMC started 0.3 V below and above VBIAS, periods after RST until the output common mode stays within 5 mV of VCM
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
VRST RST 0 PWL(0 {vdd} {2*period} {vdd} {2*period+edge} 0)

* START LEVELS
* Each VCMC is held at its .ic through the operating point and released at t = 0. The control section
* sets vbias_level to VBIAS of a first operating point, in which VCMC is free, and parses the deck again.
.param vbias_level=0 start_offset=0.3
.ic v(VCMC_LOW)={vbias_level-start_offset} v(VCMC_HIGH)={vbias_level+start_offset}

* START BELOW VBIAS
IB_LOW VDDA IBIAS_LOW {ibias}
XOTA_LOW SP_LOW SN_LOW OUTP_LOW OUTN_LOW VCMC_LOW VBIAS_LOW IBIAS_LOW VDDA 0 ota
XCMFB_LOW OUTP_LOW OUTN_LOW CM VBIAS_LOW VCMC_LOW P1 P1D P2 P2D RST VDDD 0 cmfb

* C_I, C_DAC with its bottom plate held at VCM and 0.15 pF of switches and wiring on each summing
* node, 0.3 pF of next stage and 0.1 pF of wiring on each output, as MiM units of the corner.
XCIP_LOW SN_LOW OUTP_LOW sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XCIN_LOW SP_LOW OUTN_LOW sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XDACP_LOW SP_LOW CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XDACN_LOW SN_LOW CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XSWP_LOW SP_LOW 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XSWN_LOW SN_LOW 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XNEXTP_LOW OUTP_LOW 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XNEXTN_LOW OUTN_LOW 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XWIREP_LOW OUTP_LOW 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XWIREN_LOW OUTN_LOW 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1

* Ideal 100 ohm switches, in place of the integrator's, tie the summing nodes to VCMI and the outputs
* to VCM while RST is high. After RST the summing nodes float, so C_I alone closes the differential loop.
BRSTSP_LOW SP_LOW CMI I = v(sp_low, cmi) * v(rst) / v(vddd) * 10m
BRSTSN_LOW SN_LOW CMI I = v(sn_low, cmi) * v(rst) / v(vddd) * 10m
BRSTP_LOW OUTP_LOW CM I = v(outp_low, cm) * v(rst) / v(vddd) * 10m
BRSTN_LOW OUTN_LOW CM I = v(outn_low, cm) * v(rst) / v(vddd) * 10m

* START ABOVE VBIAS
IB_HIGH VDDA IBIAS_HIGH {ibias}
XOTA_HIGH SP_HIGH SN_HIGH OUTP_HIGH OUTN_HIGH VCMC_HIGH VBIAS_HIGH IBIAS_HIGH VDDA 0 ota
XCMFB_HIGH OUTP_HIGH OUTN_HIGH CM VBIAS_HIGH VCMC_HIGH P1 P1D P2 P2D RST VDDD 0 cmfb

XCIP_HIGH SN_HIGH OUTP_HIGH sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XCIN_HIGH SP_HIGH OUTN_HIGH sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16
XDACP_HIGH SP_HIGH CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XDACN_HIGH SN_HIGH CM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=4 m=4
XSWP_HIGH SP_HIGH 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XSWN_HIGH SN_HIGH 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XNEXTP_HIGH OUTP_HIGH 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XNEXTN_HIGH OUTN_HIGH 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=2 m=2
XWIREP_HIGH OUTP_HIGH 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XWIREN_HIGH OUTN_HIGH 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1

BRSTSP_HIGH SP_HIGH CMI I = v(sp_high, cmi) * v(rst) / v(vddd) * 10m
BRSTSN_HIGH SN_HIGH CMI I = v(sn_high, cmi) * v(rst) / v(vddd) * 10m
BRSTP_HIGH OUTP_HIGH CM I = v(outp_high, cm) * v(rst) / v(vddd) * 10m
BRSTN_HIGH OUTN_HIGH CM I = v(outn_high, cm) * v(rst) / v(vddd) * 10m

* READ TIMES
* The output common mode is read at the end of P1 and of P2 in each of the 25 periods after RST.
* A start still outside the band at the last read prints 26 periods.
.csparam period_length={period}
.csparam p1_end=157.76n
.csparam p2_end=320.52n
.csparam rst_fall={2*period}
.csparam reads=25
.csparam band=5m
.csparam stop={26*period+320.52n+edge}
.csparam vcm_level={vcm}

.control
set num_threads=1
* On the extracted cells reltol 1e-5 and a 0.5 ns step took four times as long for the cmfb bench, with
* its figures within 0.1 mV at tt (doc/ota.md, Layout).
option reltol=1e-4
op
let level = v(vbias_low)
set level_text = $&level
alterparam vbias_level = $&level
reset
tran 0.1n $&stop 0 2n

* RUN LENGTH
* A transient that stops before the last read, on a time step too small for instance, voids the run
* before any figure is printed.
let finish = time[length(time) - 1]
let last_read = rst_fall + (reads - 1) * period_length + p2_end
if finish < last_read
  echo "Error: the run ends at $&finish s, before the last read at $&last_read s"
  quit 1
end

* LEVELS AT THE START AND AT THE FALL OF RST
echo "vbias_level_v = $level_text"
foreach side low high
  meas tran vcmc_{$side}_start find v(vcmc_{$side}) at=0
  meas tran vcmc_{$side}_rst find v(vcmc_{$side}) at=$&rst_fall
  meas tran vbias_{$side}_rst find v(vbias_{$side}) at=$&rst_fall
  let start = vcmc_{$side}_start
  let vcmc = vcmc_{$side}_rst
  let vbias = vbias_{$side}_rst
  echo "vcmc_{$side}_start_v = $&start"
  echo "vcmc_{$side}_rst_v = $&vcmc"
  echo "vbias_{$side}_rst_v = $&vbias"
end

* PERIODS TO THE BAND
* Every read has a name of its own, so a read that fails leaves no earlier value behind.
let cm_low = (v(outp_low) + v(outn_low))/2
let cm_high = (v(outp_high) + v(outn_high))/2
foreach side low high
  let outside = 0
  let count = 1
  while count <= reads
    let moment = rst_fall + (count - 1) * period_length + p1_end
    meas tran cm_{$side}_p1_$&count find cm_{$side} at=$&moment
    let moment = rst_fall + (count - 1) * period_length + p2_end
    meas tran cm_{$side}_p2_$&count find cm_{$side} at=$&moment
    let first = cm_{$side}_p1_$&count
    let second = cm_{$side}_p2_$&count
    if abs(first - vcm_level) > band
      let outside = count
    end
    if abs(second - vcm_level) > band
      let outside = count
    end
    let count = count + 1
  end
  let periods = outside + 1
  let last = 1000 * (second - vcm_level)
  echo "startup_periods = $&periods"
  echo "startup_{$side}_periods = $&periods"
  echo "cm_{$side}_last_mv = $&last"
  meas tran vcmc_{$side}_last find v(vcmc_{$side}) at=$&last_read
  meas tran vbias_{$side}_last find v(vbias_{$side}) at=$&last_read
  let above = 1000 * (vcmc_{$side}_last - vbias_{$side}_last)
  echo "vcmc_vbias_{$side}_last_mv = $&above"
end
quit
.endc
.end

* tgate bench for tgate_w10: hold step on 400 fF when the switch opens, and on-resistance from 0 V to VDD

VVDD VDD 0 {vdd}

* INPUT AND CLOCKS
* The 100 ps ramps are close to what the local inverter below gives. A positive skew delays CLKB.
.param edge=100p skew=0
VIN A 0 0.9
VCLK CLK 0 PULSE({vdd} 0 10n {edge} {edge} 1 2)
VCLKB CLKB 0 PULSE(0 {vdd} {10n+skew} {edge} {edge} 1 2)

* SWITCH WITH DUMMIES
XHOLD A B CLK CLKB VDD 0 tgate_w10
CHOLD B 0 400f

* SWITCH WITHOUT DUMMIES
XBN1 BB CLK A 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.8125 as=0.8125 pd=3.15 ps=3.15
XBN2 BB CLK A 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.8125 as=0.8125 pd=3.15 ps=3.15
XBN3 BB CLK A 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.8125 as=0.8125 pd=3.15 ps=3.15
XBN4 BB CLK A 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.8125 as=0.8125 pd=3.15 ps=3.15
XBP1 BB CLKB A VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.625 as=1.625 pd=5.65 ps=5.65
XBP2 BB CLKB A VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.625 as=1.625 pd=5.65 ps=5.65
XBP3 BB CLKB A VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.625 as=1.625 pd=5.65 ps=5.65
XBP4 BB CLKB A VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.625 as=1.625 pd=5.65 ps=5.65
CBARE BB 0 400f

* SWITCH WITH ITS LOCAL INVERTER
* CLKB comes from an inverter of four hd unit widths on CLK, as in the integrator.
XLOCAL A BL CLK CLKBL VDD 0 tgate_w10
CLOCAL BL 0 400f
XINVN CLKBL CLK 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XINVP CLKBL CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15

* ON-RESISTANCE
* Two closed copies sit 0.5 mV above and below A. The difference of their currents cancels
* the junction leakage of B, which matters where the switch reads 100 kOhm at the cold corners.
VRA RA 0 0
VPLUS RP RA 0.5m
VMINUS RM RA -0.5m
XRONP RA RP VDD 0 VDD 0 tgate_w10
XRONM RA RM VDD 0 VDD 0 tgate_w10

.control
set num_threads=1
option reltol=1e-5

* LOCAL INVERTER EDGE
tran 2p 11n 0 2p
let top = v(vdd)[0]
meas tran inverter_rise trig v(clkbl) val=0.1*top rise=1 targ v(clkbl) val=0.9*top rise=1
meas tran inverter_delay trig v(clk) val=0.5*top fall=1 targ v(clkbl) val=0.5*top rise=1
let value = 1e12 * inverter_rise
echo "inverter_rise_ps = $&value"
let value = 1e12 * inverter_delay
echo "inverter_delay_ps = $&value"
destroy all

* HOLD STEP
* The run starts from the operating point with the switch closed, so B already equals the input.
foreach input 0.5 0.7 0.9 1.1 1.3
  alter VIN dc = $input
  tran 2p 14n 0 2p
  meas tran hold_before_v find v(b) at=9.5n
  meas tran hold_after_v find v(b) at=13n
  meas tran bare_before_v find v(bb) at=9.5n
  meas tran bare_after_v find v(bb) at=13n
  meas tran local_before_v find v(bl) at=9.5n
  meas tran local_after_v find v(bl) at=13n
  let pedestal = 1000 * (hold_after_v - hold_before_v)
  let pedestal_bare = 1000 * (bare_after_v - bare_before_v)
  let pedestal_local = 1000 * (local_after_v - local_before_v)
  echo "* input $input V"
  echo "pedestal_mv = $&pedestal"
  echo "pedestal_bare_mv = $&pedestal_bare"
  echo "pedestal_inverter_mv = $&pedestal_local"
  destroy all
end

* ON-RESISTANCE SWEEP
op
let rail = v(vdd)
set rail = "$&rail"
dc VRA 0 $rail 10m
let ron = 1m / (i(vminus) - i(vplus))

* LARGEST
let peak = 0
let index = 0
while index < length(ron)
  if ron[index] > ron[peak]
    let peak = index
  end
  let index = index + 1
end

* EVERY 0.1 V
let step = 0
foreach point 0p00 0p10 0p20 0p30 0p40 0p50 0p60 0p70 0p80 0p90 1p00 1p10 1p20 1p30 1p40 1p50 1p60 1p70 1p80 1p90
  let index = 10 * step
  if index < length(ron)
    let value = ron[index]
    echo "ron_{$point}_ohm = $&value"
  end
  let step = step + 1
end

let value = ron[length(ron) - 1]
echo "ron_vdd_ohm = $&value"
let value = ron[peak]
let where = v(ra)[peak]
echo "ron_max_ohm = $&value"
echo "ron_max_at_v = $&where"
quit
.endc

.end

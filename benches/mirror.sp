* mirror bench for current_mirror_nfet_r4_w5_l2 and current_mirror_pfet_r4_w10_l2 at 10 uA

VVDD VDD 0 {vdd}

* NFET SINK MIRROR
IINN VDD INN 10u
VSINN INN GN 0
XN GN OUTN GN 0 0 current_mirror_nfet_r4_w5_l2
EHOLDN HOLDN HALFN GN 0 1
VHALFN HALFN 0 0
VSOUTN HOLDN OUTN 0

* PFET TAIL MIRROR
IINP INP 0 10u
VSINP GP INP 0
XP GP OUTP GP VDD VDD current_mirror_pfet_r4_w10_l2
EHOLDP HOLDP HALFP GP 0 1
VHALFP HALFP 0 0
VSOUTP OUTP HOLDP 0

* Each output is held by EHOLD at its own gate voltage, plus VHALF, which is 0 V for the first
* operating point. The second point sets the gain of EHOLD to 0 and VHALF to half the supply.
* The sense sources are turned so that the currents of both mirrors read positive.
.control
set num_threads=1

* OUTPUT AT THE GATE VOLTAGE
op

echo "* current_mirror_nfet_r4_w5_l2, output at the gate voltage"
let gate = v(gn)
let input = i(vsinn) * 1e6
let output = i(vsoutn) * 1e6
let offset = (v(outn) - v(gn)) * 1e6
let error = 100 * (output / (4 * input) - 1)
echo "nfet_v_gate = $&gate"
echo "nfet_i_in_ua = $&input"
echo "nfet_i_out_ua = $&output"
echo "nfet_vds_offset_uv = $&offset"
echo "ratio_error_pct = $&error"

echo "* current_mirror_pfet_r4_w10_l2, output at the gate voltage"
let gate = v(gp)
let input = i(vsinp) * 1e6
let output = i(vsoutp) * 1e6
let offset = (v(outp) - v(gp)) * 1e6
let error = 100 * (output / (4 * input) - 1)
echo "pfet_v_gate = $&gate"
echo "pfet_i_in_ua = $&input"
echo "pfet_i_out_ua = $&output"
echo "pfet_vds_offset_uv = $&offset"
echo "ratio_error_pct = $&error"

* OUTPUT AT HALF THE SUPPLY
let half = v(vdd) / 2
alter @EHOLDN[gain] = 0
alter @EHOLDP[gain] = 0
alter VHALFN dc = half
alter VHALFP dc = half
op

echo "* current_mirror_nfet_r4_w5_l2, output at half the supply"
let input = i(vsinn) * 1e6
let output = i(vsoutn) * 1e6
let error = 100 * (output / (4 * input) - 1)
echo "nfet_i_out_half_vdd_ua = $&output"
echo "nfet_ratio_error_half_vdd_pct = $&error"

echo "* current_mirror_pfet_r4_w10_l2, output at half the supply"
let input = i(vsinp) * 1e6
let output = i(vsoutp) * 1e6
let error = 100 * (output / (4 * input) - 1)
echo "pfet_i_out_half_vdd_ua = $&output"
echo "pfet_ratio_error_half_vdd_pct = $&error"

quit
.endc
.end

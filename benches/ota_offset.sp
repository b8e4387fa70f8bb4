* ota_offset bench: input-referred offset of the OTA in a DC servo, one Monte Carlo sample

* VCMI, VCM and IBIAS of the committed sizes (make netlists writes this file)
.include $ROOT/build/spice/ota_bias.spice

* Offset is the differential input V(INP) - V(INN) that makes V(OUTP) = V(OUTN). A source that raises
* the INN device's gate by 1 mV above its pin reads +1 mV, and the same at INP reads -1 mV.

VDDA VDDA 0 {vdd}
IB VDDA IBIAS {ibias}
XOTA INP INN OUTP OUTN VCMC VBIAS IBIAS VDDA 0 ota

* SUMMING NODES: common mode at VCMI, difference from the servo
VCMI CMI 0 {vcmi}
VCM CM 0 {vcm}
EINP INP CMI DIFF 0 0.5
EINN INN CMI DIFF 0 -0.5

* DIFFERENTIAL SERVO
* INP raises OUTP, so DIFF = 1e4 (V(OUTN) - V(OUTP)) closes a negative loop around the OTA's own gain
* of about 2000. The output difference left over is the input over 1e4 (0.1 uV a millivolt), and the
* input that it leaves unread is that over the OTA's gain, the offset over 2e7.
ESERVO DIFF 0 OUTN OUTP 1e4

* COMMON-MODE SERVO
* The CMFB cell is switched-capacitor: at DC its capacitors are open and its switches hold VCMC on a
* capacitor node, so in an operating point it cannot set VCMC. An ideal sense stands in for it, as in
* the loop bench: VCMC about VBIAS, raised while the output common mode is above VCM (a higher VCMC
* sinks more current and pulls both outputs down). VCMC feeds both sinks alike, so the stand-in moves
* only the common mode; the sinks' own mismatch is in the OTA and stays in the figure. VCMC is held
* between the rails, which keeps the op away from points with the sinks' gates at hundreds of volts.
BCM VCMC 0 V = max(0, min(v(vdda), v(vbias) + 1e3 * ((v(outp) + v(outn)) / 2 - v(cm))))

* A failed op leaves no vectors, and the lets below then stop with an ngspice error, which voids the run.
* A point outside the servos' working range is voided by the check's Error line, with no figure printed:
* an input beyond 100 mV, an output difference beyond 10 uV (the servo holds it at the input over 1e4),
* or an output common mode more than 0.1 mV from VCM, that is VCMC more than 0.1 V from VBIAS.
.control
set num_threads=1
op
let offset_mv = 1000 * (v(inp) - v(inn))
let residual_uv = 1e6 * (v(outp) - v(outn))
let output_cm_v = (v(outp) + v(outn)) / 2
let summing_cm_v = (v(inp) + v(inn)) / 2
let vcmc_v = v(vcmc)
let cm_error_mv = 1000 * (output_cm_v - v(cm))
if abs(offset_mv) > 100 | abs(residual_uv) > 10 | abs(cm_error_mv) > 0.1
  echo "Error: the servo did not settle: output difference $&residual_uv uV, output common mode $&output_cm_v V, input $&offset_mv mV"
else
  echo "residual_uv = $&residual_uv"
  echo "output_cm_v = $&output_cm_v"
  echo "summing_cm_v = $&summing_cm_v"
  echo "vcmc_v = $&vcmc_v"
  echo "offset_mv = $&offset_mv"
end
quit
.endc

.end

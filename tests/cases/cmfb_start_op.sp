* cmfb start-up branch: operating point of the OTA and CMFB with the outputs held at VCM, RST at rst_level
.include $ROOT/build/spice/ota_bias.spice

* SUPPLIES, LEVELS AND CLOCKS
* The clocks stand in P1, where the refreshed capacitors join VCMC. The outputs are held at VCM as RST holds
* them in the integrator, and the summing nodes at VCMI. VCMC has no DC path of its own when RST is low, so
* 1 Gohm to VBIAS gives the operating point a level for it; at RST high it carries under a picoampere.
.param rst_level=0
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VCMI CMI 0 {vcmi}
VCM CM 0 {vcm}
VRST RST 0 {rst_level}
VP1 P1 0 {vdd}
VP1D P1D 0 {vdd}
VP2 P2 0 0
VP2D P2D 0 0
IB VDDA IBIAS {ibias}
XOTA CMI CMI OUTP OUTN VCMC VBIAS IBIAS VDDA 0 ota
XCMFB OUTP OUTN CM VBIAS VCMC P1 P1D P2 P2D RST VDDD 0 cmfb
VHOLDP OUTP CM 0
VHOLDN OUTN CM 0
RVCMC VCMC VBIAS 1G

.control
set num_threads=1
op
print v(vcmc) v(vbias) i(vddd)
quit
.endc
.end

* ideal mirrors for the mirror bench tests
* A resistor stands in for the diode-connected reference, and the output sinks or sources gain times
* the input current in parallel with rout. The test that includes this file sets the four parameters.
.subckt current_mirror_nfet_r4_w5_l2 IN OUT G S B
VSENSE IN DIODE 0
RDIODE DIODE S 70k
FOUT OUT S VSENSE {nfet_gain}
ROUT OUT S {nfet_rout}
.ends current_mirror_nfet_r4_w5_l2

.subckt current_mirror_pfet_r4_w10_l2 IN OUT G S B
RDIODE S DIODE 100k
VSENSE DIODE IN 0
FOUT S OUT VSENSE {pfet_gain}
ROUT S OUT {pfet_rout}
.ends current_mirror_pfet_r4_w10_l2

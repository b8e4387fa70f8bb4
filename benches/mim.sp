* mim bench: capacitance of every active unit of the integrator's MiM array

X1 DACP_T DACN_T SP0_T SP1_T SP2_T SP3_T SP4_T SP5_T SN0_T SN1_T SN2_T SN3_T SN4_T SN5_T
+ DACP_B DACN_B SP_B SN_B VSS mim_array_4x5

* TOP PLATES AT VCMI
VDACP_T DACP_T 0 0.2
VDACN_T DACN_T 0 0.2
VSP0_T SP0_T 0 0.2
VSP1_T SP1_T 0 0.2
VSP2_T SP2_T 0 0.2
VSP3_T SP3_T 0 0.2
VSP4_T SP4_T 0 0.2
VSP5_T SP5_T 0 0.2
VSN0_T SN0_T 0 0.2
VSN1_T SN1_T 0 0.2
VSN2_T SN2_T 0 0.2
VSN3_T SN3_T 0 0.2
VSN4_T SN4_T 0 0.2
VSN5_T SN5_T 0 0.2

* BOTTOM-PLATE BUSES AT MID-SUPPLY
VDACP_B DACP_B 0 {vdd / 2} ac 0
VDACN_B DACN_B 0 {vdd / 2} ac 0
VSP_B SP_B 0 {vdd / 2} ac 0
VSN_B SN_B 0 {vdd / 2} ac 0
VVSS VSS 0 0

* Each bus is driven alone with every top plate held at AC ground, so the current into a top
* plate is the charge that the integrator would take from that bus: its own units, or coupling.
.control
echo "mim groups 14"

* DACP_B DRIVEN
alter @VDACP_B[acmag] = 1
ac lin 1 1e6 1e6
let farad = imag(i(VDACP_T)) / (2 * pi * real(frequency))
echo "unit DACP 4 $&farad"
let farad = imag(i(VDACN_T)) / (2 * pi * real(frequency))
echo "cross DACN DACP_B $&farad"
let farad = imag(i(VSP0_T)) / (2 * pi * real(frequency))
echo "cross SP0 DACP_B $&farad"
let farad = imag(i(VSP1_T)) / (2 * pi * real(frequency))
echo "cross SP1 DACP_B $&farad"
let farad = imag(i(VSP2_T)) / (2 * pi * real(frequency))
echo "cross SP2 DACP_B $&farad"
let farad = imag(i(VSP3_T)) / (2 * pi * real(frequency))
echo "cross SP3 DACP_B $&farad"
let farad = imag(i(VSP4_T)) / (2 * pi * real(frequency))
echo "cross SP4 DACP_B $&farad"
let farad = imag(i(VSP5_T)) / (2 * pi * real(frequency))
echo "cross SP5 DACP_B $&farad"
let farad = imag(i(VSN0_T)) / (2 * pi * real(frequency))
echo "cross SN0 DACP_B $&farad"
let farad = imag(i(VSN1_T)) / (2 * pi * real(frequency))
echo "cross SN1 DACP_B $&farad"
let farad = imag(i(VSN2_T)) / (2 * pi * real(frequency))
echo "cross SN2 DACP_B $&farad"
let farad = imag(i(VSN3_T)) / (2 * pi * real(frequency))
echo "cross SN3 DACP_B $&farad"
let farad = imag(i(VSN4_T)) / (2 * pi * real(frequency))
echo "cross SN4 DACP_B $&farad"
let farad = imag(i(VSN5_T)) / (2 * pi * real(frequency))
echo "cross SN5 DACP_B $&farad"
alter @VDACP_B[acmag] = 0

* DACN_B DRIVEN
alter @VDACN_B[acmag] = 1
ac lin 1 1e6 1e6
let farad = imag(i(VDACP_T)) / (2 * pi * real(frequency))
echo "cross DACP DACN_B $&farad"
let farad = imag(i(VDACN_T)) / (2 * pi * real(frequency))
echo "unit DACN 4 $&farad"
let farad = imag(i(VSP0_T)) / (2 * pi * real(frequency))
echo "cross SP0 DACN_B $&farad"
let farad = imag(i(VSP1_T)) / (2 * pi * real(frequency))
echo "cross SP1 DACN_B $&farad"
let farad = imag(i(VSP2_T)) / (2 * pi * real(frequency))
echo "cross SP2 DACN_B $&farad"
let farad = imag(i(VSP3_T)) / (2 * pi * real(frequency))
echo "cross SP3 DACN_B $&farad"
let farad = imag(i(VSP4_T)) / (2 * pi * real(frequency))
echo "cross SP4 DACN_B $&farad"
let farad = imag(i(VSP5_T)) / (2 * pi * real(frequency))
echo "cross SP5 DACN_B $&farad"
let farad = imag(i(VSN0_T)) / (2 * pi * real(frequency))
echo "cross SN0 DACN_B $&farad"
let farad = imag(i(VSN1_T)) / (2 * pi * real(frequency))
echo "cross SN1 DACN_B $&farad"
let farad = imag(i(VSN2_T)) / (2 * pi * real(frequency))
echo "cross SN2 DACN_B $&farad"
let farad = imag(i(VSN3_T)) / (2 * pi * real(frequency))
echo "cross SN3 DACN_B $&farad"
let farad = imag(i(VSN4_T)) / (2 * pi * real(frequency))
echo "cross SN4 DACN_B $&farad"
let farad = imag(i(VSN5_T)) / (2 * pi * real(frequency))
echo "cross SN5 DACN_B $&farad"
alter @VDACN_B[acmag] = 0

* SP_B DRIVEN
alter @VSP_B[acmag] = 1
ac lin 1 1e6 1e6
let farad = imag(i(VDACP_T)) / (2 * pi * real(frequency))
echo "cross DACP SP_B $&farad"
let farad = imag(i(VDACN_T)) / (2 * pi * real(frequency))
echo "cross DACN SP_B $&farad"
let farad = imag(i(VSP0_T)) / (2 * pi * real(frequency))
echo "unit SP0 1 $&farad"
let farad = imag(i(VSP1_T)) / (2 * pi * real(frequency))
echo "unit SP1 1 $&farad"
let farad = imag(i(VSP2_T)) / (2 * pi * real(frequency))
echo "unit SP2 1 $&farad"
let farad = imag(i(VSP3_T)) / (2 * pi * real(frequency))
echo "unit SP3 1 $&farad"
let farad = imag(i(VSP4_T)) / (2 * pi * real(frequency))
echo "unit SP4 1 $&farad"
let farad = imag(i(VSP5_T)) / (2 * pi * real(frequency))
echo "unit SP5 1 $&farad"
let farad = imag(i(VSN0_T)) / (2 * pi * real(frequency))
echo "cross SN0 SP_B $&farad"
let farad = imag(i(VSN1_T)) / (2 * pi * real(frequency))
echo "cross SN1 SP_B $&farad"
let farad = imag(i(VSN2_T)) / (2 * pi * real(frequency))
echo "cross SN2 SP_B $&farad"
let farad = imag(i(VSN3_T)) / (2 * pi * real(frequency))
echo "cross SN3 SP_B $&farad"
let farad = imag(i(VSN4_T)) / (2 * pi * real(frequency))
echo "cross SN4 SP_B $&farad"
let farad = imag(i(VSN5_T)) / (2 * pi * real(frequency))
echo "cross SN5 SP_B $&farad"
alter @VSP_B[acmag] = 0

* SN_B DRIVEN
alter @VSN_B[acmag] = 1
ac lin 1 1e6 1e6
let farad = imag(i(VDACP_T)) / (2 * pi * real(frequency))
echo "cross DACP SN_B $&farad"
let farad = imag(i(VDACN_T)) / (2 * pi * real(frequency))
echo "cross DACN SN_B $&farad"
let farad = imag(i(VSP0_T)) / (2 * pi * real(frequency))
echo "cross SP0 SN_B $&farad"
let farad = imag(i(VSP1_T)) / (2 * pi * real(frequency))
echo "cross SP1 SN_B $&farad"
let farad = imag(i(VSP2_T)) / (2 * pi * real(frequency))
echo "cross SP2 SN_B $&farad"
let farad = imag(i(VSP3_T)) / (2 * pi * real(frequency))
echo "cross SP3 SN_B $&farad"
let farad = imag(i(VSP4_T)) / (2 * pi * real(frequency))
echo "cross SP4 SN_B $&farad"
let farad = imag(i(VSP5_T)) / (2 * pi * real(frequency))
echo "cross SP5 SN_B $&farad"
let farad = imag(i(VSN0_T)) / (2 * pi * real(frequency))
echo "unit SN0 1 $&farad"
let farad = imag(i(VSN1_T)) / (2 * pi * real(frequency))
echo "unit SN1 1 $&farad"
let farad = imag(i(VSN2_T)) / (2 * pi * real(frequency))
echo "unit SN2 1 $&farad"
let farad = imag(i(VSN3_T)) / (2 * pi * real(frequency))
echo "unit SN3 1 $&farad"
let farad = imag(i(VSN4_T)) / (2 * pi * real(frequency))
echo "unit SN4 1 $&farad"
let farad = imag(i(VSN5_T)) / (2 * pi * real(frequency))
echo "unit SN5 1 $&farad"
alter @VSN_B[acmag] = 0

quit
.endc
.end

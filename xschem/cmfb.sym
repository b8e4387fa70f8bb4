v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=OUTP dir=in}
T {OUTP} -75 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=OUTN dir=in}
T {OUTN} -75 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCM dir=in}
T {VCM} -75 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBIAS dir=in}
T {VBIAS} -75 -46 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=VCMC dir=out}
T {VCMC} 75 -106 0 1 0.2 0.2 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=P1 dir=in}
T {P1} -75 -26 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=P1D dir=in}
T {P1D} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=P2 dir=in}
T {P2} -75 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=P2D dir=in}
T {P2D} -75 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=RST dir=in}
T {RST} -75 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDDD dir=inout}
T {VDDD} -75 74 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
T {VSS} -75 94 0 0 0.2 0.2 {}
T {@symname} -70 -145 0 0 0.3 0.3 {}
T {@name} -70 125 0 0 0.2 0.2 {}

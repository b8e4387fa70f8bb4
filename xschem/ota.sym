v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
T {INP} -75 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
T {INN} -75 -36 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=OUTP dir=out}
T {OUTP} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OUTN dir=out}
T {OUTN} 75 -36 0 1 0.2 0.2 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VCMC dir=in}
T {VCMC} -75 -16 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VBIAS dir=out}
T {VBIAS} 75 -16 0 1 0.2 0.2 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=IBIAS dir=in}
T {IBIAS} -75 4 0 0 0.2 0.2 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VDDA dir=inout}
T {VDDA} -75 24 0 0 0.2 0.2 {}
L 4 -80 50 -100 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
T {VSS} -75 44 0 0 0.2 0.2 {}
T {@symname} -70 -95 0 0 0.3 0.3 {}
T {@name} -70 75 0 0 0.2 0.2 {}

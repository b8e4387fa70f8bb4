* balance check cases: nets of known wiring capacitance, in rc node names and SPICE suffixes
.subckt balance_sides A B P Q R OUT OUTP G VSS
* A 10 fF and B 9 fF, with the 4 fF between them on both sides
C1 A VSS 6f
C2 A B 0.004p
C3 B VSS
+ 5e-15
* P 100 fF against Q 2.01 % below it and R 1.99 % below it
C4 P VSS 100fF
C5 Q VSS 97.99f
C6 R VSS 0.09801PF
* OUT split into three nodes that add up to 50 fF, and OUTP, whose name begins with OUT, on 50 fF
ROUT1 OUT OUT__label5xn0 12.5
ROUT2 OUT__label5xn0 OUT__label5xt1 40
C7 OUT VSS 10f
C8 OUT__label5xn0 VSS 0.00002n
C9 OUT__label5xt1 OUTP__label6xt0 2e-14
C10 OUTP__label6xt0 VSS 30f
* a device on A and B, whose gate and junction capacitance is in its model, not in a C element
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=1 l=0.15 m=2
X2 B G
+ VSS VSS sky130_fd_pr__nfet_01v8 ad=0.75 pd=4 as=0.125 ps=1.5 w=1 l=0.15
.ends balance_sides

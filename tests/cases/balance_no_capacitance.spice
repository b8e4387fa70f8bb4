* balance check case: a netlist extracted without capacitance
.subckt balance_no_capacitance A B G VSS
X1 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X2 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
.ends balance_no_capacitance

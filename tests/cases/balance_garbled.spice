* balance check case: the value of C2 is not a SPICE number
.subckt balance_garbled A B VSS
C1 A VSS 10f
C2 B VSS 1.0.2f
.ends balance_garbled

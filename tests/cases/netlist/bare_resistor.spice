.subckt pair A B VSS
R1 A B 1k
.ends

** a subcell that instantiates itself
.subckt outer A VSS
XU1 A VSS outer
.ends

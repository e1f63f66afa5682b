* Resistor stand-ins for blocks, so that a split core runs in ngspice in a moment
.subckt steady in out VDD VSS
R1 VDD VSS 1k
R2 in out 1k
.ends steady

.subckt gated in VDD VSS
R1 VDD in 2k
.ends gated

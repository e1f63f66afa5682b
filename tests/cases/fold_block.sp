* a block with three copies of a closed gate, two copies of a two-gate path, and a gate of its own
.subckt fan in out VDD VSS
Xshut0 in VSS shut0 VDD VSS nand2_s4
Xshut1 in VSS shut1 VDD VSS nand2_s4
Xshut2 in VSS shut2 VDD VSS nand2_s4
Xopen_e in VDD open_e VDD VSS nand2_s4
Xend_e open_e end_e VDD VSS inv_s4
Xopen_o in VDD open_o VDD VSS nand2_s4
Xend_o open_o end_o VDD VSS inv_s4
Xout in out VDD VSS inv_s4
Cw_shut0 shut0 VSS {cwire*cscale}
Cw_shut1 shut1 VSS {cwire*cscale}
Cw_shut2 shut2 VSS {cwire*cscale}
Cw_open_e open_e VSS {cwire*cscale}
Cw_open_o open_o VSS {cwire*cscale}
.ends fan

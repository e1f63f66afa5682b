.subckt inbuf in out VDD VSS
Xb1 in b1 VDD VSS inv_s4
Xb2 b1 b2 VDD VSS inv_s8
Xb3 b2 b3 VDD VSS inv_s16
Xb4a b3 out VDD VSS inv_s16 $ last stage is two s16 in parallel: about 27 s4 inputs of load
Xb4b b3 out VDD VSS inv_s16

* WIRE LOAD
Cw_in in VSS {cwire*cscale}
Cw_b1 b1 VSS {cwire*cscale}
Cw_b2 b2 VSS {cwire*cscale}
Cw_b3 b3 VSS {cwire*cscale}
Cw_out out VSS {cwire*cscale}
.ends inbuf

.subckt outbuf in out VDD VSS
Xo1 in mid VDD VSS inv_s4 $ s4 input keeps the load on line A small
Xo2 mid out VDD VSS inv_s16

* WIRE LOAD
Cw_in in VSS {cwire*cscale}
Cw_mid mid VSS {cwire*cscale}
Cw_out out VSS {cwire*cscale}
.ends outbuf

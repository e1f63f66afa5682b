.subckt inv_fb in out VDD VSS
X1 in out VDD VSS inv_p5n4 $ one more p fin evens out rise and fall
Cout out VSS {cwire*cscale}
.ends inv_fb

.subckt rep in out VDD VSS
* The pass gate passes a slower edge than inv_fb gives, and the detector reads a
* slow clock edge late. rep is therefore about 1 ps faster than inv_fb at the
* 50% points, which puts the flip point within 0.4 ps of ck180 falling as ck0
* rises at tt, ss and ff.
X1 in out VDD VSS tg_s2
X2 out load VDD VSS inv_s1
Cout out VSS {cwire*cscale}
Cload load VSS {cwire*cscale}
.ends rep

* a small block in the form of blocks/line.sp
.subckt line in out en
+ VDD VSS

* GATE AND BUFFER
Xgate in en mid VDD VSS nand2_s4 $ entry
Xbuf mid out VDD VSS inv_s4
Cw_mid mid VSS {cwire*cscale}
.ends line

.subckt pair in out en VDD VSS
Xline_a in middle en VDD VSS line
Xline_b middle out en VDD VSS line
.ends pair

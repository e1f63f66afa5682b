.subckt toy a b VDD VSS

* STEADY BLOCK
Xsteady a mid VDD VSS steady

* GATED BLOCK
Xgated b
+ VDD VSS gated $ pulled down through its input

* WIRE LOAD
Cw_mid mid VSS 1f
.ends toy

.subckt toy a b VDD VSS

* STEADY BLOCK
Xsteady a mid VDD VSS steady

* GATED BLOCK
Xgated VDD
+ VDD VSS gated

* WIRE LOAD
Cw_mid mid VSS 1f
.ends toy

.subckt div4 ck out VDD VSS

* The flops take the complement of ck, so every output edge follows a falling
* input edge and ck_ctl moves half an input cycle after the detector.
X0 ck ckb VDD VSS inv_s4          $ the only gate of div4 that loads ck0

* JOHNSON PAIR
* Two inverting flops plus one inverter make three inversions around the ring.
* All four states lie on the one count cycle, so any power-up state divides.
* The flops are static because TSPC nodes leaked through the 312 ps half cycle
* at 1.6 GHz, FF, 125 C and 0.665 V.
XFA b ckb a VDD VSS msff_s1
X1 a an VDD VSS inv_s1
XFB an ckb b VDD VSS msff_s1

* OUTPUT
X2 a out VDD VSS inv_s4

* WIRES
C0 ckb VSS {cwire*cscale}
C1 a VSS {cwire*cscale}
C2 an VSS {cwire*cscale}
C3 b VSS {cwire*cscale}
C4 out VSS {cwire*cscale}
.ends div4

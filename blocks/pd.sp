.subckt pd d clk q qb VDD VSS
* Three RS latches as in Digital Delay Lock Techniques, Sect. 6.4, Fig. 6.6

* MASTER LATCH
* A2 is a nand3 with one input held high so that both halves of the race pull
* down through three devices in series. With a nand2 for A2 the data won every
* close race and the flip point sat 3 ps off at TT.
XA1 clk t1 t3 t2 VDD VSS nand3_s4
XA2 d VDD t2 t3 VDD VSS nand3_s4

* AUXILIARY LATCH
XB1 t1 t3 t0 VDD VSS nand2_s4
XB2 clk t0 t1 VDD VSS nand2_s4

* SLAVE LATCH
* t1 and t2 enter on the bottom pin. On the top pin their load followed the held
* output and moved the flip point by about 0.9 ps between the two held states.
XC1 qb t1 q VDD VSS nand2_s4
XC2 q t2 qb VDD VSS nand2_s4

* INPUT BALANCING
* clk drives pin A of A1 and of B2, d drives pin A of A2 and of D1, so the two
* inputs see the same gates at the same stack position.
XD1 d VDD dummy VDD VSS nand2_s4

* WIRES
C0 t0 VSS {cwire*cscale}
C1 t1 VSS {cwire*cscale}
C2 t2 VSS {cwire*cscale}
C3 t3 VSS {cwire*cscale}
C4 q VSS {cwire*cscale}
C5 qb VSS {cwire*cscale}
C6 dummy VSS {cwire*cscale}
.ends pd

.subckt clkdet ck alive VDD VSS

* EDGE PULSE
* The pull-up conducts only while ckb is low and d7 is still low, for about
* seven gate delays after each rising edge of ck. A clock stopped high or low
* leaves one of its two devices off.
X0 ck ckb VDD VSS inv_s1          $ the only gate of clkdet that loads ck0
X1 ckb d1 VDD VSS inv_s1
X2 d1 d2 VDD VSS inv_s1
X3 d2 d3 VDD VSS inv_s1
X4 d3 d4 VDD VSS inv_s1
X5 d4 d5 VDD VSS inv_s1
X6 d5 d6 VDD VSS inv_s1
X7 d6 d7 VDD VSS inv_s1

* HOLD NODE
* The leaker is sixteen sram devices in series with their gates at VDD, whose on
* current moves about 2.6 times over the corners and crossings, where an off
* current would move by decades. The weakest leaker (SS at 0.665 V) with the
* largest CH sets the fall time, and the strongest (FF at -40 C and 0.735 V)
* sets how far hold droops in one 1.6 GHz cycle.
XP ckb d7 hold VDD pullup_p8
XL1 hold leak VDD VSS leak_n8
XL2 leak VSS VDD VSS leak_n8
CH hold VSS {15f*cscale}

* OUTPUT
XS hold dead VDD VSS schmitt_s1
X8 dead alive VDD VSS inv_s4

* WIRES
C0 ckb VSS {cwire*cscale}
C1 d1 VSS {cwire*cscale}
C2 d2 VSS {cwire*cscale}
C3 d3 VSS {cwire*cscale}
C4 d4 VSS {cwire*cscale}
C5 d5 VSS {cwire*cscale}
C6 d6 VSS {cwire*cscale}
C7 d7 VSS {cwire*cscale}
C8 hold VSS {cwire*cscale}
C9 leak VSS {cwire*cscale}
C10 dead VSS {cwire*cscale}
C11 alive VSS {cwire*cscale}
.ends clkdet

div4 bench: the divider from each power-up state at 3.2 and 1.6 GHz

.options klu
.include ../blocks/inbuf.sp
.include ../blocks/div4.sp

* SUPPLY
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vdd_power VDD_POWER 0 {vdd} $ feeds copy 00 alone, for its power

* CLOCK
* ck0 starts high, so every flop starts with its master open and its slave
* holding the state given below. The first run is at 3.2 GHz, and the control
* block sets the source to 1.6 GHz for the second.
.param clock_high=136.25p clock_period=312.5p
Vck ck_src 0 pulse({vdd} 0 100p 20p 20p {clock_high} {clock_period})
Rck ck_src ck_in {50*rscale}
Xinbuf ck_in ck0 VDD VSS inbuf

* OTHER LOADS ON CK0
* Line A's entry gates as three inverters of about the same load, and the
* inputs of rep and clkdet.
Xline1 ck0 line1 VDD VSS inv_s16
Xline2 ck0 line2 VDD VSS inv_s16
Xline3 ck0 line3 VDD VSS inv_s8
Xrep ck0 rep VDD VSS inv_s4
Xclkdet ck0 clkdet VDD VSS inv_s4

* DIVIDERS
Xdiv00 ck0 ctl00 VDD_POWER VSS div4
Xbuf00 VSS VDD ctl00 ctrl00 BUFx2_ASAP7_75t_R $ controller clock input
Xdiv01 ck0 ctl01 VDD VSS div4
Xbuf01 VSS VDD ctl01 ctrl01 BUFx2_ASAP7_75t_R $ controller clock input
Xdiv10 ck0 ctl10 VDD VSS div4
Xbuf10 VSS VDD ctl10 ctrl10 BUFx2_ASAP7_75t_R $ controller clock input
Xdiv11 ck0 ctl11 VDD VSS div4
Xbuf11 VSS VDD ctl11 ctrl11 BUFx2_ASAP7_75t_R $ controller clock input

* WIRES
Cw_ck_in ck_in VSS {cwire*cscale}
Cw_ck0 ck0 VSS {cwire*cscale}
Cw_line1 line1 VSS {cwire*cscale}
Cw_line2 line2 VSS {cwire*cscale}
Cw_line3 line3 VSS {cwire*cscale}
Cw_rep rep VSS {cwire*cscale}
Cw_clkdet clkdet VSS {cwire*cscale}
Cw_ctl00 ctl00 VSS {cwire*cscale}
Cw_ctrl00 ctrl00 VSS {cwire*cscale}
Cw_ctl01 ctl01 VSS {cwire*cscale}
Cw_ctrl01 ctrl01 VSS {cwire*cscale}
Cw_ctl10 ctl10 VSS {cwire*cscale}
Cw_ctrl10 ctrl10 VSS {cwire*cscale}
Cw_ctl11 ctl11 VSS {cwire*cscale}
Cw_ctrl11 ctrl11 VSS {cwire*cscale}

* CONTROLLER CLOCK NET
* Each kit buffer drives the routed clock net at the controller's ck_ctl port, 4.57 fF in
* the flow bench's slow-corner OpenSTA (ck_ctl_port_load_ff). With the one wire load alone,
* d_fall came out 14.5 ps short at SS, 125 C and 0.665 V.
Cport00 ctrl00 VSS {4.6f*cscale}
Cport01 ctrl01 VSS {4.6f*cscale}
Cport10 ctrl10 VSS {4.6f*cscale}
Cport11 ctrl11 VSS {4.6f*cscale}

* POWER-UP STATES
* Each copy starts from one state (a, b) of the Johnson pair, in both runs.
.ic v(xdiv00.a)={0*vdd} v(xdiv00.b)={0*vdd} v(xdiv01.a)={0*vdd} v(xdiv01.b)={1*vdd} v(xdiv10.a)={1*vdd} v(xdiv10.b)={0*vdd} v(xdiv11.a)={1*vdd} v(xdiv11.b)={1*vdd}

* RUNS
* 16 input cycles at each rate. The steps stay at 1 ps: with 2 ps steps d_fall
* moved by 0.6 ps at TT, and 1 of the 15 runs ended in "timestep too small".
.options method=trap
.control
tran 0.5p 5.1n 0 1p
wrdata div4_3g2.dat v(ck0) v(ctl00) v(ctl01) v(ctl10) v(ctl11) v(ctrl00) v(ctrl01) v(ctrl10) v(ctrl11) i(vdd_power)
alterparam clock_high=292.5p
alterparam clock_period=625p
reset
tran 0.5p 10.1n 0 1p
wrdata div4_1g6.dat v(ck0) v(ctl00) v(ctl01) v(ctl10) v(ctl11) v(ctrl00) v(ctrl01) v(ctrl10) v(ctrl11) i(vdd_power)
rusage
.endc
.end

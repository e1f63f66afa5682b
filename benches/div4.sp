div4 bench: the divider from each power-up state at 3.2 and 1.6 GHz

.options klu
.include ../blocks/inbuf.sp
.include ../blocks/div4.sp

* SUPPLY
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vdd_power VDD_POWER 0 {vdd} $ feeds copy f00 alone, for its power

* CLOCK AT 3.2 GHZ
* ck0 starts high, so every flop starts with its master open and its slave
* holding the state given below.
Vck_f ck_src_f 0 pulse({vdd} 0 100p 20p 20p 136.25p 312.5p)
Rck_f ck_src_f ck_in_f {50*rscale}
Xinbuf_f ck_in_f ck0_f VDD VSS inbuf

* OTHER LOADS ON CK0 (3.2 GHZ)
* Line A's entry gates as three inverters of about the same load, and the
* inputs of rep and clkdet.
Xline_f1 ck0_f line_f1 VDD VSS inv_s16
Xline_f2 ck0_f line_f2 VDD VSS inv_s16
Xline_f3 ck0_f line_f3 VDD VSS inv_s8
Xrep_f ck0_f rep_f VDD VSS inv_s4
Xclkdet_f ck0_f clkdet_f VDD VSS inv_s4

* DIVIDERS (3.2 GHZ)
Xdiv_f00 ck0_f ctl_f00 VDD_POWER VSS div4
Xbuf_f00 VSS VDD ctl_f00 ctrl_f00 BUFx2_ASAP7_75t_R $ controller clock input
Xdiv_f01 ck0_f ctl_f01 VDD VSS div4
Xbuf_f01 VSS VDD ctl_f01 ctrl_f01 BUFx2_ASAP7_75t_R $ controller clock input
Xdiv_f10 ck0_f ctl_f10 VDD VSS div4
Xbuf_f10 VSS VDD ctl_f10 ctrl_f10 BUFx2_ASAP7_75t_R $ controller clock input
Xdiv_f11 ck0_f ctl_f11 VDD VSS div4
Xbuf_f11 VSS VDD ctl_f11 ctrl_f11 BUFx2_ASAP7_75t_R $ controller clock input

* WIRES (3.2 GHZ)
Cw_ck_in_f ck_in_f VSS {cwire*cscale}
Cw_ck0_f ck0_f VSS {cwire*cscale}
Cw_line_f1 line_f1 VSS {cwire*cscale}
Cw_line_f2 line_f2 VSS {cwire*cscale}
Cw_line_f3 line_f3 VSS {cwire*cscale}
Cw_rep_f rep_f VSS {cwire*cscale}
Cw_clkdet_f clkdet_f VSS {cwire*cscale}
Cw_ctl_f00 ctl_f00 VSS {cwire*cscale}
Cw_ctrl_f00 ctrl_f00 VSS {cwire*cscale}
Cw_ctl_f01 ctl_f01 VSS {cwire*cscale}
Cw_ctrl_f01 ctrl_f01 VSS {cwire*cscale}
Cw_ctl_f10 ctl_f10 VSS {cwire*cscale}
Cw_ctrl_f10 ctrl_f10 VSS {cwire*cscale}
Cw_ctl_f11 ctl_f11 VSS {cwire*cscale}
Cw_ctrl_f11 ctrl_f11 VSS {cwire*cscale}

* CLOCK AT 1.6 GHZ
* ck0 starts high, so every flop starts with its master open and its slave
* holding the state given below.
Vck_s ck_src_s 0 pulse({vdd} 0 100p 20p 20p 292.5p 625p)
Rck_s ck_src_s ck_in_s {50*rscale}
Xinbuf_s ck_in_s ck0_s VDD VSS inbuf

* OTHER LOADS ON CK0 (1.6 GHZ)
* Line A's entry gates as three inverters of about the same load, and the
* inputs of rep and clkdet.
Xline_s1 ck0_s line_s1 VDD VSS inv_s16
Xline_s2 ck0_s line_s2 VDD VSS inv_s16
Xline_s3 ck0_s line_s3 VDD VSS inv_s8
Xrep_s ck0_s rep_s VDD VSS inv_s4
Xclkdet_s ck0_s clkdet_s VDD VSS inv_s4

* DIVIDERS (1.6 GHZ)
Xdiv_s00 ck0_s ctl_s00 VDD VSS div4
Xbuf_s00 VSS VDD ctl_s00 ctrl_s00 BUFx2_ASAP7_75t_R $ controller clock input
Xdiv_s01 ck0_s ctl_s01 VDD VSS div4
Xbuf_s01 VSS VDD ctl_s01 ctrl_s01 BUFx2_ASAP7_75t_R $ controller clock input
Xdiv_s10 ck0_s ctl_s10 VDD VSS div4
Xbuf_s10 VSS VDD ctl_s10 ctrl_s10 BUFx2_ASAP7_75t_R $ controller clock input
Xdiv_s11 ck0_s ctl_s11 VDD VSS div4
Xbuf_s11 VSS VDD ctl_s11 ctrl_s11 BUFx2_ASAP7_75t_R $ controller clock input

* WIRES (1.6 GHZ)
Cw_ck_in_s ck_in_s VSS {cwire*cscale}
Cw_ck0_s ck0_s VSS {cwire*cscale}
Cw_line_s1 line_s1 VSS {cwire*cscale}
Cw_line_s2 line_s2 VSS {cwire*cscale}
Cw_line_s3 line_s3 VSS {cwire*cscale}
Cw_rep_s rep_s VSS {cwire*cscale}
Cw_clkdet_s clkdet_s VSS {cwire*cscale}
Cw_ctl_s00 ctl_s00 VSS {cwire*cscale}
Cw_ctrl_s00 ctrl_s00 VSS {cwire*cscale}
Cw_ctl_s01 ctl_s01 VSS {cwire*cscale}
Cw_ctrl_s01 ctrl_s01 VSS {cwire*cscale}
Cw_ctl_s10 ctl_s10 VSS {cwire*cscale}
Cw_ctrl_s10 ctrl_s10 VSS {cwire*cscale}
Cw_ctl_s11 ctl_s11 VSS {cwire*cscale}
Cw_ctrl_s11 ctrl_s11 VSS {cwire*cscale}

* POWER-UP STATES
* Each copy starts from one state (a, b) of the Johnson pair.
.ic v(xdiv_f00.a)={0*vdd} v(xdiv_f00.b)={0*vdd} v(xdiv_f01.a)={0*vdd} v(xdiv_f01.b)={1*vdd} v(xdiv_f10.a)={1*vdd} v(xdiv_f10.b)={0*vdd} v(xdiv_f11.a)={1*vdd} v(xdiv_f11.b)={1*vdd}
.ic v(xdiv_s00.a)={0*vdd} v(xdiv_s00.b)={0*vdd} v(xdiv_s01.a)={0*vdd} v(xdiv_s01.b)={1*vdd} v(xdiv_s10.a)={1*vdd} v(xdiv_s10.b)={0*vdd} v(xdiv_s11.a)={1*vdd} v(xdiv_s11.b)={1*vdd}

* 16 cycles at 1.6 GHz, 32 at 3.2 GHz. 2 ps steps took 70% of the CPU time but ended in
* "timestep too small" at ck_in_f in 1 of the 15 runs (TT at -40 C and 0.665 V).
.options method=trap
.tran 0.5p 10.1n 0 1p
.control
run
wrdata div4.dat v(ck0_f) v(ctl_f00) v(ctl_f01) v(ctl_f10) v(ctl_f11) v(ck0_s) v(ctl_s00) v(ctl_s01) v(ctl_s10) v(ctl_s11) v(ctrl_f00) v(ctrl_f01) v(ctrl_f10) v(ctrl_f11) v(ctrl_s00) v(ctrl_s01) v(ctrl_s10) v(ctrl_s11) i(vdd_power)
.endc
.end

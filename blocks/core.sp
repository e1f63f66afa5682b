.subckt core ck_in ck_out ck_ctl lead ck_alive en
+ sel_e0 sel_e1 sel_e2 sel_e3 sel_e4 sel_e5 sel_e6 sel_e7 sel_e8 sel_e9 sel_e10 sel_e11
+ sel_o0 sel_o1 sel_o2 sel_o3 sel_o4 sel_o5 sel_o6 sel_o7 sel_o8 sel_o9 sel_o10 sel_o11
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7
+ sel_e_b0 sel_e_b1 sel_e_b2 sel_e_b3 sel_e_b4 sel_e_b5 sel_e_b6 sel_e_b7 sel_e_b8 sel_e_b9 sel_e_b10 sel_e_b11
+ sel_o_b0 sel_o_b1 sel_o_b2 sel_o_b3 sel_o_b4 sel_o_b5 sel_o_b6 sel_o_b7 sel_o_b8 sel_o_b9 sel_o_b10 sel_o_b11
+ wsel_b0 wsel_b1 wsel_b2 wsel_b3 wsel_b4 wsel_b5 wsel_b6 wsel_b7
+ VDD VSS

* INPUT AND LINES
Xinbuf ck_in ck0 VDD VSS inbuf
Xline_a ck0 ck90 en
+ sel_e0 sel_e1 sel_e2 sel_e3 sel_e4 sel_e5 sel_e6 sel_e7 sel_e8 sel_e9 sel_e10 sel_e11
+ sel_o0 sel_o1 sel_o2 sel_o3 sel_o4 sel_o5 sel_o6 sel_o7 sel_o8 sel_o9 sel_o10 sel_o11
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7
+ VDD VSS line
Xline_b ck90 ck180 en
+ sel_e_b0 sel_e_b1 sel_e_b2 sel_e_b3 sel_e_b4 sel_e_b5 sel_e_b6 sel_e_b7 sel_e_b8 sel_e_b9 sel_e_b10 sel_e_b11
+ sel_o_b0 sel_o_b1 sel_o_b2 sel_o_b3 sel_o_b4 sel_o_b5 sel_o_b6 sel_o_b7 sel_o_b8 sel_o_b9 sel_o_b10 sel_o_b11
+ wsel_b0 wsel_b1 wsel_b2 wsel_b3 wsel_b4 wsel_b5 wsel_b6 wsel_b7
+ VDD VSS line
Xout ck90 ck_out VDD VSS outbuf

* LOADS THAT MATCH THE TWO LINES
* Line A sees line B's entry gates, outbuf and a copy of inv_fb. Line B sees inv_fb and
* the dummy, which copies line B's input and outbuf's input.
Xdummy ck180 VDD VSS dummy
Xfb_copy ck90 ckfb_copy VDD VSS inv_fb
Xpd_copy ckfb_copy VSS lead_copy leadb_copy VDD VSS pd

* DETECTOR AND DIVIDER
Xfb ck180 ckfb VDD VSS inv_fb
Xrep ck0 ckr VDD VSS rep
Xpd ckfb ckr lead leadb VDD VSS pd
Xdiv ck0 ck_ctl VDD VSS div4

* CLOCK DETECTOR
Xdet ck0 ck_alive VDD VSS clkdet

* WIRE LOAD
Cw_ck0 ck0 VSS {cwire*cscale}
Cw_ck90 ck90 VSS {cwire*cscale}
Cw_ck180 ck180 VSS {cwire*cscale}
Cw_ckfb ckfb VSS {cwire*cscale}
Cw_ckr ckr VSS {cwire*cscale}
Cw_lead lead VSS {cwire*cscale}
Cw_leadb leadb VSS {cwire*cscale}
Cw_ck_ctl ck_ctl VSS {cwire*cscale}
Cw_ckfb_copy ckfb_copy VSS {cwire*cscale}
.ends core

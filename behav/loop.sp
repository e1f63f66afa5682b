* SUPPLY
Vdd VDD 0 {vdd}
Vss VSS 0 0

* INPUT CLOCK
* The capacitor stands for the entry gates of line A.
Vck ck_src VSS PULSE(0 {vdd} {tclock} 20p 20p {tper/2 - 20p} {tper})
Rck ck_src ck0 50
Cck ck0 VSS 4f

* LINES
Xline_a ck0 ck90 en sel_e0 sel_e1 sel_e2 sel_e3 sel_e4 sel_e5 sel_e6 sel_e7 sel_e8
+ sel_e9 sel_e10 sel_e11 sel_o0 sel_o1 sel_o2 sel_o3 sel_o4 sel_o5 sel_o6 sel_o7 sel_o8
+ sel_o9 sel_o10 sel_o11 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 VDD VSS
+ line_behav dmin={dmin} step={step}
Xline_b ck90 ck180 en sel_e_b0 sel_e_b1 sel_e_b2 sel_e_b3 sel_e_b4 sel_e_b5 sel_e_b6
+ sel_e_b7 sel_e_b8 sel_e_b9 sel_e_b10 sel_e_b11 sel_o_b0 sel_o_b1 sel_o_b2 sel_o_b3
+ sel_o_b4 sel_o_b5 sel_o_b6 sel_o_b7 sel_o_b8 sel_o_b9 sel_o_b10 sel_o_b11 wsel_b0
+ wsel_b1 wsel_b2 wsel_b3 wsel_b4 wsel_b5 wsel_b6 wsel_b7 VDD VSS
+ line_behav dmin={dmin} step={step}

* DETECTOR AND DIVIDER
Xpd ck180 ck0 lead VDD VSS pd_behav
Xdiv ck0 ck_ctl VDD VSS div4_behav

* CONTROLLER
Xctrl ck_ctl lead rst_n standby ck_alive reg_we reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6
+ reg_wdata7 sel_e0 sel_e1 sel_e2 sel_e3 sel_e4 sel_e5 sel_e6 sel_e7 sel_e8 sel_e9
+ sel_e10 sel_e11 sel_o0 sel_o1 sel_o2 sel_o3 sel_o4 sel_o5 sel_o6 sel_o7 sel_o8 sel_o9
+ sel_o10 sel_o11 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 sel_e_b0 sel_e_b1
+ sel_e_b2 sel_e_b3 sel_e_b4 sel_e_b5 sel_e_b6 sel_e_b7 sel_e_b8 sel_e_b9 sel_e_b10
+ sel_e_b11 sel_o_b0 sel_o_b1 sel_o_b2 sel_o_b3 sel_o_b4 sel_o_b5 sel_o_b6 sel_o_b7
+ sel_o_b8 sel_o_b9 sel_o_b10 sel_o_b11 wsel_b0 wsel_b1 wsel_b2 wsel_b3 wsel_b4 wsel_b5
+ wsel_b6 wsel_b7 en lock lol oor reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4
+ reg_rdata5 reg_rdata6 reg_rdata7 VDD VSS ctrl

.subckt ctrl ck_ctl lead rst_n standby ck_alive reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_addr3 reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6
+ reg_wdata7 sel_e0 sel_e1 sel_e2 sel_e3 sel_e4 sel_e5 sel_e6 sel_e7 sel_e8 sel_e9
+ sel_e10 sel_e11 sel_o0 sel_o1 sel_o2 sel_o3 sel_o4 sel_o5 sel_o6 sel_o7 sel_o8 sel_o9
+ sel_o10 sel_o11 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 sel_e_b0 sel_e_b1
+ sel_e_b2 sel_e_b3 sel_e_b4 sel_e_b5 sel_e_b6 sel_e_b7 sel_e_b8 sel_e_b9 sel_e_b10
+ sel_e_b11 sel_o_b0 sel_o_b1 sel_o_b2 sel_o_b3 sel_o_b4 sel_o_b5 sel_o_b6 sel_o_b7
+ sel_o_b8 sel_o_b9 sel_o_b10 sel_o_b11 wsel_b0 wsel_b1 wsel_b2 wsel_b3 wsel_b4 wsel_b5
+ wsel_b6 wsel_b7 en lock lol oor reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4
+ reg_rdata5 reg_rdata6 reg_rdata7 VDD VSS

* BRIDGE MODELS
* XSPICE bridges default to 1 ns delays and edges, so both are set here.
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p

* INPUTS
ain [ ck_ctl lead rst_n standby ck_alive reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1
+ reg_wdata0 ] [ d_ck_ctl d_lead d_rst_n d_standby d_ck_alive d_reg_we d_reg_addr3
+ d_reg_addr2 d_reg_addr1 d_reg_addr0 d_reg_wdata7 d_reg_wdata6 d_reg_wdata5
+ d_reg_wdata4 d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0 ] ctrl_adc

* CONTROLLER
* Bit order follows the vectors of qdll_ctrl_cosim, most significant bit first.
* The bench defines the model ctrl_cosim with the library's absolute path and a
* delay of about 20 ps, because d_cosim's default output delay is 1 ns.
acore [ d_ck_ctl d_lead d_rst_n d_standby d_ck_alive d_reg_we d_reg_addr3 d_reg_addr2
+ d_reg_addr1 d_reg_addr0 d_reg_wdata7 d_reg_wdata6 d_reg_wdata5 d_reg_wdata4
+ d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0 ] [ d_sel_e11 d_sel_e10 d_sel_e9
+ d_sel_e8 d_sel_e7 d_sel_e6 d_sel_e5 d_sel_e4 d_sel_e3 d_sel_e2 d_sel_e1 d_sel_e0
+ d_sel_o11 d_sel_o10 d_sel_o9 d_sel_o8 d_sel_o7 d_sel_o6 d_sel_o5 d_sel_o4 d_sel_o3
+ d_sel_o2 d_sel_o1 d_sel_o0 d_sel_e_b11 d_sel_e_b10 d_sel_e_b9 d_sel_e_b8 d_sel_e_b7
+ d_sel_e_b6 d_sel_e_b5 d_sel_e_b4 d_sel_e_b3 d_sel_e_b2 d_sel_e_b1 d_sel_e_b0
+ d_sel_o_b11 d_sel_o_b10 d_sel_o_b9 d_sel_o_b8 d_sel_o_b7 d_sel_o_b6 d_sel_o_b5
+ d_sel_o_b4 d_sel_o_b3 d_sel_o_b2 d_sel_o_b1 d_sel_o_b0 d_wsel7 d_wsel6 d_wsel5 d_wsel4
+ d_wsel3 d_wsel2 d_wsel1 d_wsel0 d_wsel_b7 d_wsel_b6 d_wsel_b5 d_wsel_b4 d_wsel_b3
+ d_wsel_b2 d_wsel_b1 d_wsel_b0 d_en d_lock d_lol d_oor d_reg_rdata7 d_reg_rdata6
+ d_reg_rdata5 d_reg_rdata4 d_reg_rdata3 d_reg_rdata2 d_reg_rdata1 d_reg_rdata0 ]
+ ctrl_cosim

* OUTPUTS
aline [ d_sel_e0 d_sel_e1 d_sel_e2 d_sel_e3 d_sel_e4 d_sel_e5 d_sel_e6 d_sel_e7 d_sel_e8
+ d_sel_e9 d_sel_e10 d_sel_e11 d_sel_o0 d_sel_o1 d_sel_o2 d_sel_o3 d_sel_o4 d_sel_o5
+ d_sel_o6 d_sel_o7 d_sel_o8 d_sel_o9 d_sel_o10 d_sel_o11 d_wsel0 d_wsel1 d_wsel2
+ d_wsel3 d_wsel4 d_wsel5 d_wsel6 d_wsel7 d_sel_e_b0 d_sel_e_b1 d_sel_e_b2 d_sel_e_b3
+ d_sel_e_b4 d_sel_e_b5 d_sel_e_b6 d_sel_e_b7 d_sel_e_b8 d_sel_e_b9 d_sel_e_b10
+ d_sel_e_b11 d_sel_o_b0 d_sel_o_b1 d_sel_o_b2 d_sel_o_b3 d_sel_o_b4 d_sel_o_b5
+ d_sel_o_b6 d_sel_o_b7 d_sel_o_b8 d_sel_o_b9 d_sel_o_b10 d_sel_o_b11 d_wsel_b0
+ d_wsel_b1 d_wsel_b2 d_wsel_b3 d_wsel_b4 d_wsel_b5 d_wsel_b6 d_wsel_b7 d_en ] [
+ a_sel_e0 a_sel_e1 a_sel_e2 a_sel_e3 a_sel_e4 a_sel_e5 a_sel_e6 a_sel_e7 a_sel_e8
+ a_sel_e9 a_sel_e10 a_sel_e11 a_sel_o0 a_sel_o1 a_sel_o2 a_sel_o3 a_sel_o4 a_sel_o5
+ a_sel_o6 a_sel_o7 a_sel_o8 a_sel_o9 a_sel_o10 a_sel_o11 a_wsel0 a_wsel1 a_wsel2
+ a_wsel3 a_wsel4 a_wsel5 a_wsel6 a_wsel7 a_sel_e_b0 a_sel_e_b1 a_sel_e_b2 a_sel_e_b3
+ a_sel_e_b4 a_sel_e_b5 a_sel_e_b6 a_sel_e_b7 a_sel_e_b8 a_sel_e_b9 a_sel_e_b10
+ a_sel_e_b11 a_sel_o_b0 a_sel_o_b1 a_sel_o_b2 a_sel_o_b3 a_sel_o_b4 a_sel_o_b5
+ a_sel_o_b6 a_sel_o_b7 a_sel_o_b8 a_sel_o_b9 a_sel_o_b10 a_sel_o_b11 a_wsel_b0
+ a_wsel_b1 a_wsel_b2 a_wsel_b3 a_wsel_b4 a_wsel_b5 a_wsel_b6 a_wsel_b7 a_en ] ctrl_dac
astatus [ d_lock d_lol d_oor d_reg_rdata0 d_reg_rdata1 d_reg_rdata2 d_reg_rdata3
+ d_reg_rdata4 d_reg_rdata5 d_reg_rdata6 d_reg_rdata7 ] [ lock lol oor reg_rdata0
+ reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 ]
+ ctrl_dac

* LINE DRIVERS
* Every control to the lines leaves through a kit buffer, as it will after the flow.
Xbuf_sel_e0 VSS VDD a_sel_e0 sel_e0 BUFx2_ASAP7_75t_R
Xbuf_sel_e1 VSS VDD a_sel_e1 sel_e1 BUFx2_ASAP7_75t_R
Xbuf_sel_e2 VSS VDD a_sel_e2 sel_e2 BUFx2_ASAP7_75t_R
Xbuf_sel_e3 VSS VDD a_sel_e3 sel_e3 BUFx2_ASAP7_75t_R
Xbuf_sel_e4 VSS VDD a_sel_e4 sel_e4 BUFx2_ASAP7_75t_R
Xbuf_sel_e5 VSS VDD a_sel_e5 sel_e5 BUFx2_ASAP7_75t_R
Xbuf_sel_e6 VSS VDD a_sel_e6 sel_e6 BUFx2_ASAP7_75t_R
Xbuf_sel_e7 VSS VDD a_sel_e7 sel_e7 BUFx2_ASAP7_75t_R
Xbuf_sel_e8 VSS VDD a_sel_e8 sel_e8 BUFx2_ASAP7_75t_R
Xbuf_sel_e9 VSS VDD a_sel_e9 sel_e9 BUFx2_ASAP7_75t_R
Xbuf_sel_e10 VSS VDD a_sel_e10 sel_e10 BUFx2_ASAP7_75t_R
Xbuf_sel_e11 VSS VDD a_sel_e11 sel_e11 BUFx2_ASAP7_75t_R
Xbuf_sel_o0 VSS VDD a_sel_o0 sel_o0 BUFx2_ASAP7_75t_R
Xbuf_sel_o1 VSS VDD a_sel_o1 sel_o1 BUFx2_ASAP7_75t_R
Xbuf_sel_o2 VSS VDD a_sel_o2 sel_o2 BUFx2_ASAP7_75t_R
Xbuf_sel_o3 VSS VDD a_sel_o3 sel_o3 BUFx2_ASAP7_75t_R
Xbuf_sel_o4 VSS VDD a_sel_o4 sel_o4 BUFx2_ASAP7_75t_R
Xbuf_sel_o5 VSS VDD a_sel_o5 sel_o5 BUFx2_ASAP7_75t_R
Xbuf_sel_o6 VSS VDD a_sel_o6 sel_o6 BUFx2_ASAP7_75t_R
Xbuf_sel_o7 VSS VDD a_sel_o7 sel_o7 BUFx2_ASAP7_75t_R
Xbuf_sel_o8 VSS VDD a_sel_o8 sel_o8 BUFx2_ASAP7_75t_R
Xbuf_sel_o9 VSS VDD a_sel_o9 sel_o9 BUFx2_ASAP7_75t_R
Xbuf_sel_o10 VSS VDD a_sel_o10 sel_o10 BUFx2_ASAP7_75t_R
Xbuf_sel_o11 VSS VDD a_sel_o11 sel_o11 BUFx2_ASAP7_75t_R
Xbuf_wsel0 VSS VDD a_wsel0 wsel0 BUFx2_ASAP7_75t_R
Xbuf_wsel1 VSS VDD a_wsel1 wsel1 BUFx2_ASAP7_75t_R
Xbuf_wsel2 VSS VDD a_wsel2 wsel2 BUFx2_ASAP7_75t_R
Xbuf_wsel3 VSS VDD a_wsel3 wsel3 BUFx2_ASAP7_75t_R
Xbuf_wsel4 VSS VDD a_wsel4 wsel4 BUFx2_ASAP7_75t_R
Xbuf_wsel5 VSS VDD a_wsel5 wsel5 BUFx2_ASAP7_75t_R
Xbuf_wsel6 VSS VDD a_wsel6 wsel6 BUFx2_ASAP7_75t_R
Xbuf_wsel7 VSS VDD a_wsel7 wsel7 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b0 VSS VDD a_sel_e_b0 sel_e_b0 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b1 VSS VDD a_sel_e_b1 sel_e_b1 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b2 VSS VDD a_sel_e_b2 sel_e_b2 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b3 VSS VDD a_sel_e_b3 sel_e_b3 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b4 VSS VDD a_sel_e_b4 sel_e_b4 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b5 VSS VDD a_sel_e_b5 sel_e_b5 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b6 VSS VDD a_sel_e_b6 sel_e_b6 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b7 VSS VDD a_sel_e_b7 sel_e_b7 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b8 VSS VDD a_sel_e_b8 sel_e_b8 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b9 VSS VDD a_sel_e_b9 sel_e_b9 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b10 VSS VDD a_sel_e_b10 sel_e_b10 BUFx2_ASAP7_75t_R
Xbuf_sel_e_b11 VSS VDD a_sel_e_b11 sel_e_b11 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b0 VSS VDD a_sel_o_b0 sel_o_b0 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b1 VSS VDD a_sel_o_b1 sel_o_b1 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b2 VSS VDD a_sel_o_b2 sel_o_b2 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b3 VSS VDD a_sel_o_b3 sel_o_b3 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b4 VSS VDD a_sel_o_b4 sel_o_b4 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b5 VSS VDD a_sel_o_b5 sel_o_b5 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b6 VSS VDD a_sel_o_b6 sel_o_b6 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b7 VSS VDD a_sel_o_b7 sel_o_b7 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b8 VSS VDD a_sel_o_b8 sel_o_b8 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b9 VSS VDD a_sel_o_b9 sel_o_b9 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b10 VSS VDD a_sel_o_b10 sel_o_b10 BUFx2_ASAP7_75t_R
Xbuf_sel_o_b11 VSS VDD a_sel_o_b11 sel_o_b11 BUFx2_ASAP7_75t_R
Xbuf_wsel_b0 VSS VDD a_wsel_b0 wsel_b0 BUFx2_ASAP7_75t_R
Xbuf_wsel_b1 VSS VDD a_wsel_b1 wsel_b1 BUFx2_ASAP7_75t_R
Xbuf_wsel_b2 VSS VDD a_wsel_b2 wsel_b2 BUFx2_ASAP7_75t_R
Xbuf_wsel_b3 VSS VDD a_wsel_b3 wsel_b3 BUFx2_ASAP7_75t_R
Xbuf_wsel_b4 VSS VDD a_wsel_b4 wsel_b4 BUFx2_ASAP7_75t_R
Xbuf_wsel_b5 VSS VDD a_wsel_b5 wsel_b5 BUFx2_ASAP7_75t_R
Xbuf_wsel_b6 VSS VDD a_wsel_b6 wsel_b6 BUFx2_ASAP7_75t_R
Xbuf_wsel_b7 VSS VDD a_wsel_b7 wsel_b7 BUFx2_ASAP7_75t_R
Xbuf_en VSS VDD a_en en BUFx2_ASAP7_75t_R

* WIRES
Cw_sel_e0 sel_e0 VSS {cwire*cscale}
Cw_sel_e1 sel_e1 VSS {cwire*cscale}
Cw_sel_e2 sel_e2 VSS {cwire*cscale}
Cw_sel_e3 sel_e3 VSS {cwire*cscale}
Cw_sel_e4 sel_e4 VSS {cwire*cscale}
Cw_sel_e5 sel_e5 VSS {cwire*cscale}
Cw_sel_e6 sel_e6 VSS {cwire*cscale}
Cw_sel_e7 sel_e7 VSS {cwire*cscale}
Cw_sel_e8 sel_e8 VSS {cwire*cscale}
Cw_sel_e9 sel_e9 VSS {cwire*cscale}
Cw_sel_e10 sel_e10 VSS {cwire*cscale}
Cw_sel_e11 sel_e11 VSS {cwire*cscale}
Cw_sel_o0 sel_o0 VSS {cwire*cscale}
Cw_sel_o1 sel_o1 VSS {cwire*cscale}
Cw_sel_o2 sel_o2 VSS {cwire*cscale}
Cw_sel_o3 sel_o3 VSS {cwire*cscale}
Cw_sel_o4 sel_o4 VSS {cwire*cscale}
Cw_sel_o5 sel_o5 VSS {cwire*cscale}
Cw_sel_o6 sel_o6 VSS {cwire*cscale}
Cw_sel_o7 sel_o7 VSS {cwire*cscale}
Cw_sel_o8 sel_o8 VSS {cwire*cscale}
Cw_sel_o9 sel_o9 VSS {cwire*cscale}
Cw_sel_o10 sel_o10 VSS {cwire*cscale}
Cw_sel_o11 sel_o11 VSS {cwire*cscale}
Cw_wsel0 wsel0 VSS {cwire*cscale}
Cw_wsel1 wsel1 VSS {cwire*cscale}
Cw_wsel2 wsel2 VSS {cwire*cscale}
Cw_wsel3 wsel3 VSS {cwire*cscale}
Cw_wsel4 wsel4 VSS {cwire*cscale}
Cw_wsel5 wsel5 VSS {cwire*cscale}
Cw_wsel6 wsel6 VSS {cwire*cscale}
Cw_wsel7 wsel7 VSS {cwire*cscale}
Cw_sel_e_b0 sel_e_b0 VSS {cwire*cscale}
Cw_sel_e_b1 sel_e_b1 VSS {cwire*cscale}
Cw_sel_e_b2 sel_e_b2 VSS {cwire*cscale}
Cw_sel_e_b3 sel_e_b3 VSS {cwire*cscale}
Cw_sel_e_b4 sel_e_b4 VSS {cwire*cscale}
Cw_sel_e_b5 sel_e_b5 VSS {cwire*cscale}
Cw_sel_e_b6 sel_e_b6 VSS {cwire*cscale}
Cw_sel_e_b7 sel_e_b7 VSS {cwire*cscale}
Cw_sel_e_b8 sel_e_b8 VSS {cwire*cscale}
Cw_sel_e_b9 sel_e_b9 VSS {cwire*cscale}
Cw_sel_e_b10 sel_e_b10 VSS {cwire*cscale}
Cw_sel_e_b11 sel_e_b11 VSS {cwire*cscale}
Cw_sel_o_b0 sel_o_b0 VSS {cwire*cscale}
Cw_sel_o_b1 sel_o_b1 VSS {cwire*cscale}
Cw_sel_o_b2 sel_o_b2 VSS {cwire*cscale}
Cw_sel_o_b3 sel_o_b3 VSS {cwire*cscale}
Cw_sel_o_b4 sel_o_b4 VSS {cwire*cscale}
Cw_sel_o_b5 sel_o_b5 VSS {cwire*cscale}
Cw_sel_o_b6 sel_o_b6 VSS {cwire*cscale}
Cw_sel_o_b7 sel_o_b7 VSS {cwire*cscale}
Cw_sel_o_b8 sel_o_b8 VSS {cwire*cscale}
Cw_sel_o_b9 sel_o_b9 VSS {cwire*cscale}
Cw_sel_o_b10 sel_o_b10 VSS {cwire*cscale}
Cw_sel_o_b11 sel_o_b11 VSS {cwire*cscale}
Cw_wsel_b0 wsel_b0 VSS {cwire*cscale}
Cw_wsel_b1 wsel_b1 VSS {cwire*cscale}
Cw_wsel_b2 wsel_b2 VSS {cwire*cscale}
Cw_wsel_b3 wsel_b3 VSS {cwire*cscale}
Cw_wsel_b4 wsel_b4 VSS {cwire*cscale}
Cw_wsel_b5 wsel_b5 VSS {cwire*cscale}
Cw_wsel_b6 wsel_b6 VSS {cwire*cscale}
Cw_wsel_b7 wsel_b7 VSS {cwire*cscale}
Cw_en en VSS {cwire*cscale}

.ends ctrl

.subckt div4_behav ck0 ck_ctl VDD VSS

* MODELS
.model div_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model div_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
.model div_inv d_inverter rise_delay=1p fall_delay=1p
.model div_flop d_dff clk_delay=10p rise_delay=1p fall_delay=1p ic=0

* JOHNSON COUNTER ON CK0 FALLING
ain [ck0] [d_ck0] div_adc
ainv d_ck0 d_ck0_n div_inv
aff1 d_q2_n d_ck0_n NULL NULL d_q1 d_q1_n div_flop
aff2 d_q1 d_ck0_n NULL NULL d_q2 d_q2_n div_flop
aout [d_q2] [ck_ctl] div_dac
.ends div4_behav

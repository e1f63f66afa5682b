.subckt pd_behav ck180 ck0 lead VDD VSS

* MODELS
* XSPICE delays default to 1 ns, so every one is set.
.model pd_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pd_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
.model pd_flop d_dff clk_delay=10p rise_delay=1p fall_delay=1p ic=0

* FLOP ON CK0 RISING
* lead is the inverted output, so ck180 still low at ck0's edge means step up.
ain [ck180 ck0] [d_ck180 d_ck0] pd_adc
aflop d_ck180 d_ck0 NULL NULL d_q d_lead pd_flop
aout [d_lead] [lead] pd_dac
.ends pd_behav

create_clock -name ck_ctl -period 1250 [get_ports ck_ctl]
set_input_transition 20 [all_inputs]

current_design qdll_ctrl

# Times in ps, loads in fF. The delays below are schematic figures of other benches, not of
# the flow bench. At 3.2 GHz the input cycle T is 312.5 ps, and at 1.6 GHz every window
# below is wider, so the constraints hold the faster end.

# CLOCK
# The flow reads the clock period for synthesis from the line that sets clk_period.
set clk_period 1250
create_clock -name ck_ctl -period $clk_period [get_ports ck_ctl]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every input, ck_ctl included, comes through the kit's BUFx2, as in the div4 and detector
# benches. The LVT view stands in for the RVT buffer there, because the flow loads LVT only.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_max_fanout 20 [current_design]

# Each code of either line drives one kit buffer (input 0.51 fF) and its route. Status and
# read-back go to the host over a longer route.
set codes [get_ports {sel_e[*] sel_o[*] wsel[*] sel_e_b[*] sel_o_b[*] wsel_b[*] en}]
set host_outputs [get_ports {reg_rdata[*] lock lol oor oor_fast}]
set_load 1.0 $codes
set_load 2.0 $host_outputs

# LEAD WINDOW
# lead changes once an input cycle, d_lead after ck0 rises, and ck_ctl falls d_fall after
# ck0 falls. ck0 is high for d·T, and the supported input duty d is 45 to 55%. The edge at
# the port samples the decision of the ck0 rise d·T + d_fall before it, so lead is stable
# from -d·T - d_fall + d_lead to (1 - d)·T - d_fall + d_lead. Set-up is tightest at 45% and
# hold at 55%, and both take the shorter of ck0's two phases, 0.45·T (short_phase).
# Both delays end at the output of the kit buffer in front of the controller, and each
# range below holds the schematic figures of a signoff sim with 1.3 ps or more to spare. The
# benches print how far their figures sit inside it (d_fall_margin_ps, d_lead_margin_ps),
# so a circuit change that moves one outside cannot go unnoticed.
#   d_fall, ck0 falling to ck_ctl falling: 27.7 ps (FF) to 52.7 ps (SS), div4 bench
#           (d_fall_min_ps and d_fall_max_ps) at TT, SS and FF and their crossings, with
#           the kit buffer driving the routed clock net at the port.
#   d_lead, ck0 rising to lead, 25 ps of data lead either side of the detector's flip:
#           19.8 ps (FF, lead rising) to 41.2 ps (SS, lead falling), model bench
#           (d_lead_rise_ps and d_lead_fall_ps) at TT, SS and FF. Slower resolutions near
#           the flip are the MTBF row's.
set short_phase [expr {0.45 * $clk_period / 4.0}]
set d_fall_min 25
set d_fall_max 54
set d_lead_min 17
set d_lead_max 44

# -max counts from the falling edge before the sampling one, -min from the sampling edge.
set_input_delay -clock ck_ctl -clock_fall -max [expr {$clk_period - $short_phase - $d_fall_min + $d_lead_max}] [get_ports lead]
set_input_delay -clock ck_ctl -clock_fall -min [expr {$short_phase - $d_fall_max + $d_lead_min}] [get_ports lead]

# LEAD SAMPLE TO THE DECISION FLOPS
# lead_fall only selects between two precomputed next states in front of each flop that it
# reaches, and a metastable sample resolves for whatever its half cycle leaves beyond that
# selection. lead_resolution (ps) is the part that the paths must leave at the slow corner,
# beyond lead_fall's own clock-to-output and the set-up of the flop at the end. The model
# bench takes it as the first flop's resolution time in the MTBF, and the flow bench checks
# the routed paths against it, so it is set here once.
set lead_resolution 370
set lead_max_delay [expr {$clk_period / 2 - $lead_resolution}]
set lead_clock_pin [get_pins lead_fall*/CLK]
if {[llength $lead_clock_pin] != 1} {
  error "lead_fall is not one flop in the netlist"
}
set_max_delay $lead_max_delay -from $lead_clock_pin

# REGISTER PORT
# The host launches on ck_ctl's rising edge after it leaves the IP, and its flops and wires
# take half a controller cycle. Nothing it launches can arrive before that edge.
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ck_ctl -max 625 $register_inputs
set_input_delay -clock ck_ctl -min 0 $register_inputs
set_output_delay -clock ck_ctl -max 625 $host_outputs
set_output_delay -clock ck_ctl -min 0 $host_outputs

# CODES
# A code launched by ck_ctl rising (d_rise after ck0 falls) must be in line A before the
# next falling ck0 edge enters it, one input cycle later. That edge is the one the detector
# compares at the decision which the next falling-edge sample reads, so the loop delay
# stays at about 3 input cycles. The rising edge between them may be in a line while the
# code changes, as any edge in flight may, and then takes a delay between the two codes.
# The budget counts from the ideal edge, which is ck_ctl at div4's output, where d_rise is
# taken, and OpenSTA adds the kit buffer in front of the port inside it as the driving cell.
#   T - d_rise - t_buffer = 312.5 - 23 - 45 = 244.5 ps from the ideal edge to the pins,
#   d_rise = 23 ps, ck0 falling to ck_ctl rising, the largest in the divider section of
#   the crossing runs (div4 bench, every corner and crossing),
#   t_buffer = 45 ps, the kit's BUFx2 at its slow corner for loads up to 2.88 fF (the lead
#   buffer's figure in the model bench's MTBF).
# The driving cell is the buffer's LVT view at the kit's slow Liberty, 16.8 ps into the
# routed clock net (5.16 fF), where the schematic's RVT buffer takes 28.0 ps into that load
# at SS. The select buffers take 16.3 ps there into line A's selects, so t_buffer also covers
# the 11 ps that the driving cell leaves out (line bench in arrival mode at SS,
# arrival_clock_buffer_ps and arrival_select_buffer_ps, schematic). Line B's codes go to buffers of their own and are held to
# the same budget, which leaves them a quarter cycle spare, because the compared edge
# reaches line B after it leaves line A.
set line_codes [get_ports {sel_e[*] sel_o[*] wsel[*] sel_e_b[*] sel_o_b[*] wsel_b[*]}]
set_output_delay -clock ck_ctl -max 1005.5 $line_codes
set_output_delay -clock ck_ctl -min 0 $line_codes

# en's buffer drives every entry gate of both lines, a larger load than the 2.88 fF above.
# WAKE waits two flush cycles after en rises before any decision, and in STANDBY nothing
# is read, so en gets half a controller cycle.
set_output_delay -clock ck_ctl -max 625 [get_ports en]
set_output_delay -clock ck_ctl -min 0 [get_ports en]

# ASYNCHRONOUS INPUTS
# rst_n clears the reset, standby and clock-loss synchronisers at once and is released
# through reset_meta and reset_n, standby enters its two-flop synchroniser, and ck_alive
# sets the clock-loss pair asynchronously and gates lock, which the host reads on its own
# clock. None has a timing relation to ck_ctl.
set_false_path -from [get_ports {rst_n standby ck_alive}]

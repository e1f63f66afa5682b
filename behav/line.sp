.subckt line_behav in out en sel_e0 sel_e1 sel_e2 sel_e3 sel_e4 sel_e5 sel_e6 sel_e7
+ sel_e8 sel_e9 sel_e10 sel_e11 sel_o0 sel_o1 sel_o2 sel_o3 sel_o4 sel_o5 sel_o6 sel_o7
+ sel_o8 sel_o9 sel_o10 sel_o11 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 VDD VSS
+ dmin=45p step=10p edge=8p

* CODE TO DELAY
* Each slice adds its own tap's delay, so the half-moved states of a lazy chain
* move come out as the real interpolator would give them. Voltages here are ns.
Btap_e tap_e VSS V = (2*v(sel_e1) + 4*v(sel_e2) + 6*v(sel_e3) + 8*v(sel_e4) + 10*v(sel_e5) +
+ 12*v(sel_e6) + 14*v(sel_e7) + 16*v(sel_e8) + 18*v(sel_e9) + 20*v(sel_e10) +
+ 22*v(sel_e11))/v(VDD)
Btap_o tap_o VSS V = (1*v(sel_o0) + 3*v(sel_o1) + 5*v(sel_o2) + 7*v(sel_o3) + 9*v(sel_o4) +
+ 11*v(sel_o5) + 13*v(sel_o6) + 15*v(sel_o7) + 17*v(sel_o8) + 19*v(sel_o9) +
+ 21*v(sel_o10) + 23*v(sel_o11))/v(VDD)
Bslices_o slices_o VSS V = (v(wsel0) + v(wsel1) + v(wsel2) + v(wsel3) + v(wsel4) + v(wsel5) +
+ v(wsel6) + v(wsel7))/v(VDD)
Bdelay delay VSS V = 1e9*dmin + 1e9*step/8*((8 - v(slices_o))*v(tap_e) + v(slices_o)*v(tap_o))

* ENABLE
* en reaches the gate on the second falling edge of in, as through the transistor line's
* two flops: four latches, open in turn while in is high and while it is low. Each leaks
* to its input, so that the gated line has a DC solution with en through.
Bclock_high clock_high VSS V = 0.5*(1 + tanh((v(in) - v(VDD)/2)/10m))
Clatch1 latch1 VSS 1p
Blatch1 VSS latch1 I = (v(clock_high) + 1n)*(v(en) - v(latch1))
Clatch2 latch2 VSS 1p
Blatch2 VSS latch2 I = (1 - v(clock_high) + 1n)*(v(latch1) - v(latch2))
Clatch3 latch3 VSS 1p
Blatch3 VSS latch3 I = (v(clock_high) + 1n)*(v(latch2) - v(latch3))
Clatch4 latch4 VSS 1p
Blatch4 VSS latch4 I = (1 - v(clock_high) + 1n)*(v(latch3) - v(latch4))

* GATED INPUT
Bhigh high VSS V = 0.25*(1 + tanh((v(in) - v(VDD)/2)/10m))*(1 + tanh((v(latch4) - v(VDD)/2)/10m))

* DELAY PER EDGE
* The delay is held from each input edge to the output edge it makes, so a
* code change in mid-flight moves an edge and never splits it.
Chold_r hold_r VSS 1p
Bhold_r VSS hold_r I = (1 - v(high) + 1n)*(v(delay) - v(hold_r))
Chold_f hold_f VSS 1p
Bhold_f VSS hold_f I = (v(high) + 1n)*(v(delay) - v(hold_f))

* EDGE TIMERS
* 1 V per ns while the input sits in one state, and a 0.5 ps reset in the other.
* The ramp bends towards 50 V so that a gated line still has a DC solution, which
* costs under 0.1 ps of delay at the codes used.
Cramp_r ramp_r VSS 1p
Bramp_r VSS ramp_r I = v(high)*1m*(1 - v(ramp_r)/50) - (1 - v(high))*v(ramp_r)*2
Cramp_f ramp_f VSS 1p
Bramp_f VSS ramp_f I = (1 - v(high))*1m*(1 - v(ramp_f)/50) - v(high)*v(ramp_f)*2

* OUTPUT
* Valid while the delay stays below the input's high and low times.
Bout out VSS V = v(VDD)*(v(high)*0.5*(1 + tanh((v(ramp_r) - v(hold_r))/(1e9*edge))) +
+ (1 - v(high))*0.5*(1 - tanh((v(ramp_f) - v(hold_f))/(1e9*edge))))
.ends line_behav

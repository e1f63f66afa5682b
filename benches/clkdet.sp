clkdet bench: ck_alive at 3.2 and 1.6 GHz, after a stop low and a stop high, and on return

.options klu
.include ../blocks/inbuf.sp
.include ../blocks/clkdet.sp

* SUPPLY
* The supply ramps up before the first clock edge, because under KLU the
* operating point at full supply fails at -40 C.
Vdd VDD 0 pwl(0 0 100p {vdd})
Vss VSS 0 0

* CLOCK
* Five sources in series give the sequence: 8 cycles at 3.2 GHz, 4 at 1.6 GHz,
* 21 ns held low, 8 cycles at 3.2 GHz, 21 ns held high, 10 cycles at 1.6 GHz.
Vfast1 src1 0 pulse(0 {vdd} 0.2n 20p 20p 136.25p 312.5p 8)
Vslow1 src2 src1 pulse(0 {vdd} 2.7n 20p 20p 292.5p 625p 4)
Vfast2 src3 src2 pulse(0 {vdd} 26.2n 20p 20p 136.25p 312.5p 8)
Vhigh src4 src3 pwl(0 0 28.7n 0 28.72n {vdd} 49.7n {vdd} 49.72n 0)
Vslow2 src5 src4 pulse(0 {vdd} 50.0125n 20p 20p 292.5p 625p 10)
Rck src5 ck_in {50*rscale}
Xinbuf ck_in ck0 VDD VSS inbuf

* OTHER LOADS ON CK0
* Line A's entry gates as three inverters of about the same load, and the
* input gates of rep and div4.
Xline1 ck0 line1 VDD VSS inv_s16
Xline2 ck0 line2 VDD VSS inv_s16
Xline3 ck0 line3 VDD VSS inv_s8
Xrep ck0 rep VDD VSS inv_s4
Xdiv4 ck0 div4 VDD VSS inv_s4

* DETECTOR
Xdet ck0 ck_alive VDD VSS clkdet
Xbuf VSS VDD ck_alive ctrl_alive BUFx2_ASAP7_75t_R $ controller input

* WIRES
Cw_ck_in ck_in VSS {cwire*cscale}
Cw_ck0 ck0 VSS {cwire*cscale}
Cw_line1 line1 VSS {cwire*cscale}
Cw_line2 line2 VSS {cwire*cscale}
Cw_line3 line3 VSS {cwire*cscale}
Cw_rep rep VSS {cwire*cscale}
Cw_div4 div4 VSS {cwire*cscale}
Cw_ctrl_alive ctrl_alive VSS {cwire*cscale}

* RUN
* Steps stay at 1 ps wherever anything switches. A step that fails to converge is
* retried from its failed iterate, which the BSIM-CMG devices never recover from,
* so at 2 ps 2 of the 15 runs ended in "timestep too small" at ck_in. In each stop,
* from 0.5 ns after the controller's copy of ck_alive has fallen until 0.2 ns before
* the clock returns, nostepsizelimit lets the step grow to tstop/50. Only stops set
* before the run become breakpoints, and "time >" is used because "time =" can miss.
.options method=trap
.tran 1p 56.5n
.control
stop when time > 5.9n
stop when time > 26n
stop when time > 29.7n
stop when time > 49.5n
run

* STOP LOW
delete all
stop when v(ctrl_alive) < 0.05
stop when time > 26n
resume
delete all
if time[length(time) - 1] < 25.4e-9
  let settled = time[length(time) - 1] + 0.5e-9
  stop when time > $&settled
  resume
  delete all
  stop when time > 26n
  set nostepsizelimit
  resume
  unset nostepsizelimit
  delete all
end
stop when time > 29.7n
resume

* STOP HIGH
delete all
stop when v(ctrl_alive) < 0.05
stop when time > 49.5n
resume
delete all
if time[length(time) - 1] < 48.9e-9
  let settled = time[length(time) - 1] + 0.5e-9
  stop when time > $&settled
  resume
  delete all
  stop when time > 49.5n
  set nostepsizelimit
  resume
  unset nostepsizelimit
  delete all
end
resume

wrdata clkdet.dat v(ck0) v(ck_alive) v(xdet.hold)
rusage
.endc
.end

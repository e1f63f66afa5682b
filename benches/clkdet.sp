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

* Larger steps than 1 ps end in "timestep too small" at ck_in: 2 ps steps in 2 of the 15 runs
* (TT at -40 C and 0.735 V, FF at -40 C and 0.665 V), 3 and 5 ps steps at TT.
.options method=trap
.tran 1p 56.5n 0 1p
.control
run
wrdata clkdet.dat v(ck0) v(ck_alive) v(xdet.hold)
rusage
.endc
.end

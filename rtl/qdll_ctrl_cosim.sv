// Controller with its ports packed into vectors for ngspice d_cosim.

module qdll_ctrl_cosim (
    input  logic [17:0] ins,       // ck_ctl, lead, rst_n, standby, ck_alive, reg_we, reg_addr[3:0], reg_wdata[7:0]
    output logic [23:0] chains,    // line A: sel_e[11:0], sel_o[11:0]
    output logic [23:0] chains_b,  // line B: sel_e_b[11:0], sel_o_b[11:0]
    output logic [27:0] status     // wsel[7:0], wsel_b[7:0], en, lock, lol, oor, reg_rdata[7:0]
);

  // d_cosim reads bit i of an output with an int shift, so no vector may pass
  // 31 bits. Verilator orders ports of one C type as declared, and rtl/ctrl.mk
  // stops the build if the generated order differs from rtl/ctrl.sp.
  qdll_ctrl core (
      .ck_ctl    (ins[17]),
      .lead      (ins[16]),
      .rst_n     (ins[15]),
      .standby   (ins[14]),
      .ck_alive  (ins[13]),
      .reg_we    (ins[12]),
      .reg_addr  (ins[11:8]),
      .reg_wdata (ins[7:0]),
      .reg_rdata (status[7:0]),
      .sel_e     (chains[23:12]),
      .sel_o     (chains[11:0]),
      .wsel      (status[27:20]),
      .sel_e_b   (chains_b[23:12]),
      .sel_o_b   (chains_b[11:0]),
      .wsel_b    (status[19:12]),
      .en        (status[11]),
      .lock      (status[10]),
      .lol       (status[9]),
      .oor       (status[8]),
      .oor_fast  ()
  );

endmodule

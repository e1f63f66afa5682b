`timescale 1ps/1ps

module tb_reset;

  logic        rst_n;  // X until reset is asserted, as at power-up
  logic        ck_ctl = 1'b0, lead = 1'b0, ck_alive = 1'b1, standby = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [7:0]  reg_wdata = 8'h00;
  logic [7:0]  reg_rdata, wsel, wsel_b;
  logic [11:0] sel_e, sel_o, sel_e_b, sel_o_b;
  logic        en, lock, lol, oor, oor_fast;
  int          checks = 0, unknowns = 0;

  qdll_ctrl dut (.*);

  always #625 ck_ctl = ~ck_ctl;

  // Icarus 13 reports $isunknown true on any concatenation, so an XOR
  // reduction, which is X when any bit is X or Z, is used instead.
  task automatic check_outputs(input string when);
    checks++;
    if ((^{reg_rdata, sel_e, sel_o, wsel, sel_e_b, sel_o_b, wsel_b, en, lock, lol, oor, oor_fast}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10)
        $display("FAIL unknown output %s at %0t: rdata=%b sel_e=%b sel_o=%b wsel=%b sel_e_b=%b sel_o_b=%b wsel_b=%b en=%b lock=%b lol=%b oor=%b oor_fast=%b",
                 when, $time, reg_rdata, sel_e, sel_o, wsel, sel_e_b, sel_o_b, wsel_b, en, lock, lol, oor, oor_fast);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #1 check_outputs("in reset");
    repeat (6) @(negedge ck_ctl) check_outputs("in reset");

    // release off the clock edge
    #300 rst_n = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(posedge ck_ctl) #100 check_outputs("after reset");
      lead = cycle[2];
      reg_addr = 4'(cycle % 16);
      @(negedge ck_ctl) #100 check_outputs("after reset");
    end

    // a second reset in mid-run
    rst_n = 1'b0;
    #10 check_outputs("second reset");
    repeat (3) @(posedge ck_ctl) #100 check_outputs("second reset");

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    if (unknowns == 0 && checks > 400) $display("PASS");
    else $display("FAIL");
    $finish;
  end

endmodule

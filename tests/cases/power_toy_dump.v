`timescale 1ps/1ps
module qdll_ctrl_dump;
  parameter HALF = 625;  // half of ck_ctl's period, ps

  reg  ck_ctl = 0;
  reg  d = 0;
  wire q;

  qdll_ctrl dut (.ck_ctl(ck_ctl), .d(d), .q(q));

  always #HALF ck_ctl = !ck_ctl;
  always @(negedge ck_ctl) d <= !d;

  initial begin
    #(8 * HALF);
    $dumpfile("qdll_ctrl.vcd");
    $dumpvars(0, dut);
    #(32 * HALF) $finish;
  end
endmodule

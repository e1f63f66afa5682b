// Controller with a window that starts a VCD dump of its nets, for the power bench.

module qdll_ctrl_dump (
    input  logic        ck_ctl,
    input  logic        rst_n,
    input  logic        lead,
    input  logic        ck_alive,
    input  logic        standby,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic [11:0] sel_e,
    output logic [11:0] sel_o,
    output logic [7:0]  wsel,
    output logic [11:0] sel_e_b,
    output logic [11:0] sel_o_b,
    output logic [7:0]  wsel_b,
    output logic        en,
    output logic        lock,
    output logic        lol,
    output logic        oor,
    output logic        oor_fast
);

  logic  window = 1'b0;  // raised by the testbench, held until the run ends
  string path;

  qdll_ctrl dut (.*);

  // OpenSTA matches a VCD to the pins of each cell instance, not to the nets between
  // them, so the dump takes every level below dut.
  initial begin
    if (!$value$plusargs("power_vcd=%s", path)) $fatal(1, "no +power_vcd=FILE");
    @(posedge window);
    $dumpfile(path);
    $dumpvars(0, dut);
  end

endmodule

`timescale 1ps/1ps

module tb_ctrl;

  localparam int PERIOD = 1250;
  localparam logic [2:0] STARTUP = 3'd0, SEARCH = 3'd1, ACQUIRE = 3'd2, TRACK = 3'd3,
                         STANDBY = 3'd4, WAKE = 3'd5;

  logic        ck_ctl = 1'b0, rst_n, lead, ck_alive = 1'b1, standby = 1'b1;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [7:0]  reg_wdata = 8'h00;
  logic [7:0]  reg_rdata, wsel;
  logic [11:0] sel_e, sel_o;
  logic        en, lock, lol, oor;

  qdll_ctrl dut (.*);

  always #(PERIOD / 2) ck_ctl = ~ck_ctl;

  int errors = 0, checks = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      errors++;
      if (errors <= 20) $display("FAIL %0t: %s", $time, message);
    end
  endtask

  // DETECTOR STAND-IN
  // The plant compares the code that the line outputs really select with a lock
  // point between two codes, so the loop delay is one controller cycle as on chip.
  bit  use_plant = 1'b0;
  bit  forced_lead = 1'b0;
  int  target_x2 = 53;  // lock point times two: 26.5
  int  tap_e, tap_o, slices_o, line_code;

  always_comb begin
    tap_e = 0;
    tap_o = 1;
    for (int j = 0; j < 12; j++) begin
      if (sel_e[j]) tap_e = 2 * j;
      if (sel_o[j]) tap_o = 2 * j + 1;
    end
    slices_o = $countones(wsel);
    line_code = (8 - slices_o) * tap_e + slices_o * tap_o;
  end

  assign lead = use_plant ? (2 * line_code < target_x2) : forced_lead;

  // CYCLE MONITOR
  // Every cycle: one-hot chains, line code equal to the code, and either one
  // fine step or one chain shifted by one place with no weight on it.
  int   moves = 0;
  logic [7:0]  last_code;
  logic [11:0] last_e, last_o;
  bit   monitor = 1'b0;

  function automatic int place(input logic [11:0] one_hot);
    for (int j = 0; j < 12; j++) if (one_hot[j]) return j;
    return -1;
  endfunction

  function automatic logic [7:0] weights(input int code);
    int c = code / 8, f = code % 8;
    logic [7:0] low = 8'((1 << f) - 1);
    return (c % 2 == 0) ? low : ~low;
  endfunction

  always @(posedge ck_ctl) begin
    #1;
    if (monitor && rst_n) begin
      int moved_e, moved_o, step;
      check($onehot(sel_e) && $onehot(sel_o), $sformatf("chains not one-hot: %b %b", sel_e, sel_o));
      check(line_code == dut.code, $sformatf("line code %0d for code %0d (E %0d, O %0d, wsel %b)",
                                              line_code, dut.code, tap_e, tap_o, wsel));
      check(wsel == weights(dut.code), $sformatf("wsel %b for code %0d", wsel, dut.code));
      moved_e = place(sel_e) - place(last_e);
      moved_o = place(sel_o) - place(last_o);
      step = int'(dut.code) - int'(last_code);
      if (en) begin
        check(moved_e * moved_e <= 1 && moved_o * moved_o <= 1, "chain jumped");
        check(step * step <= 1, $sformatf("code jumped from %0d to %0d", last_code, dut.code));
        check(!((moved_e != 0 || moved_o != 0) && step != 0), "chain moved in a step");
        check(!(moved_e != 0 && moved_o != 0), "both chains moved");
        if (moved_e != 0 || moved_o != 0) moves++;
      end
    end
    last_code = dut.code;
    last_e = sel_e;
    last_o = sel_o;
  end

  // REGISTER PORT
  task automatic write(input logic [3:0] address, input logic [7:0] value);
    @(negedge ck_ctl);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = value;
    @(negedge ck_ctl);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] value);
    @(negedge ck_ctl);
    reg_addr = address;
    @(negedge ck_ctl);
    value = reg_rdata;
  endtask

  function automatic logic [2:0] state_of(input logic [7:0] status);
    return status[5:3];
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(posedge ck_ctl);
    #2;
  endtask

  task automatic reset(input bit standby_level);
    standby = standby_level;
    rst_n = 1'b0;
    cycles(3);
    #300 rst_n = 1'b1;
    repeat (6) begin
      @(posedge ck_ctl) #2;
      if (standby_level) check(!en, "en rose after a reset taken in standby");
    end
  endtask

  // one decision: lead is set after a rising edge and taken at the next
  task automatic decide(input bit up);
    forced_lead = up;
    @(posedge ck_ctl);
    #2;
  endtask

  logic [7:0] value;
  int coarse, settle, reversals, first_lock, last_dir, dir, code_min, code_max, previous;

  initial begin
    // RESET INTO STANDBY
    reset(1'b1);
    monitor = 1'b1;
    cycles(2);
    read(4'hB, value);
    check(state_of(value) == STANDBY && !en && !lock, $sformatf("after reset with standby: status %b en %b", value, en));

    // CLAMPS
    write(4'h0, 8'd1);   read(4'h0, value); check(value == 8'd2, $sformatf("N_bw 1 read %0d", value));
    write(4'h0, 8'd0);   read(4'h0, value); check(value == 8'd2, $sformatf("N_bw 0 read %0d", value));
    write(4'h0, 8'd20);  read(4'h0, value); check(value == 8'd15, $sformatf("N_bw 20 read %0d", value));
    write(4'h0, 8'd9);   read(4'h0, value); check(value == 8'd9, $sformatf("N_bw 9 read %0d", value));
    write(4'h0, 8'd4);
    write(4'h3, 8'd200); read(4'h3, value); check(value == 8'd184, $sformatf("preset 200 read %0d", value));
    write(4'h3, 8'd184); read(4'h3, value); check(value == 8'd184, $sformatf("preset 184 read %0d", value));
    write(4'h2, 8'd0);   read(4'h2, value); check(value == 8'd1, $sformatf("lol count 0 read %0d", value));
    write(4'h2, 8'd8);
    read(4'h1, value); check(value == 8'd16, $sformatf("wake_count default %0d", value));

    // CODE MAPPING THROUGH PRESET LOADS
    for (int code = 0; code <= 184; code++) begin
      coarse = code / 8;
      write(4'h3, 8'(code));
      write(4'h4, 8'h01);
      cycles(1);
      check(dut.code == code, $sformatf("LOAD %0d gave %0d", code, dut.code));
      check(tap_e == ((coarse % 2 == 0) ? coarse : (coarse == 23 ? 22 : coarse + 1)), $sformatf("code %0d: chain E on %0d", code, tap_e));
      check(tap_o == ((coarse % 2 == 1) ? coarse : coarse + 1), $sformatf("code %0d: chain O on %0d", code, tap_o));
      check(wsel == weights(code), $sformatf("code %0d: wsel %b", code, wsel));
      if (code % 23 == 0) begin
        read(4'h8, value); check(value == 8'(code), $sformatf("read-back code %0d for %0d", value, code));
        read(4'h9, value); check(value == 8'(tap_e), $sformatf("read-back E %0d for %0d", value, tap_e));
        read(4'hA, value); check(value == 8'(tap_o), $sformatf("read-back O %0d for %0d", value, tap_o));
      end
    end

    // FULL SWEEP UP IN ACQUIRE
    forced_lead = 1'b1;
    reset(1'b0);
    moves = 0;
    wait (dut.state == ACQUIRE);
    check(dut.code == 0 && en, "ACQUIRE did not start from code 0 with en high");
    fork : sweep_up
      wait (dut.code == 184);
      begin cycles(400); check(0, "sweep up did not reach 184"); end
    join_any
    disable sweep_up;
    cycles(3);
    check(dut.code == 184 && oor, $sformatf("top end: code %0d oor %b", dut.code, oor));
    check(moves == 22, $sformatf("sweep up moved chains %0d times, not 22", moves));
    check(dut.state == ACQUIRE, "left ACQUIRE without a reversal");

    // SWEEP DOWN IN TRACK, WITH LOL
    moves = 0;
    decide(1'b0);
    cycles(1);
    check(dut.state == TRACK && !oor, $sformatf("first reversal gave state %0d oor %b", dut.state, oor));
    cycles(8 * 4 + 2);
    check(lol && !lock, $sformatf("8 corrections down: lol %b lock %b", lol, lock));
    fork : sweep_down
      wait (dut.code == 0);
      begin cycles(1200); check(0, "sweep down did not reach 0"); end
    join_any
    disable sweep_down;
    cycles(8);
    check(dut.code == 0 && oor, $sformatf("bottom end: code %0d oor %b", dut.code, oor));
    check(moves == 22, $sformatf("sweep down moved chains %0d times, not 22", moves));

    // REVERSALS AT A COARSE BOUNDARY
    standby = 1'b1;
    cycles(4);
    write(4'h3, 8'd23);
    write(4'h4, 8'h01);
    forced_lead = 1'b1;
    standby = 1'b0;
    fork : to_boundary
      wait (dut.code == 24);
      begin cycles(40); check(0, "WAKE did not step from 23 to 24"); end
    join_any
    disable to_boundary;
    #2;
    check(tap_e == 2 && tap_o == 3, $sformatf("at 24 from below: E %0d O %0d", tap_e, tap_o));
    decide(1'b0);
    check(dut.code == 23 && tap_e == 2 && tap_o == 3, $sformatf("reversal down at 24: code %0d E %0d O %0d", dut.code, tap_e, tap_o));
    decide(1'b1);
    check(dut.code == 24 && tap_e == 2 && tap_o == 3, $sformatf("reversal up at 23: code %0d E %0d O %0d", dut.code, tap_e, tap_o));
    decide(1'b1);
    check(dut.code == 24 && tap_e == 4 && tap_o == 3, $sformatf("lazy move up: code %0d E %0d O %0d", dut.code, tap_e, tap_o));
    decide(1'b0);
    check(dut.code == 25 && tap_e == 4, $sformatf("step after move up: code %0d E %0d", dut.code, tap_e));
    decide(1'b0);
    check(dut.code == 24 && tap_e == 4 && tap_o == 3, $sformatf("down to 24: code %0d E %0d O %0d", dut.code, tap_e, tap_o));
    decide(1'b0);
    check(dut.code == 24 && tap_e == 2 && tap_o == 3, $sformatf("lazy move down: code %0d E %0d O %0d", dut.code, tap_e, tap_o));
    decide(1'b1);
    check(dut.code == 23 && tap_e == 2, $sformatf("step after move down: code %0d E %0d", dut.code, tap_e));

    // LOAD IGNORED WITH EN HIGH
    value = dut.code;
    write(4'h3, 8'd100);
    write(4'h4, 8'h01);
    cycles(2);
    check(en && dut.code != 100 && tap_e != 12 && tap_o != 13, $sformatf("LOAD with en high moved the code to %0d", dut.code));

    // WAKE FROM 8 STEPS BELOW LOCK
    standby = 1'b1;
    cycles(4);
    check(!en && !lock && dut.state == STANDBY, "STANDBY did not gate the lines and clear lock");
    write(4'h3, 8'd18);
    write(4'h4, 8'h01);
    cycles(1);
    use_plant = 1'b1;
    @(negedge ck_ctl) standby = 1'b0;
    wait (en);
    @(posedge ck_ctl) #2;
    // en rose at the last edge, then two flush cycles
    for (int flush = 0; flush < 2; flush++) begin
      check(dut.code == 18 && dut.state == WAKE, $sformatf("flush cycle %0d: code %0d state %0d", flush, dut.code, dut.state));
      @(posedge ck_ctl) #2;
    end
    settle = -1;
    reversals = 0;
    first_lock = -1;
    last_dir = 0;
    code_min = 255;
    code_max = 0;
    previous = 18;
    for (int cycle = 0; cycle < 16; cycle++) begin
      dir = int'(dut.code) - previous;
      if (dir != 0 && last_dir != 0 && dir != last_dir) reversals++;
      if (dir != 0) last_dir = dir;
      if (reversals == 2 && first_lock < 0) check(lock, $sformatf("no lock at the second reversal, cycle %0d", cycle));
      if (lock && first_lock < 0) begin
        first_lock = cycle;
        check(reversals == 2, $sformatf("lock at reversal %0d", reversals));
      end
      if (settle < 0 && dut.code >= 26) settle = cycle;
      if (settle >= 0 && cycle > settle + 1) begin
        code_min = (dut.code < code_min) ? dut.code : code_min;
        code_max = (dut.code > code_max) ? dut.code : code_max;
        check(dut.code != previous, $sformatf("WAKE held the code at cycle %0d", cycle));
      end
      previous = dut.code;
      @(posedge ck_ctl) #2;
    end
    check(settle >= 8 && settle <= 10, $sformatf("WAKE reached 26 after %0d corrections, expected 9", settle));
    check(code_min == 26 && code_max == 27, $sformatf("WAKE limit cycle %0d to %0d, not 26 to 27", code_min, code_max));
    check(first_lock >= 0, "lock never set in WAKE");
    cycles(2);
    check(dut.state == TRACK, $sformatf("state %0d after wake_count corrections", dut.state));

    // TRACK HOLDS
    code_min = 255;
    code_max = 0;
    for (int cycle = 0; cycle < 200; cycle++) begin
      code_min = (dut.code < code_min) ? dut.code : code_min;
      code_max = (dut.code > code_max) ? dut.code : code_max;
      check(lock && !lol, $sformatf("TRACK lost lock at cycle %0d", cycle));
      @(posedge ck_ctl) #2;
    end
    check(code_min >= 26 && code_max <= 27, $sformatf("TRACK wandered from %0d to %0d", code_min, code_max));

    // STOPPED INPUT CLOCK
    ck_alive = 1'b0;
    #10 check(!lock, "lock stayed up with ck_alive low");
    cycles(3);
    ck_alive = 1'b1;
    cycles(3);
    check(dut.state == WAKE && !lock, $sformatf("after ck_alive returned: state %0d lock %b", dut.state, lock));
    cycles(24);
    check(dut.state == TRACK && lock, $sformatf("after the wake on clock return: state %0d lock %b", dut.state, lock));

    // HOST SEARCH REQUEST
    write(4'h4, 8'h02);
    cycles(1);
    check(dut.state == ACQUIRE && !lock, $sformatf("SEARCH request gave state %0d lock %b", dut.state, lock));
    cycles(12);
    check(dut.state == TRACK && dut.code >= 26 && dut.code <= 27, $sformatf("after SEARCH: state %0d code %0d", dut.state, dut.code));
    cycles(8 * 4);
    check(lock, "no lock after the second reversal from ACQUIRE");

    // LOSS OF LOCK ON A LARGE DRIFT
    target_x2 = 2 * 60;
    cycles(4 * 9 + 4);
    check(lol && !lock, $sformatf("drift of 33 steps: lol %b lock %b", lol, lock));

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    if (errors == 0 && checks > 1000) $display("PASS");
    else $display("FAIL");
    $finish;
  end

  initial begin
    #(PERIOD * 20000);
    $display("FAIL timeout");
    $finish;
  end

endmodule

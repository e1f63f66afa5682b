`timescale 1ps/1ps

module tb_ctrl;

  localparam int PERIOD = 1250;
  localparam logic [2:0] STARTUP = 3'd0, SEARCH = 3'd1, ACQUIRE = 3'd2, TRACK = 3'd3,
                         STANDBY = 3'd4, WAKE = 3'd5;

  logic        ck_ctl = 1'b0, rst_n, lead = 1'b0, ck_alive = 1'b1, standby = 1'b1;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [7:0]  reg_wdata = 8'h00;
  logic [7:0]  reg_rdata, wsel, wsel_b;
  logic [11:0] sel_e, sel_o, sel_e_b, sel_o_b;
  logic        en, lock, lol, oor, oor_fast;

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
  // The plant reads the codes that both lines' outputs really select, so the loop
  // delay is one controller cycle as on chip. Mode 1 is a lock point between two
  // codes (target_x2 is twice the lock point, compared with the sum of the two
  // line codes). Mode 2 is a pair of lines of delay dmin + k fine steps each in a
  // detector that is periodic in the input period.
  int      plant_mode = 0;  // 0 forced_lead, 1 lock point, 2 periodic line
  bit      forced_lead = 1'b0;
  int      target_x2 = 53;
  longint  period_fs = 312500, dmin_fs = 30500, fine_fs = 1138;
  logic [3:0] flip_mask = 4'b0000;  // search samples the plant inverts, by phase
  int      tap_e, tap_o, slices_o, line_code;
  int      tap_e_b, tap_o_b, slices_o_b, line_code_b;
  bit      flip;

  always_comb begin
    tap_e = 0;
    tap_o = 1;
    tap_e_b = 0;
    tap_o_b = 1;
    for (int j = 0; j < 12; j++) begin
      if (sel_e[j]) tap_e = 2 * j;
      if (sel_o[j]) tap_o = 2 * j + 1;
      if (sel_e_b[j]) tap_e_b = 2 * j;
      if (sel_o_b[j]) tap_o_b = 2 * j + 1;
    end
    slices_o = $countones(wsel);
    line_code = (8 - slices_o) * tap_e + slices_o * tap_o;
    slices_o_b = $countones(wsel_b);
    line_code_b = (8 - slices_o_b) * tap_e_b + slices_o_b * tap_o_b;
  end

  function automatic bit plant_short(input int sum);
    longint twice;
    if (plant_mode == 1) return sum < target_x2;
    twice = 2 * dmin_fs + sum * fine_fs;
    return (twice % period_fs) < period_fs / 2;
  endfunction

  always @* flip = dut.state == SEARCH && !dut.parked && !dut.finishing && flip_mask[dut.phase];

  always @(line_code, line_code_b, plant_mode, forced_lead, target_x2, period_fs, dmin_fs, fine_fs, flip)
    lead = (plant_mode == 0) ? forced_lead : plant_short(line_code + line_code_b) ^ flip;

  // CYCLE MONITOR
  // Every cycle: one-hot chains and each line's code equal to code + d and code - d.
  // Outside SEARCH, each line takes either one fine step or one chain shifted by one
  // place with no weight on it. The applied offset moves only on TRACK's cycles
  // without a correction, or as a give-way while a correction waits.
  int   moves = 0, offset_steps = 0;
  logic [7:0]  last_code, last_a, last_b;
  logic [11:0] last_e, last_o, last_e_b, last_o_b;
  logic signed [5:0] last_applied;
  logic [2:0]  last_state;
  bit   last_correction, monitor = 1'b0;

  function automatic int place(input logic [11:0] one_hot);
    for (int j = 0; j < 12; j++) if (one_hot[j]) return j;
    return -1;
  endfunction

  function automatic logic [7:0] weights(input int code);
    int c = code / 8, f = code % 8;
    logic [7:0] low = 8'((1 << f) - 1);
    return (c % 2 == 0) ? low : ~low;
  endfunction

  task automatic check_line(input string name, input int code, input int line, input logic [7:0] slices,
                            input logic [11:0] chain_e, input logic [11:0] chain_o, input logic [11:0] was_e,
                            input logic [11:0] was_o, input int was);
    int moved_e, moved_o, step;
    check($onehot(chain_e) && $onehot(chain_o), $sformatf("line %s chains not one-hot: %b %b", name, chain_e, chain_o));
    check(code >= 0 && code <= 184, $sformatf("line %s code %0d out of 0 to 184", name, code));
    check(line == code, $sformatf("line %s selects code %0d for %0d", name, line, code));
    check(slices == weights(code), $sformatf("line %s wsel %b for code %0d", name, slices, code));
    moved_e = place(chain_e) - place(was_e);
    moved_o = place(chain_o) - place(was_o);
    step = code - was;
    if (en && dut.state != SEARCH) begin
      check(moved_e * moved_e <= 1 && moved_o * moved_o <= 1, $sformatf("line %s chain jumped", name));
      check(step * step <= 1, $sformatf("line %s code jumped from %0d to %0d", name, was, code));
      check(!((moved_e != 0 || moved_o != 0) && step != 0), $sformatf("line %s chain moved in a step", name));
      check(!(moved_e != 0 && moved_o != 0), $sformatf("line %s both chains moved", name));
    end

    // the search's walk, but for the placement of c = 0 at a search's start
    if (en && dut.state == SEARCH && last_state == SEARCH && !(code == 0 && placed(0))) begin
      check(moved_e * moved_e <= 1 && moved_o * moved_o <= 1, $sformatf("line %s chain jumped in SEARCH", name));
      check(!(moved_e != 0 && weights(was) != 8'hFF) && !(moved_o != 0 && weights(was) != 8'h00),
            $sformatf("line %s moved a chain that carries weight in SEARCH", name));
      check(!((moved_e != 0 || moved_o != 0) && step != 0), $sformatf("line %s chain moved in a step in SEARCH", name));
      check(step == 0 || step == 8 || step == -8, $sformatf("line %s code jumped from %0d to %0d in SEARCH", name, was, code));
    end
  endtask

  always @(posedge ck_ctl) begin
    #1;
    if (monitor && rst_n) begin
      int code_a, code_b;
      code_a = int'(dut.code) + int'(dut.applied);
      code_b = int'(dut.code) - int'(dut.applied);
      check_line("A", code_a, line_code, wsel, sel_e, sel_o, last_e, last_o, int'(last_a));
      check_line("B", code_b, line_code_b, wsel_b, sel_e_b, sel_o_b, last_e_b, last_o_b, int'(last_b));
      check(dut.applied >= -31 && dut.applied <= 31, $sformatf("applied offset %0d", dut.applied));
      if (en && dut.state != SEARCH) begin
        if (sel_e != last_e || sel_o != last_o || sel_e_b != last_e_b || sel_o_b != last_o_b) moves++;
        check(int'(dut.code) - int'(last_code) <= 1 && int'(last_code) - int'(dut.code) <= 1,
              $sformatf("code jumped from %0d to %0d", last_code, dut.code));
        if (dut.applied != last_applied) begin
          offset_steps++;
          check(dut.code == last_code, "offset step with a correction");
          check(dut.applied - last_applied == 1 || last_applied - dut.applied == 1, "offset jumped");
          if (last_correction)
            check(dut.pending && (dut.applied < 0 ? -dut.applied : dut.applied)
                                 < (last_applied < 0 ? -last_applied : last_applied),
                  "offset moved on a correction cycle other than to give way");
          else
            check(last_state == TRACK, $sformatf("offset walked in state %0d", last_state));
        end
      end
    end
    last_code = dut.code;
    last_a = 8'(int'(dut.code) + int'(dut.applied));
    last_b = 8'(int'(dut.code) - int'(dut.applied));
    last_applied = dut.applied;
    last_e = sel_e;
    last_o = sel_o;
    last_e_b = sel_e_b;
    last_o_b = sel_o_b;
  end

  // correction cycles, sampled before the edge that acts on them
  always @(negedge ck_ctl) begin
    last_correction = dut.given_lead[0].step_request;
    last_state = dut.state;
  end

  // both chains of both lines as a preset load with no offset places them
  function automatic bit placed(input int code);
    int coarse = code / 8;
    return tap_e == ((coarse % 2 == 0) ? coarse : (coarse == 23 ? 22 : coarse + 1))
        && tap_o == ((coarse % 2 == 1) ? coarse : coarse + 1)
        && wsel == weights(code)
        && tap_e_b == tap_e && tap_o_b == tap_o && wsel_b == wsel;
  endfunction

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

  // read-back of the line codes and the applied offset against the state it was loaded from
  task automatic check_read_back(input string name);
    logic [7:0] code_a, code_b, applied, code, status;
    logic [7:0] seen_a, seen_b, seen_applied, seen_code, seen_status;
    @(negedge ck_ctl);
    reg_addr = 4'hD;
    code_a = dut.code_a;
    @(negedge ck_ctl);
    seen_a = reg_rdata;
    reg_addr = 4'hE;
    code_b = dut.code_b;
    @(negedge ck_ctl);
    seen_b = reg_rdata;
    reg_addr = 4'h6;
    applied = 8'(dut.applied);
    @(negedge ck_ctl);
    seen_applied = reg_rdata;
    reg_addr = 4'h8;
    code = dut.code;
    @(negedge ck_ctl);
    seen_code = reg_rdata;
    reg_addr = 4'hB;
    status = {dut.offset != dut.applied, oor_fast, dut.state, oor, lol, lock};
    @(negedge ck_ctl);
    seen_status = reg_rdata;
    check(seen_a == code_a && seen_b == code_b && seen_applied == applied && seen_code == code && seen_status == status,
          $sformatf("%s: read CODE_A %0d CODE_B %0d APPLIED %0d CODE %0d STATUS %b, expected %0d %0d %0d %0d %b", name,
                    seen_a, seen_b, $signed(seen_applied), seen_code, seen_status, code_a, code_b, $signed(applied),
                    code, status));
  endtask

  task automatic wait_applied(input int wanted, input int limit, output int count, input string name);
    count = 0;
    while (dut.applied != wanted && count < limit) begin
      @(posedge ck_ctl) #2;
      count++;
    end
    check(dut.applied == wanted, $sformatf("%s: applied offset %0d after %0d cycles, expected %0d",
                                           name, dut.applied, count, wanted));
  endtask

  // in lock at an end: lock holds and the applied offset sits where its line meets the end
  task automatic hold_at_end(input int low_code, input int written, input string name);
    int lowest = 31, highest = -31, bad = 0, room;
    write(4'h5, 8'(written));
    cycles(60);
    repeat (200) begin
      @(posedge ck_ctl) #2;
      lowest = (dut.applied < lowest) ? dut.applied : lowest;
      highest = (dut.applied > highest) ? dut.applied : highest;
      if (!(lock && dut.state == TRACK && dut.code >= low_code && dut.code <= low_code + 1)) bad++;
    end
    check(bad == 0, $sformatf("%s: %0d cycles out of locked TRACK on %0d to %0d", name, bad, low_code, low_code + 1));
    room = (low_code < 92) ? low_code : 184 - low_code - 1;
    if (written < 0) room = -room;
    check((lowest == room && highest == room) || (lowest == room - 1 && highest == room)
          || (lowest == room && highest == room + 1),
          $sformatf("%s: applied offset %0d to %0d, expected next to %0d", name, lowest, highest, room));
    check(oor == 1'b0, $sformatf("%s: oor set by the give-way", name));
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


  // SEARCH FOLLOWER
  // Entered in the cycle that SEARCH begins. The lines walk to every probe in expected,
  // which must then hold its code, with the whole weight on its own tap, for four cycles,
  // and the search must end on the result (one settle cycle, then ACQUIRE) or park.
  localparam int PARK_FAST = -1, PARK_SLOW = -2;
  localparam int WALK_CYCLES = 48;  // two edges a tap across every coarse step
  int expected[$];

  // both lines at CODE with the whole weight on its tap
  function automatic bit on_tap(input int code);
    int coarse = code / 8;
    return ((coarse % 2 == 0) ? tap_e == coarse : tap_o == coarse) && wsel == weights(code)
        && tap_e_b == tap_e && tap_o_b == tap_o && wsel_b == wsel;
  endfunction

  task automatic walk_to(input int code, input string name);
    int count = 0;
    while (dut.code != code && count < WALK_CYCLES) begin
      @(posedge ck_ctl) #2;
      count++;
    end
    check(dut.code == code, $sformatf("%s: the walk to code %0d stopped at %0d", name, code, dut.code));
  endtask

  task automatic follow_search(input int result, input string name);
    foreach (expected[i]) begin
      if (i > 0) walk_to(8 * expected[i], name);
      check(dut.state == SEARCH && dut.code == 8 * expected[i] && on_tap(8 * expected[i]) && !lock && !oor,
            $sformatf("%s: probe %0d gave state %0d code %0d oor %b, expected c = %0d",
                      name, i, dut.state, dut.code, oor, expected[i]));
      repeat (3) begin
        @(posedge ck_ctl) #2;
        check(dut.state == SEARCH && dut.code == 8 * expected[i],
              $sformatf("%s: probe %0d (c = %0d) not held four cycles", name, i, expected[i]));
      end
      @(posedge ck_ctl) #2;
    end
    if (result < 0) begin
      check(dut.state == SEARCH && dut.code == ((result == PARK_FAST) ? 0 : 184) && oor
            && oor_fast == (result == PARK_FAST) && !lock,
            $sformatf("%s: park gave state %0d code %0d oor %b oor_fast %b lock %b",
                      name, dut.state, dut.code, oor, oor_fast, lock));
    end else begin
      walk_to(8 * result, name);
      check(dut.state == SEARCH && dut.code == 8 * result && on_tap(8 * result) && !oor,
            $sformatf("%s: result state %0d code %0d, expected c = %0d", name, dut.state, dut.code, result));
      @(posedge ck_ctl) #2;
      check(dut.state == ACQUIRE && dut.code == 8 * result && dut.reference == 8 * result,
            $sformatf("%s: after the settle cycle state %0d code %0d reference %0d",
                      name, dut.state, dut.code, dut.reference));
    end
  endtask

  task automatic wait_state(input logic [2:0] wanted, input int limit, input string name);
    int count = 0;
    while (dut.state != wanted && count < limit) begin
      @(posedge ck_ctl) #2;
      count++;
    end
    check(dut.state == wanted, $sformatf("%s: state %0d after %0d cycles, expected %0d", name, dut.state, count, wanted));
  endtask

  task automatic wait_lock(input int limit, input string name);
    int count = 0;
    while (!lock && count < limit) begin
      @(posedge ck_ctl) #2;
      count++;
    end
    check(lock, $sformatf("%s: no lock after %0d cycles (state %0d code %0d)", name, count, dut.state, dut.code));
  endtask

  // the code must stay on the two codes around the lock point, locked and in TRACK
  task automatic hold_lock(input int low_code, input int count, input string name);
    int lowest = 255, highest = 0, bad = 0;
    repeat (count) begin
      @(posedge ck_ctl) #2;
      lowest = (dut.code < lowest) ? dut.code : lowest;
      highest = (dut.code > highest) ? dut.code : highest;
      if (!(lock && !lol && !oor && dut.state == TRACK)) bad++;
    end
    check(bad == 0, $sformatf("%s: %0d cycles out of locked TRACK", name, bad));
    check(lowest >= low_code && highest <= low_code + 1,
          $sformatf("%s: held %0d to %0d, expected %0d to %0d", name, lowest, highest, low_code, low_code + 1));
  endtask

  // reset with standby low: two synchroniser cycles, 8 STARTUP cycles, then SEARCH
  task automatic cold_start(input int result, input string name);
    int startup = 0;
    standby = 1'b0;
    rst_n = 1'b0;
    cycles(3);
    #300 rst_n = 1'b1;
    wait (dut.reset_n);
    #2;
    // en follows one edge after the reset synchroniser lets go
    while (dut.state == STARTUP && startup < 20) begin
      if (startup > 0) check(en, $sformatf("%s: en low in STARTUP", name));
      @(posedge ck_ctl) #2;
      startup++;
    end
    check(startup == 8 && dut.state == SEARCH, $sformatf("%s: STARTUP took %0d cycles", name, startup));
    follow_search(result, name);
  endtask

  // wake with the plant moved in standby; the rule must fire exactly at 24 steps, or never
  task automatic wake_after_change(input bit rearm, input string name);
    int distance, locked_code;
    locked_code = dut.code;
    standby = 1'b1;
    cycles(4);
    check(!lock && dut.state == STANDBY, $sformatf("%s: standby", name));
    check(dut.reference >= locked_code - 1 && dut.reference <= locked_code + 1,
          $sformatf("%s: reference %0d for locked code %0d", name, dut.reference, locked_code));
    standby = 1'b0;
    wait (dut.state == WAKE);
    #2;
    for (int cycle = 0; cycle < 120 && dut.state != SEARCH && !lock; cycle++) begin
      distance = (dut.code > dut.reference) ? dut.code - dut.reference : dut.reference - dut.code;
      @(posedge ck_ctl) #2;
      check((dut.state == SEARCH) == (distance >= 24),
            $sformatf("%s: state %0d one cycle after code %0d with reference %0d", name, dut.state, dut.code, dut.reference));
    end
    if (rearm) check(dut.state == SEARCH, $sformatf("%s: no SEARCH after the wake (code %0d)", name, dut.code));
    else check(dut.state != SEARCH && lock, $sformatf("%s: state %0d lock %b after the wake", name, dut.state, lock));
  endtask

  logic [7:0] value;
  int coarse, settle, reversals, first_lock, last_dir, dir, code_min, code_max, previous, blocked;

  initial begin
    // RESET INTO STANDBY
    reset(1'b1);
    monitor = 1'b1;
    cycles(2);
    read(4'hB, value);
    check(state_of(value) == STANDBY && !en && !lock, $sformatf("after reset with standby: status %b en %b", value, en));
    read(4'h1, value); check(value == 8'd32, $sformatf("wake_count reset value %0d", value));

    // CLAMPS
    write(4'h0, 8'd1);   read(4'h0, value); check(value == 8'd2, $sformatf("N_bw 1 read %0d", value));
    write(4'h0, 8'd0);   read(4'h0, value); check(value == 8'd2, $sformatf("N_bw 0 read %0d", value));
    write(4'h0, 8'd20);  read(4'h0, value); check(value == 8'd15, $sformatf("N_bw 20 read %0d", value));
    write(4'h0, 8'd9);   read(4'h0, value); check(value == 8'd9, $sformatf("N_bw 9 read %0d", value));
    write(4'h0, 8'd4);
    write(4'h3, 8'd200); read(4'h3, value); check(value == 8'd184, $sformatf("preset 200 read %0d", value));
    write(4'h3, 8'd184); read(4'h3, value); check(value == 8'd184, $sformatf("preset 184 read %0d", value));
    write(4'h2, 8'd0);   read(4'h2, value); check(value == 8'd2, $sformatf("lol count 0 read %0d", value));
    write(4'h2, 8'd1);   read(4'h2, value); check(value == 8'd2, $sformatf("lol count 1 read %0d", value));
    write(4'h2, 8'd2);   read(4'h2, value); check(value == 8'd2, $sformatf("lol count 2 read %0d", value));
    write(4'h2, 8'd16);  read(4'h2, value); check(value == 8'd15, $sformatf("lol count 16 read %0d", value));
    write(4'h2, 8'd8);

    // CODE MAPPING THROUGH PRESET LOADS
    for (int code = 0; code <= 184; code++) begin
      coarse = code / 8;
      write(4'h3, 8'(code));
      write(4'h4, 8'h01);
      cycles(1);
      check(dut.code == code && dut.reference == code, $sformatf("LOAD %0d gave %0d", code, dut.code));
      check(tap_e == ((coarse % 2 == 0) ? coarse : (coarse == 23 ? 22 : coarse + 1)), $sformatf("code %0d: chain E on %0d", code, tap_e));
      check(tap_o == ((coarse % 2 == 1) ? coarse : coarse + 1), $sformatf("code %0d: chain O on %0d", code, tap_o));
      check(wsel == weights(code), $sformatf("code %0d: wsel %b", code, wsel));
      if (code % 23 == 0) begin
        read(4'h8, value); check(value == 8'(code), $sformatf("read-back code %0d for %0d", value, code));
        read(4'h9, value); check(value == 8'(tap_e), $sformatf("read-back E %0d for %0d", value, tap_e));
        read(4'hA, value); check(value == 8'(tap_o), $sformatf("read-back O %0d for %0d", value, tap_o));
      end
    end

    // REVERSALS AT A COARSE BOUNDARY
    write(4'h3, 8'd23);
    write(4'h4, 8'h01);
    plant_mode = 0;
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
    plant_mode = 1;
    target_x2 = 53;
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
    for (int cycle = 0; cycle < 32; cycle++) begin
      check(dut.state == WAKE, $sformatf("left WAKE after %0d of 32 corrections", cycle));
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
    hold_lock(26, 200, "track after wake");

    // STOPPED INPUT CLOCK
    ck_alive = 1'b0;
    #10 check(!lock, "lock stayed up with ck_alive low");
    cycles(3);
    ck_alive = 1'b1;
    cycles(3);
    check(dut.state == WAKE && !lock, $sformatf("after ck_alive returned: state %0d lock %b", dut.state, lock));
    cycles(40);
    check(dut.state == TRACK && lock, $sformatf("after the wake on clock return: state %0d lock %b", dut.state, lock));

    // HOST SEARCH FROM TRACK
    write(4'h4, 8'h02);
    expected = '{0, 1, 3, 7, 5, 4};
    follow_search(3, "search command in TRACK");
    wait_lock(40, "search command in TRACK");
    hold_lock(26, 100, "search command in TRACK");

    // MAJORITY OF THREE
    // One flipped sample, or the discarded settle sample with one more, changes
    // nothing. Two flipped votes turn every probe, so probe 0 reads "too long".
    for (int mask = 1; mask < 16; mask++) begin
      bit outvoted;
      outvoted = $countones(mask[3:1]) >= 2;
      flip_mask = 4'(mask);
      write(4'h4, 8'h02);
      if (outvoted) begin
        expected = '{0};
        follow_search(PARK_FAST, $sformatf("flip mask %b", flip_mask));
        flip_mask = 4'b0000;
        write(4'h4, 8'h02);
      end
      expected = '{0, 1, 3, 7, 5, 4};
      follow_search(3, $sformatf("flip mask %b", flip_mask));
      flip_mask = 4'b0000;
      wait_lock(40, $sformatf("flip mask %b", mask));
    end

    // LOL RESTARTS SEARCH
    target_x2 = 2 * 60 + 1;
    wait_state(SEARCH, 60, "lol");
    check(lol && !lock, $sformatf("lol %b lock %b on entering SEARCH", lol, lock));
    check(dut.code == 0, "lol search did not start from c = 0");
    expected = '{0, 1, 3, 7, 11, 9, 8};
    follow_search(7, "lol");
    check(!lol, "lol still set in ACQUIRE");
    wait_lock(40, "after lol");
    hold_lock(60, 100, "after lol");

    // COLD STARTS AT KNOWN LOCK POINTS
    target_x2 = 9;
    expected = '{0, 1};
    cold_start(0, "lock point 4.5");
    wait_lock(40, "lock point 4.5");
    hold_lock(4, 60, "lock point 4.5");

    target_x2 = 17;
    expected = '{0, 1, 3, 2};
    cold_start(1, "lock point 8.5");
    wait_lock(40, "lock point 8.5");
    hold_lock(8, 60, "lock point 8.5");

    target_x2 = 53;
    expected = '{0, 1, 3, 7, 5, 4};
    cold_start(3, "lock point 26.5");
    wait_lock(40, "lock point 26.5");
    hold_lock(26, 60, "lock point 26.5");

    target_x2 = 201;
    expected = '{0, 1, 3, 7, 11, 15, 13, 12};
    cold_start(12, "lock point 100.5");
    wait_lock(40, "lock point 100.5");
    hold_lock(100, 60, "lock point 100.5");

    target_x2 = 361;
    expected = '{0, 1, 3, 7, 11, 15, 23, 19, 21, 22};
    cold_start(22, "lock point 180.5");
    wait_lock(40, "lock point 180.5");
    hold_lock(180, 60, "lock point 180.5");

    target_x2 = 367;
    expected = '{0, 1, 3, 7, 11, 15, 23, 19, 21, 22};
    cold_start(22, "lock point 183.5");
    wait_lock(40, "lock point 183.5");
    hold_lock(183, 60, "lock point 183.5");

    // OUT OF RANGE, FAST: PARKED AT 0 UNTIL THE SEARCH COMMAND
    target_x2 = -1;
    expected = '{0};
    cold_start(PARK_FAST, "too fast");
    // the rate comes back in range, but the park holds until the command
    target_x2 = 53;
    blocked = 0;
    repeat (100) begin
      @(posedge ck_ctl) #2;
      if (!(dut.state == SEARCH && dut.code == 0 && oor && oor_fast && !lock && placed(0))) blocked++;
    end
    check(blocked == 0, $sformatf("fast park left in %0d of 100 cycles", blocked));
    read(4'hB, value);
    check(value == {1'b0, 1'b1, SEARCH, 1'b1, 1'b0, 1'b0}, $sformatf("parked fast: status %b", value));
    target_x2 = -1;
    write(4'h4, 8'h02);
    follow_search(PARK_FAST, "search command, still too fast");
    target_x2 = 53;
    write(4'h4, 8'h02);
    expected = '{0, 1, 3, 7, 5, 4};
    follow_search(3, "search command after the fast park");
    wait_lock(40, "search command after the fast park");
    hold_lock(26, 60, "search command after the fast park");

    // OUT OF RANGE, SLOW: PARKED AT 184, LEFT BY STANDBY
    target_x2 = 400;
    expected = '{0, 1, 3, 7, 11, 15, 23};
    cold_start(PARK_SLOW, "too slow");
    cycles(100);
    check(dut.state == SEARCH && dut.code == 184 && oor && !oor_fast && !lock, "slow park did not hold");
    read(4'hB, value);
    check(value == {1'b0, 1'b0, SEARCH, 1'b1, 1'b0, 1'b0}, $sformatf("parked slow: status %b", value));
    standby = 1'b1;
    cycles(4);
    check(dut.state == STANDBY && !en, "standby from the slow park");
    standby = 1'b0;
    // the wake from 184 is blocked, and lol in TRACK searches and parks again
    wait_state(WAKE, 8, "wake from the slow park");
    wait_state(SEARCH, 120, "still too slow after the wake");
    check(lol && oor == 1'b0, "lol search from 184");
    follow_search(PARK_SLOW, "still too slow after the wake");

    // HOST SEARCH FROM WAKE
    target_x2 = 53;
    standby = 1'b1;
    cycles(4);
    write(4'h3, 8'd100);
    write(4'h4, 8'h01);
    standby = 1'b0;
    wait_state(WAKE, 8, "search command in WAKE");
    cycles(4);
    check(dut.state == WAKE && dut.code < 100, $sformatf("wake from 100: state %0d code %0d", dut.state, dut.code));
    write(4'h4, 8'h02);
    expected = '{0, 1, 3, 7, 5, 4};
    follow_search(3, "search command in WAKE");
    wait_lock(40, "search command in WAKE");
    hold_lock(26, 60, "search command in WAKE");

    // RATE CHANGES AND DRIFT IN STANDBY, PERIODIC DETECTOR
    // TT-like line: 30.5 ps plus 1.138 ps a step. Locked at 1.6 GHz, then the rate
    // goes to 3.2 GHz with 2D just past T, where the detector reads "too short"
    // and the wake walks up towards 270 degrees until the rule searches.
    plant_mode = 2;
    period_fs = 625000;
    dmin_fs = 30500;
    expected = '{0, 1, 3, 7, 11, 15, 13, 14};
    cold_start(13, "1.6 GHz");
    wait_lock(40, "1.6 GHz");
    hold_lock(110, 60, "1.6 GHz");

    period_fs = 312500;
    dmin_fs = 31500;
    wake_after_change(1'b1, "1.6 to 3.2 GHz");
    expected = '{0, 1, 3, 7, 5, 6};
    follow_search(5, "1.6 to 3.2 GHz");
    wait_lock(40, "1.6 to 3.2 GHz");
    hold_lock(40, 200, "1.6 to 3.2 GHz");

    // a 40 C drift of 10 steps relocks in WAKE with no search
    dmin_fs = 31500 - 10 * 1138;
    wake_after_change(1'b0, "drift of 10 steps");
    wait_state(TRACK, 40, "drift of 10 steps");
    hold_lock(50, 200, "drift of 10 steps");

    period_fs = 625000;
    wake_after_change(1'b1, "3.2 to 1.6 GHz");
    expected = '{0, 1, 3, 7, 11, 15, 13, 14};
    follow_search(14, "3.2 to 1.6 GHz");
    wait_lock(40, "3.2 to 1.6 GHz");
    hold_lock(119, 300, "3.2 to 1.6 GHz");

    // TRACKING SWEEP OVER THE WHOLE RANGE
    // A lock point that moves one step every 16 cycles is tracked in lock from
    // one end to the other, with one lazy chain move at each boundary.
    plant_mode = 1;
    target_x2 = 9;
    expected = '{0, 1};
    cold_start(0, "sweep start");
    wait_lock(40, "sweep start");
    cycles(40);
    moves = 0;
    blocked = 0;
    for (int lock_point = 5; lock_point <= 183; lock_point++) begin
      target_x2 = 2 * lock_point + 1;
      repeat (16) begin
        @(posedge ck_ctl) #2;
        if (!(lock && dut.state == TRACK)) blocked++;
      end
    end
    cycles(16);
    check(blocked == 0 && dut.code >= 183, $sformatf("sweep up: %0d cycles out of lock, code %0d", blocked, dut.code));
    check(moves == 22, $sformatf("sweep up moved chains %0d times, not 22", moves));

    // past the top: blocked corrections raise oor, then lol searches and parks
    target_x2 = 400;
    wait_state(SEARCH, 60, "past the top");
    check(lol && !lock, "past the top: no lol");
    expected = '{0, 1, 3, 7, 11, 15, 23};
    follow_search(PARK_SLOW, "past the top");

    target_x2 = 367;
    write(4'h4, 8'h02);
    expected = '{0, 1, 3, 7, 11, 15, 23, 19, 21, 22};
    follow_search(22, "sweep down start");
    wait_lock(40, "sweep down start");
    cycles(40);
    moves = 0;
    blocked = 0;
    for (int lock_point = 182; lock_point >= 4; lock_point--) begin
      target_x2 = 2 * lock_point + 1;
      repeat (16) begin
        @(posedge ck_ctl) #2;
        if (!(lock && dut.state == TRACK)) blocked++;
      end
    end
    cycles(16);
    check(blocked == 0 && dut.code <= 5, $sformatf("sweep down: %0d cycles out of lock, code %0d", blocked, dut.code));
    check(moves == 22, $sformatf("sweep down moved chains %0d times, not 22", moves));

    // past the bottom
    target_x2 = -1;
    fork : to_bottom
      begin
        wait (dut.code == 0 && oor);
        #2;
        check(oor_fast && dut.state == TRACK, $sformatf("blocked at 0: oor_fast %b state %0d", oor_fast, dut.state));
      end
      begin cycles(100); check(0, "the bottom end was not reached"); end
    join_any
    disable to_bottom;
    wait_state(SEARCH, 60, "past the bottom");
    expected = '{0};
    follow_search(PARK_FAST, "past the bottom");

    // OFFSET REGISTER
    write(4'h5, 8'h80); read(4'h5, value); check(value == 8'hE1, $sformatf("offset -128 read %0d", $signed(value)));
    write(4'h5, 8'hE0); read(4'h5, value); check(value == 8'hE1, $sformatf("offset -32 read %0d", $signed(value)));
    write(4'h5, 8'hE1); read(4'h5, value); check(value == 8'hE1, $sformatf("offset -31 read %0d", $signed(value)));
    write(4'h5, 8'd32);  read(4'h5, value); check(value == 8'd31, $sformatf("offset 32 read %0d", $signed(value)));
    write(4'h5, 8'd127); read(4'h5, value); check(value == 8'd31, $sformatf("offset 127 read %0d", $signed(value)));
    write(4'h5, 8'd31);  read(4'h5, value); check(value == 8'd31, $sformatf("offset 31 read %0d", $signed(value)));
    write(4'h5, 8'hFB); read(4'h5, value); check(value == 8'hFB, $sformatf("offset -5 read %0d", $signed(value)));
    // parked, so the offset is not applied
    check(dut.applied == 0, "offset applied in SEARCH");
    read(4'hB, value);
    check(value == {1'b1, 1'b1, SEARCH, 1'b1, lol, 1'b0}, $sformatf("parked with an offset: status %b", value));
    write(4'h5, 8'd0);
    read(4'hB, value);
    check(value[7] == 1'b0, $sformatf("offset 0: status %b", value));

    // OFFSET WALK IN TRACK
    // Every walk cycle steps the offset or shifts a chain, so a 16-step walk at N_bw = 4
    // takes 16 steps, the chain waits and the correction cycles between them.
    plant_mode = 1;
    target_x2 = 201;
    write(4'h4, 8'h02);
    expected = '{0, 1, 3, 7, 11, 15, 13, 12};
    follow_search(12, "offset walk");
    wait_lock(40, "offset walk");
    cycles(20);
    check_read_back("no offset");
    offset_steps = 0;
    write(4'h5, 8'd16);
    wait_applied(16, 40, settle, "walk to +16");
    check(settle >= 21, $sformatf("walk to +16 took %0d cycles", settle));
    check(offset_steps == 16, $sformatf("walk to +16 took %0d offset steps", offset_steps));
    hold_lock(100, 60, "offset +16");
    check_read_back("offset +16");
    write(4'h5, 8'hF0);
    wait_applied(-16, 70, settle, "walk to -16");
    check(settle >= 42, $sformatf("walk to -16 took %0d cycles", settle));
    hold_lock(100, 60, "offset -16");
    check_read_back("offset -16");

    // write during a walk
    write(4'h5, 8'd8);
    cycles(8);
    check(dut.applied > -16 && dut.applied < 0, $sformatf("applied offset %0d eight cycles into a walk", dut.applied));
    write(4'h5, 8'hF4);
    wait_applied(-12, 30, settle, "walk turned back");
    hold_lock(100, 60, "offset -12");

    // PRESET LOAD WITH AN OFFSET HELD
    // The lines would leave 0 to 184 at the preset, so the load clips the offset.
    standby = 1'b1;
    cycles(4);
    check(dut.state == STANDBY && dut.applied == -12, $sformatf("standby: state %0d applied %0d", dut.state, dut.applied));
    write(4'h3, 8'd178);
    write(4'h4, 8'h01);
    cycles(1);
    check(dut.code == 178 && dut.applied == -6, $sformatf("load 178 with offset -12: code %0d applied %0d",
                                                         dut.code, dut.applied));
    check_read_back("preset load with an offset");
    write(4'h3, 8'd3);
    write(4'h4, 8'h01);
    cycles(1);
    check(dut.code == 3 && dut.applied == -3, $sformatf("load 3 with offset -6: code %0d applied %0d",
                                                       dut.code, dut.applied));
    write(4'h3, 8'd100);
    write(4'h4, 8'h01);
    cycles(1);
    check(dut.code == 100 && dut.applied == -3, $sformatf("load 100 with offset -3: code %0d applied %0d",
                                                         dut.code, dut.applied));
    standby = 1'b0;
    wait_state(TRACK, 60, "wake with an offset");
    check(dut.applied == -3, $sformatf("wake changed the offset to %0d", dut.applied));
    wait_applied(-12, 40, settle, "walk after the wake");
    hold_lock(100, 60, "offset -12 after the wake");

    // SEARCH WITH AN OFFSET
    write(4'h4, 8'h02);
    #2;
    expected = '{0, 1, 3, 7, 11, 15, 13, 12};
    follow_search(12, "search with an offset");
    wait_lock(40, "search with an offset");
    wait_applied(-12, 40, settle, "walk after the search");

    // OFFSET AT THE CODE ENDS
    // Near 184 and 0 the walk stops at each line's own end, and a correction that would
    // push a line past it makes the offset give way first.
    target_x2 = 361;
    write(4'h5, 8'd0);
    write(4'h4, 8'h02);
    expected = '{0, 1, 3, 7, 11, 15, 23, 19, 21, 22};
    follow_search(22, "top end");
    wait_lock(40, "top end");
    hold_at_end(180, 31, "top end, line A");
    hold_at_end(180, -31, "top end, line B");

    target_x2 = 9;
    write(4'h5, 8'd0);
    write(4'h4, 8'h02);
    expected = '{0, 1};
    follow_search(0, "bottom end");
    wait_lock(40, "bottom end");
    hold_at_end(4, 31, "bottom end, line B");
    hold_at_end(4, -31, "bottom end, line A");

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    if (errors == 0 && checks > 1000) $display("PASS");
    else $display("FAIL");
    $finish;
  end

  initial begin
    #(PERIOD * 100000);
    $display("FAIL timeout");
    $finish;
  end

endmodule

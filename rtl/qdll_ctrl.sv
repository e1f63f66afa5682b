// Code controller of the quarter-cycle DLL: sequencer, bang-bang filter, chain steering and registers.

module qdll_ctrl (
    input  logic        ck_ctl,
    input  logic        rst_n,
    input  logic        lead,      // 1: line too short, step up
    input  logic        ck_alive,
    input  logic        standby,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic [11:0] sel_e,     // line A chain E, tap 2j
    output logic [11:0] sel_o,     // line A chain O, tap 2j+1
    output logic [7:0]  wsel,
    output logic [11:0] sel_e_b,   // line B
    output logic [11:0] sel_o_b,
    output logic [7:0]  wsel_b,
    output logic        en,
    output logic        lock,
    output logic        lol,
    output logic        oor,
    output logic        oor_fast   // with oor: input too fast for code 0
);

  // STATES AND CONSTANTS
  localparam logic [2:0] STARTUP = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] TRACK   = 3'd3;
  localparam logic [2:0] STANDBY = 3'd4;
  localparam logic [2:0] WAKE    = 3'd5;

  localparam logic [7:0] CODE_MAX = 8'd184;
  localparam logic [2:0] STARTUP_FLUSH = 3'd7;  // 8 cycles
  localparam logic [2:0] WAKE_FLUSH    = 3'd2;  // 2 cycles after en rises
  localparam logic [4:0] COARSE_MAX    = 5'd23;
  localparam logic [7:0] REARM_STEPS   = 8'd24;
  localparam logic signed [5:0] OFFSET_MAX = 6'sd31;

  localparam logic [3:0] ADDR_NBW     = 4'h0;
  localparam logic [3:0] ADDR_WAKE    = 4'h1;
  localparam logic [3:0] ADDR_LOL     = 4'h2;
  localparam logic [3:0] ADDR_PRESET  = 4'h3;
  localparam logic [3:0] ADDR_COMMAND = 4'h4;
  localparam logic [3:0] ADDR_OFFSET  = 4'h5;
  localparam logic [3:0] ADDR_APPLIED = 4'h6;
  localparam logic [3:0] ADDR_CODE    = 4'h8;
  localparam logic [3:0] ADDR_TAP_E   = 4'h9;
  localparam logic [3:0] ADDR_TAP_O   = 4'hA;
  localparam logic [3:0] ADDR_STATUS  = 4'hB;
  localparam logic [3:0] ADDR_WSEL    = 4'hC;
  localparam logic [3:0] ADDR_CODE_A  = 4'hD;
  localparam logic [3:0] ADDR_CODE_B  = 4'hE;

  // RESET AND INPUT SYNCHRONISERS
  logic reset_meta, reset_n;
  always_ff @(posedge ck_ctl or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // Reset by rst_n itself, so standby is already sampled when reset_n releases
  // and the lines stay gated through a reset taken in standby.
  logic standby_meta, standby_sync;
  always_ff @(posedge ck_ctl or negedge rst_n)
    if (!rst_n) {standby_sync, standby_meta} <= 2'b00;
    else          {standby_sync, standby_meta} <= {standby_meta, standby};

  // ck_ctl stops together with the input clock, so a stop is caught by an
  // asynchronous set and seen in the clock domain once the clock returns.
  // Reset sets the same pair to keep it out of X.
  logic lost_set_n, lost_meta, lost_sync;
  assign lost_set_n = ck_alive && rst_n;
  always_ff @(posedge ck_ctl or negedge lost_set_n)
    if (!lost_set_n) {lost_sync, lost_meta} <= 2'b11;
    else           {lost_sync, lost_meta} <= {lost_meta, 1'b0};

  // The detector output resolves here for half a controller cycle, less the
  // next-state selection, before the decision flops take it on the rising edge.
  logic lead_fall;
  always_ff @(negedge ck_ctl or negedge reset_n)
    if (!reset_n) lead_fall <= 1'b0;
    else          lead_fall <= lead;

  // REGISTERS
  logic [3:0] n_bw, lol_count;
  logic [7:0] wake_count, preset;
  logic signed [5:0] offset;   // the applied offset walks toward it
  logic       load_request, search_request;

  always_ff @(posedge ck_ctl or negedge reset_n)
    if (!reset_n) begin
      n_bw       <= 4'd4;
      wake_count <= 8'd32;
      lol_count  <= 4'd8;
      preset     <= 8'd0;
      offset     <= 6'sd0;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_NBW:    n_bw       <= (reg_wdata[7:0] < 8'd2) ? 4'd2 : (reg_wdata[7:0] > 8'd15) ? 4'd15 : reg_wdata[3:0];
        ADDR_WAKE:   wake_count <= reg_wdata;
        // every correction is a run of at least one, so the lol count starts at 2
        ADDR_LOL:    lol_count  <= (reg_wdata[7:0] < 8'd2) ? 4'd2 : (reg_wdata[7:0] > 8'd15) ? 4'd15 : reg_wdata[3:0];
        ADDR_PRESET: preset     <= (reg_wdata > CODE_MAX) ? CODE_MAX : reg_wdata;
        ADDR_OFFSET: offset     <= ($signed(reg_wdata) > 8'sd31) ? OFFSET_MAX :
                                   ($signed(reg_wdata) < -8'sd31) ? -OFFSET_MAX : 6'(reg_wdata);
        default: ;
      endcase
    end

  assign load_request   = reg_we && reg_addr == ADDR_COMMAND && reg_wdata[0];
  assign search_request = reg_we && reg_addr == ADDR_COMMAND && reg_wdata[1];

  // CONTROLLER STATE
  logic [2:0] state, state_next;
  logic [11:0] sel_e_next, sel_o_next, sel_e_b_next, sel_o_b_next;
  logic [7:0] wsel_next, wsel_b_next;
  logic [2:0] flush, flush_next;
  logic [7:0] timer, timer_next;
  logic [3:0] interval, interval_next;
  logic [3:0] run, run_next;
  logic [1:0] reversals, reversals_next;
  logic       last_up, last_up_next, have_last, have_last_next;
  logic       pending, pending_next;         // a step waits for its chains, in direction last_up
  logic       lock_q, lock_next, lol_next, oor_next, oor_fast_next;
  logic [7:0] reference, reference_next;  // code the rearm rule measures from

  // search: probe c, last "too short" c, first "too long" c
  logic [4:0] probe, probe_next, low, low_next, high, high_next;
  logic [1:0] phase, phase_next;          // 0 settle, 1 to 3 samples
  logic [1:0] votes, votes_next;          // "too short" samples so far
  logic       bisect, bisect_next;
  logic       finishing, finishing_next;  // result applied, settling
  logic       parked, parked_next;

  // slice i takes chain O when set
  function automatic logic [7:0] weights(input logic odd, input logic [2:0] fine);
    for (int i = 0; i < 8; i++)
      weights[i] = odd ? (3'(i) >= fine) : (3'(i) < fine);
  endfunction

  // code that a line's selects deliver; the even coarse codes fill wsel from slice 0
  function automatic logic [7:0] line_code(input logic [3:0] at_e, input logic [3:0] at_o, input logic [7:0] slices);
    logic odd;
    logic [2:0] fine;
    odd  = slices[7];
    fine = 3'd0;
    for (int i = 0; i < 8; i++) fine = fine + 3'(slices[i] != odd);
    line_code = {odd ? at_o : at_e, odd, fine};
  endfunction

  function automatic logic [11:0] one_hot(input logic [3:0] position);
    one_hot = 12'd1 << position;
  endfunction

  // both chains as a preset load places them: {sel_e, sel_o, wsel}
  function automatic logic [31:0] placement(input logic [7:0] value);
    logic [4:0] coarse;
    coarse = value[7:3];
    placement = {one_hot((coarse == COARSE_MAX) ? 4'd11 : 4'((coarse + 5'd1) >> 1)),
                 one_hot(4'(coarse >> 1)),
                 weights(value[3], value[2:0])};
  endfunction

  // lazy chain rule for one line stepping to target: {move_e, move_o, e_up, o_up}
  function automatic logic [3:0] chain_moves(input logic [7:0] target, input logic [3:0] at_e, input logic [3:0] at_o);
    logic [4:0] coarse;
    logic [3:0] need_e, need_o;
    logic       use_e, use_o;
    coarse = target[7:3];
    use_e  = !coarse[0] || target[2:0] != 3'd0;
    use_o  =  coarse[0] || target[2:0] != 3'd0;
    need_e = 4'(coarse >> 1) + 4'(coarse[0]);
    need_o = 4'(coarse >> 1);
    chain_moves = {use_e && at_e != need_e, use_o && at_o != need_o, need_e > at_e, need_o > at_o};
  endfunction

  function automatic logic [11:0] shifted(input logic [11:0] chain, input logic up);
    shifted = up ? chain << 1 : chain >> 1;
  endfunction

  // one coarse step of a search walk toward GOAL; every code in SEARCH has f = 0
  function automatic logic [7:0] toward(input logic [4:0] coarse, input logic [4:0] goal);
    if (coarse < goal)      toward = {coarse + 5'd1, 3'd0};
    else if (coarse > goal) toward = {coarse - 5'd1, 3'd0};
    else                    toward = {coarse, 3'd0};
  endfunction

  // LINE CODES AND CHAIN POSITIONS
  // Each line's code is read back from its own selects, and the code k and the applied
  // offset d from the two codes, so none of them takes a flop behind the lead selection.
  logic [7:0] code_a, code_b, code;
  logic signed [5:0] applied;  // offset d: line A at code + d, line B at code - d
  logic [3:0] index_e, index_o, index_e_b, index_o_b;
  always_comb begin
    index_e   = 4'd0;
    index_o   = 4'd0;
    index_e_b = 4'd0;
    index_o_b = 4'd0;
    for (int j = 0; j < 12; j++) begin
      if (sel_e[j])   index_e   = index_e | 4'(j);
      if (sel_o[j])   index_o   = index_o | 4'(j);
      if (sel_e_b[j]) index_e_b = index_e_b | 4'(j);
      if (sel_o_b[j]) index_o_b = index_o_b | 4'(j);
    end
    code_a  = line_code(index_e, index_o, wsel);
    code_b  = line_code(index_e_b, index_o_b, wsel_b);
    // the two codes differ by 2d, so they share bit 0
    code    = {1'b0, code_a[7:1]} + {1'b0, code_b[7:1]} + {7'd0, code_a[0]};
    applied = 6'(code_a[7:1] - code_b[7:1]);
  end

  // applied offset after a preset load, within both lines' ends
  logic [7:0] preset_room;
  logic [5:0] applied_size;
  logic signed [5:0] clipped;
  always_comb begin
    preset_room  = (preset < 8'd92) ? preset : CODE_MAX - preset;
    applied_size = applied[5] ? -applied : applied;
    if ({2'd0, applied_size} <= preset_room) clipped = applied;
    else clipped = applied[5] ? -$signed(6'(preset_room)) : $signed(6'(preset_room));
  end

  // both lines at the probe's code
  logic arrived;
  assign arrived = code_a == {probe, 3'd0} && code_b == {probe, 3'd0};

  // NEXT STATE FOR EACH LEAD SAMPLE
  // lead_fall arrives half a controller cycle after the rest of the state, so the decision
  // logic runs twice on registered state, once for each value of the sample, and lead_fall
  // only selects between the two results in front of the flops. Inside each block
  // lead_fall is that block's constant, and the *_next names are the block's own.
  localparam int LEAD_BITS = 99;  // next-state bits that depend on lead_fall
  localparam int FREE_BITS = 26;  // and those that do not
  logic [LEAD_BITS+FREE_BITS-1:0] candidate [2];
  logic [LEAD_BITS-1:0]  chosen;

  for (genvar value = 0; value < 2; value++) begin : given_lead
    localparam logic lead_fall = 1'(value);

    logic [2:0]  state_next;
    logic [11:0] sel_e_next, sel_o_next, sel_e_b_next, sel_o_b_next;
    logic [7:0]  wsel_next, wsel_b_next;
    logic [2:0]  flush_next;
    logic [7:0]  timer_next;
    logic [3:0]  interval_next, run_next;
    logic [1:0]  reversals_next;
    logic        last_up_next, have_last_next, pending_next;
    logic        lock_next, lol_next, oor_next, oor_fast_next;
    logic [7:0]  reference_next;
    logic [4:0]  probe_next, low_next, high_next;
    logic [1:0]  phase_next, votes_next;
    logic        bisect_next, finishing_next, parked_next;

    // STEP, OFFSET STEP OR CHAIN MOVE
    // A correction moves both line codes with the code. An offset step (the walk, or
    // the give-way of a correction that would push one line past an end) moves them
    // apart with the code held.
    logic       decide, step_request, step_up, step_blocked, give_way;
    logic       walk, offset_up, offset_request, up_a, up_b;
    logic [7:0] target_a, target_b;
    logic [3:0] moves_a, moves_b;
    logic       move;

    always_comb begin
      case (state)
        ACQUIRE: decide = !pending;
        TRACK:   decide = !pending && interval == 4'd0;
        WAKE:    decide = !pending && flush == 3'd0 && timer != 8'd0;
        default: decide = 1'b0;
      endcase
      step_request = decide || pending;
      step_up      = pending ? last_up : lead_fall;
      step_blocked = step_up ? (code == CODE_MAX) : (code == 8'd0);
      give_way     = step_request && !step_blocked
                     && (step_up ? (code_a == CODE_MAX || code_b == CODE_MAX) : (code_a == 8'd0 || code_b == 8'd0));

      // the walk runs only on TRACK's cycles without a correction
      walk = state == TRACK && !step_request && offset != applied
             && !((offset > applied) ? (code_a == CODE_MAX || code_b == 8'd0)
                                     : (code_a == 8'd0 || code_b == CODE_MAX));
      offset_up      = give_way ? applied < 6'sd0 : offset > applied;
      offset_request = give_way || walk;

      up_a     = offset_request ? offset_up : step_up;
      up_b     = offset_request ? !offset_up : step_up;
      target_a = up_a ? code_a + 8'd1 : code_a - 8'd1;
      target_b = up_b ? code_b + 8'd1 : code_b - 8'd1;
      moves_a  = chain_moves(target_a, index_e, index_o);
      moves_b  = chain_moves(target_b, index_e_b, index_o_b);
      move     = moves_a[3] || moves_a[2] || moves_b[3] || moves_b[2];
    end

    // SEARCH DECISION AND WALK
    // Both lines walk to each probe one coarse step an edge, from the decision edge on. A
    // step hands the whole weight to the other chain one tap away, and where that chain is
    // elsewhere it moves first, while it carries no weight, and the step waits an edge.
    logic       probe_short, interval_done, park_fast, park_slow;
    logic [4:0] next_low, next_high, next_probe, heading;
    logic [7:0] distance, walk_a, walk_b;
    logic [3:0] walks_a, walks_b;
    logic       walk_move;

    always_comb begin
      probe_short   = (votes + {1'b0, lead_fall}) >= 2'd2;
      next_low      = probe_short ? probe : low;
      next_high     = probe_short ? high : probe;
      interval_done = next_high - next_low == 5'd1;
      park_fast     = !bisect && !probe_short && probe == 5'd0;
      park_slow     = !bisect && probe_short && probe == COARSE_MAX;
      distance      = (code > reference) ? code - reference : reference - code;
      case (probe)
        5'd7:    next_probe = 5'd11;
        5'd11:   next_probe = 5'd15;
        5'd15:   next_probe = COARSE_MAX;
        default: next_probe = {probe[3:0], 1'b1};
      endcase

      // probe after this edge
      if (phase != 2'd3 || park_fast || park_slow) heading = probe;
      else if (!bisect && probe_short) heading = next_probe;
      else if (interval_done)          heading = next_low;
      else                             heading = 5'((6'(next_low) + 6'(next_high)) >> 1);

      walk_a    = toward(code_a[7:3], heading);
      walk_b    = toward(code_b[7:3], heading);
      walks_a   = chain_moves(walk_a, index_e, index_o);
      walks_b   = chain_moves(walk_b, index_e_b, index_o_b);
      walk_move = walks_a[3] || walks_a[2] || walks_b[3] || walks_b[2];
    end

    // NEXT STATE
    logic reversal, lost_lock, search_entry, walking;

    always_comb begin
      state_next      = state;
      sel_e_next      = sel_e;
      sel_o_next      = sel_o;
      wsel_next       = wsel;
      sel_e_b_next    = sel_e_b;
      sel_o_b_next    = sel_o_b;
      wsel_b_next     = wsel_b;
      flush_next      = flush;
      timer_next      = timer;
      interval_next   = (state == TRACK) ? interval : n_bw - 4'd1;
      run_next        = run;
      reversals_next  = reversals;
      last_up_next    = last_up;
      have_last_next  = have_last;
      pending_next    = 1'b0;
      lock_next       = lock_q;
      lol_next        = lol;
      oor_next        = oor;
      oor_fast_next   = oor_fast;
      reference_next  = (lock_q || (state == SEARCH && (finishing || parked))) ? code : reference;
      probe_next      = probe;
      low_next        = low;
      high_next       = high;
      phase_next      = (state == SEARCH) ? phase : 2'd0;
      votes_next      = votes;
      bisect_next     = bisect;
      finishing_next  = 1'b0;
      parked_next     = parked;
      lost_lock       = 1'b0;
      walking         = 1'b0;
      reversal        = decide && have_last && (lead_fall != last_up);

      // direction history
      if (decide) begin
        have_last_next = 1'b1;
        last_up_next   = lead_fall;
        if (reversal && reversals != 2'd2) reversals_next = reversals + 2'd1;
        if (reversal && reversals == 2'd1) lock_next = 1'b1;
        if (state == TRACK) begin
          run_next = (have_last && !reversal && run != 4'd15) ? run + 4'd1 : 4'd1;
          if (run_next >= lol_count) begin
            lol_next  = 1'b1;
            lock_next = 1'b0;
            lost_lock = 1'b1;
          end
        end
      end

      // code, offset and chains; a chain that must move shifts first and the step waits a cycle
      if (step_request && step_blocked) begin
        oor_next      = 1'b1;
        oor_fast_next = !step_up;
      end else if (step_request || offset_request) begin
        if (move) begin
          if (moves_a[3]) sel_e_next   = shifted(sel_e, moves_a[1]);
          if (moves_a[2]) sel_o_next   = shifted(sel_o, moves_a[0]);
          if (moves_b[3]) sel_e_b_next = shifted(sel_e_b, moves_b[1]);
          if (moves_b[2]) sel_o_b_next = shifted(sel_o_b, moves_b[0]);
        end else begin
          wsel_next   = weights(target_a[3], target_a[2:0]);
          wsel_b_next = weights(target_b[3], target_b[2:0]);
          if (!offset_request) begin
            oor_next      = 1'b0;
            oor_fast_next = 1'b0;
          end
        end
        // the correction waits for the chains and for the offset to give way
        if (step_request && (move || give_way)) pending_next = 1'b1;
      end

      // sequencing
      case (state)
        STARTUP: begin
          if (flush == 3'd0) state_next = SEARCH;
          else flush_next = flush - 3'd1;
        end

        // Probes c = 0, 1, 3, 7, 11, 15, 23 until the first "too long", then the last
        // interval is bisected. Phase 0 holds while the lines walk, and each probe then
        // settles one cycle in place, as the result does before ACQUIRE.
        // Probe 11 is placed between 7 and 15 because the "too long" window is only
        // d*T wide at input duty d. At 45% duty a jump from 7 to 15 can carry 2*D_r
        // past T, where the detector reads "too short" again.
        SEARCH: begin
          if (finishing && arrived) begin
            state_next = ACQUIRE;
          end else if (finishing || (!parked && phase == 2'd0 && !arrived)) begin
            finishing_next = finishing;
            walking        = 1'b1;
          end else if (!parked) begin
            if (phase != 2'd3) begin
              phase_next = phase + 2'd1;
              if (phase != 2'd0) votes_next = votes + {1'b0, lead_fall};
            end else begin
              phase_next = 2'd0;
              votes_next = 2'd0;
              low_next   = next_low;
              high_next  = next_high;
              probe_next = heading;
              walking    = 1'b1;
              if (park_fast) begin
                parked_next   = 1'b1;
                oor_next      = 1'b1;
                oor_fast_next = 1'b1;
              end else if (park_slow) begin
                parked_next   = 1'b1;
                oor_next      = 1'b1;
                oor_fast_next = 1'b0;
              end else if (bisect || !probe_short) begin
                if (interval_done) finishing_next = 1'b1;
                else bisect_next = 1'b1;
              end
            end
          end

          if (walking && walk_move) begin
            if (walks_a[3]) sel_e_next   = shifted(sel_e, walks_a[1]);
            if (walks_a[2]) sel_o_next   = shifted(sel_o, walks_a[0]);
            if (walks_b[3]) sel_e_b_next = shifted(sel_e_b, walks_b[1]);
            if (walks_b[2]) sel_o_b_next = shifted(sel_o_b, walks_b[0]);
          end else if (walking) begin
            wsel_next   = weights(walk_a[3], 3'd0);
            wsel_b_next = weights(walk_b[3], 3'd0);
          end
        end

        ACQUIRE: if (reversal) begin
          state_next = TRACK;
          run_next   = 4'd0;
        end

        TRACK: begin
          if (decide) interval_next = n_bw - 4'd1;
          else if (interval != 4'd0) interval_next = interval - 4'd1;
        end

        WAKE: begin
          if (flush != 3'd0) begin
            flush_next = flush - 3'd1;
          end else if (timer != 8'd0) begin
            timer_next = timer - 8'd1;
          end else if (!pending) begin
            state_next = TRACK;
            run_next   = 4'd0;
          end
        end

        STANDBY: begin
          if (load_request) begin
            reference_next = preset;
            {sel_e_next, sel_o_next, wsel_next} = placement(preset + {{2{clipped[5]}}, clipped});
            {sel_e_b_next, sel_o_b_next, wsel_b_next} = placement(preset - {{2{clipped[5]}}, clipped});
          end
          if (!standby_sync) begin
            state_next = WAKE;
            flush_next = WAKE_FLUSH;
            timer_next = wake_count;
          end
        end

        default: state_next = STARTUP;
      endcase

      // rearm, loss of lock and host request
      if ((state == ACQUIRE || state == TRACK || state == WAKE) && !lock_q && distance >= REARM_STEPS)
        state_next = SEARCH;
      if (lost_lock) state_next = SEARCH;
      if (search_request && state != STANDBY && state != STARTUP) state_next = SEARCH;

      // stopped input clock
      if (lost_sync) begin
        lock_next = 1'b0;
        if (state == STARTUP || state == SEARCH) begin
          state_next = STARTUP;
          flush_next = STARTUP_FLUSH;
        end else if (state != STANDBY) begin
          state_next = WAKE;
          flush_next = WAKE_FLUSH;
          timer_next = wake_count;
        end
      end

      if (standby_sync) begin
        state_next = STANDBY;
        lock_next  = 1'b0;
      end

      // fresh search from probe c = 0
      search_entry = state_next == SEARCH && (state != SEARCH || search_request);
      if (search_entry) begin
        probe_next     = 5'd0;
        low_next       = 5'd0;
        high_next      = COARSE_MAX;
        phase_next     = 2'd0;
        votes_next     = 2'd0;
        bisect_next    = 1'b0;
        finishing_next = 1'b0;
        parked_next    = 1'b0;
        pending_next   = 1'b0;
        lock_next      = 1'b0;
        oor_next       = 1'b0;
        oor_fast_next  = 1'b0;
        {sel_e_next, sel_o_next, wsel_next} = placement(8'd0);
        {sel_e_b_next, sel_o_b_next, wsel_b_next} = placement(8'd0);
      end

      // fresh acquisition history on entry to ACQUIRE or WAKE
      if ((state_next == ACQUIRE || state_next == WAKE) && state_next != state) begin
        reversals_next = 2'd0;
        have_last_next = 1'b0;
        lock_next      = 1'b0;
        lol_next       = 1'b0;
        run_next       = 4'd0;
      end
    end

    assign candidate[value] = {state_next, sel_e_next, sel_o_next, wsel_next, sel_e_b_next, sel_o_b_next,
                               wsel_b_next, run_next, reversals_next, last_up_next, pending_next,
                               lock_next, lol_next, oor_next, oor_fast_next, probe_next, low_next, high_next,
                               votes_next, bisect_next, finishing_next, parked_next,
                               interval_next, have_last_next, reference_next, phase_next, flush_next, timer_next};
  end

  // LEAD SELECTION
  // The sample and its inverse enter the selection as two ports, so that each bit maps to
  // a single AND-OR gate behind them rather than an AND ahead of an AND-OR.
  logic lead_fall_n;
  assign lead_fall_n = !lead_fall;

  qdll_lead_select select (
      .lead_fall   (lead_fall),
      .lead_fall_n (lead_fall_n),
      .if_low      (candidate[0][LEAD_BITS+FREE_BITS-1:FREE_BITS]),
      .if_high     (candidate[1][LEAD_BITS+FREE_BITS-1:FREE_BITS]),
      .chosen      (chosen)
  );

  assign {state_next, sel_e_next, sel_o_next, wsel_next, sel_e_b_next, sel_o_b_next, wsel_b_next,
          run_next, reversals_next, last_up_next, pending_next, lock_next, lol_next, oor_next,
          oor_fast_next, probe_next, low_next, high_next, votes_next, bisect_next, finishing_next,
          parked_next} = chosen;

  // The counters, have_last, the reference and the search phase never depend on lead_fall.
  // The interval is reloaded outside TRACK, the phase cleared outside SEARCH and the
  // reference taken in the cycle after a search ends, where the rules first read them.
  assign {interval_next, have_last_next, reference_next, phase_next, flush_next, timer_next} =
      candidate[0][FREE_BITS-1:0];

  always_ff @(posedge ck_ctl or negedge reset_n)
    if (!reset_n) begin
      state      <= STARTUP;
      sel_e      <= 12'd1;
      sel_o      <= 12'd1;
      wsel       <= 8'd0;
      sel_e_b    <= 12'd1;
      sel_o_b    <= 12'd1;
      wsel_b     <= 8'd0;
      en         <= 1'b0;
      flush      <= STARTUP_FLUSH;
      timer      <= 8'd0;
      interval   <= 4'd0;
      run        <= 4'd0;
      reversals  <= 2'd0;
      last_up    <= 1'b0;
      have_last  <= 1'b0;
      pending    <= 1'b0;
      lock_q     <= 1'b0;
      lol        <= 1'b0;
      oor        <= 1'b0;
      oor_fast   <= 1'b0;
      reference  <= 8'd0;
      probe      <= 5'd0;
      low        <= 5'd0;
      high       <= COARSE_MAX;
      phase      <= 2'd0;
      votes      <= 2'd0;
      bisect     <= 1'b0;
      finishing  <= 1'b0;
      parked     <= 1'b0;
    end else begin
      state      <= state_next;
      sel_e      <= sel_e_next;
      sel_o      <= sel_o_next;
      wsel       <= wsel_next;
      sel_e_b    <= sel_e_b_next;
      sel_o_b    <= sel_o_b_next;
      wsel_b     <= wsel_b_next;
      en         <= state_next != STANDBY;
      flush      <= flush_next;
      timer      <= timer_next;
      interval   <= interval_next;
      run        <= run_next;
      reversals  <= reversals_next;
      last_up    <= last_up_next;
      have_last  <= have_last_next;
      pending    <= pending_next;
      lock_q     <= lock_next;
      lol        <= lol_next;
      oor        <= oor_next;
      oor_fast   <= oor_fast_next;
      reference  <= reference_next;
      probe      <= probe_next;
      low        <= low_next;
      high       <= high_next;
      phase      <= phase_next;
      votes      <= votes_next;
      bisect     <= bisect_next;
      finishing  <= finishing_next;
      parked     <= parked_next;
    end

  // lock drops at once when the input clock stops. ck_alive can return before the first
  // ck_ctl edge, so lock stays low until that edge has taken the stop and lost_sync clears.
  assign lock = lock_q && ck_alive && !lost_sync;

  // READ-BACK
  always_ff @(posedge ck_ctl or negedge reset_n)
    if (!reset_n) reg_rdata <= 8'd0;
    else case (reg_addr)
      ADDR_NBW:    reg_rdata <= {4'd0, n_bw};
      ADDR_WAKE:   reg_rdata <= wake_count;
      ADDR_LOL:    reg_rdata <= {4'd0, lol_count};
      ADDR_PRESET: reg_rdata <= preset;
      ADDR_OFFSET: reg_rdata <= {{2{offset[5]}}, offset};
      ADDR_APPLIED: reg_rdata <= {{2{applied[5]}}, applied};
      ADDR_CODE:   reg_rdata <= code;
      ADDR_TAP_E:  reg_rdata <= {3'd0, index_e, 1'b0};
      ADDR_TAP_O:  reg_rdata <= {3'd0, index_o, 1'b1};
      ADDR_STATUS: reg_rdata <= {offset != applied, oor_fast, state, oor, lol, lock};
      ADDR_WSEL:   reg_rdata <= wsel;
      ADDR_CODE_A: reg_rdata <= code_a;
      ADDR_CODE_B: reg_rdata <= code_b;
      default:     reg_rdata <= 8'd0;
    endcase

endmodule


// Next-state selection by the lead sample, kept as a module of its own.

// Synthesis flattens every other module, and ABC would then fold lead_fall back into the
// decision logic behind the selection.
(* keep_hierarchy *)
module qdll_lead_select (
    input  logic        lead_fall,
    input  logic        lead_fall_n,  // inverse of lead_fall
    input  logic [98:0] if_low,
    input  logic [98:0] if_high,
    output logic [98:0] chosen
);

  assign chosen = ({99{lead_fall}} & if_high) | ({99{lead_fall_n}} & if_low);

endmodule

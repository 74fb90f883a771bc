`timescale 1ns / 1ps

// Start-up search of the I and Q trim codes against the LO-leakage detector, run once after reset release.
// After 16 cycles with the detector enabled it searches I, Q, I, Q, with low detector gain on the first
// pass and high gain on the second. Each axis pass tracks the leakage at the present code, then for steps
// 16 down to 1 tries code + dir*step and then code - dir*step, and keeps a trial (tracking it and taking
// its sign as dir) only when two strobes with swapped comparator inputs both say lower. At the end the
// detector is disabled, cal_done rises and the codes hold until the next reset.

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_lower,
    output logic [5:0] code_i,
    output logic [5:0] code_q,
    output logic       det_en,
    output logic       det_gain,
    output logic       det_track,
    output logic       det_swap,
    output logic       cmp_clk,
    output logic       cal_done
);

  localparam logic [5:0] CODE_RESET = 6'd32;
  localparam logic [4:0] STEP_FIRST = 5'd16;

  localparam logic [2:0] WAIT   = 3'd0;
  localparam logic [2:0] TRACK  = 3'd1;
  localparam logic [2:0] TRIAL  = 3'd2;
  localparam logic [2:0] KEEP   = 3'd3;
  localparam logic [2:0] FINISH = 3'd4;
  localparam logic [2:0] DONE   = 3'd5;

  // Slot timing, in ns after the slot's first rising clock edge:
  //   trial  0 code, 60 strobe A, 80 read A, 100 strobe low, 120 swap, 140 strobe B, 160 read B,
  //          180 strobe low, 200 swap low
  //   kept   160 to 200 track, next code at 240
  //   track  40 to 120 track, next code at 160
  // The strobe comes from one negedge register, so it is high and low for a whole cycle each.
  // With the 55 ns settling before strobe A and the track pulse with its 15 ns guard, a kept trial
  // needs 6 cycles, while an undone one loads the next code at the read of strobe B after 4.

  // reset release synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // search state
  logic [2:0] state, state_next;
  logic [3:0] count, count_next;
  logic       pass, pass_next;
  logic       axis, axis_next;
  logic [4:0] step, step_next;
  logic       second, second_next;
  logic       dir, dir_next;
  logic [5:0] base, base_next;
  logic       lower_a, lower_a_next;

  logic [5:0] code_i_next, code_q_next;
  logic       det_en_next, det_gain_next, det_track_next, det_swap_next, cal_done_next;

  // trial code, clamped to the DAC range
  function automatic logic [5:0] trial_code(input logic [5:0] from, input logic down,
                                            input logic [4:0] size);
    if (down)
      trial_code = (from > {1'b0, size}) ? from - {1'b0, size} : 6'd0;
    else
      trial_code = ({1'b0, from} + {2'b00, size} > 7'd63) ? 6'd63 : from + {1'b0, size};
  endfunction

  // next trial to run
  // A trial that clamps onto the present code is skipped without spending a slot. Only one of the
  // two trials of a step can clamp that way, so looking two positions ahead is enough.
  logic [4:0] seek_step, other_step, found_step;
  logic       seek_second, other_second, found_second;
  logic [5:0] seek_code, other_code, found_code;
  logic       seek_ok, other_ok, found;

  always_comb begin
    if (state == TRIAL) begin
      seek_step   = second ? step >> 1 : step;
      seek_second = ~second;
    end else begin
      seek_step   = step;
      seek_second = 1'b0;
    end
    seek_code = trial_code(base, dir ^ seek_second, seek_step);
    seek_ok   = (seek_step != 5'd0) && (seek_code != base);

    other_step   = seek_second ? seek_step >> 1 : seek_step;
    other_second = ~seek_second;
    other_code   = trial_code(base, dir ^ other_second, other_step);
    other_ok     = (other_step != 5'd0) && (other_code != base);

    found        = seek_ok || other_ok;
    found_step   = seek_ok ? seek_step : other_step;
    found_second = seek_ok ? seek_second : other_second;
    found_code   = seek_ok ? seek_code : other_code;
  end

  // next state
  logic load_trial, end_pass;

  always_comb begin
    state_next     = state;
    count_next     = count + 4'd1;
    pass_next      = pass;
    axis_next      = axis;
    step_next      = step;
    second_next    = second;
    dir_next       = dir;
    base_next      = base;
    lower_a_next   = lower_a;
    code_i_next    = code_i;
    code_q_next    = code_q;
    det_en_next    = det_en;
    det_gain_next  = det_gain;
    det_track_next = 1'b0;
    det_swap_next  = 1'b0;
    cal_done_next  = cal_done;
    load_trial     = 1'b0;
    end_pass       = 1'b0;

    case (state)
      WAIT: begin
        det_en_next = 1'b1;
        if (!det_en) begin
          count_next = 4'd0;
        end else if (count == 4'd15) begin
          state_next = TRACK;
          count_next = 4'd0;
        end
      end

      TRACK: begin
        det_track_next = (count == 4'd0) || (count == 4'd1);
        if (count == 4'd3) begin
          load_trial = found;
          end_pass   = !found;
        end
      end

      TRIAL: begin
        if (count == 4'd1) lower_a_next = cmp_lower;
        // the swap changes only while the strobe is low, so it falls a cycle after read B
        det_swap_next = (count == 4'd2) || (count == 4'd3);
        if (count == 4'd3) begin
          if (lower_a && cmp_lower) begin
            base_next      = axis ? code_q : code_i;
            dir_next       = dir ^ second;
            step_next      = step >> 1;
            second_next    = 1'b0;
            det_track_next = 1'b1;
            state_next     = KEEP;
            count_next     = 4'd0;
          end else begin
            load_trial = found;
            end_pass   = !found;
          end
        end
      end

      KEEP: begin
        if (count == 4'd1) begin
          load_trial = found;
          end_pass   = !found;
        end
      end

      FINISH: begin
        state_next    = DONE;
        det_en_next   = 1'b0;
        det_gain_next = 1'b0;
        cal_done_next = 1'b1;
      end

      default: begin
        count_next = count;
      end
    endcase

    if (load_trial) begin
      state_next  = TRIAL;
      count_next  = 4'd0;
      step_next   = found_step;
      second_next = found_second;
      if (axis) code_q_next = found_code;
      else      code_i_next = found_code;
    end

    // pass end: the undone last trial goes back to the present code
    if (end_pass) begin
      count_next = 4'd0;
      if (axis) code_q_next = base;
      else      code_i_next = base;
      if (pass && axis) begin
        state_next = FINISH;
      end else begin
        // every axis pass starts upward
        state_next    = TRACK;
        axis_next     = ~axis;
        pass_next     = pass | axis;
        det_gain_next = pass | axis;
        base_next     = axis ? code_i : code_q;
        step_next     = STEP_FIRST;
        second_next   = 1'b0;
        dir_next      = 1'b0;
      end
    end
  end

  // registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= WAIT;
      count     <= 4'd0;
      pass      <= 1'b0;
      axis      <= 1'b0;
      step      <= STEP_FIRST;
      second    <= 1'b0;
      dir       <= 1'b0;
      base      <= CODE_RESET;
      lower_a   <= 1'b0;
      code_i    <= CODE_RESET;
      code_q    <= CODE_RESET;
      det_en    <= 1'b0;
      det_gain  <= 1'b0;
      det_track <= 1'b0;
      det_swap  <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      pass      <= pass_next;
      axis      <= axis_next;
      step      <= step_next;
      second    <= second_next;
      dir       <= dir_next;
      base      <= base_next;
      lower_a   <= lower_a_next;
      code_i    <= code_i_next;
      code_q    <= code_q_next;
      det_en    <= det_en_next;
      det_gain  <= det_gain_next;
      det_track <= det_track_next;
      det_swap  <= det_swap_next;
      cal_done  <= cal_done_next;
    end
  end

  // comparator strobe, from the falling edges in the second and fourth cycles of a trial
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) cmp_clk <= 1'b0;
    else          cmp_clk <= (state == TRIAL) && count[0];
  end

endmodule

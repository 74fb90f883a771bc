`timescale 1ns / 1ps

// Self-checking bench of cal_fsm around the behavioural leakage detector.
module fsm_tb;

  localparam real PERIOD = 40.0;
  localparam integer CYCLE_LIMIT = 400;
  localparam integer HOLD_CYCLES = 8;
  localparam real TIME_LIMIT_US = 10.0;

  // pass rules for one axis
  localparam integer NEAR = 0;   // within 1 LSB of the nearest code, the rail code at or beyond a rail
  localparam integer EXACT = 1;  // the best code exactly
  localparam integer TIE = 2;    // either code next to a half-code null
  localparam integer RESET = 3;  // the reset code

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp_lower;
  logic [5:0] code_i, code_q;
  logic       det_en, det_gain, det_track, det_swap, cmp_clk, cal_done;

  always #(PERIOD / 2.0) clk = ~clk;

  cal_fsm dut (.*);
  leak_detector detector (.*);

  integer failures = 0;
  integer cases = 0;
  integer longest = 0;
  integer shortest = CYCLE_LIMIT;
  integer seed = 20261222;

  // detector setup
  task automatic set_phasor(input real l0_re, input real l0_im, input real ai_re, input real ai_im,
                            input real aq_re, input real aq_im);
    detector.l0_re = l0_re;
    detector.l0_im = l0_im;
    detector.ai_re = ai_re;
    detector.ai_im = ai_im;
    detector.aq_re = aq_re;
    detector.aq_im = aq_im;
  endtask

  // place the null at (32 + di, 32 + dq) for the given code steps
  task automatic set_null(input real di, input real dq, input real ai_re, input real ai_im,
                          input real aq_re, input real aq_im);
    set_phasor(-(di * ai_re + dq * aq_re), -(di * ai_im + dq * aq_im), ai_re, ai_im, aq_re, aq_im);
  endtask

  task automatic set_comparator(input real dead_zone, input real offset, input real sat_low,
                                input real sat_high, input bit blind);
    detector.dead_zone = dead_zone;
    detector.offset = offset;
    detector.sat_low = sat_low;
    detector.sat_high = sat_high;
    detector.blind = blind;
  endtask

  task automatic set_default();
    set_comparator(0.5, 0.3, 50.0, 10.0, 1'b0);
    detector.gain_step = 5.0119;
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $itor($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  function automatic bit axis_ok(input integer got, input real position, input integer rule);
    integer nearest;
    case (rule)
      RESET: return got == 32;
      TIE: return got == $rtoi($floor(position)) || got == $rtoi($ceil(position));
      default: begin
        if (position <= 0.0) return got == 0;
        if (position >= 63.0) return got == 63;
        nearest = $rtoi($floor(position + 0.5));
        if (rule == EXACT) return got == nearest;
        return got >= nearest - 1 && got <= nearest + 1;
      end
    endcase
  endfunction

  // one calibration from reset release to cal_done
  task automatic run_case(input string name, input integer rule_i, input integer rule_q);
    real det, null_i, null_q, cal_time_us;
    realtime release_time;
    integer cycles;
    bit ok;
    string why;
    logic [11:0] final_codes;

    cases++;
    det = detector.ai_re * detector.aq_im - detector.aq_re * detector.ai_im;
    null_i = 32.0 + (-detector.l0_re * detector.aq_im + detector.aq_re * detector.l0_im) / det;
    null_q = 32.0 + (-detector.ai_re * detector.l0_im + detector.ai_im * detector.l0_re) / det;

    rst_n = 1'b0;
    #(13.7 + 3.1 * (cases % 11));
    detector.clear();
    rst_n = 1'b1;
    release_time = $realtime;

    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk or posedge cal_done);
      if (cal_done !== 1'b1) cycles++;
    end
    cal_time_us = ($realtime - release_time) / 1000.0;

    ok = 1'b1;
    why = "";
    if (cal_done !== 1'b1) begin
      ok = 1'b0;
      why = {why, " no cal_done"};
    end else begin
      if (cycles > longest) longest = cycles;
      if (cycles < shortest) shortest = cycles;
      if (cal_time_us > TIME_LIMIT_US) begin
        ok = 1'b0;
        why = {why, $sformatf(" cal_time %0.3f us", cal_time_us)};
      end
    end
    // Icarus reads $isunknown of a concatenation as 1, so the reduction is used instead
    if ((^{code_i, code_q}) === 1'bx) begin
      ok = 1'b0;
      why = {why, " unknown codes"};
    end else if (!axis_ok(code_i, null_i, rule_i) || !axis_ok(code_q, null_q, rule_q)) begin
      ok = 1'b0;
      why = {why, " codes off"};
    end

    // codes hold and the detector rests after cal_done
    final_codes = {code_i, code_q};
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      if ({code_i, code_q} !== final_codes || cal_done !== 1'b1 || det_en !== 1'b0 ||
          det_track !== 1'b0 || det_swap !== 1'b0 || cmp_clk !== 1'b0) begin
        ok = 1'b0;
        why = {why, " outputs moved after cal_done"};
        break;
      end
    end

    if (detector.timing_errors != 0) begin
      ok = 1'b0;
      why = {why, $sformatf(" %0d timing errors", detector.timing_errors)};
    end
    if (detector.keep_errors != 0) begin
      ok = 1'b0;
      why = {why, $sformatf(" %0d keep errors", detector.keep_errors)};
    end

    if (!ok) begin
      failures++;
      $display("FAIL %s: null %0.2f %0.2f, codes %0d %0d after %0d cycles:%s",
               name, null_i, null_q, code_i, code_q, cycles, why);
    end
  endtask

  integer a, b, k, side, sign;
  real di, dq, tie_offset;
  real rails[4] = '{-32.0, -31.0, 30.0, 31.0};
  real beyond[6] = '{-32.4, -34.5, -38.3, 31.4, 33.7, 38.2};
  integer ties[6] = '{3, 17, 31, 32, 45, 60};
  real blind_dead_zone[5] = '{0.5, 0.5, 0.0, 0.0, 0.0};
  real blind_offset[5] = '{0.3, -0.3, 0.0, 0.3, -0.3};

  initial begin
    // non-integer nulls over +-30 LSB
    set_default();
    for (a = 0; a < 15; a++)
      for (b = 0; b < 15; b++) begin
        set_null(-29.7 + 4.2357 * a, -29.45 + 4.2143 * b, 1.0, 0.0, 0.0, 1.0);
        run_case($sformatf("grid_%0d_%0d", a, b), NEAR, NEAR);
      end

    // small cross term and unequal steps
    for (a = 0; a < 8; a++)
      for (b = 0; b < 8; b++) begin
        set_null(-27.3 + 7.71 * a, -26.9 + 7.66 * b, 0.95, 0.12, -0.10, 1.05);
        run_case($sformatf("cross_%0d_%0d", a, b), NEAR, NEAR);
      end

    // random nulls and comparators, fixed seed
    for (k = 0; k < 60; k++) begin
      set_comparator(uniform(0.3, 0.6), uniform(-0.35, 0.35), 50.0, 10.0, 1'b0);
      set_null(uniform(-30.0, 30.0), uniform(-30.0, 30.0), uniform(0.9, 1.1), uniform(-0.1, 0.1),
               uniform(-0.1, 0.1), uniform(0.9, 1.1));
      run_case($sformatf("random_%0d", k), NEAR, NEAR);
    end

    // nulls on the rail codes, and beyond the range
    set_default();
    for (a = 0; a < 4; a++)
      for (b = 0; b < 4; b++) begin
        set_null(rails[a], rails[b], 1.0, 0.0, 0.0, 1.0);
        run_case($sformatf("rail_%0.0f_%0.0f", 32.0 + rails[a], 32.0 + rails[b]), NEAR, NEAR);
      end
    for (a = 0; a < 6; a++) begin
      set_null(beyond[a], 8.3, 1.0, 0.0, 0.0, 1.0);
      run_case($sformatf("beyond_i_%0.1f", 32.0 + beyond[a]), NEAR, NEAR);
      set_null(-4.6, beyond[a], 1.0, 0.0, 0.0, 1.0);
      run_case($sformatf("beyond_q_%0.1f", 32.0 + beyond[a]), NEAR, NEAR);
    end
    set_null(-38.3, 38.2, 1.0, 0.0, 0.0, 1.0);
    run_case("beyond_both_low_high", NEAR, NEAR);
    set_null(38.2, -38.3, 1.0, 0.0, 0.0, 1.0);
    run_case("beyond_both_high_low", NEAR, NEAR);
    set_null(-34.5, -34.5, 1.0, 0.0, 0.0, 1.0);
    run_case("beyond_both_low", NEAR, NEAR);
    set_null(33.7, 33.7, 1.0, 0.0, 0.0, 1.0);
    run_case("beyond_both_high", NEAR, NEAR);

    // half-code nulls give exact ties, read as lower by one strobe of each pair
    for (sign = 0; sign < 3; sign++) begin
      tie_offset = (sign == 0) ? 0.3 : (sign == 1) ? -0.3 : 0.0;
      set_comparator(0.0, tie_offset, 50.0, 10.0, 1'b0);
      for (k = 0; k < 6; k++)
        for (side = 0; side < 3; side++) begin
          di = (side == 1) ? 6.6 : ties[k] - 31.5;
          dq = (side == 0) ? -4.8 : ties[k] - 31.5;
          set_null(di, dq, 1.0, 0.0, 0.0, 1.0);
          run_case($sformatf("tie_%0d_%0d_%0d", sign, ties[k], side),
                   (side == 1) ? NEAR : TIE, (side == 0) ? NEAR : TIE);
        end
    end

    // blind detector and saturated pairs leave the reset codes
    set_null(5.3, -7.9, 1.0, 0.0, 0.0, 1.0);
    for (k = 0; k < 5; k++) begin
      set_comparator(blind_dead_zone[k], blind_offset[k], 50.0, 10.0, 1'b1);
      run_case($sformatf("blind_%0d", k), RESET, RESET);
    end
    for (k = 0; k < 2; k++) begin
      set_comparator(0.0, k ? -0.3 : 0.3, 50.0, 10.0, 1'b0);
      set_phasor(300.0, 300.0, 1.0, 0.0, 0.0, 1.0);
      run_case($sformatf("saturated_%0d", k), RESET, RESET);
    end

    // every integer target with an ideal comparator
    set_comparator(0.0, 0.0, 1.0e6, 1.0e6, 1'b0);
    for (a = 0; a < 64; a++)
      for (b = 0; b < 64; b++) begin
        set_null(a - 32.0, b - 32.0, 1.0, 0.0, 0.0, 1.0);
        run_case($sformatf("ideal_%0d_%0d", a, b), EXACT, EXACT);
      end

    $display("fsm_tb: longest search %0d cycles (%0.2f us), shortest %0d cycles",
             longest, longest * PERIOD / 1000.0, shortest);
    $display("fsm_tb result: cases = %0d failures = %0d", cases, failures);
    $finish;
  end

endmodule

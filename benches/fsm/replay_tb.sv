`timescale 1ns / 1ps

// Replay of one calibration around the behavioural detector, with its numbers given as plusargs.
module replay_tb;

  localparam real PERIOD = 40.0;
  localparam integer CYCLE_LIMIT = 400;
  localparam real SCALE = 1.0e-6;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp_lower;
  logic [5:0] code_i, code_q;
  logic       det_en, det_gain, det_track, det_swap, cmp_clk, cal_done;

  always #(PERIOD / 2.0) clk = ~clk;

  cal_fsm dut (.*);
  leak_detector detector (.*);

  bit missing = 1'b0;

  // plusargs are integers in millionths of mV, of mV^2 or of the gain ratio
  // They are read as text and checked here, because Icarus reads a garbled %d plusarg as a number.
  function automatic real scaled(input string name);
    string text;
    bit negative, digits;
    integer value, first;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("replay error: missing +%s", name);
      missing = 1'b1;
      return 0.0;
    end
    negative = text.len() > 0 && text[0] == "-";
    first = negative ? 1 : 0;
    digits = text.len() > first && text.len() - first <= 9;
    value = 0;
    for (int i = first; i < text.len(); i++) begin
      if (text[i] < "0" || text[i] > "9") digits = 1'b0;
      value = 10 * value + (text[i] - "0");
    end
    if (!digits) begin
      $display("replay error: +%s=%s is not an integer of at most 9 digits", name, text);
      missing = 1'b1;
      return 0.0;
    end
    return (negative ? -SCALE : SCALE) * $itor(value);
  endfunction

  integer cycles;
  realtime release_time;

  initial begin
    detector.l0_re = scaled("l0_re");
    detector.l0_im = scaled("l0_im");
    detector.ai_re = scaled("ai_re");
    detector.ai_im = scaled("ai_im");
    detector.aq_re = scaled("aq_re");
    detector.aq_im = scaled("aq_im");
    detector.gain_step = scaled("gain_step");
    detector.dead_zone = scaled("dead_zone");
    detector.offset = scaled("offset");
    detector.sat_low = scaled("sat_low");
    detector.sat_high = scaled("sat_high");
    detector.blind = 1'b0;
    // DAC bit errors are optional
    for (int k = 0; k < 6; k++) begin
      if ($test$plusargs($sformatf("ei%0d_re", k))) begin
        detector.ei_re[k] = scaled($sformatf("ei%0d_re", k));
        detector.ei_im[k] = scaled($sformatf("ei%0d_im", k));
        detector.eq_re[k] = scaled($sformatf("eq%0d_re", k));
        detector.eq_im[k] = scaled($sformatf("eq%0d_im", k));
      end
    end
    if (missing) $fatal(1, "replay error: incomplete arguments");

    #7.3 rst_n = 1'b0;
    #31.1 rst_n = 1'b1;
    release_time = $realtime;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk or posedge cal_done);
      if (cal_done !== 1'b1) cycles++;
    end
    if (cal_done !== 1'b1) $fatal(1, "replay error: no cal_done after %0d cycles", CYCLE_LIMIT);

    $display("replay code_i = %0d", code_i);
    $display("replay code_q = %0d", code_q);
    $display("replay cal_time_us = %0.4f", ($realtime - release_time) / 1000.0);
    $display("replay timing_errors = %0d", detector.timing_errors);
    $display("replay keep_errors = %0d", detector.keep_errors);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

// Behavioural LO-leakage detector for the calibration benches, with its own checks of the FSM.
module leak_detector (
    input  logic [5:0] code_i,
    input  logic [5:0] code_q,
    input  logic       det_en,
    input  logic       det_gain,
    input  logic       det_track,
    input  logic       det_swap,
    input  logic       cmp_clk,
    output logic       cmp_lower
);

  // Carrier phasor at the tap in mV peak, L = L0 + (code_i - 32) A_i + (code_q - 32) A_q, plus
  // each DAC bit's own error E where that bit differs from its state at code 32.
  // Dead zone and offset are in mV^2 of leakage referred to high gain, and saturation is the
  // leakage amplitude at which each gain clips.
  real l0_re = 0.0, l0_im = 0.0;
  real ai_re = 1.0, ai_im = 0.0;
  real aq_re = 0.0, aq_im = 1.0;
  real ei_re[6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real ei_im[6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real eq_re[6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real eq_im[6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real gain_step = 5.0119;
  real dead_zone = 0.5;
  real offset = 0.3;
  real sat_low = 50.0, sat_high = 10.0;
  bit  blind = 1'b0;
  real blind_level = 100.0;

  // timing limits in ns
  localparam real SETTLE = 55.0;
  localparam real SWAP_SETUP = 15.0;
  localparam real DECISION = 15.0;
  localparam real STROBE_WIDTH = 15.0;
  localparam real TRACK_WIDTH = 35.0;
  localparam real TRACK_GUARD = 15.0;

  integer timing_errors = 0;
  integer keep_errors = 0;
  integer strobes = 0;
  integer tracks = 0;

  function automatic real level(input logic [5:0] ci, input logic [5:0] cq, input logic high);
    real re, im, power, clip;
    re = l0_re + ($itor(ci) - 32.0) * ai_re + ($itor(cq) - 32.0) * aq_re;
    im = l0_im + ($itor(ci) - 32.0) * ai_im + ($itor(cq) - 32.0) * aq_im;
    for (int k = 0; k < 6; k++) begin
      re += ($itor(ci[k]) - (k == 5 ? 1.0 : 0.0)) * ei_re[k] + ($itor(cq[k]) - (k == 5 ? 1.0 : 0.0)) * eq_re[k];
      im += ($itor(ci[k]) - (k == 5 ? 1.0 : 0.0)) * ei_im[k] + ($itor(cq[k]) - (k == 5 ? 1.0 : 0.0)) * eq_im[k];
    end
    power = re * re + im * im;
    clip = high ? sat_high : sat_low;
    if (power > clip * clip) power = clip * clip;
    if (blind) power = blind_level;
    return high ? gain_step * power : power;
  endfunction

  // timing bookkeeping
  realtime code_change = -1.0e9;
  realtime swap_change = -1.0e9;
  realtime strobe_rise = -1.0e9;
  realtime track_rise = -1.0e9;
  realtime track_fall = -1.0e9;

  real held = 0.0;
  bit held_valid = 1'b0;
  logic [11:0] held_codes;

  // last strobe pair, for the keep check
  logic [11:0] pair_codes;
  bit first_lower = 1'b0;
  bit first_seen = 1'b0;
  bit pair_lower = 1'b0;

  task automatic timing_error(input string what);
    timing_errors++;
    if (timing_errors <= 10) $display("%t leak_detector: %s", $realtime, what);
  endtask

  task automatic keep_error(input string what);
    keep_errors++;
    if (keep_errors <= 10) $display("%t leak_detector: %s", $realtime, what);
  endtask

  // clear the counters and the held sample between cases
  task automatic clear();
    timing_errors = 0;
    keep_errors = 0;
    strobes = 0;
    tracks = 0;
    held_valid = 1'b0;
    first_seen = 1'b0;
    pair_lower = 1'b0;
  endtask

  initial cmp_lower = 1'b0;

  // code changes
  always @(code_i or code_q) begin
    if (det_track === 1'b1) timing_error("code changed while tracking");
    else if ($realtime - track_fall < TRACK_GUARD) timing_error("code changed too soon after track");
    if (pair_lower) keep_error("trial undone although both strobes said lower");
    code_change = $realtime;
    first_seen = 1'b0;
    pair_lower = 1'b0;
  end

  always @(det_swap) begin
    if (cmp_clk === 1'b1) timing_error("swap changed while the strobe was high");
    swap_change = $realtime;
  end

  // comparator
  // The output reads inverted until the decision time has passed, so an early read gives a
  // wrong decision that the keep check or the final codes will show.
  always @(posedge cmp_clk) begin
    real present, margin;
    bit result;
    strobes++;
    strobe_rise = $realtime;
    if (det_en !== 1'b1) timing_error("strobe with the detector disabled");
    if ($realtime - code_change < SETTLE) timing_error("strobe before the code settled");
    if ($realtime - swap_change < SWAP_SETUP) timing_error("strobe too soon after a swap change");
    present = level(code_i, code_q, det_gain);
    margin = held - present - gain_step * (dead_zone + (det_swap ? -offset : offset));
    result = held_valid && (margin > 0.0);

    if (det_swap === 1'b0) begin
      first_seen = 1'b1;
      first_lower = result;
      pair_codes = {code_i, code_q};
    end else begin
      if (!first_seen || pair_codes != {code_i, code_q})
        timing_error("swapped strobe without a matching first strobe");
      pair_lower = first_seen && first_lower && result && (pair_codes == {code_i, code_q});
      first_seen = 1'b0;
    end

    #0.5 cmp_lower = ~result;
    #(DECISION - 0.6) cmp_lower = result;
  end

  always @(negedge cmp_clk) begin
    if (strobes > 0 && $realtime - strobe_rise < STROBE_WIDTH) timing_error("strobe too short");
  end

  // track and hold
  always @(posedge det_track) begin
    tracks++;
    track_rise = $realtime;
    if (det_en !== 1'b1) timing_error("track with the detector disabled");
    if (held_valid && {code_i, code_q} != held_codes && !pair_lower)
      keep_error("trial kept without two lower strobes");
    pair_lower = 1'b0;
  end

  always @(negedge det_track) begin
    if (tracks > 0) begin
      if ($realtime - track_rise < TRACK_WIDTH) timing_error("track pulse too short");
      if ($realtime - code_change < SETTLE) timing_error("track ended before the code settled");
      track_fall = $realtime;
      held = level(code_i, code_q, det_gain);
      held_codes = {code_i, code_q};
      held_valid = 1'b1;
    end
  end

endmodule

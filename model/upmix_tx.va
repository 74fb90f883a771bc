// ensign-upmix transmitter, behavioural model for the calibration and linearity benches
`include "disciplines.vams"
`include "constants.vams"

module upmix_tx(bbi_p, bbi_n, bbq_p, bbq_n,
                ci0, ci1, ci2, ci3, ci4, ci5, cq0, cq1, cq2, cq3, cq4, cq5,
                det_en, det_gain, det_track, det_swap, rf_out, live, held, cmp);
  inout bbi_p, bbi_n, bbq_p, bbq_n;
  inout ci0, ci1, ci2, ci3, ci4, ci5, cq0, cq1, cq2, cq3, cq4, cq5;
  inout det_en, det_gain, det_track, det_swap;
  inout rf_out, live, held, cmp;
  electrical bbi_p, bbi_n, bbq_p, bbq_n;
  electrical ci0, ci1, ci2, ci3, ci4, ci5, cq0, cq1, cq2, cq3, cq4, cq5;
  electrical det_en, det_gain, det_track, det_swap;
  electrical rf_out, live, held, cmp;
  electrical level;

  // logic high of the code and control inputs (V)
  parameter real vhigh = 1.2 from (0:inf);

  // RF output on (1) or held at zero (0); the FSM benches need only the detector
  parameter integer rf = 1 from [0:1];
  parameter real flo = 5.25e9 from (0:inf);
  // output resistance, the balun's 50 ohm
  parameter real rout = 50 from (0:inf);

  // Gm stage, switching quad and mixer load, from the path deck: y = a1_mix x + a3_mix x^3
  // + a5_mix x^5 on each channel, x the differential baseband (V), fitted so that its describing
  // function gives the fundamental at the mixer load (V peak differential). x is clamped to
  // xmax_mix, the largest baseband amplitude of the fit, because the polynomial is only valid
  // over the levels it was fitted to
  parameter real a1_mix = 0.2 from (0:inf);
  parameter real a3_mix = 0;
  parameter real a5_mix = 0;
  parameter real xmax_mix = 1.0 from (0:inf);

  // preamplifier, from the same deck: the same law with a1_tap, a3_tap and a5_tap on the
  // instantaneous RF waveform at the mixer load, giving v_tap across the stage 2 drains, its
  // input clamped to xmax_tap, the largest mixer-load amplitude of the fit
  parameter real a1_tap = 10 from (0:inf);
  parameter real a3_tap = 0;
  parameter real a5_tap = 0;
  parameter real xmax_tap = 0.2 from (0:inf);

  // balun: output amplitude in 50 ohm over tap amplitude
  parameter real balun = 0.3 from (0:inf);

  // carrier at the tap in mV peak, L = l0 + a_i (code_i - 32) + a_q (code_q - 32) + bit errors,
  // from the leak decks: its value at the reset codes, its slope per code on each axis, and
  // each DAC bit's own error where the bit differs from its state at code 32
  parameter real l0_re = 0, l0_im = 0;
  parameter real ai_re = 1, ai_im = 0;
  parameter real aq_re = 0, aq_im = 1;
  parameter real ei0_re = 0, ei0_im = 0, ei1_re = 0, ei1_im = 0, ei2_re = 0, ei2_im = 0;
  parameter real ei3_re = 0, ei3_im = 0, ei4_re = 0, ei4_im = 0, ei5_re = 0, ei5_im = 0;
  parameter real eq0_re = 0, eq0_im = 0, eq1_re = 0, eq1_im = 0, eq2_re = 0, eq2_im = 0;
  parameter real eq3_re = 0, eq3_im = 0, eq4_re = 0, eq4_im = 0, eq5_re = 0, eq5_im = 0;

  // detector, from the comparator-path deck: high over low gain as a power ratio, the leakage
  // amplitude (mV) where each gain stops resolving, and the comparator's dead zone and offset
  // in mV^2 of leakage referred to high gain; the offset's sign follows det_swap
  parameter real gain_step = 25 from (1:inf);
  parameter real sat_low = 50 from (0:inf);
  parameter real sat_high = 10 from (0:inf);
  parameter real dead_zone = 0.5 from [0:inf);
  parameter real offset = 0;
  // blind detector for the FSM benches (1): the level holds at that of L0, whatever the codes
  parameter integer blind = 0 from [0:1];
  // square-law output per mV^2 in low gain (V), its filter and the hold switch
  parameter real level_scale = 1e-3 from (0:inf);
  parameter real tau_level = 5e-9 from (0:inf);
  parameter real tau_hold = 1e-9 from (0:inf);

  real x_i, x_q, y_i, y_q, phase, v_mix, v_tap;
  real code_i, code_q, l_re, l_im, power, clip, gain;
  real b_i0, b_i1, b_i2, b_i3, b_i4, b_i5, b_q0, b_q1, b_q2, b_q3, b_q4, b_q5;
  real enable, high, track, swap;

  analog function real odd_law;
    input value, limit, c1, c3, c5;
    real value, limit, c1, c3, c5, clamped;
    begin
      clamped = min(max(value, -limit), limit);
      odd_law = clamped * (c1 + clamped * clamped * (c3 + c5 * clamped * clamped));
    end
  endfunction

  analog function real logic_level;
    input value, top;
    real value, top;
    logic_level = min(max(value / top, 0.0), 1.0);
  endfunction

  analog begin
    // code bits
    b_i0 = logic_level(V(ci0), vhigh); b_i1 = logic_level(V(ci1), vhigh);
    b_i2 = logic_level(V(ci2), vhigh); b_i3 = logic_level(V(ci3), vhigh);
    b_i4 = logic_level(V(ci4), vhigh); b_i5 = logic_level(V(ci5), vhigh);
    b_q0 = logic_level(V(cq0), vhigh); b_q1 = logic_level(V(cq1), vhigh);
    b_q2 = logic_level(V(cq2), vhigh); b_q3 = logic_level(V(cq3), vhigh);
    b_q4 = logic_level(V(cq4), vhigh); b_q5 = logic_level(V(cq5), vhigh);
    code_i = b_i0 + 2 * b_i1 + 4 * b_i2 + 8 * b_i3 + 16 * b_i4 + 32 * b_i5;
    code_q = b_q0 + 2 * b_q1 + 4 * b_q2 + 8 * b_q3 + 16 * b_q4 + 32 * b_q5;

    // leakage phasor at the tap (mV)
    l_re = l0_re + ai_re * (code_i - 32) + aq_re * (code_q - 32)
         + ei0_re * b_i0 + ei1_re * b_i1 + ei2_re * b_i2 + ei3_re * b_i3 + ei4_re * b_i4 + ei5_re * (b_i5 - 1)
         + eq0_re * b_q0 + eq1_re * b_q1 + eq2_re * b_q2 + eq3_re * b_q3 + eq4_re * b_q4 + eq5_re * (b_q5 - 1);
    l_im = l0_im + ai_im * (code_i - 32) + aq_im * (code_q - 32)
         + ei0_im * b_i0 + ei1_im * b_i1 + ei2_im * b_i2 + ei3_im * b_i3 + ei4_im * b_i4 + ei5_im * (b_i5 - 1)
         + eq0_im * b_q0 + eq1_im * b_q1 + eq2_im * b_q2 + eq3_im * b_q3 + eq4_im * b_q4 + eq5_im * (b_q5 - 1);

    // signal path: Gm stage on the baseband, I LO_I - Q LO_Q at the mixer load with the
    // leakage referred back through the preamplifier's small-signal gain, then the preamplifier
    if (rf) begin
      x_i = V(bbi_p, bbi_n);
      x_q = V(bbq_p, bbq_n);
      y_i = odd_law(x_i, xmax_mix, a1_mix, a3_mix, a5_mix);
      y_q = odd_law(x_q, xmax_mix, a1_mix, a3_mix, a5_mix);
      phase = `M_TWO_PI * flo * $abstime;
      v_mix = y_i * cos(phase) - y_q * sin(phase)
            + 1e-3 * (l_re * cos(phase) - l_im * sin(phase)) / a1_tap;
      v_tap = odd_law(v_mix, xmax_tap, a1_tap, a3_tap, a5_tap);
    end else begin
      v_tap = 0;
    end
    // Thevenin source: balun times the tap voltage into a matched 50 ohm load
    I(rf_out) <+ (V(rf_out) - 2 * balun * v_tap) / rout;

    // square law with each gain's saturation, then the output filter
    enable = logic_level(V(det_en), vhigh);
    high = logic_level(V(det_gain), vhigh);
    power = blind ? l0_re * l0_re + l0_im * l0_im : l_re * l_re + l_im * l_im;
    clip = sat_low + high * (sat_high - sat_low);
    gain = 1 + high * (gain_step - 1);
    I(level) <+ V(level) - enable * level_scale * gain * min(power, clip * clip);
    I(live) <+ (V(live) - V(level)) + tau_level * ddt(V(live));

    // hold capacitor behind the track switch
    track = logic_level(V(det_track), vhigh);
    I(held) <+ tau_hold * ddt(V(held)) + track * (V(held) - V(live)) + 1e-9 * V(held);

    // comparator input: positive when the present level is lower than the held one by more than
    // the dead zone, the offset's sign swapped with the inputs
    swap = logic_level(V(det_swap), vhigh);
    I(cmp) <+ V(cmp) - (V(held) - V(live) - level_scale * gain_step * (dead_zone + (1 - 2 * swap) * offset));
  end
endmodule

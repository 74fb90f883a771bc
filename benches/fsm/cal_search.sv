`timescale 1ns / 1ps

// Bench-only wrapper of cal_fsm for ngspice d_cosim, searching from reset release.
// The bridge sees one input and one output vector, most significant bit first:
//   fsm_in  = {clk, rst_n, cmp_lower}
//   fsm_out = {code_i[5:0], code_q[5:0], det_en, det_gain, det_track, det_swap, cmp_clk, cal_done}
module cal_search (
    input  wire [2:0]  fsm_in,
    output wire [17:0] fsm_out
);

  cal_fsm fsm (
      .clk      (fsm_in[2]),
      .rst_n    (fsm_in[1]),
      .cmp_lower(fsm_in[0]),
      .code_i   (fsm_out[17:12]),
      .code_q   (fsm_out[11:6]),
      .det_en   (fsm_out[5]),
      .det_gain (fsm_out[4]),
      .det_track(fsm_out[3]),
      .det_swap (fsm_out[2]),
      .cmp_clk  (fsm_out[1]),
      .cal_done (fsm_out[0])
  );

endmodule

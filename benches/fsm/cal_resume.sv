`timescale 1ns / 1ps

// Bench-only start of cal_fsm in its last pass, for the whole-circuit run in ngspice d_cosim.
// The bridge sees one input and one output vector, most significant bit first:
//   fsm_in  = {clk, rst_n, cmp_lower}
//   fsm_out = {code_i[5:0], code_q[5:0], det_en, det_gain, det_track, det_swap, cmp_clk, cal_done}
module cal_resume (
    input  wire [2:0]  fsm_in,
    output wire [17:0] fsm_out
);

  localparam string START_FILE = "fsm_start.txt";

  wire clk = fsm_in[2];
  wire rst_n = fsm_in[1];

  bit start_ok = 1'b0;
  bit resumed = 1'b0;
  bit reset_seen = 1'b0;
  integer start_i, start_q;

  // A bad start file keeps the FSM in reset, so cal_done never rises.
  cal_fsm fsm (
      .clk      (clk),
      .rst_n    (rst_n & start_ok),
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

  // start codes from the run folder
  initial begin
    integer file, fields;
    file = $fopen(START_FILE, "r");
    if (file == 0) begin
      $display("cal_resume error: no %s in the run folder", START_FILE);
    end else begin
      fields = $fscanf(file, "%d %d", start_i, start_q);
      $fclose(file);
      if (fields == 2 && start_i >= 0 && start_i <= 63 && start_q >= 0 && start_q <= 63) begin
        start_ok = 1'b1;
        $display("cal_resume: start codes %0d %0d", start_i, start_q);
      end else begin
        $display("cal_resume error: %s must hold two codes from 0 to 63", START_FILE);
      end
    end
  end

  // Jump into the high-gain Q pass at step 2 on the first falling edge after the release of a
  // reset that was seen low. The FSM then waits its last three cycles with the detector enabled
  // (its own wait is sixteen; the first track ends 220 ns after the enable, where the block bench
  // has the detector settled), runs its own track slot, steps 2 and 1 and the end of the search.
  // A falling clock edge before the reset pulse (the clock starts at 0, so time zero is one) must
  // not resume: the reset would then clear the start codes again.
  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    resumed = 1'b0;
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1 && reset_seen && start_ok && !resumed) begin
      resumed = 1'b1;
      fsm.reset_sync = 2'b11;
      fsm.state = fsm.WAIT;
      fsm.count = 4'd13;
      fsm.pass = 1'b1;
      fsm.axis = 1'b1;
      fsm.step = 5'd2;
      fsm.second = 1'b0;
      fsm.dir = 1'b0;
      fsm.base = start_q[5:0];
      fsm.lower_a = 1'b0;
      fsm.code_i = start_i[5:0];
      fsm.code_q = start_q[5:0];
      fsm.det_en = 1'b1;
      fsm.det_gain = 1'b1;
      fsm.det_track = 1'b0;
      fsm.det_swap = 1'b0;
      fsm.cal_done = 1'b0;
    end
  end

endmodule

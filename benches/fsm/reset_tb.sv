`timescale 1ns / 1ps

// Reset test of cal_fsm: no unknown output at any clock edge, and reset values whenever reset is held.
module reset_tb;

  localparam real PERIOD = 40.0;
  localparam integer RANDOM_RESETS = 60;
  localparam integer CYCLE_LIMIT = 400;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp_lower = 1'b0;
  logic [5:0] code_i, code_q;
  logic       det_en, det_gain, det_track, det_swap, cmp_clk, cal_done;

  always #(PERIOD / 2.0) clk = ~clk;

  cal_fsm dut (.*);

  // comparator answers from a fixed-seed sequence, settled 7 ns after each strobe
  integer seed = 7715;

  always @(posedge cmp_clk) #7 cmp_lower = $random(seed) & 1;

  integer reset_failures = 0;
  integer checks = 0;
  integer searches = 0;
  bit checking = 1'b0;

  wire [17:0] outputs = {code_i, code_q, det_en, det_gain, det_track, det_swap, cmp_clk, cal_done};
  localparam logic [17:0] RESET_VALUE = {6'd32, 6'd32, 6'b000000};

  task automatic fail(input string what);
    reset_failures++;
    if (reset_failures <= 20) $display("%t reset_tb: %s, outputs %b", $realtime, what, outputs);
  endtask

  // Icarus reads $isunknown of a concatenation as 1, so the reduction is used instead
  task automatic check_known(input string where);
    checks++;
    if ((^outputs) === 1'bx) fail({"unknown output at ", where});
  endtask

  task automatic check_reset(input string where);
    checks++;
    if (outputs !== RESET_VALUE) fail({"not at reset value ", where});
  endtask

  always @(posedge clk) if (checking) begin
    check_known("rising edge");
    if (rst_n === 1'b0) check_reset("at a rising edge in reset");
  end

  always @(negedge clk) if (checking) begin
    check_known("falling edge");
    if (rst_n === 1'b0) check_reset("at a falling edge in reset");
  end

  // assert reset at the present time, hold it, then release
  task automatic pulse_reset(input real hold);
    rst_n = 1'b0;
    checking = 1'b1;
    #0.01 check_reset("just after assertion");
    if (hold > 0.01) #(hold - 0.01);
    rst_n = 1'b1;
  endtask

  // run a whole search after a release, and check that it ends and holds
  task automatic run_search();
    integer cycles;
    logic [11:0] codes;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    searches++;
    if (cal_done !== 1'b1) fail("search did not end");
    codes = {code_i, code_q};
    repeat (5) @(posedge clk);
    if ({code_i, code_q} !== codes || det_en !== 1'b0) fail("codes or det_en moved after cal_done");
  endtask

  integer k;
  real run, hold;

  initial begin
    // first assertion before the first clock edge, odd release
    #3.7;
    pulse_reset(91.3);

    // a whole search, then reset after cal_done
    run_search();
    #13.3;
    pulse_reset(57.1);

    // resets at and near clock edges, and glitches shorter than a cycle
    #(1234.5);
    pulse_reset(2.3);
    @(posedge clk);
    pulse_reset(PERIOD);
    @(negedge clk);
    pulse_reset(PERIOD / 2.0);
    @(posedge clk);
    #0.001;
    pulse_reset(0.7);
    #(PERIOD * 30.0 + 6.1);
    pulse_reset(333.3);
    run_search();

    // fixed-seed resets over the whole search, some released on a clock edge
    for (k = 0; k < RANDOM_RESETS; k++) begin
      run = 0.1 * (($random(seed) & 32'h7fff_ffff) % 90000);
      hold = 0.5 + 0.1 * (($random(seed) & 32'h7fff_ffff) % 2000);
      #(run);
      if (k % 5 == 0) begin
        @(posedge clk);
        hold = PERIOD * (1 + k % 3);
      end
      pulse_reset(hold);
    end
    run_search();

    #(PERIOD * 3.0);
    $display("reset_tb: %0d checks, %0d whole searches", checks, searches);
    $display("reset_tb result: checks = %0d reset_failures = %0d", checks, reset_failures);
    $finish;
  end

endmodule

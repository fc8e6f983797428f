// ============================================================================
// ramp_ctrl_tb.sv  self-checking testbench of ramp_ctrl
// ============================================================================
`timescale 1ns/1ps

module ramp_ctrl_tb;

  localparam real PERIOD = 10.0;
  localparam int  SEED   = 20240611;
  localparam int  RANDOM = 60;

  logic       CLK    = 1'b0;
  logic       RST_N;
  logic       ENABLE = 1'b0;
  logic       RANGE  = 1'b0;
  logic       COMP   = 1'b0;
  logic       SAMPLE;
  logic       RESET;
  logic       COARSE;
  logic [7:0] CODE;
  logic       VALID;
  logic       OVER;

  int failures = 0;
  int checks   = 0;
  int seed     = SEED;

  ramp_ctrl dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // ==========================================================================
  // Reference model of the sequence
  // ==========================================================================
  // Cycle numbers count from the clock edge that starts a conversion, and
  // -1 is idle. RST_N, ENABLE and COMP each pass two flops, so a change
  // before edge k is seen by the sequence at edge k + 2.
  localparam int LENGTH      = 300;
  localparam int SAMPLE_FALL = 32;
  localparam int RESET_FALL  = 34;
  localparam int LATENCY     = 2;
  localparam int FIRST_COUNT = RESET_FALL + LATENCY;
  localparam int COUNTS      = 256;
  localparam int RESET_RISE  = FIRST_COUNT + COUNTS;

  int         cycle;
  bit   [1:0] release_pipe;
  bit   [1:0] enable_pipe;
  bit   [1:0] comp_pipe;
  bit         model_coarse;
  bit         found;
  int         found_count;
  bit   [7:0] model_code;
  bit         model_valid;
  bit         model_over;

  function automatic void model_clear();
    cycle        = -1;
    enable_pipe  = '0;
    comp_pipe    = '0;
    model_coarse = 1'b0;
    found        = 1'b0;
    found_count  = 0;
    model_code   = '0;
    model_valid  = 1'b0;
    model_over   = 1'b0;
  endfunction

  // one clock edge, with the inputs as they stand just before it
  function automatic void model_edge(bit enable_in, bit range_in, bit comp_in);
    bit synced_enable;

    if (release_pipe[1] == 1'b0) begin
      release_pipe = {release_pipe[0], 1'b1};
      model_clear();
      return;
    end

    synced_enable = enable_pipe[1];
    enable_pipe   = {enable_pipe[0], enable_in};
    comp_pipe     = {comp_pipe[0], comp_in};
    model_valid   = 1'b0;

    if (!synced_enable) begin
      cycle = -1;
      return;
    end

    if (cycle == -1 || cycle == LENGTH - 1) begin
      cycle        = 0;
      model_coarse = range_in;
      found        = 1'b0;
    end else begin
      cycle++;
    end

    // comp_pipe[1] is the level the counter sees during the new cycle
    if (!found && cycle >= FIRST_COUNT && cycle < FIRST_COUNT + COUNTS && comp_pipe[1]) begin
      found       = 1'b1;
      found_count = cycle - FIRST_COUNT;
    end

    if (cycle == LENGTH - 1) begin
      model_code  = found ? 8'(found_count) : 8'd255;
      model_over  = !found;
      model_valid = 1'b1;
    end
  endfunction

  function automatic bit model_sample();
    return cycle >= 0 && cycle < SAMPLE_FALL;
  endfunction

  function automatic bit model_reset();
    return !(cycle >= RESET_FALL && cycle < RESET_RISE);
  endfunction

  always @(negedge RST_N) begin
    release_pipe = '0;
    model_clear();
  end

  always @(posedge CLK)
    if (RST_N) model_edge(ENABLE, RANGE, COMP);
    else       model_clear();

  // ==========================================================================
  // Comparison with the model
  // ==========================================================================
  string scenario = "start";

  task automatic compare(string when);
    logic [12:0] seen;
    logic [12:0] expected;

    seen     = {SAMPLE, RESET, COARSE, CODE, VALID, OVER};
    expected = {model_sample(), model_reset(), model_coarse, model_code, model_valid, model_over};
    checks++;
    if (seen !== expected) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %0t %s (%s): SAMPLE RESET COARSE CODE VALID OVER = %b %b %b %0d %b %b, model %b %b %b %0d %b %b",
                 $realtime, scenario, when, SAMPLE, RESET, COARSE, CODE, VALID, OVER,
                 model_sample(), model_reset(), model_coarse, model_code, model_valid, model_over);
    end
  endtask

  // Outputs are compared 1 ns after every edge, and 1 ns after RST_N falls
  // to check the asynchronous assertion.
  always @(posedge CLK) begin
    #1;
    compare("clock");
  end

  always @(negedge RST_N) begin
    #1;
    compare("reset");
  end

  // ==========================================================================
  // Stimulus helpers
  // ==========================================================================
  task automatic expect_true(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t %s: %s", $realtime, scenario, what);
    end
  endtask

  task automatic edges(int count);
    repeat (count) @(posedge CLK);
  endtask

  // drive an input at the given time after the next edge
  task automatic after_edge(real delay);
    @(posedge CLK);
    #(delay);
  endtask

  // Waits are bounded by a count of cycles, so a sequence that stalls is
  // a failure and not a hang. Both return 1 ns after the edge they wait for.
  localparam int PATIENCE = 2 * LENGTH;

  task automatic wait_for_start();
    logic previous;

    previous = SAMPLE;
    repeat (PATIENCE) begin
      @(posedge CLK);
      #1;
      if (SAMPLE === 1'b1 && previous === 1'b0) return;
      previous = SAMPLE;
    end
    expect_true(1'b0, "no conversion started");
  endtask

  task automatic wait_for_result(output logic [7:0] code, output logic over);
    code = 'x;
    over = 'x;
    repeat (PATIENCE) begin
      @(posedge CLK);
      #1;
      if (VALID === 1'b1) begin
        code = CODE;
        over = OVER;
        return;
      end
    end
    expect_true(1'b0, "no VALID strobe");
  endtask

  // COMP rises the given number of cycles after RESET falls, at a point
  // inside that cycle. It is cleared again while the next conversion samples.
  task automatic convert_with_trip(int count, real offset, output logic [7:0] code, output logic over);
    wait_for_start();
    after_edge(3.0);
    COMP = 1'b0;
    @(negedge RESET);
    if (count >= 0) begin
      if (count > 0) edges(count);
      #(offset);
      COMP = 1'b1;
    end
    wait_for_result(code, over);
  endtask

  task automatic check_trip(int count, real offset = 3.0);
    logic [7:0] code;
    logic       over;
    int         want;

    scenario = $sformatf("trip at count %0d", count);
    convert_with_trip(count, offset, code, over);
    want = count < 0 || count > 255 ? 255 : count;
    expect_true(code === 8'(want) && over === (count < 0 || count > 255),
                $sformatf("CODE %0d OVER %b, expected %0d OVER %b", code, over, want, count < 0 || count > 255));
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================
  task automatic case_reset_start();
    scenario = "release and start";
    RST_N  = 1'b0;
    ENABLE = 1'b1;
    #(3 * PERIOD + 2);
    RST_N = 1'b1;
    expect_true(SAMPLE === 1'b0 && RESET === 1'b1 && VALID === 1'b0, "idle outputs in reset");
  endtask

  task automatic case_sequence_timing();
    int sample_high;
    int reset_high;

    scenario = "sequence timing";
    wait_for_start();
    sample_high = 0;
    reset_high  = 0;
    for (int index = 0; index < LENGTH; index++) begin
      #1;
      sample_high += SAMPLE;
      reset_high  += RESET;
      if (index == SAMPLE_FALL) expect_true(SAMPLE === 1'b0, "SAMPLE low at cycle 32");
      if (index == RESET_FALL - 1) expect_true(RESET === 1'b1, "RESET high at cycle 33");
      if (index == RESET_FALL) expect_true(RESET === 1'b0, "RESET low at cycle 34");
      if (index == RESET_RISE - 1) expect_true(RESET === 1'b0, "RESET low at cycle 291");
      if (index == RESET_RISE) expect_true(RESET === 1'b1, "RESET high at cycle 292");
      if (index == LENGTH - 1) expect_true(VALID === 1'b1, "VALID at cycle 299");
      if (index == LENGTH - 2) expect_true(VALID === 1'b0, "no VALID at cycle 298");
      @(posedge CLK);
    end
    #1;
    expect_true(sample_high == SAMPLE_FALL, $sformatf("SAMPLE high for %0d cycles", sample_high));
    expect_true(reset_high == RESET_FALL + LENGTH - RESET_RISE, $sformatf("RESET high for %0d cycles", reset_high));
    expect_true(VALID === 1'b0 && SAMPLE === 1'b1, "VALID one cycle, next conversion sampling");
  endtask

  task automatic case_comp_high_at_reset();
    logic [7:0] code;
    logic       over;

    scenario = "COMP high when RESET falls";
    wait_for_start();
    edges(20);
    #2;
    COMP = 1'b1;
    wait_for_result(code, over);
    expect_true(code === 8'd0 && over === 1'b0, $sformatf("CODE %0d OVER %b, expected 0", code, over));

    scenario = "COMP pulse during sampling";
    wait_for_start();
    after_edge(3.0);
    COMP = 1'b0;
    edges(5);
    COMP = 1'b1;
    edges(20);
    #4;
    COMP = 1'b0;
    @(negedge RESET);
    edges(10);
    #5;
    COMP = 1'b1;
    wait_for_result(code, over);
    expect_true(code === 8'd10 && over === 1'b0, $sformatf("CODE %0d OVER %b, expected 10", code, over));
  endtask

  task automatic case_range();
    scenario = "RANGE during a conversion";
    RANGE = 1'b0;
    wait_for_start();
    #1;
    expect_true(COARSE === 1'b0, "COARSE low");
    edges(100);
    #4;
    RANGE = 1'b1;
    edges(150);
    #1;
    expect_true(COARSE === 1'b0, "COARSE held through the conversion");
    wait_for_start();
    #1;
    expect_true(COARSE === 1'b1, "COARSE high from the next cycle 0");
    edges(20);
    #7;
    RANGE = 1'b0;
    edges(1);
    #1;
    expect_true(COARSE === 1'b1, "COARSE still high");
    wait_for_start();
    #1;
    expect_true(COARSE === 1'b0, "COARSE low again");
  endtask

  task automatic case_enable(int drop_cycle);
    logic [7:0] code_before;
    bit         strobe;

    scenario = $sformatf("ENABLE low at cycle %0d", drop_cycle);
    wait_for_start();
    edges(drop_cycle);
    #4;
    ENABLE = 1'b0;
    COMP   = 1'b1;
    edges(LATENCY + 1);
    #1;
    code_before = CODE;
    strobe      = 1'b0;
    repeat (400) begin
      #1;
      if (SAMPLE !== 1'b0 || RESET !== 1'b1) begin
        expect_true(1'b0, "SAMPLE low and RESET high while disabled");
        break;
      end
      strobe |= VALID;
      @(posedge CLK);
    end
    expect_true(!strobe && CODE === code_before, "no result while disabled");
    #3;
    COMP   = 1'b0;
    ENABLE = 1'b1;
    check_trip(77);
  endtask

  task automatic case_reset_during(int release_phase, int assert_cycle);
    scenario = $sformatf("RST_N at cycle %0d, released with CLK %0d", assert_cycle, release_phase);
    wait_for_start();
    edges(assert_cycle);
    #6.3;
    RST_N = 1'b0;
    #1;
    expect_true(SAMPLE === 1'b0 && RESET === 1'b1 && VALID === 1'b0 && CODE === 8'd0 && OVER === 1'b0,
                "outputs cleared at once");
    edges(4);
    if (release_phase) #2.5;
    else               #7.5;
    expect_true(CLK === 1'(release_phase), "release phase");
    RST_N = 1'b1;
    check_trip(assert_cycle % 256);
  endtask

  function automatic int pick(int low, int high);
    return low + int'({$urandom(seed)} % (high - low + 1));
  endfunction

  task automatic case_random();
    int   count;
    real  offset;

    for (int index = 0; index < RANDOM; index++) begin
      count  = pick(0, 263);
      offset = 0.5 + 0.01 * pick(0, 900);
      if (index % 10 == 9) count = -1;
      check_trip(count, offset);
      RANGE = 1'(pick(0, 1));
    end
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================
  initial begin
    release_pipe = '0;
    model_clear();

    case_reset_start();
    case_sequence_timing();
    case_comp_high_at_reset();
    check_trip(0);
    check_trip(1);
    check_trip(2);
    check_trip(127);
    check_trip(253);
    check_trip(254);
    check_trip(255);
    check_trip(255, 9.5);
    check_trip(256);
    check_trip(-1);
    check_trip(0, 0.5);
    case_range();
    case_enable(10);
    case_enable(150);
    case_enable(297);
    case_reset_during(1, 120);
    case_reset_during(0, 40);
    case_reset_during(1, 5);
    case_random();

    scenario = "end";
    edges(2);
    report();
  end

  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // backstop for a wait that is not bounded above
  localparam int LAST_CYCLE = 40000;

  int cycles_run = 0;

  always @(posedge CLK)
    if (++cycles_run > LAST_CYCLE) begin
      failures++;
      $display("FAIL %0t %s: bench still running after %0d cycles", $realtime, scenario, LAST_CYCLE);
      report();
    end

endmodule

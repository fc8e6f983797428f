// ============================================================================
// ramp_ctrl_tb.sv  self-checking testbench of ramp_ctrl
// ============================================================================
`timescale 1ns/1ps

module ramp_ctrl_tb;

  localparam real PERIOD      = 10.0;
  localparam int  SEED        = 20240611;
  localparam int  RANDOM      = 60;
  localparam int  GLITCH_RUNS = 80;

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
  localparam int CONFIRM     = 3;

  int         cycle;
  bit   [1:0] release_pipe;
  bit   [1:0] enable_pipe;
  bit   [1:0] comp_pipe;
  bit         model_coarse;
  bit         found;
  int         found_count;
  int         high_run;
  int         run_start;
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
    high_run     = 0;
    run_start    = 0;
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

    // comp_pipe[1] is the level the counter sees during the new cycle. A
    // trip is CONFIRM high samples in a row whose first one has a count, and
    // it reads that count. The run may end after the last count.
    if (cycle >= FIRST_COUNT && comp_pipe[1]) begin
      if (high_run == 0) run_start = cycle;
      high_run++;
    end else begin
      high_run = 0;
    end

    if (!found && high_run >= CONFIRM && run_start < FIRST_COUNT + COUNTS) begin
      found       = 1'b1;
      found_count = run_start - FIRST_COUNT;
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

  // COMP levels of one conversion, in ns from the edge that lowers RESET. A
  // level that rises in the period before the sample of count k reads k, and
  // a fall at HELD leaves COMP high to the end of the conversion.
  localparam int  LEVELS = 12;
  localparam real HELD   = 1.0e6;

  real level_rise [LEVELS];
  real level_fall [LEVELS];
  int  level_count;

  function automatic void clear_levels();
    level_count = 0;
  endfunction

  // Levels go in time order. One out of order or past LEVELS is a failure.
  function automatic void add_level(real rise, real fall);
    if (level_count == LEVELS || fall <= rise || (level_count > 0 && rise <= level_fall[level_count - 1])) begin
      failures++;
      $display("FAIL %0t %s: COMP level %0d from %.1f to %.1f ns not added", $realtime, scenario, level_count, rise, fall);
      return;
    end
    level_rise[level_count] = rise;
    level_fall[level_count] = fall;
    level_count++;
  endfunction

  // COMP high from an offset into the period of a count for a width in ns,
  // or to the end for a width of 0
  function automatic void add_pulse(int count, real offset, real width = 0.0);
    add_level(count * PERIOD + offset, width > 0.0 ? count * PERIOD + offset + width : HELD);
  endfunction

  task automatic drive_levels(realtime origin);
    for (int index = 0; index < level_count; index++) begin
      #(origin + level_rise[index] - $realtime);
      COMP = 1'b1;
      if (level_fall[index] >= HELD) return;
      #(origin + level_fall[index] - $realtime);
      COMP = 1'b0;
    end
  endtask

  // Levels may start before RESET falls, from 3 ns after cycle 1, and must
  // end before the result.
  task automatic convert_with_levels(output logic [7:0] code, output logic over);
    realtime origin;

    wait_for_start();
    origin = $realtime - 1.0 + RESET_FALL * PERIOD;
    after_edge(3.0);
    COMP = 1'b0;
    fork
      drive_levels(origin);
      wait_for_result(code, over);
    join
  endtask

  // a wanted code below 0 means OVER
  task automatic check_levels(string name, int want);
    logic [7:0] code;
    logic       over;
    string      expected;

    scenario = name;
    convert_with_levels(code, over);
    if (want < 0) expected = "OVER";
    else          expected = $sformatf("%0d", want);
    expect_true(code === 8'(want < 0 ? 255 : want) && over === (want < 0),
                $sformatf("CODE %0d OVER %b, expected %s", code, over, expected));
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

  task automatic case_every_count();
    for (int count = 0; count < COUNTS; count++)
      check_trip(count, 0.5 + 0.1 * ((count * 37) % 91));
  endtask

  task automatic case_glitches();
    // single glitches in mid range
    clear_levels();
    add_pulse(40, 3.0, PERIOD);
    check_levels("glitch of one period", -1);

    add_pulse(100, 6.0);
    check_levels("glitch of one period, trip at 100", 100);

    clear_levels();
    add_pulse(70, 2.5, (CONFIRM - 1) * PERIOD);
    check_levels("glitch of CONFIRM - 1 periods", -1);

    add_pulse(120, 8.5);
    check_levels("glitch of CONFIRM - 1 periods, trip at 120", 120);

    clear_levels();
    add_pulse(60, 4.0, CONFIRM * PERIOD);
    check_levels("glitch of CONFIRM periods", 60);

    add_pulse(90, 4.0);
    check_levels("glitch of CONFIRM periods, high again at 90", 60);

    // The same width is sampled CONFIRM - 1 or CONFIRM times by its phase.
    clear_levels();
    add_pulse(150, 2.0, (CONFIRM - 0.5) * PERIOD);
    add_pulse(180, 5.0);
    check_levels("glitch of CONFIRM - 0.5 periods early in its cycle", 180);

    clear_levels();
    add_pulse(150, 8.0, (CONFIRM - 0.5) * PERIOD);
    add_pulse(180, 5.0);
    check_levels("glitch of CONFIRM - 0.5 periods late in its cycle", 150);

    clear_levels();
    add_pulse(200, 9.7, 0.6);
    add_pulse(202, 9.7, 0.6);
    add_pulse(210, 5.0);
    check_levels("glitches of 0.6 ns across edges", 210);

    // runs of CONFIRM - 1 samples split by one low sample
    clear_levels();
    add_pulse(30, 5.0, (CONFIRM - 1) * PERIOD);
    add_pulse(30 + CONFIRM, 5.0, (CONFIRM - 1) * PERIOD);
    add_pulse(30 + 2 * CONFIRM, 5.0, (CONFIRM - 1) * PERIOD);
    add_pulse(80, 5.0);
    check_levels("glitch train, trip at 80", 80);

    clear_levels();
    add_pulse(10, 1.5, PERIOD);
    add_pulse(12, 7.5, (CONFIRM - 1) * PERIOD);
    add_pulse(20, 0.5, 0.5 * PERIOD);
    add_pulse(25, 9.5);
    check_levels("three glitches, trip at 25", 25);
  endtask

  task automatic case_glitches_at_first_count();
    // COMP high before RESET falls and for CONFIRM - 1 or CONFIRM counts
    clear_levels();
    add_level(-198.0, (CONFIRM - 1) * PERIOD + 5.0);
    check_levels("high from sampling to count CONFIRM - 2", -1);

    add_pulse(30, 5.0);
    check_levels("high from sampling to count CONFIRM - 2, trip at 30", 30);

    clear_levels();
    add_level(-198.0, CONFIRM * PERIOD + 5.0);
    check_levels("high from sampling to count CONFIRM - 1", 0);

    // the sample before count 0 is not counted
    clear_levels();
    add_pulse(-1, 5.0, CONFIRM * PERIOD);
    check_levels("glitch from count -1 of CONFIRM periods", -1);

    clear_levels();
    add_pulse(-1, 5.0, (CONFIRM + 1) * PERIOD);
    check_levels("glitch from count -1 of CONFIRM + 1 periods", 0);

    clear_levels();
    add_pulse(0, 3.0, CONFIRM * PERIOD);
    check_levels("glitch of CONFIRM periods at count 0", 0);

    clear_levels();
    add_pulse(0, 3.0, (CONFIRM - 1) * PERIOD);
    add_pulse(CONFIRM, 3.0);
    check_levels("glitch at count 0, trip at CONFIRM", CONFIRM);

    clear_levels();
    add_pulse(0, 6.0, PERIOD);
    add_pulse(2, 6.0);
    check_levels("glitch at count 0, trip at 2", 2);

    clear_levels();
    add_pulse(1, 4.0, (CONFIRM - 1) * PERIOD);
    add_pulse(CONFIRM + 1, 4.0);
    check_levels("glitch at count 1, trip at CONFIRM + 1", CONFIRM + 1);
  endtask

  task automatic case_glitches_at_last_count();
    clear_levels();
    add_pulse(250, 4.0, (CONFIRM - 1) * PERIOD);
    add_pulse(254, 4.0);
    check_levels("glitch at 250, trip at 254", 254);

    clear_levels();
    add_pulse(253, 6.0);
    check_levels("trip at 253", 253);

    // confirmed after the last count
    for (int count = COUNTS - CONFIRM; count < COUNTS; count++) begin
      clear_levels();
      add_pulse(count, 5.0, CONFIRM * PERIOD);
      check_levels($sformatf("glitch of CONFIRM periods at %0d", count), count);

      clear_levels();
      add_pulse(count, 5.0, (CONFIRM - 1) * PERIOD);
      check_levels($sformatf("glitch of CONFIRM - 1 periods at %0d", count), -1);
    end

    clear_levels();
    add_pulse(252, 7.0, (CONFIRM - 1) * PERIOD);
    add_pulse(255, 7.0);
    check_levels("glitch at 252, trip at 255", 255);

    clear_levels();
    add_pulse(253, 7.0, (CONFIRM - 1) * PERIOD);
    add_pulse(256, 7.0);
    check_levels("glitch at 253, high from 256", -1);

    clear_levels();
    add_pulse(256, 1.0, CONFIRM * PERIOD);
    check_levels("glitch of CONFIRM periods at 256", -1);
  endtask

  // Off-edge times keep every COMP change at least 0.2 ns from a clock edge.
  function automatic real off_edge(real time_ns);
    real phase;

    phase = time_ns - PERIOD * $floor(time_ns / PERIOD);
    if (phase < 0.2 || phase > PERIOD - 0.2) return time_ns + 0.5;
    return time_ns;
  endfunction

  // Glitch trains of up to four levels, some followed by a level that stays,
  // started near count 0, near count 255 or anywhere
  task automatic case_random_glitches();
    logic [7:0] code;
    logic       over;
    real        moment;
    real        fall;
    int         start;

    for (int index = 0; index < GLITCH_RUNS; index++) begin
      case (index % 3)
        0:       start = pick(-4, 6);
        1:       start = pick(244, 257);
        default: start = pick(0, 250);
      endcase

      clear_levels();
      moment = off_edge(start * PERIOD + 0.1 * pick(0, 99));
      repeat (pick(1, 4)) begin
        fall = off_edge(moment + 0.1 * pick(3, 10 * (CONFIRM + 1) * int'(PERIOD)));
        add_level(moment, fall);
        moment = off_edge(fall + 0.1 * pick(3, 3 * 10 * int'(PERIOD)));
        if (moment > (COUNTS + 3) * PERIOD) break;
      end
      if (index % 4 != 3 && moment < (COUNTS + 3) * PERIOD) add_level(moment, HELD);

      scenario = $sformatf("glitch train %0d from count %0d", index, start);
      convert_with_levels(code, over);
      RANGE = 1'(pick(0, 1));
    end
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

    scenario = "CONFIRM";
    expect_true(dut.CONFIRM == CONFIRM, $sformatf("CONFIRM %0d in ramp_ctrl, %0d here", dut.CONFIRM, CONFIRM));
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
    case_every_count();
    case_glitches();
    case_glitches_at_first_count();
    case_glitches_at_last_count();
    case_random_glitches();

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
  localparam int LAST_CYCLE = 200000;

  int cycles_run = 0;

  always @(posedge CLK)
    if (++cycles_run > LAST_CYCLE) begin
      failures++;
      $display("FAIL %0t %s: bench still running after %0d cycles", $realtime, scenario, LAST_CYCLE);
      report();
    end

endmodule

// ============================================================================
// ramp_ctrl_reset_tb.sv  unknown outputs of ramp_ctrl after reset
// ============================================================================
`timescale 1ns/1ps

module ramp_ctrl_reset_tb;

  localparam int  UNITS  = 16;
  localparam int  SEED   = 7001;
  localparam int  AFTER  = 320;
  localparam real PERIOD = 10.0;

  // output bits of every unit that were ever unknown after release
  logic [12:0] unknown [UNITS];
  int          finished = 0;

  function automatic logic level(int pick);
    case (pick % 4)
      0:       level = 1'b0;
      1:       level = 1'b1;
      2:       level = 1'bx;
      default: level = 1'bz;
    endcase
  endfunction

  // Each unit starts with every flop unknown. Its inputs, RST_N included,
  // wander through 0, 1, x and z until RST_N is asserted, and ENABLE, RANGE
  // and COMP stay random until the release. Odd units also hold CLK unknown
  // until the release, while even units clock throughout.
  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    logic        CLK    = 1'bx;
    logic        RST_N  = 1'bx;
    logic        ENABLE = 1'bx;
    logic        RANGE  = 1'bx;
    logic        COMP   = 1'bx;
    logic        SAMPLE;
    logic        RESET;
    logic        COARSE;
    logic  [7:0] CODE;
    logic        VALID;
    logic        OVER;
    logic [12:0] outputs;

    ramp_ctrl dut (.*);

    assign outputs = {SAMPLE, RESET, COARSE, CODE, VALID, OVER};

    initial begin : stimulus
      int  seed;
      real release_time;
      bit  clock_running;

      seed          = SEED + unit;
      unknown[unit] = '0;
      clock_running = unit % 2 == 0;

      // release between 80 and 100 ns, in either clock phase
      release_time = 80.0 + 0.1 * ({$urandom(seed)} % 200);

      fork
        // clock
        begin
          if (!clock_running) begin
            #(release_time);
            CLK = 1'b0;
          end else begin
            CLK = 1'b0;
          end
          forever #(PERIOD / 2) CLK = ~CLK;
        end

        // inputs before release
        begin
          repeat (10) begin
            #(1.0 + {$urandom(seed)} % 4);
            RST_N = level({$urandom(seed)} % 4);
          end
          RST_N = 1'b0;
          while ($realtime < release_time - 1.0) begin
            ENABLE = level({$urandom(seed)} % 4);
            RANGE  = level({$urandom(seed)} % 4);
            COMP   = level({$urandom(seed)} % 4);
            #(0.7);
          end
          #(release_time - $realtime);
          ENABLE = 1'(unit % 4 != 1);
          RANGE  = 1'($urandom(seed));
          COMP   = 1'($urandom(seed));
          RST_N  = 1'b1;
        end
      join_none

      // Outputs are watched for AFTER cycles from the release, which covers
      // the first result and so the trip flops behind CODE and OVER.
      #(release_time);
      repeat (AFTER * 4) begin
        for (int index = 0; index < 13; index++)
          if ($isunknown(outputs[index])) unknown[unit][index] = 1'b1;
        COMP = 1'($urandom(seed));
        #(PERIOD / 4);
      end
      finished++;
    end
  end

  // ==========================================================================
  // Report
  // ==========================================================================
  initial begin
    int count;

    wait (finished == UNITS);
    count = 0;
    for (int unit = 0; unit < UNITS; unit++)
      for (int index = 0; index < 13; index++)
        if (unknown[unit][index] !== 1'b0) begin
          count++;
          $display("UNKNOWN unit %0d output bit %0d", unit, index);
        end
    $display("units = %0d", UNITS);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule

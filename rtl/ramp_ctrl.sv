// ============================================================================
// ramp_ctrl.sv  sequencer and code counter of the ramp ADC
// ============================================================================
`timescale 1ns/1ps

module ramp_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       ENABLE,
    input  logic       RANGE,
    input  logic       COMP,
    output logic       SAMPLE,
    output logic       RESET,
    output logic       COARSE,
    output logic [7:0] CODE,
    output logic       VALID,
    output logic       OVER
);

  // --------------------------------------------------------------------------
  // Conversion timing in clock cycles
  // --------------------------------------------------------------------------
  localparam int CYCLES      = 300;
  localparam int SAMPLE_END  = 32;
  localparam int RESET_END   = 34;
  localparam int SYNC_STAGES = 2;
  localparam int COUNT_FIRST = RESET_END + SYNC_STAGES;
  localparam int COUNT_LAST  = COUNT_FIRST + 255;
  localparam int RESET_START = COUNT_LAST + 1;

  // COMP samples that make a trip
  localparam int CONFIRM     = 3;
  localparam int TRIP_FIRST  = COUNT_FIRST + CONFIRM - 1;
  localparam int TRIP_LAST   = COUNT_LAST + CONFIRM - 1;

  // The last trip must reach the result register at cycle CYCLES - 1
  if (CONFIRM < 1 || TRIP_LAST > CYCLES - 3) begin : confirm_range
    $error("CONFIRM leaves no time to confirm count 255");
  end

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // comp_sync[1] is the synchronised COMP and the flops above it hold its
  // previous CONFIRM - 1 samples
  logic [1:0]       enable_sync;
  logic [CONFIRM:0] comp_sync;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      enable_sync <= '0;
      comp_sync   <= '0;
    end else begin
      enable_sync <= {enable_sync[0], ENABLE};
      comp_sync   <= {comp_sync[CONFIRM-1:0], COMP};
    end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  // step holds the cycle number plus one, and 0 while idle, so it resets to
  // 0 and no running flag is needed. A test of step == N acts in cycle N - 1,
  // so its result shows from cycle N.
  logic       enabled;
  logic [8:0] step;
  logic       start;

  assign enabled = enable_sync[1];
  assign start   = enabled && (step == 9'd0 || step == 9'(CYCLES));

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n)        step <= '0;
    else if (!enabled) step <= '0;
    else if (start)    step <= 9'd1;
    else               step <= step + 9'd1;

  // analog controls
  // RESET rises as the counting window closes, not at the next cycle 0, so
  // every ramp is reset for the same 42 cycles whether or not the next
  // conversion follows at once, and the code does not depend on the pause.
  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      SAMPLE <= 1'b0;
      RESET  <= 1'b1;
      COARSE <= 1'b0;
    end else if (!enabled) begin
      SAMPLE <= 1'b0;
      RESET  <= 1'b1;
    end else if (start) begin
      SAMPLE <= 1'b1;
      RESET  <= 1'b1;
      COARSE <= RANGE;
    end else begin
      if (step == 9'(SAMPLE_END))  SAMPLE <= 1'b0;
      if (step == 9'(RESET_END))   RESET  <= 1'b0;
      if (step == 9'(RESET_START)) RESET  <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Code counter
  // --------------------------------------------------------------------------
  // A COMP edge from the period after RESET falls first reaches comp_sync[1]
  // in cycle COUNT_FIRST, and that sample has count 0. A trip needs COMP high
  // in CONFIRM consecutive samples, because a supply edge can kick the ramp
  // across the held input for a few periods. It is taken CONFIRM - 1 cycles
  // after its first sample, so the counter starts that much later and the
  // count that the trip freezes is still the count of the first sample. A
  // shorter high level leaves the counter running, and a COMP already high
  // at the first count reads 0.
  //
  // A trip whose first sample is one of the last CONFIRM - 1 counts is
  // confirmed after RESET rises, in cycles 292 and 293 with CONFIRM = 3. Those
  // samples still hold COMP from before the edge that raises RESET, so such a
  // trip reads its count. A larger CONFIRM would sample COMP under RESET there
  // and could turn the top codes into OVER.
  logic [7:0] count;
  logic       tripped;
  logic       confirmed;
  logic       window;
  logic       trip;

  assign confirmed = &comp_sync[CONFIRM:1];
  assign window    = (step > 9'(TRIP_FIRST)) && (step <= 9'(TRIP_LAST + 1));
  assign trip      = window && !tripped && confirmed;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      count   <= '0;
      tripped <= 1'b0;
    end else if (step == 9'(TRIP_FIRST)) begin
      count   <= '0;
      tripped <= 1'b0;
    end else if (trip) begin
      tripped <= 1'b1;
    end else if (window && !tripped && step != 9'(TRIP_LAST + 1)) begin
      count   <= count + 8'd1;
    end

  // --------------------------------------------------------------------------
  // Result register
  // --------------------------------------------------------------------------
  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      CODE  <= '0;
      OVER  <= 1'b0;
      VALID <= 1'b0;
    end else if (enabled && step == 9'(CYCLES - 1)) begin
      CODE  <= count;
      OVER  <= !tripped;
      VALID <= 1'b1;
    end else begin
      VALID <= 1'b0;
    end

endmodule

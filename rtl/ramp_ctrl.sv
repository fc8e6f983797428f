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

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  logic [1:0] enable_sync;
  logic [1:0] comp_sync;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      enable_sync <= 2'b00;
      comp_sync   <= 2'b00;
    end else begin
      enable_sync <= {enable_sync[0], ENABLE};
      comp_sync   <= {comp_sync[0], COMP};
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
  // The count is 0 in cycle COUNT_FIRST, the first cycle in which a COMP edge
  // from the period after RESET falls reaches comp_sync[1], so the count that
  // the trip freezes is the code. The trip takes the first high level in the
  // window, which also reads a COMP already high at the first count as 0.
  logic [7:0] count;
  logic       tripped;
  logic       window;
  logic       trip;

  assign window = (step > 9'(COUNT_FIRST)) && (step <= 9'(COUNT_LAST + 1));
  assign trip   = window && !tripped && comp_sync[1];

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      count   <= '0;
      tripped <= 1'b0;
    end else if (step == 9'(COUNT_FIRST)) begin
      count   <= '0;
      tripped <= 1'b0;
    end else if (trip) begin
      tripped <= 1'b1;
    end else if (window && !tripped && step != 9'(COUNT_LAST + 1)) begin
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

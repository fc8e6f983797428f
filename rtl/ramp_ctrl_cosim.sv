// ============================================================================
// ramp_ctrl_cosim.sv  ramp_ctrl behind d_cosim vector ports
// ============================================================================
// d_cosim maps the first node of each instance vector to the MSB. The time
// unit is the tick of ivlng, so it is 1 ps to keep the SPICE edge times.
`timescale 1ps/1ps

module ramp_ctrl_cosim (
    input  wire [4:0]  digital_in,
    output wire [12:0] digital_out
);

  // Inputs hold their last known level through x. An adc_bridge with
  // in_low below in_high passes each clock edge as 0-x-1, which would
  // otherwise clock every flop twice.
  logic [4:0] held = '0;

  always @(digital_in)
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (digital_in[bit_index] === 1'b0 || digital_in[bit_index] === 1'b1)
        held[bit_index] = digital_in[bit_index];

  ramp_ctrl control (
      .CLK    (held[4]),
      .RST_N  (held[3]),
      .ENABLE (held[2]),
      .RANGE  (held[1]),
      .COMP   (held[0]),
      .SAMPLE (digital_out[12]),
      .RESET  (digital_out[11]),
      .COARSE (digital_out[10]),
      .CODE   (digital_out[9:2]),
      .VALID  (digital_out[1]),
      .OVER   (digital_out[0])
  );

endmodule

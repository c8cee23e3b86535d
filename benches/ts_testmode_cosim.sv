// ------------------------------------------------------------------------------
// ts_testmode_cosim.sv  ts_testmode with vector ports for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes the bits of in and out most significant first, so the
// instance reads [fring test_en rst_n clk_ref] [tdo].
module ts_testmode_cosim (
    input  logic [3:0] in,
    output logic [0:0] out
);

  ts_testmode testmode (
      .clk_ref (in[0]),
      .rst_n   (in[1]),
      .test_en (in[2]),
      .fring   (in[3]),
      .tdo     (out[0])
  );

endmodule

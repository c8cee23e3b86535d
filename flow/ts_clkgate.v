// ------------------------------------------------------------------------------
// ts_clkgate.v  Kit latch clock gate for synthesis
// ------------------------------------------------------------------------------

module ts_clkgate (
    input  clk,
    input  enable,
    output gclk
);

  sky130_fd_sc_hd__dlclkp_1 cell (
      .CLK  (clk),
      .GATE (enable),
      .GCLK (gclk)
  );

endmodule

// ------------------------------------------------------------------------------
// ts_clkgate.sv  Latch clock gate, behaviour of sky130_fd_sc_hd__dlclkp
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module ts_clkgate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;

endmodule

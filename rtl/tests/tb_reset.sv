// ------------------------------------------------------------------------------
// tb_reset.sv  Outputs known after reset, reset in mid-measurement
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

`include "harness.svh"

  // Each output once unknown counts once
  bit tdo_unknown = 1'b0;
  bit watching    = 1'b0;

  logic [19:0] value;
  bit          found;
  bit          stop_low;
  int          cycles;

  always @(tdo or posedge clk_ref or negedge clk_ref)
    if (watching && $isunknown(tdo)) tdo_unknown = 1'b1;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 4;
    set_clock(1.6);
    set_ring(25.0, 1.8, 10);

    // Reset with every other input unknown, then released with them driven
    test_en      = 1'bx;
    ring_unknown = 1'b1;
    rst_n        = 1'b0;
    #1;
    watching = 1'b1;
    check("tdo_in_reset", tdo === 1'b0, $sformatf("tdo %b with inputs unknown", tdo));
    #2_000;
    test_en      = 1'b0;
    ring_unknown = 1'b0;
    #2_000;
    rst_n = 1'b1;
    repeat (40) @(negedge clk_ref);
    check("tdo_after_reset", tdo === 1'b0, $sformatf("tdo %b 40 cycles after release", tdo));

    // reset during the window
    raise_test_en();
    repeat (10) @(posedge clk_ref);
    #100 rst_n = 1'b0;
    #1;
    check("reset_in_window", tdo === 1'b0 && dut.busy === 1'b0 && dut.count === 20'd0,
          $sformatf("tdo %b, busy %b, count %0d", tdo, dut.busy, dut.count));
    test_en = 1'b0;
    #2_000 rst_n = 1'b1;

    // reset during the frame
    repeat (5) @(posedge clk_ref);
    raise_test_en();
    wait (tdo === 1'b1);
    repeat (5) @(posedge clk_ref);
    #100 rst_n = 1'b0;
    #1;
    check("reset_in_frame", tdo === 1'b0, $sformatf("tdo %b", tdo));
    test_en = 1'b0;
    #2_000 rst_n = 1'b1;

    // no frame follows a reset
    read_frame(80, value, found, cycles, stop_low);
    check("no_frame_after_reset", !found, $sformatf("frame %0s", found ? "read" : "absent"));

    // a measurement after reset
    measure(value, found, cycles);
    check("count_after_reset", found && count_ok(value), count_detail(value));

    $display("unknown_outputs = %0d", int'(tdo_unknown));
    finish();
  end

endmodule

// ------------------------------------------------------------------------------
// tb_dr4.sv  Stopped ring, slow ring and saturated count
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_dr4;

`include "harness.svh"

  // A timed-out frame starts 32 cycles after the window, which itself ends
  // at least 19 cycles after test_en, so any earlier start bit means the close
  // returned.
  localparam int TIMEOUT_START = 51;
  localparam int TIMEOUT_CYCLES = 32;

  logic [19:0] value;
  bit          found;
  bit          stop_low;
  int          cycles;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 2;
    reset_dut();

    // stopped ring
    set_clock(1.6);
    ring_stopped = 1'b1;
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("stopped_ring", found && value === 20'hfffff && cycles >= TIMEOUT_START,
          $sformatf("frame %0s, value %h, start bit after %0d cycles", found ? "read" : "missing", value, cycles));

    // measurement after a stopped ring
    set_ring(5.0);
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("recovery_after_stop", found && (value == 20'd49 || value == 20'd50 || value == 20'd51),
          $sformatf("value %0d, expected 50", value));

    // ring stopped in the middle of the window
    set_ring(5.0);
    raise_test_en();
    repeat (10) @(posedge clk_ref);
    ring_stopped = 1'b1;
    test_en      = 1'b0;
    read_frame(120, value, found, cycles, stop_low);
    check("ring_stops_in_window", found && stop_low && value === 20'hfffff,
          $sformatf("value %h", value));

    // DR4 case, 50 MHz tester clock against a 2.3 MHz ring
    set_clock(50.0);
    set_ring(2.3);
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("slow_ring_50MHz_clock", found && value === 20'hfffff && cycles >= TIMEOUT_START,
          $sformatf("frame %0s, value %h, start bit after %0d cycles", found ? "read" : "missing", value, cycles));

    // ring slower than the window at the fastest allowed tester clock
    set_clock(4.0);
    set_ring(0.2);
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("slow_ring_4MHz_clock", found && value === 20'hfffff && cycles >= TIMEOUT_START,
          $sformatf("frame %0s, value %h, start bit after %0d cycles", found ? "read" : "missing", value, cycles));

    // Saturated count, 1.25 GHz ring over the 1 ms window of a 16 kHz clock.
    // The ring drops to 5 MHz once the window has closed, only to shorten
    // the run.
    set_clock(0.016);
    set_ring(1250.0);
    repeat (3) @(posedge clk_ref);
    raise_test_en();
    repeat (4) @(posedge clk_ref);
    test_en = 1'b0;
    repeat (17) @(posedge clk_ref);
    set_ring(5.0);
    read_frame(60, value, found, cycles, stop_low);
    check("saturated_count", found && stop_low && value === 20'hfffff && cycles < TIMEOUT_CYCLES,
          $sformatf("frame %0s, value %h, start bit %0d cycles after the window", found ? "read" : "missing", value, cycles));

    // normal count afterwards
    set_clock(1.6);
    set_ring(5.0);
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("recovery_after_saturation", found && (value == 20'd49 || value == 20'd50 || value == 20'd51),
          $sformatf("value %0d, expected 50", value));

    finish();
  end

endmodule

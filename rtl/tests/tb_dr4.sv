// ------------------------------------------------------------------------------
// tb_dr4.sv  Stopped ring, slow ring and saturated count
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_dr4;

`include "harness.svh"

  // A timed-out frame starts 32 cycles after the window, which itself ends
  // at least 19 cycles after test_en, so any earlier start bit means the close
  // returned.
  localparam int TIMEOUT_START  = 51;
  localparam int TIMEOUT_CYCLES = 32;

  logic [19:0] value;
  bit          found;
  bit          stop_low;
  int          cycles;
  real         expected;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 2;
    reset_dut();

    // stopped ring
    set_clock(1.6);
    ring_run = 1'b0;
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("stopped_ring", found && value === 20'hfffff && cycles >= TIMEOUT_START,
          $sformatf("frame %0s, value %h, start bit after %0d cycles", found ? "read" : "missing", value, cycles));

    // measurement after a stopped ring
    set_ring(25.0, 1.8, 10);
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("recovery_after_stop", found && count_ok(value), count_detail(value));

    // ring stopped in the middle of the window
    raise_test_en();
    repeat (10) @(posedge clk_ref);
    ring_run = 1'b0;
    test_en  = 1'b0;
    read_frame(120, value, found, cycles, stop_low);
    check("ring_stops_in_window", found && stop_low && value === 20'hfffff,
          $sformatf("value %h", value));

    // DR4 case, 50 MHz tester clock against the model's slowest ring
    set_clock(50.0);
    set_ring(125.0, 1.62, 0);
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("slow_ring_50MHz_clock", found && value === 20'hfffff && cycles >= TIMEOUT_START,
          $sformatf("ring at %.4f MHz, frame %0s, value %h, start bit after %0d cycles",
                    ring_hz() * 1.0e-6, found ? "read" : "missing", value, cycles));

    // Ring slower than the window at the fastest allowed tester clock. The
    // model's ring divided by 24 stands in for a ring far below its range.
    set_clock(4.0);
    set_ring(25.0, 1.8, 10);
    ring_divide = 24;
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("slow_ring_4MHz_clock", found && value === 20'hfffff && cycles >= TIMEOUT_START,
          $sformatf("ring at %.4f MHz, frame %0s, value %h, start bit after %0d cycles",
                    ring_hz() * 1.0e-6, found ? "read" : "missing", value, cycles));

    // Saturated count, the model's fastest ring over the 160 ms window of a
    // 100 Hz clock, about 1.46 million edges. The clock returns to 1.6 MHz
    // once the window has closed, only to shorten the run.
    set_clock(0.0001);
    set_ring(-40.0, 1.98, 31);
    @(posedge clk_ref);
    test_en = 1'b1;
    for (int n = 0; n < 8 && dut.window !== 1'b1; n++) @(posedge clk_ref);
    test_en = 1'b0;
    for (int n = 0; n < 20 && dut.window !== 1'b0; n++) @(posedge clk_ref);
    expected = expected_count();
    set_clock(1.6);
    read_frame(60, value, found, cycles, stop_low);
    check("saturated_count",
          expected > 1.2 * real'(20'hfffff) && found && stop_low && value === 20'hfffff
          && cycles < TIMEOUT_CYCLES,
          $sformatf("%.0f edges in the window, frame %0s, value %h, start bit %0d cycles after the window",
                    expected, found ? "read" : "missing", value, cycles));

    // normal count afterwards
    set_ring(25.0, 1.8, 10);
    repeat (3) @(posedge clk_ref);
    measure(value, found, cycles);
    check("recovery_after_saturation", found && count_ok(value), count_detail(value));

    finish();
  end

endmodule

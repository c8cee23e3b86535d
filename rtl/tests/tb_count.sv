// ------------------------------------------------------------------------------
// tb_count.sv  Counts against f x window at several ring frequencies
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_count;

`include "harness.svh"

  localparam int TRIALS = 8;

  // Measure TRIALS times at one clock and ring frequency
  task automatic sweep(input real clk_mhz, input real ring_mhz, input int trials);
    logic [19:0] value;
    bit          found;
    int          cycles;
    real         expected;
    real         error;
    real         worst;
    int          misses;

    set_clock(clk_mhz);
    expected = ring_mhz * window_us();
    worst    = 0.0;
    misses   = 0;
    for (int trial = 0; trial < trials; trial++) begin
      set_ring(ring_mhz);
      repeat (3) @(posedge clk_ref);
      measure(value, found, cycles);
      error = found ? real'(value) - expected : 1.0e9;
      if (error < 0.0) error = -error;
      if (error > worst) worst = error;
      if (!found || error > 1.0) begin
        misses++;
        $display("note: trial %0d read %0d, expected %.2f", trial, value, expected);
      end
    end
    check($sformatf("count_%.2fMHz_clk%.3fMHz", ring_mhz, clk_mhz), misses == 0,
          $sformatf("%0d trials, expected %.2f, worst error %.2f counts", trials, expected, worst));
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    reset_dut();

    // 10 us window
    sweep(1.6, 2.3,  TRIALS);
    sweep(1.6, 3.0,  TRIALS);
    sweep(1.6, 5.0,  TRIALS);
    sweep(1.6, 8.0,  TRIALS);
    sweep(1.6, 4.97, TRIALS);
    sweep(1.6, 6.43, TRIALS);

    // fastest tester clock, slowest ring
    sweep(4.0, 2.3, TRIALS);

    // 1 ms production window
    sweep(0.016, 5.0, 2);

    finish();
  end

endmodule

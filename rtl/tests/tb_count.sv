// ------------------------------------------------------------------------------
// tb_count.sv  Counts against the model's f x window over its range
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_count;

`include "harness.svh"

  localparam int TRIALS = 8;

  // Measure at one clock and one condition of the model
  task automatic sweep(input real clk_mhz, input real celsius, input real volts,
                       input int word, input int trials);
    logic [19:0] value;
    bit          found;
    int          cycles;
    real         error;
    real         worst;
    int          misses;

    set_clock(clk_mhz);
    set_ring(celsius, volts, word);
    worst  = 0.0;
    misses = 0;
    for (int trial = 0; trial < trials; trial++) begin
      repeat (3) @(posedge clk_ref);
      measure(value, found, cycles);
      error = found ? count_error(value) : 1.0e9;
      if (error > worst) worst = error;
      if (!found || error > 1.0) begin
        misses++;
        $display("note: trial %0d, %s", trial, count_detail(value));
      end
    end
    check($sformatf("count_%0gC_%.2fV_code%0d_clk%.3fMHz", celsius, volts, word, clk_mhz),
          misses == 0,
          $sformatf("%0d trials at %.4f MHz, expected %.2f, worst error %.2f counts",
                    trials, ring_hz() * 1.0e-6, expected_count(), worst));
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    reset_dut();

    // 10 us window
    sweep(1.6,   25.0, 1.80, 10, TRIALS);
    sweep(1.6,   27.0, 1.80, 10, TRIALS);
    sweep(1.6,   85.0, 1.80, 10, TRIALS);
    sweep(1.6,  -40.0, 1.80, 10, TRIALS);
    sweep(1.6,  125.0, 1.80, 10, TRIALS);
    sweep(1.6,    0.0, 1.90, 20, TRIALS);
    sweep(1.6,   60.0, 1.70,  5, TRIALS);

    // ends of the model's range
    sweep(1.6,  125.0, 1.62,  0, TRIALS);
    sweep(1.6,  -40.0, 1.98, 31, TRIALS);

    // fastest tester clock, slowest ring
    sweep(4.0,  125.0, 1.62,  0, TRIALS);

    // 1 ms production window
    sweep(0.016, 25.0, 1.80, 10, 2);

    finish();
  end

endmodule

// ------------------------------------------------------------------------------
// tb_idle.sv  No clock reaches the ring-side flops while idle
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_idle;

`include "harness.svh"

  int ring_edges  = 0;
  int count_edges = 0;

  logic [19:0] value;
  bit          found;
  int          cycles;

  always @(posedge dut.ring_clock)  ring_edges++;
  always @(posedge dut.count_clock) count_edges++;

  task automatic clear_edges();
    ring_edges  = 0;
    count_edges = 0;
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 3;
    set_clock(1.6);
    set_ring(5.0);

    // idle from reset
    reset_dut();
    clear_edges();
    #100_000;
    check("idle_after_reset", ring_edges == 0 && count_edges == 0,
          $sformatf("%0d ring clock and %0d count clock edges in 100 us", ring_edges, count_edges));

    // one measurement, every counted edge reaches the count
    clear_edges();
    measure(value, found, cycles);
    check("counted_edges", found && count_edges == int'(value) && value >= 20'd49 && value <= 20'd51,
          $sformatf("%0d count clock edges, frame %0d", count_edges, value));

    // idle again with test_en low
    clear_edges();
    #100_000;
    check("idle_after_frame", ring_edges == 0 && count_edges == 0,
          $sformatf("%0d ring clock and %0d count clock edges in 100 us", ring_edges, count_edges));

    // idle with test_en held high after its measurement
    raise_test_en();
    wait (tdo === 1'b1);
    wait (dut.busy === 1'b0);
    clear_edges();
    #100_000;
    check("idle_test_en_high", ring_edges == 0 && count_edges == 0,
          $sformatf("%0d ring clock and %0d count clock edges in 100 us", ring_edges, count_edges));
    test_en = 1'b0;

    finish();
  end

endmodule

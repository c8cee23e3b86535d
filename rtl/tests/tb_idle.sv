// ------------------------------------------------------------------------------
// tb_idle.sv  No clock passes the ring gate while idle
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_idle;

`include "harness.svh"

  int pin_edges   = 0;
  int ring_edges  = 0;
  int count_edges = 0;

  logic [19:0] value;
  bit          found;
  int          cycles;

  always @(posedge fring)           pin_edges++;
  always @(posedge dut.ring_clock)  ring_edges++;
  always @(posedge dut.count_clock) count_edges++;

  task automatic clear_edges();
    pin_edges   = 0;
    ring_edges  = 0;
    count_edges = 0;
  endtask

  // The gate's clock pin must see the ring, or a closed gate proves nothing
  function automatic bit gated();
    return pin_edges > 100 && ring_edges == 0 && count_edges == 0;
  endfunction

  function automatic string edges_detail();
    return $sformatf("%0d fring, %0d ring clock and %0d count clock edges in 100 us",
                     pin_edges, ring_edges, count_edges);
  endfunction

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 3;
    set_clock(1.6);
    set_ring(25.0, 1.8, 10);

    // idle from reset
    reset_dut();
    clear_edges();
    #100_000;
    check("idle_after_reset", gated(), edges_detail());

    // one measurement, every counted edge reaches the count
    clear_edges();
    measure(value, found, cycles);
    check("counted_edges", found && count_edges == int'(value) && count_ok(value),
          $sformatf("%0d count clock edges, %s", count_edges, count_detail(value)));

    // idle again with test_en low, at the model's fastest ring
    set_ring(-40.0, 1.98, 31);
    clear_edges();
    #100_000;
    check("idle_after_frame", gated(), edges_detail());

    // idle with test_en held high after its measurement
    raise_test_en();
    wait (tdo === 1'b1);
    wait (dut.busy === 1'b0);
    clear_edges();
    #100_000;
    check("idle_test_en_high", gated(), edges_detail());
    test_en = 1'b0;

    finish();
  end

endmodule

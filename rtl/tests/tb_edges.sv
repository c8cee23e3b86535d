// ------------------------------------------------------------------------------
// tb_edges.sv  test_en held high, raised again, back to back
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_edges;

`include "harness.svh"

  logic [19:0] value;
  bit          found;
  bit          stop_low;
  int          cycles;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 5;
    set_clock(1.6);
    set_ring(25.0, 1.8, 10);
    reset_dut();

    // test_en held high gives one measurement only
    raise_test_en();
    read_frame(120, value, found, cycles, stop_low);
    check("held_high_first", found && stop_low && count_ok(value), count_detail(value));
    read_frame(200, value, found, cycles, stop_low);
    check("held_high_single", !found, $sformatf("second frame %0s", found ? "read" : "absent"));
    test_en = 1'b0;
    repeat (4) @(posedge clk_ref);

    // test_en raised again during the frame
    set_ring(125.0, 1.8, 10);
    raise_test_en();
    repeat (4) @(posedge clk_ref);
    test_en = 1'b0;
    fork
      read_frame(120, value, found, cycles, stop_low);
      begin
        wait (tdo === 1'b1);
        repeat (6) @(posedge clk_ref);
        test_en = 1'b1;
        repeat (3) @(posedge clk_ref);
        test_en = 1'b0;
      end
    join
    check("raised_in_frame", found && stop_low && count_ok(value), count_detail(value));
    read_frame(120, value, found, cycles, stop_low);
    check("raised_in_frame_single", !found, $sformatf("second frame %0s", found ? "read" : "absent"));

    // test_en raised again during the window
    set_ring(25.0, 1.8, 10);
    raise_test_en();
    repeat (3) @(posedge clk_ref);
    test_en = 1'b0;
    repeat (5) @(posedge clk_ref);
    test_en = 1'b1;
    repeat (3) @(posedge clk_ref);
    test_en = 1'b0;
    read_frame(120, value, found, cycles, stop_low);
    check("raised_in_window", found && stop_low && count_ok(value), count_detail(value));
    read_frame(120, value, found, cycles, stop_low);
    check("raised_in_window_single", !found, $sformatf("second frame %0s", found ? "read" : "absent"));

    // second measurement started on the cycle after a frame
    set_ring(25.0, 1.8, 31);
    raise_test_en();
    repeat (3) @(posedge clk_ref);
    test_en = 1'b0;
    read_frame(120, value, found, cycles, stop_low);
    check("back_to_back_first", found && count_ok(value), count_detail(value));
    test_en = 1'b1;
    read_frame(120, value, found, cycles, stop_low);
    check("back_to_back_second", found && stop_low && count_ok(value), count_detail(value));
    test_en = 1'b0;

    // glitch on test_en shorter than a clk_ref cycle
    repeat (10) @(posedge clk_ref);
    @(posedge clk_ref);
    #(0.3 * clk_half) test_en = 1'b1;
    #(0.5 * clk_half) test_en = 1'b0;
    read_frame(80, value, found, cycles, stop_low);
    check("short_pulse_ignored", !found, $sformatf("frame %0s", found ? "read" : "absent"));

    finish();
  end

endmodule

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

  function automatic bit near_50(input logic [19:0] count);
    return count >= 20'd49 && count <= 20'd51;
  endfunction

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 5;
    set_clock(1.6);
    set_ring(5.0);
    reset_dut();

    // test_en held high gives one measurement only
    raise_test_en();
    read_frame(120, value, found, cycles, stop_low);
    check("held_high_first", found && stop_low && near_50(value), $sformatf("value %0d", value));
    read_frame(200, value, found, cycles, stop_low);
    check("held_high_single", !found, $sformatf("second frame %0s", found ? "read" : "absent"));
    test_en = 1'b0;
    repeat (4) @(posedge clk_ref);

    // test_en raised again during the frame
    set_ring(3.0);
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
    check("raised_in_frame", found && stop_low && value >= 20'd29 && value <= 20'd31,
          $sformatf("value %0d", value));
    read_frame(120, value, found, cycles, stop_low);
    check("raised_in_frame_single", !found, $sformatf("second frame %0s", found ? "read" : "absent"));

    // test_en raised again during the window
    set_ring(5.0);
    raise_test_en();
    repeat (3) @(posedge clk_ref);
    test_en = 1'b0;
    repeat (5) @(posedge clk_ref);
    test_en = 1'b1;
    repeat (3) @(posedge clk_ref);
    test_en = 1'b0;
    read_frame(120, value, found, cycles, stop_low);
    check("raised_in_window", found && stop_low && near_50(value), $sformatf("value %0d", value));
    read_frame(120, value, found, cycles, stop_low);
    check("raised_in_window_single", !found, $sformatf("second frame %0s", found ? "read" : "absent"));

    // second measurement started on the cycle after a frame
    set_ring(8.0);
    raise_test_en();
    repeat (3) @(posedge clk_ref);
    test_en = 1'b0;
    read_frame(120, value, found, cycles, stop_low);
    check("back_to_back_first", found && value >= 20'd79 && value <= 20'd81, $sformatf("value %0d", value));
    test_en = 1'b1;
    read_frame(120, value, found, cycles, stop_low);
    check("back_to_back_second", found && stop_low && value >= 20'd79 && value <= 20'd81,
          $sformatf("value %0d", value));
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

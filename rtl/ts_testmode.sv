// ------------------------------------------------------------------------------
// ts_testmode.sv  Test-mode frequency counter of yuctsense
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module ts_testmode (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic test_en,
    input  logic fring,
    output logic tdo
);

  localparam int WINDOW_CYCLES  = 16;
  localparam int TIMEOUT_CYCLES = 32;
  localparam int COUNT_BITS     = 20;

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] OPEN   = 3'd1;
  localparam logic [2:0] WINDOW = 3'd2;
  localparam logic [2:0] WAIT   = 3'd3;
  localparam logic [2:0] SHIFT  = 3'd4;

  logic [1:0]            test_sync;
  logic                  test_last;
  logic [2:0]            state;
  logic                  busy;
  logic                  window;
  logic [4:0]            cycles;
  logic                  timed_out;
  logic [1:0]            closed_sync;

  logic                  ring_rst_n;
  logic                  ring_clock;
  logic                  count_clock;
  logic [1:0]            window_sync;
  logic                  window_last;
  logic                  closed;
  logic [COUNT_BITS-1:0] count;

  // ---------------------------------------------------------------- clk_ref domain

  // test_en synchroniser
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      test_sync <= '0;
      test_last <= 1'b0;
    end else begin
      test_sync <= {test_sync[0], test_en};
      test_last <= test_sync[1];
    end

  // close synchroniser
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) closed_sync <= '0;
    else        closed_sync <= {closed_sync[0], closed};

  // Sequencer. busy opens the ring clock one cycle ahead of the window and
  // holds it until the frame has gone, so the count stays readable while it
  // is shifted out. A rising edge of test_en outside IDLE is ignored.
  // Every tdo bit is launched by a rising edge of clk_ref and held for one
  // cycle, so a reader samples it on the falling edge.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      busy      <= 1'b0;
      window    <= 1'b0;
      cycles    <= '0;
      timed_out <= 1'b0;
      tdo       <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (test_sync[1] && !test_last) begin
            state     <= OPEN;
            busy      <= 1'b1;
            timed_out <= 1'b0;
          end

        OPEN: begin
          state  <= WINDOW;
          window <= 1'b1;
          cycles <= '0;
        end

        WINDOW:
          if (cycles == 5'(WINDOW_CYCLES - 1)) begin
            state  <= WAIT;
            window <= 1'b0;
            cycles <= '0;
          end else begin
            cycles <= cycles + 5'd1;
          end

        WAIT:
          if (closed_sync[1] || cycles == 5'(TIMEOUT_CYCLES - 1)) begin
            state     <= SHIFT;
            timed_out <= !closed_sync[1];
            cycles    <= '0;
            tdo       <= 1'b1;
          end else begin
            cycles <= cycles + 5'd1;
          end

        // count is read straight from the ring domain. It is static from the
        // close until busy falls, so the path is false for timing.
        SHIFT:
          if (cycles == 5'(COUNT_BITS)) begin
            state <= IDLE;
            busy  <= 1'b0;
            tdo   <= 1'b0;
          end else begin
            tdo    <= timed_out | count[5'(COUNT_BITS - 1) - cycles];
            cycles <= cycles + 5'd1;
          end

        default: begin
          state  <= IDLE;
          busy   <= 1'b0;
          window <= 1'b0;
          tdo    <= 1'b0;
        end
      endcase
    end

  // ---------------------------------------------------------------- fring domain

  // The ring side is held in reset whenever busy is low, so every measurement
  // starts from a cleared count and a stale state left by a timeout is gone.
  // Reset is released while the ring clock is still gated and every flop's D
  // equals its reset value, so recovery timing is not critical.
  assign ring_rst_n = rst_n & busy;

  // clock gates
  ts_clkgate ring_gate (
      .clk    (fring),
      .enable (busy),
      .gclk   (ring_clock)
  );

  ts_clkgate count_gate (
      .clk    (ring_clock),
      .enable (window_sync[1]),
      .gclk   (count_clock)
  );

  // window synchroniser and close flag
  always_ff @(posedge ring_clock or negedge ring_rst_n)
    if (!ring_rst_n) begin
      window_sync <= '0;
      window_last <= 1'b0;
      closed      <= 1'b0;
    end else begin
      window_sync <= {window_sync[0], window};
      window_last <= window_sync[1];
      if (window_last && !window_sync[1]) closed <= 1'b1;
    end

  // saturating counter
  always_ff @(posedge count_clock or negedge ring_rst_n)
    if (!ring_rst_n)    count <= '0;
    else if (~&count)   count <= count + 1'b1;

endmodule

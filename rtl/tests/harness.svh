// ------------------------------------------------------------------------------
// harness.svh  Clocks, stimulus and frame reader of the ts_testmode tests
// ------------------------------------------------------------------------------

  logic clk_ref = 1'b0;
  logic rst_n;
  logic test_en = 1'b0;
  logic fring   = 1'b0;
  wire  tdo;

  real    clk_half     = 312.5;
  real    ring_half    = 100.0;
  real    ring_hold    = 0.0;
  bit     ring_stopped = 1'b0;
  integer seed         = 1;
  int     passed       = 0;
  int     failed       = 0;

  ts_testmode dut (
      .clk_ref (clk_ref),
      .rst_n   (rst_n),
      .test_en (test_en),
      .fring   (fring),
      .tdo     (tdo)
  );

  // ---------------------------------------------------------------- clocks

  always #(clk_half) clk_ref = ~clk_ref;

  // ring_hold stretches one half period once, which moves the ring phase
  initial forever begin
    #(ring_half);
    if (ring_hold > 0.0) begin
      #(ring_hold);
      ring_hold = 0.0;
    end
    fring = ring_stopped ? 1'b0 : ~fring;
  end

  // ---------------------------------------------------------------- helpers

  function automatic real uniform();
    return real'($random(seed) & 32'h7fff_ffff) / 2147483648.0;
  endfunction

  function automatic real window_us();
    return 32.0 * clk_half / 1000.0;
  endfunction

  task automatic set_clock(input real mhz);
    clk_half = 500.0 / mhz;
  endtask

  task automatic set_ring(input real mhz);
    ring_stopped = 1'b0;
    ring_half    = 500.0 / mhz;
    ring_hold    = 2.0 * ring_half * uniform();
  endtask

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (2) @(negedge clk_ref);
  endtask

  // Raise test_en at a random point of a clk_ref cycle
  task automatic raise_test_en();
    @(posedge clk_ref);
    #(2.0 * clk_half * uniform());
    test_en = 1'b1;
  endtask

  // Wait for a start bit and read the frame. Every bit is sampled on the
  // falling edge of clk_ref, half a cycle after the rising edge that
  // launched it. cycles is the number of falling edges before the start bit.
  task automatic read_frame(input int max_cycles, output logic [19:0] value,
                            output bit found, output int cycles, output bit stop_low);
    found    = 1'b0;
    stop_low = 1'b0;
    value    = 'x;
    for (cycles = 0; cycles < max_cycles; cycles++) begin
      @(negedge clk_ref);
      if (tdo === 1'b1) begin
        found = 1'b1;
        break;
      end
    end
    if (found) begin
      for (int k = 19; k >= 0; k--) begin
        @(negedge clk_ref);
        value[k] = tdo;
      end
      @(negedge clk_ref);
      stop_low = (tdo === 1'b0);
    end
  endtask

  // One measurement from a test_en pulse, returning the frame
  task automatic measure(output logic [19:0] value, output bit found, output int cycles);
    bit stop_low;
    raise_test_en();
    fork
      begin
        repeat (4) @(posedge clk_ref);
        test_en = 1'b0;
      end
      read_frame(120, value, found, cycles, stop_low);
    join
    if (found && !stop_low) begin
      found = 1'b0;
      $display("note: tdo not low after the frame");
    end
  endtask

  task automatic finish();
    $display("%0d passed, %0d failed", passed, failed);
    $display("DONE");
    $finish;
  endtask

// ------------------------------------------------------------------------------
// harness.svh  Model ring, stimulus and frame reader of the ts_testmode tests
// ------------------------------------------------------------------------------

  logic clk_ref = 1'b0;
  logic rst_n;
  logic test_en = 1'b0;
  wire  fring;
  wire  tdo;

  real        temp_c       = 25.0;
  real        supply       = 1.8;
  logic [4:0] code         = 5'd10;
  wire        fout;
  real        freq_hz;

  real    clk_half     = 312.5;
  bit     ring_run     = 1'b1;
  bit     ring_unknown = 1'b0;
  int     ring_divide  = 1;
  int     ring_toggles = 0;
  logic   ring_divided = 1'b0;
  integer seed         = 1;
  int     passed       = 0;
  int     failed       = 0;

  yuctsense_model ring (
      .temp_c  (temp_c),
      .vdd     (supply),
      .code    (code),
      .fout    (fout),
      .freq_hz (freq_hz)
  );

  ts_testmode dut (
      .clk_ref (clk_ref),
      .rst_n   (rst_n),
      .test_en (test_en),
      .fring   (fring),
      .tdo     (tdo)
  );

  // ---------------------------------------------------------------- clocks

  always #(clk_half) clk_ref = ~clk_ref;

  // A wait for an event that never comes, such as a busy stuck high, fails
  // here rather than running into the bench's time-out.
  initial begin
    #400_000_000;
    check("watchdog", 1'b0, "still running after 0.4 s of simulated time");
    finish();
  end

  // divided ring
  always @(fout) begin
    ring_toggles++;
    if (ring_toggles >= ring_divide) begin
      ring_toggles = 0;
      ring_divided = ~ring_divided;
    end
  end

  // The model always oscillates. A dead ring is stood in for by gating its
  // output here, and a ring far below the model's range by dividing it.
  assign fring = ring_unknown ? 1'bx
               : ring_run & (ring_divide > 1 ? ring_divided : fout);

  // ---------------------------------------------------------------- helpers

  function automatic real uniform();
    return real'($random(seed) & 32'h7fff_ffff) / 2147483648.0;
  endfunction

  function automatic real window_s();
    return 32.0 * clk_half * 1.0e-9;
  endfunction

  function automatic real ring_hz();
    return ring_run ? freq_hz / ring_divide : 0.0;
  endfunction

  function automatic real expected_count();
    return ring_hz() * window_s();
  endfunction

  function automatic real count_error(input logic [19:0] value);
    real error;
    if ($isunknown(value)) return 1.0e9;
    error = real'(value) - expected_count();
    return error < 0.0 ? -error : error;
  endfunction

  function automatic bit count_ok(input logic [19:0] value);
    return count_error(value) <= 1.0;
  endfunction

  function automatic string count_detail(input logic [19:0] value);
    return $sformatf("value %0d, expected %.2f at %.4f MHz", value, expected_count(),
                     ring_hz() * 1.0e-6);
  endfunction

  task automatic set_clock(input real mhz);
    clk_half = 500.0 / mhz;
  endtask

  // Conditions of the model. The half period in flight when they change
  // still has the old frequency, so two edges are let through.
  task automatic set_ring(input real celsius, input real volts, input int word);
    temp_c      = celsius;
    supply      = volts;
    code        = 5'(word);
    ring_run    = 1'b1;
    ring_divide = 1;
    repeat (2) @(fout);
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

  // Raise test_en after 1 to 8 clk_ref cycles and at a random point of the
  // last, so that the window opens at a random phase of the ring
  task automatic raise_test_en();
    repeat (1 + $rtoi(8.0 * uniform())) @(posedge clk_ref);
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

// ------------------------------------------------------------------------------
// reads.sv  Test-mode counts of the model at listed conditions
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module reads #(
    parameter real   V0 = 0.0,
    parameter real   V1 = 0.0,
    parameter real   V2 = 0.0,
    parameter real   R0 = 1.0,
    parameter real   R1 = 0.0,
    parameter real   R2 = 0.0,
    parameter real   KM = 1.0,
    parameter real   A  = 0.0,
    parameter real   G1 = 0.0,
    parameter real   G2 = 0.0,
    parameter real   B  = 0.0,
    parameter real   H1 = 0.0,
    parameter real   H2 = 0.0,
    parameter real   SV = 0.0,
    parameter real   WINDOW_US = 1000.0,
    parameter string POINTS    = "points.txt"
);

  real        temp_c = 25.0;
  real        vdd    = 1.8;
  logic [4:0] code   = 5'd10;
  wire        fout;
  real        freq_hz;

  yuctsense_model #(
      .V0(V0), .V1(V1), .V2(V2), .R0(R0), .R1(R1), .R2(R2), .KM(KM),
      .A(A), .G1(G1), .G2(G2), .B(B), .H1(H1), .H2(H2), .SV(SV)
  ) dut (
      .temp_c  (temp_c),
      .vdd     (vdd),
      .code    (code),
      .fout    (fout),
      .freq_hz (freq_hz)
  );

  // ---------------------------------------------------------------- counter

  bit     counting = 1'b0;
  integer count    = 0;

  always @(posedge fout) if (counting) count = count + 1;

  // ---------------------------------------------------------------- points

  // Two edges pass after each change, so no half period of the old point
  // remains, and the window then opens off the ring's phase.
  integer file, fields, value;
  real    temperature, supply;

  initial begin
    file = $fopen(POINTS, "r");
    if (file == 0) begin
      $display("reads: no points file %s", POINTS);
      $fatal(1);
    end
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f %f %d\n", temperature, supply, value);
      if (fields == 3) begin
        temp_c = temperature;
        vdd    = supply;
        code   = value[4:0];
        @(posedge fout);
        @(posedge fout);
        #(37.3);
        count    = 0;
        counting = 1'b1;
        #(WINDOW_US * 1000.0);
        counting = 1'b0;
        $display("read %0.3f %0.3f %0d %0.3f %0d %0.6e", temp_c, vdd, code, WINDOW_US, count, freq_hz);
      end else if (fields != -1) begin
        $display("reads: line with %0d fields in %s", fields, POINTS);
        $fatal(1);
      end
    end
    $fclose(file);
    $display("DONE");
    $finish;
  end

endmodule

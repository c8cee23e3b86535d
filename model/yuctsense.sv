// ------------------------------------------------------------------------------
// yuctsense.sv  Real-number model of the yuctsense macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The defaults are the fit of the model bench at tt. dt counts from 25 C.
module yuctsense_model #(
    // reference, Iref = VGS / R
    parameter real V0 = 3.776466e-01,
    parameter real V1 = -9.220555e-04,
    parameter real V2 = -1.931087e-07,
    parameter real R0 = 3.749909e+05,
    parameter real R1 = 4.964873e-04,
    parameter real R2 = 1.207083e-06,

    // trim mirror
    parameter real KM = 9.991636e-01,

    // ring, period = a / iring + b
    parameter real A  = 2.017193e-13,
    parameter real G1 = 2.902682e-04,
    parameter real G2 = -1.274350e-06,
    parameter real B  = 1.301514e-08,
    parameter real H1 = -4.630614e-04,
    parameter real H2 = 4.333300e-05,

    // supply
    parameter real SV = 5.945285e-04
) (
    input  real        temp_c,
    input  real        vdd,
    input  logic [4:0] code,
    output logic       fout,
    output real        freq_hz
);

  localparam real TNOM = 25.0;

  real dt, vgs, r, iref, iring, a, b;

  assign dt      = temp_c - TNOM;
  assign vgs     = V0 + V1 * dt + V2 * dt * dt;
  assign r       = R0 * (1.0 + R1 * dt + R2 * dt * dt);
  assign iref    = vgs / r;
  assign iring   = iref * KM * (18.0 + code) / 28.0;
  assign a       = A * (1.0 + G1 * dt + G2 * dt * dt);
  assign b       = B * (1.0 + H1 * dt + H2 * dt * dt);
  assign freq_hz = (1.0 + SV * (vdd - 1.8)) / (a / iring + b);

  // ---------------------------------------------------------------- edge stream

  // Each half period is taken from the frequency at the edge before it. A
  // model with no frequency yet, or a stopped one, waits for it to change.
  initial fout = 1'b0;

  always begin
    if (freq_hz > 0.0) #(0.5e9 / freq_hz) fout = ~fout;
    else @(freq_hz);
  end

endmodule

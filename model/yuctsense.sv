// ------------------------------------------------------------------------------
// yuctsense.sv  Real-number model of the yuctsense macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The defaults are the fit of the model bench at tt. dt counts from 25 C.
module yuctsense_model #(
    // reference, Iref = VGS / R
    parameter real V0 = 0.3775589,
    parameter real V1 = -9.201508e-4,
    parameter real V2 = -1.977027e-7,
    parameter real R0 = 374990.9,
    parameter real R1 = 4.964873e-4,
    parameter real R2 = 1.207083e-6,

    // trim mirror
    parameter real KM = 0.9993957,

    // ring, period = a / iring + b
    parameter real A  = 2.011378e-13,
    parameter real G1 = 2.802886e-4,
    parameter real G2 = -6.473792e-7,
    parameter real B  = 1.320707e-8,
    parameter real H1 = -3.603019e-4,
    parameter real H2 = 2.975917e-5,

    // supply
    parameter real SV = 5.938868e-4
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

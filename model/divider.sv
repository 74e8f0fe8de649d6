// divider: the 5:1 output divider as its ratio and its current (real-number model).
// Equations: block note "model: the real-number model of mapump".
`timescale 1ns / 1ns

module divider (
    input  logic en,         // EN (high = on)
    input  real  vout,       // VOUT (V)
    input  real  div_ratio,  // vfb / VOUT
    input  real  r_div,      // the string's total resistance (ohm)
    output real  vfb,        // to the comparator (V)
    output real  g_div       // the conductance that loads VOUT (S): i_div = g_div * VOUT
);
  always_comb begin
    vfb   = en ? div_ratio * vout : 0.0;  // vfb = div_ratio VOUT
    g_div = en ? 1.0 / r_div : 0.0;       // i_div = VOUT / r_div
  end
endmodule

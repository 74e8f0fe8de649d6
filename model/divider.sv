// divider: mapump's 5:1 output divider as its ratio and its current (real-number model).
//
//   vfb   = div_ratio * VOUT      while EN is high (the string's DC ratio; its compensation
//                                 keeps it true through steps, so no time constant is modelled)
//   i_div = VOUT / r_div = g_div * VOUT, drawn from VOUT into VSS while EN is high
//   EN low opens the string's foot switch: no current, vfb = 0 (the comparator is off then)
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

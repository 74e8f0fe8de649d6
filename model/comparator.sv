// comparator: the hysteretic comparator as two thresholds and a delay (real-number model).
// Equations: block note "model: the real-number model of mapump".
`timescale 1ns / 1ns

// The kernel strobes `tick` with the model's time t and vfb; with sense = 1 the thresholds
// are evaluated (a crossing interpolated between sensed samples), with sense = 0 only the
// output is brought up to t.
module comparator (
    input  logic tick,
    input  logic en,
    input  logic sense,
    input  real  t,         // the model's time of this sample (s)
    input  real  vfb,       // from the divider (V)
    input  real  vth_rise,  // upper threshold (V): pump_on falls above it
    input  real  vth_fall,  // lower threshold (V): pump_on rises below it
    input  real  t_cmp,     // delay from a crossing to the clock gate (s)
    output logic pump_on    // raw, t_cmp later
);
  localparam int DEPTH = 16;  // changes of raw that may be pending within one t_cmp

  logic raw;
  logic was_en;
  real t_prev, vfb_prev;  // the previous sensed sample
  real pend_t[DEPTH];  // when each pending change reaches the output (s)
  logic pend_v[DEPTH];  // the value it brings
  int n_pend;

  initial begin
    raw = 1'b0;
    was_en = 1'b0;
    t_prev = 0.0;
    vfb_prev = 0.0;
    n_pend = 0;
    pump_on = 1'b0;
    for (int k = 0; k < DEPTH; k++) begin
      pend_t[k] = 0.0;
      pend_v[k] = 1'b0;
    end
  end

  // the moment vfb passed lvl, linear between the samples (t0, v0) and (t1, v1)
  function automatic real crossing(input real t0, input real v0, input real t1, input real v1,
                                   input real lvl);
    real tc;
    if (t1 <= t0 || v1 == v0) return t1;
    tc = t0 + (lvl - v0) * (t1 - t0) / (v1 - v0);
    if (tc < t0) tc = t0;
    if (tc > t1) tc = t1;
    return tc;
  endfunction

  always_ff @(posedge tick) begin : evaluate
    logic r, p, changed, newv;
    real tp, vp, tc;
    real lt[DEPTH];
    logic lv[DEPTH];
    int n;
    r = raw;
    p = pump_on;
    tp = t_prev;
    vp = vfb_prev;
    lt = pend_t;
    lv = pend_v;
    n = n_pend;
    changed = 1'b0;
    newv = 1'b0;
    tc = t;
    if (!en) begin
      r = 1'b0;  // no bias: output low, nothing pending
      p = 1'b0;
      n = 0;
    end else begin
      if (!was_en) begin  // bias just up: raw starts low, no previous sample
        r  = 1'b0;
        tp = t;
        vp = vfb;
      end
      if (sense) begin
        if (r && vfb > vth_rise) begin  // vfb above vth_rise: raw falls
          tc = crossing(tp, vp, t, vfb, vth_rise);
          r = 1'b0;
          changed = 1'b1;
          newv = 1'b0;
        end else if (!r && vfb < vth_fall) begin  // vfb below vth_fall: raw rises
          tc = crossing(tp, vp, t, vfb, vth_fall);
          r = 1'b1;
          changed = 1'b1;
          newv = 1'b1;
        end
        tp = t;
        vp = vfb;
      end
      if (changed) begin  // seen at the output t_cmp later
        if (n == DEPTH) begin
          $fdisplay(32'h8000_0002, "model: comparator: more than %0d changes pending within t_cmp",
                    DEPTH);
          $fatal(1);
        end
        lt[n] = tc + t_cmp;
        lv[n] = newv;
        n = n + 1;
      end
      // pump_on(t) = raw(t - t_cmp): apply, in order, every change due by t
      for (int k = 0; k < DEPTH; k++) begin
        if (n > 0 && lt[0] <= t) begin
          p = lv[0];
          for (int j = 0; j < DEPTH - 1; j++) begin
            lt[j] = lt[j+1];
            lv[j] = lv[j+1];
          end
          n = n - 1;
        end
      end
    end
    raw      <= r;
    pump_on  <= p;
    was_en   <= en;
    t_prev   <= tp;
    vfb_prev <= vp;
    pend_t   <= lt;
    pend_v   <= lv;
    n_pend   <= n;
  end
endmodule

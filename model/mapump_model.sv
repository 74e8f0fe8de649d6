// mapump_model: the real-number model of mapump, its top and kernel.
// Parameter file, clock, VOUT, VIN charge and figures: block note "model: the real-number model of mapump".
`timescale 1ns / 1ns

module mapump_model;
  localparam int STDERR = 32'h8000_0002;
  localparam real H_TRACE = 5e-9;  // the trace's row step (s)
  localparam real T_WINDOW = 10e-6;  // the figures' window: the last 10 us
  localparam real EPS = 1e-15;  // s: events closer than this are simultaneous
  localparam logic [1:0] CMD_SLEEP = 2'd0, CMD_PRECHARGE = 2'd1, CMD_STEP = 2'd2;

  // ---------------------------------------------------------------- parameters
  real vin, ven, f_clk, vclk, c_stage, cpar_ratio_1, cpar_ratio_2, cpar_ratio_3;
  real vd_i1, vd_v1, vd_i2, vd_v2, t_en, vth_rise, vth_fall, t_cmp, div_ratio, r_div;
  real c_load, i_load, i_q, q_halfper, i_sleep, t_en_on, t_stop, period;
  real t_half;  // 1 / (2 f_clk)

  // ---------------------------------------------------------------- the blocks
  logic en = 1'b0;
  real vout = 0.0;
  logic tick_l = 1'b0, tick_c = 1'b0;
  logic [1:0] l_cmd = CMD_SLEEP;
  real l_pa = 0.0, l_pb = 0.0, l_vout_in = 0.0;
  real l_vout, l_qvin, l_qstored;
  logic c_sense = 1'b0;
  real c_t = 0.0;
  logic pump_on;
  real vfb, g_div;

  ladder u_ladder (
      .tick(tick_l),
      .cmd(l_cmd),
      .vin(vin),
      .c_stage(c_stage),
      .cpar_ratio_1(cpar_ratio_1),
      .cpar_ratio_2(cpar_ratio_2),
      .cpar_ratio_3(cpar_ratio_3),
      .vd_i1(vd_i1),
      .vd_v1(vd_v1),
      .vd_i2(vd_i2),
      .vd_v2(vd_v2),
      .t_half(t_half),
      .pa(l_pa),
      .pb(l_pb),
      .vout_in(l_vout_in),
      .c_load(c_load),
      .vout_out(l_vout),
      .q_vin(l_qvin),
      .q_stored(l_qstored)
  );

  divider u_divider (
      .en(en),
      .vout(vout),
      .div_ratio(div_ratio),
      .r_div(r_div),
      .vfb(vfb),
      .g_div(g_div)
  );

  comparator u_comparator (
      .tick(tick_c),
      .en(en),
      .sense(c_sense),
      .t(c_t),
      .vfb(vfb),
      .vth_rise(vth_rise),
      .vth_fall(vth_fall),
      .t_cmp(t_cmp),
      .pump_on(pump_on)
  );

  // ---------------------------------------------------------------- parameter file
  string pfile = "";
  real pv[string];  // value of each key read
  int pline[string];  // line it was read on
  string keys[$] = '{
      "vin", "ven", "f_clk", "n_stages", "vclk", "c_stage", "cpar_ratio_1", "cpar_ratio_2",
      "cpar_ratio_3", "vd_i1", "vd_v1", "vd_i2", "vd_v2", "t_en", "vth_rise", "vth_fall",
      "t_cmp", "div_ratio", "r_div", "c_load", "i_load", "i_q", "q_halfper", "i_sleep",
      "t_en_on", "t_stop", "period"
  };
  // keys that must be > 0; every other key must be >= 0 (n_stages must be 3)
  string positive[$] = '{
      "vin", "ven", "f_clk", "vclk", "c_stage", "vd_i1", "vd_v1", "vd_i2", "vd_v2", "t_en",
      "vth_rise", "vth_fall", "t_cmp", "div_ratio", "r_div", "c_load", "t_stop", "period"
  };

  task automatic fail(input string file, input int line, input string what);
    $fdisplay(STDERR, "model: %s:%0d: %s", file, line, what);
    $fatal(1);
  endtask

  function automatic bit is_space(input byte ch);
    return ch == " " || ch == "\t" || ch == "\r" || ch == "\n";
  endfunction

  function automatic string trim(input string s);
    int a, b;
    a = 0;
    b = s.len() - 1;
    while (a <= b && is_space(s.getc(a))) a++;
    while (b >= a && is_space(s.getc(b))) b--;
    if (a > b) return "";
    return s.substr(a, b);
  endfunction

  function automatic bit is_digit(input byte ch);
    return ch >= "0" && ch <= "9";
  endfunction

  // a key: lower-case letters, digits and _
  function automatic bit is_name(input string s);
    if (s.len() == 0) return 0;
    for (int i = 0; i < s.len(); i++)
    if (!(is_digit(s.getc(i)) || (s.getc(i) >= "a" && s.getc(i) <= "z") || s.getc(i) == "_"))
      return 0;
    return 1;
  endfunction

  // a plain float: [+-] digits [. digits] [e [+-] digits], or [+-] . digits [e ...]
  function automatic bit is_float(input string s);
    int i, nd;
    i = 0;
    nd = 0;
    if (i < s.len() && (s.getc(i) == "+" || s.getc(i) == "-")) i++;
    while (i < s.len() && is_digit(s.getc(i))) begin
      i++;
      nd++;
    end
    if (i < s.len() && s.getc(i) == ".") begin
      i++;
      while (i < s.len() && is_digit(s.getc(i))) begin
        i++;
        nd++;
      end
    end
    if (nd == 0) return 0;
    if (i < s.len() && (s.getc(i) == "e" || s.getc(i) == "E")) begin
      i++;
      if (i < s.len() && (s.getc(i) == "+" || s.getc(i) == "-")) i++;
      nd = 0;
      while (i < s.len() && is_digit(s.getc(i))) begin
        i++;
        nd++;
      end
      if (nd == 0) return 0;
    end
    return i == s.len();
  endfunction

  task automatic read_params(input string file);
    int fd, ln, eq, hash, n;
    string raw, s, name, val;
    real x;
    bit known;
    fd = $fopen(file, "r");
    if (fd == 0) fail(file, 0, "cannot open the parameter file");
    ln = 0;
    while ($fgets(raw, fd) > 0) begin
      ln++;
      s = raw;
      hash = -1;
      for (int i = 0; i < s.len(); i++)
      if (s.getc(i) == "#") begin
        hash = i;
        break;
      end
      if (hash == 0) s = "";
      else if (hash > 0) s = s.substr(0, hash - 1);
      s = trim(s);
      if (s.len() == 0) continue;
      eq = -1;
      for (int i = 0; i < s.len(); i++)
      if (s.getc(i) == "=") begin
        eq = i;
        break;
      end
      if (eq <= 0 || eq == s.len() - 1)
        fail(file, ln, $sformatf("expected `name = value`, read `%s`", s));
      name = trim(s.substr(0, eq - 1));
      val  = trim(s.substr(eq + 1, s.len() - 1));
      if (!is_name(name)) fail(file, ln, $sformatf("`%s` is not a key name", name));
      known = 0;
      foreach (keys[i]) if (keys[i] == name) known = 1;
      if (!known) fail(file, ln, $sformatf("unknown key `%s`", name));
      if (pline.exists(name))
        fail(file, ln, $sformatf("key `%s` repeated (first on line %0d)", name, pline[name]));
      if (!is_float(val))
        fail(file, ln, $sformatf("value `%s` of `%s` is not a plain float in SI units", val, name));
      n = $sscanf(val, "%f", x);
      if (n != 1) fail(file, ln, $sformatf("value `%s` of `%s` does not parse", val, name));
      pv[name] = x;
      pline[name] = ln;
    end
    $fclose(fd);
    foreach (keys[i])
    if (!pline.exists(keys[i])) fail(file, ln, $sformatf("missing key `%s` (end of file)", keys[i]));
    foreach (keys[i]) begin
      bit must_pos;
      must_pos = 0;
      foreach (positive[j]) if (positive[j] == keys[i]) must_pos = 1;
      if (must_pos && !(pv[keys[i]] > 0.0))
        fail(file, pline[keys[i]], $sformatf("`%s` must be positive, read %g", keys[i], pv[keys[i]]));
      if (!must_pos && !(pv[keys[i]] >= 0.0))
        fail(file, pline[keys[i]], $sformatf("`%s` must not be negative, read %g", keys[i],
                                            pv[keys[i]]));
    end
    if (pv["n_stages"] != 3.0)
      fail(file, pline["n_stages"], $sformatf("n_stages must be 3 (the model's ladder), read %g",
                                              pv["n_stages"]));
    if (!(pv["vd_i2"] > pv["vd_i1"])) fail(file, pline["vd_i2"], "vd_i2 must be above vd_i1");
    if (!(pv["vd_v2"] >= pv["vd_v1"]))
      fail(file, pline["vd_v2"], "vd_v2 must not be below vd_v1 (VD rises with current)");
    if (!(pv["vth_rise"] > pv["vth_fall"]))
      fail(file, pline["vth_rise"], "vth_rise must be above vth_fall");
    if (!(pv["div_ratio"] <= 1.0)) fail(file, pline["div_ratio"], "div_ratio must not exceed 1");
    if (!(pv["t_stop"] >= pv["t_en_on"] + T_WINDOW))
      fail(file, pline["t_stop"], "t_stop must be at least t_en_on + 10 us (the figures' window)");
    vin = pv["vin"];
    ven = pv["ven"];
    f_clk = pv["f_clk"];
    vclk = pv["vclk"];
    c_stage = pv["c_stage"];
    cpar_ratio_1 = pv["cpar_ratio_1"];
    cpar_ratio_2 = pv["cpar_ratio_2"];
    cpar_ratio_3 = pv["cpar_ratio_3"];
    vd_i1 = pv["vd_i1"];
    vd_v1 = pv["vd_v1"];
    vd_i2 = pv["vd_i2"];
    vd_v2 = pv["vd_v2"];
    t_en = pv["t_en"];
    vth_rise = pv["vth_rise"];
    vth_fall = pv["vth_fall"];
    t_cmp = pv["t_cmp"];
    div_ratio = pv["div_ratio"];
    r_div = pv["r_div"];
    c_load = pv["c_load"];
    i_load = pv["i_load"];
    i_q = pv["i_q"];
    q_halfper = pv["q_halfper"];
    i_sleep = pv["i_sleep"];
    t_en_on = pv["t_en_on"];
    t_stop = pv["t_stop"];
    period = pv["period"];
    t_half = 1.0 / (2.0 * f_clk);
  endtask

  // ---------------------------------------------------------------- strobes
  // one ladder command; the first #1 lets the divider follow VOUT and EN
  task automatic ladder_do(input logic [1:0] c, input real la, input real lb);
    l_cmd = c;
    l_pa = la;
    l_pb = lb;
    l_vout_in = vout;
    #1 tick_l = 1'b1;
    #1 tick_l = 1'b0;
  endtask

  // one comparator sample at the model's time t
  task automatic comparator_do(input real t, input logic s);
    c_t = t;
    c_sense = s;
    #1 tick_c = 1'b1;
    #1 tick_c = 1'b0;
  endtask

  // ---------------------------------------------------------------- VOUT between steps
  // c_load dV/dt = -(i_load + g V), g = 1 / r_div (from the divider), solved exactly over dt
  // from v, with x = g dt / c_load:
  //   V(dt)     = v e^-x - (i_load dt / c_load) phi(x),          phi(x) = (1 - e^-x) / x
  //   int V dt  = v dt phi(x) - (i_load dt^2 / c_load) psi(x),    psi(x) = (x - 1 + e^-x) / x^2
  // (phi and psi by their series for small x, where the direct forms lose their digits: r_div
  // may be huge). The load sinks only while VOUT is above VSS: V is held at 0 once it gets there.
  function automatic real phi(input real x);
    if (x < 1e-2) return 1.0 - x / 2.0 + x * x / 6.0 - x * x * x / 24.0 + x * x * x * x / 120.0;
    return (1.0 - $exp(-x)) / x;
  endfunction
  function automatic real psi(input real x);
    if (x < 1e-2)
      return 0.5 - x / 6.0 + x * x / 24.0 - x * x * x / 120.0 + x * x * x * x / 720.0;
    return (x - 1.0 + $exp(-x)) / (x * x);
  endfunction

  task automatic vout_decay(input real dt, inout real v, output real area);
    real x, y, t0;
    area = 0.0;
    if (dt <= 0.0 || v <= 0.0) begin
      if (v < 0.0) v = 0.0;
      return;
    end
    x = g_div * dt / c_load;
    if (v * $exp(-x) - i_load * dt / c_load * phi(x) >= 0.0) begin
      area = v * dt * phi(x) - i_load * dt * dt / c_load * psi(x);
      v = v * $exp(-x) - i_load * dt / c_load * phi(x);
    end else begin
      // V reaches 0 at t0 = (c_load / g) ln(1 + y), y = g v / i_load (t0 = v c_load / i_load at g = 0)
      y = g_div * v / i_load;
      if (y < 1e-6) t0 = v * c_load / i_load * (1.0 - y / 2.0 + y * y / 3.0);
      else t0 = c_load / g_div * $ln(1.0 + y);
      x = g_div * t0 / c_load;
      area = v * t0 * phi(x) - i_load * t0 * t0 / c_load * psi(x);
      v = 0.0;
    end
  endtask

  // ---------------------------------------------------------------- one run
  // From a discharged, sleeping state at t = 0: EN rises at t_on and stays high to t_end.
  // t_win >= 0 opens the figures' window there; fd != 0 writes the trace to it.
  // Returns q (VIN charge over 0..t_end), q_at_en (before EN's rise), q_at_win (at t_win),
  // the integral of VOUT over the window, and the charge a discharge at t_end would throw away.
  task automatic run(input real t_on, input real t_end, input real t_win, input int fd,
                     output real q, output real q_at_en, output real q_at_win,
                     output real vint, output real q_dis);
    real t, tn, tg, area, q_row, en_v, la, lb;
    int k, i_row;
    logic in_win, pumping, gate;
    t = 0.0;
    q = 0.0;
    q_at_en = 0.0;
    q_at_win = 0.0;
    vint = 0.0;
    q_row = 0.0;
    in_win = 1'b0;
    i_row = 0;
    en = 1'b0;
    vout = 0.0;
    ladder_do(CMD_SLEEP, 0.0, 0.0);  // every node at 0 V
    comparator_do(0.0, 1'b0);
    // first clock edge after EN's rise: t_k = t_on + t_en + k t_half > t_on
    k = -$rtoi(t_en / t_half) - 1;  // at or before t_on
    while (t_on + t_en + k * t_half <= t_on + EPS) k++;
    forever begin
      // ---- events at t
      if (!en && t >= t_on - EPS) begin  // EN rises: the precharge
        en = 1'b1;
        q_at_en = q;
        ladder_do(CMD_PRECHARGE, 0.0, 0.0);
        vout = l_vout;
        q = q + l_qvin;
        comparator_do(t, 1'b1);
      end
      tg = t_on + t_en + k * t_half;
      if (en && t >= tg - EPS) begin  // a clock edge
        comparator_do(t, 1'b1);  // vfb just before the edge (a fall through vth_fall)
        pumping = (k >= 0) && pump_on;
        la = (pumping && k % 2 == 0) ? vclk : 0.0;  // pa high at even k
        lb = (pumping && k % 2 != 0) ? vclk : 0.0;  // pb high at odd k
        ladder_do(CMD_STEP, la, lb);
        vout = l_vout;
        q = q + l_qvin + (pumping ? q_halfper : 0.0);
        comparator_do(t, 1'b1);  // vfb just after (a rise through vth_rise at this edge)
        k++;
      end
      if (t_win >= 0.0 && !in_win && t >= t_win - EPS) begin
        in_win = 1'b1;
        q_at_win = q;
      end
      if (fd != 0 && t >= i_row * H_TRACE - EPS) begin  // a trace row
        if (en) comparator_do(t, 1'b0);
        if (t < t_on - EPS) en_v = 0.0;
        else if (t <= t_on + EPS) en_v = 0.5 * ven;  // at EN's edge: its 50 % point
        else en_v = ven;
        gate = en && pump_on && (t >= t_on + t_en - EPS);
        $fdisplay(fd, "%.9e,%.6g,%.9g,%0d,%.9e", t, en_v, vout, gate,
                  (i_row == 0) ? i_sleep : (q - q_row) / H_TRACE);
        q_row = q;
        i_row++;
      end
      if (t >= t_end - EPS) break;
      // ---- the next event
      tn = t_end;
      if (!en && t_on < tn) tn = t_on;
      if (en && t_on + t_en + k * t_half < tn) tn = t_on + t_en + k * t_half;
      if (fd != 0 && i_row * H_TRACE < tn) tn = i_row * H_TRACE;
      if (t_win >= 0.0 && !in_win && t_win < tn) tn = t_win;
      // ---- up to it: VOUT's node and the quiescent draw
      if (en) begin
        vout_decay(tn - t, vout, area);
        if (in_win) vint = vint + area;
        q = q + i_q * (tn - t);
      end else q = q + i_sleep * (tn - t);
      t = tn;
    end
    q_dis = c_load * vout + l_qstored;  // thrown away when EN falls at t_end
  endtask

  // ---------------------------------------------------------------- main
  initial begin : main
    string tfile;
    int fd;
    real q, q_en, q_win, vint, q_dis, iin_reg, vout_final, q_wake, vout_oc, d, avg;
    real duty[4];
    string dname[4];
    duty  = '{0.001, 0.01, 0.1, 1.0};
    dname = '{"duty_0p1_ua", "duty_1_ua", "duty_10_ua", "duty_100_ua"};
    if (!$value$plusargs("params=%s", pfile)) fail("(none)", 0, "no +params=<file> given");
    read_params(pfile);
    fd = 0;
    if ($value$plusargs("trace=%s", tfile)) begin
      fd = $fopen(tfile, "w");
      if (fd == 0) fail(tfile, 0, "cannot write the trace");
      $fdisplay(fd, "t_s,en_v,vout_v,pump_on,iin_a");
    end

    // the closed form at Io = 0: (VIN - VD) + sum_k (Vclk Cp/(Cp+Cpar_k) - VD), VD = vd_v1
    vout_oc = (vin - vd_v1) + (vclk / (1.0 + cpar_ratio_1) - vd_v1)
        + (vclk / (1.0 + cpar_ratio_2) - vd_v1) + (vclk / (1.0 + cpar_ratio_3) - vd_v1);

    // the wake run
    run(t_en_on, t_stop, t_stop - T_WINDOW, fd, q, q_en, q_win, vint, q_dis);
    if (fd != 0) $fclose(fd);
    iin_reg = (q - q_win) / T_WINDOW;  // mean input current over the last 10 us (VIN and, in i_q, the IBIAS pin)
    vout_final = vint / T_WINDOW;  // mean VOUT over the last 10 us
    q_wake = (q - q_en) - iin_reg * (t_stop - t_en_on);  // beyond regulation's share
    $display("model_vout_oc_v = %.6g", vout_oc);
    $display("model_vout_final_v = %.6g", vout_final);
    $display("model_iin_reg_ua = %.6g", iin_reg * 1e6);
    $display("model_q_wake_nc = %.6g", q_wake * 1e9);
    $display("model_q_discharge_nc = %.6g", q_dis * 1e9);

    // the duty-cycled system: D period on from a discharged sleep, then off and asleep
    for (int i = 0; i < 4; i++) begin
      d = duty[i];
      run(0.0, d * period, -1.0, 0, q, q_en, q_win, vint, q_dis);
      avg = (q + i_sleep * (1.0 - d) * period) / period;
      $display("%s = %.6g", dname[i], avg * 1e6);
    end
    $display("duty_period_us = %.6g", period * 1e6);
    $finish;
  end
endmodule

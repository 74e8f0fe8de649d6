// ladder: pump_core's two antiphase three-stage Dickson half-ladders and its precharge diode DB,
// as charge moved between capacitive nodes (real-number model of mapump).
//
// Nodes. Half-ladder A has the stage nodes a1, a2, a3 and B has b1, b2, b3. Stage node k holds
// its pump capacitor Cp = c_stage (one capacitor of one half-ladder: 2.5 pF in mapump) to its
// bottom plate, and its parasitic Cpar_k = cpar_ratio_k Cp to ground:
//     C_k = Cp + Cpar_k = c_stage (1 + cpar_ratio_k).
// VOUT holds c_load. VIN (vin_sw behind the head switch) is a stiff source.
// Plates (pump_core's wiring). a1 and a3 are driven by pa, a2 by pb; b1 and b3 by pb, b2 by pa.
// Devices, anode -> cathode: DB: VIN -> VOUT; in each half-ladder D0: VIN -> n1, D1: n1 -> n2,
// D2: n2 -> n3, D3: n3 -> VOUT.
//
// Drop. A device conducts only forward, and then until its drop is VD at its stage current I,
// the charge q it has moved in this half period divided by the half period t_half:
//     VD(I) = vd_v1 + (vd_v2 - vd_v1) ln(I / vd_i1) / ln(vd_i2 / vd_i1)   for I > vd_i1,
//     VD(I) = vd_v1                                                     for I <= vd_i1,
// a log-linear law through the two measured points (vd_i1, vd_v1) and (vd_i2, vd_v2), held at
// vd_v1 below the floor I = vd_i1 (no extrapolation below the lower measured current, where
// ln() would run away), extrapolated log-linearly above vd_i2.
//
// Step (a clock edge, or a settle with the plates unchanged). A plate that moves by dVb moves
// its node by the capacitive divider of Cp and Cpar_k:
//     dv_k = dVb Cp / (Cp + Cpar_k) = dVb / (1 + cpar_ratio_k),
// then each forward-biased device moves the charge dq from its anode to its cathode that ends
// its conduction:
//     (v_an - dq / C_an) - (v_ca + dq / C_ca) = VD((q + dq) / t_half)   (1/C = 0 for VIN),
// solved by a safeguarded Newton iteration; the devices are visited again until none moves
// charge (with the phases pumping each conducting device is an isolated pair, so one pass
// moves everything and the second finds nothing).
//
// At rest this is the specification's ladder. Each half-ladder moves Q = Io / (2 f) through
// each of its devices once a clock period, in the half period 1 / (2 f) in which it conducts, so
// each stage current is I = Q / (1 / (2 f)) = Io, and each stage gains
//     dV_k = Vclk Cp / (Cp + Cpar_k) - Q / (Cp + Cpar_k)
//          = Vclk / (1 + cpar_ratio_k) - Io / (f 2 c_stage (1 + cpar_ratio_k)),
// so that Vout = (VIN - VD) + sum_k (dV_k - VD), n = 3 (k = 1..3). The specification's Cp in
// dV = Vclk Cp/(Cp+Cpar) - Io/(f (Cp+Cpar)) is one stage of both half-ladders together,
// 2 c_stage (5 pF a stage in mapump): the two half-ladders in antiphase halve the droop.
//
// VIN charge of a command (q_vin):
//   driven plates: a capacitor whose plate ends the command high (at vclk, its driver's PMOS
//     to VIN) draws q = Cp d(Vb - v_k), Cp times the change of the voltage across it over the
//     command: its rise, Cp Vclk Cpar_k / (Cp + Cpar_k), and Cp / (Cp + Cpar_k) of the charge
//     its node then gives away. A plate that is low, or falls, returns charge to ground. (This
//     is the (n+1) Io rule only when Cpar = 0; the model uses the charge across the capacitor.)
//   D0 of each half-ladder and DB: the charge they take out of VIN.
// q_stored is the charge on the six stage nodes, Cp (v_k - Vb) + Cpar_k v_k each, which a discharge throws away.
//
// Commands: CMD_SLEEP empties every node (the state after a discharge and sleep);
// CMD_PRECHARGE is EN's rise with the phases parked low: DB and the D0..D3 chain bring VOUT to
// VIN - VD and node k of each half-ladder to VIN - k VD, VD = VD(vd_i1) = vd_v1, never lower than
// it already is (a diode only adds charge); CMD_STEP moves the plates to pa/pb and settles.
`timescale 1ns / 1ns

module ladder (
    input  logic       tick,
    input  logic [1:0] cmd,
    input  real        vin,           // VIN (V)
    input  real        c_stage,       // Cp, one pump capacitor of one half-ladder (F)
    input  real        cpar_ratio_1,  // Cpar/Cp of stage node 1, 2, 3
    input  real        cpar_ratio_2,
    input  real        cpar_ratio_3,
    input  real        vd_i1,         // the two measured points of the transfer drop (A, V)
    input  real        vd_v1,
    input  real        vd_i2,
    input  real        vd_v2,
    input  real        t_half,        // the half clock period over which a step's charge moves (s)
    input  real        pa,            // phase levels after this command: 0 or vclk (V)
    input  real        pb,
    input  real        vout_in,       // VOUT before this command (V)
    input  real        c_load,        // VOUT's capacitance (F)
    output real        vout_out,      // VOUT after this command (V)
    output real        q_vin,         // charge drawn from VIN by this command (C)
    output real        q_stored       // charge on the six stage nodes after this command (C)
);
  localparam logic [1:0] CMD_SLEEP = 2'd0, CMD_PRECHARGE = 2'd1, CMD_STEP = 2'd2;
  localparam int NN = 6;  // stage nodes a1 a2 a3 b1 b2 b3 (index 0..5)
  localparam int OUT = 6;  // VOUT in the working arrays
  localparam int SRC = 7;  // VIN in the working arrays
  localparam int ND = 9;  // devices: DB, D0a..D3a, D0b..D3b
  localparam int MAXPASS = 50;
  localparam real VTOL = 1e-12;  // V: a device's drop within this of VD has ended its conduction
  localparam real QTOL = 1e-21;  // C: a pass that moves less than this through every device ends

  real v[NN];  // stage node voltages (V)
  real plate[NN];  // their bottom-plate levels (V)

  initial begin
    for (int i = 0; i < NN; i++) begin
      v[i] = 0.0;
      plate[i] = 0.0;
    end
    vout_out = 0.0;
    q_vin = 0.0;
    q_stored = 0.0;
  end

  // device d's anode and cathode
  function automatic int anode(input int d);
    case (d)
      0: return SRC;  // DB
      1: return SRC;  // D0a
      2: return 0;  // D1a: a1 -> a2
      3: return 1;  // D2a: a2 -> a3
      4: return 2;  // D3a: a3 -> VOUT
      5: return SRC;  // D0b
      6: return 3;  // D1b
      7: return 4;  // D2b
      default: return 5;  // D3b
    endcase
  endfunction
  function automatic int cathode(input int d);
    case (d)
      0: return OUT;
      1: return 0;
      2: return 1;
      3: return 2;
      4: return OUT;
      5: return 3;
      6: return 4;
      7: return 5;
      default: return OUT;
    endcase
  endfunction

  function automatic real cpar_ratio(input int i);  // Cpar/Cp of stage node i
    case (i % 3)
      0: return cpar_ratio_1;
      1: return cpar_ratio_2;
      default: return cpar_ratio_3;
    endcase
  endfunction

  function automatic int stage(input int i);  // k = 1..3 of stage node i
    return i % 3 + 1;
  endfunction

  // the phase on node i's bottom plate: a1, a3, b2 on pa; a2, b1, b3 on pb
  function automatic real plate_of(input int i, input real la, input real lb);
    return (i == 0 || i == 2 || i == 4) ? la : lb;
  endfunction

  // VD(I): log-linear through the two measured points, held at vd_v1 for I <= vd_i1
  function automatic real vd_at(input real i);
    if (i <= vd_i1) return vd_v1;
    return vd_v1 + (vd_v2 - vd_v1) * $ln(i / vd_i1) / $ln(vd_i2 / vd_i1);
  endfunction

  // d VD((q)/t_half) / d q  (zero on the floor)
  function automatic real vd_slope(input real q);
    if (q / t_half <= vd_i1) return 0.0;
    return (vd_v2 - vd_v1) / $ln(vd_i2 / vd_i1) / q;
  endfunction

  // The charge x >= 0 that a device moves before its conduction ends:
  //   f(x) = (va - vk) - x inv_c - VD((q0 + x) / t_half) = 0,   inv_c = 1/C_an + 1/C_ca,
  // with q0 the charge it has already moved in this half period. f falls with x, f(0) > 0 when
  // it conducts, and f(hi) <= 0 at hi = (va - vk - vd_v1) / inv_c since VD >= vd_v1: Newton
  // steps, replaced by bisection whenever they leave the bracket [lo, hi].
  function automatic real transfer(input real va, input real vk, input real inv_c,
                                   input real q0);
    real lo, hi, x, f, fp, xn;
    if (va - vk - vd_at(q0 / t_half) <= VTOL) return 0.0;  // reverse-biased or at VD: off
    lo = 0.0;
    hi = (va - vk - vd_v1) / inv_c;
    x  = 0.0;
    for (int it = 0; it < 200; it++) begin
      f = (va - vk) - x * inv_c - vd_at((q0 + x) / t_half);
      if (f > 0.0) lo = x;
      else hi = x;
      if ((f < VTOL && f > -VTOL) || hi - lo <= 1e-14 * hi) break;
      fp = -inv_c - vd_slope(q0 + x);  // df/dx
      xn = x - f / fp;
      x  = (xn > lo && xn < hi) ? xn : 0.5 * (lo + hi);
    end
    return x;
  endfunction

  always_ff @(posedge tick) begin : command
    real w[8];  // node voltages: 0..5 stage nodes, OUT, SRC (V)
    real inv_c[8];  // 1 / capacitance of each (1/F; 0 for the stiff VIN)
    real vb[NN];  // plate levels after this command (V)
    real q[ND];  // charge moved through each device in this command (C)
    real dq, qv, qs, ck;
    int np;
    logic moved;
    for (int i = 0; i < NN; i++) begin
      ck = c_stage * (1.0 + cpar_ratio(i));  // C_k = Cp + Cpar_k
      inv_c[i] = 1.0 / ck;
      w[i] = v[i];
      vb[i] = plate[i];
    end
    inv_c[OUT] = 1.0 / c_load;
    inv_c[SRC] = 0.0;
    w[OUT] = vout_in;
    w[SRC] = vin;
    for (int d = 0; d < ND; d++) q[d] = 0.0;
    qv = 0.0;
    case (cmd)
      CMD_SLEEP: begin  // discharged and asleep: every node at 0 V, the phases parked low
        for (int i = 0; i < NN; i++) begin
          w[i]  = 0.0;
          vb[i] = 0.0;
        end
        w[OUT] = 0.0;
      end
      CMD_PRECHARGE: begin  // EN's rise, phases low: node k at VIN - k VD, VOUT at VIN - VD
        for (int i = 0; i < NN; i++) begin
          vb[i] = 0.0;
          if (vin - stage(i) * vd_v1 > w[i]) begin
            qv   = qv + (vin - stage(i) * vd_v1 - w[i]) / inv_c[i];  // C_k dv from VIN
            w[i] = vin - stage(i) * vd_v1;
          end
        end
        if (vin - vd_v1 > w[OUT]) begin
          qv = qv + (vin - vd_v1 - w[OUT]) * c_load;  // DB charges c_load from VIN
          w[OUT] = vin - vd_v1;
        end
      end
      CMD_STEP: begin
        // the plates move: dv_k = dVb Cp / (Cp + Cpar_k)
        for (int i = 0; i < NN; i++) begin
          vb[i] = plate_of(i, pa, pb);
          w[i]  = w[i] + (vb[i] - plate[i]) / (1.0 + cpar_ratio(i));
        end
        // every forward-biased device conducts until its drop is VD at its stage current
        for (np = 0; np < MAXPASS; np++) begin
          moved = 1'b0;
          for (int d = 0; d < ND; d++) begin
            dq = transfer(w[anode(d)], w[cathode(d)], inv_c[anode(d)] + inv_c[cathode(d)], q[d]);
            if (dq > 0.0) begin
              w[anode(d)]   = w[anode(d)] - dq * inv_c[anode(d)];  // the anode gives dq
              w[cathode(d)] = w[cathode(d)] + dq * inv_c[cathode(d)];  // the cathode takes it
              q[d] = q[d] + dq;
              if (dq > QTOL) moved = 1'b1;
            end
          end
          if (!moved) break;
        end
        if (np == MAXPASS) begin
          $fdisplay(32'h8000_0002, "model: ladder: the devices still move charge after %0d passes",
                    MAXPASS);
          $fatal(1);
        end
        // VIN: DB and the two D0, plus each plate that is high: Cp d(Vb - v_k)
        qv = q[0] + q[1] + q[5];
        for (int i = 0; i < NN; i++)
        if (vb[i] > 0.0) qv = qv + c_stage * ((vb[i] - w[i]) - (plate[i] - v[i]));
      end
      default: begin
        $fdisplay(32'h8000_0002, "model: ladder: unknown command %0d", cmd);
        $fatal(1);
      end
    endcase
    // stored on the stage nodes: Cp (v_k - Vb) + Cpar_k v_k each
    qs = 0.0;
    for (int i = 0; i < NN; i++)
    qs = qs + c_stage * (w[i] - vb[i]) + c_stage * cpar_ratio(i) * w[i];
    for (int i = 0; i < NN; i++) begin
      v[i] <= w[i];
      plate[i] <= vb[i];
    end
    vout_out <= w[OUT];
    q_vin    <= qv;
    q_stored <= qs;
  end
endmodule

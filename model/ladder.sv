// ladder: the two half-ladders and DB as charge moved between nodes (real-number model).
// Derivation: block note "model: the real-number model of mapump", section Equations.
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
  localparam int MAXPASS = 5000;  // a chain of conducting devices settles geometrically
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

  // a of the law I(V) = vd_i1 exp((V - vd_v1) / a) (0: a constant VD = vd_v1)
  function automatic real slope_a();
    return (vd_v2 - vd_v1) / $ln(vd_i2 / vd_i1);
  endfunction

  // The drop at which a device's conduction ends, from the drop v0 at which it starts, over t_half:
  //   VD = vd_v1 - a ln(exp(-(v0 - vd_v1)/a) + vd_i1 t_half inv_c / a),   inv_c = 1/C_an + 1/C_ca
  function automatic real vd_end(input real v0, input real inv_c);
    real a;
    a = slope_a();
    if (a <= 0.0) return vd_v1;
    return vd_v1 - a * $ln($exp(-(v0 - vd_v1) / a) + vd_i1 * t_half * inv_c / a);
  endfunction

  always_ff @(posedge tick) begin : command
    real w[8];  // node voltages: 0..5 stage nodes, OUT, SRC (V)
    real inv_c[8];  // 1 / capacitance of each (1/F; 0 for the stiff VIN)
    real vb[NN];  // plate levels after this command (V)
    real q[ND];  // charge moved through each device in this command (C)
    real vend[ND];  // the drop at which each device's conduction ends in this command (V)
    logic on[ND];  // whether it has conducted (vend set)
    real v0;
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
    for (int d = 0; d < ND; d++) begin
      q[d] = 0.0;
      vend[d] = 0.0;
      on[d] = 1'b0;
    end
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
        // every forward-biased device conducts until its drop is VD, set when it starts to conduct
        // (from the drop then); a later visit in the same half period, after a neighbour moved
        // one of its nodes, takes it down to the same VD
        for (np = 0; np < MAXPASS; np++) begin
          moved = 1'b0;
          for (int d = 0; d < ND; d++) begin
            v0 = w[anode(d)] - w[cathode(d)];
            if (v0 > 0.0) begin
              if (!on[d]) begin
                vend[d] = vd_end(v0, inv_c[anode(d)] + inv_c[cathode(d)]);
                on[d] = 1'b1;
              end
              if (v0 - vend[d] > VTOL) begin
                dq = (v0 - vend[d]) / (inv_c[anode(d)] + inv_c[cathode(d)]);
                w[anode(d)]   = w[anode(d)] - dq * inv_c[anode(d)];  // the anode gives dq
                w[cathode(d)] = w[cathode(d)] + dq * inv_c[cathode(d)];  // the cathode takes it
                q[d] = q[d] + dq;
                if (dq > QTOL) moved = 1'b1;
              end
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

# model: the real-number model of mapump

`model/` holds real-number SystemVerilog, one module a file, run in Verilator 5. It moves charge
through the two half-ladders each half clock period with the specification's equations. The
comparator is two thresholds and a delay, the divider a ratio and a current. The model gives the
wake trace that the model bench compares with the transistors (row model_wake) and the
datasheet's duty-cycle table. The sources give each equation beside its code; this note
gathers them.

| file | module | what |
|---|---|---|
| `model/ladder.sv` | `ladder` | the two antiphase three-stage half-ladders and the precharge diode DB: node voltages, charge moved, VIN charge |
| `model/comparator.sv` | `comparator` | hysteresis (vth_rise, vth_fall) and the delay t_cmp |
| `model/divider.sv` | `divider` | vfb = div_ratio VOUT, i_div = VOUT / r_div, both off with EN low |
| `model/mapump_model.sv` | `mapump_model` | top: parameter file, EN, the clock, VOUT's node, the VIN charge account, the trace, the figures |

## Equations

- **Nodes.** Stage node k of each half-ladder holds Cp = c_stage, one pump capacitor of one
  half-ladder, and Cpar_k = cpar_ratio_k Cp to ground, so C_k = c_stage (1 + cpar_ratio_k).
  VOUT holds c_load and VIN is stiff. Ladder A has C1 and C3 on pa and C2 on pb; ladder B has
  C1 and C3 on pb and C2 on pa.
- **Plate step.** A plate moving by dVb moves its node by dVb Cp/(Cp + Cpar_k).
- **Transfer.** Each forward-biased device (DB: VIN to VOUT; D0: VIN to n1, D1, D2, D3: n3 to
  VOUT) follows the law through the two measured points, exponential in its drop V:
  I(V) = vd_i1 exp((V - vd_v1)/a), a = (vd_v2 - vd_v1)/ln(vd_i2/vd_i1). It discharges the pair
  of nodes that it joins, C_eff = 1/(1/C_an + 1/C_ca), over the half period t_half, so that from
  the drop V0 at the edge its conduction ends at
  VD = vd_v1 - a ln(exp(-(V0 - vd_v1)/a) + vd_i1 t_half/(a C_eff)),
  its VD at the stage current as the half period leaves it. From a large V0 that current is
  a C_eff/t_half, about 1 uA in mapump, whatever charge the transfer moved. The device moves
  the charge (V0 - VD) C_eff. A chain of devices conducting at once (only at the start) is
  visited again until none moves charge. With vd_v1 = vd_v2 every transfer ends at vd_v1.
  (The first model took VD at the charge moved divided by the half period: its wake-up was
  22-25 % slower than the transistors'; design failures, "Model".)
- **Step.** At each clock edge (or a settle with the plates unchanged) the plates move their
  nodes as above; then each forward-biased device moves the charge dq from anode to cathode that
  ends its conduction, (v_an - dq/C_an) - (v_ca + dq/C_ca) = VD(V0, C_eff), with 1/C = 0 for
  VIN. VD is set when the device starts to conduct in that half period, from its drop then; the
  devices are visited again until none moves charge, and a later visit ends at the same VD.
- **Commands** of the kernel to the ladder: sleep (every node emptied, the state after a
  discharge), precharge (EN's rise with the phases parked low: VOUT to VIN - VD and node k to
  VIN - k VD, VD = vd_v1, never lower than a node already is) and step (the plates to pa and pb,
  then the transfers). The charge stored on the six stage nodes, Cp (v_k - Vb) + Cpar_k v_k
  each, is what a discharge throws away.
- **At rest** each half-ladder moves Q = Io/(2f) through each device once a period, each
  ending at its VD as above, and each stage gains dV_k = Vclk/(1 + cpar_ratio_k) - Io/(f 2 c_stage
  (1 + cpar_ratio_k)), so Vout = (VIN - VD) + sum_k (dV_k - VD) with n = 3. The
  specification's Cp is one stage of both half-ladders together, 2 c_stage (5 pF in mapump):
  the two half-ladders in antiphase halve the droop.
- **Clock.** The edges are t_k = t_en_on + t_en + k/(2 f_clk), so the first pa edge comes t_en
  after EN.
  - At k >= 0, the delayed pump_on high gives pa = Vclk at even k and pb = Vclk at odd k.
    pump_on low parks both phases low.
  - At k < 0 the start sequence still holds the clock, and DB and D0 only refill.
- **Comparator.** vfb = div_ratio VOUT. pump_on falls when vfb rises above vth_rise and rises
  when it falls below vth_fall. Each change is seen t_cmp later. The moment of a crossing is
  interpolated between samples at the clock edges.
- **VOUT between edges.** c_load dVOUT/dt = -(i_load + VOUT/r_div), solved exactly. The load
  sinks only while VOUT > 0.
- **EN.** Before EN, VOUT = 0 and every node is at 0. At t_en_on, VOUT = VIN - VD(vd_i1) and
  node k = VIN - k VD(vd_i1).
- **VIN charge.**
  - i_sleep while EN is low and i_q while it is high (each with the IBIAS pin's current, which
    the model books with VIN's).
  - The precharge at EN.
  - At each step, every plate that is high draws Cp times the change of the voltage across its
    capacitor, and D0 and DB draw the charge they move. The model uses this charge rule, not
    the (n+1) Io rule. At rest it gives Iin = Io (1 + sum_k a_k) + 2 f Cp Vclk sum_k (1 - a_k)
    + ..., with a_k = 1/(1 + cpar_ratio_k), which is (n+1) Io only at Cpar = 0.
  - q_halfper at each pumping half period.

## Inputs

The parameter file (`+params=FILE`) holds `name = value` lines: SI units, plain floats, `#`
comments. Every key is required. A missing, unknown, repeated or unparsable key stops the model
with `model: FILE:LINE: what` on stderr and exit status 1. So does a bad value: a non-positive
one where it must be positive, a negative one, or n_stages other than 3.

Except for the bench's own settings (the last row), every key is measured by the model bench
(`meas/model_bench.py`, decks `benches/model/*.sp`) from block runs at the same corner, on the
cells as signoff simulates them (the drawn core extracted, the other blocks schematic):

| keys | what | block run (deck) |
|---|---|---|
| vd_i1, vd_v1, vd_i2, vd_v2 | drop of one ladder transfer device, copied with its sizes from the simulated core, at 10 and 100 uA | the device alone (vd.sp) |
| c_stage | one stage's capacitor as drawn: its MIMs (a stacked pair in series) and the wiring capacitance between their plates, mean of the three stages | those capacitors alone, a 1 V/us ramp (cap.sp) |
| cpar_ratio_1..3, vclk | swing of each bottom plate over that of its top node, less one, at rest with no load; the plates' swing | clock driver and pump core, open loop (core.sp at 0 uA) |
| q_halfper | VIN charge a half period at rest, less the ladder's own Cp Cpar/(Cp+Cpar) Vclk for the three plates that rise | the same run |
| vth_rise, vth_fall | vfb where pump_on falls and rises on a 3 mV/us ramp | comparator with the clock driver as its load (cmp_ramp.sp) |
| t_cmp | mean of the two delays at 5 mV overdrive, vfb's step to pump_on (the clock driver's few ns to the phases are left out) | the same blocks (cmp_step.sp) |
| t_en | EN (50 %) to the first rising edge of pa | pwrdown, comparator, clock driver and core, vfb held at 0.55 V (ten.sp) |
| div_ratio, r_div, c_load | vfb/VOUT and VOUT/I with VOUT held at 6.3 V; c_load = 100 pF plus the capacitance that the macro adds to VOUT (a 0.1 V ramp) | the whole macro enabled, clock gated (gated.sp) |
| i_q | VIN current enabled, clock gated, with the IBIAS pin's (the chip delivers both) | the same run |
| i_sleep | VIN current asleep, CLK running, with the IBIAS pin's (the sleep row's figure) | the whole macro, EN low (sleep.sp) |
| vin, ven, f_clk, n_stages, i_load, t_en_on, t_stop, period | the corner, the load (20 uA), the run (EN at 1 us, 31 us, as the reg bench) and the duty-cycle period (10 ms) | the bench's settings |

The bench also runs the core at 40 uA (core.sp) for its open-loop level and R_out, printed
beside the model's closed form, and the whole circuit's wake-up at 20 uA as transistors
(wake.sp, the reg bench's stimulus), which it writes as wake_sch.csv beside the model's
wake_model.csv. Both wake-ups are measured by meas.wave.wake_us. It prints model_wake_us,
sch_wake_us, wake_err_pct (row model_wake), the regulation levels and currents of both, every
input (in_*) and the duty-cycle table, and stops with exit 1 when any run fails.

Re-measured on the comparator's IBIAS cut by the model bench inside CI's `signoff run
signoff/mapump.toml` (clean clone of 624cd7f, 2026-12-26; core extracted, other blocks
schematic; IBIAS from a PMOS mirror with 1 pF on the pin): i_q 15.90 / 12.66 / 20.13 uA (VIN and
the IBIAS pin), q_halfper 3.351 / 2.402 / 4.255 pC, t_en 1.215 / 1.515 / 1.115 us, i_sleep
3.62 / 2.95 / 19.99 nA at tt / slow / fast (t_cmp 52.6 ns at tt); t_en now holds the
comparator's bias start from 0 V. i_q holds the clock driver's enabled current (5.8 / 4.7 /
7.4 uA on its enable bench), which the model draws as part of i_q while EN is high, pumping or
not. model_wake 3.36 / 0.04 / 9.11 %.

## Outputs

stdout carries `model_vout_oc_v` (the closed form at Io = 0 with VD = vd_v1),
`model_vout_final_v` and `model_iin_reg_ua` (means over the last 10 us of the wake run), and
`model_q_wake_nc`. That last one is the VIN charge from EN to t_stop minus what regulation
draws in that time, q(t_en_on..t_stop) - iin_reg (t_stop - t_en_on). Next come
`model_q_discharge_nc` (c_load VOUT plus the stage nodes' charge at EN's fall at t_stop),
`duty_0p1_ua`, `duty_1_ua`, `duty_10_ua`, `duty_100_ua` and `duty_period_us`.

The duty figures are the mean input current (VIN's and the IBIAS pin's) over one period. Each on-time starts from a
discharged sleep: wake, then regulation at i_load. EN then falls, and i_sleep is drawn through
the discharge and the sleep.

`+trace=FILE` writes the wake trace: `t_s,en_v,vout_v,pump_on,iin_a`, a row every 5 ns from 0 to
t_stop.
- en_v is 0 before t_en_on and ven after. The row at t_en_on itself reads ven/2, so that linear
  interpolation, as meas.wave does it, puts EN's 50 % point on t_en_on.
- pump_on is the comparator's delayed output once the start sequence has ended.
- iin_a is the VIN charge of the 5 ns before the row, divided by 5 ns.

## Limits (what the model leaves out)

- **Transfers.** Each transfer ends within the half period in which it starts, and conducts for
  the whole half period (the non-overlap gap and the edges are not taken off). The device's law
  is exponential through the two measured points: above them (the first nanoseconds of a
  transfer) it overstates the current, which only makes the start of the transfer faster; below
  them (the ~1 uA where a transfer ends) it is extrapolated. All transfer devices and DB share
  one law, with no body effect by stage.
- **Capacitors and supply.** Cpar is linear to ground. The bottom plates' own parasitics are in
  q_halfper. The head switch's drop (vin_sw = VIN) is left out.
- **Phases.** The phases are ideal steps of height vclk, with no non-overlap gap and no edge
  rate.
- **Comparator.** No offset, mismatch or noise, and the thresholds do not move with the state.
  The model's edges are pa's and pb's, so t_cmp should run from vfb's crossing to the phase edge
  it gates, the clock driver's delay included.
- **Divider.** An exact ratio, with no time constant.
- **Precharge.** It takes no time. DB refills VOUT only at the clock-grid points, so VOUT can dip
  up to (i_load + VOUT/r_div)/(2 f_clk c_load) below VIN - VD between them (10 mV at 20 uA
  into 100 pF).
- **Discharge.** EN's fall is not simulated: its charge is printed, its time is not.
- **Other figures.** No temperature dependence beyond the inputs, no leakage beyond i_sleep, and
  no oxide, junction or deep-n-well figure.

## Build and test

- `make model` builds build/model/Vmapump_model with `verilator --binary -Wall` from the four
  sources (20 s from clean). It uses Verilator's own -Os and no -march; the recipe empties
  CXXFLAGS, CPPFLAGS and LDFLAGS and fails if -march shows in its log.
- Run it as `build/model/Vmapump_model +params=FILE [+trace=FILE]`.
- `pytest -q tests/test_model.py` builds the model with `make model` and runs it on
  `tests/cases/model_params.txt`, a hand-written set near the typical corner, and on variants
  of it. The cases:
  - unloaded rest level within 1 % of the closed form;
  - loaded droop at 20 uA within 2 %, at constant VD and at VD(Io);
  - VIN current at rest against the charge rule within 1 %;
  - regulation inside the thresholds plus a stated ripple bound, with pulse skipping and the
    trace's form and wake;
  - the duty table against wake charge plus regulation;
  - the parameter-file errors.

## Figures

These come from the model on the hand-written parameter set, not from a measured corner, as
runs of 2026-12-25 after the transfer law of "Equations". `P=tests/cases/model_params.txt`,
`M=build/model/Vmapump_model`. The model against the transistors at each corner is the model
bench's (its section in the README's results and the datasheet).

- **Open ladder** (thresholds 100/99 V, r_div 1e15, t_stop 150 us, period 1e-4). Each command is
  `sed -e s/^vth_rise.*/vth_rise=100/ -e s/^vth_fall.*/vth_fall=99/ -e s/^r_div.*/r_div=1e15/ -e s/^t_stop.*/t_stop=150e-6/ -e s/^period.*/period=1e-4/ [more -e] $P > F; $M +params=F`.

  | case (extra -e) | model_vout_final_v | closed form | model_iin_reg_ua | charge rule |
  |---|---|---|---|---|
  | `s/^vd_v2.*/vd_v2=0.55/`, `s/^i_load.*/i_load=0/` | 10.100 V | 10.100 V | | |
  | `s/^vd_v2.*/vd_v2=0.55/` (20 uA) | 9.004 V | 9.009 V | 164.545 uA | 164.545 uA |
  | none (20 uA, each device's VD from the law: 0.54-0.59 V) | 8.937 V | 8.942 V | 164.545 uA | 164.545 uA |

- **The set as written** (`$M +params=$P +trace=build/model/run/wake.csv`):
  - model_vout_oc_v 10.1, model_vout_final_v 6.0084, model_iin_reg_ua 130.42;
  - model_q_wake_nc 1.826, model_q_discharge_nc 0.654;
  - duty 0.1 / 1 / 10 / 100 % of 1 ms: 0.696 / 3.12 / 15.05 / 134.4 uA; with period 10 ms
    (`sed s/^period.*/period=10e-3/`): 0.330 / 1.52 / 13.46 / 132.9 uA.
- **From that trace with meas.wave:** wake_us 4.346, ripple_mv 101.2, vout_mean_v 6.0090. This is
  a model figure from hand-written inputs, not a prediction of the transistors.
- **Tests:** `pytest -q tests/test_model.py`: 20 passed in 1.1 s with the model built.

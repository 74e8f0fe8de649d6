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
  VOUT) moves charge until its drop equals VD at its stage current I, the charge it moved in the
  half period divided by the half period. This is solved by a safeguarded Newton iteration.
  VD(I) = vd_v1 + (vd_v2 - vd_v1) ln(I/vd_i1)/ln(vd_i2/vd_i1). Below the floor I = vd_i1 it is
  held at vd_v1, and above vd_i2 it is extrapolated on the same law.
- **At rest** each half-ladder moves Q = Io/(2f) through each device once a period. The stage
  current is then Io, and each stage gains dV_k = Vclk/(1 + cpar_ratio_k) - Io/(f 2 c_stage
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
  - i_sleep while EN is low and i_q while it is high.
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
from block runs at the same corner.

| keys | what | block run |
|---|---|---|
| vd_i1, vd_v1, vd_i2, vd_v2 | transfer drop at two stage currents | pump_core |
| cpar_ratio_1..3 | Cpar/Cp of each stage node | pump_core |
| vclk, q_halfper | plate swing; drivers' and clock driver's charge per half period | pump_core, clkdrv |
| t_en | EN to the first pa edge | pwrdown, clkdrv, comparator (start sequence) |
| vth_rise, vth_fall, t_cmp | comparator thresholds at vfb and delay to the clock gate | comparator |
| div_ratio, r_div | divider ratio and string resistance | divider |
| i_q, i_sleep | VIN current enabled (not pumping) and asleep | whole circuit |
| vin, ven, f_clk, n_stages, c_stage, c_load, i_load, t_en_on, t_stop, period | the corner, the load and the run | the bench's settings |

## Outputs

stdout carries `model_vout_oc_v` (the closed form at Io = 0 with VD = vd_v1),
`model_vout_final_v` and `model_iin_reg_ua` (means over the last 10 us of the wake run), and
`model_q_wake_nc`. That last one is the VIN charge from EN to t_stop minus what regulation
draws in that time, q(t_en_on..t_stop) - iin_reg (t_stop - t_en_on). Next come
`model_q_discharge_nc` (c_load VOUT plus the stage nodes' charge at EN's fall at t_stop),
`duty_0p1_ua`, `duty_1_ua`, `duty_10_ua`, `duty_100_ua` and `duty_period_us`.

The duty figures are the mean VIN current over one period. Each on-time starts from a
discharged sleep: wake, then regulation at i_load. EN then falls, and i_sleep is drawn through
the discharge and the sleep.

`+trace=FILE` writes the wake trace: `t_s,en_v,vout_v,pump_on,iin_a`, a row every 5 ns from 0 to
t_stop.
- en_v is 0 before t_en_on and ven after. The row at t_en_on itself reads ven/2, so that linear
  interpolation, as meas.wave does it, puts EN's 50 % point on t_en_on.
- pump_on is the comparator's delayed output once the start sequence has ended.
- iin_a is the VIN charge of the 5 ns before the row, divided by 5 ns.

## Limits (what the model leaves out)

- **Transfers.** Each transfer ends within the half period in which it starts. Its time course
  and the device's resistance enter only through VD(I). All transfer devices and DB share one
  VD law, with no body effect by stage.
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
runs of 2026-12-25 in this worktree. `P=tests/cases/model_params.txt`, `M=build/model/Vmapump_model`.

- **Open ladder** (thresholds 100/99 V, r_div 1e15, t_stop 150 us, period 1e-4). Each command is
  `sed -e s/^vth_rise.*/vth_rise=100/ -e s/^vth_fall.*/vth_fall=99/ -e s/^r_div.*/r_div=1e15/ -e s/^t_stop.*/t_stop=150e-6/ -e s/^period.*/period=1e-4/ [more -e] $P > F; $M +params=F`.

  | case (extra -e) | model_vout_final_v | closed form | model_iin_reg_ua | charge rule |
  |---|---|---|---|---|
  | `s/^vd_v2.*/vd_v2=0.55/`, `s/^i_load.*/i_load=0/` | 10.100 V | 10.100 V | | |
  | `s/^vd_v2.*/vd_v2=0.55/` (20 uA) | 9.004 V | 9.009 V | 164.545 uA | 164.545 uA |
  | none (20 uA, VD(20 uA) = 0.704 V) | 8.389 V | 8.394 V | 164.545 uA | 164.545 uA |

- **The set as written** (`$M +params=$P +trace=build/model/run/wake.csv`):
  - model_vout_oc_v 10.1, model_vout_final_v 6.0015, model_iin_reg_ua 138.84;
  - model_q_wake_nc 1.813, model_q_discharge_nc 0.655;
  - duty 0.1 / 1 / 10 / 100 % of 1 ms: 0.653 / 3.20 / 15.83 / 141.9 uA;
  - 0.09 s wall time. With period 10 ms: 0.338 / 1.60 / 14.21 / 140.3 uA in 0.42 s.
- **From that trace with meas.wave:** wake_us 5.495, ripple_mv 82.8, vout_mean_v 6.0021,
  regulated 1. This is a model figure from guessed inputs, not a prediction of the transistor
  wake (3.57 us at tt and 20 uA in the README's results).
- **Tests:** `pytest -q tests/test_model.py` gives 20 passed in 0.9 s with the model built, and
  `HOME=$(mktemp -d) pytest -q tests` gives 42 passed in 19.4 s from a clean build/.

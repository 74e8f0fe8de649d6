# sizing: gm/ID, transfer-device and delay tables, and the first cut

Python scripts (numpy, scipy) that run ngspice sweeps on the kit's 5 V devices at the
specification's corners (tt, slow, fast) and size the pump from the results. The corner
header (kit models of the corner's process and res/cap sets, `.temp`, VIN) is the block bench
runner's (`benches/blocks/run.py`), so the tables see the same models as the benches.
Runs go to `build/sizing/<script>_<corner>/` (deck `run.sp`, `run.log`, wrdata files); only
the tables in `sizing/tables/` are committed, each one saying on its first line that it is
generated and by which command.

`make sizing` runs, from the top of the project (about 40 s on one thread):

    python3 sizing/gmid.py && python3 sizing/transfer.py && python3 sizing/delay.py && python3 sizing/size.py

| script | what it does | writes |
|---|---|---|
| `sweep.py` | shared helpers: MOS lines with as/ad/ps/pd, a deck with the corner's header, one `ngspice -b` run with `set num_threads=1` (stops on an error), wrdata and printed figures read back with numpy, the table writer/reader | - |
| `gmid.py` | DC sweep of nfet/pfet_g5v0d10v5, w = 10 um, l = 0.5/1/2/4 um, \|Vds\| = VIN/2, \|Vgs\| 0..VIN; gm, gds, id are the model's own; constant-current Vt at \|ID\| = 100 nA W/L (same \|Vds\|); A_vt read from the kit (`sw_mm_vth0_*` in `models_global.spice`: sigma(Vt) of one device = A_vt/sqrt(W L)) | `gmid_<nfet\|pfet>_<corner>.csv` (Vgs in 0.1 V rows; ID/W in uA/um, gm/ID, gm/gds per l), `vt_avt.csv` |
| `transfer.py` | the isolated-body transfer device as the pump uses it (gate = drain = body = anode, source = cathode, deep n-well diode ps2dn a = VSS, c = anode, area (w+10)(l+12)) against the plain one (body at its source), l = 0.5 um, w = 5/10/20/40 um: VD from 1 uA to 2 mA, the body-source junction's share of the current, model Vt at 10 uA, reverse leakage at 6 V, node capacitance at 3 V (AC, 1 MHz) | `transfer_<corner>.csv`, `transfer_summary.csv` |
| `delay.py` | 5 V inverter (Wp = 2 Wn, Wn = 1..32 um, l = 0.5 um) driven by a 0-VIN pulse with 2 ns edges into 50 fF..3 pF: 50% delays and 10-90% edges. The pump's final drivers are not sized from it: they are sized apart per stage against the hold below them (block note "pump_core: head switch, precharge diode and two antiphase Dickson ladders", section "Drivers") | `delay_<corner>.csv` |
| `size.py` | the specification's equations with the tables: Cpar, Vout_oc, R_out, Vout at 25 and 45 uA, the worst reverse voltage 2dV - VD, the wake estimate, the four-term ripple budget, per corner; the width of the transfer device; a Cp sweep (slow needs, fast allows) and the proposal | `first_cut.md` |

## Conventions and limits of the first cut

- Two antiphase half-ladders of Cp each carry Io/2: dV = Vclk Cp/(Cp+Cpar) - (Io/2)/(f (Cp+Cpar)),
  Vout = (VIN - VD) + 3 (dV - VD), R_out = 3/(f 2 (Cp+Cpar)). A device conducts for one
  half-period and passes Io/(2f) in it, so VD is read at Io (its mean conducting current; the
  peak is higher). Vout_oc uses VD at 1 uA. Vclk = VIN unless a swing limit is named.
- Cpar of a pump node = deep n-well diode + anode capacitance of the device above + cathode
  capacitance of the device below (all at 3 V) + 0.1 pF wiring + 1% of Cp (MIM top plate). The
  device capacitances are bridging (anode-cathode) capacitances counted as grounded; the
  antiphase neighbour makes them worth up to twice that.
- Wake: C_L dV/dt = Ipump(V) - Io from VOUT(0) = VIN - VD to 5.7 V, C_L = 100 pF, Ipump from
  the equations with VD at the current. Ripple: 5 x 7 mV + Io (t_d + T)/C_L + q/C_L +
  I_burst t_d/C_L, t_d = T = 100 ns, I_burst = Ipump(6.0 V), q = I_burst/(2f).
  The clock driver's third cut (block note "clkdrv: clock gating and non-overlap phases
  (third cut)", section "Ripple budget with the third cut's loop delay") ends pumping at the end
  of the running half period, so its loop delay is t_d + T/2: the same four terms with
  t_d = 150 ns give 236 / 184 / 299 mV at tt / slow / fast (first-cut table above: 189 / 150 /
  236 mV). That table stays the first cut's bound; the third cut's budget is restated there.
- Leakages below ~6 pA at 6 V (tt, slow) are the simulator's gmin floor (1e-12 S), not the device.
- The model has no parasitic NPN (source n+ / p-well / deep n-well): the body-source current it
  shows flows as junction current into the cathode; in silicon part of it is collected by the deep
  n-well, which is tied to the anode (still in the pump direction).
- The plain device (body at its source) blocks no reverse voltage (its drain-body junction
  forward-biases when the cathode is higher); it is here only to show the forward VD and the Vt
  that the isolated body buys.

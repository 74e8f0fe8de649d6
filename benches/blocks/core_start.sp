* pump_core start-up bench: the bottom plates k1..k3 of both ladders while the pump starts far from rest
* The core alone (schematic): head switch on at 20 ns, VOUT from 0 into 100 pF + iload; phases
* pa and pb from 0.5 us, 0/VIN squares at 10 MHz with 1 ns edges through 100 ohm into 30 fF (the
* clock driver's pre-drivers), the non-overlap gap between one phase's fall and the other's rise
* given by gap (4 ns: the clock driver's 3.9-4.0 ns in the reg runs). Run over 6 us, the first
* ~30 half-periods of the wake, where each plate's junction to VSS is most forward biased.
* Figures: k_below_v, the deepest dip of any k below VSS (the final drivers' NMOS drain junctions,
* row jn_run's figure for the core's drivers); k_over_v, the highest k above VIN (their PMOS drains);
* iin_ma, the mean VIN current over the 6 us.
.include ../../spice/pump_core.spice
.param iload=20u gap=4n
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VHS en_hb 0 pulse({vdd} 0 20n 2n 2n 1 2)
VPA pa_s 0 pulse(0 {vdd} 503n 1n 1n 45n 100n)
VPB pb_s 0 pulse(0 {vdd} {449n+gap} 1n 1n 45n 100n)
RPA pa_s pa 100
RPB pb_s pb 100
CPA pa 0 30f
CPB pb 0 30f
XDUT vin en_hb pa pb vout 0 pump_core
CL vout 0 100p
BIL vout 0 I={iload}*min(1,max(0,v(vout))/0.1)
.save v(vout) v(vin) i(VVIN) v(xdut.xla.k1) v(xdut.xla.k2) v(xdut.xla.k3) v(xdut.xlb.k1) v(xdut.xlb.k2) v(xdut.xlb.k3)
* the stacked MIMs' shared plates: 1 Tohm to ground stands in for the dielectric leakage
.options rshunt=1e12
.control
set num_threads=1
tran 0.1n 6u
let kmin = vecmin(v(xdut.xla.k1))
foreach n xla.k2 xla.k3 xlb.k1 xlb.k2 xlb.k3
  let m = vecmin(v(xdut.$n))
  if m < kmin
    let kmin = m
  end
end
let over = vecmax(v(xdut.xla.k1) - v(vin))
foreach n xla.k2 xla.k3 xlb.k1 xlb.k2 xlb.k3
  let m = vecmax(v(xdut.$n) - v(vin))
  if m > over
    let over = m
  end
end
let k_below_v = -kmin
let k_over_v = over
meas tran iin avg i(VVIN) from=0 to=6u
let iin_ma = -iin*1e3
echo "k_below_v = $&k_below_v"
echo "k_over_v = $&k_over_v"
echo "iin_ma = $&iin_ma"
.endc
.end

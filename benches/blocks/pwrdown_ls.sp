pwrdown block bench: level shifter delays, sleep and enabled current
* EN 0 -> ven at 2 us, back to 0 at 4 us, through 1 kohm with 2 ns edges.
* Sleep current: mean VIN current over 1.0-1.9 us (EN low, VOUT at 0).
* Enabled current: mean VIN current over 3.0-3.9 us (EN high, static).
* t_wake_order_ns: en_h rising minus en_hb falling (> 0: head switch on first, R1).
* jn_max_v: the largest forward bias of any drain/source junction in the block (design review
* R13): V(node) - V(VIN) where a PMOS (body on VIN) touches it, -V(node) where an NMOS does.
* Loads: en_h 50 fF (clkdrv, comparator, divider enables), en_hb 250 fF (head switch gate).
.include ../../spice/pwrdown.spice

.param vdd=3.3 ven=1.8
Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
Ven en_s 0 PWL(0 0 2u 0 2.002u {ven} 4u {ven} 4.002u 0)
Ren en_s en 1k
* corner levels, read by the control block only (no load)
Vpvdd pvdd 0 {vdd}
Vpven pven 0 {ven}

Xdut en vin vout en_h en_hb 0 pwrdown
Cout vout 0 120p
Cl_h en_h 0 50f
Cl_hb en_hb 0 250f

.control
set num_threads=1
save v(en) v(en_h) v(en_hb) i(vvin) v(pvdd) v(pven) v(vin)
save v(xdut.enb) v(xdut.x) v(xdut.y) v(xdut.mid) v(vout)
tran 0.05n 5u 0 0.1n
let vh = v(pvdd)[0]/2
let eh = v(pven)[0]/2
let ivin = -i(vvin)
let fail = 0
let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
let isl = -1
let ien = -1
meas tran d1 trig v(en) val=$&eh rise=1 targ v(en_h) val=$&vh rise=1
meas tran d2 trig v(en) val=$&eh rise=1 targ v(en_hb) val=$&vh fall=1
meas tran d3 trig v(en) val=$&eh fall=1 targ v(en_h) val=$&vh fall=1
meas tran d4 trig v(en) val=$&eh fall=1 targ v(en_hb) val=$&vh rise=1
meas tran isl avg ivin from=1.0u to=1.9u
meas tran ien avg ivin from=3.0u to=3.9u
if d1 < 0 or d2 < 0
  echo meas failed: t_ls_rise_ns
  let fail = 1
end
if d3 < 0 or d4 < 0
  echo meas failed: t_ls_fall_ns
  let fail = 1
end
if fail = 0
  if d2 > d1
    let t_ls_rise_ns = 1e9*d2
  else
    let t_ls_rise_ns = 1e9*d1
  end
  if d4 > d3
    let t_ls_fall_ns = 1e9*d4
  else
    let t_ls_fall_ns = 1e9*d3
  end
  let t_en_h_rise_ns = 1e9*d1
  let t_en_hb_fall_ns = 1e9*d2
  let t_en_h_fall_ns = 1e9*d3
  let t_en_hb_rise_ns = 1e9*d4
  * order: en_hb (head switch on) must lead en_h (clock, comparator) at wake (R1)
  let t_wake_order_ns = 1e9*(d1 - d2)
  let t_sleep_order_ns = 1e9*(d3 - d4)
  print t_ls_rise_ns t_ls_fall_ns t_en_h_rise_ns t_en_hb_fall_ns t_en_h_fall_ns t_en_hb_rise_ns
  print t_wake_order_ns t_sleep_order_ns
end
if isl = -1 or ien = -1
  echo meas failed: i_sleep_na or i_en_ua
else
  let i_sleep_na = 1e9*isl
  let i_en_ua = 1e6*ien
  print i_sleep_na i_en_ua
end
* static levels: en_h low / en_hb high in sleep, the reverse when enabled
meas tran v_en_h_sleep find v(en_h) at=1.9u
meas tran v_en_hb_sleep find v(en_hb) at=1.9u
meas tran v_en_h_on find v(en_h) at=3.9u
meas tran v_en_hb_on find v(en_hb) at=3.9u
* --- forward junction bias of the block's rail-bodied devices
let jn_max_v = -10
foreach nd xdut.enb xdut.x xdut.y en_hb en_h
  let jtmp = vecmax(v($nd) - v(vin))
  if jtmp > jn_max_v
    let jn_max_v = jtmp
    set jn_node = $nd
  end
end
foreach nd xdut.enb xdut.x xdut.y en_hb en_h xdut.mid vout
  let jtmp = vecmax(-v($nd))
  if jtmp > jn_max_v
    let jn_max_v = jtmp
    set jn_node = $nd
  end
end
print jn_max_v
echo jn_node: $jn_node
.endc
.end

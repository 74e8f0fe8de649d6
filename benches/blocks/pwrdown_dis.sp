pwrdown block bench: VOUT discharge time, off-state leakage, worst gate oxide
* VOUT (100 pF load + ~20 pF of the macro) is held at vpre = 6.24 V by a source through a
* bench switch while EN is high (0-5 us): the source's mean current over 3.0-4.9 us is the
* off-state leakage of the stack. The switch opens at 5.0 us (roff 1e13), EN falls at
* 5.1 us (1 kohm, 2 ns edge), and t_dis is EN falling (50%) -> VOUT below 0.5 V.
* vox_max_v: the largest |Vgs|, |Vgd|, |Vgb| of every device of the block over the run.
.include ../../spice/pwrdown.spice

.param vdd=3.3 ven=1.8 vpre=6.24
Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
Ven en_s 0 PWL(0 {ven} 5.1u {ven} 5.102u 0)
Ren en_s en 1k
Vpre vpre 0 {vpre}
Vctl ctl 0 PWL(0 1 5u 1 5.001u 0)
Spre vpre vout ctl 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e13
Vpvdd pvdd 0 {vdd}
Vpven pven 0 {ven}

Xdut en vin vout en_h en_hb 0 pwrdown
Cout vout 0 120p
Cl_h en_h 0 50f
Cl_hb en_hb 0 250f

.control
set num_threads=1
save v(en) v(vin) v(vout) v(en_h) v(en_hb) v(xdut.enb) v(xdut.x) v(xdut.y) v(xdut.mid) i(vpre) v(pvdd) v(pven)
tran 1n 10u 0 2n
let eh = v(pven)[0]/2
let fail = 0
let ilk = -1
let tdis = -1
meas tran ilk avg i(vpre) from=3.0u to=4.9u
meas tran tdis trig v(en) val=$&eh fall=1 targ v(vout) val=0.5 fall=1
if tdis < 0
  echo meas failed: t_dis_us
  let fail = 1
else
  let t_dis_us = 1e6*tdis
  print t_dis_us
end
if ilk = -1
  echo meas failed: i_leak_na
else
  let i_leak_na = -1e9*ilk
  print i_leak_na
end
* oxide: every gate against its drain, source and body (node pairs of the block):
*   MPI/MNI en-enb, en-vin, en-vss; MN1 en-x, en-vss; MN2 enb-y, enb-vss; MP1 y-x, y-vin;
*   MP2 x-y, x-vin; MPHB/MNHB y-en_hb, y-vin, y-vss; MPH/MNH en_hb-en_h, en_hb-vin,
*   en_hb-vss; MNT vin-vout, vin-mid, vin-vss; MNB en_hb-mid, en_hb-vss
let en = v(en)
let enb = v(xdut.enb)
let x = v(xdut.x)
let y = v(xdut.y)
let mid = v(xdut.mid)
let vi = v(vin)
let vo = v(vout)
let eh_ = v(en_h)
let ehb = v(en_hb)
let vox = vecmax(abs(vi-en))
let c = vecmax(abs(en-enb))
if c > vox
  let vox = c
end
let c = vecmax(abs(en))
if c > vox
  let vox = c
end
let c = vecmax(abs(en-x))
if c > vox
  let vox = c
end
let c = vecmax(abs(enb-y))
if c > vox
  let vox = c
end
let c = vecmax(abs(enb))
if c > vox
  let vox = c
end
let c = vecmax(abs(y-x))
if c > vox
  let vox = c
end
let c = vecmax(abs(vi-y))
if c > vox
  let vox = c
end
let c = vecmax(abs(vi-x))
if c > vox
  let vox = c
end
let c = vecmax(abs(ehb-eh_))
if c > vox
  let vox = c
end
let c = vecmax(abs(vi-ehb))
if c > vox
  let vox = c
end
let c = vecmax(abs(x))
if c > vox
  let vox = c
end
let c = vecmax(abs(y-ehb))
if c > vox
  let vox = c
end
let c = vecmax(abs(y))
if c > vox
  let vox = c
end
let vox_mnt_vgd_v = vecmax(abs(vi-vo))
let c = vox_mnt_vgd_v
if c > vox
  let vox = c
end
let c = vecmax(abs(vi-mid))
if c > vox
  let vox = c
end
let c = vecmax(abs(vi))
if c > vox
  let vox = c
end
let c = vecmax(abs(ehb-mid))
if c > vox
  let vox = c
end
let c = vecmax(abs(ehb))
if c > vox
  let vox = c
end
let vox_max_v = vox
let vout_max_v = vecmax(vo)
let mid_max_v = vecmax(mid)
print vox_max_v vox_mnt_vgd_v vout_max_v mid_max_v
.endc
.end

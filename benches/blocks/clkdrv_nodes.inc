* Node lists of the clock driver's block benches (clkdrv_nov.sp, clkdrv_enable.sp), included
* inside their .control sections, so that both benches measure the same nodes. Keep them in step
* with the clock driver's netlist (block note "clkdrv: clock gating and non-overlap phases (fourth
* cut)", section "Topology"). The save lines keep every internal node of the block; the two
* lists are the nodes of the junction measure (design review R13), for `foreach nd $jn_pmos_nodes`
* and `foreach nd $jn_nmos_nodes`.
save v(xdut.ck) v(xdut.ckl) v(xdut.ckln) v(xdut.ckn) v(xdut.e) v(xdut.ea) v(xdut.eb) v(xdut.en_d0)
save v(xdut.en_d1) v(xdut.en_hd) v(xdut.en_n) v(xdut.en_x) v(xdut.enl) v(xdut.hi) v(xdut.hin)
save v(xdut.lo) v(xdut.lon) v(xdut.na) v(xdut.nb) v(xdut.pan) v(xdut.pbn) v(xdut.sa1) v(xdut.sa2)
save v(xdut.sb1) v(xdut.sb2) v(xdut.se) v(xdut.sh) v(xdut.sk) v(xdut.sl) v(xdut.x1) v(xdut.x2)
save v(xdut.xa) v(xdut.xab) v(xdut.xaf) v(xdut.xb) v(xdut.xbb) v(xdut.xbf) v(xdut.y1) v(xdut.y2)
* nodes that a PMOS drain or source touches (body on VIN): forward bias V(node) - V(VIN)
set jn_pmos_nodes = ( pa pb xdut.ck xdut.ckl xdut.ckln xdut.ckn xdut.e xdut.ea xdut.eb xdut.en_d0 xdut.en_d1 xdut.en_hd xdut.en_n xdut.en_x xdut.enl xdut.hi xdut.hin xdut.lo xdut.lon xdut.na xdut.nb xdut.pan xdut.pbn xdut.sa2 xdut.sb2 xdut.se xdut.x1 xdut.x2 xdut.xa xdut.xab xdut.xaf xdut.xb xdut.xbb xdut.xbf xdut.y2 )
* nodes that an NMOS drain or source touches (body on VSS): forward bias V(VSS) - V(node)
set jn_nmos_nodes = ( pa pb xdut.ck xdut.ckl xdut.ckln xdut.ckn xdut.e xdut.ea xdut.eb xdut.en_d0 xdut.en_d1 xdut.en_hd xdut.en_n xdut.enl xdut.hi xdut.hin xdut.lo xdut.lon xdut.na xdut.nb xdut.pan xdut.pbn xdut.sa1 xdut.sa2 xdut.sb1 xdut.sb2 xdut.se xdut.sh xdut.sk xdut.sl xdut.x1 xdut.x2 xdut.xa xdut.xab xdut.xaf xdut.xb xdut.xbb xdut.xbf xdut.y1 )

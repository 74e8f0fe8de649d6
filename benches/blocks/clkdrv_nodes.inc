* Node lists of the clock driver's block benches (clkdrv_nov.sp, clkdrv_enable.sp), included
* inside their .control sections, so that both benches measure the same nodes. Keep them in step
* with the clock driver's netlist (block note "clkdrv: clock gating and non-overlap phases (third
* cut)", section "Topology"). The save lines keep every internal node of the block; the two
* lists are the nodes of the junction measure (design review R13), for `foreach nd $jn_pmos_nodes`
* and `foreach nd $jn_nmos_nodes`.
save v(xdut.ck) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7) v(xdut.ck8) v(xdut.ck9) v(xdut.ck10) v(xdut.ck11) v(xdut.ckbl)
save v(xdut.ckl) v(xdut.ckn) v(xdut.e) v(xdut.ea) v(xdut.eb) v(xdut.en_d0) v(xdut.en_d1)
save v(xdut.en_hd) v(xdut.en_n) v(xdut.en_x) v(xdut.enl) v(xdut.hi) v(xdut.hin) v(xdut.lo)
save v(xdut.lon) v(xdut.ml) v(xdut.na) v(xdut.nb) v(xdut.pa_d) v(xdut.pa_db) v(xdut.pa_x)
save v(xdut.pan) v(xdut.pb_d) v(xdut.pb_db) v(xdut.pb_x) v(xdut.pbn) v(xdut.sa1) v(xdut.sa2)
save v(xdut.sb1) v(xdut.sb2) v(xdut.se) v(xdut.sh) v(xdut.sk) v(xdut.xa) v(xdut.xab) v(xdut.xaf)
save v(xdut.xb) v(xdut.xbb) v(xdut.xbf)
* nodes that a PMOS drain or source touches (body on VIN): forward bias V(node) - V(VIN)
set jn_pmos_nodes = ( pa pb xdut.ck xdut.ck1 xdut.ck2 xdut.ck3 xdut.ck4 xdut.ck5 xdut.ck6 xdut.ck7 xdut.ck8 xdut.ck9 xdut.ck10 xdut.ck11 xdut.ckbl xdut.ckl xdut.ckn xdut.e xdut.ea xdut.eb xdut.en_d0 xdut.en_d1 xdut.en_hd xdut.en_n xdut.en_x xdut.enl xdut.hi xdut.hin xdut.lo xdut.lon xdut.ml xdut.na xdut.nb xdut.pa_d xdut.pa_db xdut.pa_x xdut.pan xdut.pb_d xdut.pb_db xdut.pb_x xdut.pbn xdut.sa2 xdut.sb2 xdut.xa xdut.xab xdut.xaf xdut.xb xdut.xbb xdut.xbf )
* nodes that an NMOS drain or source touches (body on VSS): forward bias V(VSS) - V(node)
set jn_nmos_nodes = ( pa pb xdut.ck xdut.ck1 xdut.ck2 xdut.ck3 xdut.ck4 xdut.ck5 xdut.ck6 xdut.ck7 xdut.ck8 xdut.ck9 xdut.ck10 xdut.ck11 xdut.ckbl xdut.ckl xdut.ckn xdut.e xdut.ea xdut.eb xdut.en_d0 xdut.en_d1 xdut.en_hd xdut.en_n xdut.enl xdut.hi xdut.hin xdut.lo xdut.lon xdut.na xdut.nb xdut.pa_d xdut.pa_db xdut.pan xdut.pb_d xdut.pb_db xdut.pbn xdut.sa1 xdut.sa2 xdut.sb1 xdut.sb2 xdut.se xdut.sh xdut.sk xdut.xa xdut.xab xdut.xaf xdut.xb xdut.xbb xdut.xbf )

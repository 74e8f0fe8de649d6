# How mapump's SPICE is written

- One block a file: `spice/<block>.spice` holds `.subckt <block> <ports>` ... `.ends`, with a
  short opening comment that names the block and its block note (ports, topology and budget
  live in the note, ports as a table), short group labels, and the reason for each size in a
  short comment beside the device.
- Kit devices only: `sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5` (w, l in um),
  `sky130_fd_pr__cap_mim_m3_1` (w, l in um; c0 = top plate first, c1 = bottom plate; about
  2 fF/um^2), `sky130_fd_pr__res_high_po` (r0 r1 body; w, l in um; about 325 ohm/sq), and
  no ps2dn instance: each deep n-well's junction to the substrate is the drawn core's extracted
  capacitance (design review R15), and the deep-n-well rows find each pocket from its
  isolated-body nfet.
- Every MOS carries as, ad, ps, pd: one finger, as = ad = 0.29 * w, ps = pd = 2 * (w + 0.29);
  with nf fingers, share the diffusion as drawn.
- Estimated wire loads: one capacitor to VSS per internal net, named `Cw_<net>`, with the estimate
  beside it (about 0.1 fF per um of route plus contacts; 2-5 fF for a short local net, 10-30 fF for
  a net that crosses the macro). These are the only plain C elements; any designed capacitor is
  a MIM.
- A MIM's bottom plate (M3) gets an estimated parasitic to VSS of 5% of its value (`Cw_`), until
  the layout is extracted.
- Matched devices are separate instances (no `m=` copies: they share one mismatch draw).
- No ideal sources, switches, delays or amplifiers inside a block.

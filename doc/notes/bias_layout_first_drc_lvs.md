# Bias layout: first drc and lvs, isolated pads and an undrawn track

**Seen.** The first `signoff run signoff/jindamp_core.toml --only drc,lvs` on
jindamp_bias gave eleven area errors (M2.d and M3.d at the via stacks that drop vss to
the tap ring and vdd to the tie rows, M3.d at one track, M4.d at nb's link) and an LVS
mismatch: ph open between XPNH's source and XSPH's drain, with qn1, bn1 and three
more schematic nets unmatched after it.

**Cause.** A via stack's middle pads (0.2 x 0.3 um) stand alone, under the 0.144 um2
minimum. The script drew the Metal3 tracks only while joining a net's channels on its
Metal4 link, so ph, which lies in one channel and has no link, got its stubs but no
track. A track or link with a single via is shorter than its area needs.

**Fix.** Stacks get 0.4 um square Metal2 and Metal3 pads; every track is drawn, at
least 0.75 um long, whether it has a link or not; a link spans at least 0.75 um.
drc then passed with no violation and lvs matched 90 devices and 12 ports.

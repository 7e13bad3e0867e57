# Trim DAC layout: Metal1 minimum area at the inverters' gate contacts

**Seen.** The first drawn trim DAC (layout/jindamp_trimdac.tcl) gave seven M1.d
(Metal1 minimum area, 0.09 um2) violations in the kit's KLayout deck, through
`signoff run` on a scratch configuration of kind analog, one at each inverter's
gate contact.

**Cause.** The generators draw a gate contact with only its own Metal1 enclosure;
the inverters' gate contact is reached from above by a via, so no wire widened
that Metal1, and alone it is under the minimum area (kit-notes: a generated device
alone is not DRC-clean until wires reach its pads).

**Fix.** A 0.3 x 0.33 um Metal1 pad over each inverter's gate contact; drc then
passed with no violation.

# The extracted core: port order, subcell nets and the loop bench's break

**Seen.** The first extraction of the drawn core (layout/pex.tcl, then merge.py) wrote
its ports as `vdd inp inn out cal t5 ... comp vss ibias en hl`, not in the
schematic's order, and the bias block's netlist carried its eight probe labels (gn,
gh, det, ...) as ports ahead of the real ones. signoff puts the ports of a listed
cell in the schematic's order itself, so the blocks had simulated correctly, but
the loop bench's copy of the core (jindamp_core_split, which signoff does not know
as a cell) is instantiated by position. Inside the flat core, Magic names a block's
nets instance/net (XDFC/x), and the loop bench's `v(xdut.xdfc.x)` found no node: the
operating point failed. The model's noise shares by block read device names such as
xdut.xs1.x62, which a flat netlist does not have.

**Cause.** Magic reads a GDS's labels as ports in the order in which it meets them,
and makes a port of every label. Flattening keeps a subcell's net names with a
slash, and ngspice reads a slash in an expression as a division.

**Fix.** merge.py puts the ports in the schematic's order, keeps any other label as
an inner net, and writes instance/net as instance_net, as signoff does; split.py
makes jindamp_core_split from that netlist, so the loop bench probes
`v(xdut.xdfc_x)`. The model's noise deck takes the core's instance list over the
extracted blocks, without the top level's wiring (a few femtofarads on v1, v2 and
out), so that each device still belongs to its block.

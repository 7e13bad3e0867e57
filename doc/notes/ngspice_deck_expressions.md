# Test decks: two ngspice expression limits

**Seen.** tests/cases/loop_tian_ideal.sp stopped with "Undefined parameter
[pi]" on `{1/(2*pi*f1*1k)}`; tests/cases/whole_follower.sp stopped with
"TSTOP is invalid" on `tran 2n {tstop}` inside `.control`.

**Cause.** ngspice 45 has no `pi` in `.param` expressions, and commands in
`.control` are not put through the brace substitution of the netlist.

**Fix.** The decks define `twopi=6.283185307179586` as a parameter and give
`tran` its stop time as a number.

# Raw reader: three garbled files that spicelib reads without complaint

**Seen.** While testing meas/raw.py on copies of ngspice raw files cut or
altered byte by byte (spicelib 1.6.4):

- an ascii file cut inside the digits of its last value still reads: the
  last value `-1.591549269661289e-07` cut to `...e-0` comes back as
  `-1.591549269661289`, 1e7 too large, with no error;
- a binary transient whose time sign bit was flipped (time negative mid-run)
  reads as a clean, increasing axis;
- up to 20 stray bytes after the last binary plot are ignored.

**Cause.** spicelib parses an ascii value with `float()` on whatever is left
of the line; its `Axis.get_wave()` returns `abs()` of a time axis (a
workaround for LTspice's compressed files); it only looks for another plot
when more than 20 bytes remain.

**Fix.** meas/raw.py keeps spicelib for the parsing and adds its own checks:
an ascii file must end with a newline; a binary file must be exactly header +
points x vectors x 8 (16 for complex) bytes; the axis is taken from the
trace's stored data, not `get_wave()`, and must be finite and increasing;
one plot a file. tests/test_raw.py cuts files at many points and flips the
sign byte. A flipped bit in a value's mantissa stays undetectable: the
format has no checksum.

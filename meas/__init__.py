"""Measurement code for the jindamp benches.

raw        -- reads ngspice raw files (through spicelib) into named, checked traces
loop       -- Tian-probe loop gain, phase and gain margins, nested-loop and conditional stability
probes     -- the loop bench's two Tian probes, read and judged together
whole      -- offset, calibration, supply current and settling from the whole-amplifier
              transient, and the trim code as the logic holds it
datasheet  -- settling and output swing for the datasheet's benches
printed    -- the "name = value" figures that a run printed
"""

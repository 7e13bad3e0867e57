"""jindamp's small-signal, offset and noise model, with its parameters from block simulations."""

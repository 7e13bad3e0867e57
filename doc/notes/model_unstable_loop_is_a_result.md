# Model bench: an unmeasurable probe hid an unstable transistor loop

**Seen.** In a sign-off run the planted fault cm2_below_c2_model was not
caught: at typical the model's command exited with status 1 ("out probe:
SweepTooCoarse: the phase moves 16.2 deg between two points next to the 0 dB
crossing"), so model_inner_damping had no value instead of failing.

**Cause.** With Cm2 below C2/2 the transistor loop rings: the in probe's loop
fails the stability rules, and the out probe's resonant crossing bends faster
than the 100-points-a-decade sweep can follow. The model's reading of the two
probes had been made to let an unmeasurable probe win over the other's
verdict, as the loop bench's post script does, and the command stopped before
printing the model's own figures.

**Fix.** In the model's bench an unstable probe settles it: the transistor
loop is then a measured failure (no agreement figure), the other probe's error
goes to stderr, and the model's own figures are printed. An unmeasurable probe
still fails the command when the other one passes (tests/test_model.py).

# Conditional margin: no figure where the phase stops short of -180 deg

**Seen.** In the heavy-load mode (1 nF) the loop broken at M5's gate dips to
-190 deg (typical) and -199 deg (fast_cold) below its unity-gain frequency,
but only to -180.8 deg at slow_hot. Over ten mismatch seeds at slow_hot some
dips stayed short of -180 deg, the band where the phase lies beyond -180 deg
was empty, and the post script printed no cond_inner_db, so the row could not
be judged.

**Cause.** The rule "the gain at least 10 dB above unity wherever the phase
lies beyond -180 deg" holds trivially where there is no such band, and the
sign-off command reads only finite numbers.

**Fix.** Where the band is empty but the phase dips towards -180 deg and
turns back within 30 deg of it, above unity gain, the figure is the gain at
the bottom of the dip (meas.loop.conditional_margins, cond_from_dip): the
point where a band opens first. The figure then moves smoothly as a dip
deepens through -180 deg, and it is never more lenient than the band's rule.
A dip farther off is an ordinary loop's and gives no figure.

**Tried first.** Removing the conditional stability: twice the DFC capacitor
Cm2 (16 pF, a lower DFC corner) raised the dip by about 12 deg (fast_cold
-186 deg, typical -178 deg, slow_hot -170 deg), not enough at fast_cold, for
5,300 um2 more of MIM. Not taken.

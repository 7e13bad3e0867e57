# DC gain: 82 dB in the first cut, against a target of 95

**Seen.** The first cut (single-device loads everywhere, ML at L = 0.13 um)
gave 81.9 dB of loop gain at typical in a quick follower run (scratch deck, a
1 GH / 1 F loop break), above the 80 dB row but with nothing to spare for
slow_hot. Per stage: 30 dB (stage 1), 33 dB (stage 2), 19.5 dB (stage 3).

**Cause.** The plan expected the 10 kOhm load to hold stage 3 to ~35 dB, and
ordinary long-channel gain elsewhere. This kit's sg13_lv NMOS has a small
Early voltage at the low drain levels of this design: M4 at v1 ~ 0.3 V had
gds = 7.2 uS at 11 uA (VA ~ 1.5 V, L = 2 um), M8 at v2 ~ 0.5 V 3.9 uS at
10 uA, and ML at out = 0.3 V (L = 0.13 um) 0.69 mS against gmL = 8.1 mS, so
ML's own output resistance (1.3 kOhm), not the load, set stage 3's gain. At
L = 0.25 to 0.5 um its gm/gds at 0.3 V is still only 15 to 20.

**Fix.** Self-cascode (series-composite) NMOS loads, which need no bias line
and no headroom beyond ~0.1 V: in stage 1 the mirror M3/M4 (11u/2u under
44u/1u), and in stage 2 the sink M8 (11u/2u under 44u/1u), with M5 a
half-size copy of M3's composite so that v1 = d1 at balance. Stage gains then
37.5 / 39.8 / 19.5 dB; the loop bench (signoff sim, schematic) reads 94.3 dB
at typical and 88.7 dB at slow_hot.

# Heavy-load mode: the trim range fell short of the mode's raw offset

**Seen.** With the DAC line at 1/8 of its current in the heavy-load mode, like
the tail, the model's offset record in the mode (model_hl, 20 transistor seeds
of the raw offset at hl = 1 and the 64 codes' corrections) gave a raw offset of
+0.64 mV mean and 0.94 mV sigma at slow_cold (+2.14 mV and 1.02 mV at slow_hot),
against a trim range of only -1.88 to +1.94 mV there. One of the 20 seeds
(2.27 mV) lay beyond it, and 2.4 % of the 10,000 modelled seeds ended outside
+-0.6 mV.

**Cause.** The trim step is 2 Iu/gm1. With the tail and the DAC both at 1/8 the
step shrinks with the pair's gm/Id (0.061 mV at slow_cold), while the raw
offset grows: the mirror M3/M4 now runs in weak inversion like the pair, so its
threshold mismatch reaches the input almost one to one (sigma 0.66 mV in the
normal mode, 1 mV in the mode). Stage 2's sink, then at full current, added a
systematic +0.5 to +2.1 mV (doc/notes/heavy_load_input_range.md).

**Fix.** The DAC line and the start-up detector's sink take 1/3 in the mode
(each device of their normal legs three times in series), the tail keeps 1/8.
The step grows to 0.17 mV at slow_cold and 0.38 mV at slow_hot, the range to
+-5.4 mV at slow_cold, and in the model's record every one of the 10,000 seeds
a corner ends within +-0.19 mV (model_hl, the four corners), before the
comparator's difference from the follower.

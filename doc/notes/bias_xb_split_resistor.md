# Bias layout: xb rose 3 mV with XRXB drawn as three bars

**Seen.** benches/bias.sp at typical: xb = 0.37835 V from the schematic and 0.38145 V
from the extracted block (+0.8 %); 0.36817 / 0.37108 V at slow_cold, 0.39252 / 0.39512
V at slow_hot, 0.37397 / 0.37763 V at fast_cold. Every other figure of the bench agrees
to four digits.

**Cause.** XRXB (w 0.5u, l 63u) is drawn as three 21u bars in series to keep the
block's width, and LVS merges them back into one. The extracted netlist keeps three
rppd, each with the model's two heads (35 ohm um / w, about 70 ohm a head), so four more
heads (~0.28 kOhm) come in series with the 32.7 kOhm bar.

**Fix.** None needed: 0.8 % is far inside xb's row (0.25 to 0.5 V). If the level
must stay exactly the schematic's, the bar can be drawn as one 63u piece.

# CI time: where the whole bench spent its time steps

**Seen.** .ci/run took 35 min and about 204 core-minutes of CPU on a clean
clone, most of it in the whole bench (84 runs of 28 us in the normal mode and
12 of 88 us in the heavy-load mode), then the drift bench (20 runs) and the
heavy-load comparator bench. A later machine may have only two cores.

**Cause.** Four things, found by counting each run's accepted time points
against the bench's events and timing the runs alone:

- ngspice cuts trtol from 7 to 1 wherever an XSPICE device sits in a deck
  ("Reducing trtol to 1 for xspice 'A' devices"). Every point's local error
  bound was then seven times tighter than in the other benches. A typical
  normal-mode run took 5696 points: about 50 a microsecond at the 20 ns
  largest step, and about 45 at each clock edge (the clock pin's kit buffer
  switching, then the climb back from the 1 ns edge's breakpoint), 3478 of
  them within 60 ns of an edge. Device evaluation is 92 % of the time
  (rusage: 35.8 of 38.9 s loading the matrix).
- At slow_cold every whole run found its first operating point through the
  transient fallback, about 12 s of a run, because stage 2 floated while EN
  was low (doc/notes/stage2_floating_when_disabled.md).
- The drift bench swept all 64 codes to find the one the search ends on, and
  every point of that sweep started with gmin stepping (about 1 s each).
- The heavy-load comparator bench ran 40 us at a 2 ns largest step.

**Fix.** xtrtol=7 in the sign-off options, which gives the whole bench
ngspice's default trtol back (every logic edge reaches the core through a kit
buffer, which ngspice resolves as any other gate); the stage-2 clamps; the
drift bench finds the code by bisection (8 operating points, then the same
choice between the two codes around the zero as the sweep's interpolated
crossing made); the comparator bench takes a 10 ns largest step.

Each measured alone on this machine in one session, the same run folder
before and after (ngspice CPU seconds, ratio after/before):

| run | before | after | ratio |
|---|---|---|---|
| whole, typical, normal mode | 61.6 | 40.0 | 0.65 |
| whole, typical, heavy-load mode | 159.4 | 112.5 | 0.71 |
| whole, slow_cold, heavy-load mode, first 1 us | 19.2 | 7.1 | 0.37 |
| drift, typical, 3 seeds | 258.4 | 78.9 | 0.31 |
| dr1_comparator, heavy-load mode, slow_cold and fast_cold | 259.5 | 98.4 | 0.38 |

The figures of those runs, before and after: the whole bench at typical
(normal mode) gave offset_raw_mv -0.108541 and -0.108541, cal_time_us 16.2004
and 16.2005, offset_mv 0.0288 and 0.0288, offset_1us_mv 0.02617 and 0.02617,
code 31 and 31, idd_ma 0.591755 and 0.591755, step_error_mv 0.03652 and
0.03652, settle_us 0.182 and 0.177 (0.184 with a 2 ns largest step and either
trtol); in the heavy-load mode every figure agreed to four digits or more
(settle_us 2.0206 and 2.0208). The drift bench's figures were equal to the
digits printed, and dr1's crossings moved by at most 2.5 ns of 2.9 to 5.7 us.
Of the figures only settle_us moved in its third digit, and the README prints
it as 0.18 us.

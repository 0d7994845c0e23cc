# Model bench: the logic's pins on fb and clk move the dead zone, the window and refd

What was run: bench/model.py's detector runs (detector_rows, one fb offset a reference cycle, the
pfd and the lock detector wired as in the loop) at tt, 25 C, on 2026-12-21, through a development
harness on the cells of the CI rehearsal of 2026-12-21. One run had the logic's input pins of
bench/logic_pins.csv on clk (78.3 fF), fb (6.0 fF) and lk (0.56 fF), as every deck now must carry
them. A second run had them left out, and a third had them on fb and lk alone.

| figure at tt | without the logic's pins | with them |
|---|---|---|
| dead zone, fb early (DN), ps | 33.68 | 48.67 |
| dead zone, fb late (UP), ps | 34.88 | 20.79 |
| lock window, fb early, ps | 46.15 | 51.38 |
| lock window, fb late, ps | 42.06 | 33.90 |
| helper current DN / UP, uA | 63.01 / 61.58 | 62.95 / 61.55 |
| refd after the reference source's edge, ps | 104 | 374 |

Without the pins the runs give the delay bench's figures at tt (dead zone 33.65 and 34.97 ps,
window 44.66 and 43.24 ps), within the fine run's 5 ps step on the window.

Failure 1: with the 6 fF of the logic's 13 flops on fb, the pfd and the lock detector see fb
about 14 ps later than its mid-level crossing. The dead zone's late side falls from 34.9 to
20.8 ps, and the window's late side from 42.1 to 33.9 ps. Against fb - refd of +6.2 to +8.0 ps
in lock (delay bench at tt), the late dead zone keeps 12.8 ps of margin, close to design review
R1's 10 ps. The run with the pins on fb and lk alone found the late dead zone under its first
offset of 25 ps, as the table's column predicts.

Cause: the fb driver (divn's Nb2p, 4 fins) gives a slower edge into 6 fF more, and the pfd's and
the lock detector's fb inputs switch above mid-level.

Failure 2: with 78 fF on clk, refd follows the reference source's edge 270 ps later. The sampler's
ck carries no such load, so in lock fb - refd would move by about 270 ps, more than a ring period.
The delay bench's chain runs (bench/loop.sp) do not carry the logic's pins yet, so the model's
delta, which comes from them, does not show it.

Failure 3: the model bench at ss (development run of 2026-12-21, 16:55 UTC) measured a dead zone
of 62.44 ps with fb early and 21.12 ps with fb late, helper currents of 57.94 and 51.23 uA, and a
window of 64.67 and 35.66 ps. Its relock after +1 % drift took 1040 to 1064 ns at every N, over
the relock row's 1 us (968 ns with the typed figures in the CI rehearsal of 2026-12-21). The
stepped model alone, rerun on those blocks at N = 24 and 28, relocked within 864 ns with the
early dead zone set to the old typed 41.5 ps. The trim step (2.0 rather than 1.6 ps) and the
helper currents (60 uA) left it at 1064 ns. Cause: after a drift that makes the ring fast, the
helper stops pulling while fb is still up to 62 ps early, and the sampler alone pulls the rest.

Fix: not made here. Design review R21 names the fix. Drive the logic from a buffered copy of fb
with a matched dummy on refd, and give the logic's clock tree its own buffer on clk. Until then
the model bench measures the dead zone and the window with the pins, as every deck must, and its
delta without them, from the delay bench's chain runs.

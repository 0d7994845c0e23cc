# refbuf: clk came 230 ps after ck under the logic's clock pins

Design review R21 asks that every deck carry the logic's input pins. On clk these are 169 flop
clock pins, 78.27 fF from the synthesised netlist (bench/logic_pins.csv). In lock fb sits about
-(clk - ck) from refd, and R1 allows 15 ps for fb - refd, so clk must stay within a few ps of ck
at every corner. This note records how refbuf's clk driver failed under that load and how it was
fixed.

## What went wrong

What was run: refbuf alone at tt, ck and ckb loaded by ideal capacitors, clk by 2 fF and by
78 fF. These decks were one-off decks and were not kept.

| clk driver | clk load | clk - ck, tt |
|---|---|---|
| y1, 2 fins, then 4 fins (as landed) | 2 fF | 0.2 ps |
| the same | 78 fF | 230 ps |

Cause: the clk stage was sized for about 2 fF of logic, and only the offset deck had put any load
on clk.

## Fix

clk now has a path of its own from refin. An input gate like refbuf's own (refin and pd) drives a
taper of three inverters, 10, 40 and 112 fins, into clk. The ck path runs through six stages from
refin and the clk path through four, so each stage of the clk path can carry a larger fan-out.
y1 and y2 keep equal 2-fin gate loads, so nothing on clk reaches ck or ckb. A 1.5 fF capacitor on
refin moved neither ck nor the ck - ckb spacing by 0.01 ps at any corner, so the second input gate
on refin costs ck nothing.

Two other layouts were tried first and dropped.

| clk path | clk - ck, tt | why it was dropped |
|---|---|---|
| a taper of four inverters from n2 | 16 to 25 ps | too slow: the ck path has only four light stages after n2 |
| a taper of three inverters from n1 | 1 ps with 112 fins | the load on n1 moved the ck - ckb spacing by 0.8 ps at tt, and with the input gate resized still by -0.7 ps at ss and +0.3 ps at ff |

## What the new driver gives

Measured with refbuf alone, ck and ckb loaded by 0.4 fF (which reproduces the whole deck's
refin-to-ck delay within 0.3 ps at every corner) and clk by 78.42 fF (the pins and the wire load).

| corner | clk - ck | refin to ck | ck - ckb spacing less 2 ns, landed refbuf | the same, new refbuf |
|---|---|---|---|---|
| tt | 0.28 ps | 42.76 ps | 1.01 ps | 0.81 ps |
| ss | 0.95 ps | 55.12 ps | 0.82 ps | 0.54 ps |
| ff | 0.04 ps | 33.68 ps | 0.85 ps | 0.70 ps |

The ck - ckb spacing moved by 0.2 to 0.3 ps because y1 and y2 now carry equal loads. Before, y1's
clk stage drove the clk buffer while y2's dummy drove nothing.

Where the taper was smaller, clk spread more over the corners. With 64 fins on clk (and 4, 6, 24
before it) clk - ck was 0.6, 1.9 and -0.1 ps at tt, ss and ff, under ck loads of 3 fF.

## The delay bench with the logic's pins

`signoff sim signoff/putbackpll.toml delay --corner C --out build/dev_clk` ran on 2026-12-21 on
the worktree's blocks, with the logic's pins on clk, fb and lk in every deck of the bench. "Landed"
is the CI rehearsal of 2026-12-21, 13:52 UTC. The ss and ff runs placed the window runs as in
delay-window-placement.md, before the window runs' longer step marks (STAGE_TAIL) were added. The tt run
had both.

| figure | tt landed | tt now | ss landed | ss now | ff landed | ff now |
|---|---|---|---|---|---|---|
| clk - ck, ps | -0.49 | 0.22 | -0.62 | 0.97 | -0.44 | -0.25 |
| divn, N = 20, ps | 27.71 | 47.21 | 37.31 | 68.02 | 20.44 | 33.30 |
| replica, ps | 56.75 | 80.40 | 78.75 | 114.77 | 41.71 | 57.44 |
| delta N = 20, ps | 8.02 | 3.17 | 6.48 | -0.44 | 7.33 | 4.26 |
| delta N = 28, ps | 6.22 | 1.29 | 3.89 | -3.87 | 6.80 | 3.50 |
| worst delta (r1_offset), ps | 8.02 | 3.17 | 6.48 | 3.87 | 7.33 | 4.26 |
| dead zone (r1_dead_zone), ps | 33.65 | 35.32 | 40.53 | 43.56 | 26.11 | 27.27 |
| lock window, ps | 43.24 | 41.85 | 50.58 | 50.29 | 34.74 | 34.55 |
| dead-zone margin, ps | 25.62 | 32.15 | 34.05 | 39.69 | 18.78 | 23.00 |
| window margin, ps | 35.21 | 38.69 | 44.10 | 46.42 | 27.41 | 30.28 |

Every r1 row is met at every corner. The replica's delay grew by 3 to 5 ps more than divn's
(tt: 23.7 against 19.5 ps), since the replica's input now follows clk's edge from the larger
driver. refd follows clk by 115 ps at ss, against 79 ps before. The helper is enabled a whole clk
cycle before divn's release (design review R24), so this does not reach the start.

At tt and ff the window runs now find no operating point with spicerun's first option set and
run on the second. A copy of the tt window deck, run as an operating point alone with the landed refbuf, failed in
the same way,
and converged once either the wire loads or the logic's pins were taken out. The cause was not
found.

## Power

clk's 78.4 fF switch at 250 MHz: C V f = 13.7 uA, or 9.6 uW at 0.7 V. refbuf alone drew 20.0 uA
at tt with that load and 5.8 uA with clk unloaded, against 1.8 uA for the landed refbuf with
0.6 fF on clk. That is 14 uW in all, against refbuf's budget of 0.3 mW. In power down, clk is
held high as ck is, and refbuf's leakage rose from 30 nA to 115 nA at ss, 125 C.

## The refd replica

fb carries the logic's 13 flop clock pins (6.02 fF). On divn's 4-fin output driver they delay fb
by about 20 ps. The pfd's refd replica copies divn's output stage, so refd now carries a 6.018 fF
capacitor, Cfbpins, the same load. It is an ideal capacitor with no cap_scale, because the decks
put the logic's pins on fb unscaled. Gate dummies sized to 6 fF at tt did not copy it. Against the
fixed capacitor they were 3.4 ps faster at ss and 2.3 ps slower at ff on the same driver.
tests/test_delay.py checks that Cfbpins equals the logic's pins on fb in bench/logic_pins.csv.

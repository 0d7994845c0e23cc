# skewcmp: the first cut decided against its input

What was run: the offset deck of bench/skewcmp.py (offset_deck, ideal held inputs) at tt, one
nominal comparator for each of B - A = -20, -2, +2 and +20 mV, in the first cut of
spice/skewcmp.sp. Its two auto-zeroed stages were plain 1-fin inverters, and the latch's outputs
drove a NAND latch directly.

What went wrong: sk read 0, 1, 0, 0, where a working comparator reads 1, 1, 0, 0. At +20 mV the
latch's inputs differed by only 4 to 6 mV, both stages sat far from their auto-zero points, and
the latch fell the wrong way.

Cause: there were two causes.

- Each side is its own chain of inverters, so a common step between A's held levels and B's is
  amplified as much as a difference. With a gain near 40 a stage, the common step that the
  plates' charge sharing leaves in the first cycles drove the second stage to a rail, where
  almost no difference reached the latch.
- The NAND latch loaded the two latch outputs unequally, by the state it held. With a small
  input, that difference in load decided the latch.

Fix: long sram diodes on each stage's output hold its gain near 8 (6 at ss, 9 at ff, from a
DC sweep of one stage), and an inverter buffers each latch output into a NOR latch, so the
latch sees equal loads. The same deck then read 1, 1, 1, 0, 0, 0 for -20, -2, -0.5, +0.5, +2
and +20 mV.

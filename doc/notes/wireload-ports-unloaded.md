# Wire loads: the ring's nodes and the nets between blocks carry none

## What was run

The wireload bench's vco part (bench/wireload.py, every wire load at 0.3 fF, the corner's own
temperature) at tt, ss and ff on 2026-12-21, each with `--compare` beside the same bench at
0.15 fF, on a copy of commit a1c15ec. The CI rehearsal of 2026-12-21 (05:12 UTC) ran the 0.3 fF part
again at every corner.

## What went wrong

Doubling the wire load made the ring faster, not slower, by 0.01 to 0.06 %: fmax 9.1868 against
9.1820 GHz at tt, 8.4267 against 8.4236 GHz at ss, 9.6382 against 9.6327 GHz at ff. A heavier load
on every net of the ring's path would slow it by several percent.

## Cause

Each block file puts {cw} on the nets inside it, but not on its ports. The ring's nodes p0, p1 and
p2 are ports of the vco, and carry no wire load. Neither do the sampler's vin, div2's clk, outbuf's
in, nor any net that spice/pll.sp draws between blocks. The small speed-up comes from the bias and
V-to-I nets, which do carry {cw}.

## Fix

Not made in this landing: a wire load on every port net changes every band's frequency, the trim
table and each figure that follows from them, and needs the vco, model and loop benches again at
every corner. The rows wire_fmin, wire_fmax and wire_band_overlap are met as measured, but they do
not see the ring's own wires, and the item stands in signoff/pending as wire-loads-on-ports.

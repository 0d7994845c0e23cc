# Wire loads on the nets between blocks

This note follows doc/notes/wireload-ports-unloaded.md, where doubling the wire load made the ring
faster, and records the fix of design review R23 with the logic's input pins of R21.

## What went wrong

Each block file loads only the nets inside it. The ring's nodes p0, p1 and p2, the sampler's input,
div2's clock, outbuf's input and every net that spice/pll.sp draws between blocks carried no wire
load. The vco figures therefore left out the ring's own wires, and the wireload bench at 0.3 fF saw
only the bias and V-to-I nets, which made the ring 0.01 to 0.06 % faster. The logic's input pins
loaded clk in the offset deck alone (2 fF), and fb in the divider deck alone (6.2 fF).

## Fix

spice/pll.sp puts `Cw_<net> <net> vss {cw}` on each of its 41 wires, the rails aside. cpo and help
join vctl through the 0 V sources that read the pump and helper currents, so the three names are one
wire and carry one load, on vctl. tests/test_nets.py fails on any wire of the file without its one
load, or with two.

The bench decks that stand for nets between blocks carry {cw} on them, and clk, fb, lk and sk carry
the logic's input pins from bench/logic_pins.csv as {clogic_clk}, {clogic_fb}, {clogic_lk} and
{clogic_sk}. A net that an ideal source holds gains nothing from a load, and the decks leave it
unloaded or say that its load is there for the record.

| Deck | Nets loaded with {cw} | Logic pins |
|---|---|---|
| bench/osc.sp (vco, divider and sampler oscillator runs) | refin, ck, ckb, clk, ib_*, vap, van, vbp, vbn, p0, p1, p2, q, fb, out | clk, fb |
| bench/loop.sp | through spice/pll.sp | clk, fb, lk |
| bench/settle.sp | refin, ck, ckb, clk, ib_*, holds, vctl, p0, fb, refd, lk | clk, fb, lk |
| bench/pump.py | ck, ckb, clk, ib_*, fb, refd | clk, fb |
| bench/skewcmp.py | ck, ckb, clk, ib_*, holds, sk | clk, sk |
| bench/divider.py | p0, q, rst, r0 to r2, fb (as before) | fb, now 6.02 fF without cap_scale |

The logic's pins are 78.27 fF on clk, far more than the 2 fF the offset deck used. refbuf's clk
driver must carry them, and the delay bench, which measures clk's edge against refd and fb, needs
them too.

## Results

The vco bench and the wireload bench's vco part at each corner's own temperature, on this
worktree's blocks. The landed figures are those of the CI rehearsal of 2026-12-21.

| Corner | Figure | Landed, 0.15 fF | Landed, 0.3 fF | Now, 0.15 fF | Now, 0.3 fF | Move at 0.3 fF |
|---|---|---|---|---|---|---|
| tt, 25 C | fmin, GHz | 4.3434 | 4.3440 | 4.3399 | 4.3372 | −0.06 % |
| tt, 25 C | fmax, GHz | 9.1820 | 9.1868 | 9.1694 | 9.1624 | −0.08 % |
| tt, 25 C | band overlap, % | 495.90 | 493.84 | 496.10 | 495.57 | |
| ss, 125 C | fmin, GHz | 4.4020 | 4.4024 | 4.3978 | 4.3941 | −0.08 % |
| ss, 125 C | fmax, GHz | 8.4236 | 8.4267 | 8.4105 | 8.4013 | −0.11 % |
| ss, 125 C | band overlap, % | 389.32 | 388.13 | 374.08 | 374.78 | |
| ff, −40 C | fmin, GHz | 4.1774 | 4.1782 | 4.1750 | 4.1732 | −0.04 % |
| ff, −40 C | fmax, GHz | 9.6327 | 9.6382 | 9.6221 | 9.6173 | −0.05 % |
| ff, −40 C | band overlap, % | 516.73 | 516.01 | 517.36 | 517.00 | |

The ring is now slower at 0.3 fF at every corner, which is R23's test. The 0.15 fF loads on the
ring's nodes slow it by about 0.14 % at tt. The band overlap at ss is 374 % against the landed 389 %,
still far above its limit of 30 %. At tt and 25 C the band nearest 6 GHz moves from 9 to 8 and the Kvco
chord error from 5.36 to 5.49 % (limit 6 %), so the trim table and the figures that follow from it
need the vco, model and loop benches again at every corner.

# vco: where the first cut's drift and Kvco spread came from, and the redesign

What was run: scratch oscillator decks in the helper's run folder (the vco, the bias block and
tap-inverter loads, 2 ps steps), at tt, ss and ff and at -40, 25 and 125 C, on the first cut's
topology and on each change below. Those decks are not kept. The redesigned block's figures come
from the vco bench (bench/vco.py) and are in the report of this change.

## Causes found

- The ring's reference current came from ib, a beta-multiplier current. That current rises with
  temperature, by about half from -40 to 125 C, and moves with the supply (its mirrors have no
  cascode, and the ss corner at 0.63 V leaves the output pmos little room). A ring whose frequency
  follows its current inherits both slopes.
- The MOS varactors (rvt, l = 160 nm) load the ring more when hot, because their channel forms at
  a lower gate voltage. With a flat current the ring slowed by several percent from -40 to 125 C
  from this alone. Replacing the bank with ideal capacitors in a scratch deck removed most of it.
- The degenerated V-to-I runs in weak inversion at the foot of the range, so its slope there is
  far below 1/R (see vco-vtoi-foot-curvature.md). How much of the ring's delay the starving devices
  set also differs with the process: at ss the inverters take a larger share, so the frequency
  follows the current less and Kvco is lower than at ff for the same current slope.

## What the redesign does

You will find these parts in spice/vco.sp:

| part | what it sets |
|---|---|
| Nrefd, Nreff, Rref, Nrefb | a fixed current of vgs over R, fed from ib and from a copy of the summed current, so ib's supply slope reaches it only in part; its vgs falls with temperature |
| Ndeg, Nfold, Nfoldc, Rtune | a flipped-follower V-to-I: Ndeg carries a small fixed current, so the tuning current is (vctl - vgs)/R down to 0.18 V; it rises with temperature |
| Rsupply | a current that grows with vdd, against a starved ring's fall with vdd |
| Nsum, Nsumc, Nvbn, Ncopy, Nvbp | the summing diode and the copies into the footer and header diodes, which feed the starving devices at x12.5 |
| stages | slvt headers of 2048 fins and rvt footers of 400, lvt inverters of 400 fins, so the starving devices set the edges at every corner |
| band bank | binary slvt varactors of 12, 24, 48 and 96 fins a node and a fixed 72-fin load |

The falling vgs of Nrefd offsets the rising tuning current, and the larger inverters and slvt
varactors make the ring's load nearly independent of temperature. Both ideal resistors scale as
1/R, so Kvco/f does not move with res_scale. The bank is binary instead of product-decoded:
eight switched and two fixed varactors a node and 16 bit-buffer devices. The whole block has 90
devices and 3 resistors, against 203 devices in the first cut. The
linear capacitance steps give frequency steps that fall from the fastest band to the slowest.

Power-down: the ring nodes and the header nodes are held at vdd, every reference branch is cut,
and no internal node is left without a conducting path.

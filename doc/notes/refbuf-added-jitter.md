# Reference buffer: its added jitter is over the 50 fs budget

Run: the model bench at ss through `signoff sim` on 2026-12-21, its new reference part
(bench/noise.py, reference_noise). The bench runs three reference cycles of refbuf on its loads in
use, with refin driven through 200 Ohm by edges of 50 ps. At the moment each node on ck's rising
path crosses vdd / 2, it holds the whole block at that moment's node levels and runs .noise for the
current noise into that node. The inner node of a stack is held through a choke, so that its
devices' noise still reaches the output through the stack. The white current noise, integrated over
the node's slewing time (from 10 % of its swing to the crossing) and divided by the node's charging
current, gives that node's share of ck's timing noise.

The architecture gives refbuf an added jitter of at most 50 fs rms. The bench finds 293 fs from the
block's own devices and 34 fs from refin's source resistance, at ss and 125 C.

| node | crossing after refin | slewing | current | from refbuf | from the source |
|---|---|---|---|---|---|
| n1 | 16.8 ps | 9.7 ps | 20.4 uA | 204 fs | 34 fs |
| n2 | 25.1 ps | 4.9 ps | 25.1 uA | 149 fs | 0 |
| rb | 33.4 ps | 4.7 ps | 28.7 uA | 102 fs | 0 |
| y1 | 41.2 ps | 4.5 ps | 41.4 uA | 68 fs | 0 |
| y1b | 48.8 ps | 4.2 ps | 50.3 uA | 70 fs | 0 |
| ck | 55.7 ps | 4.1 ps | 79.1 uA | 47 fs | 0 |

Cause: every node on the path is small (0.4 to 1.1 fF) and slews for 4 to 10 ps, so its kT/C-like
voltage noise is several mV against slopes of 40 to 70 mV/ps. The input gate is the worst. It
follows refin's 50 ps edge, so both of its devices conduct for about 10 ps while the net current
into n1 is only 20 uA.

A check with charge kicks (0.02 fC into n1 or y1b in separate runs of the same deck, a scratch
script not kept in the repository) moved ck by 0.57 of charge / current at n1 and 0.82 at y1b. The
move was almost flat over the slewing window and still 0.48 of it 5 ps before the window. The
estimate therefore reads the dominant node high by up to 1.75 and leaves out some of the time before
the window. The block stays over its budget either way, at about 200 fs.

A first version of the bench held every inner node firmly. That blocked the noise of mp1a, which
reaches n1 only through the power-down device mp1b in series, and read n1 at 251 fs. Letting that
node float instead gave 151 fs, but at a bias 35 % off the edge run's. The choke keeps both right.

In the loop the effect is small. Sampled once a reference period and passed through the closed loop,
the refbuf share is 0.092 to 0.097 ps and the source's 0.011 ps over N = 20 to 28 at ss. They move
the worst integrated jitter from 2.5519 to 2.5536 ps, once model/corner.py passes the shares on (the
figures here come from this run's blocks through that change).

Fix: not made here, since this task does not own spice/refbuf.sp. At a fixed input edge a stage's
jitter falls as one over the square root of its width, so the input gate and n2 need to be several
times wider. The other choice is to sharpen the edge before the first small node. Until then
refbuf's 50 fs stays open.

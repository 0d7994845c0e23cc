# cp: the solver's 1 GΩ shunts move the pump's offset by nanoamperes

What was run: `bench/pump.py` at tt with the repaired pump, held difference zero, out held at
0.18 V, vdd/2 and vdd − 0.18 V, and with pd = 1. A DC deck of the pump alone was run beside it.

## What went wrong

With the solver sets of `bench/spicerun.py` (rshunt = 1 GΩ from every node to ground) the pump
showed −0.6, −2.6 and −4.4 nA of offset, and −1.2 to −3.0 nA into out with pd = 1. The DC deck gave
−0.01 nA with pd = 1 at rshunt = 1 TΩ and −3.0 nA at 1 GΩ.

## Cause

The shunts draw a fraction of a nanoampere from every node. The pump's output branches carry
about 80 nA, and the self-cascodes' middle nodes sit in those branches, so each shunt there
moves the output directly. The out node's own shunt adds −vout / 1 GΩ. None of this exists in
silicon. The offset bench runs with the same shunts, so its static phase error carries an error of
about 0.3 ps from them.

## Fix

The pump bench adds `.options rshunt=1e10` after the solver set. The operating point still
converges at tt, ss and ff, and the shunt error drops tenfold. At 1e11 and 1e12 the operating
point of the deck (refbuf and bias) fails. The offsets are then 1.3, 0.1 and −0.8 nA at tt.

# sspd: power down left a static path through the load of x

What happened: an earlier sspd (x fed through 6k into a self-biased inverter) drew 16.6 uA at tt
with pd = 1 and p0 held low (scratch/pd_tt.sp, .op), although pd opened a pmos header.

Cause: with p0 low the tap drives x high; the current ran from x through the resistor into the
nmos of the self-biased inverter, which the pd header (pmos side only) does not cut. The tap itself
has no power-down device (its size is fixed to match div2's).

Fix: an nmos footer (12 fins, gate pdb) under every self-biased inverter, beside the pmos header.
With it pd = 1 draws 3.4 nA at tt and 34 nA at ss, 125 C (same deck, final sspd; the 10 uA of ib
still flows into its diode, fed by the bias block).

# sspd: Kpd spreads far more than +-10 % over corners

Target: Kpd about 0.3 V/rad of ring phase at N = 24, spread within +-10 % over corners (the
architecture's trim budget). Measured with the sliding-phase bench (scratch/mk.py: refbuf
clocks, a 30 ps-edge pulse through 100 Ohm into p0, its frequency set so the phase slides one ring
period over 32 reference cycles; Kpd is the slope of a cubic fitted to the held vap-van within
0.6 rad of the negative-slope zero, A and B samples together).

Versions tried, Kpd at tt / ss / ff (V/rad):

1. x sampled directly, 3-fin slvt transmission gates, 3 fF hold: 0.33 / 0.20 / (ff not run: the
   operating point failed, see sspd-ff-operating-point.md). ss -39 %.
2. x through a resistive ratio (6k into a 1-fin self-biased inverter), 4-fin switches, 1 fF hold:
   0.33 / 0.23 / 0.45. ss -31 %, ff +36 %. With res_scale = cap_scale = 1 at ff the figure was
   0.39 (16-cycle run), so about half of the ff rise came from the R and C spread (less
   filtering) and half from the devices; at ss the R and C spread gave only 5 % of the 30 %.
3. (kept) the tap loaded by a 4-fin self-biased inverter, no resistor: the tap works as an amplifier
   of gain about gm(tap)/g(load), a ratio of like devices at one bias; 4-fin switches, 1 fF hold.
   32-cycle runs: 0.265 / 0.206 / 0.329 (ss -22 %, ff +24 %). Halving the hold capacitor (0.5 fF) left the ss/tt ratio at 0.77, so the remaining spread
   is not the hold filtering; it is the tap and its load (ss is also 5 % lower in vdd, ff 5 % higher).

Not fixed. What is left to try: a gain set by a ratio that does not move with temperature (the ss
corner is at 125 C, ff at -40 C), or a Kpd measurement in the gain trim (the trim measures Kvco
only). The sampled input in this bench has fixed 30 ps edges; in the loop the ring's edges also
move with corner, which this bench does not show.

Measured again on the ring in use, with the repair that followed: sspd-kpd-on-the-ring.md.

# sspd: Kpd on the ring in use spreads more than the first cut's bench showed

## What was run

The sampler bench, bench/sampler.py, measures the characteristic on the transistor ring as it is
in use (see its docstring). You get the figures below from `characteristic(ctx, 24)` at each
corner and temperature. The candidate blocks were swapped in for the bank runs through its
`netlist` argument, and every candidate ran on the same oscillator runs.

## What went wrong

On the real ring the first-cut sampler spread far more than the first cut's pulse bench showed,
and most of the spread came with temperature.

| corner, temperature | ring edge (V/rad) | Kpd, first cut (V/rad) | Kpd, repaired (V/rad) |
|---|---|---|---|
| tt, 25 C | 0.436 | 0.202 | 0.238 |
| tt, -40 C | 0.458 | 0.226 | 0.237 |
| tt, 125 C | 0.383 | 0.176 | 0.219 |
| ss, 125 C | 0.395 | 0.155 | 0.202 |
| ss, -40 C | 0.480 | 0.207 | 0.217 |
| ff, -40 C | 0.426 | 0.236 | 0.248 |
| ff, 125 C | 0.410 | 0.211 | 0.253 |
| spread about the middle | +-11.3 % | +-20.8 % | +-11.3 % |

The ring edge is the slope of p0 at its rising mid-supply crossing per radian of the ring, at
N = 24. It is the vco's, and no sampler that follows the ring's edge can hold Kpd tighter than it
without taking it out.

## Cause

Three effects add up.

1. The ring's own edge. It is 16 % less steep at 125 C than at -40 C at tt.
2. The tap's speed. The tap and its rvt load sit near threshold at the mid level, so at ss and at
   125 C the tap's output lags the ring's edge. The DC gain of the first cut's tap and load holds
   within 1.2 % over tt, ss and ff and within -7 / +5 % with the temperature extremes. Most of
   the loss is in the dynamics.
3. The sampling instant. The switch turns off later or earlier with the level it carries. With
   the first cut's 4-fin switches this added 8 % to the held slope at tt and took 2 % off it at
   ss, measured against the slope of x itself.

## Fix, in part

The repaired block keeps the first cut's topology. The tap's load is now a 2-fin lvt diode beside
a 1-fin sram diode, and the replica copies both. The lvt diode gains strength with temperature
against the rvt tap, and the sram diode gains strength at ff, so the tap's gain rises where the
ring's edge falls. Switches of 1 fin and 0.25 fF hold capacitors load x less, which kept the tap's
edge at ss. The switches now stay closed in power down, so no hold node floats.

The repaired spread is +-11.3 %, against the target of +-8 %. ss at 125 C is the low end and ff
at 125 C the high end.

Versions tried at N = 24, with the spread over the seven points about the middle and Kpd at tt:

| version | spread | Kpd at tt (V/rad) |
|---|---|---|
| first cut (rvt 4-fin load, 4-fin switches, 1 fF) | +-20.8 % | 0.202 |
| two stages of rvt or slvt with diode loads | ss/tt 0.65 to 0.72 | 0.25 to 0.35 |
| nmos-only switches, fast or slow gate edge | ss/tt 0.75 to 0.77 | 0.27 to 0.30 |
| lvt 4-fin load, 2-fin switches, 0.5 fF | +-14.2 % | 0.141 |
| lvt 4-fin load, 1-fin switches, 0.25 fF, nand drive | +-12.5 % | 0.145 |
| as above with 4 sram fins | +-9.2 % | 0.128 |
| lvt 2 + sram 2 | +-11.4 % | 0.222 |
| lvt 2 + sram 1 (kept) | +-11.3 % | 0.238 |

The version with 4 sram fins came closest, at +-9.2 %, but at 0.128 V/rad it needs more than
twice the pump's Gm and doubles the pump noise referred to phase, so the kept version trades
2 % of spread for Kpd near the first cut's.

## What is left

Kpd within +-8 % needs the ring's edge taken out as well, by the vco or by a trim that measures
Kpd with Kvco. The 0.25 fF hold gives about 6.6 mV rms of kT/C on the held difference at 125 C,
about 0.9 ps a sample and about 0.2 ps inside a 10 MHz loop. The held difference moves by about
1 mV over the part of the hold that the bench reads.

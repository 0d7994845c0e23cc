# vco bench: one temperature run takes about six times its CPU budget

What was run: the vco bench (bench/vco.py) at tt, 25 C, on the first-cut spice/vco.sp, with two
ngspice runs side by side on the shared machine (load average 7 to 10 on 8 cores).
The budget is 10 core-minutes a corner, about 3 core-minutes for each of the three temperature
runs. One temperature run used 1055 s of CPU (17.6 core-minutes) and 1113 s of wall time at tt,
and 1171 s of CPU at ss (125 C), whose slope grid has seven runs rather than five.

| runs | what they read | simulated | largest step | wall |
|---|---|---|---|---|
| sweep_mid | 16 bands at 0.5 vdd, to 1e-3 | 17.8 ns | 1.60 ps | 191 s |
| sweep_lo | 16 bands at 0.18 V, to 1e-3 | 20.5 ns | 1.95 ps | 256 s |
| sweep_hi | 16 bands at vdd - 0.18 V, to 1e-3 | 17.1 ns | 1.60 ps | 230 s |
| five slope-grid runs | the bands at 5, 6 and 7 GHz, to 1e-4 | 27 ns | 2.1 to 2.55 ps | 267 s |
| nine drift runs | one band and control voltage, to 1e-4 | 13.5 ns | 2.60 ps | about 205 s |

Cause: a time point of the oscillator deck (bench/osc.sp, 363 devices of which 203 are in the
vco) costs 15 to 20 ms of CPU on this machine, and trap at a step of 2 ps or less takes 500 to 600
points a nanosecond. A reading needs the ring settled and two whole periods counted, about four to
six ring periods (0.7 to 1.0 ns) after a band step, and a fresh run settles for about 1 ns. The 48
points of the band table alone need about 55 ns, while 3 core-minutes buy about 15 ns.

Not fixed in the bench. What you can do, with what each saves in a temperature run:

| change | saves |
|---|---|
| the drift grid in the run at the corner's own temperature only (its figure is the same in all three) | 9 runs in two of three runs, about 20 % of a corner |
| the slope grid (chord error, local Kvco) at the corner's own temperature only | about 25 % in two of three runs |
| read all six ring edges of a period, so that a window needs about 2.2 periods rather than 3.3 | about 20 % |
| a smaller vco deck (the band bank has 203 devices) | in proportion to the devices |

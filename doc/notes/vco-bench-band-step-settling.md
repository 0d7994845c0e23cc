# vco bench: a band step leaves the ring unsettled for several periods

What was run: the vco bench (bench/vco.py) at tt, 25 C, on the first-cut spice/vco.sp. To keep
within its CPU budget the bench holds one control voltage a run and steps the band code through
the run, measuring each band after a short settling time (bench/vcosweep.py, `run_steps`).

What went wrong: three readings were off while the rest agreed with each other. The reference
is a run of that band alone (`frequencies`, 1.0 ns of settling) or, for band 12, the same band
read in code order.

| run | step into | settling | read | reference | error |
|---|---|---|---|---|---|
| bands in Gray order, 0.35 V | 12 (from 4, b3 flips) | 1.3 periods + 50 ps | 4.8774 GHz | 4.8726 GHz | 1e-3 |
| bands in code order, 0.35 V | 8 (from 7, all four bits flip) | 1.3 periods + 50 ps | 6.0712 GHz | 6.0412 GHz | 5e-3 |
| chord run, 0.35 V | 8 (from 5, a 17 % jump) | 3 periods + 100 ps | 6.0430 GHz | 6.0412 GHz | 3e-4 |

Cause: two things settle after a band step. The vco's bias nodes follow the ring's mean current
with a time constant of about 105 ps, so a large jump in frequency takes longer. A step that flips
a high band bit switches the large varactor cells through the band lines, whose weak buffers slew
for a few ring periods. A step from 7 to 8 runs 6 % fast, then 8 % slow, for three periods.

Fix: the bench now steps the bands in code order, so that each step is one band (about 5.5 %).
Each flipped bit above b0 adds 1.2 periods of settling, and a jump of more than one band gets
settling from the bias time constant. Each reading counts two or more whole periods, and its two
halves must agree within three times the accuracy asked (1e-3 for the band table, 1e-4 for the
chord and drift points). A reading that fails this runs again once with longer steps, and fails
the bench if it fails again, so that a redesigned band bank that switches more slowly is caught
rather than read wrong.

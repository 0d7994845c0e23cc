# Model bench: the filter's R, C1 and C2 came from its parameters, not from the netlist

## What went wrong

The model bench took the filter's R, C1 and C2 from the default values on the .subckt line of
spice/lf.sp and scaled them by the corner's res_scale and cap_scale. A slip in a device line, such
as C2 drawn with C1's parameter, left those defaults as they were, so the model went on with
0.5 pF and printed a loop that the netlist does not have. Every other block the model uses is
measured from the netlist at the corner.

## Fix

The bench now runs an .ac sweep of the lf cell from the corner's netlist, 1e5 to 1e9 Hz, with the
presets off and out held at vdd / 2, and fits a series R and C1 with C2 across them to the
admittance at out (filter_fit in bench/model.py). The model uses the fitted values, and the bench
prints them as filter_r_kohm, filter_c1_pf and filter_c2_pf. A fit whose rms misfit exceeds 2 %
fails the bench, since the filter is then not the network the model assumes. The design values on
the .subckt line still set the loop-gain window that the trim table aims at.

| run, 2026-12-20 | R, kOhm | C1, pF | C2, pF | misfit |
|---|---|---|---|---|
| tt, 21:28 UTC | 8.001 | 10.02 | 0.5018 | 0.06 % |
| tt with tests/faults/model-c2-drawn-as-c1.patch, 21:44 UTC | 8.003 | 10.02 | 10.00 | 0.03 % |

The 20 fF above 10 pF on C1 is most likely the junction capacitance of the four 480-fin preset
switches on the C1 node.
The .ac run takes less than a second. The tests in tests/test_model_bench.py check that the fit
returns R, C1 and C2 from their own admittance, tells C1 from C2, and fails on a garbled sweep.

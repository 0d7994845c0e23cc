# vco: a fixed band drifts more over temperature than its tuning can take (second review, case 2)

What was run: the loop bench's oscillator deck (bench/osc.sp, loads as in use, through
`Bench.osc` of bench/pll.py) at the tt process, 0.70 V, band 8, vctl = 0.35 V, with the model
header's temperature set to -40, 25 and 125 C, 2026-12-20.

| temperature | frequency |
|---|---|
| -40 C | 6.140 GHz |
| 25 C | 6.036 GHz |
| 125 C | 5.778 GHz |

The band's frequency falls 6.0 % from -40 to 125 C at a fixed control voltage. The same band's
tuning at tt is -9.9 to -11.4 % and +5.8 to +7.5 % about f(vdd/2) (the block's own runs, in the
spice/vco.sp header). A band chosen cold near mid-range therefore needs nearly all of the upward
tuning to stay locked as the chip warms, before any band-selection error (up to half a band step,
about 3 %, plus the count error); at ss the upward tuning is only +2.8 to +4.3 %. The case holds:
lock would be lost on warming.

Not fixed in this stage: the fix belongs to the vco (more tuning range, or less drift at a fixed
code, for example a bias whose current rises with temperature) and to the vco bench, which must
budget the drift at a fixed band over the full temperature and supply range and show per-band
tuning of at least that drift plus the selection error. Listed in signoff/pending
(review2-case2-band-drift).

Status after the redesign (vco-redesign-drift-and-kvco.md): the vco bench (bench/vco.py) at ss
on the redesigned block gave drift_pct = 2.885 over -40 to 125 C and vdd +-5 % together (band 7
at 0.3325 V), against 6.0 % over temperature alone here, and a least per-band tuning of 8.81 %.
The worst point is -40 C with vdd +5 %; 2.5 % is not yet met at ss.

# vco: tuning range short at ss, band steps above 6 % at ff

What was run: the vco bench (loads as in use) at tt, ss and ff, 16 bands x vctl = 0.18 V, vdd/2,
vdd - 0.18 V (tables in spice/vco.sp's header; decks in scratch/ made by mkbench.py/run.sh).

What is not met:
- ss (0.665 V, 125 C): tuning about f(vdd/2) is -5.0..-6.4 % / +2.8..+4.3 %, below the +-6.6 %
  target. Adjacent bands still overlap by >= 0.73 of a step, so every frequency in the span is
  reachable inside the usable range, but with less margin for drift than the plan assumed.
- ff (0.735 V, -40 C): 10 of the 15 band steps are 6.1-6.7 % (tt 4.7-5.9 %, ss 4.4-6.0 %).
- Kvco near 6 GHz spreads about 2.3x over corners (ss band 4 1.7-2.5, tt band 8 2.6-4.0, ff band 10
  4.0-5.7 GHz/V, upper/lower half of the range); the upper half is ~0.65 of the lower half.

Cause: the ring is current-starved from currents that scale as 1/R (ib/res_scale and the
degenerated V-to-I). At ff the fast devices leave the headers and footers in control (more starved),
so frequency follows current closely and the varactor share of the load is larger; at ss the slow
inverters take part of the delay, so the same current change moves the frequency less.

Tried: Rn 4 kOhm -> 3 kOhm (ss band 4 and ff band 10 only): ss -6.8 % / +4.4 %, ff -20 % / +12.5 %;
the upper half at ss barely moves (the top of the V-to-I is compressed, see vco-vtoi-headroom.md),
while ff grows. Not adopted.

Next steps that were not run: a V-to-I whose current is summed in a diode with more headroom (e.g.
a separate wide slvt diode for the vctl branch mirrored into vbp), and a fixed part of the ring
current that does not scale with 1/R, to narrow the ss/ff spread of Kvco and steps.

Status after the redesign (vco-redesign-drift-and-kvco.md): at ss the vco bench gave a least
per-band tuning of 8.81 % and band steps of 2.53 to 3.94 %; the fixed current and the tuning
current both scale as 1/R, which narrows the corner spread of Kvco/f.

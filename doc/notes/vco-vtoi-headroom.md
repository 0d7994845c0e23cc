# vco: V-to-I compressed at high vctl (no drain headroom)

What failed: the first V-to-I summed a fixed mirror of ib, a degenerated slvt NMOS on vctl (pulling)
and a degenerated slvt PMOS on vctl (pushing) into an rvt PMOS diode of 8 fins. A DC sweep (vi.sp in
the run folder, tt) gave 62, 77 and 86 uA at vctl = 0.18, 0.35 and 0.52 V: the slope fell by half at
the top, and the fixed mirror gave well under its nominal 120 uA. The ring frequency followed (band 0
tuned -6.5 % / +2.4 % about vdd/2).

Cause: the rvt diode needed vsg of about 0.55 V, so vbp sat near 0.15 V. The fixed NMOS and the
V-to-I NMOS (source near vctl - 0.2 V) ran out of drain voltage and entered triode as vctl rose. A
complementary PMOS branch cannot help: it needs vbp low, the NMOS branch needs it high.

Fix: the vbp diode and the headers are slvt (32 fins for the diode), which lifts vbp to about 0.4 V;
the PMOS branch was dropped and the NMOS V-to-I widened to 48 fins (small vgs) with Rn = 4 kOhm.
Band 0 at tt now tunes -11 % / +7.5 % about vdd/2.

Not fixed: the ring's frequency still rises less than linearly with current near the top of the
range, so the local gain in the upper half is about 0.65 of that in the lower half. A second rvt
branch that turns on above vdd/2 (tried: 24 fins, 3 kOhm) raised the tuning but left the top-end
compression, because vbp still falls as the current rises. Local Kvco within +-7 % of the chord is
not met.

Status after the redesign: the V-to-I is now a flipped follower whose resistor current is
copied into the footer diode (vco-vtoi-foot-curvature.md, vco-follower-switch-headroom.md). At ss
the vco bench gave a local Kvco within 9.3 % of the chord (kvco_chord_err_pct), still above 6 %;
the slope falls by about a tenth towards the top of the range.

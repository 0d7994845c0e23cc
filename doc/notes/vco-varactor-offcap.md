# vco: short MOS varactors gave too little band span

What failed: the band bank used MOS varactors of l = 40 nm (NMOS with its channel on the complement
line, PMOS with its channel on the true line, gates on the ring node). With cells sized for a
geometric 5.5 % step, the fastest band slowed a lot as the cells grew and the measured span stayed
near 2.0x instead of 2.23x; the fixed-point estimate put the fastest band near 5.9 GHz at tt.

Cause: an AC check (cv.sp in the run folder, 1 GHz, tt) gave an off capacitance of 22.6 aF a fin for
every length (overlap and fringe), against an on capacitance of 62-105 aF a fin at l = 40 nm over the
upper half of the swing. The off capacitance of the whole bank adds to the fastest band's load, so
the achievable span falls with the on/off ratio.

Fix: varactors of l = 160 nm (on 177-345 aF a fin over the upper half of the swing, off still
22.6 aF), with a fixed always-on varactor of the same kind setting the fastest band. The ideal band
capacitors with switches were not used: they spread with cap_scale (1.2 at ss, 0.8 at ff), which
widens the corner spread in the wrong direction at both ends of the range.

Note for layout: the model takes l = 160 nm as one gate; on the kit it would be drawn as a stack of
gates, whose extra source/drain regions are not in these figures.

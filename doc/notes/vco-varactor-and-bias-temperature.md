# vco: the varactor load and the bias current both move the band with temperature

What was run: scratch oscillator decks (vco, bias block, tap loads; not kept) at tt, ss and ff,
band 8 at vdd/2, at -40, 25 and 125 C and at vdd +-5 %, on each candidate of the redesign,
2026-12-20.

What went wrong:
- With the ring's current taken from ib (a beta-multiplier current), the band moved up with
  temperature at tt and ff and down at ss, and it moved with the supply, most at ss.
- With a current nearly flat in temperature, the ring slowed when hot, most at ss.

Cause:
- ib rises by about half from -40 to 125 C and follows vdd (the bias core's mirrors have no
  cascode, and at ss with 0.63 V the output pmos has little room).
- rvt MOS varactors invert at a lower gate voltage when hot, so the ring carries more capacitance.
  A candidate with the bank replaced by ideal capacitors moved less than 1 % at ss, against about
  8 % with rvt varactors.

Fix:
- The fixed current is vgs/R of a wide slvt device (Nrefd, Rref), fed partly from a copy of the
  summed current (Nrefb), so ib's slopes reach it only in part. Its vgs falls with temperature and
  offsets the tuning current's rise.
- slvt varactors, whose channel forms near the rails, and inverters of 400 lvt fins, whose gate
  load barely moves with temperature, reduce the load's drift.
- Rsupply adds a current that rises with vdd, because a starved ring slows as vdd rises.
bias.sp is unchanged: no temperature slope was needed on ib_vco.

# lf: first cut leaked 4.8 nA, burned 7.5 uA idle and set the presets 4 % narrow

First cut (ss, 125 C, scratch/lf_leak.sp and lf_settle.sp): a 1 kohm ladder with slvt header and
footer, T-switches with l=20n rvt inner devices and slvt outer devices.

- Leakage onto out + c1n with all presets low reached 4.8 nA at out = vdd - 0.18 V: the pmos inner
  devices (Vsg = -0.18 V there) of the 0.5 and 0.7 paths. Fix: inner devices l=40n (37 % less
  leakage per ohm of on-resistance, measured per fin), 1.5 x the fins. Now 3.9 nA at ss; the
  remainder is largely gate tunnelling (it is 2.6 nA at tt and 4.4 nA at ff, -40 C, at the top of
  each corner's range), so more fins would not lower it.
- Idle supply current 7.5 uA at ss: the ladder floats while off, and the slvt header, footer and
  outer switch devices leak through it. Fix: lvt header, rvt footer, lvt outer devices: 1.5 uA at
  ss, 50 nA at tt.
- Header and footer drops (12 to 14 mV each at ss with 0.67 mA in the ladder) made pre_hi - pre_lo
  0.384 x vdd instead of 0.4. Fix: wider header/footer and the ladder taps placed for exact levels at
  tt with the drops included; 0.398 x vdd at ss, 0.400 at tt, 0.401 at ff.

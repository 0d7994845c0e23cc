# cp: ib power-down switch starved the tail; the output turnaround gave a systematic offset

- A series nmos between the ib port and the ib diode (gate pdb = vdd) had only ~0.26 V of Vgs above
  the diode's 0.44 V, so it passed ~0.5 uA and the ideal 10 uA source in scratch/cp_dc.sp drove
  ib to 3.5 V. Fix: the power-down switch sits in the diode's source (full 0.7 V gate drive, ~2 mV
  drop) and the 1/2 copy Nt0 has a matching source switch at the same current density.
- With single l=40n mirror devices the offset (current into out at vap = van, code 8) was 23 / 11 /
  -1 nA at out = 0.18 / 0.35 / 0.52 V at tt. Cause: drain-voltage (DIBL) errors, mostly the vap-side
  turnaround Nyl (drain at ~0.5 V while its diode Nxl sits at ~0.2 V) and the outputs against their
  diodes. Fix: every mirror device after the first stage is a stack of two l=40n devices; offset
  10 / 4 / -1 nA at code 8 (tt).
- With fine fingers 12..15 the coarse joint at code 11 -> 12 (21/16 x 12/15 = 1.050 ideal) measured
  1.044. Fix: fine fingers 13..16, so every coarse joint is 1.066 or 1.083 ideal.

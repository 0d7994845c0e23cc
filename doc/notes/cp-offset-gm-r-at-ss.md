# cp: offset under mismatch, attempt 6 loses Gm at ss and moves the zero

This note records the sixth attempt at the pump's offset under mismatch. It brought the pump's
offset from about 71 mV to about 6.5 mV of held difference in sigma at tt and ss. Its Gm · R fell
11 % at ss, and its larger input pairs moved the static phase error's nominal by several ps, so
`spice/cp.sp` keeps the pump as it stood. The earlier attempts are in
`cp-offset-resistor-mirrors.md` and `cp-offset-cascoded-output.md`.

## The design

| stage | as it stood | attempt 6 |
|---|---|---|
| input pairs | 4 fins | 16 fins, dummies to match |
| tails | both pairs on the same two tails | B takes the two tails crossed |
| diodes dl, dr and mirrors cl, cr | self-cascodes, 60 + 14 and 16 + 21 fins | slvt over a 0.1 V source resistor, 120 + 30 and 35 + 46 fins |
| xl, xr to the output | self-cascodes, 9 output fins | self-cascodes over a 0.05 V source resistor, four times the fins, 36 output fins under 18 |
| devices | 84 | 76, and 18 more resistors |

With the tails crossed, a tail's error pushes A's current one way and B's the other, so it
leaves the pump's mean over a reference period. It still shows in A and in B alone, as a 250 MHz
ripple of about 20 nA on out.

## What was run

You ran `bench/pump.py` through the development harness on a copy of the project with this pump.
The bench now prints the offset of seeds 1 to 20 (the offset bench's draws, pump only) at vdd/2,
with A's pair on, with B's, and their mean, in mV over the static Gm at code 8. The ss run was
stopped after its mismatch figures, before the helper's decks.

| corner | Gm code 8 | Gm · R | steps | span | out at 0.18 V, vdd/2, vdd - 0.18 V | power | sigma A, B, mean |
|---|---|---|---|---|---|---|---|
| tt | 1.082 uS | 8.65e-3 | 1.100 to 1.113 | 4.77 | 1.05, -0.22, -1.21 nA | 16.2 uW | 15.9, 21.3, 6.3 mV |
| ss | 0.800 uS | 7.68e-3 | 1.100 to 1.117 | 4.84 | 7.73, 4.21, 0.97 nA | 14.8 uW | 13.8, 18.8, 6.5 mV |

The pump as it stood printed Gm 1.039 uS, steps 1.109 to 1.111, span 4.81, out at the three
levels 1.26, 0.14, -0.77 nA and 15.5 uW at tt, and Gm 0.865 uS (Gm · R 8.31e-3) at ss.

The sensitivity mode of the bench (`python3 bench/pump.py --sensitivity`) predicts 8.9 mV for the mean of
A and B at tt. The largest parts left are the output pair's lower halves (5.2 mV each), the four
input devices (1.5 mV each in the mean) and the turnaround (2.2 mV each).

## What went wrong on the way

- With 0.2 V on the first stage's resistors, the input pair ran out of drain voltage while g1 = 1
  took fins out of dl and dr. The g1 step came out at 0.93 x where 1.23 x was meant. A 0.1 V drop
  fixed it, with 30 switched fins where the ratio asks for 28 to make up 1.2 % lost in use.
- Larger input pairs lower Gm in use. The off pair's sources sit at vdd, and at each switch-over
  the tail first pulls their capacitance down before the pair conducts. With pairs of 24 fins Gm
  in use came out 11 % under its static value. Pairs of 16 fins bring it within 1 %.

## What fell short, and the cause

Gm · R at ss is 11 % under tt, against +-5 %. A one-off static deck (one pump at code 8, A's
pair on, inputs at vdd/2, 10 GOhm shunts, not kept) shows the same: Gm · R of 8.72e-3, 7.75e-3
and 8.75e-3 at tt, ss and ff, where the pump as it stood gives 8.37e-3, 8.35e-3 and 8.25e-3. Its
operating point at ss shows what moved, but not yet the whole cause.

- The slvt diodes of the first stage, alone over their resistor, sit at 27 mV of gate voltage at
  ss, under 4 Ut. The mirror cl then carries 20 % more than its 35/120 of dl. With lvt devices in
  the first stage (static deck only) Gm · R at ss is 6 % under tt.
- The rest of the loss is not placed yet. The mirror ratios from xl to the output hold within 1 %
  at ss. The input pair now runs at a quarter of its former density, in weak inversion, where its
  2/gm grows with temperature. That part of the pair's Gm does not follow 1/R, and is the next
  thing to check.

## The offset bench with attempt 6

You ran `python3 bench/offset.py --seeds 8` at tt on the copy (every block varied, 8 seeds).

| case | nominal | mean | sigma | \|mean\| + 3 sigma |
|---|---|---|---|---|
| N = 20, 0.18 V | -5.95 ps | -6.52 ps | 0.92 ps | 9.28 ps |
| N = 20, vdd/2 | -5.32 ps | -5.87 ps | 0.95 ps | 8.73 ps |
| N = 28, vdd/2 | -4.22 ps | -4.76 ps | 0.87 ps | 7.38 ps |

The sigma fell from about 9 ps (the offset helper's runs of the same seeds with the pump as it
stood) to under 1 ps, but the nominal sits at -5.3 ps at N = 20, where the helper's runs with the
pump as it stood gave -0.85 ps. The offset bench changed between those runs, so that comparison is
rough. The sampler bench's mismatch bank on the copy (two seeds) points at the pump's gates. On the
first sampler's hold nodes they move its held difference at the zero by 48.6 mV, against 13.7 mV
with the 4-fin pairs. At 0.21 V/rad and 6 GHz the extra 35 mV is about 4.3 ps. The p node tracks
the ring through its switch and the n node a static level, which is the likely reason a larger load
shifts the zero.

## What is left

A next attempt has to keep the pump's gate load on the hold nodes near today's, or balance it
between the p and n nodes, before it can use larger input pairs. It would also check the input
pair at the old pair's density (four times the tail current, a quarter of rdeg, mirror ratios a
quarter) and use lvt devices in the first stage. The output pair then carries the largest part. A
resistor under it takes headroom that the output needs at 0.18 V from each rail, and more fins slow
the mirror chain, so a chopped output stage or a lower standing current at the output against Gm
may be needed. The candidate block was kept in a run folder, not in the repository, and the table
above gives its sizes.

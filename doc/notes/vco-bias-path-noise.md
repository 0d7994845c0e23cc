# vco: the ring noise sum dropped the bias path, whose noise set the jitter

## What failed

The jitter row at ss read 2.66 ps against 4 ps, met. The model's ring noise (model/noise.py,
ring_phase_noise) summed each device's near-carrier term as |<h a>|^2 with a = sqrt(S) at each held
bias point, so every device's transfer into p0 counted as positive. A device of the shared bias
path moves headers and footers together. More current pushes charge into p0 through the header
while p0 rises (h > 0) and pulls it out through the footer while p0 falls (h < 0). Both advance
the phase, but with the sign dropped the two halves cancel in <h a>.

## The check that shows it

A DC transfer (ngspice tf) into p0 at each of the 12 held bias points gives a signed transfer for
vctl and for a 0 A source across each noisy device (bench/noise.py, ring_node_noise). Fed through
the sum as a source that all stages share, vctl's transfer must give the ring's Kvco from the
oscillator runs. The model bench fails beyond 10 % and prints the ratio as ring_isf_kvco_ratio.

At ss, N = 24, band 4 and vctl 0.2975 V, the sum with signs kept gave 3.867 GHz/V against the
measured 3.828 GHz/V (1.010). The same data with the sign dropped gave 0.879 GHz/V, 0.23 of it,
and a minus sign. The unit test tests/test_model_noise.py::test_ring_phase_noise_shared_source_keeps_its_sign
has h = h1 sin x and a transfer of sign(sin x). The dropped sign gives a near-carrier term of 0
against 9 (2 h1 / pi)^2 S / (2 pi f)^2.

## What the true sum gave

From the same .noise data, L(1 MHz) is -70.1 dBc/Hz with signs against -78.8 dBc/Hz without.
The jitter at ss became 6.98 ps (N = 26, the ring's share 6.93 ps). These runs took the other
blocks from tests/cases/blocks-ss.json, through a scratch script that was not kept (development
runs of 2026-12-23). Device by device at 1 MHz, the bias path set it:

| device | before, dBc/Hz | after, dBc/Hz |
|---|---|---|
| Nsum, the summing diode | -75.2 | -83.7 |
| Nvbn, the footer diode | -79.5 | -83.9 |
| Rref | -80.0 | -88.4 |
| Nfold | -80.1 | -88.9 |
| Nsumc | -80.7 | -84.9 |
| Nfoldb | -81.4 | -90.3 |
| Nfoot2, the largest stage device | -90.9 | -90.7 |

## Cause in the circuit

The bias path ran at about 450 uA at tt and copied its white noise into every footer and header,
x4 into the footer diode and then x12.5 and x12.8. A device's share of the ring's relative current
noise goes as 4 k T gamma (gm / I) / I of its own current. The summing branch at 27 uA (ss) and
the tuning branch at 9 uA, both in weak inversion, were thus worth far more than the stage
devices.

## Fix

The whole path upstream of the copies runs at eight times the current: fins x8, Rref, Rtune and
Rsupply divided by 8, and ib from the bias block's Nout4 at 80 uA. The footer diode, the copy and
the header diode carry three times the current, so the footers and headers sit at x4.2 and x4.3.
Every device keeps its current density, so the bias voltages, the frequency and Kvco stay as they
were. At ss and N = 24 the lock point moved from 0.2975 V to 0.2987 V and Kvco from 3.828 to
3.823 GHz/V. The vctl input grows from 0.6 fF to 5.0 fF, against C2 of 0.6 pF. The bias path draws
about 1.7 mA at tt (op of the held ring), against about 0.45 mA before, so about 0.9 mW more.

`make model CORNER=ss` then gave L(1 MHz) -76.4 dBc/Hz and jitter 3.3946 ps (the ring's share 3.29
ps, N = 26). It also gave Kvco from the impulse sensitivity at 1.011 of the measured one, bw 7.76 to
9.54 MHz, phase margin 62.46 deg, relock 856 ns and cold start 7.296 us (development run of
2026-12-23). This was the first of the three attempts allowed. The stretch row (3 ps) still
misses. The next largest terms are Nsum, Nvbn and Nsumc, and after them the stage devices.

The CI rehearsal of 2026-12-23, 20:38 UTC (.ci/run on a clean clone of a4a2961) held every row that
held before. It gave jitter 3.0494 / 3.3946 / 2.7690 ps and Kvco ratios 0.998 / 1.011 / 0.978 at
tt / ss / ff, power 2.99 mW at tt (2.09 before), and drift 0.686 / 2.966 / 1.357 % (0.594 / 2.882 /
1.289 before; ss stays pending).

## Cost

Each tf solves the operating point again, and the 12 transfer decks run about 800 of them. The
model bench took 52 core-minutes over the three corners in that rehearsal, against 41 before.
Starting the transfer decks on source stepping (gminsteps=0) took a deck of 40 tf runs from 3.0 s to
1.2 s at ss. It gave the same jitter and Kvco ratio at tt. In the CI rehearsal that followed, at
ff, source stepping failed at some points. ngspice then fell back on a transient operating point,
and one deck ran 32 minutes before it failed. The change was taken back, so the decks run on
spicerun's option sets as in the rehearsal of 20:38 UTC.
Two other ways were tried on one deck at ss and dropped. Nodesets from a first operating point
made ngspice crash (signal 11) in the tf runs, and .sens stopped with an internal error on the OSDI
devices.

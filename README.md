# putbackpll

putbackpll is the 6.0 GHz sampling-clock PLL for the data converters of a wireline transceiver: a
ring-oscillator sub-sampling PLL that multiplies a 250 MHz reference by N = 20, 22, 24, 26 or 28
(5.0 to 7.0 GHz in 0.5 GHz steps). A ping-pong sub-sampling detector compares the ring's phase with
the reference at both reference edges and a pulser-free transconductance pump drives a series-RC
filter, so in lock no divider is in the loop; a divider, a dead-zone PFD with a small helper pump and a
lock detector serve acquisition. It is a pre-layout design on the ASAP7 predictive FinFET models in
ngspice 45, 0.7 V +-5 %, -40 to 125 C, with a Python phase-domain model (model/) and SystemVerilog
control logic (rtl/). The requirements are the specification's; its
check is the locked limits file signoff/putbackpll.limits.toml.

## Block diagram

```
 refin ─[refbuf]─ ck, ckb ──────────────┬─────────────────────┐
  250 MHz through Rs, finite edges      │ clk ─► logic, pfd     │
                                        ▼                       ▼
 ring p0 ─►[sspd]─ vap,van,vbp,vbn ─►[cp]─ out ─┬─[lf]─ vctl ─►[vco]─ p0 p1 p2
   two T/H, A on ck, B on ckb     Gm = g[3:0]   │  R, C1 ∥ C2     band b[3:0]
                                                │                  │p0      │p1
                   [pfd] dead zone + helper ────┘   fb ◄─[divn]◄─[div2]◄┘   [outbuf]─► out, 50 fF
                    ▲ clk via replica of div path ─► refd       ÷(10+r)   TSPC ÷2
                    └── fb          [lockdet] fb inside refd ± w ─► lk
 [bias] beta multiplier ─► ib_* to sspd, cp, pfd, vco
 logic (SystemVerilog, clocked by clk): sequencer, band search, gain trim, lock/LOL, standby, registers
```

## Set-up on a fresh machine

    make loop        # the main job: the whole transistor loop at N = 24, CORNER=tt (or ss, ff);
                     # prints lock, spurs and power
    make test        # the tests of the measurement code, then the whole sign-off (what CI runs)

The project needs `signoff`, the sign-off tool of this workplace (on PATH, with ngspice 45, the ASAP7
models under $PDK_ROOT and Python 3 with NumPy, SciPy and pytest, which `make` installs from
requirements.txt). `make test` runs the tests under tests/ and then `signoff run
signoff/putbackpll.toml`. The last line that signoff prints is the verdict, and only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints.

`make loop` finds the band and control voltage for 6.0 GHz in an oscillator run on the loads in use,
checks a free run of the whole deck against it (design review R6), and then runs 600 ns of the
closed whole transistor loop, started with the ring about 20 ps early and with a 10 ps reference
step at 250 ns. It takes one to two hours a corner on one core and prints its progress as it runs.
Each corner writes to its own folder, build/signoff/loop.CORNER, so you can run two corners side by
side.

These are the whole runs of 2026-12-20, started at 21:00 UTC from a clean clone of commit 6349c80
(the blocks as they stand now), one core each beside other work:

| figure | tt | ss |
|---|---|---|
| band, pump code from the trim table | 9, 7 | 7, 9 |
| free run of the whole deck against the oscillator run (R6) | 0.108 % | 0.124 % |
| ring cycles in every reference period, last 32 periods | 24 | 24 |
| ring edge against ck, last 32 periods | -0.95 ps | -3.80 ps |
| phase drift and spread, last 32 periods | 0.05, 0.06 ps | 0.13, 0.19 ps |
| spur at 250 MHz and 500 MHz | -79.8, -66.7 dBc | -98.3, -79.5 dBc |
| power, every block | 2.105 mW | 1.583 mW |
| locked | 1 | 1 |
| time points, wall time | 183,620, 5794 s | 183,620, 5438 s |

At tt the 10 ps reference step peaked at 118 % of the step and settled within 10 % after 138 ns. At
ss the acquisition from 20 ps early had not settled when the reference stepped (the phase still
fell by about 0.5 ps a ns), so the step figures that run printed (37 % and 346 ns) do not describe
the step. Both runs ended with `make` reporting an error, because the whole run printed no
model_error_pct, which the loop bench's row model_match reads. The whole run now compares the
model with its own phase from the first reference edge on, with Kpd Gm read from the pump's
current after the step. Replayed on the saved waveforms of these two runs, with Kvco from the CI rehearsal's fit at each
corner in place of the oscillator run's curve, that comparison gives
6.0 % at tt and 17.7 % at ss against a limit of 20 %. `make loop` has not been run again since, so
the item stays in signoff/pending.

`make model CORNER=ff` measures the blocks at that corner (the sampler's characteristic at N = 20,
24 and 28, the pump's Gm per code, the ring's bands and local gain, the noise of the ring, sampler,
pump and filter) and prints the bandwidth, phase margin and jitter that the phase-domain model gives
after the gain trim at every N, and the cold start and relock of its reference-stepped mode, which
runs the control logic's algorithm (model/logic.py, a cycle-by-cycle copy of the RTL) around the
fitted blocks.

| command | what it does |
|---|---|
| `make standby CORNER=ss` | the model through standby and wake at +1 % and -1 % drift, every N, on the corner's fitted blocks (the last `make model` run's, else those of the last CI rehearsal in tests/cases/); prints each relock and the worst |
| `make logic` | the RTL bench: the reset test and every case of the reference-stepped mode replayed into the RTL in Icarus |
| `make wireload CORNER=tt` | the vco, offset, model and loop benches again with every wire load doubled, each figure beside its 0.15 fF value (about 215 core-minutes a corner) |
| `make delay CORNER=tt` | design review R1's delay bench: where fb sits against refd, the dead zone and the lock window |
| `make acquire` | the whole transistor loop at N = 28 acquiring from fb one ring period late (about 45 minutes at tt) |

## Control logic

The control logic (rtl/, top module putbackpll_logic) is synchronous SystemVerilog clocked by clk,
the buffered reference at 250 MHz. After reset it waits 32 cycles for the bias, searches the 16
bands with 64-cycle counting windows (divn at ÷10, so fb = f / 20), measures the ring's gain at
pre_lo and pre_hi with two 256-cycle windows each and takes the pump code g from the trim table,
presets the filter to pre_mid, and lets the PFD helper pull the ring in. Once lk has read 1 for 8
cycles in a row it powers up the sampler and pump with pair A alone (ben = 0), and after 64 more
such cycles it disables the helper, calibrates the A/B skew by a binary search of the ckb delay code
d (8 steps of 20 cycles, a majority of 16 skewcmp decisions each), sets ben = 1 and raises lock.
Acquisition times out after 256 cycles, and a second time-out searches the bands again. Four
misses of lk in a block of 64 cycles while locked set the sticky loss-of-lock bit and return to the
helper.

The divider needs its clock to be flushed: divn's reset is synchronous, and a twisted-ring counter
that powers up in one of its unused states (all seven flops equal, for one) divides by the wrong
ratio for as long as it is not reset (design review R19). So the sequencer holds div_rst with the
ring running in the first two cycles of every band step and trim window and through the wake's
preset, and a reset while the ring is off does nothing. r changes only on a clk edge at which
div_rst is high, and the preset before acquisition lasts at least two cycles, so that r changes
inside the reset. The sequencer enables the helper (pfd_en) in the last preset cycle, one clk cycle
before it releases divn, so that the helper sees that cycle's refd before the first fb (R24).

In standby (the sleep input or the CTRL register) the ring, sampler, pump and comparator are
powered down and the codes are held. A wake with valid codes and an unchanged N presets the filter
for 8 cycles with the divider in reset, checks the band in one window (it moves b by one when the
count is off by more than 2), presets for two more cycles with the divider in reset, the second with
the helper enabled, and starts the helper with ben = 1 and the held skew code. A
wake after an N write, or before the codes were ever valid, runs the cold sequence from the band
search.

| port | direction | function |
|---|---|---|
| clk | in | 250 MHz clock from refbuf |
| rst_n | in | reset, asserted low; asynchronous assert, released through two flops |
| sleep | in | standby request, two-flop synchroniser |
| fb | in | divider output, counted in its own domain |
| lk, sk | in | lock detector and skew comparator outputs, two-flop synchronisers |
| addr[3:0], wdata[7:0], we | in | register bus, sampled on the rising clk edge |
| rdata[7:0] | out | register read data, registered |
| b[3:0], g[3:0], d[7:0] | out | band, pump gain and ckb delay codes |
| ben | out | pump pair B enable |
| r[2:0] | out | divn ratio, ÷(10 + r) |
| pre_lo, pre_mid, pre_hi | out | filter presets |
| pfd_en | out | PFD helper enable |
| pd_vco, pd_sspd, pd_cp, div_rst | out | power-downs and divider reset |
| lock | out | lock flag |
| state[3:0] | out | sequencer state (as STATUS) |

| addr | register | read | write |
|---|---|---|---|
| 0 | CTRL | bit 0 standby | bit 0 standby; other bits must be 0 |
| 1 | N | the ratio in use, reset 24 | even 20 to 28; restarts at the band search |
| 2 | BAND | b | manual band, in standby or the error state only |
| 3 | GAIN | g | manual gain, as BAND |
| 4 | SKEW | d, reset 128 | manual skew code, as BAND |
| 5 | STATUS | state, lock (bit 4), sticky loss of lock (bit 5), sticky error (bit 6) | a 1 in bit 5 or 6 clears it; a write that sets any other bit is refused |
| 6, 7 | COUNT | last window's count, 11 bits | not writable |
| 8, 9 | DIFF | last trim difference, 12 bits | not writable |

A write that is not allowed (an odd or out-of-range N, a manual code while the loop runs, a
read-only address, a STATUS write with a bit other than 5 and 6) changes nothing and sets the sticky error bit. A trim whose count difference
falls where the table's code saturates ends in the error state with the same bit set; an N write,
standby or reset leaves it.

| state | code | state | code |
|---|---|---|---|
| RESET | 0 | SKEWCAL | 7 |
| BIAS | 1 | LOCKED | 8 |
| BAND | 2 | STANDBY | 9 |
| TRIM | 3 | WAKE_PRESET | 10 |
| PRESET | 4 | WAKE_BAND | 11 |
| HELPER | 5 | ERROR | 12 |
| SETTLE | 6 | | |

## How the sign-off judges each row

| bench | what it runs at each corner | rows |
|---|---|---|
| vco (bench/vco.py) | every band at 0.18 V, vdd/2 and vdd - 0.18 V on the loads in use, at -40, 25 and 125 C, each temperature once; at the corner's own temperature also the local gain in the bands at 5, 6 and 7 GHz and a fixed band over temperature and supply | fmin, fmax, band_overlap, and at each corner's own temperature vco_drift_*, vco_tuning_*, vco_kvco_chord_* |
| offset (bench/offset.py) | 20 fixed seeds of threshold mismatch (15 mV over the root of the fin count) on refbuf, bias, sampler and pump, N = 20 and 28, each at the pump code that the trim gives there, the pump output held at 0.18 V, vdd/2 and vdd - 0.18 V; each seed's zero found from the nominal die's current against phase, scaled by the seed's own Gm, in one or two runs; a seed whose pump current has no zero within 0.45 of a ring period fails the bench once every other seed's zeros are printed | static_phase |
| model (bench/model.py) | the block measurements above, the loop filter measured from its netlist, and the phase-domain model (model/) with the gain trim replayed from quantised counts | bw_min, bw_max, phase_margin, jitter |
| logic (bench/logic.py), tt only | the reset test, 44 cases of the model's reference-stepped mode (cold start at every N on the three corners' fitted blocks, standby and wake, changes of N, illegal writes, a trim that cannot succeed, duty 45 and 55 %, reset in every state, a cold start and a wake from an unreset divider) and 4 seeded random traces, replayed into the RTL in Icarus, every output compared each cycle; every trace is also checked against the divider's rules (r changes only inside div_rst, a window opens only after two cycles of reset with the ring running, the helper is enabled before the release) | logic_failures, logic_cases |
| wireload (bench/wireload.py) | the vco bench again with every wire load at 0.3 fF, at the corner's own temperature | wire_fmin, wire_fmax, wire_band_overlap |
| delay (bench/delay.py) | the tap, divider, clock and replica delays at N = 20 and 28 in the whole deck, started as the sequencer starts it (div_rst held two clk cycles with the ring running, pfd_en one cycle before the release, both from clk), and the pfd's dead zone and the lock window from the helper's charge and lk against a stepped fb | r1_offset, r1_dead_zone, r1_dead_zone_margin, r1_window_margin |
| divider (bench/divider.py) | div2 and divn on transistors, the ring's own p0 waveform on div2 and fb loaded with the pfd's, the lock detector's and the logic's gates; ten runs started by .ic in drawn states (every flop low, every flop high, the alternating pattern, seeded unused states), reset two clk cycles with the clock running and released as the sequencer releases them, r = 0 at 7 GHz and at the fastest band, r = 1 to 4 from unused states | divider_flush_failures, divider_flush_cases |
| loop (bench/pll.py) | a behavioural ring fitted to the whole deck's ring by two open-loop runs, a settling run of a fixed 328 ns with that ring and behavioural dividers and every other block on transistors (started 3 ps early at the fitted lock point, the reference stepped 10 ps at 10.5 ns, the length from the model's table in doc/notes/loop-settling-stop.md), then ten reference cycles of the whole transistor deck started in lock, 3 ps early and 3 ps late | locked_tt, locked, spur_250m, spur_500m, power, model_match |

The sign-off also plants two circuit faults and one logic fault, each in a copy of the project:
tests/faults/model-c2-drawn-as-c1.patch (the filter's C2 drawn with C1's value) must fail jitter
at ss, tests/faults/divn-reset-tied-off.patch (divn's reset inverter drawn on vss, so a drawn
state is never flushed) must fail divider_flush_failures, and
tests/faults/logic-skew-step-direction.patch (the skew calibration steps the ckb delay the wrong
way) must fail logic_failures. The rows wire_locked, wire_spur_250m, wire_spur_500m and
wire_static_phase are not run in CI (see signoff/pending): `make wireload` runs them.

The rows vco_drift_*, vco_tuning_* and vco_kvco_chord_* (design review R11 and R8, one row a corner
at its own temperature), the r1_* rows (R1) and the divider_* rows (R19) are the project's own;
every other row is the specification's. The gain trim's table, model/trim_table.csv, is generated
by model/make_trim_table.py from the model bench's block measurements at tt, ss and ff.

## Results

<!-- results: generated by tools/readme_results.py, do not edit by hand -->

Figures from the run named in each line (CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) unless said otherwise); worst over the corners that ran. Rows marked stretch gate nothing.

| row | limit | worst measured | at | run | status |
|---|---|---|---|---|---|
| fmin | at most 5 GHz | 4.4523 GHz | ss temp=-40 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt temp=-40, tt temp=25, tt temp=125, ss temp=-40, ss temp=25, ss temp=125, ff temp=-40, ff temp=25, ff temp=125 |
| fmax | at least 7 GHz | 8.4236 GHz | ss temp=125 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt temp=-40, tt temp=25, tt temp=125, ss temp=-40, ss temp=25, ss temp=125, ff temp=-40, ff temp=25, ff temp=125 |
| band_overlap | at least 30 % | 389.32 % | ss temp=125 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt temp=-40, tt temp=25, tt temp=125, ss temp=-40, ss temp=25, ss temp=125, ff temp=-40, ff temp=25, ff temp=125 |
| bw_min | at least 7 MHz | 7.909 MHz | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| bw_max | at most 14 MHz | 11.211 MHz | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| phase_margin | at least 50 deg | 56.24 deg | ff | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| bw_min_stretch | at least 8.5 MHz | 7.909 MHz | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | stretch; unmet |
| bw_max_stretch | at most 12 MHz | 11.211 MHz | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | stretch; met at tt, ss, ff |
| jitter | at most 4 ps | 2.5519 ps | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at ss |
| jitter_stretch | at most 3 ps | 2.5519 ps | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | stretch; met at ss |
| locked_tt | at least 1  | 1 | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt |
| locked | at least 1  | 1 | ff | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| spur_250m | at most -35 dBc | -74.24 dBc | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| spur_500m | at most -35 dBc | -68.8 dBc | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| power | at most 20 mW | 2.105 mW | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt |
| model_match | at most 20 % | 3.62 % | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| static_phase | at most 4 ps | - | - | - | pending: unmet: the offset bench (search from the nominal die's current shape, runs of 2026-12-21 on the committed blocks) finds no lock point for seed 10 at tt (N = 20 and 28), seeds 10 and 13 at ss (both N) and seed 10 at ff (N = 28), since the pump's offset under mismatch exceeds the current the detector can give within 0.45 of a ring period; it prints every other seed's zeros (from -14.5 to +24.3 ps at vdd/2) and exits non-zero with no figure; that offset is about 71 mV of held difference in sigma at tt (plan 3.2 mV), 98 % of the spread by the offset bench's apportioning at tt (pump 8.4 ps of sigma, sampler 1.0, refbuf 0.4, bias 0.2); six recorded attempts at the pump reached 6.3 mV (tt) but lost Gm x R at ss and moved the nominal through the larger pair's load on the hold node, so the pump as it stands is kept (doc/notes/offset-static-phase.md, cp-offset-resistor-mirrors.md, cp-offset-cascoded-output.md, cp-offset-gm-r-at-ss.md); the design work is the next issue's |
| relock | at most 1000 ns | 968 ns | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| cold_start | at most 10 us | 7.252 us | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| wire_fmin | at most 5 GHz | 4.4024 GHz | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| wire_fmax | at least 7 GHz | 8.4267 GHz | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| wire_band_overlap | at least 30 % | 388.13 % | ss | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| wire_locked | at least 1  | - | - | - | pending: not run in CI: the loop part of the wireload bench costs about 48 core-minutes a corner, which CI cannot afford beside the loop bench itself; make wireload runs it, and its run at tt on 2026-12-21 (03:13 UTC, a copy of a1c15ec) locked with spurs -76.4 / -71.9 dBc; ss and ff not run |
| wire_spur_250m | at most -35 dBc | - | - | - | pending: not run in CI: the loop part of the wireload bench, as wire_locked; -76.4 dBc at tt in make wireload's run of 2026-12-21, ss and ff not run |
| wire_spur_500m | at most -35 dBc | - | - | - | pending: not run in CI: the loop part of the wireload bench, as wire_locked; -71.9 dBc at tt in make wireload's run of 2026-12-21, ss and ff not run |
| wire_static_phase | at most 4 ps | - | - | - | pending: not run in CI: the offset part of the wireload bench, since static_phase itself stops on seeds with no lock point at 0.15 fF (above); make wireload runs it |
| logic_failures | at most 0  | 0 | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt |
| logic_cases | at least 20  | 49 | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt |
| setup_slack | at least 0 ns | - | - | - | pending: not built: the logic's OpenROAD flow comes with the stage after next |
| hold_slack | at least 0 ns | - | - | - | pending: not built: the logic's OpenROAD flow comes with the stage after next |
| route_drc | at most 0  | - | - | - | pending: not built: the logic's OpenROAD flow comes with the stage after next |
| gatesim_failures | at most 0  | - | - | - | pending: not built: the logic's OpenROAD flow comes with the stage after next |
| logic_power | recorded mW | - | - | - | stretch; pending: not measured |
| vco_drift_tt | at most 2.5 % | 0.63 % | tt temp=25 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt temp=25 |
| vco_drift_ss | at most 2.5 % | 2.884 % | ss temp=125 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | pending: unmet: a fixed band near 6 GHz moves 2.885 % at -40 C and vdd +5 % (tt 0.63 %, ff 1.32 %); three recorded attempts on 2026-12-20 did not beat it, since every bias retune that took ss under 2.5 % pushed ff to 4 to 6 % (doc/notes/vco-attempt-vtoi-foot-sink.md, vco-attempt-slvt-ring.md, vco-attempt-nmos-slvt-ring.md); the ring needs a temperature slope that depends on the process |
| vco_drift_ff | at most 2.5 % | 1.319 % | ff temp=-40 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at ff temp=-40 |
| vco_tuning_tt | at least 8 % | 12.07 % | tt temp=25 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt temp=25 |
| vco_tuning_ss | at least 8 % | 8.81 % | ss temp=125 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at ss temp=125 |
| vco_tuning_ff | at least 8 % | 13.93 % | ff temp=-40 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at ff temp=-40 |
| vco_kvco_chord_tt | at most 6 % | 5.36 % | tt temp=25 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt temp=25 |
| vco_kvco_chord_ss | at most 6 % | 9.22 % | ss temp=125 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | pending: unmet: the local Kvco departs from the preset chord by 9.3 % at ss (125 C) against 6 %; met at tt (5.4 %); of three recorded attempts on 2026-12-20 the best reached 4.7 / 7.6 / 1.6 % at tt / ss / ff but raised the drift to 3.3 % at ss, and was not adopted (doc/notes/vco-attempt-vtoi-foot-sink.md, vco-attempt-slvt-ring.md, vco-attempt-nmos-slvt-ring.md) |
| vco_kvco_chord_ff | at most 6 % | 15.39 % | ff temp=-40 | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | pending: unmet: the local Kvco departs from the preset chord by 15.4 % at ff (-40 C) against 6 %; the same three attempts as vco_kvco_chord_ss |
| r1_offset | at most 15 ps | 8.02 ps | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| r1_dead_zone | at least 25 ps | 26.11 ps | ff | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| r1_dead_zone_margin | at least 10 ps | 18.78 ps | ff | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| r1_window_margin | at least 10 ps | 27.41 ps | ff | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| divider_flush_failures | at most 0  | 0 | tt | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |
| divider_flush_cases | at least 10  | 10 | ff | CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s) | met at tt, ss, ff |

The loop bench (bench/pll.py) at each corner, N = 24, from the same run (CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500, make test, 2820 s)):

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| band found by the oscillator run |  | 9 | 7 | 8 |
| pump code from the trim table |  | 7 | 9 | 6 |
| trim count difference |  | 125 | 101 | 143 |
| fit: vctl at N x 250 MHz | V | 0.37301 | 0.31470 | 0.35594 |
| fit: ring gain there | GHz/V | 4.3589 | 3.7555 | 4.8168 |
| fit: whole deck against the oscillator run (R6) | % | -0.107 | -0.123 | -0.135 |
| settling run: settled |  | 1 | 1 | 1 |
| settling run: phase drift, last periods | ps | 0.287 | 0.268 | 0.057 |
| settling run: ring edge - ck | ps | -0.919 | -3.806 | 0.246 |
| settling run: 10 ps step peak | % of step | 120.0 | 110.2 | 130.2 |
| hand-over frequency error (R16) | ppm | -2.2 | -0.1 | -4.0 |
| ten cycles, ring 3 ps early: correction sign right |  | 1 | 1 | 1 |
| ten cycles, ring 3 ps late: correction sign right |  | 1 | 1 | 1 |
| locked |  | 1 | 1 | 1 |
| spur at 250 MHz (ten cycles) | dBc | -74.24 | -79.30 | -81.19 |
| spur at 500 MHz (ten cycles) | dBc | -68.80 | -76.08 | -83.35 |
| power, every block (ten cycles) | mW | 2.105 | 1.583 | 2.815 |
| model against the settling run | % | 3.14 | 3.62 | 2.85 |
| settling run: time points |  | 100382 | 100382 | 100382 |
| settling run: wall time | s | 1402 | 1367 | 1416 |
| whole bench: wall time | s | 1999 | 1822 | 1888 |

<!-- end of results -->

## Repository

| path | what |
|---|---|
| spice/BLOCK.sp | the eleven leaf blocks, one hand-written subcircuit a file, ports in the architecture's order: bias, refbuf, sspd, cp, lf, vco, div2, divn, pfd, lockdet, outbuf |
| spice/pll.sp | the top level, included by the benches (never listed as a cell) |
| bench/vco.py, bench/vcosweep.py, bench/osc.sp | the vco bench and its oscillator runs on the loads in use |
| bench/offset.py | the static phase bench |
| bench/divider.py | the divider bench: div2 and divn flushed from drawn states (design review R19) |
| bench/delay.py | design review R1's delay bench |
| bench/model.py, bench/sampler.py, bench/pump.py, bench/noise.py | the model bench and its block measurements |
| bench/pll.py, bench/loopmeasure.py, bench/loop.sp, bench/settle.sp, bench/behavioural/ | the loop bench: fit, settling run, ten transistor cycles, and the whole run of `make loop` |
| bench/benchlib.py, bench/spicerun.py | the corner's context, deck writing and ngspice runs shared by the benches |
| model/ | the phase-domain model: loop equations, trim replay and table, noise by source |
| tests/ | tests of the measurement code on synthetic signals (inputs in tests/cases/) |
| signoff/putbackpll.toml | the sign-off configuration (cells, benches, the project's own rows), including the locked limits |
| signoff/pending | what is not met or not built yet, with its reason |
| doc/design_review.rst | the review table: each design-review finding with its test, figure and status |
| doc/notes/ | one note a design failure met on the way, with its cause and fix |
| tools/readme_results.py | writes the README's results tables from a sign-off run's folder |

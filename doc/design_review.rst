putbackpll design review table
==============================

Use this table to follow each finding of the design review (putbackpll design review of the
plan, findings R1 to R29) to the change it made in the design and to the test or run that shows
the change works. Findings R10, R11 and R12 carry cases 1, 2 and 3 of the second review of the
plan. The architecture marks the items of the plan that the findings changed.

The severity says what a finding does to a binding row of the specification if you leave it
unfixed:

* **high**: the row fails.
* **medium**: the row keeps little margin, or its check can pass on a wrong figure.
* **low**: no binding row moves.

Each figure names the run that made it and says whether it comes from the schematic or the model.
Until its test has run, a figure reads "not yet run" and its status "open".

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 20 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - R1
     - N = 20 and 28 at any corner, at cold start or wake. div2 followed p1 while the sampler read
       p0, so fb sat 24 to 67 ps from the sampled crossing. The helper fired every cycle, lk stayed
       0 at N = 20, and N = 28 could lock one ring period off.
     - high
     - div2 is clocked from p0 through a tap inverter equal to the sampler's, and every ring node
       drives the same tap load. refd comes from a replica of tap, div2 stage, divn flop and
       buffer. The dead zone and the lock window come from resistor-into-gate delays. The sampler
       and pump start only after lk reads 1 for 8 cycles, and the helper stops once locked.
     - The loop bench's whole transistor run prints the net helper charge a reference cycle, lk
       at each refd edge and fb against refd over the last 32 periods. A delay bench sums tap,
       replica, divider and clock delays at N = 20 and 28 against the dead zone and the window.
       Model acquisition from 16 start phases, and a transistor acquisition at N = 28 started
       one ring period off.
     - Schematic, the first stage's whole-run loop bench on the first-cut blocks, CI rehearsal
       of 2026-12-20 before this stage, tt / ss / ff. Net helper charge
       −0.004 / +0.012 / −0.004 fC a cycle, lk = 1 at every refd edge, fb − refd 4.6 / 4.0 /
       5.3 ps. Delay bench (bench/delay.py, schematic, chain deck driven in the sequencer's
       order, CI rehearsal of 2026-12-21, 13:52 UTC): fb − refd at most 8.02 / 6.48 / 7.33 ps at
       tt / ss / ff, dead zone 33.65 / 40.53 / 26.11 ps, dead-zone margin 25.62 / 34.05 /
       18.78 ps, window margin 35.21 / 44.10 / 27.41 ps. Model, reference-stepped mode on the CI
       rehearsal's blocks of 2026-12-20: 32 of 32 starts lock on the aligned edge at N = 20 and
       28 at every corner, but the hand-over margin at ss and N = 28 is 5.6 ps against 10 ps.
       ``make acquire`` at tt (240 ns, fb one ring period late): locked on the right edge,
       fb − refd 6.3 ps at the end, not fully settled.
     - met in lock and in the delay bench at tt, ss and ff; open (hand-over margin at ss)
   * - R2
     - ff with Kpd +20 % and the code rounded up (14.9 MHz), and ss with the count error the other
       way. A 256-cycle window over 0.21 V held only 11 to 13 counts of difference.
     - high
     - The nominal gain sits at the window's geometric centre, with code steps of at most 1.10 ×.
       divn divides by 10 while counting. Two 256-cycle windows a preset at 0.30 and 0.70 of vdd
       are summed. The table is indexed by N and the count difference, and the model uses the
       local Kvco at lock.
     - ``make model`` at tt, ss and ff replays the trim from quantised counts at seeded fb phases,
       with Kpd at the ends of its measured spread. Bandwidth 7 to 14 MHz and phase margin
       ≥ 50° at every N. The model's tests check the count quantisation and the table's edges.
     - Model, model bench, CI rehearsal of 2026-12-20, 18:45 UTC (.ci/run on a clean clone). After the trim, bandwidth 8.74 to 11.25 MHz (tt), 7.93 to
       10.43 MHz (ss) and 9.71 to 11.12 MHz (ff) over N = 20 to 28 and Kpd at the ends of
       its measured spread, phase margin at least 61.1 / 63.0 / 56.2 degrees.
     - met at tt, ss and ff (each at its own temperature)
   * - R3
     - ss, an N whose target falls between two bands, band search one count off, then standby
       with +1 % drift. Lock needs vctl outside the pump's linear range, where Gm collapses.
     - high
     - The usable range is 0.18 V to vdd − 0.18 V for the pump, the helper and the vco bench.
       Per-band tuning is at least ±6.6 % about f(pre_mid) inside it, Gm about 1.05 µS, band steps
       at most 6 %, and the span covers 5 to 7 GHz with 8 % margin at every corner and
       temperature (R and C spread with the process as the corners pair them) and at the crossings
       that the vco bench runs. The binary bank that spans the crossings has a top step of up to
       10.8 %.
     - The vco bench over the usable range at the three temperatures of every corner and at the
       crossings (ss with R and C at −20 %, ff at 0.665 V with R and C at +20 %, tt cold with
       R and C at −20 %). Model relock with the worst band residual, ±1 % drift and the pump's
       range modelled.
     - Schematic, vco bench, CI rehearsal of 2026-12-23, 22:40 UTC (.ci/run on a clean clone of
       0ea9715). At the corners' own R and C, span 3.03 to 10.65 GHz, per-band tuning at least
       8.82 % (ss, 125 C), band steps at most 10.78 % (ff), overlap at least 143 % of a step.
       At the crossings, fmin at most 4.41 GHz, fmax at least 7.58 GHz and band steps at most
       10.84 % (ff, 0.665 V, 125 C, R and C at +20 %). Model, ``make
       standby`` on the CI rehearsal's blocks (2026-12-21): relock at most 972 ns with the
       lock point 20 mV inside the range and 1 % drift toward it; whether vctl stays inside the
       range is not printed.
     - met (span, tuning, overlap, relock), open (band steps over 6 %, vctl range in the relock)
   * - R3, crossings
     - Slow devices, R and C −20 %: fmin 5.87 GHz. Fast, 0.665 V, +20 %: fmax 6.88 GHz.
     - high
     - Bank doubled, fixed load 40 fins.
     - fmin, fmax, band_overlap at the crossings.
     - Schematic, CI rehearsal 2026-12-23, 22:40 UTC: 4.41, 7.58 GHz.
     - met
   * - R4
     - Standby at any N with ±1 % drift. A 20 µA helper gives a time constant of 210 to 233 ns,
       so relock takes 1.25 to 1.4 µs.
     - high
     - The helper carries about 60 µA. divn's reset is released on the clk edge that enables the
       helper, so fb starts aligned. The relock design target is 0.8 µs.
     - ``make standby`` at N = 20 and 28, ss and ff, ±1 % drift, lock vctl at a band edge.
       Relock within 800 ns.
     - Model, ``make standby`` (reference-stepped mode, every N from 20 to 28) on the CI
       rehearsal's blocks of 2026-12-20, run on 2026-12-21. Worst relock 768 / 972 / 652 ns at
       tt / ss / ff, with the lock point 20 mV inside the usable range and 1 % drift toward it.
     - open at ss (800 ns target); the relock row's 1 µs holds
   * - R5
     - Locked at N = 20, a write of 28. N written in standby, or standby during band search.
       Acquire had no time-out, and a band re-search skipped the trim.
     - high
     - An accepted N write restarts at band search and trim. A wake with a changed N or with codes
       never validated runs the cold sequence. Acquire times out after 256 cycles and two
       time-outs search the bands again. Loss of lock counts only while locked.
     - RTL and model cases 20 → 28 and 28 → 20 while locked, N written in standby, standby during
       band search and a ring held off-band. Each ends locked within the cold-start limit with a
       cold start's codes.
     - Logic bench (bench/logic.py, RTL in Icarus against the model, run of 2026-12-21): cases
       change_n20_to_n28, change_n28_to_n20, n_written_in_standby, standby_in_band_search and
       ring_off_band each end locked with a cold start's codes; 0 mismatching cycles in 47 cases.
     - met
   * - R6
     - fmin, fmax, band overlap and the model's Kvco at every corner. An unloaded ring runs about
       one band step fast, so fmax passes on the bench and misses 7.0 GHz in the product.
     - high
     - The oscillator deck holds vco, bias, refbuf, sspd, div2, divn and outbuf with its 50 fF,
       clocked as in use, and sweeps only the usable range.
     - The loop bench compares the oscillator run's frequency with the whole loop deck's
       free-running frequency at the same band and vctl, within 1 %. The vco bench runs on the
       same loads.
     - Schematic, loop bench, CI rehearsal of 2026-12-20, 18:45 UTC (.ci/run on a clean clone).
       The whole deck's free-running ring against the oscillator run on the loads in use:
       -0.108 / -0.123 / -0.143 % at tt / ss / ff. The vco bench runs on the same loads.
     - met
   * - R7
     - Lesser findings on the reference point and the N of the static phase error, the block
       ports, unsynchronised inputs, a numerical spur floor near −45 dBc under trapezoidal
       integration, and the ring's share of jitter at 125 °C.
     - medium
     - Phase zero at the sampler's ck, with the offset bench at N = 20 and 28 holding lf and pfd.
       Ports as the architecture's block table. lk, sleep and rst_n are synchronised. The jitter
       design target is 2 ps.
     - The offset bench at N = 20 and 28 with lf and pfd. The loop's spur figures once with the
       time step halved. The logic's synchronisers and input constraints.
     - not yet run
     - open (offset bench, halved-step spurs, input constraints with the flow); the
       synchronisers of lk, sk, sleep and rst_n are in the RTL
   * - R7, ring noise
     - ss: the ring noise sum dropped the bias path's sign, 6.98 ps.
     - high
     - Signed transfers; bias path at 8 x current.
     - Kvco from the sum, 10 %.
     - Model, CI rehearsal 2026-12-23, 20:38 UTC: 3.39 ps, ring 3.29.
     - met at 4 ps; open at 2 ps

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 20 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - R8
     - N = 24, pump code 8. Kpd · Gm · R · Kvco runs from 0.32 to 2.42 of tt (× 7.6) while the 16
       codes span × 2.8. At ss the loop was still settling 350 ns after a 10 ps step.
     - high
     - The trim takes out Kvco only, so the codes span it in steps of 1.09 to 1.12 ×. What the
       trim cannot see is held by design: Kpd within ±8 %, Gm · R within ±5 %, local Kvco within
       ±6 % of the chord.
     - The model bench prints the untrimmed and trimmed product, the bandwidth and the phase
       margin at every N, at tt, ss and ff and at both temperature extremes. ``locked`` at every
       corner.
     - Model and schematic, CI rehearsal of 2026-12-20, 18:45 UTC (.ci/run on a clean clone). Trimmed product 0.92 to 1.07 of nominal at every N and
       corner. Pump codes every step 1.108 to 1.111 x, span x4.8, Gm x R within 1.5 %
       (pump bench, development runs). Kpd 0.182 to 0.193 V/rad over N at ss. Local Kvco
       against the chord 5.4 / 9.2 / 15.4 % at tt / ss / ff. At the other temperature extremes
       (model bench, development runs of 2026-12-20 at tt -40 and 125 C, ss -40 C and ff
       125 C, doc/notes/model-temperature-extremes.md): product 0.87 to 1.49 untrimmed and
       0.93 to 1.22 trimmed, bandwidth 8.53 to 12.65 MHz, phase margin at least 56.9 degrees,
       so every binding limit holds there and only the 12 MHz stretch is missed (ff, 125 C).
     - met in bandwidth and phase margin at tt, ss and ff and at the temperature extremes; open
       (Kpd spread, chord at ss and ff)
   * - R9
     - Every landing. 600 ns of the whole deck is 183,610 time points at about 20 ms each, so a
       corner takes 65 minutes and CI 69, against an aim of 30.
     - medium
     - In CI a settling run with a behavioural ring and dividers fitted at that corner and every
       other block on transistors, then ten reference cycles of the whole transistor deck started
       in lock. ``make loop`` keeps the whole run for the user. Each bench has a CPU budget.
     - The loop bench prints each run's time points and wall time. The CI log shows the whole
       run's wall time on a clean clone. ``make loop`` at tt is recorded against the settling run.
     - Loop bench, CI rehearsal of 2026-12-20, 18:45 UTC (.ci/run on a clean clone). Settling run 122,414 time points in 2095 / 1979 / 1971 s at tt / ss
       / ff, ten-cycle runs 14,558 points in about 500 s each, whole bench 3019 / 2732 /
       2785 s. CI took 3741 s. In the CI rehearsal of 2026-12-20, 23:53 UTC, the whole
       bench took 3238 / 3050 / 3044 s and CI 4708 s, the planted fault's runs included. The whole 600 ns run of ``make loop`` of 2026-12-20 (README,
       Results): 183,620 time points in 5794 s (tt) and 5438 s (ss), locked at both. A
       settling run that stops once settled found no operating point at ff and was taken back
       (doc/notes/loop-settling-stop.md).
     - built; open (CI over its 30-minute aim)
   * - R10 (case 1)
     - refin at 51 % duty moves ckb's rising edge 40 ps against ck (refbuf, tt). The loop settles
       20 ps from ck, the detector gain falls to about 0.73 and a 250 MHz spur of about −38 dBc
       appears. Every bench ran at exactly 50 %.
     - high
     - A skew calibration uses the ring as ruler. It locks on A alone, compares B's held
       difference in a clocked comparator (skewcmp), searches a ckb delay trim in refbuf, and then
       enables B. Accepted refin duty is 45 to 55 %. R14 and R18 revise this fix.
     - The offset bench and the loop's settling run at refin duty 45 % and 55 % with the
       calibrated code, as rows of the project's own configuration. The model's
       reference-stepped mode runs the calibration.
     - Model and RTL, logic bench of 2026-12-21: the calibration at refin duty 45 % and 55 %
       (cases duty45_n28_tt, duty55_n22_tt, duty47.5_n20_ff) leaves B within 2 ps of A. The
       transistor runs wait for the refbuf trim and the pump's ben port, which are not in this
       landing.
     - open (transistor runs)
   * - R11 (case 2)
     - Band 8 at vctl = 0.35 V, tt process, runs at 6.140 / 6.036 / 5.778 GHz at −40 / 25 /
       125 °C. That drift of 6.0 % meets +5.8 to +7.5 % of upward tuning at tt and +2.8 to +4.3 %
       at ss, so a band chosen cold loses lock as the chip warms.
     - high
     - At a fixed band and vctl the frequency moves at most ±2.5 % over −40 to 125 °C and ±5 %
       supply, for example through a bias current with a temperature slope. Per-band tuning is at
       least ±8 % about f(pre_mid) inside the usable range at every corner.
     - The vco bench prints the drift of each band over temperature and supply and the per-band
       tuning (vco.drift_pct and vco.tuning_pct, rows of the project's own configuration). Model
       relock with the worst residual plus the drift.
     - Schematic, vco bench, CI rehearsal of 2026-12-20, 18:45 UTC (.ci/run on a clean clone). Drift of a fixed band near 6 GHz over -40 to 125 C and
       vdd +-5 %: 0.63 / 2.88 / 1.32 % at tt / ss / ff. Per-band tuning at least 12.07 /
       8.81 / 13.93 %.
     - open (drift at ss; the model's relock runs with 1 % drift, not the bench's), met
       (tuning)
   * - R12 (case 3)
     - The pump alone at code 8 gives 11.3 / 4.8 / −1.3 nA of offset at 0.18 V, vdd/2 and
       vdd − 0.18 V (tt). The 12.6 nA of movement, about 1 ps, is never seen by a bench at
       mid-range.
     - medium
     - The offset bench holds the pump output at 0.18 V, vdd/2 and vdd − 0.18 V with each N's
       trimmed code, and reports the worst.
     - ``static_phase`` from the offset bench.
     - Schematic, offset bench, development runs of 2026-12-20 on the repaired blocks, with
       each N's trimmed code: seed 10 (and at ss seed 13) has no lock point, so no figure is
       printed, and the other seeds spread 7.9 to 11.7 ps in sigma. Varied one block at a time
       (tt, 8 seeds), the pump gives 8.4 ps of sigma, the sampler 1.0, refbuf 0.4 and bias
       0.2. On the first-cut blocks the bench gave 17.3 ps (tt) and 23.4 ps (ss), and the
       level of the pump output alone moved the nominal by 2.8 ps.
     - open (static_phase unmet)
   * - R13
     - Every block file began with a table of figures from one-off decks that are not kept. The
       crossing, spur and settling code had no test, so a swapped sign or a factor of 2 would
       pass CI.
     - medium
     - Block files begin with a title and carry only the reason for each size beside its
       device. The benches print the figures and the datasheet gathers them. The measurement
       code has short tests on synthetic signals with known answers, and each known fault stands
       in them as an expected failure with its reason.
     - ``make test`` runs the tests before the sign-off. Each figure in the documents names its
       run.
     - CI rehearsal of 2026-12-20, 23:53 UTC (.ci/run on a clean clone): 393 tests passed, none expected to fail. Every block file begins with its title.
     - met

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 20 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - R14
     - ss, N = 20, locked near vdd − 0.18 V with about 12 nA flowing onto vctl. A comparator on
       B alone sets B against zero, so after ben = 1 A still carries the whole offset, 4.5 to
       6 ps of static phase error against 4 ps.
     - high
     - skewcmp decides B's held difference against a copy of A's. Common offset and wander
       cancel, and the calibrated state is the symmetric ping-pong.
     - The offset bench runs the calibration rule itself, with no ideal code, at refin duty 45 %
       and 55 %.
     - Schematic, skewcmp's first cut (bench/skewcmp.py, 2026-12-21, seeds 1 to 20): input
       offset 5.34 mV at tt and 8.75 mV at ff at 3σ against 5 mV, kickback 0.88 and 1.08 mV.
       The offset bench's calibration run waits for the refbuf trim.
     - open
   * - R15
     - Standby, N = 24, tt, 1 % drift. The wake acquired with ben = 0 and calibrated again, so the
       lock flag came at 546 cycles (2.2 µs), with the bandwidth below 7 MHz until then.
     - high
     - A wake with valid codes and an unchanged N keeps the skew code and starts with ben = 1.
       Only the cold sequence and a change of N calibrate again, and relock takes about 188
       cycles (0.75 µs).
     - ``make standby`` at N = 20 and 28, ss and ff, ±1 % drift. Relock within 0.8 µs.
     - Model and RTL: the wake keeps d and starts with ben = 1 (logic bench cases
       standby_plus_n24_tt and standby_minus_n24_tt, 2026-12-21). ``make standby``: worst relock
       972 ns at ss (see R4).
     - open at ss
   * - R16
     - Loop bench, tt, N = 24. A behavioural ring fitted to oscillator runs may sit 1 % from the
       whole deck, so the phase walks 32 ps a period and slips a ring cycle within six periods.
       The CPU budget left 6 core-minutes for a 400 ns settling run.
     - high
     - The behavioural ring is fitted to the whole deck's ring at the lock point by a few
       open-loop runs of a few ns, so the settling run ends within 0.02 % of N · f_ref. Spurs and
       power come from the transistor cycles. Loop 40 and wireload 70 core-minutes, CI within 75
       minutes.
     - The loop bench prints the frequency error at the hand-over and the phase walk over the
       ten transistor cycles.
     - Loop bench, CI rehearsal of 2026-12-20, 18:45 UTC (.ci/run on a clean clone). Hand-over frequency error -1.9 / +1.1 / -3.7 ppm at tt / ss / ff.
       Ten transistor cycles started 3 ps early and 3 ps late: 24 ring cycles in every
       period, corrections of the right sign, phase walk +2.6 / -3.5 ps (tt). Model against
       the settling run 4.7 / 10.9 / 2.4 %.
     - met
   * - R17
     - ss and ff with Kvco at its spread limit. Kvco alone used × 4.3 of the × 4.5 codes, and
       Kpd needs × 1.18 more at ss and ÷ 1.15 at ff, so the worst loops run at 6.2 and 14.8 MHz.
       Kvco also grows × 1.4 from 5 to 7 GHz.
     - high
     - Kpd held within ±8 % by design, with no band index in the table. Kvco at a fixed N within
       × 3.0. Kpd ∝ 1/f, so that Kpd · Kvco holds over N. Codes span at least × 4.2 in steps of
       1.10 to 1.12.
     - The model bench prints Kpd, Kvco and their product at every N, corner and temperature
       extreme.
     - Model bench, CI rehearsal of 2026-12-20, 18:45 UTC (.ci/run on a clean clone). Kpd at N = 20 / 24 / 28 at ss 0.193 / 0.188 / 0.182 V/rad, so Kpd is
       nearly flat over N and Kpd x Kvco grows 1.35 x from N = 20 to 28. Kpd at N = 20 runs
       from 0.185 V/rad (ss, -40 C) to 0.242 V/rad (ff, 125 C), +-13 % over corners and both
       temperature extremes (model bench, development runs of 2026-12-20,
       doc/notes/model-temperature-extremes.md). The codes span x4.8, which the table's N
       index uses to take out the growth.
     - open (Kpd spread and Kpd over N), met (code span)
   * - R18
     - At ff, N = 20 and refin duty 47.5 %, B samples 100 ps early. A delay step of 2.0 ps at ss is
       about 1.25 ps at ff, so 63 steps reach only ±79 ps. The search stops at a rail with 21 ps
       of skew, about 10 ps of static phase error.
     - high
     - An 8-bit trim d[7:0], code 128 nominal, step at most 2 ps at ss and span at least
       ±110 ps at ff. B is out of the loop while ben = 0, so each step needs 4 cycles, not 32
       (cold start about 7.4 µs).
     - The refbuf trim's step and span printed at every corner. The duty cases of R10 at
       N = 20.
     - Schematic, a refbuf with the trim in its own bench (2026-12-21): largest step 1.16 /
       1.41 / 1.06 ps at tt / ss / ff, span −130 to +126 ps at ff, monotonic. That refbuf is not
       in this landing: its fixed match on ck delayed ck, clk and refd by about 190 ps, which the
       pump bench's timing does not yet follow.
     - open

Review of the corners stage
---------------------------

Findings R19 to R24 come from the review of the corners stage, and R25 to R29 from the review of
its plan. R22, R27 and R28 are built after the loaded nets, and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 20 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - R19
     - Every cold start and wake. div_rst was high only while the ring was off, and divn's reset
       is synchronous. A twisted-ring counter that powers up in one of its unused states (all
       seven flops equal, for one) divides by 4 for good, so the band search counts five times
       too many cycles.
     - high
     - The sequencer holds div_rst with the ring running in the first two cycles of every band
       step and trim window and through the wake's preset, and changes r only on a clk edge at
       which div_rst is high. The model's divider counts as divn does, resets only on ring
       edges and powers up in a drawn state, unused states included.
     - The divider bench (bench/divider.py): div2 and divn on transistors from ten drawn states,
       flushed as the sequencer flushes them, at every corner. The logic bench's cases
       unreset_divider and unreset_divider_wake, and the divider's rules checked on every
       trace. The model's cold starts and wakes from drawn states. The planted fault
       tests/faults/divn-reset-tied-off.patch.
     - Schematic, divider bench, CI rehearsal of 2026-12-21, 13:52 UTC: 10 of 10 runs divide by
       2 (10 + r) from the release at tt, ss and ff, within 2 divn clocks, r = 0 at 7 GHz and at
       the fastest band (8.20 / 7.75 / 8.42 GHz); with the planted fault the row fails (caught).
       Logic bench, same run: 0 failures over 49 cases, 0 rule breaks; with the old decode
       both new cases stop on six and four fb edges a cycle (development run). Model bench, same
       run: cold start 7.136 / 7.252 / 7.068 µs at tt / ss / ff.
     - met
   * - R20
     - Every corner. model_match took Kpd · Gm from the settling run it judges, so only R, C1 and
       C2 were independent of it.
     - high
     - The loop bench measures the blocks as the model bench does and compares the settling
       run with the model built from those measurements: Kpd at N = 24 with the pump at the
       trimmed code on every sampler's holds, Gm at that code, the fit's Kvco. The model bench's
       Kpd is measured with the same pump load.
     - model_match from the independent model at every corner, with the ratio of the settling
       run's Kpd · Gm to the model's printed (settle_over_model_kpd_gm).
     - Schematic, loop bench, CI rehearsal of 2026-12-21, 18:31 UTC (.ci/run on a clean clone of 602fcef): model_match 3.12 / 5.02 / 3.15 % at tt / ss / ff; the
       settling run's Kpd · Gm is 1.061 / 1.130 / 1.015 times the model's (0.2050 against
       0.1932, 0.1886 against 0.1669, 0.2351 against 0.2316 µA/rad). The model still reads a
       halved or doubled gain at 40 / 42.5 % (tt) and 32.6 / 37.3 % (ss) in the settling run's
       sensitivity (doc/notes/loop-model-from-block-runs.md).
     - met; the gap at ss is open (signoff/pending, review-R20)
   * - R21
     - fb clocks 13 flops of the logic and clk the whole logic, but only the offset deck loaded
       clk. Each fF on the 4-fin drivers moves an edge by about 3 ps against R1's 15 ps.
     - medium
     - The logic's input pin capacitance on clk, fb and lk in every deck, counted from the
       synthesised netlist (tools/logic_pins.py writes bench/logic_pins.csv). refbuf drives clk
       from its own tapered path on refin, and the pfd's refd replica carries the logic's fb
       pins, so fb − refd stays where it was.
     - The delay bench's figures with those loads, at every corner.
     - yosys on rtl/ onto the RVT TT NLDM cells of the ORFS asap7 platform: clk 169 flop clock
       pins (166 DFFASRHQNx1_ASAP7_75t_R at 0.462899 fF, 3 DFFHQx4_ASAP7_75t_R at 0.475542 fF),
       78.27 fF; fb 13 DFFASRHQNx1 clock pins, 6.02 fF; lk one D pin, 0.56 fF. With the old
       refbuf, 78 fF put clk 230 ps after ck (tt). Delay bench, CI rehearsal of 2026-12-21, 18:31 UTC (.ci/run on a clean clone of 602fcef): fb − refd at most
       4.27 / 2.06 / 5.02 ps, dead zone 35.30 / 43.58 / 27.69 ps, dead-zone margin
       31.03 / 41.52 / 22.68 ps, window margin 37.61 / 48.31 / 29.65 ps at tt / ss / ff
       (doc/notes/refbuf-clk-logic-load.md). The check against the routed netlist's pins and
       wires comes with the logic's flow.
     - met for the decks; the routed netlist's check open
   * - R22
     - N = 28, ss. fb − refd in lock is δ plus the static phase, and the landed pump's mismatch
       gives about 25 ps at 3σ against 5.6 ps of hand-over margin.
     - high
     - static_phase within 4 ps, and the offset bench's 3σ added to the model's hand-over cases
       and to R1's budget.
     - The model's hand-over cases with the measured 3σ at N = 20 and 28, every corner.
     - not yet run
     - open
   * - R23
     - Every corner. p0, p1, p2, the sampler's input, div2's clock, outbuf's input and every net
       of spice/pll.sp carried no wire load, so doubling the wire load made the ring faster.
     - medium
     - spice/pll.sp and every bench deck that stands for a net between blocks carry {cw} there.
     - tests/test_nets.py fails on any net of spice/pll.sp without its wire load. The wireload
       bench shows the ring slower at 0.3 fF at every corner.
     - tests/test_nets.py: each of the 41 nets of spice/pll.sp carries {cw} (cpo and help are
       one wire with vctl). CI rehearsal of 2026-12-21, 18:31 UTC (.ci/run on a clean clone of 602fcef), vco bench at each corner's own temperature against the
       wireload bench's vco part: fmax 9.1694 / 9.1624 GHz (tt), 8.4105 / 8.4013 GHz (ss),
       9.6221 / 9.6173 GHz (ff) at 0.15 / 0.3 fF, fmin 4.3399 / 4.3372, 4.3978 / 4.3941,
       4.1750 / 4.1732 GHz; the ring is slower at 0.3 fF at every corner.
     - met
   * - R24
     - Every acquisition. The helper was enabled on the clk edge that released the divider, and
       refd follows clk by 58 to 81 ps, so the helper could miss that refd and pump down.
     - high
     - The sequencer enables the helper in the last preset cycle, one clk cycle before it
       releases divn.
     - The delay bench's acquisition deck driven in the sequencer's own order. The logic bench
       checks on every trace that pfd_en is high before each release.
     - Logic bench, CI rehearsal of 2026-12-21, 13:52 UTC: 0 rule breaks. Model bench, same
       run: relock 780 / 968 / 620 ns at tt / ss / ff, 4 ns longer at the wake for the
       two-cycle preset. In 4 of 282 releases the model's first fb came before that cycle's
       refd (fb offset at its −15 ps bound, a divn clock within 15 ps of the clk edge, with the
       release modelled on the clk edge itself), and the loop slipped a reference cycle.
       The delay bench's chain deck now starts in the sequencer's order (pfd_en one clk cycle
       before the release); its acquisition deck does not yet.
     - open (acquisition deck, release margin)
   * - R25
     - Every landing. The wire rows' loop and offset parts, skewcmp, the duty cases and the flow
       would take CI to 550 to 600 core-minutes, past its 120-minute limit on a slower machine.
     - high
     - A budget of core-minutes, 360 for the whole of CI, with a figure for every bench. The cuts
       come first: the settling run shortened, the offset bench's zero search cheaper, the vco
       bench's repeated temperature run dropped, the faults aimed at short benches.
     - .ci/run prints each bench run's wall and core time and the total, on a clean clone.
     - CI rehearsal of 2026-12-21, 13:52 UTC (.ci/run on a clean clone of 8d64500): 2820 s of
       wall time and 320 core-minutes in all, against 60 minutes and 360. For the three corners,
       with each bench's share from design review R33 in parentheses: loop 89 (60; landed about
       90), offset 63 (45 with the duty cases to come; landed 54), vco 55 (30; landed 67, now 9
       runs in place of 12), model 40 (40), delay 23 (14), wireload 22 (90), divider 10 (8),
       logic 1 (2), planted faults' reruns 17 (25; landed 34). The pump bench (6), skewcmp (15)
       and the flow (25) have shares too and are not in CI yet.
       The rehearsal of 12:58 UTC on 71c5a80 took 3016 s and 333 core-minutes.
       CI rehearsal of 2026-12-21, 18:31 UTC (.ci/run on a clean clone of 602fcef), with the wire rows, the independent model and the
       measured stepped parameters in CI and two whole make loop runs on two cores beside it:
       4974 s and 476 core-minutes; loop 103, wireload 128, model 69, offset 45, vco 62,
       delay 27, divider 11, logic 1, planted faults 31.
       CI rehearsal of 2026-12-21, 21:25 UTC (.ci/run on a clean clone of 604912e, nothing else
       running): 2133 s and 259 core-minutes, SIGNOFF OPEN with every unmet row pending; loop 52,
       wireload 80, model 36, offset 26, vco 27, delay 15, divider 6, logic 1, planted faults 17.
       The core time counted here moves with the machine's load (476 against 259 for the same
       benches less two retry mends).
       CI rehearsal of 2026-12-22, 03:13 UTC (.ci/run on a clean clone of 821e781, nothing else
       running), with the pump bench and the model's pump curve and lag: 2555 s and
       313 core-minutes; loop 63, wireload 96, model 43, vco 35, offset 30, delay 18, divider 6,
       logic 1, pump 2, planted faults 21. CI rehearsal of 2026-12-22, 04:05 UTC (.ci/run on a
       clean clone of aab5800): 2463 s and 297 core-minutes; loop 60, wireload 93, model 40,
       vco 34, offset 29, delay 17, divider 6, logic 1, pump 1, planted faults 19. CI rehearsal
       of 2026-12-23, 20:38 UTC (.ci/run on a clean clone of a4a2961), with the ring noise's
       transfers and the crossings of the output range: 3123 s and 375 core-minutes; wireload 108,
       loop 66, vco 62, model 52, offset 34, delay 19, divider 7, logic 1, pump 1, planted faults 21.
       On the same bench code, CI rehearsals of 2026-12-24 (.ci/run on clean clones): 00:34 UTC
       on 3dc8348, 2783 s and 333 core-minutes; 01:27 UTC on 7055e66, 3296 s and 397
       core-minutes (wireload 112, loop 69, vco 70, model 59, offset 35, delay 19, divider 6,
       logic 1, pump 1, planted faults 26).
     - open: the whole of CI over 360 core-minutes in three of the four rehearsals on the present
       bench code, and the wireload, loop, vco, model and delay benches and the faults' reruns
       over their shares at 01:27 UTC (signoff/pending, ci-bench-budgets)
   * - R26
     - The one model fault aimed at phase_margin reran the model bench at three corners, and the
       second circuit fault waited for static_phase.
     - medium
     - The model fault aims at jitter, judged at ss alone. The second circuit fault is planted on
       the divider bench, whose row passes.
     - Both circuit faults and the logic fault caught in CI, their reruns within their share of
       CI, 25 core-minutes since design review R33 (15 before it).
     - CI rehearsal of 2026-12-21, 13:52 UTC: the three faults caught, their reruns 17
       core-minutes (model bench at ss 8, divider bench at three corners 8, logic bench 1).
       Model bench at ss on a copy with the C2 fault (CI rehearsal of 2026-12-23, 20:38 UTC on
       a4a2961): phase margin 17.51°, bandwidth 3.83 to 4.29 MHz, jitter 8.45 ps against 4 ps.
       Divider bench at tt on a copy with the reset fault: 10 of 10 runs fail.
     - met
   * - R27
     - The static phase budget converted at N = 24's slope and left the refbuf, bias and duty
       terms out, so \|mean\| + 3σ came to 3.9 ps before the duty residual.
     - medium
     - The budget in ps at N = 20: nominal ≤ 0.5, pump ≤ 0.5, sampler ≤ 0.4, refbuf and bias
       ≤ 0.2 after the skew calibration, duty residual ≤ 0.5, for ≤ 3 ps.
     - The offset bench's apportioning by block at N = 20 and the duty rows.
     - not yet run
     - open
   * - R28
     - ss. The trim table is indexed by N and the count difference alone, so a Gm · R 11 % low
       at ss stays 7.5 % low after the trim, and the loop gain's low end falls to 0.73 against
       the window's 0.734.
     - medium
     - Gm · R within ±5 % over corners and temperature by design.
     - The pump bench's Gm · R at code 8 at tt, ss and ff and both temperature extremes, the
       row pump_gm_r of the project's own configuration.
     - Schematic, static decks, ``signoff sim signoff/putbackpll.toml pump`` at tt, ss and ff
       (development runs of 2026-12-22): Gm · R 8.26 / 8.37 / 8.48e-3 at -40 / 25 / 125 C at tt,
       8.32 / 8.35e-3 at -40 / 125 C at ss, 8.25 / 8.57e-3 at -40 / 125 C at ff; the largest
       departure from 8.4e-3 is 1.67 / 0.91 / 1.97 %.
     - met for the pump in use
   * - R29
     - The first repair order held the start-up repairs, every net loaded, the wire rows, the
       model comparison and two whole ``make loop`` runs in one order.
     - low
     - Split into a divider that starts with the CI cuts, and every net loaded with the model
       comparison.
     - The order of the work.
     - The divider and the CI cuts are this landing; every net loaded and the model comparison
       come next.
     - met

Review of the nets-and-model stage
----------------------------------

Findings R30 to R33 and R38 come from the review of the nets-and-model stage, and R34 to R37 from
the review of its plan. R31 and R36 belong to the sampler's work, R37 to the release and R38 to
the flow and the small machine, and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 20 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
     - Status
   * - R30
     - The pump's first stage runs at 0.33 V of I/Gm, so every copy's current error of 1 % is
       3.3 mV at the input, and the pump's offset is far over the 3.2 mV of the static phase
       budget.
     - high
     - A first stage with little or no degeneration, the pair's own fins, copies at low gm/Id.
     - The pump bench's offset sigma over seeds 1 to 20 (static decks, the mean of A and B), the
       row pump_offset; the offset bench's static_phase.
     - Schematic, the pump in use (development runs of 2026-12-22): 50.4 / 40.9 / 57.2 mV at
       tt / ss / ff against 3.2 mV. Three recorded attempts, none adopted: attempt 1
       (doc/notes/cp-offset-undegenerated-pair.md) 4.1 mV at tt, its Gm · R 25 % low at 125 C;
       attempt 2 (doc/notes/cp-offset-lvt-pair-rvt-mirrors.md) 2.92 / 2.97 / 2.97 mV, lagging a
       step by 3.2 to 3.9 ns and saturating near 50 nA; attempt 3
       (doc/notes/cp-offset-pump-in-the-loop.md) 3.08 / 3.14 / 3.14 mV with a coarse path and
       C2 at 0.1 pF, but its 56-fin pairs held Kpd 23 to 50 % down and the bandwidth at ss fell to
       6.3 MHz. The static phase's attempt 2 (doc/notes/sspd-static-phase-attempt-2.md)
       gave 2.21 / 2.64 / 2.26 mV with cascoded pairs that hand over at their drains, with Gm · R
       from 8.14e-3 to 8.93e-3, but its loop did not lock within the bench.
     - open: the best figure waits for the sampler's hold nodes (R31)
   * - R31
     - The pump's gate load on the tracking hold node delays p's sample and moves the zero.
     - medium
     - The switch, the hold capacitor and the pair's gate sized together.
     - The offset bench's nominal deck at tt, ss and ff; the model bench's Kpd with the pump on
       every hold.
     - Model bench with attempt 3's pump (development runs of 2026-12-22): Kpd at N = 28 fell from
       0.204 / 0.166 / 0.223 to 0.119 / 0.083 / 0.151 V/rad at tt / ss / ff. With the sampler's
       switches of 8 fins and its drivers sized against them (the static phase's attempt 1,
       doc/notes/sspd-static-phase-attempt-1.md, development runs of 2026-12-22), Kpd came back to
       0.212 / 0.185 / 0.232 V/rad at N = 28, and the offset bench's nominal zero at N = 20 and
       vdd/2 was 0.46 / -0.83 / 1.18 ps at tt / ss / ff (1.57 / 0.29 / 2.68 ps at vdd - 0.18 V).
       Not adopted: that candidate's loop overshoots a step by 140 % at tt and 176 % at ff, which
       attempt 2 (doc/notes/sspd-static-phase-attempt-2.md, development runs of 2026-12-22) traced
       to the pump's hand-over at its sources. Attempt 2's pairs conduct through the track and hand
       over at their drains. The held difference then fell by 25 to 46 % within 0.7 ns of the hold
       with 0.25 fF, and by 10 to 30 % with cascoded drains and 1 fF, Kpd was 0.157 V/rad at
       N = 20 at tt, and the settling run's Kpd Gm was 0.65 of the model's. Not adopted.
     - open
   * - R32
     - A loss of lock or an error set in the cycle that clears its flag left no trace.
     - medium
     - The hardware set wins over the STATUS clear (rtl/registers.sv and the model's copy of
       the logic).
     - The logic bench's case sticky_set_in_clear_cycle: an error and a loss of lock each set on
       the edge of a STATUS clear.
     - RTL bench in Icarus (``python3 bench/logic.py``, 2026-12-22): 50 cases, no failure; the
       RTL as it stood fails the case from cycle 1492.
     - met
   * - R33
     - Three benches ran over their shares of the CI budget while others kept room.
     - low
     - Shares moved within 360 core-minutes: vco 30, offset 45, model 40, loop 60, wireload 90,
       pump 6, skewcmp 15, delay 14, divider 8, flow 25, logic 2, faults 25.
     - .ci/run's core-minute lines on a clean clone (signoff/pending, ci-bench-budgets).
     - See R25.
     - open for the delay bench
   * - R34
     - A multiplier holds gm · Rb only for devices of its own kind and density, and the pump's
       pair is neither the shared core's kind nor its density.
     - medium
     - The pump's current from a multiplier of its own pair's kind and density.
     - The pump bench's Gm · R at every corner and both temperature extremes (see R28).
     - The pump in use takes its Gm from the 65 kOhm between its pair's sources, so Gm · R holds
       within 1.97 % (R28). For an undegenerated pair, a multiplier of slvt devices lost 1/R at
       125 C (its diodes sat at 35 mV), and one of lvt devices at the pair's 10 nA a fin held
       n · Ut · ln 4 within 3 % at every corner. With it, attempt 3's lvt pair held Gm · R within
       2.50 / 2.44 / 1.93 % of 8.4e-3 at tt / ss / ff and both temperature extremes (not adopted).
     - met for the pump in use; open for an undegenerated pair
   * - R35
     - A pump without degeneration saturates near 35 mV, so the helper's hand-over and relock
       pull in with a fifth of the current, which a linear Gm in the model hides.
     - high
     - The pump's measured current against the held difference in the model, and a coarse path
       where relock or cold start fail.
     - The model bench measures the curve from -vdd/2 to +vdd/2 at the corner (static decks,
       bench/pump.py pump_curve) and the stepped model runs on it; relock and cold_start.
     - Model, committed blocks of the CI rehearsal of 2026-12-21 with the pump in use's curve
       (development runs of 2026-12-22): relock 768 / 944 / 628 ns and cold start 7.17 / 7.26 /
       7.06 µs at tt / ss / ff, where the linear pump gave 768 / 940 / 628 ns. A tanh stand-in
       that saturates at 67 mV relocks in 1008 ns at ss; attempt 2's pump saturates at about
       50 nA, and attempt 3's coarse path, which passes a starved side's deficit to out, brings
       it to about 300 nA.
     - met for the pump in use; open for an undegenerated pair
   * - R36
     - The sampler alone (1.04 ps sigma at N = 20), refbuf and bias give 3.4 ps at 3 sigma with a
       pump of no offset, and the nominal zero follows the corner and the output level.
     - high
     - The replica grows freely, the tap with the ring's rows and Kpd's spread checked, the tap's
       delay and the hold's Ron x C matched in the sampling clock's path, and the level held by
       the pump's output conductance and the leakage budget.
     - The offset bench's apportioning by block and its nominal deck at N = 20 and 28, each level,
       tt, ss and ff; the settling run's phase to ck.
     - Attempt 1 of 3 (doc/notes/sspd-static-phase-attempt-1.md, development runs of 2026-12-22,
       not adopted): with a 12-fin tap and a replica twice its size the sampler's sigma at N = 20
       was 0.71 ps (seeds 1 to 8, tt, mismatch in sspd alone), static_phase 4.31 / 4.59 / 5.40 ps
       at tt / ss / ff with every seed's zero, the nominal zero 1.9 ps apart over the output
       levels, the ring's rows held at tt and ff (fmax 8.92 / 9.35 GHz). Attempt 2 of 3
       (doc/notes/sspd-static-phase-attempt-2.md, development runs of 2026-12-22, not adopted):
       with a drain-steered pump and 1 fF hold capacitors, static_phase 4.33 ps at tt with every
       seed's zero, sigma 1.08 ps at N = 20, the nominal zero -0.65 / -0.04 / 0.84 ps at 0.18 V,
       vdd/2 and vdd - 0.18 V, but the loop did not lock within the bench (model_match 35.6 %).
     - open

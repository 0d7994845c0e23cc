# putbackpll review table

Each finding of the design review of the plan (the design review document, findings R1 to R7) and
each case of the second review of the plan, with the test that guards it, the figure that test
gives, and its status here. "Pending" names the stage of work that builds the test (the order of
work in the architecture: 1 the whole loop at tt; 2 logic, model and corners; 3 every wire load
doubled; 4 the logic's flow and the datasheet). Every pending item is also a row of
signoff/pending. Figures name the run that made them.

## Design review of the plan

| finding | fix in the design | test (bench, figure) | status |
|---|---|---|---|
| R1 divider follows another ring node | div2 clocked from p0 through a tap inverter identical to the sampler's (spice/div2.sp, spice/sspd.sp); one dummy tap on p1 and two on p2 inside the vco, so p0, p1 and p2 each drive two tap inputs; refd made by a replica of tap + div2 stage + divn flop + buffer (spice/pfd.sp); dead zone and lock window from resistor-into-gate delays (spice/pfd.sp, spice/lockdet.sp) | loop bench: `helper_charge_fc`, `helper_abs_charge_fc`, `lk_high_share` and `fb_minus_refd_ps` over the last 32 reference periods of the closed transistor loop | built here. CI rehearsal of 2026-12-20, tt / ss / ff: net helper charge -0.004 / +0.012 / -0.004 fC a reference cycle (absolute 0.20 / 0.04 / 0.73 fC, whose source, switching charge or short pulses, was not examined), lk = 1 at every refd edge of the last 32 periods, fb - refd 4.6 / 4.0 / 5.3 ps against dead zones of about 34 / 41 / 26 ps |
| R1 (rest) | as above | delay bench summing tap, replica, divider and clk-to-ck delays at N = 20 and 28 at each corner against the pfd's dead zone and w; model acquisition from 16 start phases at N = 20 and 28; a transistor acquisition at N = 28 started one ring period off | pending: stage 2 (the model and the acquisition runs need the logic's sequence) |
| R2 bandwidth window after gain trim | code steps 1.060 to 1.079 x at every corner (spice/cp.sp, two multiplying stages); presets 0.30 / 0.50 / 0.70 x vdd (spice/lf.sp) | `make model` at tt, ss, ff replaying the trim from quantised counts with Kpd x 0.8 and x 1.2: bandwidth 7 to 14 MHz, phase margin >= 50 degrees at every N | pending: stage 2 (model, gain-trim logic) |
| R3 tuning, Kvco and pump range | usable range 0.18 V to vdd - 0.18 V used by the pump, helper and vco designs; 4-bit band bank with geometric steps (product-decoded varactor cells, spice/vco.sp) | vco bench over the usable range at the three temperatures of every corner; model relock with the worst band residual | pending: stage 2 (vco bench). The block's own runs (spice/vco.sp header) show the per-band tuning short of +-6.6 % at ss (-5.0 to -6.4 % / +2.8 to +4.3 %) and local Kvco not within +-7 % of the chord |
| R4 relock within 1 us | helper about 60 uA (spice/pfd.sp: 60.2 uA up, 61.5 uA down at out = 0.35 V, tt) | `make standby` at N = 20 and 28, ss and ff, +-1 % drift, lock vctl at a band edge: relock <= 800 ns | pending: stage 2 (standby model) |
| R5 change of N or standby before lock | in the logic's sequence | RTL and model cases 20 -> 28, 28 -> 20, N written in standby, standby during band search, ring held off-band | pending: stage 2 (logic, model) |
| R6 oscillator bench on the loads in use | the loop bench's oscillator run holds vco, bias, refbuf, sspd, div2, divn and outbuf with its 50 fF (bench/osc.sp) | loop bench: `fosc_ghz` (oscillator run) against `ffree_ghz` (the whole loop deck, pump off, same band and vctl), `r6_error_pct` <= 1 % | built here. CI rehearsal of 2026-12-20: 0.003 / 0.000 / 0.003 % at tt / ss / ff |
| R6 (rest) | | the vco bench itself on the same loads | pending: stage 2 (vco bench) |
| R7 lesser findings | ports as the plan (bias to sspd, cp, pfd, vco; pfd's enable is its power-down; dividers stop with the ring) | spur figures once with the time step halved; offset bench at N = 20 and 28 with lf and pfd; synchronisers and input constraints in the logic | pending: the halved-step spur check is not run yet; the rest is stage 2 and 4 |

## Second review of the plan (cases found by reading, nothing simulated by the reviewers)

| case | what was run here | result | status |
|---|---|---|---|
| 1 Reference duty error moves B's sampling edge against A's | refbuf with a 51 % and a 55 % reference (the refbuf block's decks, tt) | ck-to-ckb rising-edge spacing moves 40.0 ps per 1 % of duty error: the case holds | still open, listed: refbuf has no duty correction yet. Rule for the block: hold the ck and ckb rising edges half a reference period apart within about 2 ps over a stated refin duty range, and run the offset and loop benches at both ends of that range. The block's note (doc/notes/refbuf-duty-correction.md) records why a plain analog integrator was not taken |
| 2 Band chosen cold has too little tuning left for warming while locked | the loop bench's oscillator deck at tt process, 0.70 V, band 8, vctl = 0.35 V, at -40, 25 and 125 C | 6.140, 6.036 and 5.778 GHz: 6.0 % drift, against +5.8 to +7.5 % of upward tuning at tt and +2.8 to +4.3 % at ss: the case holds (doc/notes/vco-band-drift-over-temperature.md) | still open, listed: the vco bench (stage 2) must budget the drift at a fixed band over temperature and supply and show per-band tuning >= that drift plus the band-selection error |
| 3 The offset bench does not set the pump's output voltage | the pump alone at code 8 (the cp block's decks): offset 11.3 nA at out = 0.18 V, 4.8 nA at vdd/2, -1.3 nA at vdd - 0.18 V (tt) | the offset moves by 12.6 nA over the range, about 1 ps of static phase: the case holds in kind | not built yet, listed: rule for the offset bench: run with the pump output held at 0.18 V, vdd/2 and vdd - 0.18 V, with the trimmed gain code for each N, and report the worst |

# logic: the divider is flushed with its clock running (R19, R24)

## What was run

On 2026-12-21 between 11:20 and 11:35 UTC, at one core:

- `python3 bench/logic.py --dir build/dev/logic`, before and after the fixes below.
- `python3 -m pytest -q tests/test_model_logic.py tests/test_model_stepped.py
  tests/test_logic_bench.py`.
- `model.stepped.figures` on tests/cases/blocks-tt.json, blocks-ss.json and blocks-ff.json, and
  `python3 -m model standby tests/cases/blocks-ss.json`, on the committed code and on the changed
  code.
- A one-off script, not kept, that gave the changed model the sequencer's old div_rst decode (low
  in BAND, TRIM and WAKE_PRESET) and ran the two new cases, unreset_divider and
  unreset_divider_wake.

## What changed

The model's divider (model/stepped.py, class Divider) now counts as spice/divn.sp does. div2
toggles on every ring edge, divn clocks on every second one, and its seven flops follow the
feedback of r or shift zeros in while div_rst is high. A reset acts only on divn's clocks, so a
reset with the ring off does nothing. Each power-up of the ring draws div2's phase and the seven
flops from the run's seeded generator, unused states included.

The sequencer holds div_rst with the ring running in the first two cycles of every band step and
trim window and through WAKE_PRESET. r is a register that loads only on an edge with div_rst high.
The helper is enabled in PRESET's last cycle, one before divn's release. The wake's PRESET lasts
two cycles, so that r changes inside the reset.

## What went wrong

| run | failure |
|---|---|
| old div_rst decode, case unreset_divider | the first BAND interval after the flops power up all equal holds six fb edges (f / 4), more than a trace line can hold, and the case stops |
| old div_rst decode, case unreset_divider_wake | the same at the wake's band check, four fb edges in one interval |
| first cut of the r register, logic bench | four divider rule breaks, in reset_in_helper, reset_in_settle, reset_in_skewcal and reset_in_locked: r fell from 2 to 0 on an edge where div_rst had been low |

## Cause

The old decode left divn running from whatever state it powered up in, and the ÷10 loop never
leaves its 22 unused states. The first cut of the r register had an asynchronous reset, so rst_n
changed r at once, outside div_rst, when it arrived in a state where the loop runs at N.

## Fix

The decode above flushes divn before every count. r has no reset of its own. RESET keeps the ring
off and div_rst high, so r loads 0 on RESET's first edge. The logic bench now checks every trace
for the divider's rules (model/logic.py, Trace.divider_breaks) and counts each break as a failure.
After the fix it prints `failures = 0` over its 49 cases. With the planted fault
tests/faults/logic-skew-step-direction.patch applied to a copy, it prints `failures = 20137`.

## Figures

| corner | coldstart_us before | after | relock_ns before | after |
|---|---|---|---|---|
| tt | 7.144 | 7.136 | 768 | 780 |
| ss | 7.224 | 7.252 | 972 | 968 |
| ff | 7.060 | 7.068 | 652 | 620 |

The wake's PRESET is one clk cycle (4 ns) longer. Every acquisition from the 16 start phases still
locks on the aligned edge at every corner.

## What is left

With the helper enabled before the release, the pfd's UP is already high from refd in PRESET's last
cycle. The first fb after the release must then reach the pfd after that cycle's refd, so that the
pfd pairs it with the held UP. In the model, divn's release falls exactly on the clk edge. At the fb
offset of -15 ps, a first divn clock within 15 ps of that edge makes fb arrive first. The pfd then
pairs each refd with the next fb and pumps up for almost a whole period until the loop slips one
reference cycle. This happened in 4 of the 282 releases into HELPER at tt, ss and ff. At tt it set
the worst relock (780 ns at N = 20, +1 %, fb 3.2 ps ahead of refd) and added 176 ns to one
acquisition at N = 20. At ff it added 100 ns to one acquisition at N = 28, with fb 6.1 ps ahead.
None happened at ss, where relock has 32 ns to spare. A hit there would take relock past 1 µs. In
the circuit, divn's release comes later than the clk edge, by the logic's clk-to-div_rst delay and
divn's setup less the delay from p0 to div2's output. The margin is that sum less the 15 ps offset
bound, and no bench measures it yet. The delay bench's acquisition deck (R24's test) is the place
to measure it.

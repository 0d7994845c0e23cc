# logic: the trace bench read an x in a trace as a number

What happened: rtl/tb/logic_tb.sv replayed tests/cases/logic_garbled.trace, whose edge 21 carries
an x in place of a number, and printed `cycles 48 mismatches 0` as if the trace were sound.

Cause: `$sscanf` with `%d` accepts x and z digits, and the bench stored the fields in `int`
variables, where an x becomes 0. A garbled trace could then pass as a replay with no mismatch.

Fix: the bench reads each field into an `integer`, refuses a line with any x or z field, and stops
with an error line and no result line, which bench/logic.py counts as a failed run. bench/logic.py
also parses every trace in Python and replays it through model/logic.py before the RTL sees it, and
tests/test_logic_bench.py runs the bench on the garbled, truncated and skipped-edge traces.

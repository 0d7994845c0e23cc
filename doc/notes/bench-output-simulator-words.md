# A retried run's note voided the whole bench

While the benches were tried under signoff, the solver retry in bench/spicerun.py printed the first
attempt's failure text in its note line, for example "Timestep too small" or "Simulation
interrupted due to error". The offset bench printed the same text when it fell back from KLU to
Sparse 1.3. signoff reads such words anywhere in a command's output as a simulator error, so a run
that the retry had rescued still counted as failed.

The cause is that the note carried ngspice's own words. The fix is that a retry note now names
only the run and its log file, and says that the run did not finish. A run that fails for good
still raises SimFailed with the log's text, and the bench exits non-zero.

In the CI rehearsal of 2026-12-20, 18:45 UTC, the offset bench also stopped at every corner
because its [[bench]] entry did not list the cells of its oscillator run (vco, div2, divn and
outbuf). The entry now lists them. `signoff sim signoff/putbackpll.toml offset --corner tt` then ran
the bench to its own figure search.

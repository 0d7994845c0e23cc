# Model bench: the first detector runs failed to start, stopped, or cost too much

What was run: bench/model.py's detector deck at tt, 25 C, on 2026-12-21, through a development
harness, while the bench was made to measure the pfd's dead zone, the helper's current and the lock
detector's window at the corner.

Failure 1: the first deck, with fb low at time zero, found no operating point (gmin and source
stepping failed, "trouble with node refin"). Cause: the delay bench met the same, with the same
pfd and lock detector. Fix: fb's source starts high and falls at 0.2 ns, as the delay bench's does.

Failure 2: a deck of several pfd and lock detector pairs side by side, one fb offset a pair, took
16 s of CPU a pair for one reference cycle, against 4 s a cycle for one pair stepped through its
offsets. Cause: each pair's edges fall at their own times, so every pair adds small steps that all
the pairs pay for. Fix: one pair, one offset a reference cycle, as the delay bench's window runs.

Failure 3: with the delay bench's step marks (4 ps apart from each reference edge to 400 ps after
its fb edge) the marked spans ran at about 1 ps a step, four times the points of the same run
without them. Without marks and at a largest step of 20 ps, a run stopped at 3.01 ns ("timestep
too small", node xo of fb's stage), and at 10 ps at 0.67 ns (node refin). Fix: no marks and a
largest step of 5 ps. refd then lies within 1.6 ps of the marked run's.

Failure 4: at ff (development run of 2026-12-21, 17:11 UTC) the coarse run stopped at 42.9 ns,
"timestep too small" at node ib_pfd, with both option sets, so the bench printed no figure and
wrote no blocks. Cause: the trap of doc/notes/delay-window-ff-timestep.md. Without marks the step
grows to its largest value between the reference edges and stays there through edges of a few
picoseconds at ff and -40 C. A copy of the stopped deck with marks from 25 ps before each reference
edge to 200 ps after it stopped earlier, at 6.9 ns (node xbias.pdb). The same deck at a largest
step of 1 ps ran to its end in 223 s, against about 40 s at 5 ps at tt. Fix: not yet made. The
detector's runs need a largest step of 1 ps, as the pfd's own bench has, at the cost of about
4 core-minutes a corner more, or a cheaper way through ff's edges.

Result: in the model bench at tt (development run of 2026-12-21, 16:38 UTC) the detector's three
runs (refd's place, a coarse run of 16 offsets and a fine run of 3) took 56 s of CPU, and the two
chain runs that give fb's offset from refd (delay.chain_run at N = 20 and 28) took 115 s. The
bench now costs about 2.9 core-minutes more a corner, over the aim of 2. One chain run at N = 24
alone (DELTA_RATIOS in bench/model.py) would save about 58 s.

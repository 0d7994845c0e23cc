# pfd: transient set-up for the dynamic flip-flops

What was run: the pfd bench (b_pfd.py) at tt.

Failure: the pfd bench aborted with "Timestep too small ... trouble with node ven#branch" at a
breakpoint (6.1 ns, a ref edge) with `.tran 0.5p T 0 2p uic`; the same deck ran through with
other step settings (reltol 1e-3 with tstep = tmax = 1 ps; or trtol = 1), so it is a step-control
failure, not the circuit.

Fix: the benches start with `uic` (no operating point, see divn-operating-point.md) and use `.tran 1p T 0 1p uic` (tstep and
tmax 1 ps, well under 3.3 ps). Every later block bench finished; the logs were checked for
"aborted" and "too small".

Still open: a frequency-detection run (b_freq.py, refd from a 250 MHz ref, fb at 320 MHz) aborts
the same way at fb's second rising edge (3.825 ns), with a pulse or a PWL source for fb, with
reltol = 1e-3 or trtol = 1, and with en tied through a resistor (the message then names
vfb#branch). The deck with fb at 200 MHz (pulse source) and at 300 MHz (PWL source, en through a resistor) runs through (mean helper current
+36.6 uA and -29.5 uA: the right signs). Cause not found.

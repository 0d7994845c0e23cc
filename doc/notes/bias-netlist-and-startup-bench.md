# bias: first netlist had the pmos diode on the wrong node; start-up deck aborted at ff

- The first bias netlist connected the pmos diode Nm4 with its source on the Nm2 drain instead of
  vdd, so the second branch never conducted and the operating point (scratch/bias_dc.sp) sat
  with the start-up device supplying the core (su = 0.49 V, 2.8 uA outputs). Fix: Nm2 drains into pb,
  Nm4 is a diode from pb to vdd. The start-up node su now reads 48 mV at tt (start-up off).
- The start-up deck (bias_start_ff.sp) aborted with "Timestep too small" on an output node at the
  power-down edge with a 50 ps maximum step. With a 5 ps maximum step it finishes at every corner.

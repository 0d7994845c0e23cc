# putbackpll

putbackpll is the 6.0 GHz sampling-clock PLL for the data converters of a wireline transceiver: a
ring-oscillator sub-sampling PLL that multiplies a 250 MHz reference by N = 20, 22, 24, 26 or 28
(5.0 to 7.0 GHz in 0.5 GHz steps). A ping-pong sub-sampling detector compares the ring's phase with
the reference at both reference edges and a pulser-free transconductance pump drives a series-RC
filter, so in lock no divider is in the loop; a divider, a dead-zone PFD with a small helper pump and a
lock detector serve acquisition. It is a pre-layout design on the ASAP7 predictive FinFET models in
ngspice 45, 0.7 V +-5 %, -40 to 125 C, with SystemVerilog control logic and a Python phase-domain
model (both still to come: see the pending list). The requirements are the specification's; its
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

    make loop        # the main job: the closed transistor loop at N = 24, CORNER=tt (or ss, ff);
                     # prints lock, spurs and power
    make test        # the whole sign-off, what CI runs (.ci/run)

The project needs `signoff`, the sign-off tool of this workplace (on PATH, with ngspice 45, the ASAP7
models under $PDK_ROOT and Python 3 with NumPy, which `make` installs from requirements.txt). `make
test` runs `signoff run signoff/putbackpll.toml`; the last line it prints is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints.

Other targets: `make behavioural [SWAP=sspd,cp,...]` runs the core loop (bias, refbuf, sspd, cp, lf,
vco) on behavioural blocks with the named transistor blocks swapped in.

## Results

RESULTS_TABLE

## Repository

| path | what |
|---|---|
| spice/BLOCK.sp | the eleven leaf blocks, one hand-written subcircuit a file, ports in the architecture's order: bias, refbuf, sspd, cp, lf, vco, div2, divn, pfd, lockdet, outbuf |
| spice/pll.sp | the top level, included by the benches (never listed as a cell) |
| bench/pll.py | the loop bench (signoff command bench `loop`): oscillator run, free run, 600 ns closed loop |
| bench/osc.sp, bench/loop.sp | the oscillator deck (loads as in use) and the loop deck, included by bench/pll.py |
| bench/spicerun.py | runs ngspice, reads its binary output, finds crossings |
| bench/behavioural/ | behavioural blocks with the leaf blocks' ports, the core loop deck and its runner |
| signoff/putbackpll.toml | the sign-off configuration (cells, benches), including the locked limits |
| signoff/pending | what is not met or not built yet, with its reason |
| docs/review.md | the review table: each design-review finding and second-review case with its test and status |
| docs/notes/ | one note a design failure met on the way, with its cause and fix |

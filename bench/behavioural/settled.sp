* Settling detector
.subckt settled psi ok vss fnom=6e9 psi0=0 group=32n widest=0.7p after=0 bound=1
* ok rises once the ring phase's means over the last four groups of reference periods (psi in
* cycles, as the ring's phase against the reference grid) lie within widest of each other,
* from the time after on, and at the time bound whatever the phase, so that a measure on ok always
* ends. It reads psi only and drives nothing in the loop.
* Integrate psi less its start on 1 pF: q in V s stays below 1e-7 V, so that the delay lines set
* no breakpoints and the capacitor no step limit. These are the detector's units, not circuit
* elements, so they do not scale with the corner.
Bq vss q I = 1e-12*(v(psi)-{psi0})
Cq q vss 1p
* delay q by one to four groups: matched lossless lines, each driven from a buffer
Bb0 b0 vss V = v(q)
Td1 b0 vss d1 vss z0=1 td={group}
Rd1 d1 vss 1
Bb1 b1 vss V = v(d1)
Td2 b1 vss d2 vss z0=1 td={group}
Rd2 d2 vss 1
Bb2 b2 vss V = v(d2)
Td3 b2 vss d3 vss z0=1 td={group}
Rd3 d3 vss 1
Bb3 b3 vss V = v(d3)
Td4 b3 vss d4 vss z0=1 td={group}
Rd4 d4 vss 1
* group sums of psi (V s): the newest first
Bg0 g0 vss V = v(q)-v(d1)
Bg1 g1 vss V = v(d1)-v(d2)
Bg2 g2 vss V = v(d2)-v(d3)
Bg3 g3 vss V = v(d3)-v(d4)
* spread of the group means as ring time (s), and the verdict
Bspread spread vss V = (max(max(v(g0),v(g1)),max(v(g2),v(g3)))
+ -min(min(v(g0),v(g1)),min(v(g2),v(g3))))/({group}*{fnom})
Bok ok vss V = max(u(time-{after})*u({widest}-v(spread)), u(time-{bound}))
.ends settled

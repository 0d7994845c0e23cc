* Behavioural ring: psi integrates the frequency's deviation from fnom (in cycles), so the
* phase stays precise over a long run; p0 is a sine of amplitude amp about vdd/2 (the slope
* amp V/rad at its rising crossing is the sampled slope); p1, p2 follow a third of a cycle apart.
* f = fc + kv (vctl - vc0); the band code is not modelled.
.subckt vco vctl ib b0 b1 b2 b3 pd p0 p1 p2 vdd vss fnom=6e9 fc=6e9 kv=2.6e9 vc0=0.35 amp=0.3
Rib ib vss 35k
Gpsi vss psi cur = {fc-fnom}+{kv}*(v(vctl)-{vc0})
Cpsi psi vss 1
Rpsi psi vss 1e12
Bp0 p0 vss V = {vdd/2}+{amp}*sin(2*pi*({fnom}*time+v(psi)))
Bp1 p1 vss V = {vdd/2}-{amp}*sin(2*pi*({fnom}*time+v(psi)-1/6))
Bp2 p2 vss V = {vdd/2}+{amp}*sin(2*pi*({fnom}*time+v(psi)-1/3))
.ends vco

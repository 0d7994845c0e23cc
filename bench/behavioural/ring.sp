* Fitted behavioural ring
.subckt ringfit vctl ib p0 psi vdd vss fnom=6e9 f0=6e9 kv=3e9 v0=0.35 c0=0.35
+ a1=0 b1=0 a2=0 b2=0 a3=0 b3=0 a4=0 b4=0 a5=0 b5=0 a6=0 b6=0 a7=0 b7=0
* The phase psi integrates the frequency's deviation from fnom (in cycles), so it stays precise over
* a long run. p0 is the transistor ring's waveform as a Fourier series of the phase, fitted by
* bench/pll.py, so the sampler sees the same slope at the crossing.
* stand-in for the ring's bias diode
Rib ib vss {35k*res_scale}
* Integrate on 1 pF so that the current is microamperes. The capacitor is the integrator's
* unit, not a circuit element, so it does not scale with the corner.
Bpsi vss psi I = 1e-12*({f0-fnom}+{kv}*(v(vctl)-{v0}))
Cpsi psi vss 1p
Bp0 p0 vss V = {c0} +
+ {a1}*cos(1*2*pi*({fnom}*time+v(psi)))+{b1}*sin(1*2*pi*({fnom}*time+v(psi))) +
+ {a2}*cos(2*2*pi*({fnom}*time+v(psi)))+{b2}*sin(2*2*pi*({fnom}*time+v(psi))) +
+ {a3}*cos(3*2*pi*({fnom}*time+v(psi)))+{b3}*sin(3*2*pi*({fnom}*time+v(psi))) +
+ {a4}*cos(4*2*pi*({fnom}*time+v(psi)))+{b4}*sin(4*2*pi*({fnom}*time+v(psi))) +
+ {a5}*cos(5*2*pi*({fnom}*time+v(psi)))+{b5}*sin(5*2*pi*({fnom}*time+v(psi))) +
+ {a6}*cos(6*2*pi*({fnom}*time+v(psi)))+{b6}*sin(6*2*pi*({fnom}*time+v(psi))) +
+ {a7}*cos(7*2*pi*({fnom}*time+v(psi)))+{b7}*sin(7*2*pi*({fnom}*time+v(psi)))
.ends ringfit

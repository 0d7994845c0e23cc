* Behavioural divider from the ring's phase
.subckt divfit psi fb vdd vss fnom=6e9 n=24 phase=0 duty=0.5 sharp=90
* fb rises when the ring phase fnom time + psi passes phase (mod n) and falls duty x n cycles later.
* sharp sets the edge rate: about 2.2 / (sharp 2 pi sin(pi duty) fnom / n) from 10 to 90 %.
Bfb fb vss V = v(vdd)*(0.5+0.5*tanh({sharp}*(cos(2*pi*(({fnom}*time+v(psi)-{phase})/{n}-{duty}/2))
+ -cos(pi*{duty}))))
.ends divfit

# vco: operating point can diverge (NaN) when the bench starts at full supply

What failed: with the supplies at vdd from t = 0 and ib driven by an ideal 10 uA current source, the
transient operating point of the vco bench failed for some band codes (tt band 15, tt band 0 at
vctl = 0.18 V in one sizing): "Transient op failed, timestep too small ... trouble with node ib",
and every node voltage, vdd included, printed as NaN.

What was tried (tt, band 15): .option gmin=1e-15, gminsteps=50, srcsteps=50, rshunt=1e12,
cshunt: all still failed. .option noopiter converged for that code but not for another. A resistor in
place of the ideal ib source still failed. Removing any one of several large device groups (all PMOS
varactors, all NMOS varactors, the headers, or the decoder) made it converge, so no single element
was found to be the cause; the direct Newton solve from zero diverges and the model then returns NaN.

What works: the vco bench ramps vdd from 0 to its value in 5 ps (operating point at vdd = 0) and
sets .nodeset v(ib)=0.3. Every run in the tables (48 points a corner) then completed; run.sh marks a
run that aborts with SIMFAIL and none did.

For the top level: if a deck that contains the vco fails its operating point this way, start the
supplies from 0 with a short ramp (or use uic with the supplies ramped).

# cp: floating sources of the off pair gave 14 nA of offset in use; ff -40 C operating point fails

- In the switched bench (scratch/cp_tran.sp: ck/ckb at 250 MHz, each p input tracking a 6 GHz
  0.3 V wave while its clock is low), the mean current into out at vap = van was 18 nA at tt against
  4.3 nA in DC. Cause: while a pair is off, its sources float; on each peak of the tracking input
  the input device turns on and draws charge from dl only (van does not track). Fix: pmos holders
  (gate ck / ckb) keep the off pair's sources at vdd. Offset in use is now 4.9 nA at tt and ss.
  Cost: the sources slew down from vdd after each clock edge, so the in-use Gm is ~ 14 % below the
  DC Gm; the second-stage diodes were resized (98 fins) so the in-use Gm is 1.04 uS at code 8, tt.
- At ff (-40 C) the DC operating point of decks holding cp does not converge (every node NaN,
  gmin and source stepping fail; .option rshunt=1e12, nodesets, gmin, itl1 did not help on the
  final netlist). The same deck converges with the ff models at 25 C. Cause not isolated. The ff
  transient decks start with `uic` and are read after 16 ns (the mean current is the same over
  16..40 ns and 28..40 ns).
- Later: `.option rshunt=1e10` (as the sspd note found) makes the ff DC operating point converge
  (cp_codes_ff_*_r10.sp); 1e12 is not enough.

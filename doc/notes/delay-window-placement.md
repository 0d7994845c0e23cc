# delay: the window run at ss missed the early edges under the logic's pins

What was run: the delay bench at ss with the logic's pins on clk, fb and lk in every deck, the new
clk driver in refbuf (refbuf-clk-logic-load.md) and the 6.018 fF copy of fb's pins on the pfd's
refd.

What went wrong: the coarse window pass found no early dead-zone edge and no early window edge,
and the bench stopped ("coarse pass from -80 to 80 ps did not find every edge"). Its offset of
-80 ps measured -32.6 ps, and its offset of zero measured +47.4 ps.

Cause: the window deck steps x0, the input of a copy of divn's output stage, and the bench put
x0's edge where the chain runs put refd. fb then lagged refd by the output stage's delay. With
6 fF more on fb that delay grew to 48 ps at ss, and the early edges, near -40 and -50 ps, fell
outside the pass. The landed bench had the same lag, smaller (offset zero measured 14.3 ps at tt,
17.6 ps at ss and 11.8 ps at ff), so the pass had room for it.

Fix: the chain runs save divn's x0 and measure its delay to fb (fb_after_x0, printed for each N).
The window runs place x0 that much before refd, so the coarse pass is centred on fb = refd. At ss its offset of zero then measured
-0.7 ps, and the pass found every edge.

## Failure: the fine pass at tt stopped just past its step marks

What was run: the bench at tt with the placement above.

What went wrong: the fine window run stopped at 57.09 ns on both option sets ("timestep too
small", trouble with node xpfd.rf2, in the refd replica). Its last step mark near that edge was at
57.055 ns.

Cause: the step marks of a window run end MARK_TAIL after the edge that x0 brings, counted from
x0's placement. With x0 now placed the output stage's delay (33 ps at tt) before refd, the marks
ended that much earlier against the replica's edges, and a longer step let through the end of
the replica's switching stopped the run, as at ff before (delay-window-ff-timestep.md).

Fix: the marks of the window runs run STAGE_TAIL (80 ps) longer.

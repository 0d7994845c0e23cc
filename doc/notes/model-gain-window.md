# Model: the trim's nominal loop gain sits at 1.005 of the plan's, not 0.915

Run: model.trim.gain_window, called by model/make_trim_table.py and by the model bench, with the
filter's design values from spice/lf.sp (8 kOhm, 10 pF, 0.5 pF) and the three corners' R and C
scales from the locked limits (0.8, 1.0 and 1.2, with Gm R held).

L(s) as the architecture writes it, with the plan's Kpd 0.3 V/rad, Gm 1.05 uS and Kvco 2.6 GHz/V,
gives a closed-loop bandwidth of 9.79 MHz and 61.8 degrees of phase margin, as the architecture's
loop budget says (9.8 MHz, 62 degrees). Design review R2 quoted 10.75 MHz for the same loop and put
the nominal at 0.915 of the plan's. This model does not reproduce that figure.

| scale of R and C | window from | window to | 50 degrees holds from |
|---|---|---|---|
| 0.8 | 0.616 | 1.391 | 0.603 |
| 1.0 | 0.696 | 1.416 | 0.372 |
| 1.2 | 0.727 | 1.411 | 0.254 |

Gains are shares of the plan's 4.117e7 /s, and the window is 7 to 14 MHz with 50 degrees. The
window that holds at every scale runs from 0.727 to 1.391 of the plan's gain, so its geometric
centre is 1.005. The table generator computes the window and its centre each time it runs and
writes them in the table's first line, so no value is typed in. Settle what the review's 10.75 MHz
assumed before you move the nominal to its 0.915.

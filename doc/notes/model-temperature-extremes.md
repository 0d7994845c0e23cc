# Model: loop gain, bandwidth and phase margin at the temperature extremes

Design review R8 asks for the model bench's loop-gain product, untrimmed and trimmed, and the
bandwidth and phase margin at every N at both temperature extremes of each corner. The sign-off
runs the model bench at each corner's own temperature only (tt 25 C, ss 125 C, ff -40 C), so the
four other crossings were run outside it. No binding figure misses its limit there, and only the
stretch bandwidth of 12 MHz is missed, at ff and 125 C.

## What was run

The model bench, `python3 bench/model.py`, through the development harness with the corner's
process, supply and R and C scales and the temperature set in place of the corner's own,
PUTBACKPLL_JOBS=1, on 2026-12-20. Every run had the blocks in spice/ as they stood at 21:28 UTC,
with the bench of model-bench-cost.md. Bandwidth is 7 to 14 MHz and phase margin at least 50
degrees (rows bw_min, bw_max and phase_margin); the stretch window is 8.5 to 12 MHz.

In each table below, the product is Kpd Gm R Kvco as a share of the nominal that the trim table
aims at (4.139e7 /s), untrimmed at pump code 8 and trimmed after the 16 seeded trim replays. The
bandwidth runs over those replays with Kpd at both ends of its measured spread, and the phase margin
is the least of them.

## Results

| corner | temperature, C | started, UTC | bw_min_mhz | bw_max_mhz | pm_min_deg | jitter_ps | CPU, s |
|---|---|---|---|---|---|---|---|
| tt | -40 | 22:11:35 | 8.868 | 10.725 | 61.20 | 2.428 | 923 |
| tt | 125 | 22:27:09 | 8.767 | 11.117 | 61.12 | 2.274 | 715 |
| ss | -40 | 22:39:07 | 8.526 | 10.696 | 62.86 | 2.506 | 879 |
| ff | 125 | 22:53:49 | 10.130 | 12.652 | 56.85 | 2.051 | 795 |

Every binding figure is met at all four crossings: the least bandwidth is 8.53 MHz (ss, -40 C,
N = 24), the greatest 12.65 MHz (ff, 125 C, N = 22) and the least phase margin 56.9 degrees (ff,
125 C, N = 28). The stretch bandwidth of 12 MHz is missed at ff, 125 C, where N = 22 and 24 reach
12.65 and 12.55 MHz; a stretch row gates nothing. The trim holds the product within 0.931 to 1.215
of the nominal, against an untrimmed 0.867 to 1.488, and the gain window runs from 0.723 to 1.383.

Kpd at N = 20 runs from 0.185 V/rad (ss, -40 C) to 0.242 V/rad (ff, 125 C), 13 % each side of
its centre against the plan's 8 %. The trim does not see Kpd, and ff at 125 C, with the highest
Kpd, sits at the top of the window.

### tt at -40 C

| N | band | Kpd, V/rad | Kvco, GHz/V | product untrimmed | product trimmed | bandwidth, MHz | phase margin, deg |
|---|---|---|---|---|---|---|---|
| 20 | 15 | 0.1939 | 3.925 | 0.944 | 0.944 | 9.16 to 9.68 | 61.4 |
| 22 | 12 | 0.1966 | 4.235 | 1.033 | 0.931 | 8.87 to 9.65 | 61.2 |
| 24 | 9 | 0.1992 | 4.593 | 1.135 | 1.024 | 9.51 to 10.71 | 61.6 |
| 26 | 6 | 0.2007 | 5.023 | 1.250 | 1.015 | 9.40 to 10.72 | 61.6 |
| 28 | 4 | 0.2021 | 5.365 | 1.345 | 0.984 | 9.10 to 10.51 | 61.4 |

### tt at 125 C

| N | band | Kpd, V/rad | Kvco, GHz/V | product untrimmed | product trimmed | bandwidth, MHz | phase margin, deg |
|---|---|---|---|---|---|---|---|
| 20 | 15 | 0.2156 | 3.364 | 0.931 | 1.034 | 9.52 to 10.44 | 61.6 |
| 22 | 12 | 0.2133 | 3.606 | 0.987 | 1.097 | 9.98 to 11.12 | 61.9 |
| 24 | 9 | 0.2112 | 3.925 | 1.064 | 1.064 | 9.59 to 10.82 | 61.7 |
| 26 | 6 | 0.2082 | 4.340 | 1.160 | 1.046 | 9.33 to 10.68 | 61.5 |
| 28 | 4 | 0.2055 | 4.631 | 1.222 | 0.991 | 8.77 to 10.17 | 61.1 |

### ss at -40 C

| N | band | Kpd, V/rad | Kvco, GHz/V | product untrimmed | product trimmed | bandwidth, MHz | phase margin, deg |
|---|---|---|---|---|---|---|---|
| 20 | 15 | 0.1846 | 3.775 | 0.867 | 0.963 | 8.91 to 9.98 | 63.1 |
| 22 | 11 | 0.1864 | 4.155 | 0.964 | 0.964 | 8.79 to 10.08 | 63.0 |
| 24 | 8 | 0.1881 | 4.493 | 1.052 | 0.950 | 8.53 to 10.01 | 63.0 |
| 26 | 6 | 0.1886 | 4.735 | 1.111 | 1.003 | 8.89 to 10.70 | 62.9 |
| 28 | 3 | 0.1891 | 5.202 | 1.224 | 0.995 | 8.68 to 10.68 | 62.9 |

### ff at 125 C

| N | band | Kpd, V/rad | Kvco, GHz/V | product untrimmed | product trimmed | bandwidth, MHz | phase margin, deg |
|---|---|---|---|---|---|---|---|
| 20 | 14 | 0.2417 | 3.599 | 1.130 | 1.130 | 10.90 to 11.73 | 57.8 |
| 22 | 11 | 0.2391 | 3.915 | 1.215 | 1.095 to 1.215 | 10.51 to 12.65 | 57.3 |
| 24 | 8 | 0.2367 | 4.311 | 1.325 | 1.194 | 11.23 to 12.55 | 58.1 |
| 26 | 6 | 0.2339 | 4.604 | 1.398 | 1.134 | 10.61 to 11.92 | 57.5 |
| 28 | 4 | 0.2314 | 4.954 | 1.488 | 1.089 | 10.13 to 11.43 | 56.9 |

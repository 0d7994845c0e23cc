# cp: attempt 3, the low-offset pump in the loop, stops at the sampler's hold nodes

This note records the third of three recorded attempts at a pump whose first stage does not
multiply its copies' errors (design review R30, R34 and R35). The candidate met the pump bench's
offset and Gm · R rows at tt, ss and ff, but in the model bench its 56-fin pairs held the
sampler's Kpd down by 23 to 50 % and spread it over the corners, so the bandwidth at ss fell to
6.3 MHz and acquisition at N = 28 did not lock at ss. `spice/cp.sp`, `spice/bias.sp` and
`spice/lf.sp` keep the pump, bias and filter as they stood. The candidate is listed at the end,
so that the sampler's work can take it with the hold nodes sized against its pairs (R31). The
first two attempts are in `cp-offset-undegenerated-pair.md` and `cp-offset-lvt-pair-rvt-mirrors.md`.

## What was run

On 2026-12-22, with the candidate in `spice/cp.sp` and `spice/bias.sp` and C2 at 0.1 pF in
`spice/lf.sp`, each as development runs:

- `signoff sim signoff/putbackpll.toml pump --corner tt` (and ss, ff);
- `signoff sim signoff/putbackpll.toml model --corner tt` (and ss, ff), with the trim table as
  committed;
- `python3 model/make_trim_table.py` on those three runs' blocks, then `python3 -m model` on each
  run's blocks with the table it made (neither table was committed);
- `python3 bench/pll.py --settle-table` with the filter at 0.1 pF and the pump's measured lag.

## The candidate

It is attempt 2's sizing B2 with its tail centred on 8.4e-3 of Gm · R (the tail's mirror 20 and
53 fins), a coarse path for pull-in, and C2 at 0.1 pF so that the pump's lag takes the place of
most of C2's pole. The coarse path copies each load's current (24 fins of the load's 104) against
a threshold sink of a third of it. Only a side starved below the threshold passes its deficit,
times six, to out, through devices of l=200n and one fin, whose leakage at 125 C left the
offset within the row. A first coarse path beside the pairs (attempt 2's note) either conducted at lock
under mismatch or never reached its threshold. This one needs no pair of its own.

## What it measured

| figure | tt | ss | ff |
|---|---|---|---|
| pump_offset, sigma of the mean of A and B over seeds 1 to 20 | 3.080 mV | 3.143 mV | 3.139 mV |
| pump_gm_r, largest departure from 8.4e-3 at the corner, -40 and 125 C | 2.50 % | 2.44 % | 1.93 % |
| lag after a step, mean delay | 3.86 ns | 4.04 ns | 3.32 ns |
| current at zero held difference, 0.18 V, vdd/2, vdd - 0.18 V | 3.9, 1.7, -0.4 nA | 8.2, 5.7, 3.3 nA | 4.0, 1.4, -1.2 nA |
| current at +-180 mV of held difference (static) | +316, -321 nA | +288, -283 nA | +312, -319 nA |
| fall of the curve towards +-vdd/2, of its largest | 3.1 % | 2.1 % | 3.2 % |
| Kpd at N = 20, 24, 28 (the pump in use) | 0.143, 0.131, 0.119 (0.207, 0.207, 0.204) V/rad | 0.106, 0.093, 0.083 (0.181, 0.174, 0.166) V/rad | 0.172, 0.162, 0.151 (0.222, 0.223, 0.223) V/rad |
| Gm at code 8 in use (model bench, transient) | 0.895 uS | 0.752 uS | 1.043 uS |

`pump_shape` refuses a curve that falls by more than 2 % of its largest, so the pump bench and
the model bench stopped at every corner on the fall towards the rails, and only a check relaxed to
5 % for this run let them through. The fall comes from the conducting pair device, whose drain
meets its source at ±vdd/2 of held difference.

With the trim table generated from the candidate's runs, the model gave 9.74 to 10.80 MHz and
59.7° at tt, 6.33 to 7.94 MHz and 62.6° at ss, and 11.70 to 12.81 MHz and 54.3° at ff, with
jitter 2.38 / 2.87 / 2.24 ps. With the committed table the ss run's acquisition at N = 28
locked from none of its 32 start phases (hand-over margin 6.4 ps), and its relock reached
1396 ns. The settling
table with the filter at 0.1 pF and the candidate's lag gave 320 / 320 / 280 ns at tt / ss / ff,
inside the settling run's 328 ns.

## What fell short, and the cause

The pump's own rows are met. The loop's are not, because the pump's gates load the hold nodes.
Each hold node carries a 56-fin pair device and a 56-fin dummy beside 0.25 fF, and the tracking
switch's on-resistance against that capacitance is largest at ss. So Kpd falls by 31 to 42 % at
tt and 41 to 50 % at ss over N = 20 to 28, and the ratio of ff to ss at N = 28 grows from 1.34
to 1.82. The trim
measures the ring's gain only, so this spread stays in the loop gain, and ss falls out of the
7 MHz edge. The transient Gm in use is also 17 % under the static Gm at tt, which the lag of
about 4 ns against the 2 ns hold halves may explain (not looked into).

## What is next

The pump offset row stays pending with this attempt's 3.08 / 3.14 / 3.14 mV as its best figure
on its own bench, and 50.4 / 40.9 / 57.2 mV for the pump in use. The sampler's work sizes the
switch, the hold capacitor and the tap against these pairs (R31, R36), or finds a pair that
loads the hold nodes less, and can then take this pump and filter as they are listed here.

## The candidate's netlist

The pump, without its 48 wire loads (one {cw} on every local net, as in `spice/cp.sp`):

```
* cp: transconductance charge pump
.subckt cp vap van vbp vbn ck ckb g0 g1 g2 g3 ib out pd vdd vss
* invert the controls
Npd_p pdb pd vdd vdd pmos_rvt l=20n nfin=1 $ minimum: static control
Npd_n pdb pd vss vss nmos_rvt l=20n nfin=1 $ minimum
Ng0_p g0b g0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ng0_n g0b g0 vss vss nmos_rvt l=20n nfin=1 $ minimum
Ng1_p g1b g1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ng1_n g1b g1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Ng2_p g2b g2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ng2_n g2b g2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Ng3_p g3b g3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ng3_n g3b g3 vss vss nmos_rvt l=20n nfin=1 $ minimum
* bias the tail
* The pump's core in bias.sp runs an lvt pair at the pair's own density, so the pair's gm goes as
* 1/R and Gm x R holds over corners and temperature. Every mirror from here on sits over a source
* resistor: a threshold error then moves its current by about a third of what it would bare.
Nib ib ib ibs vss nmos_rvt l=40n nfin=20 $ 20 fins at 21 nA a fin, 0.08 V across Rib
Rib ibs ts {192.3k*res_scale}
Nsw ts pdb vss vss nmos_rvt l=20n nfin=8 $ source switch of every sink: power down opens them all
Ntl tl ib tls vss nmos_rvt l=40n nfin=53 $ 53/20 of ib: each side of the pair at the core's density
Rtl tls ts {72.57k*res_scale}
* steer the tail to pair A on ck, pair B on ckb
NsA sa ck tl vss nmos_rvt l=20n nfin=4 $ in series with the tail: size sets headroom only
NsB sb ckb tl vss nmos_rvt l=20n nfin=4 $ as NsA
* convert the held differences, no degeneration
* A pair's I/Gm is then n Ut, so a copy's error of 1 % moves the input by about 0.3 mV, not 3 mV.
NiAp dl vap sa vss nmos_lvt l=20n nfin=56 $ 56 fins: 2.1 mV in the mean of A and B; lvt, the core's kind, leaves the tail headroom at -40 C
NiAn dr van sa vss nmos_lvt l=20n nfin=56 $ matched to NiAp
NiBp dl vbp sb vss nmos_lvt l=20n nfin=56 $ as pair A
NiBn dr vbn sb vss nmos_lvt l=20n nfin=56 $ as pair A
* hold the off pair's sources at vdd
* A floating source would let the tracking input pull charge out of dl on each ring peak.
NhA sa ck vdd vdd pmos_rvt l=20n nfin=1 $ minimum: holds the node only
NhB sb ckb vdd vdd pmos_rvt l=20n nfin=1 $ minimum
* cancel the tracking inputs' feedthrough with always-off dummies
NdAp dl van vdd vss nmos_lvt l=20n nfin=56 $ gate van on dl, as NiAp
NdAn dr vap vdd vss nmos_lvt l=20n nfin=56 $ gate vap on dr
NdBp dl vbn vdd vss nmos_lvt l=20n nfin=56 $ gate vbn on dl
NdBn dr vbp vdd vss nmos_lvt l=20n nfin=56 $ gate vbp on dr
* load the pairs with diodes, 84 fins and 20 more while g1 = 0, 0.06 V across each resistor
* rvt diodes keep four Ut of drain voltage at 125 C, where slvt ones fall to one or two.
Ndl dl dl dlm vdd pmos_rvt l=40n nfin=84 $ g1 = 1 leaves 84 of 104 fins: Gm x 1.238
Rdl dlm vdd {134.8k*res_scale}
Ndl1 dl el dl1m vdd pmos_rvt l=40n nfin=20 $ switched diode fins
Rdl1 dl1m vdd {566k*res_scale}
Nel_s el g1 dl vdd pmos_rvt l=20n nfin=1 $ gate switch, no DC current: minimum
Nel_h el g1b vdd vdd pmos_rvt l=20n nfin=1 $ minimum: holds the fins off while g1 = 1
Ndr dr dr drm vdd pmos_rvt l=40n nfin=84 $ matched to Ndl
Rdr drm vdd {134.8k*res_scale}
Ndr1 dr er dr1m vdd pmos_rvt l=40n nfin=20 $ matched to Ndl1
Rdr1 dr1m vdd {566k*res_scale}
Ner_s er g1 dr vdd pmos_rvt l=20n nfin=1 $ as Nel_s
Ner_h er g1b vdd vdd pmos_rvt l=20n nfin=1 $ as Nel_h
* mirror dl and dr down, 16 fins and 21 more while g3 = 1
Ncl xl dl clm vdd pmos_rvt l=40n nfin=16 $ 16/104 of dl at code 0
Rcl clm vdd {707.5k*res_scale}
Ncl3 xl fl cl3m vdd pmos_rvt l=40n nfin=21 $ g3 = 1: Gm x 37/16 = 2.313
Rcl3 cl3m vdd {539.1k*res_scale}
Nfl_s fl g3b dl vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
Nfl_h fl g3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum: holds the fins off while g3 = 0
Ncr xr dr crm vdd pmos_rvt l=40n nfin=16 $ matched to Ncl
Rcr crm vdd {707.5k*res_scale}
Ncr3 xr fr cr3m vdd pmos_rvt l=40n nfin=21 $ matched to Ncl3
Rcr3 cr3m vdd {539.1k*res_scale}
Nfr_s fr g3b dr vdd pmos_rvt l=20n nfin=1 $ as Nfl_s
Nfr_h fr g3 vdd vdd pmos_rvt l=20n nfin=1 $ as Nfl_h
* take the mirrored currents into diodes, 142 fins and 74 more while g2 = 0, 0.04 V across each
Nxl xl xl xlm vss nmos_rvt l=40n nfin=142 $ g2 = 1 leaves 142 of 216 fins: Gm x 1.521
Rxl xlm vss {310.3k*res_scale}
Nxl2 xl hl xl2m vss nmos_rvt l=40n nfin=74 $ switched diode fins
Rxl2 xl2m vss {595.4k*res_scale}
Nhl_s hl g2b xl vss nmos_rvt l=20n nfin=1 $ gate switch: minimum
Nhl_h hl g2 vss vss nmos_rvt l=20n nfin=1 $ minimum: holds the fins off while g2 = 1
Nxr xr xr xrm vss nmos_rvt l=40n nfin=142 $ matched to Nxl
Rxr xrm vss {310.3k*res_scale}
Nxr2 xr hr xr2m vss nmos_rvt l=40n nfin=74 $ matched to Nxl2
Rxr2 xr2m vss {595.4k*res_scale}
Nhr_s hr g2b xr vss nmos_rvt l=20n nfin=1 $ as Nhl_s
Nhr_h hr g2 vss vss nmos_rvt l=20n nfin=1 $ as Nhl_h
* turn the vap side around
Nyl yl xl ylm vss nmos_rvt l=40n nfin=104 $ 104/216 of xl: about half the output's share of the offset
Ryl ylm vss {423.6k*res_scale}
Npy yl yl pym vdd pmos_rvt l=40n nfin=104 $ equal to Nyl
Rpy pym vdd {423.6k*res_scale}
* drive out, 36 fins and 4 more while g0 = 1
* The output devices set the offset that is left and the pump's lag: 36 fins give 1.2 mV each at
* a mean delay near 4 ns, which the filter's C2 leaves room for. Only 0.04 V sits under them, so
* they stay saturated over the usable range at 125 C.
Nop out yl opm vdd pmos_rvt l=40n nfin=36 $ 36/104 of py: with xl's 216 fins sets Gm 1.05 uS at code 8
Rop opm vdd {1224k*res_scale}
Nop0 out pl op0m vdd pmos_rvt l=40n nfin=4 $ g0 = 1: Gm x 40/36 = 1.111
Rop0 op0m vdd {11.01meg*res_scale}
Npl_s pl g0b yl vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
Npl_h pl g0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum: holds the finger off while g0 = 0
Non out xr onm vss nmos_rvt l=40n nfin=36 $ 36/216 of xr, as the pmos side
Ron onm vss {1224k*res_scale}
Non0 out nl on0m vss nmos_rvt l=40n nfin=4 $ as Nop0
Ron0 on0m vss {11.01meg*res_scale}
Nnl_s nl g0 xr vss nmos_rvt l=20n nfin=1 $ gate switch: minimum
Nnl_h nl g0b vss vss nmos_rvt l=20n nfin=1 $ minimum: holds the finger off while g0 = 0
* turn the mirrors off in power down
Npd_y yl pdb vdd vdd pmos_rvt l=20n nfin=1 $ minimum: pmos output off
Npd_x xr pd vss vss nmos_rvt l=20n nfin=1 $ minimum: nmos output off
Npd_d dl pdb vdd vdd pmos_rvt l=20n nfin=1 $ minimum: loads off
Npd_e dr pdb vdd vdd pmos_rvt l=20n nfin=1 $ minimum
* pull in beyond the pair's range
* The undegenerated pair saturates near 50 nA at the output. Once a side's current falls below a
* third of its balance, a copy of it no longer meets a threshold sink, and the deficit drives out
* with up to 250 nA. At lock the copy is three times the threshold, far beyond the two devices'
* mismatch, so the path carries only the leakage of its long devices.
Ncxl ul dl vdd vdd pmos_rvt l=40n nfin=24 $ 24/104 of dl, 130 nA at balance
Ntxl ul ib txlm vss nmos_rvt l=40n nfin=2 $ threshold 2/20 of ib, 42 nA: a third of the copy
Rtxl txlm ts {1923k*res_scale}
Nfdl ul ul vdd vdd pmos_rvt l=200n nfin=1 $ deficit diode: l=200n, one fin, for little leakage at 125 C
Ncxr ur dr vdd vdd pmos_rvt l=40n nfin=24 $ as Ncxl
Ntxr ur ib txrm vss nmos_rvt l=40n nfin=2 $ as Ntxl
Rtxr txrm ts {1923k*res_scale}
Nfdr ur ur vdd vdd pmos_rvt l=200n nfin=1 $ as Nfdl
Nfor out ur vdd vdd pmos_rvt l=200n nfin=6 $ vap side high, dr starved: 6 x the deficit into out
Nftl gl ul vdd vdd pmos_rvt l=200n nfin=1 $ van side high, dl starved: the deficit turned around
Ngdl gl gl vss vss nmos_rvt l=200n nfin=1 $ diode of the turnaround
Nfol out gl vss vss nmos_rvt l=200n nfin=6 $ 6 x the deficit out of out
* load every local net
.ends cp
```

The pump's core in `spice/bias.sp`, beside the shared core (the shared core's ib_cp copy,
Nout2, removed), with a wire load on each of its nets:

```
* --- pump core: the pump pair's kind and density -------------------------------------------------
* gm x Rq of a device holds over corners and temperature only for the multiplier's own kind at its
* own density, so the pump takes its current from a core of lvt devices at the pair's 10 nA a fin.
* Rq spreads as the filter's R, so the pump's Gm x R holds. slvt devices sat at 35 mV of gate
* voltage at 125 C, too little to saturate the cascoded pair.
Nq1  nq nq vss vss nmos_lvt l=20n nfin=40 $ 40 fins at 10 nA a fin: the pump pair's density
Nq1c nqt nqt nq vss nmos_lvt l=20n nfin=40 $ cascode diode: Nq2's drain at Nq1's
Nq2  qm nq qs vss nmos_lvt l=20n nfin=160 $ 4 x Nq1: n Ut ln 4 = 37 mV across Rq at 25 C
Nq2c pq nqt qm vss nmos_lvt l=20n nfin=160 $ cascode of Nq2, its density
Rq   qs vss {90k*res_scale} $ 90 kOhm: 0.42 uA at tt
Nq3  nqt pq q3s vdd pmos_rvt l=40n nfin=8 $ 8 fins over 0.08 V: mirror within a few per cent
Rq3  vdd q3s {200k*res_scale}
Nq4  pq pq q4s vdd pmos_rvt l=40n nfin=8 $ diode, as Nq3
Rq4  vdd q4s {200k*res_scale}
Cq   pq vdd {200f*cap_scale} $ holds pq against supply and switching noise on the output
Nqo  ib_cp pq qos vdd pmos_rvt l=40n nfin=8 $ copy of Nq3: 0.42 uA into the pump
Rqo  vdd qos {200k*res_scale}
* --- pump core start-up: su2 high while nqt is low; Nqu then pulls pq down and nqt up --------------
Nqu_p1 sq1 pd vdd vdd pmos_rvt l=200n nfin=1 $ weak pull-up, off in power-down
Nqu_p2 sq2 vss sq1 vdd pmos_rvt l=200n nfin=1 $ weak pull-up stack: Nqu_n outpulls it at 125 C
Nqu_p3 su2 vss sq2 vdd pmos_rvt l=200n nfin=1 $ weak pull-up stack
Nqu_n  su2 nqt vss vss nmos_slvt l=20n nfin=24 $ pulls su2 low once nqt is up, from 0.11 V at 125 C
Nqu_d  su2 pd vss vss nmos_rvt l=20n nfin=1 $ holds su2 low in power-down
Nqu    pq su2 nqt vss nmos_rvt l=20n nfin=1 $ start-up injector: pq to nqt
* --- pump core power-down ----------------------------------------------------------------------------
Nqd_p  pq pdb vdd vdd pmos_rvt l=20n nfin=2 $ pd: pq to vdd, every pmos off
Nqd_n  nq pd vss vss nmos_rvt l=20n nfin=2 $ pd: nq to vss
Nqd_m  nqt pd vss vss nmos_rvt l=20n nfin=2 $ pd: nqt to vss
```

The filter: `.subckt lf ... rf=8k c1=10p c2=0.1p`.

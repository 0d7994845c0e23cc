# vco: power-down current is high when hot

What was run: pd_tb.sp (ss, 0.665 V, 125 C) and pd_tb_tt.sp (tt) in scratch/, pd = 1, ib driven
with 10 uA/res_scale from the same supply.

Result: the vco supply draws 67.7 uA at ss 125 C (8.3 uA of it is ib) and 16.1 uA at tt (10 uA of it
is ib): about 59 uA and 6 uA of leakage. The ring nodes sit at 0.10 V (ss) and 6 mV (tt).

Cause (not isolated by a separate run): the headers are slvt PMOS of 512 fins a stage, with the vbp
diode and its copy also slvt; with vsg = 0 in power-down their subthreshold leakage at 125 C is the
largest off-current in the block.

Not fixed. Possible fix: a series rvt PMOS power switch per stage (gate pd), or rvt headers with a
larger rvt diode.

Status after the redesign: the ring nodes and the header nodes are held at vdd in power-down, so
each slvt header sits in series with an off inverter pmos, and every reference branch is cut. No
kept bench measures the power-down current yet.

* Behavioural loop filter: ideal series R + C1 with shunt C2 (the transistor block's values).
.subckt lf out pre_lo pre_mid pre_hi vdd vss rf=8k c1=10p c2=0.5p
Rf out c1n {rf*res_scale}
C1 c1n vss {c1*cap_scale}
C2 out vss {c2*cap_scale}
.ends lf

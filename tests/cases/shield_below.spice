* hand-made, in couples 0.999 % of its ground capacitance to agg
.subckt shield_below in agg vss
C0 vss in 9.5f
C1 in sub 0.5f
C2 in agg 99.9a
C3 agg vss 2.0f
.ends

* hand-made, in couples exactly 1 % of its ground capacitance to agg
.subckt shield_exact in agg vss
C0 in vss 9.5f
C1 in sub 500a
C2 agg in 0.1f
C3 agg vss 2.0f
.ends

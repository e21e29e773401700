* hand-made, no capacitor lines
.subckt shield_no_caps in agg vss
R0 in vss 1k
.ends

* hand-made, a capacitor line with no value
.subckt shield_unread in agg vss
C0 in vss 9.5f
C1 in agg
.ends

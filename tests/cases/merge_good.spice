* merge_mim case: units to merge
.subckt cell a b c vss
X0 vss vss cap_cmim l=1.5u w=1.5u
X1 a vss cap_cmim l=1.5u w=1.5u
X2 a b cap_cmim l=1.5u w=1.5u
X3 a vss cap_cmim l=1.5u w=1.5u
X4 a vss cap_cmim w=1.5u l=1.5u
X5 vss a cap_cmim l=1.5u w=1.5u
X6 a vss cap_cmim l=2u w=2u
X7 a b cap_cmim l=1.5u w=1.5u m=3
X8 vss vss cap_cmim l=1.5u w=1.5u
X9 c b a vss sg13_hv_nmos w=1u l=1u
C0 a vss 1e-15
.ends cell

.subckt cell2 a vss
X0 a vss cap_cmim l=1.5u w=1.5u
X1 a vss cap_cmim l=1.5u w=1.5u
.ends cell2

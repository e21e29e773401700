.subckt cell a vss
X1 a vss cap_cmim l=1.5u w=1.5u

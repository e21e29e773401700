.subckt node_caps plus minus
x0 plus minus cap_cmim l=1.6u w=1.6u m=36
x1 plus minus cap_cmim l=1.6u w=1.6u m=8
.ends node_caps

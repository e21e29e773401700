input pair candidates: gm, gds and gate voltage against current

.lib cornerMOShv.lib mos_tt
.temp 37
.param vdd=3.3

* oxidation OTA pair, pmos in its own n-well on its source
vdd vdd 0 {vdd}
vsource_gate_p vdd gate_p 0.5
vsource_drain_p vdd drain_p 1.0
xpair_p drain_p gate_p vdd vdd sg13_hv_pmos w=10u l=4u

* reduction OTA pair, nmos on vss
vgate_n gate_n 0 1.0
vdrain_n drain_n 0 1.0
xpair_n drain_n gate_n 0 0 sg13_hv_nmos w=40u l=1u

* oxidation OTA load, nmos
vgate_l gate_l 0 1.0
vdrain_l drain_l 0 0.5
xload_n drain_l gate_l 0 0 sg13_hv_nmos w=40u l=1u

.options gmin=1e-15 abstol=1e-16
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

save i(vsource_drain_p) @n.xpair_p.nsg13_hv_pmos[gm] @n.xpair_p.nsg13_hv_pmos[gds]
dc vsource_gate_p 0 1.5 1m
let current = -i(vsource_drain_p)
let gm = @n.xpair_p.nsg13_hv_pmos[gm]
let gds = @n.xpair_p.nsg13_hv_pmos[gds]
wrdata pair_p.txt current gm gds
destroy all

save i(vdrain_n) @n.xpair_n.nsg13_hv_nmos[gm] @n.xpair_n.nsg13_hv_nmos[gds]
dc vgate_n 0 1.5 1m
let current = -i(vdrain_n)
let gm = @n.xpair_n.nsg13_hv_nmos[gm]
let gds = @n.xpair_n.nsg13_hv_nmos[gds]
wrdata pair_n.txt current gm gds
destroy all

save i(vdrain_l) @n.xload_n.nsg13_hv_nmos[gm] @n.xload_n.nsg13_hv_nmos[gds]
dc vgate_l 0 1.5 1m
let current = -i(vdrain_l)
let gm = @n.xload_n.nsg13_hv_nmos[gm]
let gds = @n.xload_n.nsg13_hv_nmos[gds]
wrdata load_n.txt current gm gds
.endc
.end

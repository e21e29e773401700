cascode gate sweeps: both 2/10 um cascodes at the start and end of the drain swing

.lib cornerMOShv.lib mos_tt
.temp 37
.param vdd=3.3

* oxidation cascode, electrode at 0.5 V, body on vss
vgate_ox gate_ox 0 1.0
vsource_ox0 we_ox0 0 0.5
vsource_ox1 we_ox1 0 0.5
vsource_ox2 we_ox2 0 0.5
vdrain_ox0 vc_ox0 0 2.0
vdrain_ox1 vc_ox1 0 1.925
vdrain_ox2 vc_ox2 0 1.0
xcas_ox0 vc_ox0 gate_ox we_ox0 0 sg13_hv_nmos w=2u l=10u
xcas_ox1 vc_ox1 gate_ox we_ox1 0 sg13_hv_nmos w=2u l=10u
xcas_ox2 vc_ox2 gate_ox we_ox2 0 sg13_hv_nmos w=2u l=10u

* reduction cascode, electrode and n-well at 2.0 V
vgate_red gate_red 0 1.0
vsource_red0 we_red0 0 2.0
vsource_red1 we_red1 0 2.0
vsource_red2 we_red2 0 2.0
vdrain_red0 vc_red0 0 0.2
vdrain_red1 vc_red1 0 0.275
vdrain_red2 vc_red2 0 1.2
xcas_red0 vc_red0 gate_red we_red0 we_red0 sg13_hv_pmos w=2u l=10u
xcas_red1 vc_red1 gate_red we_red1 we_red1 sg13_hv_pmos w=2u l=10u
xcas_red2 vc_red2 gate_red we_red2 we_red2 sg13_hv_pmos w=2u l=10u

.options gmin=1e-15 abstol=1e-16
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

save i(vsource_ox0) i(vdrain_ox0) i(vdrain_ox1) i(vdrain_ox2)
save @n.xcas_ox0.nsg13_hv_nmos[gm] @n.xcas_ox0.nsg13_hv_nmos[gmb] @n.xcas_ox0.nsg13_hv_nmos[gds] @n.xcas_ox0.nsg13_hv_nmos[cgg]
dc vgate_ox 0.3 1.9 1m
let electrode = i(vsource_ox0)
let start = -i(vdrain_ox0)
let small = -i(vdrain_ox1)
let end = -i(vdrain_ox2)
let gm = @n.xcas_ox0.nsg13_hv_nmos[gm]
let gmb = @n.xcas_ox0.nsg13_hv_nmos[gmb]
let gds = @n.xcas_ox0.nsg13_hv_nmos[gds]
let cgg = @n.xcas_ox0.nsg13_hv_nmos[cgg]
wrdata cascode_ox.txt electrode start small end gm gmb gds cgg
destroy all

save i(vsource_red0) i(vdrain_red0) i(vdrain_red1) i(vdrain_red2)
save @n.xcas_red0.nsg13_hv_pmos[gm] @n.xcas_red0.nsg13_hv_pmos[gmb] @n.xcas_red0.nsg13_hv_pmos[gds] @n.xcas_red0.nsg13_hv_pmos[cgg]
dc vgate_red 2.3 0.3 -1m
let electrode = -i(vsource_red0)
let start = i(vdrain_red0)
let small = i(vdrain_red1)
let end = i(vdrain_red2)
let gm = @n.xcas_red0.nsg13_hv_pmos[gm]
let gmb = @n.xcas_red0.nsg13_hv_pmos[gmb]
let gds = @n.xcas_red0.nsg13_hv_pmos[gds]
let cgg = @n.xcas_red0.nsg13_hv_pmos[cgg]
wrdata cascode_red.txt electrode start small end gm gmb gds cgg
.endc
.end

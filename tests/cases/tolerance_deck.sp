* floating node on merged mim units at 20 pA
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include cells.spice
vpre vpre 0 2.0
vrst rst 0 pwl(0 3.3 1u 3.3 1.01u 0)
srst vc vpre rst 0 switch_model
.model switch_model sw vt=1.65 ron=1k roff=1e18
iin vc 0 20p
xnode vc 0 node_caps
.options method=gear reltol=1e-4 gmin=1e-15
.control
tran 100n 101u
meas tran start find v(vc) at=2u
meas tran end find v(vc) at=101u
let swing = 1e3*(start - end)
echo "swing_mv = $&swing"
.endc
.end

one 780 us integration of 20 pA on both integrators at trim code 15

.param vdd=3.3
.param trel=1u

vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
vrstn rst_n 0 pwl(0 0 {trel} 0 {trel+10n} {vdd})

vpre_ox vpre_ox 0 2.0
vcas_ox vcas_ox 0 1.2
iin_ox we_ox 0 20p
vtn0 tn0 0 0
vtn1 tn1 0 0
vtn2 tn2 0 0
vtn3 tn3 0 0
vtn4 tn4 0 {vdd}
xox vss we_ox vcas_ox vc_ox vpre_ox rst rst_n tn0 tn1 tn2 tn3 tn4 integrator_ox

vpre_red vpre_red 0 0.2
vcas_red vcas_red 0 1.2
iin_red 0 we_red 20p
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
xred vss we_red vcas_red vc_red vpre_red rst rst_n t0 t1 t2 t3 t4 integrator_red

.options method=gear reltol=1e-4 gmin=1e-15

.control
tran 100n 781u
meas tran ox_start find v(vc_ox) at=1u
meas tran ox_end find v(vc_ox) at=781u
meas tran red_start find v(vc_red) at=1u
meas tran red_end find v(vc_red) at=781u
let ox_swing = 1e3*(ox_start - ox_end)
let red_swing = 1e3*(red_end - red_start)
echo "swing_mv = $&ox_swing"
echo "swing_mv = $&red_swing"
.endc
.end

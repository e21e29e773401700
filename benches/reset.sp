reset charge and leakage of both integrators at zero input current

.param vdd=3.3
.param trel=10u

vdd vdd 0 {vdd}
vss vss 0 0

* frame high until trel, 10 ns edges
vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
vrstn rst_n 0 pwl(0 0 {trel} 0 {trel+10n} {vdd})

* oxidation channel, cascode held off, trim code 15
vpre_ox vpre_ox 0 2.0
vwe_ox we_ox 0 0.5
vcas_ox vcas_ox 0 0.2
vtn0 tn0 0 0
vtn1 tn1 0 0
vtn2 tn2 0 0
vtn3 tn3 0 0
vtn4 tn4 0 {vdd}
xox vss we_ox vcas_ox vc_ox vpre_ox rst rst_n tn0 tn1 tn2 tn3 tn4 integrator_ox
* 15 fC swing after release
ipulse_ox vc_ox 0 pwl(0 0 12u 0 12.01u 2n 19.5u 2n 19.51u 0)

* reduction channel, cascode held off, trim code 15
vpre_red vpre_red 0 0.2
vwe_red we_red 0 2.0
vcas_red vcas_red 0 2.3
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
xred vss we_red vcas_red vc_red vpre_red rst rst_n t0 t1 t2 t3 t4 integrator_red
ipulse_red 0 vc_red pwl(0 0 12u 0 12.01u 2n 19.5u 2n 19.51u 0)

.options method=gear reltol=1e-4 gmin=1e-15

.control
tran 10n 780u
meas tran ox_before find v(vc_ox) at=9.9u
meas tran ox_after find v(vc_ox) at=11u
meas tran ox_start find v(vc_ox) at=25u
meas tran ox_end find v(vc_ox) at=775u
meas tran red_before find v(vc_red) at=9.9u
meas tran red_after find v(vc_red) at=11u
meas tran red_start find v(vc_red) at=25u
meas tran red_end find v(vc_red) at=775u

* signed: positive charge or current raises the node
let ox_q = 200*(ox_after - ox_before)*1e3
let red_q = 200*(red_after - red_before)*1e3
let ox_i = 200*(ox_end - ox_start)/750*1e6
let red_i = 200*(red_end - red_start)/750*1e6
let ox_swing = (ox_after - ox_start)*1e3
let red_swing = (red_start - red_after)*1e3
echo "swing_ox_mv = $&ox_swing"
echo "swing_red_mv = $&red_swing"
echo "charge_ox_signed_afc = $&ox_q"
echo "charge_red_signed_afc = $&red_q"
echo "leak_ox_signed_fa = $&ox_i"
echo "leak_red_signed_fa = $&red_i"

let charge_ox = abs(ox_q)/1e3
let charge_red = abs(red_q)/1e3
let leak_ox = abs(ox_i)/1e3
let leak_red = abs(red_i)/1e3
echo "charge_fc = $&charge_ox"
echo "charge_fc = $&charge_red"
echo "leak_pa = $&leak_ox"
echo "leak_pa = $&leak_red"
.endc
.end

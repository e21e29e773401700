electrodes 100 mV on the wrong side of their set points with the cascodes cut off, typical corner

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 37
.include ../merged/integrator_ox.spice
.include ../merged/integrator_red.spice

.param vdd=3.3
.param trel=1u
.param cdl=100n
.param ifar=20p

vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 0.1
vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
vrstn rst_n 0 pwl(0 0 {trel} 0 {trel+10n} {vdd})

* oxidation channel, set point 0.5 V, gate where the loop would drive it
vpre_ox vpre_ox 0 2.0
vcas_ox vcas_ox 0 0
vtn0 tn0 0 0
vtn1 tn1 0 0
vtn2 tn2 0 0
vtn3 tn3 0 0
vtn4 tn4 0 {vdd}
xox vss we_ox vcas_ox vc_ox vpre_ox rst rst_n tn0 tn1 tn2 tn3 tn4 integrator_ox
rs_ox we_ox dl_ox 1k
cdl_ox dl_ox ref {cdl}
ifar_ox dl_ox ref {ifar}

* reduction channel, set point 2.0 V
vpre_red vpre_red 0 0.2
vcas_red vcas_red 0 {vdd}
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
xred vss we_red vcas_red vc_red vpre_red rst rst_n t0 t1 t2 t3 t4 integrator_red
rs_red we_red dl_red 1k
cdl_red dl_red ref {cdl}
ifar_red ref dl_red {ifar}

.ic v(we_ox)=0.6 v(dl_ox)=0.6 v(we_red)=1.9 v(dl_red)=1.9
.options method=gear reltol=1e-4 gmin=1e-15

.control
tran 1u 2m

* deviations in microvolts, because meas keeps seven digits and the electrodes move by 0.4 uV
let ox_dev = 1e6*(v(we_ox) - 0.6)
let red_dev = 1e6*(v(we_red) - 1.9)
meas tran ox_start find ox_dev at=0.1m
meas tran ox_end find ox_dev at=2m
meas tran red_start find red_dev at=0.1m
meas tran red_end find red_dev at=2m

let ox_rate = 1e-3*(ox_end - ox_start)/1.9m
let red_rate = 1e-3*(red_end - red_start)/1.9m
let ox_return = 100/abs(ox_rate)
let red_return = 100/abs(red_rate)
echo "ox_rate_mv_s = $&ox_rate"
echo "ox_return_s = $&ox_return"
echo "red_rate_mv_s = $&red_rate"
echo "red_return_s = $&red_return"
.endc
.end

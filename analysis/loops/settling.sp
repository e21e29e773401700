settling devices in the loops at 20 pA: leakage at the gate that the amplifier holds, the kit's off-state figure, and the drive

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 37
.param vdd=3.3
.include loop_bias.spice
.include integrator_ox.spice
.include integrator_red.spice
.include ota_ox.spice
.include ota_red.spice

vdd vdd 0 {vdd}
vref ref 0 0.1
vlow vlow 0 0.2
vset_ox vset_ox 0 0.5
vset_red vset_red 0 2.0
vpre_ox vpre_ox 0 2.0
vpre_red vpre_red 0 0.2
vrst rst 0 {vdd}
xbias vdd 0 bp bn loop_bias
rs_ox we_ox dl_ox 1k
cdl_ox dl_ox ref 100n
iox dl_ox ref 20p
rs_red we_red dl_red 1k
cdl_red dl_red ref 100n
ired ref dl_red 20p
xint_ox 0 we_ox gate_ox vc_ox vpre_ox rst 0 0 0 0 0 vdd integrator_ox
xota_ox vdd 0 vset_ox we_ox gate_ox bp vlow ota_ox
xint_red 0 we_red gate_red vc_red vpre_red rst 0 vdd vdd vdd vdd 0 integrator_red
xota_red vdd 0 vset_red we_red gate_red bp bn ota_red

* copies of each settling device, on the gate and electrode of the loop
eheld_ox held_ox 0 xota_ox.t 0 1
ewe_ox w1_ox 0 we_ox 0 1
xheld_ox w1_ox held_ox vlow 0 sg13_hv_nmos w=0.3u l=4u
ekit_ox w2_ox 0 we_ox 0 1
xkit_ox w2_ox vlow vlow 0 sg13_hv_nmos w=0.3u l=4u
eheld_red held_red 0 xota_red.t 0 1
ewe_red w1_red 0 we_red 0 1
xheld_red w1_red held_red vdd vdd sg13_hv_pmos w=0.3u l=4u
ekit_red w2_red 0 we_red 0 1
xkit_red w2_red vdd vdd vdd sg13_hv_pmos w=0.3u l=4u

* drive with the gate on, the electrode 100 mV, 55 mV and 10 mV off
vfar_ox far_ox 0 0.6
vmid_ox mid_ox 0 0.555
vnear_ox near_ox 0 0.51
xfar_ox far_ox vdd vlow 0 sg13_hv_nmos w=0.3u l=4u
xmid_ox mid_ox vdd vlow 0 sg13_hv_nmos w=0.3u l=4u
xnear_ox near_ox vdd vlow 0 sg13_hv_nmos w=0.3u l=4u
eon_red on_red 0 xota_red.fl 0 1
vfar_red far_red 0 1.9
vmid_red mid_red 0 1.945
vnear_red near_red 0 1.99
xfar_red far_red on_red vdd vdd sg13_hv_pmos w=0.3u l=4u
xmid_red mid_red on_red vdd vdd sg13_hv_pmos w=0.3u l=4u
xnear_red near_red on_red vdd vdd sg13_hv_pmos w=0.3u l=4u

.options gmin=1e-15 abstol=1e-18 itl1=5000 rshunt=1e15
.nodeset v(we_ox)=0.5 v(dl_ox)=0.5 v(we_red)=2.0 v(dl_red)=2.0 v(gate_ox)=0.94 v(gate_red)=1.63
.nodeset v(xota_ox.t)=0 v(xota_red.t)=3.6 v(xota_ox.s)=3.6

.control
optran 1 1 1 0 1u 0
op
let held_ox = v(xota_ox.t)
let held_red = v(xota_red.t)
let leak_ox = -1e12*i(ewe_ox)
let kit_ox = -1e12*i(ekit_ox)
let leak_red = 1e12*i(ewe_red)
let kit_red = 1e12*i(ekit_red)
let on_red = v(on_red)
let far_ox = -1e6*i(vfar_ox)
let mid_ox = -1e6*i(vmid_ox)
let near_ox = -1e6*i(vnear_ox)
let far_red = 1e6*i(vfar_red)
let mid_red = 1e6*i(vmid_red)
let near_red = 1e6*i(vnear_red)
* time from 100 mV to 10 mV on 100 nF, Simpson's rule on 1/I
let hand_ox = 1e3*100e-9*0.09/6*(1/far_ox + 4/mid_ox + 1/near_ox)*1e6
let hand_red = 1e3*100e-9*0.09/6*(1/far_red + 4/mid_red + 1/near_red)*1e6
echo held_ox_v = $&held_ox
echo held_red_v = $&held_red
echo leak_ox_pa = $&leak_ox
echo kit_ox_pa = $&kit_ox
echo leak_red_pa = $&leak_red
echo kit_red_pa = $&kit_red
echo on_red_v = $&on_red
echo drive_far_ox_ua = $&far_ox
echo drive_near_ox_ua = $&near_ox
echo drive_far_red_ua = $&far_red
echo drive_near_red_ua = $&near_red
echo hand_ox_ms = $&hand_ox
echo hand_red_ms = $&hand_red
.endc
.end

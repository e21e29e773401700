* both loops on Randles loads at 20 pA, reset closed, trim code 15; the
* decks that include this supply vset_ox and vset_red

.param vdd=3.3
.param ifar=20p
.param cdl=100n

vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vref ref 0 0.1
xbias vdd vss bp bn loop_bias

* oxidation channel
vpre_ox pre_ox 0 2.0
vmeas_ox pre_ox vpre_ox 0
hsense_ox sense_ox 0 vmeas_ox 1
xox vdd vss vset_ox we_ox vc_ox vpre_ox high vss vss vss vss vss high bp loop_ox
rs_ox we_ox dl_ox 1k noisy=0
cdl_ox dl_ox ref {cdl}
ifar_ox dl_ox ref dc {ifar} ac 0
itest_ox 0 vc_ox dc 0 ac 0

* reduction channel
vpre_red pre_red 0 0.2
vmeas_red pre_red vpre_red 0
hsense_red sense_red 0 vmeas_red 1
xred vdd vss vset_red we_red vc_red vpre_red high vss high high high high vss bp bn loop_red
rs_red we_red dl_red 1k noisy=0
cdl_red dl_red ref {cdl}
ifar_red ref dl_red dc {ifar} ac 0
itest_red 0 vc_red dc 0 ac 0

.nodeset v(bp)={vdd-0.63} v(bn)=0.47
.nodeset v(we_ox)=0.5 v(dl_ox)=0.5 v(xox.gate)=0.94
.nodeset v(we_red)=2.0 v(dl_red)=2.0 v(xred.gate)=1.63
.options gmin=1e-15 abstol=1e-16

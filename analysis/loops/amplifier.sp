loop amplifiers on their own: balance over the gate range, gain, lead and input noise

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 37
.param vdd=3.3
.include loop_bias.spice
.include ota_ox.spice
.include ota_red.spice
.nodeset v(bp)={vdd-0.63} v(bn)=0.47

vdd vdd 0 {vdd}
xbias vdd 0 bp bn loop_bias
vset_ox vset_ox 0 0.5
vwe_ox we_ox 0 dc 0.5 ac 1
xota_ox vdd 0 vset_ox we_ox out_ox bp ota_ox
lfeed_ox out_ox gate_ox 1e6
vgate_ox gate_ox 0 1.2
vset_red vset_red 0 2.0
vwe_red we_red 0 dc 2.0 ac 1
xota_red vdd 0 vset_red we_red out_red bp bn ota_red
lfeed_red out_red gate_red 1e6
vgate_red gate_red 0 1.3
xcg plate 0 cap_cmim w=23u l=23u m=25
vplate plate 0 dc 0 ac 1

.options gmin=1e-15 abstol=1e-16
.control
set wr_singlescale
option numdgt=9

* balance: the electrode voltage at which the output current is zero
foreach level 0.9 1.2 1.5
  alter vgate_ox $level
  dc vwe_ox 0.3 0.7 0.0002
  meas dc balance when i(vgate_ox)=0
  let offset = 1000 * (balance - 0.5)
  echo "ox_balance_$level = $&offset"
  destroy all
end
alter vgate_ox 1.2
foreach level 0.9 1.3 1.7
  alter vgate_red $level
  dc vwe_red 1.8 2.2 0.0002
  meas dc balance when i(vgate_red)=0
  let offset = 1000 * (balance - 2.0)
  echo "red_balance_$level = $&offset"
  destroy all
end
alter vgate_red 1.3

* transconductance, output resistance, lead resistor, gate capacitor
op
let r_ox = 1 / @n.xota_ox.xmr.nsg13_hv_nmos[gds]
let r_red = 1 / @n.xota_red.xmr.nsg13_hv_nmos[gds]
let supply = -i(vdd)
echo "ox_lead_ohm = $&r_ox"
echo "red_lead_ohm = $&r_red"
echo "supply_a = $&supply"
dc vgate_ox 1.19 1.21 0.01
let conductance = deriv(i(vgate_ox))
let rout = -1 / conductance[1]
echo "ox_rout_ohm = $&rout"
destroy all
dc vgate_red 1.29 1.31 0.01
let conductance = deriv(i(vgate_red))
let rout = -1 / conductance[1]
echo "red_rout_ohm = $&rout"
destroy all
ac lin 1 0.01 0.01
let gm_ox = mag(i(vgate_ox))
let gm_red = mag(i(vgate_red))
let cg = -imag(i(vplate)) / (2 * pi * 0.01)
echo "ox_gm_s = $&gm_ox"
echo "red_gm_s = $&gm_red"
echo "gate_capacitor_f = $&cg"
destroy all

* input noise over the band; the feed is noiseless and loads the output only
noise v(out_ox) vwe_ox dec 20 1 1.25k
let total = inoise_total
echo "ox_noise_v = $&total"
destroy all
noise v(out_red) vwe_red dec 20 1 1.25k
let total = inoise_total
echo "red_noise_v = $&total"
.endc
.end

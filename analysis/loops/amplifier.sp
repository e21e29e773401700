loop amplifiers on their own: balance over the gate range and the set-point window, gain, output network

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 37
.param vdd=3.3
.include loop_bias.spice
.include ota_ox.spice
.include ota_red.spice
.nodeset v(bp)={vdd-0.63} v(bn)=0.47

* each output node held by a source behind 1 MH: shorted at dc and 0.01 Hz, open above;
* ota_ox's copy brings its inner output o out as a port, and its follower drives 40 fF,
* about the cascode's gate at 20 nA
vdd vdd 0 {vdd}
xbias vdd 0 bp bn loop_bias
vsink vsink 0 0.2
vset_ox vset_ox 0 0.5
vwe_ox we_ox 0 dc 0.5 ac 1
xota_ox vdd 0 vset_ox we_ox gate_ox bp bn vsink o_ox ota_ox
lfeed_ox o_ox hold_ox 1e6
vhold_ox hold_ox 0 dc 0.85 ac 0
vset_red vset_red 0 2.0
vwe_red we_red 0 dc 2.0 ac 1
xota_red vdd 0 vset_red we_red gate_red bp bn ota_red
lfeed_red gate_red hold_red 1e6
vhold_red hold_red 0 dc 1.3 ac 0
cgate_ox gate_ox 0 40f
igate_ox 0 gate_ox dc 0 ac 0
xcg plate 0 cap_cmim w=23u l=23u m=25
vplate plate 0 dc 0 ac 1
xc2 plate2 0 cap_cmim w=18u l=18u m=4
vplate2 plate2 0 dc 0 ac 1

.options gmin=1e-15 abstol=1e-16
.control
option numdgt=9

* o_ox for each level of gate_ox: o sits a source-gate voltage of mb below the gate;
* shell variables, since destroy takes the vectors with their plot; the sweep starts at
* 0.3 V because at slow_cold no operating point converges at 0.1 V
dc vhold_ox 0.3 1.6 0.002
meas dc hold when v(gate_ox)=0.9
set o_0.9 = "$&hold"
meas dc hold when v(gate_ox)=1.2
set o_1.2 = "$&hold"
meas dc hold when v(gate_ox)=1.5
set o_1.5 = "$&hold"
destroy all

* balance: the electrode voltage at which the held node takes no current
foreach level 0.9 1.2 1.5
  if $level = 0.9
    alter vhold_ox dc = $o_0.9
  end
  if $level = 1.2
    alter vhold_ox dc = $o_1.2
  end
  if $level = 1.5
    alter vhold_ox dc = $o_1.5
  end
  dc vwe_ox 0.3 0.7 0.0005
  meas dc balance when i(vhold_ox)=0
  let offset = 1000 * (balance - 0.5)
  echo "ox_offset_gate_$level = $&offset"
  destroy all
end
alter vhold_ox dc = $o_1.2
foreach level 0.3 0.7
  alter vset_ox dc = $level
  let low = $level - 0.2
  let high = $level + 0.2
  dc vwe_ox $&low $&high 0.0005
  meas dc balance when i(vhold_ox)=0
  let offset = 1000 * (balance - $level)
  echo "ox_offset_vset_$level = $&offset"
  destroy all
end
alter vset_ox dc = 0.5
foreach level 0.9 1.3 1.7
  alter vhold_red dc = $level
  dc vwe_red 1.8 2.2 0.0005
  meas dc balance when i(vhold_red)=0
  let offset = 1000 * (balance - 2.0)
  echo "red_offset_gate_$level = $&offset"
  destroy all
end
alter vhold_red dc = 1.3
foreach level 1.5 2.5
  alter vset_red dc = $level
  let low = $level - 0.2
  let high = $level + 0.2
  dc vwe_red $&low $&high 0.0005
  meas dc balance when i(vhold_red)=0
  let offset = 1000 * (balance - $level)
  echo "red_offset_vset_$level = $&offset"
  destroy all
end
alter vset_red dc = 2.0

* operating point at the middle gate: lead and lag resistors at zero drain-source voltage,
* the follower's gm, the supply
op
foreach channel ox red
  let value = 1 / @n.xota_{$channel}.xmr.nsg13_hv_nmos[gds]
  set {$channel}_lead = "$&value"
  echo "{$channel}_lead_ohm = $&value"
  let value = 1 / @n.xota_{$channel}.xmr2.nsg13_hv_nmos[gds]
  set {$channel}_lag = "$&value"
  echo "{$channel}_lag_ohm = $&value"
end
let value = @n.xota_ox.xmb.nsg13_hv_pmos[gm]
echo "ox_follower_gm_s = $&value"
let value = v(gate_ox)
echo "ox_gate_v = $&value"
let value = -i(vdd)
echo "supply_a = $&value"
destroy all

* output resistance at dc, where both capacitors block
let low = $o_1.2 - 0.01
let high = $o_1.2 + 0.01
dc vhold_ox $&low $&high 0.01
let conductance = deriv(i(vhold_ox))
let value = -1 / conductance[1]
echo "ox_rout_ohm = $&value"
destroy all
dc vhold_red 1.29 1.31 0.01
let conductance = deriv(i(vhold_red))
let value = -1 / conductance[1]
echo "red_rout_ohm = $&value"
destroy all

* gm into the shorted output at 0.01 Hz, and the capacitors
ac dec 1 0.01 0.1
let value = mag(i(vhold_ox))[0]
echo "ox_gm_s = $&value"
let value = mag(i(vhold_red))[0]
echo "red_gm_s = $&value"
let value = -imag(i(vplate))[0] / (2 * pi * 0.01)
echo "cg_f = $&value"
let value = -imag(i(vplate2))[0] / (2 * pi * 0.01)
echo "c2_f = $&value"
destroy all

* output admittance with the inputs held: the held node's capacitance is what is left of
* its susceptance once the lead and lag branches are taken out
alter vwe_ox acmag = 0
alter vwe_red acmag = 0
alter vhold_ox acmag = 1
alter vhold_red acmag = 1
ac dec 1 1e3 1e5
let y_ox = -i(vhold_ox) / v(o_ox)
let y_red = -i(vhold_red) / v(gate_red)
let w = 2 * pi * frequency
let cg = -imag(i(vplate)) / w
let c2 = -imag(i(vplate2)) / w
let branches_ox = w * cg / (1 + (w * $ox_lead * cg)^2) + w * c2 / (1 + (w * $ox_lag * c2)^2)
let branches_red = w * cg / (1 + (w * $red_lead * cg)^2) + w * c2 / (1 + (w * $red_lag * c2)^2)
let co_ox = (imag(y_ox) - branches_ox) / w
let co_red = (imag(y_red) - branches_red) / w
let value = co_ox[0]
echo "ox_co_1k_f = $&value"
let value = co_ox[1]
echo "ox_co_10k_f = $&value"
let value = co_ox[2]
echo "ox_co_100k_f = $&value"
let value = co_red[0]
echo "red_co_1k_f = $&value"
let value = co_red[1]
echo "red_co_10k_f = $&value"
let value = co_red[2]
echo "red_co_100k_f = $&value"
destroy all

* input noise over the band; the feed is noiseless and loads the output only
alter vhold_ox acmag = 0
alter vhold_red acmag = 0
alter vwe_ox acmag = 1
alter vwe_red acmag = 1
noise v(o_ox) vwe_ox dec 20 1 1.25k
let value = inoise_total
echo "ox_noise_v = $&value"
destroy all
noise v(gate_red) vwe_red dec 20 1 1.25k
let value = inoise_total
echo "red_noise_v = $&value"
destroy all

* the follower's own load with o held: o shorted to its source, a current into gate_ox
alter vwe_ox acmag = 0
alter vwe_red acmag = 0
alter igate_ox acmag = 1
alter lfeed_ox = 1e-9
ac dec 1 1e3 1e5
let y = 1 / v(gate_ox)
let c = imag(y) / (2 * pi * frequency) - 40e-15
let value = c[1]
echo "ox_follower_c_f = $&value"
destroy all
.endc
.end

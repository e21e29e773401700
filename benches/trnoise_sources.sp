input noise of each loop amplifier alone, fitted for the transient-noise sources, 20 pA, typical

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 37
.include ../netlist/loop_bias.spice
.include ../netlist/loop_ox.spice
.include ../netlist/loop_red.spice
.include trnoise_loops.inc

vset_ox vset_ox 0 dc 0.5 ac 0
vset_red vset_red 0 dc 2.0 ac 0

* each amplifier alone on the bias of the loops, its inputs moved below to
* where its loop settles so that its output sits where the cascode gate does
vset_alone_ox set_alone_ox 0 dc 0.5 ac 0
vwe_alone_ox we_alone_ox 0 0.5
xota_alone_ox vdd vss set_alone_ox we_alone_ox gate_alone_ox bp ota_ox
vset_alone_red set_alone_red 0 dc 2.0 ac 0
vwe_alone_red we_alone_red 0 2.0
xota_alone_red vdd vss set_alone_red we_alone_red gate_alone_red bp bn ota_red
.nodeset v(gate_alone_ox)=0.94 v(gate_alone_red)=1.63

* reset switches as in the integrators, fully on and carrying no current
vpre_switch_ox pre_switch_ox 0 2.0
iswitch_ox 0 switch_ox dc 0 ac 0
xswitch_ox switch_ox vss pre_switch_ox pre_switch_ox sg13_hv_pmos w=0.3u l=1u ng=1 m=1
vpre_switch_red pre_switch_red 0 0.2
iswitch_red 0 switch_red dc 0 ac 0
xswitch_red switch_red high pre_switch_red vss sg13_hv_nmos w=0.3u l=1u ng=1 m=1

* series resistor of the Randles load, with and without its noise
iseries 0 series dc 0 ac 0
rseries series 0 1k noisy=0
iseries_noisy 0 series_noisy dc 0 ac 0
rseries_noisy series_noisy 0 1k

.control
op
let settled_ox = v(we_ox)
let settled_red = v(we_red)
alter vwe_alone_ox = settled_ox
alter vwe_alone_red = settled_red
op
let gate_ox = v(xox.gate)
let gate_red = v(xred.gate)
let alone_ox = v(gate_alone_ox)
let alone_red = v(gate_alone_red)
echo "ox_gate_v = $&gate_ox"
echo "ox_alone_gate_v = $&alone_ox"
echo "red_gate_v = $&gate_red"
echo "red_alone_gate_v = $&alone_red"
* thermal noise of the switches against 4kT/Ron, and the series resistor
foreach channel ox red
  alter @iswitch_{$channel}[acmag] = 1
  noise v(switch_{$channel}) iswitch_{$channel} dec 1 1 1k
  alter @iswitch_{$channel}[acmag] = 0
  setplot previous
  let ron = onoise_spectrum[0]/inoise_spectrum[0]
  let thermal = inoise_spectrum[0]/sqrt(4*boltz*310.15/ron)
  let ron_kohm = 1e-3*ron
  echo "{$channel}_switch_on_kohm = $&ron_kohm"
  echo "{$channel}_switch_thermal_ratio = $&thermal"
end
alter @iseries[acmag] = 1
noise v(series) iseries dec 1 1 1k
alter @iseries[acmag] = 0
setplot previous
let density = 1e9*onoise_spectrum[0]
echo "series_noiseless_nv = $&density"
alter @iseries_noisy[acmag] = 1
noise v(series_noisy) iseries_noisy dec 1 1 1k
alter @iseries_noisy[acmag] = 0
setplot previous
let density = 1e9*onoise_spectrum[0]
echo "series_noisy_nv = $&density"

echo "* fitted input noise of the loop amplifiers, 1/f part at 1 Hz" > sources.sp

foreach channel ox red

  * amplifier alone, 10 points a decade: 1 Hz at index 0, 100 Hz at 20, 1259 Hz at 31
  alter @vset_alone_{$channel}[acmag] = 1
  noise v(gate_alone_{$channel}) vset_alone_{$channel} dec 10 1 10k
  setplot previous
  let density = inoise_spectrum^2
  let at1 = density[0]
  let at100 = density[20]
  let at1259 = density[31]

  * white floor plus s1/f^alpha through 1, 100 and 1259 Hz
  let white = at1259
  let alpha = 1
  let s1 = at1
  repeat 8
    let s1 = at1 - white
    let alpha = ln(s1/(at100 - white))/ln(100)
    let white = at1259 - s1*1259^(-alpha)
  end
  let model = white + s1*frequency^(-alpha)
  let fit = sqrt(model/density)
  let vn1 = 1e9*sqrt(at1)
  let vnwhite = 1e9*sqrt(white)
  let corner = (s1/white)^(1/alpha)
  let fit3 = fit[5]
  let fit10 = fit[10]
  let fit32 = fit[15]
  let fit316 = fit[25]
  echo "{$channel}_ota_vn_1hz_nv = $&vn1"
  echo "{$channel}_ota_vn_white_nv = $&vnwhite"
  echo "{$channel}_ota_alpha = $&alpha"
  echo "{$channel}_ota_corner_hz = $&corner"
  echo "{$channel}_fit_ratio_3hz = $&fit3"
  echo "{$channel}_fit_ratio_10hz = $&fit10"
  echo "{$channel}_fit_ratio_32hz = $&fit32"
  echo "{$channel}_fit_ratio_316hz = $&fit316"
  echo ".param white_{$channel} = $&white s1_{$channel} = $&s1 alpha_{$channel} = $&alpha" >> sources.sp
  let model_band = sqrt(white*1249 + s1*(1250^(1 - alpha) - 1)/(1 - alpha))
  set model_band = "$&model_band"

  * band totals, the amplifier alone and the whole loop output referred to vset
  noise v(gate_alone_{$channel}) vset_alone_{$channel} lin 2500 1 1250
  alter @vset_alone_{$channel}[acmag] = 0
  let ota_band = inoise_total
  let fit_band = $model_band/inoise_total
  let ota_band_uv = 1e6*inoise_total
  echo "{$channel}_ota_vn_band_uv = $&ota_band_uv"
  echo "{$channel}_fit_band_ratio = $&fit_band"
  set ota_band = "$&ota_band"

  alter @vset_{$channel}[acmag] = 1
  noise v(sense_{$channel}) vset_{$channel} lin 2500 1 1250
  alter @vset_{$channel}[acmag] = 0
  let loop_band = inoise_total/$ota_band
  echo "{$channel}_loop_to_ota_band_ratio = $&loop_band"
end
.endc
.end

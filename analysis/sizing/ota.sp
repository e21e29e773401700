OTA candidates: DC gain, input noise and gain against the tail size

.lib cornerMOShv.lib mos_tt
.temp 37
.param vdd=3.3
.param tail=1

vdd vdd 0 {vdd}
vplus_ox plus_ox 0 dc 0.5 ac 1
vplus_red plus_red 0 dc 2.0 ac 1
.include ota_devices.spice

.options gmin=1e-15 abstol=1e-16
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let systematic_ox = v(minus_ox) - v(plus_ox)
let systematic_red = v(minus_red) - v(plus_red)
let pair_ox = @n.xin1_ox.nsg13_hv_pmos[ids]
let pair_red = @n.xin1_red.nsg13_hv_nmos[ids]
let gm_ox = @n.xin1_ox.nsg13_hv_pmos[gm]
let gm_red = @n.xin1_red.nsg13_hv_nmos[gm]
let supply = -i(vdd)
echo "systematic_ox_v = $&systematic_ox"
echo "systematic_red_v = $&systematic_red"
echo "pair_ox_a = $&pair_ox"
echo "pair_red_a = $&pair_red"
echo "gm_ox_s = $&gm_ox"
echo "gm_red_s = $&gm_red"
echo "supply_a = $&supply"

noise v(out_ox) vplus_ox dec 10 0.1 1meg
setplot previous
let vn = inoise_spectrum
wrdata noise_ox.txt vn
destroy all
noise v(out_red) vplus_red dec 10 0.1 1meg
setplot previous
let vn = inoise_spectrum
wrdata noise_red.txt vn
destroy all

foreach scale 0.1 1 10 100 1000 10000
  alterparam tail = $scale
  reset
  ac lin 1 0.1 0.1
  let gain_ox = mag(v(out_ox))
  let gain_red = mag(v(out_red))
  echo "gain_ox_tail_$scale = $&gain_ox"
  echo "gain_red_tail_$scale = $&gain_red"
  destroy all
end
.endc
.end

offset of the OTA candidates and of the input pairs, one mismatch sample

.lib cornerMOShv.lib mos_tt_mismatch
.option seed=1
.temp 37
.param vdd=3.3
.param tail=1

vdd vdd 0 {vdd}
vplus_ox plus_ox 0 0.5
vplus_red plus_red 0 2.0
.include ota_devices.spice

* OTA pairs alone, diode connected at 12.5 nA
isource_p1 pa1 0 12.5n
isource_p2 pa2 0 12.5n
xpair_p1 pa1 pa1 vdd vdd sg13_hv_pmos w=10u l=4u
xpair_p2 pa2 pa2 vdd vdd sg13_hv_pmos w=10u l=4u
isource_n1 vdd na1 12.5n
isource_n2 vdd na2 12.5n
xpair_n1 na1 na1 0 0 sg13_hv_nmos w=40u l=1u
xpair_n2 na2 na2 0 0 sg13_hv_nmos w=40u l=1u

* comparator pairs, diode connected at 1 uA, sources near the input ranges
vsource_cn cn 0 1.0
isource_cn1 vdd cn1 1u
isource_cn2 vdd cn2 1u
xcomp_n1 cn1 cn1 cn 0 sg13_hv_nmos w=10u l=6u
xcomp_n2 cn2 cn2 cn 0 sg13_hv_nmos w=10u l=6u
vsource_cp cp 0 1.8
isource_cp1 cp1 0 1u
isource_cp2 cp2 0 1u
xcomp_p1 cp1 cp1 cp cp sg13_hv_pmos w=10u l=6u
xcomp_p2 cp2 cp2 cp cp sg13_hv_pmos w=10u l=6u

.options gmin=1e-15 abstol=1e-16
.control
option numdgt=9
op
let ota_ox = v(minus_ox) - v(plus_ox)
let ota_red = v(minus_red) - v(plus_red)
let pair_p = v(pa1) - v(pa2)
let pair_n = v(na1) - v(na2)
let comparator_n = v(cn1) - v(cn2)
let comparator_p = v(cp1) - v(cp2)
echo "ota_ox_v = $&ota_ox"
echo "ota_red_v = $&ota_red"
echo "pair_p_v = $&pair_p"
echo "pair_n_v = $&pair_n"
echo "comparator_n_v = $&comparator_n"
echo "comparator_p_v = $&comparator_p"
.endc
.end

* oxidation OTA: pmos pair in its own n-well, nmos mirror load, pmos tail
iref_ox bias_ox 0 25n
xref_ox bias_ox bias_ox vdd vdd sg13_hv_pmos w=4u l=10u
xtail_ox tail_ox bias_ox vdd vdd sg13_hv_pmos w={4u*tail} l=10u
xin1_ox d1_ox plus_ox tail_ox tail_ox sg13_hv_pmos w=10u l=4u
xin2_ox out_ox minus_ox tail_ox tail_ox sg13_hv_pmos w=10u l=4u
xload1_ox d1_ox d1_ox 0 0 sg13_hv_nmos w=40u l=1u
xload2_ox out_ox d1_ox 0 0 sg13_hv_nmos w=40u l=1u

* reduction OTA: nmos pair, pmos mirror load, nmos tail
iref_red vdd bias_red 25n
xref_red bias_red bias_red 0 0 sg13_hv_nmos w=4u l=10u
xtail_red tail_red bias_red 0 0 sg13_hv_nmos w={4u*tail} l=10u
xin1_red d1_red plus_red tail_red 0 sg13_hv_nmos w=40u l=1u
xin2_red out_red minus_red tail_red 0 sg13_hv_nmos w=40u l=1u
xload1_red d1_red d1_red vdd vdd sg13_hv_pmos w=10u l=4u
xload2_red out_red d1_red vdd vdd sg13_hv_pmos w=10u l=4u

* follower at DC, open loop above a micro-hertz
lfeedback_ox out_ox minus_ox 1e12
cfeedback_ox minus_ox 0 1
lfeedback_red out_red minus_red 1e12
cfeedback_red minus_red 0 1

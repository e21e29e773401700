v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reset charge and leakage of both integrators at zero input current} -800 -600 0 0 0.4 0.4 {}
C {vsource.sym} -800 400 0 0 {name=vdd value="\{vdd\}"}
C {lab_pin.sym} -800 370 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 430 0 1 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -680 400 0 0 {name=vss value="0"}
C {lab_pin.sym} -680 370 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 430 0 1 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -560 400 0 0 {name=vrst value="pwl(0 \{vdd\} \{trel\} \{vdd\} \{trel+10n\} 0)"}
C {lab_pin.sym} -560 370 0 1 {name=l5 sig_type=std_logic lab=rst}
C {lab_pin.sym} -560 430 0 1 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -440 400 0 0 {name=vrstn value="pwl(0 0 \{trel\} 0 \{trel+10n\} \{vdd\})"}
C {lab_pin.sym} -440 370 0 1 {name=l7 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -440 430 0 1 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} -320 400 0 0 {name=vpre_ox value="2.0"}
C {lab_pin.sym} -320 370 0 1 {name=l9 sig_type=std_logic lab=vpre_ox}
C {lab_pin.sym} -320 430 0 1 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} -200 400 0 0 {name=vwe_ox value="0.5"}
C {lab_pin.sym} -200 370 0 1 {name=l11 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} -200 430 0 1 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} -80 400 0 0 {name=vcas_ox value="0.2"}
C {lab_pin.sym} -80 370 0 1 {name=l13 sig_type=std_logic lab=vcas_ox}
C {lab_pin.sym} -80 430 0 1 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} 40 400 0 0 {name=vtn0 value="0"}
C {lab_pin.sym} 40 370 0 1 {name=l15 sig_type=std_logic lab=tn0}
C {lab_pin.sym} 40 430 0 1 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} -800 550 0 0 {name=vtn1 value="0"}
C {lab_pin.sym} -800 520 0 1 {name=l17 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -800 580 0 1 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} -680 550 0 0 {name=vtn2 value="0"}
C {lab_pin.sym} -680 520 0 1 {name=l19 sig_type=std_logic lab=tn2}
C {lab_pin.sym} -680 580 0 1 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} -560 550 0 0 {name=vtn3 value="0"}
C {lab_pin.sym} -560 520 0 1 {name=l21 sig_type=std_logic lab=tn3}
C {lab_pin.sym} -560 580 0 1 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} -440 550 0 0 {name=vtn4 value="\{vdd\}"}
C {lab_pin.sym} -440 520 0 1 {name=l23 sig_type=std_logic lab=tn4}
C {lab_pin.sym} -440 580 0 1 {name=l24 sig_type=std_logic lab=0}
C {integrator_ox.sym} 0 0 0 0 {name=xox}
C {lab_pin.sym} -80 -90 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -70 0 0 {name=l26 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} -80 -50 0 0 {name=l27 sig_type=std_logic lab=vcas_ox}
C {lab_pin.sym} -80 -30 0 0 {name=l28 sig_type=std_logic lab=vc_ox}
C {lab_pin.sym} -80 -10 0 0 {name=l29 sig_type=std_logic lab=vpre_ox}
C {lab_pin.sym} -80 10 0 0 {name=l30 sig_type=std_logic lab=rst}
C {lab_pin.sym} -80 30 0 0 {name=l31 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -80 50 0 0 {name=l32 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -80 70 0 0 {name=l33 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -80 90 0 0 {name=l34 sig_type=std_logic lab=tn2}
C {lab_pin.sym} -80 110 0 0 {name=l35 sig_type=std_logic lab=tn3}
C {lab_pin.sym} -80 130 0 0 {name=l36 sig_type=std_logic lab=tn4}
C {isource.sym} -320 550 0 0 {name=ipulse_ox value="pwl(0 0 12u 0 12.01u 2n 19.5u 2n 19.51u 0)"}
C {lab_pin.sym} -320 520 0 1 {name=l37 sig_type=std_logic lab=vc_ox}
C {lab_pin.sym} -320 580 0 1 {name=l38 sig_type=std_logic lab=0}
C {vsource.sym} -200 550 0 0 {name=vpre_red value="0.2"}
C {lab_pin.sym} -200 520 0 1 {name=l39 sig_type=std_logic lab=vpre_red}
C {lab_pin.sym} -200 580 0 1 {name=l40 sig_type=std_logic lab=0}
C {vsource.sym} -80 550 0 0 {name=vwe_red value="2.0"}
C {lab_pin.sym} -80 520 0 1 {name=l41 sig_type=std_logic lab=we_red}
C {lab_pin.sym} -80 580 0 1 {name=l42 sig_type=std_logic lab=0}
C {vsource.sym} 40 550 0 0 {name=vcas_red value="2.3"}
C {lab_pin.sym} 40 520 0 1 {name=l43 sig_type=std_logic lab=vcas_red}
C {lab_pin.sym} 40 580 0 1 {name=l44 sig_type=std_logic lab=0}
C {vsource.sym} -800 700 0 0 {name=vt0 value="\{vdd\}"}
C {lab_pin.sym} -800 670 0 1 {name=l45 sig_type=std_logic lab=t0}
C {lab_pin.sym} -800 730 0 1 {name=l46 sig_type=std_logic lab=0}
C {vsource.sym} -680 700 0 0 {name=vt1 value="\{vdd\}"}
C {lab_pin.sym} -680 670 0 1 {name=l47 sig_type=std_logic lab=t1}
C {lab_pin.sym} -680 730 0 1 {name=l48 sig_type=std_logic lab=0}
C {vsource.sym} -560 700 0 0 {name=vt2 value="\{vdd\}"}
C {lab_pin.sym} -560 670 0 1 {name=l49 sig_type=std_logic lab=t2}
C {lab_pin.sym} -560 730 0 1 {name=l50 sig_type=std_logic lab=0}
C {vsource.sym} -440 700 0 0 {name=vt3 value="\{vdd\}"}
C {lab_pin.sym} -440 670 0 1 {name=l51 sig_type=std_logic lab=t3}
C {lab_pin.sym} -440 730 0 1 {name=l52 sig_type=std_logic lab=0}
C {vsource.sym} -320 700 0 0 {name=vt4 value="0"}
C {lab_pin.sym} -320 670 0 1 {name=l53 sig_type=std_logic lab=t4}
C {lab_pin.sym} -320 730 0 1 {name=l54 sig_type=std_logic lab=0}
C {integrator_red.sym} 500 0 0 0 {name=xred}
C {lab_pin.sym} 420 -100 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -80 0 0 {name=l56 sig_type=std_logic lab=we_red}
C {lab_pin.sym} 420 -60 0 0 {name=l57 sig_type=std_logic lab=vcas_red}
C {lab_pin.sym} 420 -40 0 0 {name=l58 sig_type=std_logic lab=vc_red}
C {lab_pin.sym} 420 -20 0 0 {name=l59 sig_type=std_logic lab=vpre_red}
C {lab_pin.sym} 420 0 0 0 {name=l60 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 20 0 0 {name=l61 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 420 40 0 0 {name=l62 sig_type=std_logic lab=t0}
C {lab_pin.sym} 420 60 0 0 {name=l63 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 80 0 0 {name=l64 sig_type=std_logic lab=t2}
C {lab_pin.sym} 420 100 0 0 {name=l65 sig_type=std_logic lab=t3}
C {lab_pin.sym} 420 120 0 0 {name=l66 sig_type=std_logic lab=t4}
C {isource.sym} -200 700 0 0 {name=ipulse_red value="pwl(0 0 12u 0 12.01u 2n 19.5u 2n 19.51u 0)"}
C {lab_pin.sym} -200 670 0 1 {name=l67 sig_type=std_logic lab=0}
C {lab_pin.sym} -200 730 0 1 {name=l68 sig_type=std_logic lab=vc_red}
C {vsource.sym} -80 700 0 0 {name=vwell_red value="0"}
C {lab_pin.sym} -80 670 0 1 {name=l69 sig_type=std_logic lab=we_red}
C {lab_pin.sym} -80 730 0 1 {name=l70 sig_type=std_logic lab=well_red}
C {code_shown.sym} -800 -500 0 0 {name=control only_toplevel=true value="
.param vdd=3.3
.param trel=10u


* frame high until trel, 10 ns edges

* oxidation channel, cascode held off, trim code 15
* 15 fC swing after release

* reduction channel, cascode held off, trim code 15

* the extraction has no well-to-substrate diode, so the cascode's n-well
* (drawn 12.82 x 3.24 um, tied to we) gets the kit's nearest model here
xwell_red well_red vss ddnwpsub ab=41.5368p pb=32.12u

* not settled: the kit's 55 mOhm MIM resistors leave a round-off floor on vc, and at fast_hot
* the ox leakage reads 3.5 fA against 212 fA without them (doc/tolerances.md)
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-12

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

* around the 15 fC pulse
meas tran ox_pulse_start find v(vc_ox) at=12u
meas tran ox_pulse_end find v(vc_ox) at=19.6u
meas tran red_pulse_start find v(vc_red) at=12u
meas tran red_pulse_end find v(vc_red) at=19.6u

meas tran we_ox_current avg i(vwe_ox) from=25u to=775u
meas tran we_red_current avg i(vwe_red) from=25u to=775u
meas tran well_red_current avg i(vwell_red) from=25u to=775u

* signed: positive charge raises the node
let ox_q = 200*(ox_after - ox_before)*1e3
let red_q = 200*(red_after - red_before)*1e3
let ox_swing = (ox_after - ox_start)*1e3
let red_swing = (red_start - red_after)*1e3
echo swing_ox_mv = $&ox_swing
echo swing_red_mv = $&red_swing
echo charge_ox_signed_afc = $&ox_q
echo charge_red_signed_afc = $&red_q

* node capacitance at code 15 in this run, from the pulse
let ox_ff = 15/(ox_pulse_start - ox_pulse_end)
let red_ff = 15/(red_pulse_end - red_pulse_start)

* currents in the signal direction, out of vc_ox into the oxidation
* electrode and from the reduction electrode into vc_red
let ox_node = -ox_ff*(ox_end - ox_start)/750e-6*1e-3
let red_node = red_ff*(red_end - red_start)/750e-6*1e-3
let ox_electrode = we_ox_current*1e12
let red_electrode = -we_red_current*1e12
let red_well = well_red_current*1e12

* what vc gets that the electrode does not supply, and the reverse
let ox_error = ox_node - ox_electrode
let red_error = red_node - red_electrode
echo node_ff = $&ox_ff
echo node_ff = $&red_ff
echo node_pa = $&ox_node
echo node_pa = $&red_node
echo electrode_pa = $&ox_electrode
echo electrode_pa = $&red_electrode
echo well_red_pa = $&red_well
echo leak_ox_signed_pa = $&ox_error
echo leak_red_signed_pa = $&red_error

let charge_ox = abs(ox_q)/1e3
let charge_red = abs(red_q)/1e3
let leak_ox = abs(ox_error)
let leak_red = abs(red_error)
echo charge_fc = $&charge_ox
echo charge_fc = $&charge_red
echo leak_pa = $&leak_ox
echo leak_pa = $&leak_red
.endc
.end
"}

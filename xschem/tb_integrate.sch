v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {one 780 us integration of 20 pA on both integrators at trim code 7} -600 -380 0 0 0.4 0.4 {}
C {integrator_ox.sym} 0 0 0 0 {name=xox}
C {lab_pin.sym} -80 -110 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -90 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -70 0 0 {name=l3 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} -80 -50 0 0 {name=l4 sig_type=std_logic lab=vcas_ox}
C {lab_pin.sym} -80 -30 0 0 {name=l5 sig_type=std_logic lab=vc_ox}
C {lab_pin.sym} -80 -10 0 0 {name=l6 sig_type=std_logic lab=vpre_ox}
C {lab_pin.sym} -80 10 0 0 {name=l7 sig_type=std_logic lab=rst}
C {lab_pin.sym} -80 30 0 0 {name=l8 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -80 50 0 0 {name=l9 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -80 70 0 0 {name=l10 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -80 90 0 0 {name=l11 sig_type=std_logic lab=tn2}
C {lab_pin.sym} -80 110 0 0 {name=l12 sig_type=std_logic lab=tn3}
C {integrator_red.sym} 600 0 0 0 {name=xred}
C {lab_pin.sym} 520 -100 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -80 0 0 {name=l14 sig_type=std_logic lab=we_red}
C {lab_pin.sym} 520 -60 0 0 {name=l15 sig_type=std_logic lab=vcas_red}
C {lab_pin.sym} 520 -40 0 0 {name=l16 sig_type=std_logic lab=vc_red}
C {lab_pin.sym} 520 -20 0 0 {name=l17 sig_type=std_logic lab=vpre_red}
C {lab_pin.sym} 520 0 0 0 {name=l18 sig_type=std_logic lab=rst}
C {lab_pin.sym} 520 20 0 0 {name=l19 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 520 40 0 0 {name=l20 sig_type=std_logic lab=t0}
C {lab_pin.sym} 520 60 0 0 {name=l21 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 80 0 0 {name=l22 sig_type=std_logic lab=t2}
C {lab_pin.sym} 520 100 0 0 {name=l23 sig_type=std_logic lab=t3}
C {vsource.sym} -600 300 0 0 {name=vdd value="\{vdd\}"}
C {lab_pin.sym} -600 270 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 330 0 1 {name=l25 sig_type=std_logic lab=0}
C {vsource.sym} -480 300 0 0 {name=vss value="0"}
C {lab_pin.sym} -480 270 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 330 0 1 {name=l27 sig_type=std_logic lab=0}
C {vsource.sym} -360 300 0 0 {name=vrst value="pwl(0 \{vdd\} \{trel\} \{vdd\} \{trel+10n\} 0)"}
C {lab_pin.sym} -360 270 0 1 {name=l28 sig_type=std_logic lab=rst}
C {lab_pin.sym} -360 330 0 1 {name=l29 sig_type=std_logic lab=0}
C {vsource.sym} -240 300 0 0 {name=vrstn value="pwl(0 0 \{trel\} 0 \{trel+10n\} \{vdd\})"}
C {lab_pin.sym} -240 270 0 1 {name=l30 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -240 330 0 1 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} -120 300 0 0 {name=vpre_ox value="2.0"}
C {lab_pin.sym} -120 270 0 1 {name=l32 sig_type=std_logic lab=vpre_ox}
C {lab_pin.sym} -120 330 0 1 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} 0 300 0 0 {name=vcas_ox value="1.2"}
C {lab_pin.sym} 0 270 0 1 {name=l34 sig_type=std_logic lab=vcas_ox}
C {lab_pin.sym} 0 330 0 1 {name=l35 sig_type=std_logic lab=0}
C {isource.sym} -600 450 0 0 {name=iin_ox value="20p"}
C {lab_pin.sym} -600 420 0 1 {name=l36 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} -600 480 0 1 {name=l37 sig_type=std_logic lab=0}
C {vsource.sym} -480 450 0 0 {name=vtn0 value="0"}
C {lab_pin.sym} -480 420 0 1 {name=l38 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -480 480 0 1 {name=l39 sig_type=std_logic lab=0}
C {vsource.sym} -360 450 0 0 {name=vtn1 value="0"}
C {lab_pin.sym} -360 420 0 1 {name=l40 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -360 480 0 1 {name=l41 sig_type=std_logic lab=0}
C {vsource.sym} -240 450 0 0 {name=vtn2 value="0"}
C {lab_pin.sym} -240 420 0 1 {name=l42 sig_type=std_logic lab=tn2}
C {lab_pin.sym} -240 480 0 1 {name=l43 sig_type=std_logic lab=0}
C {vsource.sym} -120 450 0 0 {name=vtn3 value="\{vdd\}"}
C {lab_pin.sym} -120 420 0 1 {name=l44 sig_type=std_logic lab=tn3}
C {lab_pin.sym} -120 480 0 1 {name=l45 sig_type=std_logic lab=0}
C {vsource.sym} 0 450 0 0 {name=vpre_red value="0.2"}
C {lab_pin.sym} 0 420 0 1 {name=l46 sig_type=std_logic lab=vpre_red}
C {lab_pin.sym} 0 480 0 1 {name=l47 sig_type=std_logic lab=0}
C {vsource.sym} -600 600 0 0 {name=vcas_red value="1.2"}
C {lab_pin.sym} -600 570 0 1 {name=l48 sig_type=std_logic lab=vcas_red}
C {lab_pin.sym} -600 630 0 1 {name=l49 sig_type=std_logic lab=0}
C {isource.sym} -480 600 0 0 {name=iin_red value="20p"}
C {lab_pin.sym} -480 570 0 1 {name=l50 sig_type=std_logic lab=0}
C {lab_pin.sym} -480 630 0 1 {name=l51 sig_type=std_logic lab=we_red}
C {vsource.sym} -360 600 0 0 {name=vt0 value="\{vdd\}"}
C {lab_pin.sym} -360 570 0 1 {name=l52 sig_type=std_logic lab=t0}
C {lab_pin.sym} -360 630 0 1 {name=l53 sig_type=std_logic lab=0}
C {vsource.sym} -240 600 0 0 {name=vt1 value="\{vdd\}"}
C {lab_pin.sym} -240 570 0 1 {name=l54 sig_type=std_logic lab=t1}
C {lab_pin.sym} -240 630 0 1 {name=l55 sig_type=std_logic lab=0}
C {vsource.sym} -120 600 0 0 {name=vt2 value="\{vdd\}"}
C {lab_pin.sym} -120 570 0 1 {name=l56 sig_type=std_logic lab=t2}
C {lab_pin.sym} -120 630 0 1 {name=l57 sig_type=std_logic lab=0}
C {vsource.sym} 0 600 0 0 {name=vt3 value="0"}
C {lab_pin.sym} 0 570 0 1 {name=l58 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 630 0 1 {name=l59 sig_type=std_logic lab=0}
C {code_shown.sym} -600 -300 0 0 {name=control only_toplevel=true value="
.param vdd=3.3
.param trel=1u
* abstol 1e-13 moves the swing by 0.3 mV, inside 2 % of 75 mV (doc/tolerances.md)
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-12

.control
tran 100n 781u
meas tran ox_start find v(vc_ox) at=1u
meas tran ox_end find v(vc_ox) at=781u
meas tran red_start find v(vc_red) at=1u
meas tran red_end find v(vc_red) at=781u
let ox_swing = 1e3*(ox_start - ox_end)
let red_swing = 1e3*(red_end - red_start)
echo swing_mv = $&ox_swing
echo swing_mv = $&red_swing
.endc
"}

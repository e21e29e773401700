v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {one 780 us integration of 20 pA on both integrators at trim code 15} -800 -600 0 0 0.4 0.4 {}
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
C {vsource.sym} -200 400 0 0 {name=vcas_ox value="1.2"}
C {lab_pin.sym} -200 370 0 1 {name=l11 sig_type=std_logic lab=vcas_ox}
C {lab_pin.sym} -200 430 0 1 {name=l12 sig_type=std_logic lab=0}
C {isource.sym} -80 400 0 0 {name=iin_ox value="20p"}
C {lab_pin.sym} -80 370 0 1 {name=l13 sig_type=std_logic lab=we_ox}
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
C {vsource.sym} -320 550 0 0 {name=vpre_red value="0.2"}
C {lab_pin.sym} -320 520 0 1 {name=l37 sig_type=std_logic lab=vpre_red}
C {lab_pin.sym} -320 580 0 1 {name=l38 sig_type=std_logic lab=0}
C {vsource.sym} -200 550 0 0 {name=vcas_red value="1.2"}
C {lab_pin.sym} -200 520 0 1 {name=l39 sig_type=std_logic lab=vcas_red}
C {lab_pin.sym} -200 580 0 1 {name=l40 sig_type=std_logic lab=0}
C {isource.sym} -80 550 0 0 {name=iin_red value="20p"}
C {lab_pin.sym} -80 520 0 1 {name=l41 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 580 0 1 {name=l42 sig_type=std_logic lab=we_red}
C {vsource.sym} 40 550 0 0 {name=vt0 value="\{vdd\}"}
C {lab_pin.sym} 40 520 0 1 {name=l43 sig_type=std_logic lab=t0}
C {lab_pin.sym} 40 580 0 1 {name=l44 sig_type=std_logic lab=0}
C {vsource.sym} -800 700 0 0 {name=vt1 value="\{vdd\}"}
C {lab_pin.sym} -800 670 0 1 {name=l45 sig_type=std_logic lab=t1}
C {lab_pin.sym} -800 730 0 1 {name=l46 sig_type=std_logic lab=0}
C {vsource.sym} -680 700 0 0 {name=vt2 value="\{vdd\}"}
C {lab_pin.sym} -680 670 0 1 {name=l47 sig_type=std_logic lab=t2}
C {lab_pin.sym} -680 730 0 1 {name=l48 sig_type=std_logic lab=0}
C {vsource.sym} -560 700 0 0 {name=vt3 value="\{vdd\}"}
C {lab_pin.sym} -560 670 0 1 {name=l49 sig_type=std_logic lab=t3}
C {lab_pin.sym} -560 730 0 1 {name=l50 sig_type=std_logic lab=0}
C {vsource.sym} -440 700 0 0 {name=vt4 value="0"}
C {lab_pin.sym} -440 670 0 1 {name=l51 sig_type=std_logic lab=t4}
C {lab_pin.sym} -440 730 0 1 {name=l52 sig_type=std_logic lab=0}
C {integrator_red.sym} 500 0 0 0 {name=xred}
C {lab_pin.sym} 420 -100 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -80 0 0 {name=l54 sig_type=std_logic lab=we_red}
C {lab_pin.sym} 420 -60 0 0 {name=l55 sig_type=std_logic lab=vcas_red}
C {lab_pin.sym} 420 -40 0 0 {name=l56 sig_type=std_logic lab=vc_red}
C {lab_pin.sym} 420 -20 0 0 {name=l57 sig_type=std_logic lab=vpre_red}
C {lab_pin.sym} 420 0 0 0 {name=l58 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 20 0 0 {name=l59 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 420 40 0 0 {name=l60 sig_type=std_logic lab=t0}
C {lab_pin.sym} 420 60 0 0 {name=l61 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 80 0 0 {name=l62 sig_type=std_logic lab=t2}
C {lab_pin.sym} 420 100 0 0 {name=l63 sig_type=std_logic lab=t3}
C {lab_pin.sym} 420 120 0 0 {name=l64 sig_type=std_logic lab=t4}
C {code_shown.sym} -800 -500 0 0 {name=control only_toplevel=true value="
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
.end
"}

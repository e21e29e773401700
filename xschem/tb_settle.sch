v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {settling of both electrodes from the wrong side, set-point steps both ways and a step of the Faradaic current, reset closed} -800 -600 0 0 0.4 0.4 {}
C {vsource.sym} -800 400 0 0 {name=vdd value="\{vdd\}"}
C {lab_pin.sym} -800 370 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 430 0 1 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -680 400 0 0 {name=vss value="0"}
C {lab_pin.sym} -680 370 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 430 0 1 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -560 400 0 0 {name=vref value="0.1"}
C {lab_pin.sym} -560 370 0 1 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} -560 430 0 1 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -440 400 0 0 {name=vset_ox value="pwl(0 0.5 10u \{vox1\})"}
C {lab_pin.sym} -440 370 0 1 {name=l7 sig_type=std_logic lab=vset_ox}
C {lab_pin.sym} -440 430 0 1 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} -320 400 0 0 {name=vset_red value="pwl(0 2.0 10u \{vred1\})"}
C {lab_pin.sym} -320 370 0 1 {name=l9 sig_type=std_logic lab=vset_red}
C {lab_pin.sym} -320 430 0 1 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} -200 400 0 0 {name=vpre_ox value="2.0"}
C {lab_pin.sym} -200 370 0 1 {name=l11 sig_type=std_logic lab=vpre_ox}
C {lab_pin.sym} -200 430 0 1 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} -80 400 0 0 {name=vpre_red value="0.2"}
C {lab_pin.sym} -80 370 0 1 {name=l13 sig_type=std_logic lab=vpre_red}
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
C {vsource.sym} -320 550 0 0 {name=vt0 value="\{vdd\}"}
C {lab_pin.sym} -320 520 0 1 {name=l25 sig_type=std_logic lab=t0}
C {lab_pin.sym} -320 580 0 1 {name=l26 sig_type=std_logic lab=0}
C {vsource.sym} -200 550 0 0 {name=vt1 value="\{vdd\}"}
C {lab_pin.sym} -200 520 0 1 {name=l27 sig_type=std_logic lab=t1}
C {lab_pin.sym} -200 580 0 1 {name=l28 sig_type=std_logic lab=0}
C {vsource.sym} -80 550 0 0 {name=vt2 value="\{vdd\}"}
C {lab_pin.sym} -80 520 0 1 {name=l29 sig_type=std_logic lab=t2}
C {lab_pin.sym} -80 580 0 1 {name=l30 sig_type=std_logic lab=0}
C {vsource.sym} 40 550 0 0 {name=vt3 value="\{vdd\}"}
C {lab_pin.sym} 40 520 0 1 {name=l31 sig_type=std_logic lab=t3}
C {lab_pin.sym} 40 580 0 1 {name=l32 sig_type=std_logic lab=0}
C {vsource.sym} -800 700 0 0 {name=vt4 value="0"}
C {lab_pin.sym} -800 670 0 1 {name=l33 sig_type=std_logic lab=t4}
C {lab_pin.sym} -800 730 0 1 {name=l34 sig_type=std_logic lab=0}
C {vsource.sym} -680 700 0 0 {name=vrst value="\{vdd\}"}
C {lab_pin.sym} -680 670 0 1 {name=l35 sig_type=std_logic lab=rst}
C {lab_pin.sym} -680 730 0 1 {name=l36 sig_type=std_logic lab=0}
C {vsource.sym} -560 700 0 0 {name=vrstn value="0"}
C {lab_pin.sym} -560 670 0 1 {name=l37 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -560 730 0 1 {name=l38 sig_type=std_logic lab=0}
C {res.sym} -440 700 0 0 {name=rs_ox value="1k" m=1}
C {lab_pin.sym} -440 670 0 1 {name=l39 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} -440 730 0 1 {name=l40 sig_type=std_logic lab=dl_ox}
C {capa.sym} -320 700 0 0 {name=cdl_ox value="100n" m=1}
C {lab_pin.sym} -320 670 0 1 {name=l41 sig_type=std_logic lab=dl_ox}
C {lab_pin.sym} -320 730 0 1 {name=l42 sig_type=std_logic lab=ref}
C {isource.sym} -200 700 0 0 {name=iox value="pwl(0 \{i0\} 10u 20p)"}
C {lab_pin.sym} -200 670 0 1 {name=l43 sig_type=std_logic lab=dl_ox}
C {lab_pin.sym} -200 730 0 1 {name=l44 sig_type=std_logic lab=ref}
C {res.sym} -80 700 0 0 {name=rs_red value="1k" m=1}
C {lab_pin.sym} -80 670 0 1 {name=l45 sig_type=std_logic lab=we_red}
C {lab_pin.sym} -80 730 0 1 {name=l46 sig_type=std_logic lab=dl_red}
C {capa.sym} 40 700 0 0 {name=cdl_red value="100n" m=1}
C {lab_pin.sym} 40 670 0 1 {name=l47 sig_type=std_logic lab=dl_red}
C {lab_pin.sym} 40 730 0 1 {name=l48 sig_type=std_logic lab=ref}
C {isource.sym} -800 850 0 0 {name=ired value="pwl(0 \{i0\} 10u 20p)"}
C {lab_pin.sym} -800 820 0 1 {name=l49 sig_type=std_logic lab=ref}
C {lab_pin.sym} -800 880 0 1 {name=l50 sig_type=std_logic lab=dl_red}
C {vsource.sym} -680 850 0 0 {name=vsink_ox value="0"}
C {lab_pin.sym} -680 820 0 1 {name=l100 sig_type=std_logic lab=sink_ox}
C {lab_pin.sym} -680 880 0 1 {name=l101 sig_type=std_logic lab=vpre_red}
C {isource.sym} -560 850 0 0 {name=ikick_ox value="pwl(0 0 1u \{kick\} 9u \{kick\} 10u 0)"}
C {lab_pin.sym} -560 820 0 1 {name=l102 sig_type=std_logic lab=ref}
C {lab_pin.sym} -560 880 0 1 {name=l103 sig_type=std_logic lab=dl_ox}
C {isource.sym} -440 850 0 0 {name=ikick_red value="pwl(0 0 1u \{kick\} 9u \{kick\} 10u 0)"}
C {lab_pin.sym} -440 820 0 1 {name=l104 sig_type=std_logic lab=dl_red}
C {lab_pin.sym} -440 880 0 1 {name=l105 sig_type=std_logic lab=ref}
C {loop_bias.sym} 0 -300 0 0 {name=xbias}
C {lab_pin.sym} -80 -390 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -370 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -350 0 0 {name=l53 sig_type=std_logic lab=bp}
C {lab_pin.sym} -80 -330 0 0 {name=l54 sig_type=std_logic lab=bn}
C {loop_ox.sym} 0 0 0 0 {name=xox}
C {lab_pin.sym} -80 -90 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -70 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -50 0 0 {name=l57 sig_type=std_logic lab=vset_ox}
C {lab_pin.sym} -80 -30 0 0 {name=l58 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} -80 -10 0 0 {name=l59 sig_type=std_logic lab=vc_ox}
C {lab_pin.sym} -80 10 0 0 {name=l60 sig_type=std_logic lab=vpre_ox}
C {lab_pin.sym} -80 30 0 0 {name=l61 sig_type=std_logic lab=rst}
C {lab_pin.sym} -80 50 0 0 {name=l62 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -80 70 0 0 {name=l63 sig_type=std_logic lab=tn0}
C {lab_pin.sym} -80 90 0 0 {name=l64 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -80 110 0 0 {name=l65 sig_type=std_logic lab=tn2}
C {lab_pin.sym} -80 130 0 0 {name=l66 sig_type=std_logic lab=tn3}
C {lab_pin.sym} -80 150 0 0 {name=l67 sig_type=std_logic lab=tn4}
C {lab_pin.sym} -80 170 0 0 {name=l68 sig_type=std_logic lab=bp}
C {loop_red.sym} 500 0 0 0 {name=xred}
C {lab_pin.sym} 420 -90 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -70 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -50 0 0 {name=l71 sig_type=std_logic lab=vset_red}
C {lab_pin.sym} 420 -30 0 0 {name=l72 sig_type=std_logic lab=we_red}
C {lab_pin.sym} 420 -10 0 0 {name=l73 sig_type=std_logic lab=vc_red}
C {lab_pin.sym} 420 10 0 0 {name=l74 sig_type=std_logic lab=vpre_red}
C {lab_pin.sym} 420 30 0 0 {name=l75 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 50 0 0 {name=l76 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 420 70 0 0 {name=l77 sig_type=std_logic lab=t0}
C {lab_pin.sym} 420 90 0 0 {name=l78 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 110 0 0 {name=l79 sig_type=std_logic lab=t2}
C {lab_pin.sym} 420 130 0 0 {name=l80 sig_type=std_logic lab=t3}
C {lab_pin.sym} 420 150 0 0 {name=l81 sig_type=std_logic lab=t4}
C {lab_pin.sym} 420 170 0 0 {name=l82 sig_type=std_logic lab=bp}
C {lab_pin.sym} 420 190 0 0 {name=l83 sig_type=std_logic lab=bn}
C {code_shown.sym} -800 -500 0 0 {name=control only_toplevel=true value=".param vdd=3.3
.param case=1

* each event ends at 10 us, and each time counts from there; 1: 10 nC pushed onto each
* double layer, 100 mV to the wrong side (oxidation above, reduction below); 2: set-point
* steps of 100 mV that the settling devices serve (oxidation down, reduction up); 3: the
* steps that the cascodes serve; 4: the Faradaic current of both electrodes from 20 nA
* down to 20 pA
.param vox1=\{case==2 ? 0.4 : case==3 ? 0.6 : 0.5\}
.param vred1=\{case==2 ? 2.1 : case==3 ? 1.9 : 2.0\}
.param i0=\{case==4 ? 20n : 20p\}
.param kick=\{case==1 ? 1m : 0\}

* up to 1000 Newton iterations on the last step of gmin stepping, which the loops need at
* zero electrode current
.options gmin=1e-15 abstol=1e-15 itl1=1000

.control
* a failed operating point fails the run: the transient fallback, whose 10 us leaves the
* double layers unsettled, is off
optran 1 1 1 0 1u 0

option abstol=1e-12
tran 10u 20.01m

* time from the event to the last excursion beyond 10 mV; an electrode still outside at
* the stop reads the stop, 20 ms
let event = 10u
let out_ox = abs(v(we_ox) - v(vset_ox)) gt 0.01
let out_red = abs(v(we_red) - v(vset_red)) gt 0.01
let settle_ox = 1e3*max(vecmax(time*out_ox) - event, 0)
let settle_red = 1e3*max(vecmax(time*out_red) - event, 0)
let last = length(time) - 1
let end_ox = 1e3*(v(we_ox)[last] - v(vset_ox)[last])
let end_red = 1e3*(v(we_red)[last] - v(vset_red)[last])
let worst_ox = 1e3*vecmax(abs(v(we_ox) - v(vset_ox)))
let worst_red = 1e3*vecmax(abs(v(we_red) - v(vset_red)))

* settling devices: the oxidation sink through its own pin, which also carries the diode
* msn; the reduction source as the electrode current and the cascode's, which reaches
* vpre_red beside the oxidation sink
let sink_ox = 1e9*vecmax(i(vsink_ox))
let source_red = 1e9*vecmax((v(we_red) - v(dl_red))/1k + i(vpre_red) - i(vsink_ox))
let cascode_ox = -1e9*vecmin(i(vpre_ox))
let cascode_red = 1e9*vecmax(i(vpre_red) - i(vsink_ox))
echo worst_ox_mv = $&worst_ox
echo worst_red_mv = $&worst_red
echo end_ox_mv = $&end_ox
echo end_red_mv = $&end_red
echo settle_ox_ms = $&settle_ox
echo settle_red_ms = $&settle_red
echo settling_ox_na = $&sink_ox
echo settling_red_na = $&source_red
echo cascode_ox_na = $&cascode_ox
echo cascode_red_na = $&cascode_red
let settle = max(settle_ox, settle_red)
echo settle_ms = $&settle
.endc
.end
"}
C {lab_pin.sym} -80 190 0 0 {name=lnew1 sig_type=std_logic lab=bn}
C {lab_pin.sym} -80 210 0 0 {name=lnew2 sig_type=std_logic lab=sink_ox}

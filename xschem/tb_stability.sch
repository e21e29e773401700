v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {loop gain of both channels at the cascode gate, Middlebrook double injection, over the Randles grid, and at the electrode with the settling devices driving} -800 -600 0 0 0.4 0.4 {}
C {vsource.sym} -800 400 0 0 {name=vdd value="\{vdd\}"}
C {lab_pin.sym} -800 370 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 430 0 1 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -680 400 0 0 {name=vss value="0"}
C {lab_pin.sym} -680 370 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 430 0 1 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -560 400 0 0 {name=vref value="0.1"}
C {lab_pin.sym} -560 370 0 1 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} -560 430 0 1 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -440 400 0 0 {name=vset_ox value="0.5"}
C {lab_pin.sym} -440 370 0 1 {name=l7 sig_type=std_logic lab=vset_ox}
C {lab_pin.sym} -440 430 0 1 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} -320 400 0 0 {name=vset_red value="2.0"}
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
C {res.sym} -440 700 0 0 {name=rs_ox value="\{rs\}" m=1}
C {lab_pin.sym} -440 670 0 1 {name=l39 sig_type=std_logic lab=el_ox}
C {lab_pin.sym} -440 730 0 1 {name=l40 sig_type=std_logic lab=dl_ox}
C {capa.sym} -320 700 0 0 {name=cdl_ox value="\{cdl\}" m=1}
C {lab_pin.sym} -320 670 0 1 {name=l41 sig_type=std_logic lab=dl_ox}
C {lab_pin.sym} -320 730 0 1 {name=l42 sig_type=std_logic lab=ref}
C {isource.sym} -200 700 0 0 {name=iox value="dc \{faradaic_ox\}"}
C {lab_pin.sym} -200 670 0 1 {name=l43 sig_type=std_logic lab=dl_ox}
C {lab_pin.sym} -200 730 0 1 {name=l44 sig_type=std_logic lab=ref}
C {res.sym} -80 700 0 0 {name=rs_red value="\{rs\}" m=1}
C {lab_pin.sym} -80 670 0 1 {name=l45 sig_type=std_logic lab=el_red}
C {lab_pin.sym} -80 730 0 1 {name=l46 sig_type=std_logic lab=dl_red}
C {capa.sym} 40 700 0 0 {name=cdl_red value="\{cdl\}" m=1}
C {lab_pin.sym} 40 670 0 1 {name=l47 sig_type=std_logic lab=dl_red}
C {lab_pin.sym} 40 730 0 1 {name=l48 sig_type=std_logic lab=ref}
C {isource.sym} -800 850 0 0 {name=ired value="dc \{faradaic_red\}"}
C {lab_pin.sym} -800 820 0 1 {name=l49 sig_type=std_logic lab=ref}
C {lab_pin.sym} -800 880 0 1 {name=l50 sig_type=std_logic lab=dl_red}
C {vsource.sym} -680 850 0 0 {name=vinj_ox value="dc 0 ac 1"}
C {lab_pin.sym} -680 820 0 1 {name=l51 sig_type=std_logic lab=gate_ox}
C {lab_pin.sym} -680 880 0 1 {name=l52 sig_type=std_logic lab=out_ox}
C {isource.sym} -560 850 0 0 {name=iinj_ox value="dc 0 ac 0"}
C {lab_pin.sym} -560 820 0 1 {name=l53 sig_type=std_logic lab=0}
C {lab_pin.sym} -560 880 0 1 {name=l54 sig_type=std_logic lab=gate_ox}
C {vsource.sym} -440 850 0 0 {name=vinj_red value="dc 0 ac 1"}
C {lab_pin.sym} -440 820 0 1 {name=l55 sig_type=std_logic lab=gate_red}
C {lab_pin.sym} -440 880 0 1 {name=l56 sig_type=std_logic lab=out_red}
C {isource.sym} -320 850 0 0 {name=iinj_red value="dc 0 ac 0"}
C {lab_pin.sym} -320 820 0 1 {name=l57 sig_type=std_logic lab=0}
C {lab_pin.sym} -320 880 0 1 {name=l58 sig_type=std_logic lab=gate_red}
C {vsource.sym} -200 850 0 0 {name=vinj_e_ox value="dc 0 ac 0"}
C {lab_pin.sym} -200 820 0 1 {name=l100 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} -200 880 0 1 {name=l101 sig_type=std_logic lab=el_ox}
C {vsource.sym} -80 850 0 0 {name=vinj_e_red value="dc 0 ac 0"}
C {lab_pin.sym} -80 820 0 1 {name=l102 sig_type=std_logic lab=we_red}
C {lab_pin.sym} -80 880 0 1 {name=l103 sig_type=std_logic lab=el_red}
C {vsource.sym} 40 850 0 0 {name=vsink_ox value="0"}
C {lab_pin.sym} 40 820 0 1 {name=l104 sig_type=std_logic lab=sink_ox}
C {lab_pin.sym} 40 880 0 1 {name=l105 sig_type=std_logic lab=vpre_red}
C {loop_bias.sym} 0 -300 0 0 {name=xbias}
C {lab_pin.sym} -80 -390 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -370 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -350 0 0 {name=l61 sig_type=std_logic lab=bp}
C {lab_pin.sym} -80 -330 0 0 {name=l62 sig_type=std_logic lab=bn}
C {ota_ox.sym} 0 0 0 0 {name=xota_ox}
C {lab_pin.sym} -80 -90 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -70 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -50 0 0 {name=l65 sig_type=std_logic lab=vset_ox}
C {lab_pin.sym} -80 -30 0 0 {name=l66 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} -80 -10 0 0 {name=l67 sig_type=std_logic lab=out_ox}
C {lab_pin.sym} -80 10 0 0 {name=l68 sig_type=std_logic lab=bp}
C {integrator_ox.sym} 300 0 0 0 {name=xint_ox}
C {lab_pin.sym} 220 -90 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -70 0 0 {name=l70 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} 220 -50 0 0 {name=l71 sig_type=std_logic lab=gate_ox}
C {lab_pin.sym} 220 -30 0 0 {name=l72 sig_type=std_logic lab=vc_ox}
C {lab_pin.sym} 220 -10 0 0 {name=l73 sig_type=std_logic lab=vpre_ox}
C {lab_pin.sym} 220 10 0 0 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 30 0 0 {name=l75 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 220 50 0 0 {name=l76 sig_type=std_logic lab=tn0}
C {lab_pin.sym} 220 70 0 0 {name=l77 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 220 90 0 0 {name=l78 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 220 110 0 0 {name=l79 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 220 130 0 0 {name=l80 sig_type=std_logic lab=tn4}
C {ota_red.sym} 600 0 0 0 {name=xota_red}
C {lab_pin.sym} 520 -90 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -70 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -50 0 0 {name=l83 sig_type=std_logic lab=vset_red}
C {lab_pin.sym} 520 -30 0 0 {name=l84 sig_type=std_logic lab=we_red}
C {lab_pin.sym} 520 -10 0 0 {name=l85 sig_type=std_logic lab=out_red}
C {lab_pin.sym} 520 10 0 0 {name=l86 sig_type=std_logic lab=bp}
C {lab_pin.sym} 520 30 0 0 {name=l87 sig_type=std_logic lab=bn}
C {integrator_red.sym} 900 0 0 0 {name=xint_red}
C {lab_pin.sym} 820 -100 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -80 0 0 {name=l89 sig_type=std_logic lab=we_red}
C {lab_pin.sym} 820 -60 0 0 {name=l90 sig_type=std_logic lab=gate_red}
C {lab_pin.sym} 820 -40 0 0 {name=l91 sig_type=std_logic lab=vc_red}
C {lab_pin.sym} 820 -20 0 0 {name=l92 sig_type=std_logic lab=vpre_red}
C {lab_pin.sym} 820 0 0 0 {name=l93 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 20 0 0 {name=l94 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 820 40 0 0 {name=l95 sig_type=std_logic lab=t0}
C {lab_pin.sym} 820 60 0 0 {name=l96 sig_type=std_logic lab=t1}
C {lab_pin.sym} 820 80 0 0 {name=l97 sig_type=std_logic lab=t2}
C {lab_pin.sym} 820 100 0 0 {name=l98 sig_type=std_logic lab=t3}
C {lab_pin.sym} 820 120 0 0 {name=l99 sig_type=std_logic lab=t4}
C {code_shown.sym} -800 -500 0 0 {name=control only_toplevel=true value=".param vdd=3.3
.param cdl=100n
.param rs=1k
.param faradaic_ox=20p
.param faradaic_red=20p
.param settling=0

* settling state: a Faradaic current of the wrong sign that fades beyond the set-point
* windows, as a real electrode's does; with an ideal source the loops also solve with the
* electrodes at 10 V and -0.8 V and both output devices off
bset_ox ref dl_ox i=\{settling\}*0.5*(1 - tanh((v(dl_ox) - 1)/0.05))
bset_red dl_red ref i=\{settling\}*0.5*(1 + tanh((v(dl_red) - 1)/0.05))
.csparam settling = \{settling\}

* up to 1000 Newton iterations on the last step of gmin stepping, which the loops need at
* zero electrode current
.options gmin=1e-15 abstol=1e-15 itl1=1000

.control
* a failed operating point fails the run: the transient fallback, whose 10 us leaves the
* double layers unsettled, is off
optran 1 1 1 0 1u 0

if settling > 0
  * the electrode is one node of the amplifier's input and both its outputs, so the loop is
  * broken between it and the Randles load, where the voltage ratio is the loop gain of the
  * two one-ports
  alterparam faradaic_ox = 0
  alterparam faradaic_red = 0
  reset
  let r = @rs_ox[resistance]
  op
  let dev_ox = 1e3*(v(we_ox) - v(vset_ox))
  let dev_red = 1e3*(v(we_red) - v(vset_red))
  let electrode_ox = 1e9*(v(dl_ox) - v(el_ox))/r
  let electrode_red = 1e9*(v(el_red) - v(dl_red))/r
  let cascode_ox = -1e9*i(vpre_ox)
  let cascode_red = 1e9*(i(vpre_red) - i(vsink_ox))
  * the sink pin also carries the settling path's diode msn
  let device_ox = 1e9*i(vsink_ox)
  let device_red = electrode_red + cascode_red
  echo settling_dev_ox_mv = $&dev_ox
  echo settling_dev_red_mv = $&dev_red
  echo settling_electrode_ox_na = $&electrode_ox
  echo settling_electrode_red_na = $&electrode_red
  echo settling_cascode_ox_na = $&cascode_ox
  echo settling_cascode_red_na = $&cascode_red
  echo settling_device_ox_na = $&device_ox
  echo settling_device_red_na = $&device_red
  set opplot = $curplot

  alter vinj_ox acmag = 0
  alter vinj_red acmag = 0
  alter vinj_e_ox acmag = 1
  alter vinj_e_red acmag = 1
  ac dec 20 1e-6 1e6
  let t_ox = -v(el_ox)/v(we_ox)
  let t_red = -v(el_red)/v(we_red)
  let loop_ox = db(t_ox)
  let loop_red = db(t_red)
  let phase_ox = 180/pi*cph(t_ox)
  let phase_red = 180/pi*cph(t_red)
  meas ac unity_ox when loop_ox=0 fall=1
  meas ac unity_last_ox when loop_ox=0 fall=last
  meas ac unity_red when loop_red=0 fall=1
  meas ac unity_last_red when loop_red=0 fall=last
  meas ac phase_first_ox find phase_ox at=unity_ox
  meas ac phase_last_ox find phase_ox at=unity_last_ox
  meas ac phase_first_red find phase_red at=unity_red
  meas ac phase_last_red find phase_red at=unity_last_red
  let pm_ox = 180 + min(phase_first_ox, phase_last_ox)
  let pm_red = 180 + min(phase_first_red, phase_last_red)
  let dev_ox = \{$opplot\}.dev_ox
  let dev_red = \{$opplot\}.dev_red

  * the double layer makes the loop an integrator, -90 degrees at the lowest frequency; a
  * settling device past its drive lets the electrode run off
  if loop_ox[0] < 0 | abs(phase_ox[0] + 90) > 90 | abs(dev_ox) > 50
    let pm_ox = -180
  end
  if loop_red[0] < 0 | abs(phase_red[0] + 90) > 90 | abs(dev_red) > 50
    let pm_red = -180
  end
  echo settling_pm_ox_deg = $&pm_ox
  echo settling_pm_red_deg = $&pm_red
  echo settling_unity_ox_hz = $&unity_ox
  echo settling_unity_red_hz = $&unity_red
  let pm = min(pm_ox, pm_red)
  echo pm_deg = $&pm
else
  setplot new
  set results = $curplot

  * a half-decade grid over the range, then per channel the vertex of a parabola through
  * the three least margins and the current where the electrode pole meets the output pole
  compose grid values 2e-11 6e-11 2e-10 6e-10 2e-9 6e-9 2e-8 6e-8 2e-7 6e-7
  let n = length(grid)
  let points = n + 2
  let current_ox = vector(points)
  let current_red = vector(points)
  let margin_ox = vector(points)
  let margin_red = vector(points)
  let gain_ox = vector(points)
  let gain_red = vector(points)
  let electrode_ox = vector(points)
  let electrode_red = vector(points)
  let output_ox = vector(points)
  let output_red = vector(points)
  let meet_ox = 0
  let meet_red = 0
  let found_ox = 0
  let found_red = 0
  let refine_ox = 0
  let refine_red = 0

  let k = 0
  while k < points
    if k < n
      let current_ox[k] = grid[k]
      let current_red[k] = grid[k]
    end
    if k = n
      let current_ox[k] = refine_ox
      let current_red[k] = refine_red
    end
    if k = n + 1
      let current_ox[k] = meet_ox
      let current_red[k] = meet_red
    end
    if k = n + 1 & found_ox = 0 & found_red = 0
      break
    end
    * every current from its own operating point: stepped from the last one, fast_hot fails at 60 pA
    let now_ox = current_ox[k]
    let now_red = current_red[k]
    alterparam faradaic_ox = $&now_ox
    alterparam faradaic_red = $&now_red
    reset

    * voltage injection; the follower's pole is where v(we)/v(gate) is 3 dB down
    alter vinj_ox acmag = 1
    alter vinj_red acmag = 1
    alter iinj_ox acmag = 0
    alter iinj_red acmag = 0
    ac dec 20 1e-6 1e6
    set vplot = $curplot
    let tv_ox = -v(out_ox)/v(gate_ox)
    let tv_red = -v(out_red)/v(gate_red)
    let follow_ox = db(v(we_ox)/v(gate_ox))
    let follow_red = db(v(we_red)/v(gate_red))
    let level = follow_ox[0] - 3
    meas ac pole_electrode_ox when follow_ox=$&level fall=1
    let level = follow_red[0] - 3
    meas ac pole_electrode_red when follow_red=$&level fall=1
    let out_ox = v(out_ox)
    let out_red = v(out_red)
    let in_ox = v(we_ox)
    let in_red = v(we_red)
    let branch_ox = i(vinj_ox)
    let branch_red = i(vinj_red)

    * current injection
    alter vinj_ox acmag = 0
    alter vinj_red acmag = 0
    alter iinj_ox acmag = 1
    alter iinj_red acmag = 1
    ac dec 20 1e-6 1e6
    set iplot = $curplot
    * Middlebrook's (Tv Ti - 1)/(Tv + Ti + 2) with Ti = a/(1 - a) multiplied out: a is exactly
    * 1 at the lowest frequencies on 100 nF and 1 uF, where Ti divides by zero
    let a = i(vinj_ox)
    let t_ox = (\{$vplot\}.tv_ox*a - (1 - a))/(\{$vplot\}.tv_ox*(1 - a) + 2 - a)
    let a = i(vinj_red)
    let t_red = (\{$vplot\}.tv_red*a - (1 - a))/(\{$vplot\}.tv_red*(1 - a) + 2 - a)
    let loop_ox = db(t_ox)
    let loop_red = db(t_red)
    let phase_ox = 180/pi*cph(t_ox)
    let phase_red = 180/pi*cph(t_red)
    meas ac unity_ox when loop_ox=0 fall=1
    meas ac unity_last_ox when loop_ox=0 fall=last
    meas ac unity_red when loop_red=0 fall=1
    meas ac unity_last_red when loop_red=0 fall=last
    meas ac phase_first_ox find phase_ox at=unity_ox
    meas ac phase_last_ox find phase_ox at=unity_last_ox
    meas ac phase_first_red find phase_red at=unity_red
    meas ac phase_last_red find phase_red at=unity_last_red

    * the amplifier's own gain from both injections, v(out) = A v(we) + Z i(vinj), since at low
    * currents the gate's load current through Z outweighs A v(we) in either one alone
    let gain = (v(out_ox)*\{$vplot\}.branch_ox - \{$vplot\}.out_ox*i(vinj_ox))/(v(we_ox)*\{$vplot\}.branch_ox - \{$vplot\}.in_ox*i(vinj_ox))
    let amplify_ox = db(gain)
    let gain = (v(out_red)*\{$vplot\}.branch_red - \{$vplot\}.out_red*i(vinj_red))/(v(we_red)*\{$vplot\}.branch_red - \{$vplot\}.in_red*i(vinj_red))
    let amplify_red = db(gain)
    let level = amplify_ox[0] - 3
    meas ac pole_output_ox when amplify_ox=$&level fall=1
    let level = amplify_red[0] - 3
    meas ac pole_output_red when amplify_red=$&level fall=1

    let pm_ox = 180 + min(phase_first_ox, phase_last_ox)
    let pm_red = 180 + min(phase_first_red, phase_last_red)

    * a loop whose gain is not positive and above unity at the lowest frequency has no margin
    if abs(phase_ox[0]) > 90 | loop_ox[0] < 0
      let pm_ox = -180
    end
    if abs(phase_red[0]) > 90 | loop_red[0] < 0
      let pm_red = -180
    end

    * gain margin at the first -180 degrees, 1000 dB where the phase never gets there
    let gm_ox = 1000
    let gm_red = 1000
    if vecmin(phase_ox) < -180
      meas ac invert_ox when phase_ox=-180 fall=1
      meas ac loop_invert_ox find loop_ox at=invert_ox
      let gm_ox = -loop_invert_ox
    end
    if vecmin(phase_red) < -180
      meas ac invert_red when phase_red=-180 fall=1
      meas ac loop_invert_red find loop_red at=invert_red
      let gm_red = -loop_invert_red
    end

    setplot $results
    let margin_ox[k] = \{$iplot\}.pm_ox
    let margin_red[k] = \{$iplot\}.pm_red
    let gain_ox[k] = \{$iplot\}.gm_ox
    let gain_red[k] = \{$iplot\}.gm_red
    let electrode_ox[k] = \{$vplot\}.pole_electrode_ox
    let electrode_red[k] = \{$vplot\}.pole_electrode_red
    let output_ox[k] = \{$iplot\}.pole_output_ox
    let output_red[k] = \{$iplot\}.pole_output_red
    destroy $vplot
    destroy $iplot
    let shown_ox = margin_ox[k]
    let shown_red = margin_red[k]
    let ratio_ox = electrode_ox[k]/output_ox[k]
    let ratio_red = electrode_red[k]/output_red[k]
    echo point ox $&now_ox A margin $&shown_ox deg pole ratio $&ratio_ox, red $&now_red A margin $&shown_red deg pole ratio $&ratio_red

    if k = n - 1
      * least margin on the grid, and the parabola's vertex in log current around it
      let low_ox = 0
      let low_red = 0
      let j = 1
      while j < n
        if margin_ox[j] < margin_ox[low_ox]
          let low_ox = j
        end
        if margin_red[j] < margin_red[low_red]
          let low_red = j
        end
        let j = j + 1
      end
      let refine_ox = grid[low_ox]
      if low_ox > 0 & low_ox < n - 1
        let x1 = ln(grid[low_ox-1])
        let x2 = ln(grid[low_ox])
        let x3 = ln(grid[low_ox+1])
        let y1 = margin_ox[low_ox-1]
        let y2 = margin_ox[low_ox]
        let y3 = margin_ox[low_ox+1]
        let top = (x2-x1)^2*(y2-y3) - (x2-x3)^2*(y2-y1)
        let bottom = (x2-x1)*(y2-y3) - (x2-x3)*(y2-y1)
        let refine_ox = exp(x2 - 0.5*top/bottom)
      end
      let refine_red = grid[low_red]
      if low_red > 0 & low_red < n - 1
        let x1 = ln(grid[low_red-1])
        let x2 = ln(grid[low_red])
        let x3 = ln(grid[low_red+1])
        let y1 = margin_red[low_red-1]
        let y2 = margin_red[low_red]
        let y3 = margin_red[low_red+1]
        let top = (x2-x1)^2*(y2-y3) - (x2-x3)^2*(y2-y1)
        let bottom = (x2-x1)*(y2-y3) - (x2-x3)*(y2-y1)
        let refine_red = exp(x2 - 0.5*top/bottom)
      end

      * meeting current by log interpolation of the pole ratio; 0 where it stays on one side
      let j = 0
      while j < n - 1
        let r1 = electrode_ox[j]/output_ox[j]
        let r2 = electrode_ox[j+1]/output_ox[j+1]
        if r1 < 1 & r2 >= 1
          let meet_ox = grid[j]*exp(ln(grid[j+1]/grid[j])*ln(r1)/ln(r1/r2))
        end
        let r1 = electrode_red[j]/output_red[j]
        let r2 = electrode_red[j+1]/output_red[j+1]
        if r1 < 1 & r2 >= 1
          let meet_red = grid[j]*exp(ln(grid[j+1]/grid[j])*ln(r1)/ln(r1/r2))
        end
        let j = j + 1
      end
      let found_ox = meet_ox
      let found_red = meet_red
      if meet_ox = 0
        let meet_ox = refine_ox
      end
      if meet_red = 0
        let meet_red = refine_red
      end
    end
    let k = k + 1
  end

  * worst over every current of the run
  let worst_ox = 0
  let worst_red = 0
  let j = 1
  while j < k
    if margin_ox[j] < margin_ox[worst_ox]
      let worst_ox = j
    end
    if margin_red[j] < margin_red[worst_red]
      let worst_red = j
    end
    let j = j + 1
  end
  let pm = min(margin_ox[worst_ox], margin_red[worst_red])
  echo pm_deg = $&pm
  let figure = margin_ox[worst_ox]
  echo pm_ox_deg = $&figure
  let figure = 1e9*current_ox[worst_ox]
  echo worst_ox_na = $&figure
  let figure = gain_ox[worst_ox]
  if figure < 1000
    echo gain_margin_ox_db = $&figure
  else
    echo ox: the phase stays above -180 degrees up to 1 MHz at the least margin
  end
  let figure = margin_red[worst_red]
  echo pm_red_deg = $&figure
  let figure = 1e9*current_red[worst_red]
  echo worst_red_na = $&figure
  let figure = gain_red[worst_red]
  if figure < 1000
    echo gain_margin_red_db = $&figure
  else
    echo red: the phase stays above -180 degrees up to 1 MHz at the least margin
  end
  let figure = output_ox[0]
  echo output_pole_ox_hz = $&figure
  let figure = output_red[0]
  echo output_pole_red_hz = $&figure
  if found_ox > 0
    let figure = 1e9*found_ox
    echo meet_ox_na = $&figure
    let figure = margin_ox[n+1]
    echo meet_pm_ox_deg = $&figure
  else
    let figure = electrode_ox[n-1]/output_ox[n-1]
    echo ox: the poles do not meet between 20 pA and 600 nA, electrode over output pole $&figure at 600 nA
  end
  if found_red > 0
    let figure = 1e9*found_red
    echo meet_red_na = $&figure
    let figure = margin_red[n+1]
    echo meet_pm_red_deg = $&figure
  else
    let figure = electrode_red[n-1]/output_red[n-1]
    echo red: the poles do not meet between 20 pA and 600 nA, electrode over output pole $&figure at 600 nA
  end
end
.endc
.end
"}
C {lab_pin.sym} -80 30 0 0 {name=lnew1 sig_type=std_logic lab=bn}
C {lab_pin.sym} -80 50 0 0 {name=lnew2 sig_type=std_logic lab=sink_ox}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {effective integrating capacitance of both integrators at every trim code} -800 -600 0 0 0.4 0.4 {}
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
C {isource.sym} -80 400 0 0 {name=iin_ox value="\{iin\}"}
C {lab_pin.sym} -80 370 0 1 {name=l13 sig_type=std_logic lab=we_ox}
C {lab_pin.sym} -80 430 0 1 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} 40 400 0 0 {name=vtn0 value="\{vdd*(1-b0)\}"}
C {lab_pin.sym} 40 370 0 1 {name=l15 sig_type=std_logic lab=tn0}
C {lab_pin.sym} 40 430 0 1 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} -800 550 0 0 {name=vtn1 value="\{vdd*(1-b1)\}"}
C {lab_pin.sym} -800 520 0 1 {name=l17 sig_type=std_logic lab=tn1}
C {lab_pin.sym} -800 580 0 1 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} -680 550 0 0 {name=vtn2 value="\{vdd*(1-b2)\}"}
C {lab_pin.sym} -680 520 0 1 {name=l19 sig_type=std_logic lab=tn2}
C {lab_pin.sym} -680 580 0 1 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} -560 550 0 0 {name=vtn3 value="\{vdd*(1-b3)\}"}
C {lab_pin.sym} -560 520 0 1 {name=l21 sig_type=std_logic lab=tn3}
C {lab_pin.sym} -560 580 0 1 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} -440 550 0 0 {name=vtn4 value="\{vdd*(1-b4)\}"}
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
C {isource.sym} -80 550 0 0 {name=iin_red value="\{iin\}"}
C {lab_pin.sym} -80 520 0 1 {name=l41 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 580 0 1 {name=l42 sig_type=std_logic lab=we_red}
C {vsource.sym} 40 550 0 0 {name=vt0 value="\{vdd*b0\}"}
C {lab_pin.sym} 40 520 0 1 {name=l43 sig_type=std_logic lab=t0}
C {lab_pin.sym} 40 580 0 1 {name=l44 sig_type=std_logic lab=0}
C {vsource.sym} -800 700 0 0 {name=vt1 value="\{vdd*b1\}"}
C {lab_pin.sym} -800 670 0 1 {name=l45 sig_type=std_logic lab=t1}
C {lab_pin.sym} -800 730 0 1 {name=l46 sig_type=std_logic lab=0}
C {vsource.sym} -680 700 0 0 {name=vt2 value="\{vdd*b2\}"}
C {lab_pin.sym} -680 670 0 1 {name=l47 sig_type=std_logic lab=t2}
C {lab_pin.sym} -680 730 0 1 {name=l48 sig_type=std_logic lab=0}
C {vsource.sym} -560 700 0 0 {name=vt3 value="\{vdd*b3\}"}
C {lab_pin.sym} -560 670 0 1 {name=l49 sig_type=std_logic lab=t3}
C {lab_pin.sym} -560 730 0 1 {name=l50 sig_type=std_logic lab=0}
C {vsource.sym} -440 700 0 0 {name=vt4 value="\{vdd*b4\}"}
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
.param code=0
.param iin=20n
.param b0=\{code - 2*floor(code/2)\}
.param b1=\{floor(code/2) - 2*floor(code/4)\}
.param b2=\{floor(code/4) - 2*floor(code/8)\}
.param b3=\{floor(code/8) - 2*floor(code/16)\}
.param b4=\{floor(code/16)\}


* oxidation channel, input current drawn from the cascode source

* reduction channel, input current pushed into the cascode source

* The comparator input and the channel wiring are not drawn yet.  Their 15 fF
* is reserved with ideal capacitors, because neither moves with the MIM corner.
creserve_ox vc_ox vss 15f
creserve_red vc_red vss 15f

* not settled: abstol 1e-14 moves the agreement by up to 0.56 % and takes 32 minutes a corner,
* because the kit's 55 mOhm MIM resistors set the error (doc/tolerances.md)
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-13

.control
* every code at 20 nA, for the steps
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  alterparam iin = 20n
  reset
  tran 10n 16u
  meas tran ox_t1 when v(vc_ox)=1.95 fall=1
  meas tran ox_t2 when v(vc_ox)=1.0 fall=1
  meas tran red_t1 when v(vc_red)=0.25 rise=1
  meas tran red_t2 when v(vc_red)=1.2 rise=1
  let ox_fast_ff = 1e15*20n*(ox_t2 - ox_t1)/0.95
  let red_fast_ff = 1e15*20n*(red_t2 - red_t1)/0.95
  echo ox_code\{$code\}_fast_ff = $&ox_fast_ff
  echo red_code\{$code\}_fast_ff = $&red_fast_ff
  if $code eq 0
    set ox_low = $&ox_fast_ff
    set red_low = $&red_fast_ff
  end
  if $code eq 15
    set ox_mid = $&ox_fast_ff
    set red_mid = $&red_fast_ff
  end
  if $code eq 31
    set ox_high = $&ox_fast_ff
    set red_high = $&red_fast_ff
  end
end

* the slow 20 pA runs at the ends and the middle only
foreach code 0 15 31
  if $code eq 0
    set ox_fast = $ox_low
    set red_fast = $red_low
  end
  if $code eq 15
    set ox_fast = $ox_mid
    set red_fast = $red_mid
  end
  if $code eq 31
    set ox_fast = $ox_high
    set red_fast = $red_high
  end

  alterparam code = $code
  alterparam iin = 20p
  reset
  tran 100n 752u
  meas tran ox_v1 find v(vc_ox) at=2u
  meas tran ox_v2 find v(vc_ox) at=752u
  meas tran red_v1 find v(vc_red) at=2u
  meas tran red_v2 find v(vc_red) at=752u
  let ox_slow = 20p*750u/(ox_v1 - ox_v2)
  let red_slow = 20p*750u/(red_v2 - red_v1)
  let ox_fast = $ox_fast*1e-15
  let red_fast = $red_fast*1e-15

  let ox_slow_ff = ox_slow*1e15
  let red_slow_ff = red_slow*1e15
  let ox_agree = 100*abs(ox_slow - ox_fast)/ox_fast
  let red_agree = 100*abs(red_slow - red_fast)/red_fast
  echo ox_code\{$code\}_slow_ff = $&ox_slow_ff
  echo red_code\{$code\}_slow_ff = $&red_slow_ff
  echo agree_pct = $&ox_agree
  echo agree_pct = $&red_agree
end

let ox_low = $ox_low
let red_low = $red_low
let ox_mid = $ox_mid
let red_mid = $red_mid
let ox_high = $ox_high
let red_high = $red_high
let ox_span = 100*(ox_high - ox_low)/ox_mid
let red_span = 100*(red_high - red_low)/red_mid
echo low_ff = $&ox_low
echo low_ff = $&red_low
echo high_ff = $&ox_high
echo high_ff = $&red_high
echo span_pct = $&ox_span
echo span_pct = $&red_span
.endc
.end
"}

effective integrating capacitance of both integrators at every trim code

.param vdd=3.3
.param trel=1u
.param code=0
.param iin=20n
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16)}

vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
vrstn rst_n 0 pwl(0 0 {trel} 0 {trel+10n} {vdd})

* oxidation channel, input current drawn from the cascode source
vpre_ox vpre_ox 0 2.0
vcas_ox vcas_ox 0 1.2
iin_ox we_ox 0 {iin}
vtn0 tn0 0 {vdd*(1-b0)}
vtn1 tn1 0 {vdd*(1-b1)}
vtn2 tn2 0 {vdd*(1-b2)}
vtn3 tn3 0 {vdd*(1-b3)}
vtn4 tn4 0 {vdd*(1-b4)}
xox vss we_ox vcas_ox vc_ox vpre_ox rst rst_n tn0 tn1 tn2 tn3 tn4 integrator_ox

* reduction channel, input current pushed into the cascode source
vpre_red vpre_red 0 0.2
vcas_red vcas_red 0 1.2
iin_red 0 we_red {iin}
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vt4 t4 0 {vdd*b4}
xred vss we_red vcas_red vc_red vpre_red rst rst_n t0 t1 t2 t3 t4 integrator_red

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
  echo "ox_code{$code}_fast_ff = $&ox_fast_ff"
  echo "red_code{$code}_fast_ff = $&red_fast_ff"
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
  echo "ox_code{$code}_slow_ff = $&ox_slow_ff"
  echo "red_code{$code}_slow_ff = $&red_slow_ff"
  echo "agree_pct = $&ox_agree"
  echo "agree_pct = $&red_agree"
end

let ox_low = $ox_low
let red_low = $red_low
let ox_mid = $ox_mid
let red_mid = $red_mid
let ox_high = $ox_high
let red_high = $red_high
let ox_span = 100*(ox_high - ox_low)/ox_mid
let red_span = 100*(red_high - red_low)/red_mid
echo "low_ff = $&ox_low"
echo "low_ff = $&red_low"
echo "high_ff = $&ox_high"
echo "high_ff = $&red_high"
echo "span_pct = $&ox_span"
echo "span_pct = $&red_span"
.endc
.end

electrode loops at 20 pA, .noise of the measured current against a transient-noise run, typical

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 37
.include ../netlist/loop_bias.spice
.include ../netlist/loop_ox.spice
.include ../netlist/loop_red.spice
.include trnoise_loops.inc
.include sources.sp

* white part sampled every nt, 1/f part after Kasdin as trnoise makes it:
* one-sided densities 2 na^2 nt and 2 namp^2 nt / (2 pi f nt)^alpha
.param nt=0.1m
.param na_ox={sqrt(white_ox/(2*nt))}
.param namp_ox={sqrt(s1_ox*pow(6.283185307*nt, alpha_ox)/(2*nt))}
.param na_red={sqrt(white_red/(2*nt))}
.param namp_red={sqrt(s1_red*pow(6.283185307*nt, alpha_red)/(2*nt))}
vset_ox vset_ox 0 dc 0.5 ac 0 trnoise({na_ox} {nt} {alpha_ox} {namp_ox})
vset_red vset_red 0 dc 2.0 ac 0 trnoise({na_red} {nt} {alpha_red} {namp_red})
.csparam step = {nt}
.csparam fitted_ox = {sqrt(white_ox*1249 + s1_ox*(pow(1250, 1 - alpha_ox) - pow(1, 1 - alpha_ox))/(1 - alpha_ox))}
.csparam fitted_low_ox = {sqrt(white_ox*9 + s1_ox*(pow(10, 1 - alpha_ox) - pow(1, 1 - alpha_ox))/(1 - alpha_ox))}
.csparam fitted_middle_ox = {sqrt(white_ox*90 + s1_ox*(pow(100, 1 - alpha_ox) - pow(10, 1 - alpha_ox))/(1 - alpha_ox))}
.csparam fitted_high_ox = {sqrt(white_ox*1150 + s1_ox*(pow(1250, 1 - alpha_ox) - pow(100, 1 - alpha_ox))/(1 - alpha_ox))}
.csparam fitted_red = {sqrt(white_red*1249 + s1_red*(pow(1250, 1 - alpha_red) - pow(1, 1 - alpha_red))/(1 - alpha_red))}
.csparam fitted_low_red = {sqrt(white_red*9 + s1_red*(pow(10, 1 - alpha_red) - pow(1, 1 - alpha_red))/(1 - alpha_red))}
.csparam fitted_middle_red = {sqrt(white_red*90 + s1_red*(pow(100, 1 - alpha_red) - pow(10, 1 - alpha_red))/(1 - alpha_red))}
.csparam fitted_high_red = {sqrt(white_red*1150 + s1_red*(pow(1250, 1 - alpha_red) - pow(100, 1 - alpha_red))/(1 - alpha_red))}
.options seed=20

.control
op
let ron_ox = 1e-3/@n.xox.xint.xmrst.nsg13_hv_pmos[gds]
let ron_red = 1e-3/@n.xred.xint.xmrst.nsg13_hv_nmos[gds]
echo "ox_reset_on_kohm = $&ron_ox"
echo "red_reset_on_kohm = $&ron_red"

* at abstol 1e-16 the transient stalls on the vset_red branch within 0.1 s;
* 10 fA is far below the pA being measured
option abstol=1e-14 method=gear
tran $&step 6.5535
let last = time[length(time) - 1]
if last < 6.55
  echo "transient stopped at $&last s"
  quit 1
end
rusage totiter
option abstol=1e-16 method=trap

* detrended and under a Hann window scaled to keep the noise power; 65536
* points, because fft pads to a power of two
linearize i(vmeas_ox) i(vmeas_red) v(vset_ox) v(vset_red)
let span = time[length(time) - 1] - time[0]
let centred = time - mean(time)
let hann = sqrt(8/3)*(0.5 - 0.5*cos(2*pi*(time - time[0])/span))
let measured_ox = i(vmeas_ox)
let measured_red = i(vmeas_red)
let source_ox = v(vset_ox)
let source_red = v(vset_red)
foreach signal measured_ox measured_red source_ox source_red
  let level = {$signal} - mean({$signal})
  let {$signal} = hann*(level - centred*mean(centred*level)/mean(centred^2))
  let {$signal} = {$signal} - mean({$signal})
  let power_{$signal} = mean({$signal}^2)
end
set linear = $curplot
set specwindow = none
fft measured_ox measured_red source_ox source_red

* one-sided power of each bin is |a|^2/2, so the sum over bins is the mean square
let low = (frequency ge 1) and (frequency lt 10)
let middle = (frequency ge 10) and (frequency lt 100)
let high = (frequency ge 100) and (frequency le 1250)
let inband = (frequency ge 1) and (frequency le 1250)
let bins = length(frequency)
foreach channel ox red
  let power = mag(measured_{$channel})^2/2
  let parseval_{$channel} = mean(power)*bins/{$linear}.power_measured_{$channel}
  let transient_{$channel} = 1e12*sqrt(mean(power*inband)*bins)
  let low_{$channel} = 1e12*sqrt(mean(power*low)*bins)
  let middle_{$channel} = 1e12*sqrt(mean(power*middle)*bins)
  let high_{$channel} = 1e12*sqrt(mean(power*high)*bins)
  let sourced = mag(source_{$channel})^2/2
  let source_band = 1e6*sqrt(mean(sourced*inband)*bins)
  let source_ratio = 1e-6*source_band/fitted_{$channel}
  let source_low = sqrt(mean(sourced*low)*bins)/fitted_low_{$channel}
  let source_middle = sqrt(mean(sourced*middle)*bins)/fitted_middle_{$channel}
  let source_high = sqrt(mean(sourced*high)*bins)/fitted_high_{$channel}
  let parseval = parseval_{$channel}
  echo "{$channel}_parseval = $&parseval"
  if abs(parseval - 1) > 1e-3
    echo "spectrum of {$channel} does not add up to its mean square"
    quit 1
  end
  echo "{$channel}_source_uv = $&source_band"
  echo "{$channel}_source_ratio = $&source_ratio"
  echo "{$channel}_source_ratio_1_10hz = $&source_low"
  echo "{$channel}_source_ratio_10_100hz = $&source_middle"
  echo "{$channel}_source_ratio_100_1250hz = $&source_high"
end
set spectra = $curplot

foreach channel ox red

  * share of a current at the integrating node that reaches vpre
  alter @itest_{$channel}[acmag] = 1
  ac lin 1 1250 1250
  alter @itest_{$channel}[acmag] = 0
  let share = mag(i(vmeas_{$channel}))
  echo "{$channel}_node_to_vpre_1250hz = $&share"

  * measured current from the Faradaic source, 10 points a decade from 10 mHz
  alter @ifar_{$channel}[acmag] = 1
  noise v(sense_{$channel}) ifar_{$channel} dec 10 0.01 1k
  setplot previous
  wrdata {$channel}_spectrum.txt onoise_spectrum inoise_spectrum
  let gain = onoise_spectrum/inoise_spectrum
  let gain10m = gain[0]
  let gain1 = gain[20]
  let at1 = 1e15*onoise_spectrum[20]
  let at10 = 1e15*onoise_spectrum[30]
  let at100 = 1e15*onoise_spectrum[40]
  let at1000 = 1e15*onoise_spectrum[50]
  echo "{$channel}_gain_10mhz = $&gain10m"
  echo "{$channel}_gain_1hz = $&gain1"
  echo "{$channel}_noise_1hz_fa = $&at1"
  echo "{$channel}_noise_10hz_fa = $&at10"
  echo "{$channel}_noise_100hz_fa = $&at100"
  echo "{$channel}_noise_1khz_fa = $&at1000"

  * band totals against the transient
  noise v(sense_{$channel}) ifar_{$channel} lin 2500 1 1250
  let band = 1e12*onoise_total
  let referred = 1e12*inoise_total
  let transient = {$spectra}.transient_{$channel}
  let ratio = transient/band
  echo "{$channel}_noise_pa = $&band"
  echo "{$channel}_referred_pa = $&referred"
  echo "{$channel}_transient_pa = $&transient"
  echo "{$channel}_ratio = $&ratio"
  noise v(sense_{$channel}) ifar_{$channel} dec 50 1 10
  let band = 1e12*onoise_total
  let ratio = {$spectra}.low_{$channel}/band
  echo "{$channel}_noise_1_10hz_pa = $&band"
  echo "{$channel}_ratio_1_10hz = $&ratio"
  noise v(sense_{$channel}) ifar_{$channel} dec 50 10 100
  let band = 1e12*onoise_total
  let ratio = {$spectra}.middle_{$channel}/band
  echo "{$channel}_noise_10_100hz_pa = $&band"
  echo "{$channel}_ratio_10_100hz = $&ratio"
  noise v(sense_{$channel}) ifar_{$channel} lin 1151 100 1250
  let band = 1e12*onoise_total
  let ratio = {$spectra}.high_{$channel}/band
  echo "{$channel}_noise_100_1250hz_pa = $&band"
  echo "{$channel}_ratio_100_1250hz = $&ratio"
  alter @ifar_{$channel}[acmag] = 0
end
.endc
.end

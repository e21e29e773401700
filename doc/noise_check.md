# Loop noise check

The `.noise` figure of the electrode loops is checked against a transient-noise run of the same schematic loops at 20 pA. ngspice leaves device noise out of a transient, so the run carries the noise of each loop amplifier as a `trnoise` source in series with its `vset` input, sized from a `.noise` of the amplifier alone. The check is meant to catch an error of a factor of two in the noise figure, not to replace it. It runs at the typical corner (tt, 3.3 V, 37 C) on the schematic netlists of `loop_bias`, `loop_ox` and `loop_red`, outside `make test` and CI.

## Bench

Both loops share one `loop_bias` and sit on the Randles load of the noise bench (`benches/trnoise_loops.inc`).

| Item | Oxidation channel | Reduction channel |
|---|---|---|
| Set point `vset` | 0.5 V | 2.0 V |
| Precharge `vpre` | 2.0 V | 0.2 V |
| Reset | closed (`rst` = vdd, `rst_n` = 0) | closed (`rst` = vdd, `rst_n` = 0) |
| Trim code 15 | `trim_n0..4` = vss vss vss vss vdd | `trim0..4` = vdd vdd vdd vdd vss |
| Series resistor | 1 kOhm, `noisy=0` | 1 kOhm, `noisy=0` |
| Double layer | 100 nF to the 0.1 V reference electrode | the same |
| Faradaic current | 20 pA from the double layer to the reference | 20 pA from the reference into the double layer |

With reset closed, the cascode current leaves the integrating node through the reset switch into `vpre`. A 0 V source `vmeas_ox` (`vmeas_red`) between the `vpre` source and the loop's `vpre` port carries the measured current, and a unit current-controlled source `hsense_ox` (`hsense_red`) turns it into the voltage that `.noise` takes as its output. The port also feeds the trim switches and the n-wells of `integrator_ox`, which carry only the current of the trim capacitors and the well leakage. The switch is fully on and carries the 20 pA. In `make trnoise` on commit ab7bf79, its on-resistance (51.6 kOhm for the oxidation pmos, 11.8 kOhm for the reduction nmos) and the node's capacitance put a pole in the MHz range, so a current injected at the integrating node reaches `vmeas` whole at 1.25 kHz (`node_to_vpre_1250hz` = 1).

The kit's sg13_hv devices give a fully-on switch the thermal noise that its on-resistance implies, so the switch does not spoil `.noise`. In the same run, each reset switch alone, at the loop's gate and supply voltages with no current, gives 1.002 (pmos) and 1.003 (nmos) times sqrt(4kT/Ron). ngspice honours `noisy=0`: the series resistor alone gives 0 nV/rtHz, and the same resistor without it gives 4.139 nV/rtHz, which is sqrt(4kT R) at 37 C.

## Noise of the measured current

The figures of this section are deterministic. They are from `make trnoise` on commit ab7bf79 and repeat on every run.

| Figure | Oxidation | Reduction |
|---|---|---|
| Measured current noise, 1 Hz to 1.25 kHz (`noise_pa`) | 1.007 pA | 1.048 pA |
| 1 Hz to 10 Hz | 0.844 pA | 0.909 pA |
| 10 Hz to 100 Hz | 0.370 pA | 0.330 pA |
| 100 Hz to 1.25 kHz | 0.407 pA | 0.406 pA |
| Density at 1 Hz | 623 fA/rtHz | 706 fA/rtHz |
| Density at 10 Hz | 128 fA/rtHz | 117 fA/rtHz |
| Density at 100 Hz | 15.7 fA/rtHz | 15.2 fA/rtHz |
| Density at 1 kHz | 11.5 fA/rtHz | 11.5 fA/rtHz |
| Gain from the Faradaic source at 10 mHz | 0.994 | 0.998 |
| Gain from the Faradaic source at 1 Hz | 0.091 | 0.153 |
| ngspice `inoise_total`, 1 Hz to 1.25 kHz (`referred_pa`) | 20.5 nA | 13.8 nA |

The deck writes each spectrum from 10 mHz to 1 kHz, output and input-referred, to `build/trnoise/ox_spectrum.txt` and `red_spectrum.txt`.

The input-referred figure of the noise row is the measured current's noise divided by the gain from the Faradaic current at the frequency of the measurement, which is DC, where the gain is 1. ngspice's `inoise_total` divides by the gain at each frequency instead. Above about 0.1 Hz at 20 pA the double layer takes up most of any change of the Faradaic current, so that gain falls to 0.09 at 1 Hz and 1.4e-5 at 1 kHz (from `ox_spectrum.txt`), and `inoise_total` reads 14 to 20 nA. That figure describes a Faradaic current that would have to fluctuate in the band, not the error of a measurement, and it is printed only to show the difference. The figure for the noise row is `noise_pa`, 1.05 pA at most against the 5 pA limit. It leaves out the series resistor's own noise.

## Transient-noise sources

The transient sources stand for the input noise of each loop amplifier. `benches/trnoise_sources.sp` places a copy of each amplifier on the bias of the loops, sets its `we` input to the voltage at which the loop settles, so that its output sits within 0.1 mV of the loop's cascode gate, and runs `.noise` from its `vset` input to its output. It fits a white floor and a power law, S(f) = S_w + S_1 f^-alpha, through the density at 1 Hz, 100 Hz and 1259 Hz, and writes S_w, S_1 and alpha to `build/trnoise/sources.sp`.

| Figure (`make trnoise`, commit ab7bf79) | `ota_ox` | `ota_red` |
|---|---|---|
| Input noise at 1 Hz | 11.03 uV/rtHz | 7.39 uV/rtHz |
| White floor | 1.32 uV/rtHz | 0.84 uV/rtHz |
| Exponent alpha | 1.077 | 1.075 |
| Corner of the power law with the floor | 51 Hz | 56 Hz |
| Input noise, 1 Hz to 1.25 kHz | 53.3 uV | 34.5 uV |
| Fit against `.noise` at 3, 10, 32 and 316 Hz | 1.004, 1.005, 1.002, 1.000 | 1.003, 1.003, 1.001, 1.001 |
| Fit against `.noise` over the band (rms) | 0.999 | 0.999 |
| Whole loop output referred to `vset`, against the amplifier alone (rms) | 1.019 | 1.019 |

The fitted sources reproduce the amplifier's own input noise within 0.5 % at every point checked. The last row compares the measured current's noise, referred to `vset` through the loop, with the amplifier alone. The amplifier accounts for all but about 4 % of the noise power of the measured current. The rest comes from the cascode, the bias, the lead network and the difference in load between the amplifier alone and in its loop, and the transient leaves it out. So the transient should read about 2 % below `.noise`.

Note that the whole amplifier's input noise is well above the pair's own figure in doc/sizing.md (7.2 uV/rtHz at 1 Hz and 0.44 uV/rtHz white for the oxidation pair). The loads and mirrors add to it, and the white floor is three times that of the pair.

`benches/trnoise.sp` turns the fit into `trnoise(na nt alpha namp)` with nt = 0.1 ms. The white part of `trnoise` is a Gaussian sequence of rms na on a grid of nt, linear between samples, whose one-sided density is 2 na^2 nt. The 1/f part follows Kasdin's method, with the one-sided density 2 namp^2 nt / (2 pi f nt)^alpha, so namp = sqrt(S_1 (2 pi nt)^alpha / (2 nt)) for S_1 at 1 Hz. The deck checks both forms on its own sources (`source_ratio` below). A grid of 0.4 ms would put the band edge at the Nyquist frequency of the source, where the linear interpolation passes only 16 % of the white power (sinc^4). At 0.1 ms it passes 90 % there and about 97 % averaged over the band, at four times the run time.

## Transient run

`benches/trnoise.sp` runs a transient from the loops' operating point over 6.5535 s at a step of 0.1 ms with gear integration and abstol 1e-14. At abstol 1e-16 an earlier run stalled on the `vset_red` branch at 87 ms. Each measured current and each source is sampled onto the 0.1 ms grid (65536 points, because ngspice's `fft` pads to a power of two), its mean and linear trend are removed, and it is weighted by a Hann window scaled by sqrt(8/3) to keep its noise power. The band rms is the square root of the sum of |a|^2/2 over the bins of the one-sided amplitude spectrum between 1 Hz and 1.25 kHz (0.153 Hz apart). The deck fails unless the sum over all bins equals the mean square within 0.1 % (`parseval`), and fails if the transient stops short of its end.

| Figure (`make trnoise`, commit ab7bf79) | Oxidation | Reduction |
|---|---|---|
| Transient, 1 Hz to 1.25 kHz (`transient_pa`) | 0.952 pA | 1.032 pA |
| Ratio to `.noise`, 1 Hz to 1.25 kHz (`ratio`) | 0.945 | 0.984 |
| Ratio, 1 Hz to 10 Hz | 0.911 | 0.973 |
| Ratio, 10 Hz to 100 Hz | 1.034 | 1.058 |
| Ratio, 100 Hz to 1.25 kHz | 1.007 | 0.986 |
| Source against its fit, 1 Hz to 1.25 kHz (`source_ratio`) | 0.983 | 0.991 |
| Source against its fit, 1 Hz to 10 Hz | 0.922 | 0.956 |
| Source against its fit, 10 Hz to 100 Hz | 0.982 | 0.997 |
| Source against its fit, 100 Hz to 1.25 kHz | 0.990 | 0.995 |
| `parseval` | 1 | 1 |

The transient agrees with `.noise` within 6 % over the band on both channels, and within 9 % in each of the three bands. The ratio is the transient's band rms over the `.noise` band rms of the measured current. `source_ratio` is the same ratio for the source itself against its fit, and shows how much of a channel's deviation its own noise sequence explains: the low band of the oxidation channel reads 0.911 where its source reads 0.922.

Because the sequences do not repeat (see below), the deck was run four times. Each run is one sample of both channels.

| Run | Command | Commit | Oxidation ratio | Reduction ratio | Oxidation, 1 Hz to 10 Hz | Reduction, 1 Hz to 10 Hz |
|---|---|---|---|---|---|---|
| 1 | `make trnoise` | ab7bf79 | 0.945 | 0.984 | 0.911 | 0.973 |
| 2 | `ngspice -b trnoise.sp` in a copy of `build/trnoise` | ab7bf79 | 1.017 | 0.853 | 1.027 | 0.820 |
| 3 | `make trnoise` | 0b3f9c1 | 0.957 | 0.799 | 0.936 | 0.731 |
| 4 | `ngspice -b trnoise.sp` in a copy of `build/trnoise` | f22230b | 1.028 | 0.935 | 1.051 | 0.929 |

Runs 3 and 4 used the deck before it printed the source's own bands, with the same circuit, sources and analysis. Over the four runs the ratio averages 0.99 for the oxidation channel and 0.89 for the reduction channel, and no run is off by more than 21 %. The scatter comes mostly from the band from 1 Hz to 10 Hz, which holds 70 % (oxidation) and 75 % (reduction) of the noise power in only 59 bins. In run 2 the reduction source itself reads 0.885 in that band, against 0.820 for the measured current. The reduction channel's mean lies 11 % low, about two and a half times the standard error of four runs, which the 2 % of left-out noise does not explain, and more runs would be needed to tell whether it is more than scatter. A factor of two in either direction is excluded by every run.

`trnoise` ignores `.options seed` in this ngspice (ngspice-45): two runs of the same deck draw different sequences, as `signoff help spec` also states, and setting `rndseed` or `setseed` does not change that. The deck keeps `.options seed=20`, but its transient figures do not repeat, and each run is one more sample.

## Left out

The transient leaves out every noise source but the two amplifiers' input noise: the cascode's shot, thermal and flicker noise, the bias, the lead resistor, the reset and trim switches and the series resistor. Together they make the 4 % of noise power above. The sources are fitted to the amplifier's input noise in the band only. Above a few kHz the amplifier's input-referred noise rises again, and no source carries that part, which lies outside the band. The run is at the typical corner on the schematic netlists only, at 20 pA only, with reset closed, so it does not cover the integrating phase or the 2 nA and 200 nA points of the noise bench.

## Runs

| Step | Command | Wall (s) | Core-seconds |
|---|---|---|---|
| Amplifier fit, switch and resistor checks | `ngspice -b trnoise_sources.sp` in a copy of `build/trnoise`, commit ab7bf79 | 11 | 11 |
| Whole target, of which the loop `.noise` and the 6.55 s transient take all but the line above (2.77 million iterations) | `make trnoise`, commit ab7bf79 | 1009 | 896 |

Each ngspice run uses one thread: the target appends `set num_threads=1` to the copy of the kit's `.spiceinit`, because ngspice otherwise runs two OpenMP threads whatever `OMP_NUM_THREADS` says. The transient takes about 2.5 minutes of wall time for each simulated second, most of it in the PSP model evaluation, because the sources put a breakpoint on every 0.1 ms step. The runs above shared two cores with one other run at a time.

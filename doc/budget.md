# Error budget

Every corner and every mismatch sample must meet the error row, so the terms of the error budget add linearly. The budget at 20 pA is 7.8 % of the 10 % row, and the rest is left for extraction and for what the budget has missed. `analysis/budget.tcl` sums the terms for each corner from the sign-off's figures, and `analysis/profiles.tcl` recomputes the reference-profile comparison of the reference thesis (Integrated amperometric biosensor for a neurotransmitter detection unit, sections 3.3.1 and 3.3.2), on which the quadratic ramp rests.

## Reference profiles

The thesis compares four reference ramps with the same start (1 V at 1 us) and nearly the same end (1.925 V near 750 us): quadratic, square root, linear and constant (its equations 3.16 to 3.19). Each ramp is compared by the relative error of the current recovered from its crossing time, from equations 3.12 to 3.15, over 20 pA to 800 nA. The quadratic and square-root ramps are held at 1 V before 1 us.

| Input | Value | Source |
|---|---|---|
| Integrating capacitance | 200 fF | thesis, section 3.2 |
| Capacitor start level | 2.0 V | thesis, section 3.2 |
| Comparator delay | 1.99 ns | thesis, table 3.2, at 100 MHz |
| Comparator offset | 1.2 mV | thesis, table 3.2 |
| Kickback | 0.7 mV | thesis, table 3.2 |
| Half clock period | 5 ns | 100 MHz clock |
| DAC step | 3.906 mV, half of one 8-bit step over 0 V to 2 V | thesis, sections 3.2.3 and 3.3.1 |

The thesis's DAC serves both channels through two sample-and-hold circuits (section 3.2.3), so one full scale must hold the rising oxidation ramp up to 1.925 V and the falling reduction ramp down to 0.075 V. The comparator's 2 V supply (table 3.2) bounds it from above, so the DAC is taken as spanning 0 V to 2 V. Equation 3.15 adds the step only where the code changes, so the constant ramp carries no DAC term.

At the crossing, equation 3.13 with 3.14 reduces to a sum of voltage terms over the swing and of time terms over the crossing time:

| Term | Relative error |
|---|---|
| Offset and kickback | (Voff + Vkick) / swing |
| DAC step | 0.5 LSB / swing |
| Late decision, equation 3.13 | (tdel + T/2) / t |
| Late decision, with the ramp | (tdel + T/2) S(t), where S(t) = 1/t + abs(dVref/dt) / swing |

A late decision reads the ramp where it has moved on, which equation 3.13 leaves out. The offset and kickback are voltages at the crossing and cost Voff / swing whatever the ramp does, so S(t) applies to the delay and the half period only. The slope in S(t) is the secant over the late interval, because the square-root ramp has an unbounded slope at 1 us.

The maximum of each curve, from `tclsh analysis/profiles.tcl` at commit 6035d1b:

| Profile | Thesis | Equation 3.13 | at | Without kickback | With S(t) | at |
|---|---|---|---|---|---|---|
| Quadratic | 6.65 % | 7.74 % | 20 pA | 6.80 % | 7.76 % | 20 pA |
| Square root | 6.65 % | 7.74 % | 20 pA | 6.80 % | 7.74 % | 20 pA |
| Linear | 6.65 % | 7.74 % | 20 pA | 6.81 % | 7.76 % | 20 pA |
| Constant | 38 % | 39.81 % | 800 nA | 38.88 % | 39.81 % | 800 nA |

The terms at these maxima, in percent:

| Profile | Crossing | Offset | Kickback | DAC step | Late, 1/t | Late, ramp |
|---|---|---|---|---|---|---|
| Quadratic | 750.7 us | 1.598 | 0.932 | 5.203 | 0.001 | 0.023 |
| Square root | 750.7 us | 1.598 | 0.932 | 5.203 | 0.001 | 0.006 |
| Linear | 749.9 us | 1.600 | 0.934 | 5.209 | 0.001 | 0.012 |
| Constant | 18.75 ns | 1.600 | 0.933 | 0 | 37.280 | 0 |

The three moving ramps share one maximum, as in the thesis's figure 3.21, because each is crossed by 20 pA near 750 us with the same 75 mV swing. The thesis's figures are reached only without the kickback, which equation 3.14 leaves out although table 3.2 gives it. Without it the constant gives 38.88 % (the 37.28 % of delay and half period at an 18.75 ns crossing, plus its offset), which the thesis reads as 38 %. The moving ramps give 6.80 %, and the remaining 0.15 % matches a smaller DAC step: a full scale of about 1.94 V instead of 2 V gives 6.65 %, and 1.925 V gives 6.61 %. The thesis therefore appears to have left the kickback out and taken a DAC full scale near the top of the ramp. The quadratic's own end point is 1.9231 V at 750 us, not 1.925 V, because the coefficient 1.6455e6 is rounded, and the ramp reaches 1.925 V at 750.76 us.

At the thesis's 100 MHz clock the ramp's share of a late decision stays small: 0.023 % for the quadratic at 20 pA and at most 0.14 % for the square root, near 199 nA where it is crossed just after 1 us. On the quadratic near 750 us, S(t) is 26 times 1/t, so the term decides the period of a slower clock, which is why the project's clock period is taken from a table that keeps P S below 1 %.

`tclsh analysis/profiles.tcl` prints both tables and writes every curve to `build/profiles/profiles.csv` (profile, current, crossing, swing, each term, and both sums, in percent). Two further forms serve tests and hand checks:

| Command | Prints |
|---|---|
| `tclsh analysis/profiles.tcl reference PROFILE TIME` | the ramp in volts at TIME in seconds |
| `tclsh analysis/profiles.tcl crossing PROFILE CURRENT` | the crossing time and swing for CURRENT in amperes |

## Budget terms

Each term of the plan is converted to error at 20 pA, where the swing is 75 mV and the charge 15 fC, and at 600 nA, where the swing is 1 V and the charge 200 fC. A term that a bench measures takes the worse of the two channels at each corner from the sign-off's table `build/signoff/frontend/spec/values.csv`. The others keep the plan's allowance, and the output marks each of them as having no bench yet.

| Term | 20 pA | 600 nA | Source |
|---|---|---|---|
| Clock quantisation | 1 % (P S below 1 %) | 3 % (10 ns floor at 333 ns) | plan |
| Comparator offset, 1.1 mV | 1.5 % | 0.11 % | plan |
| Net kickback, 0.11 fC | 0.75 % | 0.055 % | plan |
| Reset charge | `reset_charge` / 15 fC | `reset_charge` / 200 fC | `reset` bench |
| Leakage | `reset_leak` / 20 pA | `reset_leak` / 600 nA | `reset` bench |
| Wake-up charge, 0.11 fC | 0.75 % | 0.055 % | plan |
| Trim step | half of `trim_step` | half of `trim_step` | `trim` bench |
| Calibration quantisation | 0.8 % | 0.8 % | plan |
| Cascode output conductance | 0.5 % | 1 % | plan |

The trim terms are capacitance errors and apply at every current, so the 600 nA sum holds them as well. Both sums are held to 7.8 %. The noise error of one conversion is printed beside the 20 pA sum and never in it, because sign-off judges noiseless transients. The line gives the `noise` bench's input-referred current over 1 Hz to 1.25 kHz at that corner (the larger of the figures there) as a share of 20 pA, or says that the figures hold none. Beside it stand the loop amplifiers' DC gain and input noise, the script's inputs from `doc/loops.md`. The band figure is larger than the noise of one conversion, which averages over 750 us.

`trim_step` is the largest step between adjacent codes at 20 nA, over all 32 codes of the five-bit trim, so the trim term is half the largest step. Before commit c6770f2 the row held the mean step (the span over 15 codes), and the budget tables below that predate it were computed from the mean.

## Budget per corner

From `signoff run signoff/frontend.toml` and `make budget` on commit 49ff9ff, the five-bit trim with the n-wells of `integrator_ox` on `vpre`. Each measured entry is the worse of the two channels, with its figure in parentheses.

| Term | typical | slow_cold | fast_hot |
|---|---|---|---|
| Clock quantisation | 1.000 % | 1.000 % | 1.000 % |
| Comparator offset | 1.500 % | 1.500 % | 1.500 % |
| Net kickback | 0.750 % | 0.750 % | 0.750 % |
| Reset charge | 0.209 % (0.0314 fC) | 0.219 % (0.0329 fC) | 0.362 % (0.0543 fC) |
| Leakage | 0.108 % (0.0217 pA) | 0.056 % (0.0113 pA) | 11.773 % (2.355 pA) |
| Wake-up charge | 0.750 % | 0.750 % | 0.750 % |
| Trim step | 0.628 % (1.256 %) | 0.615 % (1.230 %) | 0.659 % (1.318 %) |
| Calibration quantisation | 0.800 % | 0.800 % | 0.800 % |
| Cascode output conductance | 0.500 % | 0.500 % | 0.500 % |
| Sum at 20 pA | 6.246 % | 6.191 % | 18.094 %, over |
| Sum at 600 nA | 5.664 % | 5.651 % | 5.707 % |

fast_hot misses the budget by 10.29 %. The excess is the leakage of `integrator_red`, 11.773 % against the plan's 0.75 %, almost all of it the current of the reduction cascode's n-well to the substrate (the `reset_leak` row, described in `doc/integrators.md`). The `trim` row, which compares the capacitance at 20 nA and at 20 pA, reads up to 0.86 % at fast_hot. A code set at 20 nA carries that difference into a 20 pA reading, and no term of the plan holds it.

## Running the budget

`make budget` runs `analysis/budget.tcl` on the last sign-off's table and fails when the table is missing. `make check` runs it after the sign-off. The script prints the two tables of each corner, one verdict line for each corner and a last line `budget: pass` or `budget: FAIL` with the reason. It fails on a missing file, a header other than `row,where,value,unit,netlist`, a line it cannot parse, a unit other than fC, pA and % for its three rows, a figure from a netlist other than the layout's, a binding corner (typical, slow_cold, fast_hot) without figures, and a row without exactly one figure for each channel at a corner.

A corner over budget fails unless `signoff/pending` lists it as `parcel:budget:CORNER`, which `make budget` passes on as `--listed`. A listed corner that is within budget fails as well, so its row is removed once the miss is fixed. A listed corner that has no figures fails.

`make test-budget` runs `tests/budget/run` on the cases in `tests/cases/budget_*.csv` and on a copy of the sign-off's table of commit d828543 in `tests/fixtures/frontend_values.csv`, and checks the ramps of `analysis/profiles.tcl` at the quadratic's end points and two crossings worked by hand.

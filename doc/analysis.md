# Analysis generators

The reference ramps, the comparator clock and the conversion of a decision time into a current are computed by Tcl scripts in `analysis/`, run by tclsh. The ramps and the clock are written as ngspice voltage sources for the benches, and the current and trim code are computed from the decision times that the benches measure. `ramps.tcl` holds the ramp formula, and `clock.tcl` and `recover.tcl` source it, so the three scripts cannot disagree about the ramp.

| Command | Writes or prints |
|---|---|
| `tclsh analysis/ramps.tcl ox\|red FILE ?DELAY?` | the ramp as a PWL source `vref_ox` on node `ref_ox` (or `vref_red` on `ref_red`), and its point count |
| `tclsh analysis/clock.tcl ox\|red FILE ?DELAY?` | the clock as an edge-only PWL source `vclk` on node `clk`, its edge count and its period table |
| `tclsh analysis/recover.tcl current ox\|red TIME` | the current of equation 5.1 for a decision at TIME |
| `tclsh analysis/recover.tcl trim ox\|red TIME CODE ?STEP_PCT?` | the capacitance from a 20 nA calibration decided at TIME with code CODE, and the code that trims it to 200 fF |
| `tclsh analysis/ideal_conversion.tcl WORK CURRENT ?CAPACITANCE? ?swap?` | an ideal conversion of both channels in ngspice, compared with the same conversion computed in Tcl |

Times are in seconds from the falling edge of `frame`. Numbers take an exponent or one SPICE scale letter (f, p, n, u, m), so `98.4u` and `98.4e-6` are the same. Anything else (`98,4u`, `NaN`, `0x10`, `1meg`) is refused. DELAY shifts a source by that time through the PWL's `td`, for benches in which `frame` falls later than 0. Every script exits with status 1 and a message on standard error for an unknown ramp name, a missing argument or a number it cannot read, and then writes no file. The written sources are build outputs and are not committed.

## Reference ramps

Each ramp is the quadratic of the reference thesis (Integrated amperometric biosensor for a neurotransmitter detection unit, section 3.3.2, equation 3.16), moved up by 0.2 V for the reduction channel, and continued past the capacitor's start level.

| Time | Oxidation `ref_ox` | Reduction `ref_red` |
|---|---|---|
| 0 to 1 us | 1.0 V | 1.2 V |
| 1 us to 760.8 us | 1 + 1.6455e6 (t - 1e-6)^2 | 1.2 - 1.6455e6 (t - 1e-6)^2 |
| 760.8 us to 767.8 us | straight from 1.949941 V to 2.02 V | straight from 0.250059 V to 0.18 V |
| from 767.8 us | 2.02 V | 0.18 V |

The quadratic reaches 1.95 V (0.25 V) only at 760.824 us and is 59 uV short of it at 760.8 us. The straight part starts on the quadratic at 760.8 us and ends on 2.02 V (0.18 V) at 767.8 us, so the ramp has no step, and its slope is 10.0085 mV/us instead of 10 mV/us. The ramp passes the capacitor's start level (2.0 V, 0.2 V) at 765.802 us.

The quadratic is written as 155 equal segments from 1 us to 760.8 us. A chord of a parabola is off by h^2 f''/8 at its middle wherever it lies, so one spacing holds everywhere. The PWL stays within 10 uV of the formula, which is 0.013 % of the 75 mV swing at 20 pA. The file has 158 points, and ngspice holds the last value.

The figures below and the clock figures after the period table are from `tests/analysis/run` at commit 085b5e7.

| Figure | `ox` | `red` |
|---|---|---|
| Points | 158 | 158 |
| Worst midpoint error (limit 10 uV) | 9.886 uV | 9.886 uV |
| Worst midpoint error with one segment fewer | 10.015 uV | not run |
| Crossing of 1.925 V (0.275 V) | 750.759 us | 750.759 us |

## Comparator clock

The comparator decides on each rising edge of `clk`. A late decision costs current error through the sensitivity S(t) = 1/t + |dVref/dt| / swing(t), where the swing is the distance from the capacitor's start level to the ramp. The periods are chosen as follows.

| Interval | Period |
|---|---|
| 0 to 1 us | 10 ns, edges at 10 ns to 1 us |
| 1 us to 760.8 us | the largest 10 ns x 2^k for which P times the worst S over the interval to the next edge is below 1 % |
| 760.8 us to 775 us | 100 ns |

S is convex on the quadratic, so its worst over an interval is at one of the two ends, and the generator looks only there. The period never falls below 10 ns. At 1 us no period meets the rule, because S is 1/t there and 10 ns gives exactly 1 %, so the interval from 1.00 us to 1.01 us stays on the floor. The last period before 760.8 us is shortened from 160 ns to 70 ns so that an edge falls on 760.8 us. The edges lie on a 10 ns grid and are counted in integer ticks, so no rounding accumulates.

Both ramps have the same swing and slope magnitude at every time, so the two tables are the same, edge for edge, and one `clk` serves both channels. The written source begins low at 0 and has one pair of points for each edge, 100 ps long and centred on the edge time, with the levels 0 and `{vdd}` (a parameter of the deck). Each falling edge lies halfway between two rising edges.

The table below is printed by `tclsh analysis/clock.tcl ox FILE` at commit 085b5e7. Of the 201 edges of the first row, 100 lie up to 1 us.

| From (us) | To (us) | Period (ns) | Edges |
|---|---|---|---|
| 0 | 2.01 | 10 | 201 |
| 2.01 | 4.01 | 20 | 100 |
| 4.01 | 8.01 | 40 | 100 |
| 8.01 | 16.09 | 80 | 101 |
| 16.09 | 32.25 | 160 | 101 |
| 32.25 | 64.89 | 320 | 102 |
| 64.89 | 136.57 | 640 | 112 |
| 136.57 | 635.77 | 1280 | 390 |
| 635.77 | 713.21 | 640 | 121 |
| 713.21 | 747.77 | 320 | 108 |
| 747.77 | 760.73 | 160 | 81 |
| 760.73 | 760.80 | 70 | 1 |
| 760.80 | 775.00 | 100 | 142 |

The table has 1,660 edges to 775 us for either ramp, against 77,500 for a uniform 100 MHz clock. The longest period is 1.28 us, from 136.57 us to 635.77 us. The 20 nA calibration decides near 10 us on the 80 ns period.

| Clock figure | Value |
|---|---|
| Intervals under the rule (1.01 us to 760.8 us) | 1,417, all below 1 % |
| Worst P S under the rule | 0.9998 % at 64.89 us |
| Same table with every period times 1.05 | 134 of 1,263 intervals at 1 % or above, the first at 1.01 us |
| P/t before 1 us at 600 nA (crossing at 0.333 us) | 3.000 %, against 3 % |
| P/t at 610 nA | 3.050 % |
| P/t at 200 nA (crossing at 1 us) | 1.000 %, against 1 % |
| P/t at 205 nA | 1.025 % |

The 600 nA and 200 nA figures sit exactly on the plan's 3 % and 1 %, because 10 ns is exactly 3 % of 333.3 ns and 1 % of 1 us. The error is one-sided, so the current always reads low.

## Current recovery

The current is equation 5.1 of the reference thesis (section 5.1.2), with C = 200 fF and t from the falling edge of `frame` to the clock edge at which the channel decides:

| Channel | Current |
|---|---|
| Oxidation | i = C (2.0 - Vref(t)) / t |
| Reduction | i = C (Vref(t) - 0.2) / t |

Vref(t) is the whole ramp of the table above, straight part included. The two forms give the same current at every time, because the reduction ramp mirrors the oxidation ramp about 1.1 V. A decision at or after the time at which the ramp has reached the start level (765.802 us) returns 0 A. The command prints `below range (0 A)` for it and exits with status 0, so that a late channel still gives a figure, and its error is 100 %. A time of zero or below is refused.

## Trim code

One conversion of a 20 nA calibration current at the present code gives the node capacitance, C = 20 nA t / (2.0 - Vref(t)) for the oxidation channel and C = 20 nA t / (Vref(t) - 0.2) for the reduction channel. The capacitance is taken as linear in the code, C(n) = C15 (1 + s (n - 15)), where s is the step per code as a share of the capacitance at code 15. The code for 200 fF is C15 found from the calibration, then n = 15 + (200 fF / C15 - 1) / s, rounded to the nearest whole code.

The default step is 29.2 % / 31 = 0.942 %, the `trim_span` at typical in the figures of `doc/integrators.md` (the `trim` bench at commit c6770f2, the worse of the two channels). STEP_PCT replaces it, in percent, and must lie above 0 and below 100/15 %. The calibration code must be a whole number from 0 to 31. A calibration decided after the ramp has passed the start level is refused, because it holds no capacitance.

A code for 200 fF outside 0 to 31 (below -0.5 or above 31.5 before rounding) is clamped to the nearer end. The command then prints `clamped`, the code that 200 fF would need and the capacitance left at the clamped code, and exits with status 0. The measurement therefore still runs, and a part beyond the trim range, such as the planted fault with half the capacitor units, fails the error row with a figure.

The trim cases of `tests/analysis/run` at commit d2e5940 give these codes with the default step.

| Case | Code |
|---|---|
| 200 fF at code 15 | 15 |
| 210 fF at code 15 | 10 |
| 190 fF at code 15 | 21 |
| 205 fF at code 15, calibrated at code 0, 7, 24 or 31 | 12 from each |
| 200 fF needs -0.4 | 0 |
| 200 fF needs -0.6 | 0, clamped |
| 200 fF needs 31.4 | 31 |
| 200 fF needs 31.6 | 31, clamped |

The calibration decides up to one 80 ns period late, so its capacitance reads up to 0.8 % high, and that error is carried into the code.

## Ideal conversion

`analysis/ideal_conversion.sp` converts one current on both channels with ideal parts: 200 fF discharged from 2.0 V (charged from 0.2 V) by an ideal current source, a B-source comparator on the capacitor and its ramp, and an XSPICE JK flip-flop clocked by `clk` with J on the comparator and K low, so that the first decision stays. `analysis/ideal_conversion.tcl` writes the clock and both ramps with the generators, runs ngspice with one thread and no maximum step below the clock period (`tran 1u 780u 0 10u`), and takes each channel's decision time. In Tcl it finds the crossing of the capacitor and the ramp by bisection and the first clock edge at or after it. A channel agrees when it decides within 5 ns after exactly that edge and the current recovered at that edge reads low by less than 1 % (P/t on the 10 ns floor before 1 us). A channel that never decides fails.

The table is from `tclsh analysis/ideal_conversion.tcl build/behavioural/CURRENT CURRENT` at commit 085b5e7. Both channels gave the same figures.

| Current | Crossing (us) | Decision edge (us) | Recovered | Error |
|---|---|---|---|---|
| 20 pA | 750.730 | 750.810 | 19.945 pA | -0.274 % |
| 200 pA | 533.467 | 534.650 | 198.78 pA | -0.610 % |
| 2 nA | 98.438 | 98.810 | 1.9922 nA | -0.389 % |
| 20 nA | 9.999 | 10.010 | 19.977 nA | -0.113 % |
| 600 nA | 0.333 | 0.340 | 588.24 nA | -1.961 % |

The decision times that ngspice reports lie 1.0 to 1.1 ns after their edges, well inside the 5 ns allowed. With the ramps swapped between the channels (`tests/analysis/run`, same commit) neither channel decides before the stop at 780 us. With 100 fF in the deck instead of 200 fF both channels decide at 382.330 us and read +99.0 %. Both cases fail the comparison.

## Tests

`make test-analysis` runs `tests/analysis/run`, which is part of `make test`. It runs the procedure checks of `tests/analysis/checks.tcl`, the command forms and their refusals, and the ideal conversions at 200 pA and 2 nA with the swapped-ramp and half-capacitance cases, which must fail. It needs tclsh, ngspice and `PDK_ROOT`, and fails without any of them. It took 6.7 s of wall time at commit 085b5e7. `make behavioural` runs the ideal conversions at 200 pA and 2 nA alone and prints their figures, in 2.3 s.

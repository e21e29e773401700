# Runtimes

Each step was timed with `/usr/bin/time` on this project's machine (8 cores, Debian 13), from an empty `build/`, on the design of commit 856b6fc, with the `trim` bench at abstol 1e-13. Core-seconds are user plus system time. Each ngspice run uses one thread (`OMP_NUM_THREADS=1`).

The build, test and sign-off steps below were timed again from an empty `build/` on commit d828543, which adds the layout test cells and their checks, and the budget, analysis and sizing tests on commit 7c6851b. The bench table further down is from commit 856b6fc, whose integrators and benches are unchanged since.

| Step | Command | Wall (s) | Core-seconds |
|---|---|---|---|
| Netlists | `make netlist` | 0.4 | 0.4 |
| Layouts | `make layout` | 2.7 | 2.7 |
| Extraction and MIM merge | `make extract` | 7.6 | 7.3 |
| `check_ring` tests | `tests/check_ring/run` | 7.3 | 7.4 |
| `merge_mim` tests | `tests/merge_mim/run` | 0.1 | 0.1 |
| `check_centroid` tests | `tests/check_centroid/run` | 6.1 | 6.1 |
| `check_shield` tests | `tests/check_shield/run` | 4.0 | 4.1 |
| Budget tests | `tests/budget/run` | 1.2 | 1.2 |
| Analysis tests | `tests/analysis/run` | 7.4 | 7.4 |
| Sizing tests | `tests/sizing/run` | 0.2 | 0.2 |
| `check_ring` on the built cells | `make rings` | 1.9 | 1.9 |
| `check_centroid` on the built arrays | `make centroids` | 1.0 | 1.0 |
| `check_shield` on `route_100` | `make shields` | 0.3 | 0.2 |
| Whole sign-off | `signoff run signoff/frontend.toml` | 102.1 | 296.3 |
| Error budget | `make budget` | 0.1 | 0.1 |

| Bench | Corner | Wall (s) | Core-seconds |
|---|---|---|---|
| `reset` | typical | 19.8 | 19.9 |
| `reset` | slow_cold | 18.9 | 19.0 |
| `reset` | fast_hot | 15.3 | 15.4 |
| `trim` | typical | 78.1 | 78.1 |
| `trim` | slow_cold | 73.9 | 73.9 |
| `trim` | fast_hot | 98.2 | 98.2 |
| `integrate` | typical | 4.3 | 4.3 |
| `integrate` | slow_cold | 3.1 | 3.1 |
| `integrate` | fast_hot | 4.1 | 4.7 |

The `trim` rows are the ngspice run alone at abstol 1e-13, timed with `time` on the deck that signoff wrote. From commit c6770f2 the `trim` bench runs 32 conversions at 20 nA (about 3 s each) beside its three at 20 pA, and it has not been timed again on an idle machine. The 780 us integration of 20 pA on both extracted integrators (`integrate`, R9) takes about 4 core-seconds, against the plan's 30 s for one 20 pA conversion of the whole front end (R21). The bench times include signoff's own set-up of about half a second. `make crossings` (three benches at five corners, one after another) took 580 s of wall time on commit 856b6fc and 1,136 s on commit 49ff9ff, whose `trim` bench runs all 32 codes at 20 nA.

A whole sign-off runs nine bench runs and two planted faults. From commit 49ff9ff the `trim` bench runs all 32 codes at 20 nA, and a whole `signoff run signoff/frontend.toml` took 215 s of wall time on 8 cores there, against 102 s before.

| CI run of a clean clone (`.ci/run`, empty `HOME`) | Commit | Wall (s) | Core-seconds |
|---|---|---|---|
| 8 cores | 856b6fc | 132.4 | 372.9 |
| 2 cores (`taskset -c 0,1`) | 856b6fc | 217.7 | 333.6 |
| 8 cores | 7c6851b | 176.5 | 405.2 |
| 2 cores (`taskset -c 0,1`) | 7c6851b | 236.6 | 356.6 |
| 8 cores | 24a62ed | 317.8 | 810.4 |
| 2 cores (`taskset -c 0,1`) | 24a62ed | 548.4 | 857.4 |
| 6 cores (`taskset -c 2-7`, beside the 2-core run) | 6d3822a | 2066.2 | 10072.8 |
| 2 cores (`taskset -c 0,1`) | 6d3822a | 5007.4 | 9115.3 |

On commit 6d3822a the loop benches take most of the time. Summed over the 6-core run's bench runs, `stability` took 3,981 s (33 runs), `hold_mc` 2,822 s (80 runs), `trim` 1,362 s (3 runs), `hold` and the `weak_ota` fault 1,049 s (36 runs), and the rest 500 s. The 2-core run's spec group took 4,091 s and its faults 696 s, so CI misses 60 minutes on 2 cores (`parcel:runtime:two_cores`).

| Hand sizing (`make sizing`, commit 0fb0485, outside CI) | Wall (s) | Core-seconds |
|---|---|---|
| 54 ngspice runs and the Tcl loop and noise analysis | 83.9 | 87.5 |
| of which the ngspice runs | 9.8 | |

The analysis tests (`tests/analysis/run`, with four ideal ngspice conversions) took 6.7 s of wall time and 6.7 core-seconds at commit 085b5e7, and `make behavioural` took 2.3 s.

## Tolerance study

The runs of `doc/tolerances.md` were timed on the design of commit 026cf03 with `analysis/tolerance/run` (commits 077beab to 3f0bf1d), each ngspice run on one thread, pinned to cores 2 to 7, while other jobs ran beside it. The table gives the core-seconds of the ngspice run at typical. The runs at 0.1 pA and 0.01 pA shared the machine with up to ten other ngspice runs. The kit's `trim` at fast_hot at 0.01 pA took 2294.2 core-seconds.

| Bench | Kit MIM, 1 pA | Kit MIM, 0.1 pA | Kit MIM, 0.01 pA | Without the MIM series resistor, 1 pA |
|---|---|---|---|---|
| `integrate` | 1.4 | 30.3 | 536.5 | 1.3 |
| `reset` | 12.8 | 3545.0 | stopped at 3576.8, at 233 us of 780 us | 12.8 |
| `trim` | 4.4 | 73.3 | 1913.6 | 4.5 |

With the options lines of commit c75caaf (`integrate` and `reset` at 1 pA, `trim` at 0.1 pA, the settings that ran before), the whole sign-off (`signoff run signoff/frontend.toml`, pinned with `taskset -c 0,1`, from a built `build/`) took 201.5 s of wall time and 310.7 core-seconds, of which the spec group took 196 s. It runs six bench runs (`reset` and `trim` at three corners) and two planted faults. The `integrate` bench is not run by the sign-off, because no row uses its figure. The runner's tests (`make test-tolerance`) took 1.2 s of wall time at commit a7faf5c.

## Loop benches

The loop benches were timed by `signoff sim signoff/frontend.toml BENCH --schematic --corner typical -j 3` on three cores at commit ddce7ba, on the schematics, while other jobs shared the machine. Each time is the sum of the runs' elapsed times, each from its deck's writing to the end of its log; each ngspice run uses one thread.

| Bench | Runs at typical | Summed (s) | Longest run (s) |
|---|---|---|---|
| `stability` | 9 grid points, 2 settling state | 178.7 | 21.2 |
| `hold` | 6 | 27.7 | 6.2 |
| `hold_mc` | 80 | 326.5 | 7.7 |
| `settle` | 4 | 13.4 | 4.5 |
| `noise` | 1 | 6.8 | 6.8 |
| `loops` | 1 | 1.9 | 1.9 |

The loop runs of a whole sign-off, 33 of `stability`, 18 of `hold` and 80 of `hold_mc`, 12 of `settle` and 3 each of `noise` and `loops`, summed 983 s (16.4 core-minutes) with the same command at each corner at commit ddce7ba (`hold` at slow_cold and fast_hot with `--samples 0`), inside the 20 core-minutes of the loop benches, so no bench was cut. A `stability` grid point took 13 to 25 s, two `ac` runs, each from its own operating point, at each of up to 12 currents, and a settling-state run 2.5 to 5.1 s.

A whole `signoff run signoff/frontend.toml` on the extracted cells at commit 270c0f5 (all twelve cells, the seven benches and three planted faults) took 224 s of wall time and 1,695 core-seconds on 8 cores. ngspice takes its thread count from `num_threads` and not from `OMP_NUM_THREADS`, and ran a second busy thread beside each run before, so from that commit the sign-off sets `set num_threads=1` in its `[spice]` section. `make trnoise` (outside CI) took 1,009 s on one core at commit ab7bf79, and `make amplifiers` 79 s of wall time at commit 3989642.

# Simulation tolerances

The integrator benches measure a node of about 200 fF that floats after reset. At 20 pA it moves by 10 uV in each 100 ns step, and a leakage of 0.15 pA moves it by 7.5 nV in each 10 ns step of the `reset` bench. Whether ngspice resolves such changes depends less on its tolerances than on the kit's MIM model, which is described first. The figures of this page are from the typical corner unless a table names another.

## Error source

The kit's `cap_cmim` subcircuit (`capacitors_mod.lib`) puts a 55 mOhm resistor in series with each capacitor. A merged instance of m units holds m of them in parallel, so the 36 base units sit behind 1.5 mOhm, a conductance of 650 S, while the capacitor's own companion conductance at a 100 ns step is about 1e-6 S. The ratio is about 6e8, so the linear solve keeps only about seven of its sixteen digits, and every time step leaves a round-off error on `vc` that the Newton loop works off only as far as abstol demands. The error therefore moves with abstol, with the linear solver, with the integration formula and with the number of steps, and a drift smaller than the round-off floor is lost altogether. The resistor itself has no physical effect here: its time constant with the 36 units is 2e-16 s, and 20 nA through it drops 3e-11 V.

The evidence is that every figure stops moving with abstol once the resistor is taken out, that the same happens when the resistor is made a thousand times larger, and that the two linear solvers of ngspice give different figures with the resistor and the same figures without it. The runner replaces `cap_cmim` in the cells by a copy of the kit's subcircuit with another series resistor (`--mim-series`). With 55 mOhm the copy gives the kit's figures to the last digit.

| `integrate` (swing, mV) | MIM series resistor | abstol | `integrator_ox` | `integrator_red` | Core-seconds |
|---|---|---|---|---|---|
| kit | 55 mOhm | 1 pA | 76.186 | 75.523 | 1.4 |
| kit | 55 mOhm | 0.1 pA | 75.864 | 75.567 | 30.3 |
| kit | 55 mOhm | 0.01 pA | 75.728 | 75.580 | 536.5 |
| copy | 55 mOhm | 1 pA | 76.186 | 75.523 | 1.3 |
| copy | 0.5 Ohm | 1 pA | 75.552 | 75.584 | 1.3 |
| copy | 5 Ohm | 1 pA | 75.507 | 75.583 | 1.2 |
| copy | 55 Ohm | 1 pA | 75.517 | 75.581 | 1.2 |
| copy | none | 1 pA | 75.516 | 75.581 | 1.3 |
| copy | none | 0.1 pA | 75.516 | 75.581 | 1.5 |
| copy | none | 0.01 pA | 75.516 | 75.581 | 1.6 |

With the kit's resistor the swing of `integrator_ox` halves its distance to the resistor-free figure for each decade of abstol, at 17 times the time. `integrator_ox` always carries the larger error. Its node sits at 2 V and that of `integrator_red` at 0.2 V, which fits a round-off that scales with the node voltage.

## Other settings

Each setting below was tried on the `integrate` deck at abstol 1 pA, with the kit's resistor and without it. None of them moves the kit's figure onto the resistor-free one. The solver, the formula and the step count change the figure with the resistor and leave it nearly alone without it.

| Setting | Kit, ox (mV) | Kit, red (mV) | No resistor, ox (mV) | No resistor, red (mV) | Core-seconds |
|---|---|---|---|---|---|
| gear, order 2 (committed) | 76.186 | 75.523 | 75.516 | 75.581 | 1.4 |
| trap | 76.585 | 75.616 | 75.514 | 75.654 | 1.3 |
| gear, order 1 (`maxord=1`) | 74.307 | 75.590 | 75.516 | 75.529 | 1.3 |
| maximum step 10 ns (tran line) | 76.581 | 75.523 | 75.507 | 75.604 | 11.8 |
| gmin 1e-18 | 76.185 | 75.525 | 75.516 | 75.581 | 1.3 |
| reltol 1e-5 | 76.176 | 75.551 | | | 1.2 |
| vntol 1 nV | 76.186 | 75.523 | | | 1.2 |
| chgtol 1e-16 | 76.168 | 75.556 | | | 1.3 |
| trtol 1 | 76.168 | 75.549 | | | 1.5 |
| KLU solver (`klu`) | 76.067 | 75.429 | 75.516 | 75.581 | 1.6 |
| pivrel 0.5 | 76.180 | 75.524 | | | 1.4 |

The Newton tolerance on the floating node is abstol itself, and vntol and reltol do not reach the error. Neither gmin, which leaves 2 fA on the node at 1e-15, nor chgtol and trtol, which govern the step, change it by more than 0.04 mV. At abstol 0.1 pA the kit's deck takes 22094 steps and 454051 Newton iterations against 7841 and 15693 at 1 pA, and `itl4=100` gives the same counts and figures, so the extra time is spent in steps that the tighter tolerance cuts. The initial state is not a source: `vc` is held at `vpre` by the reset switch until 1 us, the start values agree at every setting to 1 uV, and without the resistor the figures do not move with abstol, which also sets the tolerance of the operating point.

## Reset

The `reset` bench steps by 10 ns, ten times finer than `integrate`, and its leakage figure is a drift of a few microvolts over 750 us. The charge and leakage columns are signed as the deck prints them (`charge_*_signed_afc`, `leak_*_signed_fa`). The 2 % criterion is 2.2 aC of charge and 3 fA of leakage.

| `reset`, typical | Charge ox (aC) | Charge red (aC) | Leak ox (fA) | Leak red (fA) | Core-seconds |
|---|---|---|---|---|---|
| kit, 1 pA | -30.6 | -31.48 | -14.93 | -4.29 | 12.8 |
| kit, 0.1 pA | -30.2 | -38.66 | 0 | 0 | 3545.0 |
| kit, 0.01 pA | stopped at 233 us of 780 us | | | | 3576.8 |
| kit, trap | -32.2 | -31.16 | 0 | 0 | 13.5 |
| kit, gear order 1 | -31.0 | -48.2 | -0.80 | -1.25 | 12.6 |
| kit, maximum step 1 us | -32.4 | -35.86 | 37.07 | 36.05 | 0.3 |
| no resistor, 1 pA | -30.4 | -31.46 | -1.60 | 4.53 | 12.8 |
| no resistor, 0.1 pA | -30.4 | -31.46 | -1.60 | 4.53 | 11.7 |
| no resistor, 0.01 pA | -30.4 | -31.46 | -1.60 | 4.53 | 11.2 |
| no resistor, trap | -32.2 | -31.16 | -1.33 | 4.53 | 11.0 |
| no resistor, gear order 1 | -31.0 | -48.18 | -1.33 | 4.53 | 11.5 |
| no resistor, maximum step 1 us | -32.2 | -35.86 | -1.33 | 4.53 | 0.3 |
| `vc` held by a source, operating point | | | 4.11 | 6.41 | 0.2 |

| `reset`, fast_hot | Charge ox (aC) | Charge red (aC) | Leak ox (fA) | Leak red (fA) | Core-seconds |
|---|---|---|---|---|---|
| kit, 1 pA | -48.8 | -53.68 | 3.47 | 581.81 | 11.3 |
| kit, trap | -50.2 | -47.54 | 0 | 538.43 | 12.5 |
| kit, maximum step 1 us | -53.8 | -90.42 | 114.13 | 581.79 | 0.5 |
| no resistor, 1 pA | -48.8 | -53.70 | 212.27 | 569.71 | 11.5 |
| no resistor, trap | -50.2 | -47.52 | 212.27 | 569.68 | 11.2 |
| no resistor, maximum step 1 us | -53.8 | -90.40 | 212.27 | 569.89 | 0.5 |
| `vc` held by a source, operating point | | | 157.50 | 513.67 | 0.2 |

Without the resistor the leakage of both channels is the same to 0.3 fA under gear and trap, at every abstol and at steps of 10 ns and 1 us. With it, both leakages read exactly zero at 0.1 pA, as they do under trap. At 0.1 pA the deck takes 1.93 million steps (0.4 ns on average) and 51.7 million Newton iterations, the drift in each step falls below the round-off floor, and a tighter abstol makes the leakage figure worse, not better. The run at 0.01 pA was stopped after an hour of core time at 233 us of 780 us, which puts a whole run at about four hours. With the resistor at 1 pA, the `integrator_ox` leakage at fast_hot reads 3.5 fA where the resistor-free deck gives 212 fA and the held node 157 fA. The held-node figure is a steady state in which every floating trim plate has reached its own equilibrium, so it checks the magnitude, not the transient figure. The leakage of `integrator_ox` at fast_hot is therefore about 0.2 pA, above the 0.15 pA limit, and the 3.5 fA of the committed figures is round-off.

The charge figure depends on the step at the release edge (the 1 us step moves the red charge by 4.4 aC) and on the formula (order 1 moves it by 17 aC). At typical the deck's 10 ns step gives charges under gear order 2 and trap that agree to 1.8 aC (ox) and 0.3 aC (red), inside 2.2 aC, with the resistor or without it. At slow_cold they do not (see below).

The meas results carry seven significant digits, so a figure resolves 1 uV on `vc_ox` (0.27 fA of leakage, 0.2 aC of charge) and 0.1 uV on `vc_red`.

## Trim

Only the 20 pA half of the `trim` bench moves. The 20 nA capacitances, and with them `low_ff`, `high_ff`, `span_pct` and `step_pct`, agree to 0.003 fF and 0.001 % in every run below, far inside the 4 fF, 0.56 % and 0.04 % of the criterion. The agreement criterion is 0.02 % (2 % of 1 %).

| `trim`, agreement (%) | ox code 0 | red code 0 | ox code 7 | red code 7 | ox code 15 | red code 15 | Core-seconds |
|---|---|---|---|---|---|---|---|
| kit, 1 pA | 0.701 | 0.068 | 0.751 | 0.132 | 0.790 | 0.160 | 4.4 |
| kit, 0.1 pA (committed) | 0.502 | 0.099 | 0.344 | 0.186 | 0.681 | 0.183 | 73.3 |
| kit, 0.01 pA | 0.079 | 0.148 | 0.184 | 0.201 | 0.121 | 0.235 | 1913.6 |
| kit, trap | 1.247 | 0.093 | 1.296 | 0.155 | 1.341 | 0.185 | 5.1 |
| kit, gear order 1 | 1.798 | 0.226 | 1.756 | 0.286 | 1.728 | 0.313 | 4.3 |
| no resistor, 1 pA | 0.157 | 0.145 | 0.108 | 0.206 | 0.084 | 0.234 | 4.5 |
| no resistor, 0.1 pA | 0.157 | 0.145 | 0.109 | 0.206 | 0.084 | 0.234 | 4.4 |
| no resistor, 0.01 pA | 0.157 | 0.145 | 0.109 | 0.205 | 0.084 | 0.234 | 4.2 |
| no resistor, trap | 0.157 | 0.145 | 0.109 | 0.206 | 0.084 | 0.234 | 4.1 |
| no resistor, gear order 1 | 0.157 | 0.145 | 0.109 | 0.205 | 0.082 | 0.233 | 3.9 |

With the kit's resistor the `integrator_ox` agreement moves by up to 0.56 % between 0.1 pA and 0.01 pA and is still up to 0.08 % from the resistor-free figure at 0.01 pA, which took 32 minutes. Without the resistor the six figures stay within 0.002 % over two decades of abstol and both formulas, in 4 s. The worst agreement at typical is 0.234 % (`integrator_red`, code 15), where the committed figure is 0.681 % (`integrator_ox`, code 15).

## Figures without the series resistor

The resistor-free decks change the committed figures most where a leakage competes with the signal. At fast_hot the `integrator_ox` leakage of about 0.2 pA is 1 % of the 20 pA of the `trim` bench, and it shows in the agreement, which the kit's resistor hid as well. The agreement of `integrator_ox` rises with the number of deselected trim switches, from code 15 to code 0.

| Figure, worst of the two channels | Corner | Kit MIM, committed options | Kit MIM, 0.01 pA | No resistor, 1 pA | No resistor, 0.01 pA | No resistor, trap |
|---|---|---|---|---|---|---|
| `reset_leak` (pA) | typical | 0.0149 (ox) | | 0.0045 (red) | 0.0045 (red) | 0.0045 (red) |
| `reset_leak` (pA) | slow_cold | 0.0040 (red) | | 0.0019 (ox) | | 0.0019 (ox) |
| `reset_leak` (pA) | fast_hot | 0.582 (red), ox 0.0035 | | 0.570 (red), ox 0.212 | | 0.570 (red), ox 0.212 |
| `trim` agreement (%) | typical | 0.681 (ox, code 15) | 0.235 (red, code 15) | 0.234 (red, code 15) | 0.234 (red, code 15) | 0.234 (red, code 15) |
| `trim` agreement (%) | slow_cold | 0.206 (red, code 15) | | 0.214 (red, code 15) | 0.214 (red, code 15) | 0.214 (red, code 15) |
| `trim` agreement (%) | fast_hot | 0.809 (ox, code 0) | 1.136 (ox, code 0), missed | 1.375 (ox, code 0), missed | 1.375 (ox, code 0), missed | 1.375 (ox, code 0), missed |

At fast_hot the resistor-free `trim` deck gives 1.375 % (code 0), 1.033 % (code 7) and 0.903 % (code 15) for `integrator_ox`, so the `trim` row would be missed at fast_hot as well as `reset_leak`. The kit's deck at 0.01 pA, which took 38 minutes, already misses it with 1.136 % (code 0), 0.815 % (code 7) and 0.648 % (code 15), on its way from the committed 0.809 %, 0.333 % and 0.286 % towards the resistor-free figures. The `trim` miss therefore does not rest on the resistor-free model. The leakage of `integrator_ox` (0.21 pA, and 0.16 pA on the held node) would miss the 0.15 pA limit on its own. The committed column is from `signoff run signoff/frontend.toml` at commit c75caaf, the run timed in `doc/runtimes.md`.

The `reset` charge does not move with abstol, but it does move with the step at the release edge. At slow_cold the resistor-free deck gives -32.9 aC (`integrator_red`) at the deck's 10 ns step and -29.1 aC at a 1 ns maximum step, and trap gives -20.8 aC and -25.8 aC. The 10 ns step therefore leaves about 4 aC on the slow_cold charge, which is 3.5 % of the 0.11 fC limit and is set by the tran line, not by the options line.

## Chosen settings

A setting is kept when its figures move by less than 2 % of their limit against the next tighter abstol. The `integrate` swing has no limit, and 2 % of the nominal 75 mV swing (1.5 mV) stands in for one.

| Bench | Options line | Reason |
|---|---|---|
| `integrate` | `method=gear reltol=1e-4 gmin=1e-15 abstol=1e-12` | the swing moves by 0.32 mV (ox) and 0.04 mV (red) from 1 pA to 0.1 pA, and lies 0.67 mV from the resistor-free figure |
| `reset` | `method=gear reltol=1e-4 gmin=1e-15 abstol=1e-12`, not settled | the leakage moves by 14.9 fA (ox) and 4.3 fA (red) and the red charge by 7.2 aC from 1 pA to 0.1 pA, where both leakages read zero; 0.1 pA takes an hour a corner and 0.01 pA about four |
| `trim` | `method=gear reltol=1e-4 gmin=1e-15 abstol=1e-13`, not settled | the agreement moves by up to 0.41 % from 1 pA to 0.1 pA and by up to 0.56 % from 0.1 pA to 0.01 pA, and a run at 0.01 pA takes 32 minutes a corner; 0.1 pA is kept as the committed setting |

No abstol settles `reset` or `trim` inside the CI time, and no other option of the options line removes the error. The MIM units simulated without their series resistor settle all three benches at the default 1 pA, and at typical agree with runs at 0.01 pA and with trap to within 0.3 fA, 1.8 aC, 0.002 % and 0.07 mV, and take 4 s (`trim`), 11 s (`reset`) and 1.3 s (`integrate`) a corner. That needs a resistor-free copy of `cap_cmim` in the sign-off's models and the merged netlists written against it, which is a change to the sign-off configuration and to `layout/merge_mim.tcl`, not to the decks.

## Runs

The runner `analysis/tolerance/run BENCH NAME [--corner C] [--options 'OPTIONS'] [--sed EXPR] [--mim-series OHMS]` copies the deck and cells that `signoff sim signoff/frontend.toml BENCH --corner C` wrote, replaces the options line, applies the edits, runs ngspice alone on one core of 2 to 7 and prints the bench's figures, the step and iteration counts and the core-seconds. It keeps a copy of each deck in `build/tolerance/decks`, because `signoff sim` keeps one corner of a bench at a time.

Each ngspice run goes to one of the cores in `TOLERANCE_CORES` (2 to 7 unless set), which keeps cores 0 and 1 free for timing runs. The runner fails when the deck or its cells are missing, when the deck has no options line or more than one, when ngspice fails, and when the run prints no figure or one that is not a number. `make test-tolerance` (`tests/tolerance/run`, part of `make test`) runs it on a small floating node of merged MIM units (`tests/cases/tolerance_deck.sp`), checks that the copy of `cap_cmim` with 55 mOhm gives the kit's figure exactly, and runs each of those failures, in about 1 s.

| Rows | Command | Commit |
|---|---|---|
| every run at 1 pA, every resistor-free run, the other settings, the held node and the corners | `analysis/tolerance/study` | 7159445, 3f0bf1d |
| `integrate`, no resistor, KLU solver | `analysis/tolerance/run integrate series0_klu --mim-series 0 --options 'method=gear reltol=1e-4 gmin=1e-15 klu'` | 3f0bf1d |
| `reset`, slow_cold, no resistor, 1 ns maximum step, gear and trap | `analysis/tolerance/run reset series0_tmax1n --corner slow_cold --mim-series 0 --sed 's/^tran 10n 780u$/tran 10n 780u 0 1n/'`, and `series0_trap_tmax1n` with `--options 'method=trap reltol=1e-4 gmin=1e-15'` | 3f0bf1d |
| `integrate`, kit, 0.1 pA and 0.01 pA | `analysis/tolerance/run integrate abstol13 --options 'method=gear reltol=1e-4 gmin=1e-15 abstol=1e-13'`, and `abstol14` with 1e-14 | 077beab |
| `integrate`, kit, 0.1 pA with `itl4=100` | `analysis/tolerance/run integrate abstol13_itl4 --options 'method=gear reltol=1e-4 gmin=1e-15 abstol=1e-13 itl4=100'` | d14ffe6 |
| `reset`, kit, 0.1 pA and 0.01 pA | `analysis/tolerance/run reset abstol13 --options 'method=gear reltol=1e-4 gmin=1e-15 abstol=1e-13'`, and `abstol14` with 1e-14 | 077beab |
| `trim`, kit, 0.1 pA | `analysis/tolerance/run trim abstol13` (the deck's own options) | a1b2774 |
| `trim`, kit, 0.01 pA | `analysis/tolerance/run trim abstol14 --options 'method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14'` | 077beab |
| `trim`, fast_hot, kit, 0.01 pA | `analysis/tolerance/run trim abstol14 --corner fast_hot --options 'method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14'` | 3f0bf1d |

The study gave the same figures at both commits (the corner rows were added at 3f0bf1d), and the core-seconds of its rows are from the first run; they varied by up to 30 % between the two with the load of the machine. Every run is on the design of commit 026cf03, whose cells and benches the runner's commits leave unchanged. The core-seconds are user plus system time of the ngspice run with other jobs on the machine's remaining cores, and the long runs shared the cores with up to ten other ngspice runs, so their times are upper bounds.

# Integrators

Each channel integrates its electrode current on one node, `vc`, whose total capacitance after extraction is trimmed to 200 fF. The cascode carries the electrode current onto `vc`. The reset switch holds `vc` at `vpre` while `frame` is high, and the node swings by 75 mV at 20 pA and by 1 V at large currents once it is released at the falling edge of `frame`. The channel's decision latch closes the reset switch again at that channel's decision and holds it closed until the next falling edge of `frame`, so a channel that decides early stays at its start level and its electrode stays held. `integrator_ox` discharges `vc` from 2.0 V and `integrator_red` charges it from 0.2 V. In the integrator benches a source drives the cascode gate, and in `loop_ox` and `loop_red` the loop amplifier drives it (`doc/loops.md`).

## Ports

| Port | `integrator_ox` | `integrator_red` |
|---|---|---|
| `vss` | substrate, guard ring, MIM bottom plates of the base and dummy units | the same |
| `we` | cascode source, the electrode | cascode source and its n-well |
| `vcas` | cascode gate | cascode gate |
| `vc` | integrating node | integrating node |
| `vpre` | reset level, 2.0 V (`vpre_ox`), and the n-well of the pmos reset switch, dummy and trim switches | reset level, 0.2 V (`vpre_red`) |
| `rst`, `rst_n` | reset phases; `rst_n` low closes the reset switch | `rst` high closes the reset switch |
| trim | `trim_n0` to `trim_n4`, a unit group is selected while its input is low | `trim0` to `trim4`, selected while high |

The reset phases need edges of about 10 ns, because the dummies are sized for that edge rate.

## Devices

| Part | `integrator_ox` | `integrator_red` |
|---|---|---|
| Cascode | sg13_hv_nmos 2/10 um, body on `vss` | sg13_hv_pmos 2/10 um in its own n-well on `we` |
| Reset switch | sg13_hv_pmos 0.3/1 um to `vpre`, n-well on `vpre` | sg13_hv_nmos 0.3/1 um to `vpre` |
| Dummy | sg13_hv_pmos 0.2/0.6 um, source and drain on `vc`, gate on `rst`, n-well on `vpre` | sg13_hv_nmos 0.2/0.5 um, gate on `rst_n` |
| Trim switches | sg13_hv_pmos 0.3/1 um from each group's bottom plate to `vpre`, n-well on `vpre` | sg13_hv_nmos 1/2 um to `vpre` |
| MIM array | 1.6 x 1.6 um cap_cmim units: 32 base units in an 8 x 4 array inside a ring of 26 dummies | the same |
| Trim groups | bit 0: one 1.36 um unit, bit 1: one 1.72 um unit, bit 2: two 1.6 um units, bit 3: four 1.56 um units, bit 4: eight 1.56 um units, each group in its own columns beside the array | the same |

A selected trim group has its bottom plates held at `vpre` and adds its full value to `vc`. A deselected group's bottom plate floats and follows `vc`. Its switch stays off over the whole swing, because in `integrator_ox` the pmos gate sits at 3.3 V, 1.3 V above its n-well and both junctions, and in `integrator_red` the nmos gate sits 0.2 V below its source. A floating plate still leaves `Cu Cp / (Cu + Cp)` on the node, where `Cp` is the plate's capacitance to everything but `vc`. Each trim group's bottom plates are therefore one metal5 sheet of their own, clear of the `vss` sheet of the base and dummy units, with a short metal3 tap straight down to the switch. That brought the `Cp` of the 8-unit group from 22 fF to 2.4 fF. On the four-bit layout of commit 856b6fc the extraction of `integrator_ox` showed a deselected group leaving 6.5 % of its value on the node (8 units) to 22 % (1 unit, whose tap and switch weigh most), where the 8-unit group had left 42 % before the sheets were separated. The trim units have no dummies beside them and are not interleaved with the base units, which matters little because the trim is set at test.

The n-wells of the pmos reset switch, dummy and trim switches of `integrator_ox` sit at `vpre`, not at `vdd`, so that no junction on `vc` or on a floating plate is biased by more than the swing. Each p+ diffusion on either node leaks into it from its well. With the wells at `vdd` the diffusions of the reset switch and the dummy on `vc` saw 1.3 V, and at fast_hot they leaked into the node at every code. A floating trim plate rested near 3.16 V, where the subthreshold current of its switch to `vpre` balanced the leakage of its junction from the well. On the 75 mV swing the plate falls with `vc`, the subthreshold current falls with it, and the junction current that is left over charges the plate and, through its unit, `vc`. With the wells at `vpre` a floating plate rests at `vpre`, where its junction and its switch both end, and a junction on `vc` starts each conversion at zero bias. As the plate follows `vc` down, its junction current rises from zero towards the saturation current of the diffusion, which a few thermal voltages reach, so the well alone leaves most of the plate's share. The 0.3 um trim switch has 0.3 of the junction area and half the perimeter of the 1 um switch, and that cuts the share. A selected switch now has its gate 2.0 V below a source and well both at `vpre`, with no body effect.

The trim has five bits. Bits 1 to 4 are binary groups, and bit 0 is one small unit of about half the weight of bit 1. The plan asks for steps of 2 % or less and a span of 28 % or more at every corner, which four bits can meet only if their 15 steps are equal to within a few percent at every corner at once. The node holds about 38 fF that does not follow the MIM corner (the 15 fF reserved for the comparator and wiring, and about 23 fF from `vc` to `vss` in the extraction), so the span moves by about 4 % of itself between slow_cold and fast_hot. The small groups also lose a larger share of their value to their floating plates, and that share grows as the MIM shrinks, so the weight of bit 1 shifts by about 2 % against bit 4 between the same corners. Each four-bit step that changes several groups at once therefore moves by more than the margin between the span row at fast_hot and the step row at slow_cold. With the half-weight bit the code steps alternate between the half unit h and the rest s - h of each four-bit step s. The largest step is the larger of h and the largest s - h, about half a four-bit step, and the code stays monotonic while h is smaller than every s.

The unit of bit 1 is 1.72 um, larger than the 1.6 um units of bit 2 and the 1.56 um units of bits 3 and 4, to make up the larger share that its tap and switch take. The 1.36 um unit of bit 0 sets h near half of the largest four-bit step. The base array has 32 units, four fewer than before the reserve, so that code 0 stays below 200 fF at slow_cold with the reserve in place.

The dummies are smaller than half the reset switch. With a 10 ns edge about a third of the channel charge of the reset switch, not half, lands on `vc`, so a half-size dummy overcompensates. The dummy length was chosen by a sweep of the switch pair on an ideal 200 fF node at tt, ss and ff, and the `reset` rows check it on the extracted cells.

## Layout

The cells are generated by `layout/integrator_ox.tcl` and `layout/integrator_red.tcl` from the procedures in `layout/lib`:

| Procedure | Draws |
|---|---|
| `cap_array` | the base unit array with its dummy ring and the `vc` top-plate straps |
| `trim_array` | the trim groups beside the array, each on its own bottom-plate sheet with its tap, with a unit size for each group on the array's pitch |
| `guard_ring` | the p+ substrate ring around the cascode, reset switch and dummy, tied to `vss` through via stacks |
| `trim_switches` | the row of five trim switches under the trim groups |
| `integrator_capacitors`, `route_vc`, `drop_ports` | the parts both integrators share: array, trim groups with their unit sizes and switches, the `vc` route and the port lines |
| `check_ring` | the check that the guard ring is closed around named instances and tied to its supply label |

`check_ring` runs on both built cells in `make check` (instances `mcas`, `mrst` and `mdum`, supply `vss`), and its own tests are in `tests/check_ring`. The planted fault `missing_guard_ring` deletes the `guard_ring` call of `integrator_ox`, and the check must then fail.

## Simulation of the extracted cells

The sign-off simulates the kit extraction of each cell (Magic, through `signoff extract`) with its parallel MIM units merged into one instance with `m=N` by `layout/merge_mim.tcl`. `make extract` writes these netlists to `build/merged`, which `signoff/frontend.toml` names as the cells' extracted netlists. The kit's cap_cmim model puts 55 mOhm in series with every unit, and ngspice integrates a floating node that carries dozens of such units with a drift of several picoamperes. On an earlier layout the `reset` bench at typical showed 5.3 pA (`integrator_ox`) and 0.75 pA (`integrator_red`) of apparent leakage on the unmerged extraction, and 1 fA and 6 fA on the merged one. Fifty ideal 3.6 fF capacitors, each behind 55 mOhm, drifted by 3.8 mV over 750 us on a floating node, and the same capacitors without the resistors did not drift.

## Benches

The benches are xschem testbenches, `xschem/tb_reset.sch`, `xschem/tb_trim.sch` and `xschem/tb_integrate.sch`, with the sources and cells drawn as instances and the analysis and measures as a code block. `make benches` netlists them into `build/benches`, where `signoff/frontend.toml` takes its decks. The netlisted decks gave the figures of the hand-written decks they replaced to the last printed digit on one corner each: `integrate` at typical (76.186 mV and 75.523 mV, commit 1aec72c), `reset` at fast_hot (2.33 pA and 0.054 fC, commit c4a6073) and `trim` at typical, slow_cold and fast_hot (0.643 %, 0.247 % and 0.856 %, commit 49ff9ff).

| Bench | Conditions | Figures |
|---|---|---|
| `reset` | trim code 15, cascode held off with its gate 0.3 V beyond its source, `frame` falls at 10 us, a 2 nA pulse of 7.5 us then makes the 75 mV swing, the kit's `ddnwpsub` diode from `we_red` to `vss` with the drawn well's 41.54 um2 and 32.12 um | `charge_fc`: charge on `vc` at release, as 200 fF times the step; `node_ff`: node capacitance, the 15 fC of the pulse over its step; `node_pa`: `node_ff` times the slope of `vc` from 25 us to 775 us; `electrode_pa`: average current of the electrode source over the same window; `well_red_pa`: current of the well diode; `leak_pa`: magnitude of `node_pa` less `electrode_pa` |
| `trim` | 15 fF from `vc` to `vss` beside each cell, 20 nA through the cascode at all 32 codes, 20 pA at codes 0, 15 and 31 | effective capacitance from the time for a 0.95 V swing at 20 nA and from the 750 us swing at 20 pA, `agree_pct` (codes 0, 15 and 31), `low_ff` (code 0), `high_ff` (code 31), `span_pct` and `step_pct`, both as a share of code 15 |
| `integrate` | 20 pA for 780 us on both cells at code 15 | `swing_mv`, and the time of one such run |

Each figure is printed once for each channel, and every row holds at typical, slow_cold and fast_hot. `make crossings` runs the three benches at the other five corners of the specification.

`node_pa` and `electrode_pa` are signed in the direction of the channel's signal current: out of `vc_ox` into the oxidation electrode, and from the reduction electrode into `vc_red`. `leak_pa` is therefore the leakage that is error, and the signed difference is printed as `leak_ox_signed_pa` and `leak_red_signed_pa`.

The `trim` bench reserves 15 fF on each node for the comparator input and the channel wiring, which the integrators do not contain. The reserve is an ideal capacitor in the deck rather than a cap_cmim, because gate and wiring capacitance do not follow the MIM corner, and a kit MIM would widen the span at fast_hot and narrow it at slow_cold by about 1.5 fF. The 20 nA runs take about 3 s each, so every code is run. The 20 pA runs take the rest of the bench's time and stay at codes 0, 15 and 31 for the `trim` row. The deck prints the 20 nA capacitance of every code as `ox_code12_fast_ff` and `red_code12_fast_ff`, and its post script `benches/trim_steps.tcl` reads them from `run.log` and prints `step_pct`, the largest change between adjacent codes as a share of the code 15 capacitance, for each channel. A falling step counts by its size. The script fails on a missing, repeated or garbled code and prints no figure then. Its tests are `tests/trim_steps/run` in `make test`.

## Leakage

A leakage current is error only where the electrode does not supply it. While the loop regulates, the electrode's current is whatever the cascode and every junction on the electrode node draw, and only the part that reaches `vc` is integrated. The leakage terms therefore divide as follows.

| Path | `integrator_ox` | `integrator_red` | Kind |
|---|---|---|---|
| Electrode to `vc` | cascode channel | cascode channel, and the cascode's drain junction to its n-well on `we` | signal |
| `vc` to other nets | cascode drain to substrate, reset switch and dummy junctions in their n-well on `vdd`, reset switch channel | reset switch and dummy junctions to substrate, reset switch channel | error |
| Electrode to other nets | cascode source to substrate, later the settling device | n-well to substrate, later the settling device | error |

The bench holds the electrode with a source and takes the leakage as the rate of charge on `vc` less that source's current, so the drain junction of the reduction cascode cancels and every error path remains. The kit's extraction has no well-to-substrate diode, so the bench places one from `we_red` to `vss`. The kit has no plain n-well diode. Its `ddnwpsub` is the junction of an isolation box's n-well and buried layer to the p substrate, whose perimeter term is an n-well sidewall against the substrate, so it is the nearest model. `dantenna` is an n+ diffusion in the p-well, and its model gives 0.17 nA at 2 V and 27 C for this area, so it is no guide to a well. The well is the cascode's own, 12.82 um by 3.24 um (41.54 um2, 32.12 um), read from `build/gds/integrator_red.gds` on layer 31/0.

The slope is turned into a current with the node's own capacitance at code 15 in the same run, not with 200 fF. A junction leaks a current whatever the capacitance, and once the trim has brought the node to 200 fF the same current reads as itself. With 200 fF the bench read a current 200/190 times too large at fast_hot and 200/223 times too small at slow_cold, and at fast_hot the 5 % excess of the 0.55 pA that the electrode supplies showed as 0.03 pA of error.

A run of the decks that `signoff sim signoff/frontend.toml reset --corner fast_hot` and `--corner typical` wrote on commit 026cf03 (before the well diode), with every source averaged from 25 us to 775 us, divides the currents as below. Positive is current into the source, and the node current is the rate of charge in the signal direction.

| Source | fast_hot | typical |
|---|---|---|
| `vwe_red` | -0.550 pA | -0.0054 pA |
| `vc_red`, node | 0.554 pA | -0.0044 pA |
| `vpre_red` | 0.076 pA | -0.0020 pA |
| `vcas_red` | 0.0007 pA | 0.0000 pA |
| trim gate `vt3` | 0.0007 pA | 0.0000 pA |
| `vwe_ox` | -0.0030 pA | 0.0007 pA |
| `vc_ox`, node | -0.0033 pA | 0.0155 pA |
| `vdd` | -1.508 pA | -0.0113 pA |
| `vpre_ox` | 1.290 pA | 0.0067 pA |
| `vss` | 0.504 pA | -0.0115 pA |
| `rst_n`, `rst` | 0.0016 pA | -0.0001 pA |

At fast_hot the reduction electrode supplies 0.550 pA and `vc_red` gains 0.554 pA, so the drain junction carries almost all of it and 0.004 pA is error. The 0.504 pA into `vss` and 0.076 pA into `vpre_red` are mostly the charging current of the node's capacitors (base units and wiring to `vss`, the seven selected trim units to `vpre_red`). In `integrator_ox` the n-wells on `vdd` leak 1.29 pA into the pmos sources on `vpre_ox`, away from `vc`. The ox node gains 3.3 fA against its signal and the electrode loses 3.0 fA to the substrate, and the two errors nearly cancel. The sources sum to -0.187 pA at fast_hot and -0.023 pA at typical, because the currents of the ox cell's wells converge only to ngspice's default current tolerance of 1 pA. The same deck without `integrator_ox` sums within 0.003 pA and puts 0.545 pA on `vc_red`, so the reduction figures hold to about 0.01 pA.

The well diode, by the same deck with the diode added, carries 2.33 pA at fast_hot, 0.015 pA at typical and 0.008 pA at slow_cold. Below 40 C most of that is the 1e-15 S of `gmin` across each of the model's four diodes (8 fA at 2 V). By hand, the model's area current of 4.052e-18 A/um2 and its sidewall current of 21.31e-18 A/um give 0.17 fA and 0.68 fA at 27 C. The model's temperature law (tlev 2, xti 2.112, emission 1.01 for the area and 1 for the sidewall) raises them by 2469 and 2669 at 85 C, to 0.42 pA and 1.80 pA, 2.22 pA in all. The simulator adds 0.10 pA from the subcircuit's two capacitance diodes, so the hand figure is 5 % below the bench's.

## Figures

The figures below are from `signoff run signoff/frontend.toml` on commit 49ff9ff (extracted cells, merged MIM units, the `trim` bench at abstol 1e-13, the `reset` bench with the well diode), and the crossing column from `make crossings` on the same commit. Each entry is the worse of the two channels.

| Row | Limit | typical | slow_cold | fast_hot | Worst crossing |
|---|---|---|---|---|---|
| `reset_charge` | 0.11 fC | 0.031 fC | 0.033 fC | 0.054 fC | 0.090 fC (slow_fast_hot) |
| `reset_leak` | 0.15 pA | 0.022 pA | 0.011 pA | 2.35 pA, missed | 2.36 pA (slow_fast_hot), missed |
| `trim` | 1 % | 0.64 % | 0.25 % | 0.86 % | 0.87 % (fast_hot_passives_high) |
| `trim_low` | 200 fF at most | 177.0 fF | 189.5 fF | 164.6 fF | 189.3 fF (fast_hot_passives_high) |
| `trim_high` | 200 fF at least | 237.4 fF | 255.6 fF | 219.2 fF | 219.2 fF (fast_hot_low) |
| `trim_span` | 28 % at least | 29.24 % | 29.81 % | 28.60 % | 28.53 % (slow_cold_passives_low) |
| `trim_step` | 2 % at most | 1.256 % | 1.230 % | 1.318 % | 1.346 % (slow_cold_passives_low) |

The worse channel of `reset_charge`, the span and the step is `integrator_red`, whose cell the commit leaves as it was, except the step at slow_cold, which is the step of `integrator_ox` from code 24 to 25. The worse channel of `reset_leak` is `integrator_red` too, at every corner. The largest step of `integrator_red` is from code 15 to 16 at every corner, where bit 4 replaces bits 0 to 3. In `integrator_ox` it is the half unit itself (code 0 to 1, 1.196 % at typical) or the step from 24 to 25. The smallest step is 0.29 % or more at the binding corners and the crossings, so both cells are monotonic. The node capacitance at code 15 is 206 to 207 fF at typical, 222 fF at slow_cold and 191 fF at fast_hot with the reserve, so the code that gives 200 fF lies between 2 and 25 at every corner. The span of `integrator_ox` is 29.81 % at typical, 30.36 % at slow_cold and 29.17 % at fast_hot.

At typical, fast_hot and every crossing but slow_cold_passives_low the worst `trim` figure is `integrator_ox` at code 15 or 31, where its 20 pA capacitance reads 0.42 % to 0.87 % below its 20 nA capacitance. At code 0, where all five groups float, it reads 0.33 % at typical, 0.22 % at slow_cold and 0.59 % at fast_hot. The cold crossing fast_slow_cold, where no junction leaks, reads 0.82 %, so the figure at abstol 1e-13 is held up by the round-off of the kit's 55 mOhm MIM series resistor on `vc` at 2 V (see Simulation of the extracted cells), and not by leakage. The margin at fast_hot is 0.14 %, short of the 0.2 % that a figure moving with the tolerance needs.

### The code 0 miss of commit c6770f2

On commit c6770f2, with the n-wells of `integrator_ox` on `vdd` and 1/1 um trim switches, the `trim` row missed at fast_hot with 1.34 % (`integrator_ox`, code 0), at fast_hot_passives_high with 1.02 % and at slow_fast_hot with 1.15 %, against 0.69 % at codes 15 and 31 of the same runs, 0.27 % at typical and 0.65 % at slow_cold. Single runs of the 20 pA conversion at code 0 and fast_hot (the bench with only that code, from the merged extraction) gave these figures:

| Variant | `agree_pct` at code 0 |
|---|---|
| the design of commit c6770f2 | 1.34 % |
| the same at abstol 1e-14 | 1.68 % |
| the same without the 15 fF reserve | 1.17 % |
| bit 0 selected, bits 1 to 4 floating (code 1) | 1.15 % |
| trim switches 0.3/1 um in the netlist, not in the layout | 1.08 % |
| trim switches 0.3/0.45 um in the netlist | 1.09 % |
| trim switches 1/0.45 um in the netlist | 1.39 % |
| trim switch n-wells on `vpre` instead of `vdd` in the netlist | 1.08 % |
| both, 0.3/1 um switches with their n-wells on `vpre` | 1.00 % |
| the four-bit design of commit 026cf03 | 0.81 % |

The variants moved only the trim switches, while the reset switch and the dummy kept their well on `vdd`, and none of them brought the figure under 1 %. One floating group alone (codes 30, 29, 27 and 23, every other group selected) read 0.63 % to 0.81 %, close to the 0.69 % with none floating. The tighter tolerance raised the code 0 figure to 1.68 %, so it had not settled at abstol 1e-13.

The `reset_leak` miss comes from the n-well of the reduction cascode. Its diode to the substrate carries 2.33 pA of the electrode's current to `vss` at fast_hot, and the rest of `integrator_red` adds 0.004 pA (`integrator_ox` 0.0003 pA). The 0.55 pA of the cascode's drain junction, which stood in this row before, reaches `vc` and is signal. The well's current is 0.42 pA of area and 1.80 pA of sidewall by the hand figure above. A square well of the same area (25.8 um of perimeter) would still leak about 1.9 pA, so redrawing the well cannot meet the row. It amounts to 11.6 % at 20 pA, where the plan allows 0.75 %, and the miss stands in `signoff/pending`.

### Checks by hand

The `integrate` bench (20 pA for 780 us at code 15, typical, `signoff sim signoff/frontend.toml integrate --corner typical` on commit c6770f2) swings `vc` by 81.70 mV in `integrator_ox` and 81.56 mV in `integrator_red`. The charge is 15.6 fC, and the 20 pA capacitances of the `trim` bench at code 15 less its 15 fF reserve (192.46 fF and 190.96 fF) give 81.06 mV and 81.69 mV. The reset charge of the same run accounts for 0.18 mV and -0.09 mV, and the rest is within the 0.5 % by which the default tolerance of the `integrate` bench moves a 20 pA figure.

The largest step was checked against the group weights at typical in `integrator_red`, from the 20 nA capacitances of the same `trim` run. The single-group codes give these weights over code 0 (177.04 fF):

| Code | Group | Weight |
|---|---|---|
| 1 | bit 0, one 1.36 um unit | 2.235 fF |
| 2 | bit 1, one 1.72 um unit | 4.162 fF |
| 4 | bit 2, two 1.6 um units | 7.917 fF |
| 8 | bit 3, four 1.56 um units | 15.863 fF |
| 16 | bit 4, eight 1.56 um units | 31.898 fF |

The step from code 15 to 16 is the weight of bit 4 less the sum of bits 0 to 3 (30.177 fF), 1.721 fF or 0.834 % of the 206.35 fF at code 15. The bench gives 2.592 fF, 1.256 %. The difference is in code 15 itself, which lies 29.306 fF above code 0, 0.871 fF less than the sum of its four groups. A floating plate couples to the plates beside it, and that coupling follows the node while the neighbour floats but loads it once the neighbour is held at `vpre`, so the groups do not add. With the measured 29.306 fF the hand figure is 2.592 fF, the bench's step. The same holds for the span, where the five weights add up to 62.08 fF and code 31 lies 60.35 fF above code 0.

Equation 3.9 of the reference thesis (Integrated amperometric biosensor for a neurotransmitter detection unit, section 3.2.1) gives the node step of a switch without a dummy as Cox W L (Vgs - Vth) / 2C. `make injection` runs the bare 0.3/1 um reset switches on an ideal 200 fF node at typical (`benches/injection.sp`). With Cox = 4.65 fF/um2 (tox 7.43 nm in the kit's model) the equation predicts 1.68 fC for the nmos (Vgs 3.1 V, Vth 0.695 V from the same run) and 0.59 fC for the pmos (Vgs 2.0 V, Vth 1.159 V). With a 0.1 ns edge the simulation gives 1.64 fC and 0.73 fC. The pmos difference is its gate overlap, which the equation leaves out and which couples the rest of the 3.3 V gate swing after the channel is gone. With the 10 ns edge of the benches the nmos leaves 1.04 fC, about a third of its channel charge, which is why the dummies are smaller than half size.

Merging the parallel MIM units was compared with the unmerged extraction of the earlier layout at typical: the 15 fC pulse of the `reset` bench swung `integrator_red` by 70.05 mV merged and 70.09 mV unmerged.

### Limits of the figures

The figures of the `reset` and `trim` benches rest on the solver's round-off. `doc/tolerances.md` traces it to the kit's 55 mOhm MIM series resistors, which no abstol inside the CI time settles. With the resistors left out, `integrator_ox` leaks 0.21 pA at fast_hot instead of the 3.5 fA above, and its `trim` agreement at code 0 reads 1.375 % instead of 0.81 %. Both stand in `signoff/pending`. The reduction half of the fast_hot `reset` deck alone, with the well diode, gives `vc_red` 0.545 pA at the default tolerance and 0.543 pA at abstol 1e-14, against 0.550 pA from the electrode's source into the cell in both, so its error figure moves by 0.002 pA. The whole deck at abstol 1e-13 or 1e-14 had reached only 25 us after ten minutes.

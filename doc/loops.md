# Electrode loops

Each electrode is held at its set point by a loop of two parts: the integrator's cascode, whose source is the electrode, and a loop amplifier (OTA) that drives the cascode gate from the difference between the set point and the electrode. `loop_bias` biases both amplifiers. The amplifiers, the cascodes and `loop_bias` run at one fixed current in every state, so power-down never moves the operating point of a loop. `loop_ox` and `loop_red` join each integrator with its amplifier and are the cells that the loop benches measure until the channels exist.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `loop_bias` | `vdd`, `vss`, `bp`, `bn` | beta multiplier with a MOS degeneration resistor and start-up; `bp` and `bn` are the gate voltages of its pmos and nmos mirrors |
| `ota_ox` | `vdd`, `vss`, `vset`, `we`, `gate`, `bp` | oxidation amplifier: pmos input pair, output stage, gate capacitor and lead |
| `ota_red` | `vdd`, `vss`, `vset`, `we`, `gate`, `bp`, `bn` | reduction amplifier: nmos input pair, the same output stage and lead |
| `loop_ox` | `vdd`, `vss`, `vset`, `we`, `vc`, `vpre`, `rst`, `rst_n`, `trim_n0` to `trim_n4`, `bp` | `integrator_ox` with `ota_ox` on its cascode gate |
| `loop_red` | `vdd`, `vss`, `vset`, `we`, `vc`, `vpre`, `rst`, `rst_n`, `trim0` to `trim4`, `bp`, `bn` | `integrator_red` with `ota_red` on its cascode gate |

In both loops `vset` is the amplifier's non-inverting input and `we` its inverting input. The oxidation gate rises when the electrode falls below the set point, and the reduction gate falls when the electrode rises above it.

## Loop amplifier

One input pair cannot serve both set-point ranges at a 3.0 V supply, so there are two amplifiers. `ota_ox` has a pmos pair in its own n-well on its common source, for `vset_ox` from 0.3 V to 0.7 V. `ota_red` has an nmos pair for `vset_red` from 1.5 V to 2.5 V. Both end in the same output stage: a pmos mirror sources current into `gate` and an nmos mirror sinks it.

The output of a plain mirror stage is balanced (zero systematic offset) where its higher-conductance device sees the drain voltage of its diode, a gate-source voltage from a rail. The cascode gate lies between 0.81 V and 1.55 V (oxidation) and 0.81 V and 1.79 V (reduction), see `doc/sizing.md`. The sink mirror (`m5`, `m6a`, `m6b`, 0.9 um or 1.2 um long, which set the gain) therefore has its sources on a floor `fl` held by the diode `mf`, and the output balances where `m6` sees the drain voltage of its diode `m5`, the floor plus a gate-source voltage, near 1.2 V. The pmos source mirror is 30 um long, so it barely moves the balance. The floor and the sink are nmos, so the balance follows the oxidation cascode's gate over the corners and runs against the reduction cascode's (0.2 V higher at slow_cold, where the reduction gate is lower). The reduction amplifier makes up for that with a longer sink and twice the gain.

The gain of each stage is the input pair's gm/Id times the Early voltage of the sink, independent of the current while both stay in weak inversion. The loads and mirrors between the pair and the output are long and narrow (0.6/60 um nmos, 0.4/30 um pmos), which keeps their offset low at a few nA without the gate capacitance of wide weak-inversion devices, whose poles would fall near the loop crossover at 600 nA.

| Device | `ota_ox` | `ota_red` |
|---|---|---|
| Input pair `m1` (vset), `m2` (we) | sg13_hv_pmos 10/4 um, n-well on `tail` | sg13_hv_nmos 40/2 um |
| Tail `mt` | sg13_hv_pmos 3/20 um on `bp`, about 6 nA | sg13_hv_nmos 3/10 um on `bn`, about 6 nA |
| Loads | sg13_hv_nmos 0.6/60 um `m3`, `m4` and their copies `m3x`, `m4x` | sg13_hv_pmos 0.4/30 um `m3`, `m4` |
| Turn-around and source mirror | sg13_hv_pmos 0.4/30 um `m7`, `m8a`, `m8b`, `m10`, `m11` | sg13_hv_pmos 0.4/30 um `m7`, `m8a`, `m8b` |
| Sink mirror on the floor | sg13_hv_nmos 40/0.9 um `m5`, `m6a`, `m6b` | sg13_hv_nmos 40/1.2 um |
| Floor diode `mf` | sg13_hv_nmos 0.5/20 um | sg13_hv_nmos 0.4/20 um |
| Gate capacitor `cg` | 25 cap_cmim units of 23 x 23 um from `gate` to `x`, about 20 pF | the same |
| Lead resistor `mr` | sg13_hv_nmos 1/10 um from `x` to `vss` | the same |
| Lead replica | eight sg13_hv_nmos 1/10 um diodes `mrr0` to `mrr7` fed by sg13_hv_pmos 0.75/20 um `mrs` on `bp` | the same, `mrs` 0.5/20 um |

The output branch carries twice the current of each pair device (the mirrors are 1:2), so each amplifier draws about 6 nA in its tail, 3 nA in each inner branch and 6 nA in the output branch.

### Lead

The output pole is set by the gate capacitor `cg` and the output resistance. A resistor in series with `cg` puts a zero about six times above that pole, the lead that the loop needs wherever the electrode pole meets the output pole. The resistor (about 140 MOhm to 200 MOhm) is the nmos `mr` at zero drain-source voltage in weak inversion, whose conductance is its forward current over Ut. Its gate comes from eight diode-connected copies that carry the current of `mrs`, so `mr` carries an eighth of it and its resistance follows the bias current as the output resistance does. `x` sits at `vss`, so `mr` needs no level shift. The resistor's thermal noise (about 1.5 uV/sqrt(Hz)) reaches the gate above the zero only.

### Figures

From `make amplifiers` on commit 3989642 (schematics, each amplifier on its own with `loop_bias`, the gate held by a source behind a 1 MH inductor). The offsets are the input voltage less the set point at which the output current is zero, with the gate at 0.9 V, 1.2 V and 1.5 V (ox) or 0.9 V, 1.3 V and 1.7 V (red). The gain over the span is the gate span over the change of that offset.

| Channel | Corner | Offset at low gate (mV) | Offset at middle (mV) | Offset at high gate (mV) | Gain over the span | Gm (nS) | Rout (MOhm) | Gm Rout | Lead resistor (MOhm) | Rout over lead | Gain above the zero | Input noise, 1 Hz to 1.25 kHz (uV rms) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ox | typical | 2.38 | -0.60 | -3.49 | 102 | 127 | 803 | 102 | 138 | 5.82 | 17.6 | 50.9 |
| red | typical | 1.40 | -0.65 | -2.65 | 198 | 174 | 1,140 | 197 | 180 | 6.32 | 31.2 | 32.8 |
| ox | slow_cold | 4.34 | 1.29 | -1.65 | 100 | 123 | 844 | 104 | 134 | 6.32 | 16.4 | 47.7 |
| red | slow_cold | 2.46 | 0.33 | -1.72 | 192 | 170 | 1,150 | 195 | 167 | 6.87 | 28.3 | 31.0 |
| ox | fast_hot | 0.05 | -2.89 | -5.74 | 104 | 129 | 780 | 101 | 145 | 5.37 | 18.8 | 55.5 |
| red | fast_hot | 0.18 | -1.79 | -3.73 | 205 | 175 | 1,160 | 202 | 198 | 5.83 | 34.6 | 35.2 |

| Corner | Supply of `loop_bias` and both amplifiers (nA) | Gate capacitor (pF) |
|---|---|---|
| typical | 42.7 | 19.93 |
| slow_cold | 37.4 | 21.91 |
| fast_hot | 49.0 | 17.95 |

The input noise is two to three times that of the candidates of `doc/sizing.md` (23 uV and 18.5 uV), because the long narrow loads and mirrors have a small area and their flicker noise reaches the input at the ratio of their gm to the pair's. The amplifiers were sized for offset and for poles above the loop crossover at a few nA, and not for noise.

## Loop reference

`loop_bias` is a beta multiplier: the pmos mirror `mp1`, `mp2` forces equal currents into the diode `m1` and into `m2a` to `m2d`, four times as wide, whose common source `s` is held above `vss` by four sg13_hv_nmos 0.3/240 um devices in series with their gates on `vdd`. They work as a resistor of about 11 MOhm in triode, so the current is about nUt ln 4 over that resistance, near 4 nA, and it rises with the supply through the resistor's gate drive. A chain of 48 devices of 0.3/20 um, the same resistance, left ngspice's operating point without a solution, so the resistor is four long devices.

The start-up sinks current from `bp` through `ms` while the node `x` is high. `x` is pulled up by the leakage of the off pmos `mpu` and pulled down by `msn`, a copy of `m1`. In the zero state `msn` is off, `x` rises and `ms` starts the mirror. Running, `msn` carries a copy of the reference current, far more than the leakage, and holds `x` and `ms` off. The start-up therefore draws only leakage while the reference runs, and at 0 C, where the leakage is femtoamperes, it is slow.

## Operating point

The loops and the reference are a high-gain network at nanoamperes. The benches set `.options gmin=1e-15 abstol=1e-16 itl1=1000` and no `.nodeset`: ngspice finds each operating point by gmin and source stepping, its transient fallback is off, and a run without an operating point fails its row. With the settling path (`signoff sim --schematic`, commit ddce7ba) the oxidation loop's operating point is found or not with femtoampere changes wherever its settling device conducts: `loops` at slow_cold and the settling state of `stability` at typical on 100 Ohm and at slow_cold on 10 kOhm find none. At zero electrode current the settling node `t` of `ota_ox` balances `md` against `msk` at about 0.5 nA to within femtoamperes (6e-11 S at slow_cold, against 2e-8 S at 20 pA); with the settling device carrying 1 uA, `md` takes 7.2 nA of the 8.7 nA tail and leaves the input pair 0.74 nA each.

## Weak OTA

The gain of a stage in weak inversion does not depend on its current (R20), so the planted fault must move the amplifier out of the region it was designed for. In these amplifiers a wider tail raises every branch current, the long loads leave weak inversion and the floor rises, so the output stage loses its range at the bottom of the gate span before the pair's gm/Id falls. The gain over the oxidation span (0.9 V to 1.5 V) with the tail widened, from the same run:

| Corner | x1 | x3 | x10 | x30 |
|---|---|---|---|---|
| typical | 102 | 95 | 39 | no balance |
| slow_cold | 100 | 91 | 13 | no balance |
| fast_hot | 104 | 97 | 64 | no balance |

With the tail 30 times wider (3/20 um to 90/20 um, 180 nA) the output has no balance point over the span, so the loop cannot hold the electrode within 10 mV at any current that needs a gate below about 1.2 V. The `weak_ota` patch (`tests/faults/weak_ota.patch`) draws the tail as 119 units of 0.75/20 um instead of 4, 89.25/20 um, in the schematic and the layout, and the `hold` row must fail on it. The layout keeps the tail in one array with `mrs`, which stays one unit.

## Stability

The hand model of `doc/sizing.md` (`analysis/sizing/loop.tcl`), given this amplifier's gm, output resistance, lead resistor and gate capacitor from the run above and the cascode of the sizing table at 20 nA, gives 44.1 degrees at 24.4 Hz for the oxidation loop at 20 nA on 100 nF and 100 Ohm at typical (`make amplifiers`, commit 3989642).

## Benches

The loop benches are xschem testbenches (`xschem/tb_stability.sch`, `tb_hold.sch`, `tb_noise.sch`, `tb_loops.sch`, `tb_settle.sch`) on the Randles load with the reference electrode at 0.1 V, set points 0.5 V and 2.0 V and trim code 15. `stability` breaks each loop at the cascode gate with Middlebrook's double injection, and in the settling state, with the settling device carrying 1 uA of the wrong sign and the cascode off, between the electrode and the Randles load; `hold` takes the electrode deviation at both ends of the set-point windows with reset closed and over one conversion with reset open; `noise` takes the measured current's noise through the closed reset switch with the series resistor noiseless; `loops` the supply current at zero electrode current; and `settle` the time to within 10 mV of the set points after 100 mV of charge on the wrong side, set-point steps of 100 mV both ways and a step of the Faradaic current from 20 nA to 20 pA.

| Row | Limit | Figure | Run |
|---|---|---|---|
| `stability` | at least 45 degrees | 29.6 to 31.3 degrees at 1 nF, 100 Ohm and 600 nA, 41.5 to 44.9 at 100 nF and 1 kOhm | `signoff sim --schematic`, commit 0185a58; on the extracted cells 9 of 27 runs end in an ngspice division error at 1 uF |
| `hold` | at most 10 mV | 4.68 mV at most (fast_hot, 600 nA) | `signoff run`, commit 270c0f5, extracted |
| `hold_mc` | at most 10 mV | 12.48 mV at 600 nA, 2 of 80 samples over | the same |
| `noise` (stretch) | at most 5 pA | 1.04, 1.09 and 0.96 pA at 20 pA | the same |
| `loops` | at most 65 nA | no operating point at zero current (R11); 42.7, 37.3 and 49.1 nA with 20 pA | `signoff sim --schematic`, commit 0185a58 |

The noise check of `doc/noise_check.md` compares the noise row with a transient-noise run. The oxidation phase margin at 20 nA on 100 nF and 100 Ohm, 44.1 degrees by hand (section Stability), compares with the `stability` bench's 44.1 degrees for the oxidation loop on 100 nF and 1 kOhm at its least-margin current of 14.6 nA (schematic, commit 0185a58); the series resistance below 1 kOhm barely moves the margin there, since its zero lies above 1.6 kHz.

# Electrode loops

Each electrode is held at its set point by a loop of two parts: the integrator's cascode, whose source is the electrode, and a loop amplifier (OTA) that drives the cascode gate from the difference between the set point and the electrode. `loop_bias` biases both amplifiers. The amplifiers, the cascodes and `loop_bias` run at one fixed current in every state, so power-down never moves the operating point of a loop. `loop_ox` and `loop_red` join each integrator with its amplifier and are the cells that the loop benches measure until the channels exist.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `loop_bias` | `vdd`, `vss`, `bp`, `bn` | beta multiplier with a MOS degeneration resistor and start-up; `bp` and `bn` are the gate voltages of its pmos and nmos mirrors |
| `ota_ox` | `vdd`, `vss`, `vset`, `we`, `gate`, `bp`, `bn`, `vsink` | oxidation amplifier: pmos input pair, one mirror, lead and lag, follower onto `gate`, settling sink to `vsink` |
| `ota_red` | `vdd`, `vss`, `vset`, `we`, `gate`, `bp`, `bn` | reduction amplifier: nmos followers into a pmos input pair, one mirror, lead and lag on `gate`, settling source from `vdd` |
| `loop_ox` | `vdd`, `vss`, `vset`, `we`, `vc`, `vpre`, `rst`, `rst_n`, `trim_n0` to `trim_n4`, `bp`, `bn`, `vsink` | `integrator_ox` with `ota_ox` on its cascode gate |
| `loop_red` | `vdd`, `vss`, `vset`, `we`, `vc`, `vpre`, `rst`, `rst_n`, `trim0` to `trim4`, `bp`, `bn` | `integrator_red` with `ota_red` on its cascode gate |

In both loops `vset` is the amplifier's non-inverting input and `we` its inverting input. The oxidation gate rises when the electrode falls below the set point, and the reduction gate falls when the electrode rises above it.

## Loop amplifier

One input pair cannot serve both set-point ranges at a 3.0 V supply, so there are two amplifiers. `ota_ox` has a pmos pair, for `vset_ox` from 0.3 V to 0.7 V. At fast_hot_low the oxidation loop holds its electrode 20.9 mV off at 0.7 V and 600 nA, beyond the 10 mV of the electrode row (`signoff sim signoff/frontend.toml hold --corner fast_hot_low`, commit b50c2bc). `ota_red` moves both inputs down by an nmos source follower each into a pmos pair, for `vset_red` from 1.5 V to 2.5 V. In both the pair works into one nmos mirror, `m3` and `m4`, and the output is the drain of `m2` and `m4`. In `ota_red` that node is `gate`, on the cascode gate. In `ota_ox` it is the inner node `o`, and the pmos source follower `mb` moves it up by a source-gate voltage onto `gate`. `mc1`, with its gate on the set point (on the shifted set point `sc` in `ota_red`), sets the drain voltage of `m1`.

| Device | `ota_ox` | `ota_red` |
|---|---|---|
| Input followers | none | sg13_hv_nmos 10/10 um `mfs` (vset to `sset`), `mfw` (we to `swe`) and 0.3/60 um `mfc` (vset to `sc`), each on a 4/40 um sink on `bn` |
| Input pair `m1`, `m2` | sg13_hv_pmos 80/0.6 um on `vset` and `we` | sg13_hv_pmos 60/0.8 um on `sset` and `swe` |
| Tail `mt` | sg13_hv_pmos 5/20 um on `bp` | sg13_hv_pmos 12/20 um on `bp` |
| Drain of `m1`, `mc1` | sg13_hv_pmos 20/1 um, gate on `vset` | sg13_hv_pmos 40/1 um, gate on `sc` |
| Mirror `m3`, `m4` | sg13_hv_nmos 12/8 um | the same |
| Follower `mb` | sg13_hv_pmos 20/1 um from `o` onto `gate`, n-well on its source, fed by 1/20 um `mbs` on `bp` | none |
| Lead `mr` and gate capacitor `cg` | sg13_hv_nmos 1/10 um from the output to `x`, 25 cap_cmim units of 23 x 23 um from `x` to `vss`, about 20 pF | the same |
| Lag `mr2` and capacitor `c2` | sg13_hv_nmos 4/10 um from the output to `y`, 4 cap_cmim units of 18 x 18 um from `y` to `vss`, about 2 pF | the same |
| Gate `r` of `mr` and `mr2` | diode sg13_hv_nmos 16/10 um `mrr` on the output, fed by sg13_hv_pmos 0.5/20 um `mrs` on `bp`; `mrd`, the same as `mrs`, feeds `d1` | the same, `mrr` 17/10 um |
| Settling path | sg13_hv_pmos 0.3/1 um `md` from `tail` with its gate on `o` into `t`, against 0.5/10 um `msk` on `bn` and the 0.3/40 um diode `msn`; sg13_hv_nmos 2/2 um `mset` from `we` to `vsink` | sg13_hv_pmos 20/1 um `md` from `gate` with its gate on `sc`, the 1/10 um diode `msn` and 16/10 um `msq`, against 0.5/20 um `msk` on `bp` and the 0.3/80 um diode `msp`; sg13_hv_pmos 0.3/4 um `mset` from `vdd` to `we` |

The gain of the stage is the pair's gm over the output conductance of `m2`, `m4` and `mrs`, independent of the current while the pair and the mirror stay in weak inversion (R20). The settling path turns `mset` on once the output has moved past the cascode's cut-off, and drives the electrode back toward the set point (R11). This holds on the settle row's load of 100 nF and 1 kOhm. On 1 nF and 100 Ohm the reduction loop does not settle after power-up or after charge below its set point, and it keeps oscillating by about 80 mV about it in a limit cycle between the cascode and the settling source, because the settling state has no phase margin there (`frontend:spec:stability_settling`, `frontend:spec:electrode`). At the hot corners, at the upper set points and at 3.0 V from a 2.0 V set point, `mset` of `ota_red` conducts while the loop regulates, and the cascode carries its current onto `vc` as signal (`frontend:spec:error`).

### Lead and lag

The output pole is set by `cg` and the output resistance. The lead resistor `mr` in series with `cg` puts a zero four to five times above that pole. The lag branch, `mr2` in series with `c2`, takes the gain down by about four times between a pole and a zero some 10 and 45 times above the lead's zero, ahead of the pole of the output node's own capacitance. Both resistors are nmos at zero drain-source voltage in weak inversion, whose conductance is their forward current over Ut. Their gate `r` sits one diode `mrr` above the output, so they follow the output's level without a level shift, and their resistance follows the bias current as the output resistance does. `mrd` puts into `d1` the current that `mrs` puts into the output, which keeps the balance.

Below some tens of kHz `r` follows the output through `mrr`, and the 185 fF of gate capacitance of `mr`, `mr2` and `mrr` loads the output. The output node's capacitance Co is therefore about 300 fF up to 10 kHz and falls to 80 fF to 90 fF at 100 kHz.

### Figures

From `make amplifiers` on commit a060360 (each amplifier on its own with `loop_bias` and its output node held by a source behind a 1 MH inductor: `o` in `ota_ox`, brought out as a port in the run's copy of the netlist, with 40 fF on `gate` for the cascode, and `gate` in `ota_red`). The offsets are the input voltage less the set point at which the held node takes no current, with the cascode gate at 0.9 V, 1.2 V and 1.5 V (ox) or 0.9 V, 1.3 V and 1.7 V (red) at set points of 0.5 V and 2.0 V, and at the ends of each set-point window at the middle gate. The gain over the span is the gate span over the change of that offset.

| Channel | Corner | Offset at low gate (mV) | Offset at middle gate (mV) | Offset at high gate (mV) | Offset at low set point (mV) | Offset at high set point (mV) | Gain over the span | Input noise, 1 Hz to 1.25 kHz (uV rms) |
|---|---|---|---|---|---|---|---|---|
| ox | typical | 1.93 | 0.04 | -1.92 | -1.19 | 1.15 | 156 | 27.6 |
| red | typical | 1.40 | 0.05 | -1.38 | -1.29 | 1.05 | 288 | 37.6 |
| ox | slow_cold | 3.07 | 1.40 | -0.31 | 0.38 | 2.29 | 177 | 26.9 |
| red | slow_cold | 1.42 | 0.18 | -1.14 | -1.01 | 1.04 | 313 | 36.1 |
| ox | fast_hot | 0.05 | -2.11 | -5.15 | -3.70 | -0.73 | 115 | 28.7 |
| red | fast_hot | 1.31 | -0.16 | -1.72 | -1.68 | 1.00 | 264 | 39.7 |

Gm is the output current per input volt into the held output at 0.01 Hz, Rout the output resistance at DC, and the lead and lag are 1/gds of `mr` and `mr2` at the operating point of the middle gate. Co is from an AC run with the inputs held: the held node's susceptance less that of the lead and lag branches, over 2 pi f. The poles and zeros are those of Rout in parallel with the lead and `cg`, the lag and `c2`, and Co at 10 kHz; in `ota_red` the cascode's gate adds to Co in the loop. The gain above the zero is Gm times Rout in parallel with the lead, and above the lag Gm times Rout, the lead and the lag in parallel.

| Channel | Corner | Gm (nS) | Rout (MOhm) | Gm Rout | Lead (MOhm) | Lag (MOhm) | Co at 1, 10, 100 kHz (fF) | Output pole (Hz) | Zero (Hz) | Lag pole (Hz) | Lag zero (Hz) | Co pole (Hz) | Gain above the zero | Gain above the lag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ox | typical | 124 | 1268 | 157 | 411 | 92.8 | 295 / 270 / 88 | 4.46 | 19.4 | 198 | 877 | 8.96e+03 | 38.5 | 8.9 |
| red | typical | 235 | 1237 | 291 | 405 | 97.2 | 314 / 291 / 87 | 4.57 | 19.7 | 198 | 837 | 8.06e+03 | 71.8 | 17.3 |
| ox | slow_cold | 119 | 1491 | 178 | 406 | 86.9 | 300 / 277 / 92 | 3.58 | 17.9 | 180 | 852 | 9.1e+03 | 38.1 | 8.2 |
| red | slow_cold | 225 | 1409 | 316 | 386 | 90.3 | 309 / 291 / 91 | 3.78 | 18.8 | 186 | 820 | 8.51e+03 | 68.0 | 15.6 |
| ox | fast_hot | 127 | 1051 | 134 | 426 | 102 | 291 / 261 / 84 | 5.67 | 20.8 | 218 | 890 | 8.71e+03 | 38.6 | 9.7 |
| red | fast_hot | 243 | 1099 | 267 | 433 | 107 | 320 / 291 / 82 | 5.46 | 20.5 | 210 | 844 | 7.51e+03 | 75.5 | 19.3 |

| Corner | Supply of `loop_bias` and both amplifiers (nA) | cg (pF) | c2 (pF) | Follower gm (nS) | Follower's own load (fF) | Follower pole on 40 fF (kHz) |
|---|---|---|---|---|---|---|
| typical | 45.8 | 19.93 | 1.96 | 46.4 | 39.7 | 92.7 |
| slow_cold | 40.2 | 21.91 | 2.15 | 47.7 | 38.7 | 96.5 |
| fast_hot | 52.8 | 17.95 | 1.76 | 43.8 | 41.4 | 85.7 |

The follower's own load is the capacitance on `gate` with `o` held, from an AC run at 10 kHz less the 40 fF; most of it is `mb`'s gate capacitance, which is bootstrapped from `o`'s side. The gain over the span is 115 to 177 (ox) and 262 to 311 (red), and the systematic offset stays within 5.2 mV over the gate range and both set-point windows (ox at fast_hot and a 1.5 V gate). The run takes 1.6 minutes.

## Loop reference

`loop_bias` is a beta multiplier: the pmos mirror `mp1`, `mp2` forces equal currents into the diode `m1` and into `m2a` to `m2d`, four times as wide, whose common source `s` is held above `vss` by four sg13_hv_nmos 0.3/240 um devices in series with their gates on `vdd`. They work as a resistor of about 11 MOhm in triode, so the current is about nUt ln 4 over that resistance, near 4 nA, and it rises with the supply through the resistor's gate drive. A chain of 48 devices of 0.3/20 um, the same resistance, left ngspice's operating point without a solution, so the resistor is four long devices.

The start-up sinks current from `bp` through `ms` while the node `x` is high. `x` is pulled up by the leakage of the off pmos `mpu` and pulled down by `msn`, a copy of `m1`. In the zero state `msn` is off, `x` rises and `ms` starts the mirror. Running, `msn` carries a copy of the reference current, far more than the leakage, and holds `x` and `ms` off. The start-up therefore draws only leakage while the reference runs, and at 0 C, where the leakage is femtoamperes, it is slow.

## Operating point

The loops and the reference are a high-gain network at nanoamperes. The benches set `.options gmin=1e-15 abstol=1e-15 itl1=1000` and no `.nodeset`: ngspice finds each operating point by gmin and source stepping, its transient fallback is off, and a run without an operating point fails its row. At zero electrode current the settling node `t` of `ota_ox` balances `md` against `msk` at about 0.5 nA to within femtoamperes (6e-11 S at slow_cold, against 2e-8 S at 20 pA, `signoff sim --schematic`, commit ddce7ba), and with an abstol of 0.1 fA the `loops` run at slow_cold found no operating point there. With 1 fA the same run finds it at every corner (`signoff sim signoff/frontend.toml loops --schematic`, commit 495d1b9: 51.1, 44.9 and 58.6 nA at typical, slow_cold and fast_hot). With the settling device carrying 1 uA, `md` takes 7.2 nA of the 8.7 nA tail and leaves the input pair 0.74 nA each, and the settling state of `stability` at typical on 100 Ohm and at slow_cold on 10 kOhm found no operating point on commit ddce7ba.

## Weak OTA

The gain of a stage in weak inversion does not depend on its current (R20), and a wider tail raises the pair's gm and the output conductance together. The `weak_ota` fault therefore shortens the mirror that sets the output conductance: `ota_ox`'s `m3` and `m4` at 0.45 um instead of 8 um. Beside it, the tail widened 30 and 100 times (5/20 um to 150/20 um and 500/20 um), from the same run (`make amplifiers`, commit a060360), at the gate levels and set points of the figures above:

| Corner | Variant | Offset at 0.9 V gate (mV) | Offset at 1.2 V (mV) | Offset at 1.5 V (mV) | Offset at set point 0.3 V (mV) | Offset at 0.7 V (mV) | Gain over the span | Gm Rout | Supply (nA) |
|---|---|---|---|---|---|---|---|---|---|
| typical | design | 1.93 | 0.04 | -1.92 | -1.19 | 1.15 | 156 | 157 | 50 |
| typical | mirror 0.45 um | -2.46 | -11.65 | -21.00 | -12.83 | -10.61 | 32 | 30 | 50 |
| typical | tail x30 | 2.73 | 0.85 | -1.05 | -0.30 | 1.88 | 159 | 160 | 303 |
| typical | tail x100 | 3.06 | 1.17 | -0.72 | 0.05 | 2.17 | 159 | 160 | 916 |
| slow_cold | design | 3.07 | 1.40 | -0.31 | 0.38 | 2.29 | 177 | 178 | 43.8 |
| slow_cold | mirror 0.45 um | 4.75 | -4.56 | -13.95 | -5.54 | -3.70 | 32 | 31 | 43.8 |
| slow_cold | tail x30 | 3.72 | 2.02 | 0.33 | 1.07 | 2.85 | 177 | 179 | 262 |
| slow_cold | tail x100 | 4.00 | 2.27 | 0.59 | 1.35 | 3.08 | 176 | 178 | 790 |
| fast_hot | design | 0.05 | -2.11 | -5.15 | -3.70 | -0.73 | 115 | 134 | 57.5 |
| fast_hot | mirror 0.45 um | -11.27 | -20.31 | -30.51 | -21.83 | -19.01 | 31 | 29 | 57.5 |
| fast_hot | tail x30 | 1.13 | -0.97 | -3.28 | -2.39 | 0.29 | 136 | 141 | 353 |
| fast_hot | tail x100 | 1.54 | -0.55 | -2.79 | -1.93 | 0.68 | 139 | 142 | 1.07e+03 |

The short mirror cuts the gain to 29 to 32 at every corner and moves the offset to -14 mV to -31 mV at a 1.5 V gate, where the oxidation loop runs at its highest currents, so the `hold` row must fail on it. The tail 30 or 100 times wider draws 0.2 uA to 1 uA more, keeps the gain over the span at 136 to 177 and moves the offsets up by 0.6 mV to 2.4 mV: the pair and the mirror stay in weak inversion, and the gain with them.

## Stability

The hand model of `doc/sizing.md` (`make loopmodel`, section Loop stability there) takes the figures above and the cascode's gm, G and Cgg at each current. It agrees with the `stability` bench on the schematics (`signoff sim signoff/frontend.toml stability --schematic --corner CORNER --at cdl=CDL --at rs=RS`, commit e41afbf) within 2 degrees and 8 % in the crossing:

| Channel | Corner | Cdl, Rs | Current | Model margin (deg) | Model crossing (Hz) | Bench margin (deg) | Bench crossing (Hz) |
|---|---|---|---|---|---|---|---|
| ox | typical | 100 nF, 1 kOhm | 2 nA | 51.2 | 7.60 | 51.2 | 7.61 |
| red | typical | 100 nF, 1 kOhm | 2 nA | 49.6 | 9.17 | 49.5 | 9.14 |
| ox | typical | 100 nF, 1 kOhm | 600 nA | 62.4 | 180 | 63.4 | 176 |
| red | typical | 100 nF, 1 kOhm | 600 nA | 58.3 | 181 | 56.3 | 184 |
| ox | typical | 1 nF, 100 Ohm | 6 nA | 50.2 | 419 | 49.7 | 418 |
| red | typical | 1 nF, 100 Ohm | 600 nA | 48.0 | 4610 | 46.1 | 4307 |
| red | fast_hot | 1 nF, 100 Ohm | 600 nA | 45.8 | 4607 | 44.6 | 4257 |

The bench's least margins there are 50.4 degrees (ox, 3.1 nA) and 49.5 degrees (red, 2 nA) on 100 nF and 1 kOhm at typical, 49.6 and 46.1 degrees on 1 nF and 100 Ohm at typical, and 50.5 and 44.6 degrees on 1 nF and 100 Ohm at fast_hot, where the reduction loop misses the 45 degrees at 600 nA. The run on 100 nF and 1 kOhm printed all its figures but is voided by two ngspice division errors in the reduction loop at 20 pA and 60 pA, where the current injection's `i(vinj_red)` reaches exactly 1 at the lowest frequencies; its figures above are read from its log. At 600 nA on 1 nF the model is 1 to 2 degrees optimistic, because it takes Co at 10 kHz for a crossing near 4.3 kHz, where Co is larger (the model gives 44.9 degrees at fast_hot with Co halfway to its 1 kHz value), and it leaves out the amplifiers' inner poles.

## Benches

The loop benches are xschem testbenches (`xschem/tb_stability.sch`, `tb_hold.sch`, `tb_noise.sch`, `tb_loops.sch`, `tb_settle.sch`) on the Randles load with the reference electrode at 0.1 V, set points 0.5 V and 2.0 V and trim code 15. `stability` breaks each loop at the cascode gate with Middlebrook's double injection, and in the settling state, with the settling device carrying 1 uA of the wrong sign and the cascode off, between the electrode and the Randles load; `hold` takes the electrode deviation at both ends of the set-point windows with reset closed and over one conversion with reset open; `noise` takes the measured current's noise through the closed reset switch with the series resistor noiseless; `loops` the supply current at zero electrode current; and `settle` the time to within 10 mV of the set points after 100 mV of charge on the wrong side, set-point steps of 100 mV both ways and a step of the Faradaic current from 20 nA to 20 pA.

| Row | Limit | Figure | Run |
|---|---|---|---|
| `stability` | at least 45 degrees | 29.6 to 31.3 degrees at 1 nF, 100 Ohm and 600 nA, 41.5 to 44.9 at 100 nF and 1 kOhm | `signoff sim --schematic`, commit 0185a58; on the extracted cells 9 of 27 runs end in an ngspice division error at 1 uF |
| `hold` | at most 10 mV | 4.68 mV at most (fast_hot, 600 nA) | `signoff run`, commit 270c0f5, extracted |
| `hold_mc` | at most 10 mV | 12.48 mV at 600 nA, 2 of 80 samples over | the same |
| `noise` (stretch) | at most 5 pA | 1.04, 1.09 and 0.96 pA at 20 pA | the same |
| `loops` | at most 65 nA | no operating point at zero current (R11); 42.7, 37.3 and 49.1 nA with 20 pA | `signoff sim --schematic`, commit 0185a58 |

The figures of this table are those of the first amplifiers, before commit ab34c3b; section Stability gives the second-pass amplifiers' stability runs. The noise check of `doc/noise_check.md` compares the noise row with a transient-noise run.

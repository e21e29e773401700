# Sizing from the operating point

The loop devices are sized from single-device and small-circuit runs of the kit's models (sg13_hv_nmos and sg13_hv_pmos, PSP 103.6) at typical (tt, 3.3 V, 37 C), slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 85 C), and from a loop model in Tcl. The decks are in `analysis/sizing`, and `make sizing` runs them all and prints every table of this page into `build/sizing/tables.md`. Every figure below is from `make sizing` on commit 0fb0485, except those of section Second-pass amplifiers, which name their run. Mismatch samples use the kit's `mos_tt_mismatch` section, which draws `delvto` and `factuo` of each device with a sigma of 7 mV um (nmos) or 4.5 mV um (pmos) over the square root of its area, with `.option seed=N` for N from 1 to 40 as the sign-off sets it. Seed 0 in the tables is the same deck on `mos_tt`.

| Deck | Contents |
|---|---|
| `cascode.sp` | gate sweeps of both 2/10 um cascodes, each at the start, 75 mV and 1 V of its drain swing |
| `pair.sp` | gate sweeps of the OTA input pairs and load at a fixed drain voltage |
| `ota.sp` | both OTA candidates as DC followers: gain, input noise, gain against the tail size |
| `ota_devices.spice` | the OTA candidates, shared by `ota.sp` and `mismatch.sp` |
| `mismatch.sp` | one mismatch sample of both OTAs, of the OTA pairs and of the comparator pairs |
| `settle.sp` | settling devices: drive with the electrode 100 mV off, and off-state leakage |
| `clocked.sp` | gate and drain capacitance of minimum-length devices for the clocked-capacitance estimate |
| `tables.tcl`, `loop.tcl` | table reading and interpolation, loop gain, phase margin and noise integrals |
| `sizing.tcl` | runs the decks at each corner and seed, prints the tables |

Each ngspice run has its own folder under `build/sizing` with the kit's `.spiceinit`. A run whose log carries an error, or whose table is missing, short or unreadable, stops the script. `make test-sizing` runs the tests of the Tcl procedures (`tests/sizing/run`).

## Chosen sizes

| Part | Oxidation channel | Reduction channel |
|---|---|---|
| Cascode | sg13_hv_nmos 2/10 um (as built) | sg13_hv_pmos 2/10 um (as built) |
| OTA input pair | sg13_hv_pmos 10/4 um in its own n-well on the pair's source | sg13_hv_nmos 40/1 um |
| OTA load mirror | sg13_hv_nmos 40/1 um | sg13_hv_pmos 10/4 um |
| OTA tail | sg13_hv_pmos 4/10 um at 25 nA | sg13_hv_nmos 4/10 um at 25 nA |
| OTA gain | 141 at typical (138 to 141 over the corners) | 130 (127 to 132) |
| Gate filter and lead | 20 pF, lead resistor 120 MOhm in series, zero 5 times above the output pole (13.2 Hz and 66.2 Hz at typical) | 20 pF, zero 5 times above the output pole |
| Settling device | sg13_hv_nmos 0.3/4 um from the electrode to `vpre_red` (0.2 V) | sg13_hv_pmos 0.3/4 um from `vdd` to the electrode, leakage not met |
| Comparator input pair | sg13_hv_nmos 10/6 um behind a preamplifier, offset cancelled | sg13_hv_pmos 10/6 um, the same |

The channel that sets the gain is the 1 um device in each OTA (the nmos load in the oxidation OTA, the nmos pair in the reduction OTA), because the hv pmos has a gm/gds of several thousand and the hv nmos of 1 um length about 175. The OTAs are candidates for the input stage only. A five-transistor stage cannot drive the cascode gate: the oxidation gate lies between 0.81 V and 1.55 V, above the pmos pair's common source (about 1.0 V at a 0.5 V set point), and the reduction gate lies between 0.81 V and 1.79 V, below the nmos pair's inputs at up to 2.5 V. Each OTA therefore needs an output branch (folded or mirrored) that reaches the gate range and carries the settling branch, and that branch will set the final gain and add its own offset, noise and current to the 25 nA.

## Cascodes

Each cascode is swept with its source on the electrode (0.5 V for the nmos with its body on `vss`, 2.0 V for the pmos with its n-well on its source). The current is the electrode's. G is gm / (gm + gmb + gds) for the nmos and gm / (gm + gds) for the pmos, whose body follows its source. The change over 1 V is the drain current at a drain of 1.0 V (nmos) or 1.2 V (pmos) against the start level (2.0 V or 0.2 V) at the same gate, the output-conductance term of the budget; the change over 75 mV is the same at the end of a 20 pA swing.

Oxidation cascode (sg13_hv_nmos 2/10 um):

| Corner | Current | Gate (V) | Vgs (V) | gm/Id (1/V) | G | Change over 1 V (%) | Change over 75 mV (%) | Cgg (fF) |
|---|---|---|---|---|---|---|---|---|
| typical | 20 pA | 0.942 | 0.442 | 29.0 | 0.775 | -0.802 | -0.0600 | 18.8 |
| typical | 200 pA | 1.021 | 0.521 | 29.0 | 0.780 | -0.817 | -0.0603 | 18.8 |
| typical | 2 nA | 1.101 | 0.601 | 27.9 | 0.784 | -0.994 | -0.0681 | 21.7 |
| typical | 20 nA | 1.193 | 0.693 | 21.1 | 0.787 | -1.564 | -0.0908 | 35.8 |
| typical | 200 nA | 1.347 | 0.847 | 10.5 | 0.791 | -1.456 | -0.0755 | 52.3 |
| typical | 600 nA | 1.477 | 0.977 | 6.9 | 0.792 | -1.179 | -0.0571 | 56.5 |
| slow_cold | 20 pA | 1.052 | 0.552 | 33.0 | 0.777 | -0.906 | -0.0677 | 18.1 |
| slow_cold | 200 pA | 1.122 | 0.622 | 32.9 | 0.780 | -0.934 | -0.0687 | 18.3 |
| slow_cold | 2 nA | 1.193 | 0.693 | 31.3 | 0.784 | -1.177 | -0.0795 | 21.8 |
| slow_cold | 20 nA | 1.277 | 0.777 | 22.7 | 0.787 | -1.821 | -0.1044 | 36.7 |
| slow_cold | 200 nA | 1.423 | 0.923 | 10.9 | 0.789 | -1.558 | -0.0805 | 51.7 |
| slow_cold | 600 nA | 1.549 | 1.049 | 7.1 | 0.790 | -1.230 | -0.0597 | 55.3 |
| fast_hot | 20 pA | 0.806 | 0.306 | 24.9 | 0.770 | -0.719 | -0.0542 | 19.7 |
| fast_hot | 200 pA | 0.898 | 0.398 | 25.0 | 0.776 | -0.704 | -0.0521 | 19.5 |
| fast_hot | 2 nA | 0.991 | 0.491 | 24.3 | 0.781 | -0.827 | -0.0574 | 21.8 |
| fast_hot | 20 nA | 1.094 | 0.594 | 19.2 | 0.786 | -1.308 | -0.0769 | 34.9 |
| fast_hot | 200 nA | 1.260 | 0.760 | 9.9 | 0.790 | -1.329 | -0.0690 | 52.8 |
| fast_hot | 600 nA | 1.397 | 0.897 | 6.5 | 0.792 | -1.112 | -0.0535 | 57.7 |

Reduction cascode (sg13_hv_pmos 2/10 um):

| Corner | Current | Gate (V) | Vgs (V) | gm/Id (1/V) | G | Change over 1 V (%) | Change over 75 mV (%) | Cgg (fF) |
|---|---|---|---|---|---|---|---|---|
| typical | 20 pA | 1.627 | 0.373 | 23.9 | 1.000 | -0.176 | -0.0098 | 32.4 |
| typical | 200 pA | 1.531 | 0.469 | 24.1 | 1.000 | -0.166 | -0.0089 | 32.1 |
| typical | 2 nA | 1.434 | 0.566 | 22.7 | 1.000 | -0.164 | -0.0088 | 35.6 |
| typical | 20 nA | 1.315 | 0.685 | 15.5 | 1.000 | -0.165 | -0.0087 | 50.4 |
| typical | 200 nA | 1.090 | 0.910 | 6.8 | 1.000 | -0.178 | -0.0090 | 63.6 |
| typical | 600 nA | 0.880 | 1.120 | 4.1 | 1.000 | -0.200 | -0.0096 | 66.5 |
| slow_cold | 20 pA | 1.497 | 0.503 | 27.5 | 1.000 | -0.171 | -0.0093 | 31.0 |
| slow_cold | 200 pA | 1.414 | 0.586 | 27.5 | 1.000 | -0.166 | -0.0090 | 30.9 |
| slow_cold | 2 nA | 1.328 | 0.672 | 25.5 | 1.000 | -0.166 | -0.0089 | 35.0 |
| slow_cold | 20 nA | 1.220 | 0.780 | 16.8 | 1.000 | -0.166 | -0.0088 | 50.0 |
| slow_cold | 200 nA | 1.010 | 0.990 | 7.2 | 1.000 | -0.177 | -0.0090 | 62.1 |
| slow_cold | 600 nA | 0.812 | 1.188 | 4.3 | 1.000 | -0.197 | -0.0095 | 64.7 |
| fast_hot | 20 pA | 1.788 | 0.212 | 19.7 | 0.998 | -1.819 | -0.3105 | 34.4 |
| fast_hot | 200 pA | 1.675 | 0.325 | 20.5 | 1.000 | -0.299 | -0.0311 | 33.7 |
| fast_hot | 2 nA | 1.561 | 0.439 | 19.7 | 1.000 | -0.175 | -0.0104 | 36.5 |
| fast_hot | 20 nA | 1.427 | 0.573 | 13.9 | 1.000 | -0.166 | -0.0088 | 50.9 |
| fast_hot | 200 nA | 1.181 | 0.819 | 6.2 | 1.000 | -0.179 | -0.0090 | 65.2 |
| fast_hot | 600 nA | 0.955 | 1.045 | 3.8 | 1.000 | -0.203 | -0.0097 | 68.5 |

The nmos cascode loses 0.7 % to 1.8 % of its current over a 1 V swing, 1.2 % at 600 nA at typical, against the plan's 2 %. The reading error is about half of that, because the current changes as the node falls. Over the 75 mV swing at 20 pA the loss is 0.05 % to 0.07 %, within the budget's 0.5 %. The pmos loses 0.2 % except at fast_hot, where its drain junction into the n-well on the electrode moves with the drain voltage and the loss at 20 pA reaches 1.8 % over 1 V and 0.31 % over 75 mV.

The gate range that the OTA output must cover:

| Channel | Corner | Gate at 20 pA (V) | Gate at 600 nA (V) | Half range (V) | Current at Vgs = 0 (pA) | Gate step from 20 pA to 1 pA (mV) |
|---|---|---|---|---|---|---|
| ox | typical | 0.942 | 1.477 | 0.268 | 0.001 | 104 |
| ox | slow_cold | 1.052 | 1.549 | 0.248 | 0.001 | 91 |
| ox | fast_hot | 0.806 | 1.397 | 0.296 | 0.008 | 121 |
| ox | all three | 0.806 | 1.549 | 0.372 |  |  |
| red | typical | 1.627 | 0.880 | 0.373 | 0.009 | 127 |
| red | slow_cold | 1.497 | 0.812 | 0.343 | 0.002 | 110 |
| red | fast_hot | 1.788 | 0.955 | 0.417 | 1.004 | not reached |
| red | all three | 0.812 | 1.788 | 0.488 |  |  |

The last column is the gate step between 20 pA and 1 pA, the window in which the settling branch must start. It is 91 mV to 127 mV and moves with the corner by more than its own width, so the settling branch's turn-on must track the cascode (a replica), not a fixed voltage. At fast_hot the reduction cascode passes 1.0 pA with its gate on its source, through its drain junction from the n-well on the electrode (the R16 current, which is measured, not lost), so it never reaches 1 pA by its gate.

## OTA

### Lowest gain

With the balanced output in the middle of the gate range, the systematic electrode error is half the gate range over A0, and the rest of the 10 mV row is left to offset. The lowest A0 is the half range over 10 mV less the worst offset of the 40 samples.

| Channel | Corner | Half gate range (mV) | Worst offset (mV) | Lowest A0 | Systematic at A0 = 100 (mV) | Candidate A0 |
|---|---|---|---|---|---|---|
| ox | typical | 268 | 6.35 | 73 | 2.68 | 141 |
| ox | slow_cold | 248 | 6.35 | 68 | 2.48 | 141 |
| ox | fast_hot | 296 | 6.35 | 81 | 2.96 | 138 |
| ox | centre fixed over corners | 372 | 6.35 | 102 | 3.72 |  |
| red | typical | 373 | 4.56 | 69 | 3.73 | 130 |
| red | slow_cold | 343 | 4.56 | 63 | 3.43 | 132 |
| red | fast_hot | 417 | 4.56 | 77 | 4.17 | 127 |
| red | centre fixed over corners | 488 | 4.56 | 90 | 4.88 |  |

Where the balanced output tracks the cascode over the corners (a level shift made of the same device type), the oxidation loop needs A0 of 81 and the reduction loop 77. Where the centre is one fixed voltage for all corners, they need 102 and 90. Both candidates hold 127 or more. At A0 = 100 the systematic part is 2.5 mV to 3.0 mV (oxidation) and 3.4 mV to 4.2 mV (reduction), close to the plan's 3 mV for the oxidation channel.

### Offset

| Quantity | Nominal (mV) | Sigma about nominal (mV) | Worst (mV) | Sample |
|---|---|---|---|---|
| ota_ox | -0.834 | 2.464 | 6.348 | seed4 |
| ota_red | 5.852 | 1.928 | 4.562 | seed22 |
| pair_p | 0.000 | 0.849 | 1.751 | seed23 |
| pair_n | 0.000 | 1.661 | 4.283 | seed20 |
| comparator_n | 0.000 | 0.995 | 2.423 | seed39 |
| comparator_p | -0.000 | 0.764 | 2.063 | seed28 |

`ota_ox` and `ota_red` are the whole candidates (pair, mirror and tail) as followers, about their nominal value; their nominal is the follower's own systematic offset at a 0.5 V or 2.0 V output, not the loop's. `pair_p` and `pair_n` are the input pairs alone, diode connected at 12.5 nA, and `comparator_n` and `comparator_p` the comparator pairs at 1 uA. The 1 um nmos devices dominate: the oxidation OTA's 40/1 um load mirror brings its offset to 2.5 mV sigma against 0.85 mV for the pmos pair alone.

### Input pair gain

gm/gds at the currents of R20, with gm/Id in 1/V in parentheses, at a drain-source voltage of 1.0 V (the load at 0.5 V):

| Device | Corner | 1 nA | 1.3 nA | 12.5 nA | 12.6 nA | 123 nA | 1 uA | 1.26 uA |
|---|---|---|---|---|---|---|---|---|
| pair_p | typical | 6581 (24.2) | 6586 (24.2) | 6438 (23.5) | 6436 (23.5) | 5138 (18.4) | 2743 (9.8) | 2491 (8.9) |
| pair_p | slow_cold | 7359 (27.6) | 7358 (27.6) | 7129 (26.6) | 7127 (26.6) | 5565 (20.2) | 2918 (10.4) | 2647 (9.5) |
| pair_p | fast_hot | 4574 (20.5) | 4808 (20.6) | 5565 (20.3) | 5565 (20.3) | 4629 (16.3) | 2525 (9.0) | 2295 (8.2) |
| pair_n | typical | 176 (27.3) | 176 (27.3) | 176 (27.7) | 176 (27.7) | 174 (27.7) | 164 (26.1) | 161 (25.7) |
| pair_n | slow_cold | 176 (31.5) | 176 (31.5) | 176 (31.8) | 176 (31.8) | 174 (31.7) | 162 (29.4) | 159 (28.7) |
| pair_n | fast_hot | 175 (22.8) | 175 (22.8) | 175 (23.4) | 175 (23.4) | 174 (23.6) | 165 (22.6) | 163 (22.3) |
| load_n | typical | 173 (27.3) | 173 (27.3) | 172 (27.7) | 172 (27.7) | 169 (27.7) | 152 (26.0) | 148 (25.5) |
| load_n | slow_cold | 174 (31.5) | 174 (31.5) | 174 (31.8) | 174 (31.8) | 170 (31.7) | 149 (29.1) | 145 (28.5) |
| load_n | fast_hot | 169 (22.8) | 169 (22.8) | 169 (23.4) | 169 (23.4) | 167 (23.6) | 153 (22.5) | 149 (22.2) |

R20's figures (457 at 1.3 nA, 415 at 12.6 nA, 285 at 123 nA, 183 at 1.26 uA) are not those of these devices, and the review does not name its device. The candidates show the trend it describes: gm/gds falls as the device leaves weak inversion, from 6586 to 2491 for the pmos 10/4 um (gm/Id from 24.2 to 8.9) and from 176 to 161 for the nmos 40/1 um, which stays near weak inversion up to 1.26 uA (gm/Id 25.7).

### Noise

| Channel | Corner | Pair device (nA) | Pair gm (nS) | A0 | Follower offset (mV) | vn at 1 Hz (nV/rtHz) | vn at 1 kHz (nV/rtHz) | vn at 100 kHz (nV/rtHz) | vn over 1 Hz to 1.25 kHz (uV rms) |
|---|---|---|---|---|---|---|---|---|---|
| ox | typical | 12.41 | 292 | 141 | -0.83 | 7168 | 477 | 442 | 23.3 |
| red | typical | 12.61 | 391 | 130 | 5.86 | 5802 | 366 | 336 | 18.5 |
| ox | slow_cold | 12.51 | 333 | 141 | -0.09 | 7031 | 429 | 388 | 21.9 |
| red | slow_cold | 12.60 | 441 | 132 | 2.67 | 5659 | 331 | 296 | 17.4 |
| ox | fast_hot | 12.31 | 250 | 138 | -1.90 | 7358 | 544 | 518 | 25.3 |
| red | fast_hot | 12.60 | 339 | 127 | 9.38 | 5983 | 413 | 391 | 20.0 |

The input noise is flicker noise below about 1 kHz: 7.2 uV/rtHz at 1 Hz for the oxidation OTA, against a white floor of 440 nV/rtHz. Over 1 Hz to 1.25 kHz it is 23 uV rms, where the plan's 250 nV/rtHz would give 8.8 uV.

The relative noise of the cascode current follows from the closed loop: the OTA's input noise reaches the gate through A(f), the cascode turns it into current above the electrode pole, and below that pole it flows as vn 2 pi f Cdl. One conversion is the mean over its time T, weighted by sinc^2(pi f T), at the nominal electrode (100 nF, 1 kOhm) at typical with the zero at five times:

| Channel | Current (A) | A vn sqrt(B) / (n Ut) (%) | Band 1 Hz to 1.25 kHz (%) | One conversion from 1 Hz (%) | One conversion from 0.1 Hz (%) | Shot noise of one conversion (%) |
|---|---|---|---|---|---|---|
| ox | 2e-11 | 1.37 | 4.88 | 4.78 | 6.29 | 0.327 |
| ox | 2e-09 | 1.32 | 3.13 | 3.79 | 3.80 | 0.090 |
| ox | 2e-07 | 0.50 | 0.53 | 2.74 | 2.74 | 0.089 |
| red | 2e-11 | 0.81 | 3.19 | 3.14 | 4.09 | 0.327 |
| red | 2e-09 | 0.76 | 2.16 | 2.48 | 2.49 | 0.090 |
| red | 2e-07 | 0.23 | 0.29 | 1.37 | 1.37 | 0.089 |

The first column is the plan's formula with A = A0 / 5, vn at 1 kHz, B = 1.25 kHz and n Ut = I / gm of the cascode. The noise of one 20 pA conversion is 4.8 % (oxidation) and 3.1 % (reduction), against the plan's target of 1 %. Two things make it: the flicker noise, and the full gain A0 between 1 Hz and the 13 Hz output pole. At 200 nA the conversion lasts 1 us, and the gate carries A0 / 5 of white noise up to the pole of the cascode's own gate capacitance (tens of kHz), which gives 2.7 % and 1.4 %. The noise target is not met by these candidates. Lowering it needs OTA devices of several times the area (flicker noise density falls as one over the square root of the area), A0 near its lowest value, and a pole that ends the lead's flat gain above a few kHz. None of these has been run.

## Loop stability

The loop model (`analysis/sizing/loop.tcl`) takes the amplifier's output node as its output resistance Rout in parallel with the node's own capacitance Co and with each branch of a resistor in series with a capacitor: the lead (`mr` and `cg`) and, in the second-pass amplifiers, the lag (`mr2` and `c2`). It finds the zeros and poles of that impedance exactly; they are real and interlaced, as in any RC impedance. Where the amplifier drives the cascode gate directly, the cascode's Cgg joins Co. Where a follower drives it (`mb` in `ota_ox`), the follower adds a pole at gm_mb / (2 pi (Cown + Cgg)), Cown its own load. The cascode follows onto the electrode with gain G = gm / (gm + gmb + gds) (gm / (gm + gds) for the pmos on its own n-well) and a pole at (gm + gmb + gds) / (2 pi Cdl (1 + (gm + gmb + gds) Rs)), and Rs adds a zero at 1 / (2 pi Rs Cdl). The loop's DC gain is Gm Rout G, and its gm, G and Cgg come from the cascode sweeps above at each current. The margin is the least over every unity crossing.

### Candidate OTAs

For the candidates the output node carries the lead only, rout = A0 / gm and Co = Cgg, and the lead resistor is rout / (k - 1), which puts the zero k times above the output pole. The margin is taken at 20 pA, at 600 nA, at the current where the electrode pole meets the output pole for each Cdl and Rs, and at 19 currents spaced evenly in log between 20 pA and 600 nA. Each cell gives the worst margin in degrees and where it falls (current, Cdl, Rs). `make sizing` on commit 7de3878, with the model of the second-pass amplifiers, gives the same tables.

| Channel | Corner | OTA | gm (nS) | A0 | No lead | Zero at 10x | Zero at 5x | Zero at 3x |
|---|---|---|---|---|---|---|---|---|
| ox | typical | candidate | 292 | 141 | 10.9 (3e-09 A, 1e-09 F, 1e+02 Ohm) | 36.7 (2e-10 A, 1e-09 F, 1e+02 Ohm) | 49.4 (1.1e-10 A, 1e-09 F, 1e+02 Ohm) | 44.1 (6e-07 A, 1e-09 F, 1e+02 Ohm) |
| red | typical | candidate | 391 | 130 | 10.1 (7.8e-09 A, 1e-09 F, 1e+02 Ohm) | 36.5 (3.5e-10 A, 1e-09 F, 1e+02 Ohm) | 49.1 (2e-10 A, 1e-09 F, 1e+02 Ohm) | 58.7 (6e-07 A, 1e-09 F, 1e+02 Ohm) |
| ox | slow_cold | candidate | 333 | 141 | 10.9 (3e-09 A, 1e-09 F, 1e+02 Ohm) | 36.7 (2e-10 A, 1e-09 F, 1e+02 Ohm) | 49.4 (1.1e-10 A, 1e-09 F, 1e+02 Ohm) | 46.1 (6e-07 A, 1e-09 F, 1e+02 Ohm) |
| red | slow_cold | candidate | 441 | 132 | 10.0 (7.9e-09 A, 1e-09 F, 1e+02 Ohm) | 36.4 (3.5e-10 A, 1e-09 F, 1e+02 Ohm) | 49.2 (2e-10 A, 1e-09 F, 1e+02 Ohm) | 59.9 (6e-07 A, 1e-09 F, 1e+02 Ohm) |
| ox | fast_hot | candidate | 250 | 138 | 11.0 (3e-09 A, 1e-09 F, 1e+02 Ohm) | 36.8 (2e-10 A, 1e-09 F, 1e+02 Ohm) | 49.4 (1.1e-10 A, 1e-09 F, 1e+02 Ohm) | 42.6 (6e-07 A, 1e-09 F, 1e+02 Ohm) |
| red | fast_hot | candidate | 339 | 127 | 10.2 (7.9e-09 A, 1e-09 F, 1e+02 Ohm) | 36.6 (1.1e-07 A, 1e-07 F, 1e+02 Ohm) | 49.1 (2e-10 A, 1e-09 F, 1e+02 Ohm) | 57.8 (6e-07 A, 1e-09 F, 1e+02 Ohm) |
| ox | typical | probe | 360 | 100 | 13.0 (5.4e-09 A, 1e-09 F, 1e+02 Ohm) | 37.5 (6.2e-10 A, 1e-09 F, 1e+02 Ohm) | 49.9 (3.4e-08 A, 1e-07 F, 1e+02 Ohm) | 61.3 (1.1e-10 A, 1e-09 F, 1e+02 Ohm) |

The probe row repeats the plan's behavioural probe (0.36 uS, A0 = 100) on the kit cascode: 13.0 degrees without a lead, 37.5 with the zero at ten times and 49.9 at five times, against the probe's 14, 38 and 52. The candidates give 10.0 to 11.0, 36.4 to 36.8 and 49.1 to 49.4, so the zero at five times holds 45 degrees over the grid at every corner. A zero at three times loses margin at 600 nA on 1 nF in the oxidation channel (42.6 degrees at fast_hot), where the crossing moves up toward the pole of the gate's own capacitance.

The oxidation loop at typical with the chosen filter, at the three named currents:

| Cdl | Rs | Current (A) | Electrode pole (Hz) | Margin without lead (deg) | Margin with lead (deg) | Crossing (Hz) |
|---|---|---|---|---|---|---|
| 1e-09 | 100 | 2e-11 | 0.119 | 57.4 | 61.5 | 10.3 |
| 1e-09 | 100 | 6e-07 | 828 | 37.8 | 64.5 | 1.61e+04 |
| 1e-09 | 100 | 2.35e-09 | 13.2 | 11.0 | 82.3 | 298 |
| 1e-09 | 1000 | 2e-11 | 0.119 | 57.4 | 61.5 | 10.3 |
| 1e-09 | 1000 | 6e-07 | 824 | 38.1 | 69.7 | 1.61e+04 |
| 1e-09 | 1000 | 2.36e-09 | 13.2 | 11.1 | 82.4 | 298 |
| 1e-09 | 10000 | 2e-11 | 0.119 | 57.4 | 61.6 | 10.3 |
| 1e-09 | 10000 | 6e-07 | 788 | 40.8 | 108.8 | 2.47e+04 |
| 1e-09 | 10000 | 2.36e-09 | 13.2 | 11.6 | 83.4 | 298 |
| 1e-07 | 100 | 2e-11 | 0.00119 | 90.1 | 90.1 | 0.13 |
| 1e-07 | 100 | 6e-07 | 8.28 | 12.0 | 77.8 | 194 |
| 1e-07 | 1000 | 2e-11 | 0.00119 | 90.1 | 90.1 | 0.13 |
| 1e-07 | 1000 | 6e-07 | 8.24 | 15.9 | 84.1 | 194 |
| 1e-07 | 10000 | 2e-11 | 0.00119 | 90.1 | 90.1 | 0.13 |
| 1e-07 | 10000 | 6e-07 | 7.88 | 51.0 | 154.5 | 1.34e+04 |
| 1e-06 | 100 | 2e-11 | 0.000119 | 90.5 | 90.5 | 0.013 |
| 1e-06 | 100 | 6e-07 | 0.828 | 26.5 | 51.3 | 36.1 |
| 1e-06 | 1000 | 2e-11 | 0.000119 | 90.5 | 90.5 | 0.013 |
| 1e-06 | 1000 | 6e-07 | 0.824 | 38.2 | 62.9 | 36.5 |
| 1e-06 | 10000 | 2e-11 | 0.000119 | 90.5 | 90.5 | 0.013 |
| 1e-06 | 10000 | 6e-07 | 0.788 | 90.9 | 155.1 | 1.34e+04 |

The meeting current lies inside the range only for 1 nF (2.35 nA). On 100 nF the electrode pole reaches only 8.3 Hz at 600 nA, below the 13.2 Hz output pole, and on 1 uF it stays below 1 Hz. The 120 MOhm lead resistor is far beyond an rppd resistor, as the plan expects, and must be made another way.

### Second-pass amplifiers

`make loopmodel` (`analysis/loops/loopmodel.tcl`) runs the model on the figures that `make amplifiers` writes (`build/amplifiers/figures.txt`, see `doc/loops.md`): Gm, Rout, the lead and lag resistors, `cg`, `c2`, Co at 10 kHz, and `mb`'s gm and own load. It sweeps each channel at each corner over Cdl from 1 nF to 1 uF and Rs from 100 Ohm to 10 kOhm, and the current from 20 pA to 600 nA, each every third of a decade (10, 7 and 15 values), and over the bench's grid (Cdl 1 nF, 100 nF and 1 uF, Rs 100 Ohm, 1 kOhm and 10 kOhm, and the bench's ten currents 20 pA, 60 pA, 200 pA to 600 nA). From `make amplifiers` and `make loopmodel` on commit 7de3878:

| Channel | Corner | Dense worst (deg) | Dense at | Dense crossing (Hz) | Bench grid worst (deg) | Bench grid at | Bench grid crossing (Hz) |
|---|---|---|---|---|---|---|---|
| ox | typical | 50.2 | 9.28e-08 A, 1e-08 F, 100 Ohm | 373 | 50.2 | 6e-09 A, 1e-09 F, 100 Ohm | 419 |
| red | typical | 47.7 | 2e-08 A, 4.64e-09 F, 100 Ohm | 340 | 48.0 | 6e-07 A, 1e-09 F, 100 Ohm | 4.61e+03 |
| ox | slow_cold | 47.0 | 9.28e-11 A, 4.64e-09 F, 100 Ohm | 8.21 | 47.0 | 2e-11 A, 1e-09 F, 100 Ohm | 8.21 |
| red | slow_cold | 46.4 | 9.28e-09 A, 4.64e-07 F, 100 Ohm | 8.26 | 46.5 | 2e-08 A, 1e-06 F, 100 Ohm | 7.35 |
| ox | fast_hot | 51.6 | 4.31e-08 A, 4.64e-09 F, 100 Ohm | 432 | 51.6 | 6e-09 A, 1e-09 F, 100 Ohm | 409 |
| red | fast_hot | 45.8 | 6e-07 A, 1e-09 F, 100 Ohm | 4.61e+03 | 45.8 | 6e-07 A, 1e-09 F, 100 Ohm | 4.61e+03 |

The least margin falls where the electrode pole, which rises with the current over Cdl, meets the output network's poles, along a line of nearly equal margin across the grid, and always at 100 Ohm. The dense sweep finds no valley that the bench's grid misses: its worst lies within 0.3 degrees of the grid's at every channel and corner. The reduction loop at fast_hot has its least margin at the grid's corner of 600 nA, 1 nF and 100 Ohm, where the crossing near 4.6 kHz meets the pole of Co; there the model is 1 to 2 degrees optimistic against the bench (`doc/loops.md`, section Stability), which reads 44.6 degrees. `make loopmodel` takes 30 s, nearly all of it in the Tcl sweeps.

## Settling path

Each device is swept from its off gate voltage (vss for the nmos, `vdd` for the pmos) with the electrode 100 mV on the wrong side of the nearest and farthest set points: the oxidation sink at 0.4 V and 0.8 V, the reduction source at 2.4 V and 1.4 V. The gate drive is the gate-source voltage (the gate for the raised sink, which is measured from vss) for 1 uA; the leakage is the electrode current with the gate off.

| Device | Corner | Gate drive for 1 uA (V) | Off leakage, far set point (fA) | Off leakage, near set point (fA) |
|---|---|---|---|---|
| ox | typical | 1.082 | 3.4 | 2.9 |
| ox | slow_cold | 1.121 | 0.9 | 0.4 |
| ox | fast_hot | 1.039 | 240.6 | 237.4 |
| ox raised | typical | 1.450 | 0.8 | 0.3 |
| ox raised | slow_cold | 1.461 | 0.6 | 0.2 |
| ox raised | fast_hot | 1.448 | 2.4 | 1.4 |
| red | typical | 1.555 | 6.2 | 4.7 |
| red | slow_cold | 1.590 | 1.7 | 0.6 |
| red | fast_hot | 1.531 | 495.3 | 274.8 |
| red stacked | typical | 1.952 | 3.5 | 2.5 |
| red stacked | slow_cold | 2.041 | 0.8 | 0.3 |
| red stacked | fast_hot | 1.957 | 382.0 | 162.5 |

The oxidation sink with its source on `vss` leaks 0.24 pA at fast_hot by subthreshold conduction, more than the whole 0.15 pA leakage term. With its source on `vpre_red` (0.2 V) the off gate at `vss` sits 0.2 V below its source, the leakage falls to 2.4 fA, and 1 uA needs a gate of 1.46 V at most. That is the chosen sink. The reduction source leaks 0.50 pA at fast_hot with its gate at `vdd`, and a stack of two still leaks 0.38 pA. No reduction settling device that meets the leakage term has been found. A gate driven above `vdd`, or an nmos follower from `vdd` (which can serve `vset_red` only up to about 1.8 V at slow_cold), are the candidates left.

## Comparator

| Pair | Area (um2) | Worst of 40 (mV) | Area for 1.1 mV by size alone (um2) |
|---|---|---|---|
| comparator_n | 60 | 2.423 | 291 |
| comparator_p | 60 | 2.063 | 211 |

A 60 um2 pair (10/6 um) has a worst offset of 2.4 mV (nmos) and 2.1 mV (pmos) over the 40 samples, a sigma of 1.0 mV and 0.76 mV. The plan's 60 um2 for 1 mV is therefore a one-sigma figure. The 1.1 mV budget after cancellation would need about 290 um2 (nmos) or 210 um2 (pmos) per device by size alone, so the comparator keeps its offset cancellation and the 10/6 um pair, behind a preamplifier.

The switched capacitance is estimated for one clocked latch per channel of the kind in figure 3.11 of the reference thesis (Integrated amperometric biosensor for a neurotransmitter detection unit, section 3.2.2), with 1 um latch devices at minimum length, 0.5 um reset switches, a 2 um clock switch, the kickback dummies on the inner nodes and a local clock inverter. Capacitances are the kit's at fast_hot from `clocked.sp`: 2.6 fF/um of gate (nmos, 0.45 um), 2.1 fF/um (pmos, 0.4 um), and 0.58 and 0.42 fF/um of drain.

| Node | Count | Each (fF) | Total (fF) |
|---|---|---|---|
| clock gate of the tail switch, 2 um | 1 | 5.20 | 5.20 |
| clock gates of the reset switches, 0.5 um | 4 | 1.06 | 4.24 |
| latch outputs: drains and cross-coupled gates, 1 um | 2 | 5.93 | 11.86 |
| latch inner nodes: input and kickback dummy drains, 1 um | 2 | 1.95 | 3.91 |
| output latch inputs | 2 | 4.72 | 9.44 |
| local clock inverter, 1 um and 2 um | 1 | 8.26 | 8.26 |
| one channel, preamplifier ahead of the latch |  |  | 42.9 |
| both channels |  |  | 85.8 |
| both channels, 10/6 um pair inside the latch |  |  | 106.3 |
| current at 3.6 V and 100 MHz, both channels, preamplifier (uA) |  |  | 30.9 |

Both channels switch about 86 fF at the clock, 7 % over the 80 fF of the budget (31 uA at 3.6 V and 100 MHz against 29 uA). The largest items are the latch outputs with the output latch they drive, and the local clock inverter. The 10/6 um pair inside the latch would add 20 fF of drain capacitance on its switching nodes, which is a reason for the preamplifier beside the offset. Narrower latch devices (0.5 um) or one shared clock inverter bring the estimate under the budget.

## Weak OTA

An OTA's gain in weak inversion does not depend on its tail current (R20), so the planted fault must push the input pair far into strong inversion. The table gives the DC gain of each candidate with its tail device widened by each factor, beside the two gains that the rows need: with the worst mismatch offset (`electrode_mc`), and without mismatch (`electrode` at the corners, where only the systematic half range over A0 counts).

| Channel | Corner | Lowest A0 with the worst offset | Lowest A0 without mismatch | x0.1 | x1 | x10 | x100 | x1000 | x10000 | Tail factor, worst offset | Tail factor, without mismatch |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ox | typical | 73 | 27 | 145 | 141 | 108 | 51 | 19 | 7 | 32 | 4.5e+02 |
| ox | slow_cold | 68 | 25 | 147 | 141 | 105 | 48 | 18 | 8 | 35 | 4.9e+02 |
| ox | fast_hot | 81 | 30 | 139 | 138 | 110 | 53 | 20 | 7 | 26 | 3.9e+02 |
| red | typical | 69 | 37 | 128 | 130 | 130 | 123 | 102 | 3 | 1.3e+03 | 1.9e+03 |
| red | slow_cold | 63 | 34 | 131 | 132 | 132 | 123 | 102 | 1 | 1.3e+03 | 1.8e+03 |
| red | fast_hot | 77 | 42 | 123 | 127 | 128 | 122 | 101 | 7 | 1.3e+03 | 2.2e+03 |

The oxidation OTA's gain falls with the pmos pair's gm/Id. A tail 26 to 35 times wider (0.7 uA to 0.9 uA) cuts its gain below what the row needs with the worst offset, but the corner row fails only below A0 of 25 to 30, which takes a tail 390 to 490 times wider (10 uA to 12 uA). A tail 1000 times wider (25 uA) gives A0 of 18 to 20 at every corner, a systematic error of 14 mV to 15 mV. The reduction OTA's 40/1 um pair stays near weak inversion and keeps a gain above 100 up to a tail 1000 times wider, and its gain collapses only when the tail leaves saturation (near 10,000 times). These figures are for the input-stage candidates; `doc/loops.md` repeats the analysis on the second-pass amplifiers, whose fault is a short mirror.

## Runs

| Deck | Runs | Wall (s) |
|---|---|---|
| cascode | 3 | 1.38 |
| pair | 3 | 0.61 |
| ota | 3 | 0.90 |
| mismatch | 41 | 5.60 |
| settle | 3 | 1.23 |
| clocked | 1 | 0.09 |
| all | 54 | 9.80 |

The ngspice runs take about 10 s in all. `make sizing` took 84 s of wall time (87 core-seconds) on this machine, most of it in the Tcl phase-margin grid and noise integrals.

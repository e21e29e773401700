Design review findings
======================

The plan of the front end carries thirty design-review findings (R1 to R30), each with a fix and a test. This table tracks each finding through the cells and benches that answer it. A finding is closed only when the test named for it has run on extracted netlists and passed. Figures are quoted in ``doc/integrators.md`` and ``doc/runtimes.md`` with the run that made them, and the R11 figures here with their command.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 44

   * - Id
     - State
     - Fix in the design
     - Test and where it stands
   * - R1
     - generator done, bench open
     - Clock period table from P S below 1 %, rounded down to 10 ns x 2^k, from 1 us to 760.8 us, with a 10 ns floor before and 100 ns after (R19). ``analysis/clock.tcl`` writes it, 1,660 edges to 775 us.
     - ``tests/analysis/run`` checks P S below 1 % on every interval after 1 us, fails the table with its periods scaled by 1.05, and compares an ideal ngspice conversion with the predicted decision edge (``doc/analysis.md``). The conversion bench at 20 pA and 50 pA is not built.
   * - R2
     - open
     - No park switch. The OTA and cascode loops run through power-down at one fixed bias. The integrators have no switch between the electrode and the cascode source.
     - Needs the conversion bench at 20 pA started 20 us after ``pd`` falls, and the power-down bench. Neither is built.
   * - R3
     - integrators done, channel open
     - Deselected trim units are held cut off over the whole swing. ``integrator_ox`` switches each trim group's bottom plate to ``vpre`` with an sg13_hv_pmos whose n-well is on ``vpre``, and ``integrator_red`` with an sg13_hv_nmos of 2 um length. Each group's bottom plates form their own metal5 sheet clear of the ``vss`` metal, so a deselected group leaves a fixed share of its value on the node, the same at both swings. A deselected plate floats and follows the node. In the oxidation channel the pmos keeps its gate at ``vdd`` and its junctions reverse biased anywhere in the 1 V swing below 2.0 V, and in the reduction channel the nmos keeps a gate-source voltage of -0.2 V or less while the plate rises above ``vpre_red``. The trim has five bits, the lowest a single unit of half the weight of the next, so that every step of the four binary groups is split in two and the largest step stays near half of the four-bit step.
     - ``trim`` rows on the extracted integrators at typical, slow_cold and fast_hot with 15 fF reserved on each node (``signoff run signoff/frontend.toml``, commit 49ff9ff, ``doc/integrators.md``). The 20 nA and 20 pA capacitances agree within 0.64 % (typical), 0.25 % (slow_cold) and 0.86 % (fast_hot) at codes 0, 15 and 31, the largest step between adjacent codes is 1.32 % or less and the span 28.6 % or more. The fast_hot agreement rests on the round-off of the kit's MIM series resistor (``parcel:trim:fast_hot_accuracy``). On commit c6770f2, with the oxidation n-wells on ``vdd``, ``integrator_ox`` read 1.34 % at code 0 at fast_hot, which moving the wells to ``vpre`` and narrowing the trim switches to 0.3 um cured.
   * - R4
     - integrators done, channel open
     - The reduction cascode sits in its own n-well tied to its source, the electrode.
     - The layout is held to it by LVS (the cascode body is on ``we``). The conversion bench at 600 nA at the low end of ``vset_red`` is not built.
   * - R5
     - integrators built, leakage row open
     - Reduction node reset to 0.2 V (``vpre_red``). Reset switches 0.3/1 um. The dummies (0.2/0.6 um pmos, 0.2/0.5 um nmos) are smaller than half size, because a 10 ns edge leaves about a third of the channel charge on the node rather than half. The sizes were chosen by a sweep of the schematic and checked on the extracted cells.
     - ``reset_charge`` and ``reset_leak`` rows on the extracted integrators at typical, slow_cold and fast_hot, and the hot crossings in ``make crossings``. Equation 3.9 is compared with the bare switch in ``doc/integrators.md``. ``reset_charge`` is met everywhere. ``reset_leak`` misses at fast_hot and the hot crossings from the reduction cascode's n-well to the substrate (2.35 pA against 0.15 pA, R16) and stands in ``signoff/pending``.
   * - R6
     - generator done, bench open
     - Ramps follow the quadratic to 760.8 us and then run straight to 2.02 V (0.18 V) at 767.8 us, past the capacitor start level (R15). ``analysis/ramps.tcl`` writes them within 10 uV of the formula.
     - ``tests/analysis/run`` checks the first and last points, the 1.925 V crossing at 750.759 us, the knee and the held end value (``doc/analysis.md``). The conversion bench at 20 pA over 40 samples is not built.
   * - R7
     - integrators done, channel open
     - Linear budget of 7 %, cascode 10 um long, comparator offset cancelled.
     - Both cascodes are 2/10 um. ``make budget`` sums the terms per corner from the sign-off's figures (``doc/budget.md``) and keeps the plan's allowance where no bench exists yet. fast_hot is over budget at 9.52 % from the ``reset_leak`` miss. The ``error`` rows need the comparator and the conversion bench.
   * - R8
     - open
     - Every run goes to a fixed stop, and times are measured as the time for which ``done`` is not high.
     - Needs the conversion bench and the shorted-reset fault.
   * - R9
     - integrators done
     - One calibration conversion, short runs, edge-only clock, a measured table of runs.
     - ``integrate`` bench (780 us at 20 pA on both integrators) timed in ``doc/runtimes.md``, with the whole CI run. The ``reset``, ``trim`` and ``integrate`` benches are xschem testbenches (``xschem/tb_*.sch``) that ``make benches`` netlists.
   * - R10
     - open
     - Superseded by R12. The noise bench keeps the double layer and leaves out only the series resistor's own noise, which the datasheet states beside the row.
     - Needs the noise bench. Not built.
   * - R11
     - built on a branch, open
     - A settling path in each channel drives the electrode the other way from its cascode (a sink to ``vpre_red`` in the oxidation channel, a source from ``vdd`` in the reduction channel). It is fed from a second output branch of the same OTA, a copy of its output stage at 1:1.25, so one input pair sets both directions and nothing is handed over. It conducts only once the cascode has stopped and drives 3 uA to 7.7 uA.
     - The case holds for the plan as built: ``make oneway`` (``benches/oneway.sp``, extracted integrators, typical) starts each Randles electrode 100 mV on the wrong side of its set point at 20 pA with the cascode gate where the loop would cut it off. The oxidation electrode moves by -0.200 mV/s and the reduction electrode by 0.1996 mV/s, a return of 500 s and 501 s against 500 s by hand. The settling path and the ``settle`` bench are built through layout on the branch ``settling`` (commit 13f68d2), where the electrodes settle from 100 mV on the wrong side in 2.3 ms to 8.9 ms on the extracted cells, but they are not merged, because the loops' operating point at 20 pA is not robust with the second branch (``parcel:bench:settle``, ``parcel:review:one_way_loops``).
   * - R12
     - loops built, noise open
     - The loop gain is about 100 (oxidation) and 200 (reduction), the cascode gate carries about 20 pF with a MOS lead resistor, and the noise bench keeps the double layer of the Randles load with a noiseless series resistor.
     - The ``noise`` bench on the extracted loops reads 1.56, 1.87 and 1.17 pA over 1 Hz to 1.25 kHz at 20 pA (typical, slow_cold, fast_hot; ``signoff sim``, commit b50c2bc), inside the 5 pA stretch row. ``make trnoise`` agreed within 6 % on the first amplifiers (commit ab7bf79, ``doc/noise_check.md``). That is up to 9.3 % of 20 pA against the plan's 1 % for one conversion (``parcel:noise:one_conversion``). ``stability`` misses 45 degrees at 1 nF and 100 Ohm (``frontend:spec:stability``, ``doc/loops.md``).
   * - R13
     - open
     - ``supply_ua`` is averaged from the falling edge of ``frame`` to the later decision, and the wake-up average from the falling edge of ``pd`` is printed beside it.
     - Needs the conversion bench on the front end for the ``active`` row at 600 nA, and a hand estimate of the clocked current. Not built (``parcel:review:supply_window``). The case is also one of the second review of the plan.
   * - R14
     - open
     - Reset is held from ``pd`` high until the first falling edge of ``frame`` after ``pd`` falls. That edge clears the decision latch, and ``pd`` never does.
     - Needs the ``control`` cell, the bias and the comparators, and the ``wakeup`` bench with ``frame`` low as ``pd`` falls. None is built (``parcel:review:wake_frame_low``, ``parcel:cell:control``). The case is also one of the second review of the plan.
   * - R15
     - generators done, channel open
     - The ramps follow the quadratic to 1.95 V (0.25 V) at 760.8 us and run at 10 mV/us to 2.02 V (0.18 V) at 767.8 us, with clock edges to 775 us. A decision after the ramp has passed the start level reads as a current below the range.
     - The ramp and clock generators run past the start level to 2.02 V (0.18 V) and 775 us, and ``tests/analysis/run`` checks their end points; ``analysis/recover.tcl`` reads a decision past the start level as a current below the range (``doc/analysis.md``). The comparator, the ``control`` cell and the ``idle`` bench (both ``done`` high, ``frame_us`` within 800 us, own row) are not built (``parcel:review:idle_channel``, ``parcel:bench:idle``). The case is also one of the second review of the plan.
   * - R16
     - bench done, row missed
     - The leakage term counts only current that the electrode does not supply. The reduction cascode's drain junction lies between ``vc`` and its n-well on the electrode, so its current is measured like the Faradaic current. The n-well-to-substrate share is computed from the kit's diode model and the drawn well, because the extraction has no such diode.
     - The ``reset`` bench prints the rate of charge on ``vc`` with the node's own capacitance, the electrode source's current and their difference, which the ``reset_leak`` row holds, and places the kit's ``ddnwpsub`` diode with the drawn well's 41.54 um2 and 32.12 um from ``we_red`` to ``vss``. A run of the deck of ``signoff sim signoff/frontend.toml reset --corner fast_hot`` on commit 026cf03 with every source measured found that the reduction electrode supplies 0.550 pA and ``vc_red`` gains 0.554 pA at fast_hot (typical 0.0054 pA and -0.0044 pA), so 0.004 pA is error, and ``integrator_ox`` nets 0.0003 pA (``doc/integrators.md``). The well diode carries 2.33 pA at fast_hot in the bench and 2.22 pA by hand from the model's area and sidewall currents. ``signoff run signoff/frontend.toml`` on commit 5675f66 gives ``reset_leak`` 0.025 pA at typical, 0.014 pA at slow_cold and 2.33 pA at fast_hot, missed from the well alone (``signoff/pending``).
   * - R17
     - open
     - Calibration and measurement are two transients of one run, each from its own operating point (``alterparam`` and ``reset``, which keep the sample's mismatch). A step of the input current belongs to the ``settle`` bench.
     - Needs the conversion bench on the front end. Not built.
   * - R18
     - open
     - At most 80 fF is switched at the clock in both channels together (29 uA at 3.6 V and 100 MHz), beside 20 uA of bias.
     - Needs the comparator, the clock gating of the ``control`` cell and the conversion bench for the ``active`` row at 600 nA and 20 nA, with a hand C V f figure. None is built. The hand estimate of ``doc/sizing.md`` (``make sizing``, commit 0fb0485) is 85.8 fF switched at the clock in both channels, against 80 fF (``parcel:sizing:clocked_cap``).
   * - R19
     - generator done, bench open
     - The period rule P S below 1 % holds from 1 us to 760.8 us. Before 1 us the 10 ns floor costs up to 3 % at 600 nA, which the budget carries, and from 760.8 us to 775 us the period is a fixed 100 ns. The trim line carries the calibration's quantisation of up to 0.8 %.
     - ``analysis/clock.tcl`` holds P S below 1 % from 1.01 us to 760.8 us (worst 0.9998 %), keeps the 10 ns floor before 1 us and 100 ns from 760.8 us to 775 us, and ``tests/analysis/run`` checks P/t before 1 us at 600 nA (3.000 %) and 200 nA (1.000 %), both exactly on the plan's figures (``doc/analysis.md``). The conversion bench at 600 nA and 200 nA is not built.
   * - R20
     - planted, not caught
     - The ``weak_ota`` patch draws the oxidation tail 30 times wider (89.25/20 um), where ``make amplifiers`` (commit 3989642) finds no balance of the output over the gate span, so the loop cannot hold the electrode at the low gate currents. The design is not weakened.
     - ``[[fault]] weak_ota`` against ``hold``. The patched copy does not build inside the sign-off: an incremental rebuild of ``loop_ox`` after ``ota_ox`` reads the integrator's 0.3 um pmos as 0.29 um, also at commit 0b7acbe, while a clean build is correct (``frontend:faults:weak_ota``). The entry against the ``electrode`` row needs the conversion bench.
   * - R21
     - integrators timed, front end open
     - A whole sign-off stays under about 80 core-minutes of simulation, which sets about 30 s for each full-frame 20 pA conversion. A bench that would push CI past 45 minutes on 2 cores is cut down before it is added.
     - ``doc/runtimes.md`` gives 325 core-seconds for a whole ``signoff run`` of the integrators, and 218 s of wall time for a clean-clone CI run pinned to 2 cores, on commit 856b6fc. The 30 s figure needs the conversion bench on the front end.
   * - R22
     - loops built, margin open
     - The loop has two poles, the OTA output pole on the cascode gate and the electrode pole. About 20 pF of MIM on the gate sets the output pole, and a weak-inversion MOS resistor of 140 to 200 MOhm in series puts the lead zero about six times above it. The OTA's balanced output is centred in the gate range by a floor under its sink mirror.
     - ``stability`` on the schematics (``signoff sim --schematic``, commit 0185a58): 29.6 to 31.3 degrees at 1 nF, 100 Ohm and 600 nA, 41.5 to 44.9 at 100 nF and 1 kOhm, against 45 (``frontend:spec:stability``). The hand model gives 44.1 degrees at 20 nA on 100 nF against the bench's 44.1 at its least-margin current (``doc/loops.md``). ``hold`` is met (4.68 mV at most, extracted, commit 270c0f5).
   * - R23
     - open
     - The reduction cascode's n-well is to be driven by an always-on follower of the electrode, so that its substrate current comes from the follower and not from the electrode.
     - Not built. The ``reset`` bench still places the kit's n-well diode from ``we_red`` to ``vss`` and ``reset_leak`` misses at fast_hot (``frontend:spec:reset_leak``); the follower, its current in the ``loops`` row and ``make budget`` at fast_hot belong to the well follower's work.
   * - R24
     - amplifiers redrawn, margin open
     - ``ota_ox`` and ``ota_red`` have one mirror between a pmos input pair and the output. The output conductance is set by the pair's short channel, and the vset side's drain sits on a cascode whose gate follows the set point, so the balance point follows the set point. The output carries the 20 pF lead behind a MOS resistor and a 2 pF lag behind a resistor of a quarter of it, both with the capacitor's bottom plate on ``vss``, so the output node keeps only tens of fF. The oxidation amplifier drives the cascode gate through a pmos follower. Pair and mirror devices are 48 um2 to 96 um2.
     - ``stability`` reads 35.1 degrees at slow_cold, 1 nF and 100 Ohm in ``signoff run`` on the extracted cells of commit 495d1b9, 9 of 27 grid runs under 45 degrees, against 43.7 to 46.1 degrees on the schematics (``signoff sim --schematic``, commit ddce7ba) and 45.8 to 47.7 degrees from the dense hand sweep (``make loopmodel``, commit 7de3878). ``hold`` reads 4.44 mV at most in the same run. ``hold_mc`` has no figure there (see R25). ``noise`` reads 1.17 to 1.87 pA (``frontend:spec:stability``, ``parcel:noise:one_conversion``).
   * - R25
     - open
     - The settling path gives each electrode a second device, so the loop has one operating point at zero current as well as across the range. The benches start from the DC operating point without nodesets.
     - ``loops`` finds its operating point at zero current at every corner and reads 57.6 to 65.6 nA in ``signoff run`` on the extracted cells of commit 495d1b9, missing 65 nA at fast_hot. 4 of the 80 ``hold_mc`` runs of that run find no operating point (samples 1 and 17), which is not traced yet (``frontend:spec:hold_mc``, ``frontend:spec:loops``).
   * - R26
     - open
     - The reduction cascode is to be narrowed and its drain junction counted as error once its well sits on the follower.
     - Not built; it belongs to the well follower's work with R23.
   * - R27
     - benches done
     - Every loop bench starts from the DC operating point by gmin and source stepping, and the transient fallback is off, so a run that finds no operating point fails its row.
     - The loop benches hold no ``.nodeset`` and keep ``optran`` off (commit ddce7ba). The Cdl dV/dt check belongs to the conversion bench, which is not built.
   * - R28
     - built, window row met on the corners
     - The balance point follows the set point: in ``ota_ox`` the vset-side cascode's gate is ``vset``, in ``ota_red`` a follower of ``vset`` one nmos gate-source voltage below it.
     - ``hold`` runs at both ends of each window and reads 4.44 mV at most in ``signoff run`` on the extracted cells of commit 495d1b9. The mismatch row has no figure (R25).
   * - R29
     - open
     - About 1 pF from the reduction cascode's well to the electrode is to hold the well through a fast conversion, the follower holding only its DC level.
     - Not built; it belongs to the well follower's work with R23.
   * - R30
     - open
     - The settling device conducts only once the amplifier's output has gone past the cascode's cut-off; the stability bench also measures each channel with its settling device at its largest drive.
     - ``stability_settling`` reads -7.7 to 21.4 degrees in ``signoff run`` on the extracted cells of commit 495d1b9, against 46.8 to 72.0 degrees on the schematics where an operating point was found (commit ddce7ba) (``frontend:spec:stability_settling``). On 1 nF and 100 Ohm the reduction loop keeps oscillating about its set point after charge below it, and at the hot corners ``mset`` of ``ota_red`` conducts in regulation (``frontend:spec:electrode``, ``frontend:spec:error``).

Design review findings
======================

The plan of the front end carries ten design-review findings (R1 to R10), each with a fix and a test. This table tracks each finding through the cells and benches that answer it. A finding is closed only when the test named for it has run on extracted netlists and passed. Figures are quoted in ``doc/integrators.md`` with the run that made them.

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
     - Deselected trim units are held cut off over the whole swing. ``integrator_ox`` switches each trim group's bottom plate to ``vpre`` with an sg13_hv_pmos whose n-well is on ``vdd``, and ``integrator_red`` with an sg13_hv_nmos of 2 um length. Each group's bottom plates form their own metal5 sheet clear of the ``vss`` metal, so a deselected group leaves 6.5 % (8 units) to 22 % (1 unit) of its value on the node, the same at both swings. A deselected plate floats and follows the node. In the oxidation channel the pmos keeps its gate at ``vdd`` and its junctions reverse biased anywhere in the 1 V swing below 2.0 V, and in the reduction channel the nmos keeps a gate-source voltage of -0.2 V or less while the plate rises above ``vpre_red``.
     - ``trim`` rows on the extracted integrators at typical, slow_cold and fast_hot, and ``make crossings`` at fast_hot_passives_high. The rows hold the 20 nA and 20 pA capacitances within 1 % at codes 0, 7 and 15, the trim span above 28 % and the step below 2 %.
   * - R4
     - integrators done, channel open
     - The reduction cascode sits in its own n-well tied to its source, the electrode.
     - The layout is held to it by LVS (the cascode body is on ``we``). The conversion bench at 600 nA at the low end of ``vset_red`` is not built.
   * - R5
     - integrators built, leakage row open
     - Reduction node reset to 0.2 V (``vpre_red``). Reset switches 0.3/1 um. The dummies (0.2/0.6 um pmos, 0.2/0.5 um nmos) are smaller than half size, because a 10 ns edge leaves about a third of the channel charge on the node rather than half. The sizes were chosen by a sweep of the schematic and checked on the extracted cells.
     - ``reset_charge`` and ``reset_leak`` rows on the extracted integrators at typical, slow_cold and fast_hot, and the hot crossings in ``make crossings``. Equation 3.9 is compared with the bare switch in ``doc/integrators.md``. ``reset_charge`` is met everywhere. ``reset_leak`` misses at fast_hot and the hot crossings from the reduction cascode's drain edge (0.58 pA against 0.15 pA) and stands in ``signoff/pending``.
   * - R6
     - generator done, bench open
     - Ramps follow the quadratic to 760.8 us and then run straight to 2.02 V (0.18 V) at 767.8 us, past the capacitor start level (R15). ``analysis/ramps.tcl`` writes them within 10 uV of the formula.
     - ``tests/analysis/run`` checks the first and last points, the 1.925 V crossing at 750.759 us, the knee and the held end value (``doc/analysis.md``). The conversion bench at 20 pA over 40 samples is not built.
   * - R7
     - integrators done, channel open
     - Linear budget of 7 %, cascode 10 um long, comparator offset cancelled.
     - Both cascodes are 2/10 um. The per-corner budget sum needs the comparator and the conversion bench.
   * - R8
     - open
     - Every run goes to a fixed stop, and times are measured as the time for which ``done`` is not high.
     - Needs the conversion bench and the shorted-reset fault.
   * - R9
     - integrators done
     - One calibration conversion, short runs, edge-only clock, a measured table of runs.
     - ``integrate`` bench (780 us at 20 pA on both integrators) timed in ``doc/runtimes.md``, with the whole CI run.
   * - R10
     - open
     - The noise row measures the front end's own noise with the Faradaic source at the pin.
     - Needs the noise bench. Not built.

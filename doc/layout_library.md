# Layout library

Every matched device group of the front end is drawn as a row, or a stack of rows, of equal single-finger units from the kit's generators (sg13_hv_nmos or sg13_hv_pmos). A unit carries one finger of one device, and a dummy of the same size stands at both ends of every row, so that every unit sees the same diffusion, poly and metal on both sides. The arrangement of the units is common centroid, and the wiring is the same for every unit of a row. The reference thesis's integrated DAC was non-linear on every sample, which it puts down to a mask layout that did not match the current mirrors of its 2-bit units (Integrated amperometric biosensor for a neurotransmitter detection unit, sections 5.1.2 and 6.1.2). These procedures are where that is prevented.

The procedures are in `layout/lib` and are loaded by `layout/lib/cell.tcl`.

## Unit arrays

`unit_array` draws the rows. Gates are contacted at the bottom of each unit and go down on metal2 risers to metal3 gate tracks below the row. Drains and sources go up on metal2 risers to metal3 tracks above the row, one track for the common source and one for each drain net. Every riser of a row has the same length whichever track it ends on, and every track runs the whole width of the array. Each net then has a metal4 bus at one side of the array that joins its tracks of all rows, and the buses alternate left and right, so that the two drains of a pair leave at opposite sides by the same length. A dummy has its gate tied to its source by metal1, and both of its diffusions go to the source track, so it is off and LVS drops it as a shorted device.

`unit_array::pattern` chooses the arrangement from the unit count of each device and the number of rows. Sites are taken in point-symmetric pairs, nearest the centre first, and each pair goes to the device with the largest share of its units still unplaced (the larger device on a tie). A device with an even count therefore has its centroid exactly on the centre. A device with an odd count takes the centre site when the array has one. Otherwise two odd devices share the nearest free pair, one unit each side, which leaves each of them half a pitch from the centre divided by its count.

| Units | Rows | Arrangement (device index, bottom row first) |
|---|---|---|
| 1 1 2 4 | 1 | 3 2 3 0 1 3 2 3 |
| 1 4 | 1 | 1 1 0 1 1 |
| 2 2 | 2 | 0 1 / 1 0 |
| 1 1 2 4 | 2 | 2 0 3 3 / 3 3 1 2 |

`enclose_array` puts a guard ring around an array, a p+ ring for nmos units and an n+ ring in an n-well for pmos units, tied to a net through its bus, or through a metal1 tab where the net has no bus. `label_buses` puts a port on the top end of every bus, clear of its vias.

| Procedure | Parameters (default) | Draws |
|---|---|---|
| `mirror_array` | `units`, `drains` (required), `device` (sg13_hv_nmos), `w` (2), `l` (2), `rows` (1), `gate` (g), `source` (s), `x`, `y` (0), `prefix` (u), `pattern` (computed) | a current mirror: one device for each entry of `units`, all gates on one net and all sources on another |
| `matched_pair` | `device` (sg13_hv_nmos), `w` (5), `l` (10), `units` (2), `rows` (2), `gates` (g1 g2), `drains` (d1 d2), `source` (s), `x`, `y`, `prefix` | an input pair on a common source; with two rows the units stand cross-coupled |
| `enclose_array` | array, net, ring type (p) | the guard ring and its tie |
| `guard_ring` | net, box, ring type (p) | a p+ substrate ring, or an n+ ring with its n-well |

Instances are named `PREFIXrow_column`, the dummies being columns 0 and the last. `mirror_array` and `matched_pair` return the array's box, its instances and dummies, the bus of each net (x, lowest track, top end), the unit pitch in x and y and the arrangement.

In the cross-coupled pair (`A B` over `B A` between dummies) every unit of either device has one dummy and two units of the other device beside it. The gate width W of a device is its unit count times the unit width, because each unit has one finger.

## Test cells

Each procedure builds a small cell that goes through the whole sign-off flow. The cells are listed in `signoff/cells.toml`, so `signoff run` checks them for zero errors in the kit's KLayout DRC deck, matches them against their xschem schematics in LVS with sizes, and extracts them. No bench measures them. Their schematics list one kit device per mirror or pair device, with `m` for its unit count, and no dummies.

| Cell | Built by | Contents | Project checks |
|---|---|---|---|
| `mirror_1124` | `layout/mirror_1124.tcl` | 1:1:2:4 nmos mirror of 2/2 um units, drains `d0` to `d3`, source `vss`, p+ ring | `check_ring`, `check_centroid` |
| `mirror_11` | `layout/mirror_11.tcl` | 1:1 nmos mirror, two units each in two rows | `check_ring`, `check_centroid` |
| `mirror_14` | `layout/mirror_14.tcl` | 1:4 pmos mirror of 2/2 um units, source `vdd`, n+ ring in its n-well | `check_ring -n`, `check_centroid` |
| `pair_10` | `layout/pair_10.tcl` | nmos pair of 10/10 um, two 5/10 um units each, cross-coupled, common source `s`, p+ ring on `vss` | `check_ring`, `check_centroid` |

`signoff run signoff/frontend.toml --only drc,lvs,pex` on commit 238f7d2 passed all six cells (the two integrators and these four) and gave these areas:

| Cell | Area |
|---|---|
| `mirror_1124` | 449 um2 |
| `mirror_11` | 307 um2 |
| `mirror_14` | 418 um2 |
| `pair_10` | 1,253 um2 |

## Centroid check

`layout/check_centroid CELL.mag NET...` takes the drain nets of the devices of an array. It reads every file of the layout with the strict reader of `check_ring`, because Magic reports a damaged file and then carries on. Magic then flattens the cell and extracts it, and the check reads the transistors of the extraction with their positions and nets. A unit belongs to the device whose net is on one of its diffusions, and a unit whose gate and both diffusions are on one net is a dummy. Every other unit fails the check.

The check fails unless every row has a dummy at both ends, the units of every row are evenly spaced at one pitch, every named net has units, and every device's centroid lies within one unit pitch of the centre of all device units, in x and in y separately (the row pitch in y). It prints each device's unit count and centroid offset in um and in pitches, and one verdict line. A missing or damaged file, a layout of another kit, a time-out and a missing Magic all fail.

`make centroids` runs the check on the four test cells, and `make check` runs it with its tests (`tests/check_centroid/run`), whose cases are built by `tests/cases/centroid_cases.tcl`:

| Case | Expected |
|---|---|
| 1:1:2:4 and cross-coupled 2:2 arrays from `unit_array::pattern` | pass |
| 1:1:2:4 with the `d0` unit swapped with the outer `d3` unit, and with `d1` moved to the row end | fail on `d0`, and on `d1` |
| two devices of four units exactly one pitch off, and 1.25 pitch off | pass, fail on both |
| the same across rows: one pitch off in y over three rows, 1.5 pitch over four rows | pass, fail |
| the left dummy of a row deleted | fail |
| a net with no units, a device left out of the net list | fail |
| a missing, garbled, truncated or other-kit layout, a time-out, no Magic on the path | fail |

The centroids of the 1:1:2:4 array are checked against a hand figure in the test. A 2/2 um unit is 2.68 um wide and the units stand 0.6 um apart, so the pitch is 3.28 um. With the row `d3 d2 d3 d0 d1 d3 d2 d3`, `d0` and `d1` sit half a pitch either side of the centre (-1.64 um and +1.64 um) and `d2` and `d3` on it. The check prints exactly these figures.

The planted fault `lone_units_outside` gives the lone units of two odd devices the farthest site pair instead of the nearest. `check_centroid` must then fail on the built `mirror_1124`, and the sign-off's fault check runs it.

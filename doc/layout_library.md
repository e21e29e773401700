# Layout library

Every matched device group of the front end is drawn as a row, or a stack of rows, of equal single-finger units from the kit's generators (sg13_hv_nmos or sg13_hv_pmos). A unit carries one finger of one device, and a dummy of the same size stands at both ends of every row, so that every unit sees the same diffusion, poly and metal on both sides. The arrangement of the units is common centroid, and the wiring is the same for every unit of a row. The reference thesis's integrated DAC was non-linear on every sample, which it puts down to a mask layout that did not match the current mirrors of its 2-bit units (Integrated amperometric biosensor for a neurotransmitter detection unit, sections 5.1.2 and 6.1.2). These procedures are where that is prevented.

The procedures are in `layout/lib` and are loaded by `layout/lib/cell.tcl`. High-impedance inputs are carried between grounded shields by `shielded_route`, described at the end.

## Unit arrays

`unit_array` draws the rows. Gates are contacted at the bottom of each unit and go down on metal2 risers to metal3 gate tracks below the row. Drains and sources go up on metal2 risers to metal3 tracks above the row, one track for the common source and one for each drain net. Every riser of a row has the same length whichever track it ends on, and every track runs the whole width of the array. Each net then has a metal4 bus at one side of the array that joins its tracks of all rows, and the buses alternate left and right, so that the two drains of a pair leave at opposite sides by the same length. A dummy has its gate tied to its source by metal1, and both of its diffusions go to the source track, so it is off and LVS drops it as a shorted device. A dummy net other than the source (`dummy`) has a track of its own, the highest of every row, where the source is a net that dummies must not load.

A gate net may also be one of the drain nets, as in a mirror whose reference unit is a diode. That net then has a gate track below and a drain track above every row, and one bus joins them all.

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
| `mirror_array` | `units`, `drains` (required), `device` (sg13_hv_nmos), `w` (2), `l` (2), `rows` (1), `gate` (g), `source` (s, or a net for each device, the dummies on the first), `x`, `y` (0), `prefix` (u), `pattern` (computed, -1 for a dummy site), `spares` (0 dummy sites inside the array, placed as the units of one more device, for unit counts that fill no number of rows), `dummy` (the first source) | a current mirror: one device for each entry of `units`, all gates on one net and all sources on another |
| `matched_pair` | `device` (sg13_hv_nmos), `w` (5), `l` (10), `units` (2), `rows` (2), `gates` (g1 g2), `drains` (d1 d2), `source` (s), `x`, `y`, `prefix`, `dummy` (the source) | an input pair on a common source; with two rows the units stand cross-coupled |
| `enclose_array` | array, net, ring type (p) | the guard ring and its tie |
| `guard_ring` | net, box, ring type (p) | a p+ substrate ring, or an n+ ring with its n-well |

Instances are named `PREFIXrow_column`, the dummies being columns 0 and the last and any spare sites. `mirror_array` and `matched_pair` return the array's box, its instances and dummies, the bus of each net (x, lowest track, top end), the unit pitch in x and y and the arrangement.

In the cross-coupled pair (`A B` over `B A` between dummies) every unit of either device has one dummy and two units of the other device beside it. The gate width W of a device is its unit count times the unit width, because each unit has one finger.

## Test cells

Each procedure builds a small cell that goes through the whole sign-off flow. The cells are listed in `signoff/cells.toml`, so `signoff run` checks them for zero errors in the kit's KLayout DRC deck, matches them against their xschem schematics in LVS with sizes, and extracts them. No bench measures them. Their schematics list one kit device per mirror or pair device, with `m` for its unit count, and no dummies.

| Cell | Built by | Contents | Project checks |
|---|---|---|---|
| `mirror_1124` | `layout/mirror_1124.tcl` | 1:1:2:4 nmos mirror of 2/2 um units, drains `d0` to `d3`, source `vss`, p+ ring | `check_ring`, `check_centroid` |
| `mirror_11` | `layout/mirror_11.tcl` | 1:1 nmos mirror, two units each in two rows | `check_ring`, `check_centroid` |
| `mirror_14` | `layout/mirror_14.tcl` | 1:4 pmos mirror of 2/2 um units, source `vdd`, n+ ring in its n-well | `check_ring -n`, `check_centroid` |
| `pair_10` | `layout/pair_10.tcl` | nmos pair of 10/10 um, two 5/10 um units each, cross-coupled, common source `s`, p+ ring on `vss` | `check_ring`, `check_centroid` |
| `route_100` | `layout/route_100.tcl` | 100 um shielded route of `in` ending on an nmos gate, with `agg` wiring beside and across it (see Shielded routes) | `check_ring`, `check_shield` |

`signoff run signoff/frontend.toml --only drc,lvs,pex` on commit 8270e99 passed all seven cells (the two integrators and these five) and gave these areas:

| Cell | Area |
|---|---|
| `mirror_1124` | 449 um2 |
| `mirror_11` | 307 um2 |
| `mirror_14` | 418 um2 |
| `pair_10` | 1,253 um2 |
| `route_100` | 832 um2 |

## Loop amplifiers

The two amplifiers of the electrode loops, `ota_ox` and `ota_red`, are drawn from these procedures by `layout/ota_ox.tcl` and `layout/ota_red.tcl`. Every pair and mirror group is one array in its own guard ring, and a single device is an array of one unit between two dummies. The units of a group are all of one size, so each mirror ratio is a unit count.

The arrays stand on shelves, one shelf above another and the arrays of a shelf side by side. Every bus leaves at its top end on metal5 straight to the left, over its own array and every array between it and the channel, to a metal4 trunk of its net in a channel left of the shelves. Because every stub crosses the channel, the stubs of different nets must stand at least 0.8 um apart in height. `side_channel` fails where two do not, and the cell script then raises an array on its shelf (the rise of its tier) until its stubs clear those of the arrays to its left. The input pair stands next to the channel on the lowest shelf, so that its gates and drains reach their trunks by the shortest stubs.

The lag capacitors stand left of the channel from the foot up: `c2` (4 units of cap_cmim 18 x 18 um, `y` to `vss`) next to the channel and `cg` (25 units of 23 x 23 um, `x` to `vss`) behind it. Both bottom plates are on `vss`. Each top plate is tied on TopMetal1 from the trunk of `x` or `y`, the two leftmost, and each bottom plate on metal5 from a stub of `vss`. The trunk of `y` runs down to the lower row of `c2`, and the ties of `cg` pass above `c2`.

The dummies of the lead array (sources on the output, `o` in `ota_ox` and `gate` in `ota_red`) stand on `vss`, and those of `md` in `ota_red` (source on `gate`) on `vdd`, so that no dummy loads the output. In the lead array the track next to the output is `r`, which follows it through the diode `mrr`.

| Shelf | `ota_ox`, left to right (units) | `ota_red`, left to right (units) |
|---|---|---|
| 1 | pair `m1 m2` (8, 8 of 10/0.6 um) in two rows, mirror `m3 m4` (2, 2 of 6/8 um) in two rows, `mc1` (2 of 10/1 um) in an n+ ring on `a`, `mset` raised 1 um | pair `m1 m2` (6, 6 of 10/0.8 um) in two rows, mirror `m3 m4` (2, 2 of 6/8 um) in two rows, followers `mfs mfw` (2, 2 of 5/10 um) in two rows raised 2.8 um, sinks `mfsb mfwb mfcb` (2, 2, 2 of 0.5/10 um) in two rows, `mc1` (4 of 10/1 um) in an n+ ring on `a` raised 11.1 um |
| 2 | `mb` (2 of 10/1 um) in an n+ ring on `gate`, lead `mrr mr mr2` (16, 1, 4 of 1/10 um) in three rows | `md` (2 of 10/1 um), lead `mrr mr mr2` (20, 1, 4 of 1/10 um and 2 spares) in three rows, `msn msq` (1, 16 of 1/10 um and 1 spare) in three rows raised 7.2 um |
| 3 | `md`, `msk` raised 2.8 um | `mt mrs mrd msk` (20, 1, 1, 1 of 0.5/20 um and 1 spare) in three rows |
| 4 | `mt mrs mrd mbs` (10, 1, 1, 2 of 0.5/20 um and 2 spares) in four rows | `mfc`, `mset` raised 0.3 um |
| 5 | `msn` | `msp` |

The pmos pairs and the other pmos arrays have n+ rings in their n-wells on `vdd`, but `mc1` on `a` and the `ota_ox` buffer `mb` on `gate`. The nmos arrays have p+ rings on `vss`, tied through a metal1 tab where `vss` has no bus in the array. Every trunk carries a label of its net, a port label for the ports and a plain label for the inner nets, which `check_ring` and `check_centroid` need. The 0.5/20 um pmos array of `ota_ox` in seven rows failed the kit's LU.a, since p+ in its middle rows stood more than 20 um from the ring; the bias arrays have four and three rows. The shelves of `ota_red` are as wide as the 0.3/80 um `msp` between its two dummies, 252 um.

`make rings` runs `check_ring` on every ring of both cells, and `make centroids` runs `check_centroid -array` on every array of more than one device.

| Procedure | Draws |
|---|---|
| `stack_arrays SHELVES` | each tier `{PROCEDURE OPTIONS NET TYPE ?RISE?}` of a shelf as an array in its guard ring, the shelves one above another and the arrays of a shelf side by side, 4 um apart between rings and wells, each array raised by its rise above the foot of its shelf; returns the arrays with their ring, outline and tie |
| `side_channel ARRAYS ORDER` | a metal4 trunk for each net of `ORDER` from the left, 0.8 um apart, and a metal5 stub from every bus end and metal1 tab to its trunk; fails where stubs of two nets stand less than 0.8 um apart in height; returns each trunk's x, lowest and highest point and the heights of its stubs |
| `channel_capacitor TRUNKS TOP BOTTOM OPTIONS` | a `cap_block` left of the channel, or with its right edge at `right`, its top plate tied on TopMetal1 and its bottom plate on metal5 from a stub of each trunk, or from the height `top_y` or `bottom_y` with the trunk drawn on to it; placed so that both ties land inside a row of plates, clear of each other's via stacks and outside the heights `avoid`, as near the height `y` of `OPTIONS` as that allows, or centred on the nearest stubs without it |
| `cap_block size columns rows` | the kit's cap_cmim array, whose generator joins only the plates of a column, with the columns joined on TopMetal1 across the middle row and on metal5 in the gaps between columns |
| `label_trunks TRUNKS PORTS` | a port label on each trunk of `PORTS`, in their order, and a plain label on every other trunk |

`make test` runs `tests/side_channel/run`, whose cases (`tests/cases/side_channel_cases.tcl`) put stubs of two nets exactly 0.8 um apart and 0.795 um apart, above and below and in both orders, stubs of one net 0.4 um apart, a metal1 tab 0.5 um and 0.8 um from a stub, a net without a trunk, a trunk without a stub and a bus without its end. Only the cases at 0.8 um, of one net and with the tab 0.8 um away pass.

The ports run down their trunks to the foot of the cell, where their labels stand on metal4, so that the loop can reach them from below. Their places below are in the coordinates of each cell. The lower left corner of `ota_ox` is at (-191.08, -2.90) um and that of `ota_red` at (-192.68, -2.88) um.

| Port | `ota_ox` x | `ota_red` x |
|---|---|---|
| `gate` | -18.88 um | -20.48 um |
| `vdd` | -18.08 um | -18.08 um |
| `vss` | -16.48 um | -17.28 um |
| `bp` | -15.68 um | -16.48 um |
| `bn` | -14.88 um | -15.68 um |
| `vsink` | -14.08 um | |
| `vset` | -13.28 um | -14.88 um |
| `we` | -12.48 um | -14.08 um |
| foot (y) | -2.70 um | -2.68 um |

`signoff run signoff/frontend.toml --only drc,lvs,pex` after `make layout netlist extract` on commit 6966d50 passed all twelve cells and gave these figures. The output capacitance is the sum of the extracted capacitors on `o` (`ota_ox`) and `gate` (`ota_red`) in `build/merged`, which leaves out the devices; `r` is the largest part.

| Cell | Area | Wiring capacitance | Output capacitance | Of it to `r` |
|---|---|---|---|---|
| `ota_ox` | 42,145 um2 | 1,394 fF | 147 fF | 56 fF |
| `ota_red` | 55,246 um2 | 2,252 fF | 171 fF | 66 fF |

`cg` and `c2` take 15,228 um2 and 1,521 um2 of plates. No device stands under them, because the stubs of the arrays run on metal5, the layer of the bottom plates.

## Loop cells

The loop reference and the two loops are drawn from the same procedures. `loop_ox` and `loop_red` place the built integrator and OTA as subcells (`layout/lib/loop.tcl`). The integrator is turned over below the OTA with its `vcas` port straight below the foot of the OTA's `gate` trunk, so the cascode gate leaves the OTA on one short metal4 line. The `we` and `vss` jogs lie on the other side of that line from the integrator's `rst`, `rst_n` and trim ports, the nearest of which is 7.3 um from it. A p+ ring on `vss` encloses both subcells. `finish_cell` writes only the cell and its own devices, so the subcells keep the views that their own runs wrote, and a loop rebuilt after only its OTA or integrator changed matches a clean build (`make test-rebuild`).

`signoff run signoff/frontend.toml --only drc,lvs,pex` on commit afd9cf6 passed the three cells with these areas. The gate figures are from the flat extractions of `make extract` on the same commit, and the added wiring is the gate net's capacitance in the loop less that in the OTA alone.

| Cell | Built by | Contents | Project checks | Area | Gate line | Added gate wiring | Gate to `rst`, `rst_n` and trim |
|---|---|---|---|---|---|---|---|
| `loop_bias` | `layout/loop_bias.tcl` | `mp1` and `mp2` as a 1:1 pmos mirror of 2/20 um units in an n+ ring on `vdd`, `m1`, `m2a` to `m2d` and `msn` as a 1:4:1 nmos mirror of 2/10 um units with sources on `vss`, `s` and `vss` in a p+ ring, the degeneration `r0` to `r3` as single 0.3/240 um devices of the kit's generator in series with `ms` in a second p+ ring, `mpu` in its own n+ ring | `check_ring`, `check_ring -n`, `check_centroid -array` on both mirrors | 7,605 um2 | | | |
| `loop_ox` | `layout/loop_ox.tcl` | `integrator_ox` below `ota_ox` | `check_ring` | 65,911 um2 | 3.6 um | 5.1 fF | 0.025 fF |
| `loop_red` | `layout/loop_red.tcl` | `integrator_red` below `ota_red` | `check_ring` | 63,274 um2 | 3.6 um | 5.2 fF | 0.019 fF |

The same run on commit 6966d50, with the amplifiers of the second-pass schematics, gave 53,953 um2 for `loop_ox` and 71,193 um2 for `loop_red`.

## Centroid check

`layout/check_centroid CELL.mag NET...` takes the drain nets of the devices of an array. It reads every file of the layout with the strict reader of `check_ring`, because Magic reports a damaged file and then carries on. Magic then flattens the cell and extracts it, and the check reads the transistors of the extraction with their positions and nets. A unit belongs to the device whose net is on one of its diffusions, and a unit whose gate and both diffusions are on one net is a dummy. Every other unit fails the check.

The check fails unless every row has a dummy at both ends, the units of every row are evenly spaced at one pitch, every named net has units, and every device's centroid lies within one unit pitch of the centre of all device units, in x and in y separately (the row pitch in y). It prints each device's unit count and centroid offset in um and in pitches, and one verdict line. A missing or damaged file, a layout of another kit, a time-out and a missing Magic all fail.

With `-array PREFIX` before the layout, the check keeps only the instances whose names begin with `PREFIX` and deletes the others from the cell in memory before it flattens it, so that one array of a cell of several can be checked. It fails when no instance has that prefix.

`make centroids` runs the check on the four test cells and on every array of more than one device in the two amplifiers, and `make check` runs it with its tests (`tests/check_centroid/run`), whose cases are built by `tests/cases/centroid_cases.tcl`:

| Case | Expected |
|---|---|
| 1:1:2:4 and cross-coupled 2:2 arrays from `unit_array::pattern` | pass |
| 1:1:2:4 with the `d0` unit swapped with the outer `d3` unit, and with `d1` moved to the row end | fail on `d0`, and on `d1` |
| two devices of four units exactly one pitch off, and 1.25 pitch off | pass, fail on both |
| the same across rows: one pitch off in y over three rows, 1.5 pitch over four rows | pass, fail |
| the left dummy of a row deleted | fail |
| a net with no units, a device left out of the net list | fail |
| `-array` on each of two arrays of one cell (`two_arrays`) | pass |
| `two_arrays` without `-array`, and `-array` with the nets of the other array | fail |
| `-array` with a prefix that no instance has, and with no prefix | fail, refused |
| a missing, garbled, truncated or other-kit layout, a time-out, no Magic on the path | fail |

The centroids of the 1:1:2:4 array are checked against a hand figure in the test. A 2/2 um unit is 2.68 um wide and the units stand 0.6 um apart, so the pitch is 3.28 um. With the row `d3 d2 d3 d0 d1 d3 d2 d3`, `d0` and `d1` sit half a pitch either side of the centre (-1.64 um and +1.64 um) and `d2` and `d3` on it. The check prints exactly these figures.

The planted fault `lone_units_outside` gives the lone units of two odd devices the farthest site pair instead of the nearest. `check_centroid` must then fail on the built `mirror_1124`, and the sign-off's fault check runs it.

## Shielded routes

A high-impedance net such as an electrode input is carried by `shielded_route` in `layout/lib/shielded_route.tcl`. The net runs on its own metal between two grounded lines of the same metal, over a plate of the metal below and under a plate of the metal above. Vias tie the lines to both plates along the whole length, so the net sees only ground on every side. The lines and plates stop short of both ends, where a via stack can reach the net from above or below.

```tcl
set route [shielded_route net in points {0 0 40 0 40 30 80 30} ground vss]
foreach end [dict get $route ends] {
    stack {*}$end 1 3
}
```

| Option | Default | Meaning |
|---|---|---|
| `net` | required | net name, anchored at both ends |
| `points` | required | Manhattan path `x1 y1 x2 y2 ...` in um |
| `layer` | `m3` | metal of the net (`m2`, `m3` or `m4`); the plates are on the metals below and above |
| `width` | 0.4 | width of the net |
| `gap` | 0.3 | space between the net and each shield line |
| `shield` | 0.4 | width of each shield line |
| `pitch` | 2.0 | largest distance between the ties of a shield line |
| `opening` | 1.0 | length at each end left without shields |
| `ground` | `vss` | net name of the shield anchor |

The procedure returns `ends` (the two end points), `anchor` (a square of the upper plate at the start, as `layer x1 y1 x2 y2`, also added as an anchor of the ground net) and `outer` (half the width of the whole shield). The gap must meet Mn.e (0.24 um) once a line is wider than 0.39 um, and the opening must leave Mn.e between the plates and a 0.4 um stack pad at the end.

### Test cell

`route_100` is a 100 um route of `in` on metal3 with `vss` shields. An aggressor net `agg` runs on metal3 0.5 um outside the shield along the whole length, and crosses the route five times on metal1 and four times on metal5. The route starts at a via stack down to metal1 and ends on the gate of a 2/2 um sg13_hv_nmos (`min`, drain `out`, source `vss`) inside a p+ guard ring, which the upper shield plate ties to `vss`. The device gives LVS something to match, because the sign-off's LVS refuses a cell whose schematic holds no device.

`make shields` on commit 8270e99 gave these figures:

| Figure | Value |
|---|---|
| `in` to `vss` and the substrate | 39.70 fF |
| `in` to `agg` | 0.084 fF (0.21 % of ground) |
| `in` to `out` | 0.117 fF (0.30 % of ground) |

The same route drawn as a plain wire beside the same aggressors couples 92 % of its 4.1 fF ground capacitance to `agg`.

The ground capacitance agrees with a figure from the extraction rules of the kit's Magic technology file. Over the 98 um between the openings, each plate adds 67.225 aF/um² over the 0.4 um width (54 aF/um for both), and each shield line adds 37.679 aF/um / (0.3 um − 0.045 um) (296 aF/um for both). That gives 34.2 fF, and 34.4 fF with the open ends. The fringe of the net onto the plates across the gap adds at most 19.4 fF (4 × 49.5 aF/um), and Magic finds 38.1 fF on the test's bare route (`tests/check_shield/run`, case `hand_figure`).

### Check

`layout/check_shield CELL.mag NET GROUND` extracts the layout with Magic (`extract all`, then `ext2spice` with `cthresh 0` and hierarchy off) and sums the capacitance of `NET` to `GROUND` and the substrate node, and to every other net. The check fails when any other net reaches 1 % of the ground capacitance or more. A floating shield therefore fails, because its unlabelled node counts as another net. The check also fails when it cannot run: no Magic, no file, a damaged or truncated `.mag` file of any cell of the hierarchy, a layout of another technology, a net or ground label missing from the top cell, a capacitor line that cannot be read, no capacitor lines, or a time-out (`CHECK_SHIELD_TIMEOUT`, 300 s by default).

`make shields` runs the check on `route_100` (net `in`, ground `vss`) as part of `make check`. The tests in `tests/check_shield/run` build their layouts with `tests/cases/shield_cases.tcl`. Two of them place a line of `agg` beside the open end of a route so that it reaches 0.992 % and 1.008 % of the ground capacitance, and four hand-made netlists in `tests/cases` test the limit at exactly 1 % and at 0.999 %, an unreadable capacitor line and a netlist without capacitors.

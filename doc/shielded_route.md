# Shielded routes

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

## Test cell

`route_100` is a 100 um route of `in` on metal3 with `vss` shields. An aggressor net `agg` runs on metal3 0.5 um outside the shield along the whole length, and crosses the route five times on metal1 and four times on metal5. Both ends of the route go down to metal1 through via stacks. The cell has no devices, and its schematic holds only the ports `in`, `agg` and `vss`.

| Figure | Value |
|---|---|
| `in` to `vss` | 38.05 fF |
| `in` to substrate | 0.35 fF |
| `in` to `agg` | 0.081 fF (0.21 % of ground) |

The same route drawn as a plain wire beside the same aggressors couples 92 % of its 4.1 fF ground capacitance to `agg`.

The ground capacitance agrees with a figure from the extraction rules of the kit's Magic technology file. Over the 98 um between the openings, each plate adds 67.225 aF/um² over the 0.4 um width (54 aF/um for both), and each shield line adds 37.679 aF/um / (0.3 um − 0.045 um) (296 aF/um for both). That gives 34.2 fF, and 34.4 fF with the open ends. The fringe of the net onto the plates across the gap adds at most 19.4 fF (4 × 49.5 aF/um), and Magic finds 38.4 fF.

The sign-off's LVS refuses a cell without devices ("the schematic holds no device"), and netgen run by hand reports that it has no elements to compare, so the LVS row of `route_100` stands in `signoff/pending`. DRC and pex pass.

## Check

`layout/check_shield CELL.mag NET GROUND` extracts the layout with Magic (`extract all`, then `ext2spice` with `cthresh 0` and hierarchy off) and sums the capacitance of `NET` to `GROUND` and the substrate node, and to every other net. The check fails when any other net reaches 1 % of the ground capacitance or more. A floating shield therefore fails, because its unlabelled node counts as another net. The check also fails when it cannot run: no Magic, no file, a damaged or truncated `.mag` file of any cell of the hierarchy, a layout of another technology, a net or ground label missing from the top cell, a capacitor line that cannot be read, no capacitor lines, or a time-out (`CHECK_SHIELD_TIMEOUT`, 300 s by default).

`make shields` runs the check on `route_100` (net `in`, ground `vss`) as part of `make check`. The tests in `tests/check_shield/run` build their layouts with `tests/cases/shield_cases.tcl`. Two of them place a line of `agg` beside the open end of a route so that it reaches 0.992 % and 1.008 % of the ground capacitance, and four hand-made netlists in `tests/cases` test the limit at exactly 1 % and at 0.999 %, an unreadable capacitor line and a netlist without capacitors.

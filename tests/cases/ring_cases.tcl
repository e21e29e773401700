# Run from the output folder, where every cell is saved beside the device subcell.
units microns
set device [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2.0 l 10.0 guard 0]

# The device is 10.68 um by 2.74 um.  mcas and mrst sit inside the ring,
# whose inner edge is 1.5 um from them, and mout sits outside it.
proc place {name x y} {
    box $x $y $x $y
    getcell $::device
    identify $name
}

proc paint_box {box types} {
    box {*}$box
    foreach type $types {
        paint $type
    }
}

proc erase_box {box types} {
    box {*}$box
    foreach type $types {
        erase $type
    }
}

proc contact {x y type} {
    paint_box [list [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]] $type
}

proc ring {diffusion contacts} {
    foreach side {
        {-2 -2 12.68 -1.5} {-2 8.24 12.68 8.74} {-2 -1.5 -1.5 8.24} {12.18 -1.5 12.68 8.24}
    } {
        paint_box $side [list $diffusion m1]
    }
    if {$contacts ne ""} {
        foreach {x y} {1 -1.75 9 -1.75 1 8.49 9 8.49 -1.75 1 -1.75 6 12.43 1 12.43 6} {
            contact $x $y $contacts
        }
    }
}

proc supply {name} {
    paint_box {-6 3 -2 3.5} m1
    box -6 3 -5.5 3.5
    label $name FreeSans 0.2 0 0 0 c m1
}

proc start {name} {
    load $name
    box 0 0 0 0
    place mcas 0 0
    place mrst 0 4
    place mout 16 0
}

proc finish {name} {
    save $name
}

# good p+ ring tied by metal1 to vss
start ring_good
ring psd psc
supply vss
finish ring_good

# one side cut through
start ring_gap_side
ring psd psc
supply vss
erase_box {12.18 3 12.68 3.4} {psd psc m1}
finish ring_gap_side

# corner cut away
start ring_gap_corner
ring psd psc
supply vss
erase_box {11.9 7.9 12.68 8.74} {psd psc m1}
finish ring_gap_corner

# diffusion cut by one 5 nm grid step, metal left whole
start ring_gap_step
ring psd psc
supply vss
erase_box {12.18 3 12.68 3.005} {psd}
finish ring_gap_step

# side cut and filled back exactly with ptap, which stays a separate tile
start ring_gap_filled
ring psd psc
supply vss
erase_box {12.18 3 12.68 3.4} {psd psc m1}
paint_box {12.18 3 12.68 3.4} {ptap m1}
finish ring_gap_filled

# closed ring without contacts to its metal
start ring_no_contact
ring psd {}
supply vss
finish ring_no_contact

# supply strap stops short of the ring
start ring_strap_cut
ring psd psc
supply vss
erase_box {-2.6 3 -2.3 3.5} {m1}
finish ring_strap_cut

# ring tied to a label of another name
start ring_other_label
ring psd psc
supply vdd
finish ring_other_label

# ring tied to vdd, vss on a metal island of its own
start ring_other_net
ring psd psc
supply vdd
paint_box {-6 10 -4 10.5} m1
box -6 10 -5.5 10.5
label vss FreeSans 0.2 0 0 0 c m1
finish ring_other_net

# right side touches the rest only at two corners and has no contacts,
# so the ring is closed but only partly tied
start ring_split
ring psd psc
supply vss
erase_box {12.18 -2 12.68 8.74} {psd psc m1}
paint_box {12.18 -1.5 12.68 8.24} {psd}
finish ring_split

# point label on the top edge of the strap, outside its half-open tile
start ring_label_edge
ring psd psc
paint_box {-6 3 -2 3.5} m1
box -6 3.5 -6 3.5
label vss FreeSans 0.2 0 0 0 c m1
finish ring_label_edge

# no ring at all
start ring_none
supply vss
finish ring_none

# n+ ring in an n-well tied by metal1 to vdd
start ring_nwell
paint_box {-3 -3 13.68 9.74} nwell
ring nsd nsc
supply vdd
finish ring_nwell

# n+ ring without contacts, in the same n-well as a tap tied to vdd
start ring_nwell_untied
paint_box {-8 -3 13.68 9.74} nwell
ring nsd {}
paint_box {-7.5 2.5 -6.5 4} {nsd}
contact -7 3.25 nsc
paint_box {-7.5 3 -2.5 3.5} m1
box -6 3 -5.5 3.5
label vdd FreeSans 0.2 0 0 0 c m1
finish ring_nwell_untied

load $device
save $device
puts "ring cases done"

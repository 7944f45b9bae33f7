# sky130 spacing rules and a template's lengths, in nm, for every planning stage

namespace eval otkeep {
    # sky130 rules that the plan spaces against, in nm
    variable rule {
        diff_end      290
        diff_space    270
        gate_contact   60
        contact       170
        contact_li     80
        li_space      170
        poly_space    210
        poly_diff      75
        pad_half_x    135
        pad_half_y    165
        licon_half     85
        poly_end      130
        via_half_x    145
        via_half_y    115
        wire_half      70
        met_space     140
        mcon_space    190
        wide_margin   195
        tap_enclosure 120
        implant_enclosure 125
        pin_half      145
    }
}

proc otkeep::r {key} {
    variable rule
    return [dict get $rule $key]
}

proc otkeep::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# template lengths converted once
proc otkeep::frame {template} {
    set f [dict create height [nm [dict get $template height]]]
    foreach row {n p} {
        set info [dict get $template rows $row]
        dict set f $row y0 [nm [dict get $info y0]]
        dict set f $row y1 [nm [dict get $info y1]]
    }
    set pad_y [nm [dict get $template channel pad_y]]
    set li_half [nm [dict get $template rails li_half]]
    dict set f pad_y $pad_y
    dict set f pad0 [expr {$pad_y - [r pad_half_y]}]
    dict set f pad1 [expr {$pad_y + [r pad_half_y]}]
    # li1 windows of the diffusion contacts: clear of the rail li1 and of the pads
    set rail_space [nm [dict get $template gencell li_rail_space]]
    dict set f n win0 [expr {$li_half + $rail_space}]
    dict set f n win1 [expr {$pad_y - [r pad_half_y] - [r li_space]}]
    dict set f p win0 [expr {$pad_y + [r pad_half_y] + [r li_space]}]
    dict set f p win1 [expr {[dict get $f height] - $li_half - $rail_space}]
    dict set f edge [nm [dict get $template edge]]
    dict set f pin_pitch [nm [dict get $template pins pitch]]
    dict set f pin_offset [nm [dict get $template pins offset]]
    dict set f site [nm [dict get $template site width]]
    dict set f met1_pins [expr {[dict get $template pins layer] eq "met1"}]

    # Where taps sit in the cell, the tap column takes its left end and the
    # first diffusion starts clear of it: the diffusion spacing from the tap,
    # and each implant's enclosure on either side of the boundary between them.
    dict set f left [dict get $f edge]
    dict set f tap {}
    if {[dict get $template taps policy] eq "in_cell"} {
        set x0 [dict get $f edge]
        set x1 [expr {$x0 + 2 * ([r licon_half] + [r tap_enclosure])}]
        set boundary [expr {$x1 + [r implant_enclosure]}]
        dict set f tap [dict create x0 $x0 x1 $x1 boundary $boundary]
        dict set f left [expr {max($x1 + [r diff_space], $boundary + [r implant_enclosure])}]
    }
    return $f
}

proc otkeep::rect {layer x0 y0 x1 y1} {
    if {$x0 >= $x1 || $y0 >= $y1} {
        fail "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    foreach value [list $x0 $y0 $x1 $y1] {
        if {$value % 5 != 0} {
            fail "$layer rectangle $x0 $y0 $x1 $y1 is off the 5 nm grid"
        }
    }
    return [list $layer $x0 $y0 $x1 $y1]
}

proc otkeep::diff_layer {row} {
    return [expr {$row eq "n" ? "ndiff" : "pdiff"}]
}

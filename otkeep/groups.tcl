# gate groups joined in poly, the source and drain regions of each row, and
# the li1 crossings where an n and a p region of one net meet

# source and drain regions of one row after placement
#
# Each region lists the end diffusions that gencell draws for its fingers
# (diffs) and their contacts (strips). A region stretched past them is
# completed by the fill step, never by painting over a contact, because
# Magic turns contact painted over with diffusion back into diffusion.
proc otkeep::regions {sequence gx frame} {
    set regions {}
    set count [llength $sequence]
    for {set k 0} {$k < $count} {incr k} {
        set finger [lindex $sequence $k]
        set id [dict get $finger id]
        set x [dict get $gx $id]
        set l [dict get $finger l]
        set row [dict get $finger row]
        set w [dict get $finger w]
        set diff [list [expr {$x - [r diff_end]}] $x]
        set strip [list [expr {$x - [r diff_end] + [r gate_contact]}] [expr {$x - [r gate_contact]}]]

        set shared 0
        if {$k > 0} {
            set before [lindex $sequence [expr {$k - 1}]]
            set shared [expr {[dict get $before right] eq [dict get $finger left]}]
        }
        if {!$shared} {
            # the first region of a row reaches back to the cell edge, or to
            # the tap column where the cell has one
            set x0 [lindex $diff 0]
            if {$k == 0} {
                set x0 [dict get $frame left]
            }
            lappend regions [dict create row $row net [dict get $finger left] \
                x0 $x0 x1 $x w $w fingers [list $id] diffs [list $diff] strips [list $strip]]
        } else {
            set previous [lindex $regions end]
            dict set previous x1 $x
            dict set previous w [expr {min([dict get $previous w], $w)}]
            dict lappend previous fingers $id
            dict lappend previous diffs $diff
            dict lappend previous strips $strip
            lset regions end $previous
        }

        # right end, closed here and reopened by a shared neighbour
        set right [expr {$x + $l}]
        lappend regions [dict create row $row net [dict get $finger right] \
            x0 $right x1 [expr {$right + [r diff_end]}] w $w fingers [list $id] \
            diffs [list [list $right [expr {$right + [r diff_end]}]]] \
            strips [list [list [expr {$right + [r gate_contact]}] [expr {$right + [r gate_contact] + [r contact]}]]]]
    }

    # contacts the fill adds: across diffusion stretched to the cell edge, and
    # across any gap narrower than the contact spacing
    set completed {}
    foreach region $regions {
        set covered [lsort -integer -index 0 [dict get $region diffs]]
        set fill {}
        set at [dict get $region x0]
        foreach span $covered {
            if {[lindex $span 0] > $at} {
                lappend fill [list $at [lindex $span 0]]
            }
            set at [expr {max($at, [lindex $span 1])}]
        }
        if {$at < [dict get $region x1]} {
            lappend fill [list $at [dict get $region x1]]
        }
        set strips [dict get $region strips]
        set added {}
        if {[llength $fill] > 0 && [lindex $fill 0 0] == [dict get $region x0]} {
            set first [expr {[dict get $region x0] + [r gate_contact]}]
            lappend added [list $first [lindex [lsort -integer -index 0 $strips] 0 0]]
        }
        set strips [lsort -integer -index 0 [concat $strips $added]]
        set merged [list [lindex $strips 0]]
        foreach strip [lrange $strips 1 end] {
            lassign [lindex $merged end] a0 a1
            lassign $strip b0 b1
            if {$b0 - $a1 < [r li_space]} {
                if {$b0 > $a1} {
                    lappend added [list $a1 $b0]
                }
                lset merged end [list $a0 [expr {max($a1, $b1)}]]
            } else {
                lappend merged $strip
            }
        }
        dict set region fill $fill
        dict set region added $added
        dict set region strips $merged
        dict set region c0 [lindex $merged 0 0]
        dict set region c1 [lindex $merged end 1]
        lappend completed $region
    }
    return $completed
}

# fingers joined in poly: the fingers of one device, and an n and a p gate swept into one column
proc otkeep::gate_groups {sequences pairs gx} {
    set parent {}
    set all {}
    foreach row {p n} {
        foreach finger [dict get $sequences $row] {
            set id [dict get $finger id]
            dict set parent $id $id
            dict set all $id $finger
        }
    }
    set find {{parent id} {
        while {[dict get $parent $id] ne $id} {
            set id [dict get $parent $id]
        }
        return $id
    }}
    set joins $pairs
    dict for {id finger} $all {
        if {[dict get $finger index] > 0} {
            lappend joins [list [dict get $finger device].0 $id]
        }
    }
    foreach join $joins {
        set a [apply $find $parent [lindex $join 0]]
        set b [apply $find $parent [lindex $join 1]]
        if {$a ne $b} {
            dict set parent $b $a
        }
    }

    set groups {}
    dict for {id finger} $all {
        set root [apply $find $parent $id]
        set x0 [dict get $gx $id]
        set x1 [expr {$x0 + [dict get $finger l]}]
        if {![dict exists $groups $root]} {
            dict set groups $root [dict create id $root net [dict get $finger gate] \
                fingers {} x0 $x0 x1 $x1 columns {} wide {} wide_n {} first $id]
        }
        set group [dict get $groups $root]
        dict lappend group fingers $id
        if {$x0 < [dict get $group x0]} {
            dict set group first $id
        }
        dict set group x0 [expr {min([dict get $group x0], $x0)}]
        dict set group x1 [expr {max([dict get $group x1], $x1)}]
        if {$x0 ni [dict get $group columns]} {
            dict lappend group columns $x0
        }
        # a long gate lets li1 climb from the pad over it to the tracks of its row
        if {[dict get $finger l] >= 2 * [r wide_margin] + [r contact]} {
            set key [expr {[dict get $finger row] eq "p" ? "wide" : "wide_n"}]
            dict lappend group $key [list [expr {$x0 + [r wide_margin] + [r licon_half]}] \
                [expr {$x1 - [r wide_margin] - [r licon_half]}]]
        }
        dict set groups $root $group
    }
    set sorted [lsort -command {apply {{a b} {
        expr {[dict get $a x0] - [dict get $b x0]}
    }}} [dict values $groups]]

    # Neighbouring groups of one net with no other gate between them are
    # joined by a poly bar, as a keeper's gate and the gate beside it that
    # its output also drives, and take one pad.
    set joined {}
    foreach group $sorted {
        set last [lindex $joined end]
        if {$last ne "" && [dict get $last net] eq [dict get $group net]} {
            set between 0
            foreach other $sorted {
                if {[dict get $other net] ne [dict get $group net]
                        && [dict get $other x0] < [dict get $group x0]
                        && [dict get $other x1] > [dict get $last x1]} {
                    set between 1
                }
            }
            if {!$between} {
                dict lappend last fingers {*}[dict get $group fingers]
                dict lappend last columns {*}[dict get $group columns]
                dict lappend last wide {*}[dict get $group wide]
                dict lappend last wide_n {*}[dict get $group wide_n]
                dict set last x1 [expr {max([dict get $last x1], [dict get $group x1])}]
                lset joined end $last
                continue
            }
        }
        lappend joined $group
    }
    return $joined
}

# a li1 strap through the channel where an n and a p region of one net meet
proc otkeep::crossings {regions rails} {
    set crossings {}
    foreach rn [dict get $regions n] {
        set net [dict get $rn net]
        if {$net in $rails || [dict exists $crossings $net]} {
            continue
        }
        foreach rp [dict get $regions p] {
            if {[dict get $rp net] ne $net || [dict exists $crossings $net]} {
                continue
            }
            foreach sn [dict get $rn strips] {
                foreach sp [dict get $rp strips] {
                    set x0 [expr {max([lindex $sn 0], [lindex $sp 0])}]
                    set x1 [expr {min([lindex $sn 1], [lindex $sp 1])}]
                    if {$x1 - $x0 >= [r contact] && ![dict exists $crossings $net]} {
                        dict set crossings $net [dict create net $net x0 $x0 \
                            x1 [expr {$x0 + [r contact]}] n $rn p $rp]
                    }
                }
            }
        }
    }
    return $crossings
}

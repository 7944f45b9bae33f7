# geometry of one cell in one template, in nm, before Magic draws it
#
# The plan is plain data: the fingers that gencell draws, the rectangles
# painted around them, the labels and the cell size. Magic only carries it
# out (otkeep/emit.tcl), so the planning runs and is tested in tclsh too.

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
    dict set f landing [expr {[dict get $template pins layer] eq "li1"}]
    return $f
}

# finger order and orientation of one row
proc otkeep::orient_row {cell folds row} {
    set devices [dict get $cell devices]
    set names [dict get $cell columns $row]
    set power [concat [pins_of_use $cell power] [pins_of_use $cell ground]]
    set fingers {}
    set previous ""
    for {set i 0} {$i < [llength $names]} {incr i} {
        set device [lindex $names $i]
        set info [dict get $devices $device]
        set s [dict get $info s]
        set d [dict get $info d]
        set nf [dict get $folds $device nf]
        set next {}
        if {$i + 1 < [llength $names]} {
            set other [dict get $devices [lindex $names [expr {$i + 1}]]]
            set next [list [dict get $other s] [dict get $other d]]
        }

        # each option: left net of the first finger and right net of the last
        set options {}
        foreach first [list $s $d] {
            set second [expr {$first eq $s ? $d : $s}]
            set last [expr {$nf % 2 ? $second : $first}]
            set score 0
            if {$previous ne "" && $first eq $previous} {
                incr score 100
            }
            if {$last in $next} {
                incr score 10
            }
            if {$first in $power} {
                incr score 1
            }
            if {$last in $power} {
                incr score 1
            }
            lappend options [list $score $first $second]
        }
        set best [lindex [lsort -integer -decreasing -index 0 $options] 0]
        lassign $best score left right
        if {[dict exists $cell left $device]} {
            set left [dict get $cell left $device]
            set right [expr {$left eq $s ? $d : $s}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend fingers [dict create id $device.$k device $device index $k row $row \
                gate [dict get $info g] left $left right $right \
                l [nm [dict get $info l]] w [nm [dict get $folds $device w]] \
                model [dict get $folds $device model]]
            lassign [list $right $left] left right
        }
        set previous [dict get [lindex $fingers end] right]
    }
    return $fingers
}

# left edges of every gate, both rows swept together; rails are the power
# and ground nets
proc otkeep::sweep {sequences extra frame {rails {}}} {
    set gx {}
    set pairs {}
    set index {p 0 n 0}
    set edge [dict get $frame edge]
    while 1 {
        set next {}
        foreach row {p n} {
            set k [dict get $index $row]
            set sequence [dict get $sequences $row]
            if {$k >= [llength $sequence]} {
                continue
            }
            set finger [lindex $sequence $k]
            set id [dict get $finger id]
            if {$k == 0} {
                set x [expr {$edge + [r diff_end]}]
            } else {
                set before [lindex $sequence [expr {$k - 1}]]
                set x [expr {[dict get $gx [dict get $before id]] + [dict get $before l] + [r diff_end]}]
                if {[dict get $before right] ne [dict get $finger left]} {
                    incr x [expr {[r diff_space] + [r diff_end]}]
                } elseif {[dict get $before w] != [dict get $finger w]} {
                    # the wider end diffusion must clear the narrower gate's poly
                    incr x [r poly_diff]
                }
            }
            if {[dict exists $extra $id]} {
                incr x [dict get $extra $id]
            }
            dict set next $row [list $finger $x]
        }
        if {[dict size $next] == 0} {
            break
        }
        if {[dict size $next] == 2} {
            lassign [dict get $next p] fp xp
            lassign [dict get $next n] fn xn
            set early [early_pair $sequences $index $fp $fn $rails]
            if {$early ne ""} {
                # the other row's next finger of this device ends on the
                # signal net that this one's diffusion ends on; they pair
                set row $early
                lassign [dict get $next $row] finger x
                dict set gx [dict get $finger id] $x
                dict incr index $row
                continue
            }
            if {[dict get $fp gate] eq [dict get $fn gate]} {
                # gates of one net share a column, right edges aligned, so
                # that the shorter one's left diffusion is the one stretched
                set right [expr {max($xp + [dict get $fp l], $xn + [dict get $fn l])}]
                dict set gx [dict get $fp id] [expr {$right - [dict get $fp l]}]
                dict set gx [dict get $fn id] [expr {$right - [dict get $fn l]}]
                lappend pairs [list [dict get $fp id] [dict get $fn id]]
                dict incr index p
                dict incr index n
                continue
            }
            # a finger whose gate comes later in the other row waits for it,
            # so that the two share a column; otherwise the nearer goes first
            set wait_n [later_gate $fn [lrange [dict get $sequences p] [dict get $index p] end]]
            set wait_p [later_gate $fp [lrange [dict get $sequences n] [dict get $index n] end]]
            if {$wait_n && !$wait_p} {
                set row p
            } elseif {$wait_p && !$wait_n} {
                set row n
            } else {
                set row [expr {$xp <= $xn ? "p" : "n"}]
            }
        } else {
            set row [lindex [dict keys $next] 0]
        }
        lassign [dict get $next $row] finger x
        dict set gx [dict get $finger id] $x
        dict incr index $row
    }
    return [list $gx $pairs]
}

# Of two fingers of one gate that the sweep would pair, the row whose
# finger goes first alone, or "". A finger whose diffusion ends on a signal
# net, with a break before the next finger of its row, waits for the next
# finger of the same device in the other row where that one ends on the
# same net and this one does not: the two regions of the net then lie one
# above the other and can meet in a crossing. Where the net continues into
# the next finger, or is a rail, the first fingers pair as before.
proc otkeep::early_pair {sequences index fp fn rails} {
    if {[dict get $fp gate] ne [dict get $fn gate]} {
        return ""
    }
    foreach {row finger other_row other} [list n $fn p $fp p $fp n $fn] {
        set net [dict get $finger right]
        if {$net in $rails || [dict get $other right] eq $net} {
            continue
        }
        set k [dict get $index $row]
        set after [lindex [dict get $sequences $row] [expr {$k + 1}]]
        if {$after ne "" && [dict get $after left] eq $net} {
            continue
        }
        set j [dict get $index $other_row]
        set later [lindex [dict get $sequences $other_row] [expr {$j + 1}]]
        if {$later ne "" && [dict get $later device] eq [dict get $other device]
                && [dict get $later right] eq $net} {
            return $other_row
        }
    }
    return ""
}

# whether a finger of the same gate net lies among the fingers given
proc otkeep::later_gate {finger rest} {
    foreach other $rest {
        if {[dict get $other gate] eq [dict get $finger gate]} {
            return 1
        }
    }
    return 0
}

# diffusion contact height of a finger, kept inside the li1 window of its row
proc otkeep::contact_height {w row frame} {
    set yc [finger_yc $w $row $frame]
    set room [expr {2 * min($yc - [dict get $frame $row win0], [dict get $frame $row win1] - $yc) - 2 * [r contact_li]}]
    set full [expr {$w - 2 * [r gate_contact]}]
    set height [expr {min($room, $full)}]
    set height [expr {$height - $height % 10}]
    if {$height < [r contact]} {
        fail "a $w nm finger leaves no room for a contact in the $row row"
    }
    return $height
}

# One contact height for every finger of a run of shared diffusion, so that
# the contacts of two fingers that meet merge into one rectangle. Magic cuts
# no licon into a contact area of any other shape.
proc otkeep::chain_heights {sequences frame} {
    set heights {}
    foreach row {p n} {
        set chain {}
        set previous ""
        foreach finger [concat [dict get $sequences $row] [list {}]] {
            set ends [expr {$finger eq "" || ($previous ne "" && [dict get $previous right] ne [dict get $finger left])}]
            if {$ends && [llength $chain] > 0} {
                set least [tcl::mathfunc::min {*}[lmap member $chain {
                    contact_height [dict get $member w] $row $frame
                }]]
                foreach member $chain {
                    dict set heights [dict get $member id] $least
                }
                set chain {}
            }
            if {$finger ne ""} {
                lappend chain $finger
            }
            set previous $finger
        }
    }
    return $heights
}

proc otkeep::finger_yc {w row frame} {
    return [expr {([dict get $frame $row y0] + [dict get $frame $row y1]) / 2}]
}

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
            # the first region of a row reaches back to the cell edge
            set x0 [lindex $diff 0]
            if {$k == 0} {
                set x0 [dict get $frame edge]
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

# Places one pad per gate group in the channel. Returns {ok PADS} or, where
# a pad has no room, {push FINGER NM}: the sweep then moves that finger right.
proc otkeep::place_pads {groups crossings pins frame} {
    set pads {}
    set ng [llength $groups]
    for {set i 0} {$i < $ng} {incr i} {
        set group [lindex $groups $i]
        set net [dict get $group net]
        set x0 [dict get $group x0]
        set x1 [dict get $group x1]

        # poly of other groups shares the channel height with every pad
        for {set j [expr {$i + 1}]} {$j < $ng} {incr j} {
            set other [lindex $groups $j]
            set gap [expr {[dict get $other x0] - $x1}]
            if {$gap < [r poly_space]} {
                return [list push [leftmost $other] [expr {[r poly_space] - $gap}]]
            }
        }

        if {$x1 - $x0 >= 2 * [r pad_half_x]} {
            set lo [expr {$x0 + [r pad_half_x]}]
            set hi [expr {$x1 - [r pad_half_x]}]
        } else {
            set lo [expr {$x1 - [r pad_half_x]}]
            set hi [expr {$x0 + [r pad_half_x]}]
        }
        # where both rows have a long gate the pad climbs to the p tracks
        set wide [dict get $group wide]
        set wide_n [expr {[llength $wide] > 0 ? {} : [dict get $group wide_n]}]
        foreach spans [list $wide $wide_n] {
            if {[llength $spans] > 0} {
                lassign [lindex $spans 0] lo hi
            }
        }
        set preferred [expr {($lo + $hi) / 2 / 5 * 5}]

        # a pin's pad goes on the site grid where its range allows
        if {[dict exists $pins $net]} {
            set pitch [dict get $frame pin_pitch]
            set offset [dict get $frame pin_offset]
            set k [expr {round(double($preferred - $offset) / $pitch)}]
            set grid [expr {$offset + $k * $pitch}]
            if {$grid >= $lo && $grid <= $hi} {
                set preferred $grid
            }
        }

        # forbidden open intervals of the pad centre, each with its owner's side
        set forbidden {}
        foreach other $groups {
            if {[dict get $other id] eq [dict get $group id]} {
                continue
            }
            set clear [expr {[r poly_space] + [r pad_half_x]}]
            lappend forbidden [list [expr {[dict get $other x0] - $clear}] \
                [expr {[dict get $other x1] + $clear}] [dict get $other x0]]
        }
        # An input pin on li1 keeps its landing clear of the via that each
        # other net's crossing takes up to its track.
        set landing [expr {[dict get $frame landing] && [dict exists $pins $net]
            && [dict get $pins $net direction] eq "input"}]
        set crossing_clear [expr {[r li_space] + [r licon_half]}]
        if {$landing} {
            set crossing_clear [expr {2 * [r via_half_x] + [r met_space] - [r licon_half]}]
        }
        dict for {cnet crossing} $crossings {
            if {$cnet eq $net} {
                continue
            }
            set clear $crossing_clear
            lappend forbidden [list [expr {[dict get $crossing x0] - $clear}] \
                [expr {[dict get $crossing x1] + $clear}] [dict get $crossing x0]]
        }
        foreach pad $pads {
            set clear [expr {2 * [r pad_half_x] + [r poly_space]}]
            set cx [dict get $pad cx]
            lappend forbidden [list [expr {$cx - $clear}] [expr {$cx + $clear}] $cx]
            if {[dict get $pad bar] ne ""} {
                lassign [dict get $pad bar] b0 b1
                set clear [expr {[r pad_half_x] + [r poly_space]}]
                lappend forbidden [list [expr {$b0 - $clear}] [expr {$b1 + $clear}] $cx]
            }
        }

        set candidates [list $preferred $lo $hi]
        foreach interval $forbidden {
            lappend candidates [lindex $interval 0] [lindex $interval 1]
        }
        set best ""
        foreach candidate $candidates {
            if {$candidate < $lo || $candidate > $hi || ![pad_free $candidate $forbidden]} {
                continue
            }
            if {$best eq "" || abs($candidate - $preferred) < abs($best - $preferred)} {
                set best $candidate
            }
        }
        # Where its column has no room, a pad may sit left of its gate on a
        # poly bar through the channel, as near the gate as the poly and pads
        # on the left allow. Li1 crosses the bar freely.
        set bar ""
        if {$best eq ""} {
            set limit [expr {[dict get $frame edge] + [r pad_half_x]}]
            foreach other $groups {
                if {[dict get $other x1] <= $x0} {
                    set limit [expr {max($limit, [dict get $other x1] + [r poly_space] + [r pad_half_x])}]
                }
            }
            foreach pad $pads {
                set right [dict get $pad poly_x1]
                if {$right <= $x0} {
                    set limit [expr {max($limit, $right + [r poly_space] + [r pad_half_x])}]
                }
            }
            # an input pad's bar does not pass under another net's crossing,
            # whose wire would then run over the pin
            if {$landing} {
                dict for {cnet crossing} $crossings {
                    if {$cnet ne $net && [dict get $crossing x1] <= $x0} {
                        set limit [expr {max($limit, [dict get $crossing x1] + $crossing_clear)}]
                    }
                }
            }
            set limit [expr {($limit + 4) / 5 * 5}]
            set candidates [list $limit]
            foreach interval $forbidden {
                lappend candidates [lindex $interval 0] [lindex $interval 1]
            }
            foreach candidate $candidates {
                if {$candidate < $limit || $candidate >= $lo || ![pad_free $candidate $forbidden]} {
                    continue
                }
                if {$best eq "" || $candidate > $best} {
                    set best $candidate
                }
            }
            if {$best ne ""} {
                set bar [list $best $x1]
            }
        }

        # else right of its gate, where no group or crossing on the right
        # is in the way; the nearest free place is taken
        if {$best eq ""} {
            set limit ""
            foreach other $groups {
                if {[dict get $other x0] >= $x1} {
                    set bound [expr {[dict get $other x0] - [r poly_space] - [r pad_half_x]}]
                    set limit [expr {$limit eq "" ? $bound : min($limit, $bound)}]
                }
            }
            if {$landing} {
                dict for {cnet crossing} $crossings {
                    if {$cnet ne $net && [dict get $crossing x0] >= $x1} {
                        set bound [expr {[dict get $crossing x0] - $crossing_clear}]
                        set limit [expr {$limit eq "" ? $bound : min($limit, $bound)}]
                    }
                }
            }
            set candidates [list [expr {($hi + 5) / 5 * 5}]]
            foreach interval $forbidden {
                lappend candidates [lindex $interval 0] [lindex $interval 1]
            }
            foreach candidate $candidates {
                if {$candidate <= $hi || ($limit ne "" && $candidate > $limit) || ![pad_free $candidate $forbidden]} {
                    continue
                }
                if {$best eq "" || $candidate < $best} {
                    set best $candidate
                }
            }
            if {$best ne ""} {
                set bar [list $x0 $best]
            }
        }
        if {$best eq ""} {
            # move this group just clear of the furthest blocker on its left
            set push 0
            foreach interval $forbidden {
                lassign $interval a b owner
                if {$owner < $x0 && $b > $hi} {
                    set push [expr {max($push, $b - $hi)}]
                }
            }
            set push [expr {max(5, ($push + 4) / 5 * 5)}]
            return [list push [leftmost $group] $push]
        }
        lappend pads [dict create group [dict get $group id] net $net cx $best \
            wide [expr {[llength $wide] > 0}] wide_n [expr {[llength $wide_n] > 0}] \
            fingers [dict get $group fingers] bar $bar \
            poly_x1 [expr {max($best + [r pad_half_x], $x1)}]]
    }
    return [list ok $pads]
}

# whether a pad centre lies outside every forbidden open interval
proc otkeep::pad_free {candidate forbidden} {
    foreach interval $forbidden {
        if {$candidate > [lindex $interval 0] && $candidate < [lindex $interval 1]} {
            return 0
        }
    }
    return 1
}

proc otkeep::leftmost {group} {
    return [dict get $group first]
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

# li1 span of a finger's contact
proc otkeep::contact_span {w row frame height} {
    set yc [finger_yc $w $row $frame]
    set half [expr {$height / 2}]
    return [list [expr {$yc - $half}] [expr {$yc + $half}]]
}

# The plan is built in stages, each of which takes the plan dict and
# returns it with its own keys added: placement (with the pads that push it),
# fingers, pads, regions, crossings, tracks, rails and wells, labels.
proc otkeep::plan {cell template} {
    set plan [plan_start $cell $template]
    foreach stage {placement fingers pads regions crossings tracks rails_wells labels} {
        set plan [plan_$stage $plan]
    }
    return [dict create name [dict get $plan name] template [dict get $template name] \
        width [dict get $plan width] height [dict get $plan height] \
        well_cut [dict get $plan well_cut] \
        fingers [dict get $plan fingers] shapes [dict get $plan shapes] wires [dict get $plan wires] \
        labels [dict get $plan labels] hints [dict get $plan hints] \
        gencell [dict get $template gencell] site [dict get $template site name]]
}

# what every stage reads: the cell, its template, its rails and its folded rows
proc otkeep::plan_start {cell template} {
    set frame [frame $template]
    set folds {}
    dict for {device info} [dict get $cell devices] {
        dict set folds $device [fold $cell $device $template]
    }
    set sequences {}
    foreach row {p n} {
        dict set sequences $row [orient_row $cell $folds $row]
    }
    return [dict create cell $cell template $template frame $frame \
        name [dict get $cell name] height [dict get $frame height] \
        rails [concat [pins_of_use $cell power] [pins_of_use $cell ground]] \
        power [lindex [pins_of_use $cell power] 0] \
        ground [lindex [pins_of_use $cell ground] 0] \
        sequences $sequences shapes {}]
}

# Sweeps the gates into columns and places one pad per gate group. Where a
# pad has no room the finger named by place_pads moves right and the sweep
# runs again. The regions and crossings of the last sweep are kept.
proc otkeep::plan_placement {plan} {
    set frame [dict get $plan frame]
    set sequences [dict get $plan sequences]
    set extra {}
    for {set attempt 0} {$attempt < 200} {incr attempt} {
        lassign [sweep $sequences $extra $frame [dict get $plan rails]] gx pairs
        set regions {}
        foreach row {p n} {
            dict set regions $row [regions [dict get $sequences $row] $gx $frame]
        }
        set groups [gate_groups $sequences $pairs $gx]
        set crossings [crossings $regions [dict get $plan rails]]
        lassign [place_pads $groups $crossings [dict get $plan cell pins] $frame] verdict a b
        if {$verdict eq "ok"} {
            break
        }
        dict incr extra $a $b
    }
    if {$verdict ne "ok"} {
        fail "cell [dict get $plan name]: no room for the gate contacts in the [dict get $plan template name] channel"
    }

    # cell width on the site grid
    set right 0
    foreach row {p n} {
        foreach region [dict get $regions $row] {
            set right [expr {max($right, [dict get $region x1])}]
        }
    }
    foreach pad $a {
        set right [expr {max($right, [dict get $pad poly_x1])}]
    }
    set site [dict get $frame site]
    set width [expr {(($right + [dict get $frame edge]) + $site - 1) / $site * $site}]

    return [dict replace $plan gx $gx groups $groups regions $regions crossings $crossings \
        pads $a width $width heights [chain_heights $sequences $frame]]
}

# fingers for gencell, and their poly into the channel
proc otkeep::plan_fingers {plan} {
    set frame [dict get $plan frame]
    set gx [dict get $plan gx]
    set heights [dict get $plan heights]
    set shapes [dict get $plan shapes]
    set fingers {}
    foreach row {p n} {
        foreach finger [dict get $plan sequences $row] {
            set id [dict get $finger id]
            set w [dict get $finger w]
            set l [dict get $finger l]
            set x [dict get $gx $id]
            set yc [finger_yc $w $row $frame]
            set full [expr {$w - 2 * [r gate_contact]}]
            dict set finger gx $x
            dict set finger yc $yc
            dict set finger diffcov [format %.6f [expr {100.0 * [dict get $heights $id] / $full}]]
            lappend fingers $finger
            if {$row eq "n"} {
                lappend shapes [rect poly $x [expr {$yc + $w / 2}] [expr {$x + $l}] [dict get $frame pad1]]
            } else {
                lappend shapes [rect poly $x [dict get $frame pad0] [expr {$x + $l}] [expr {$yc - $w / 2}]]
            }
        }
    }
    return [dict replace $plan fingers $fingers shapes $shapes]
}

# pads, and a bar where a group spans several columns
proc otkeep::plan_pads {plan} {
    set frame [dict get $plan frame]
    set pad0 [dict get $frame pad0]
    set pad1 [dict get $frame pad1]
    set pad_y [dict get $frame pad_y]
    set shapes [dict get $plan shapes]
    foreach group [dict get $plan groups] {
        if {[llength [dict get $group columns]] > 1} {
            lappend shapes [rect poly [dict get $group x0] $pad0 [dict get $group x1] $pad1]
        }
    }
    foreach pad [dict get $plan pads] {
        set cx [dict get $pad cx]
        lappend shapes [rect poly [expr {$cx - [r pad_half_x]}] $pad0 [expr {$cx + [r pad_half_x]}] $pad1]
        if {[dict get $pad bar] ne ""} {
            lassign [dict get $pad bar] b0 b1
            lappend shapes [rect poly $b0 $pad0 $b1 $pad1]
        }
        lappend shapes [rect polycont [expr {$cx - [r licon_half]}] [expr {$pad_y - [r licon_half]}] \
            [expr {$cx + [r licon_half]}] [expr {$pad_y + [r licon_half]}]]
        lappend shapes [rect locali [expr {$cx - [r licon_half]}] $pad0 [expr {$cx + [r licon_half]}] $pad1]
    }
    return [dict replace $plan shapes $shapes]
}

# regions: filled where stretched, strapped to the rails
proc otkeep::plan_regions {plan} {
    set frame [dict get $plan frame]
    set name [dict get $plan name]
    set power [dict get $plan power]
    set ground [dict get $plan ground]
    set height [dict get $plan height]
    set heights [dict get $plan heights]
    set shapes [dict get $plan shapes]
    set regions {}
    foreach row {p n} {
        set list {}
        foreach region [dict get $plan regions $row] {
            set w [dict get $region w]
            set yc [finger_yc $w $row $frame]
            set ch [dict get $heights [lindex [dict get $region fingers] 0]]
            lassign [contact_span $w $row $frame $ch] cy0 cy1
            set ly0 [expr {$cy0 - [r contact_li]}]
            set ly1 [expr {$cy1 + [r contact_li]}]
            set c0 [dict get $region c0]
            set c1 [dict get $region c1]
            dict set region ly0 $ly0
            dict set region ly1 $ly1
            foreach span [dict get $region fill] {
                lappend shapes [rect [diff_layer $row] [lindex $span 0] [expr {$yc - $w / 2}] \
                    [lindex $span 1] [expr {$yc + $w / 2}]]
            }
            foreach span [dict get $region added] {
                lassign $span a b
                lappend shapes [rect [diff_layer $row]c $a $cy0 $b $cy1]
                lappend shapes [rect locali $a $ly0 $b $ly1]
            }
            set net [dict get $region net]
            if {$net eq $ground} {
                if {$row ne "n"} {
                    fail "cell $name: $ground reaches a p diffusion"
                }
                lappend shapes [rect locali $c0 0 $c1 $ly1]
            } elseif {$net eq $power} {
                if {$row ne "p"} {
                    fail "cell $name: $power reaches an n diffusion"
                }
                lappend shapes [rect locali $c0 $ly0 $c1 $height]
            }
            lappend list $region
        }
        dict set regions $row $list
    }
    return [dict replace $plan regions $regions shapes $shapes]
}

# crossings through the channel
proc otkeep::plan_crossings {plan} {
    set frame [dict get $plan frame]
    set heights [dict get $plan heights]
    set crossings [dict get $plan crossings]
    set shapes [dict get $plan shapes]
    dict for {net crossing} $crossings {
        set rn [dict get $crossing n]
        set rp [dict get $crossing p]
        lassign [contact_span [dict get $rn w] n $frame [dict get $heights [lindex [dict get $rn fingers] 0]]] ny0
        lassign [contact_span [dict get $rp w] p $frame [dict get $heights [lindex [dict get $rp fingers] 0]]] - py1
        set y0 [expr {$ny0 - [r contact_li]}]
        set y1 [expr {$py1 + [r contact_li]}]
        dict set crossings $net y0 $y0
        dict set crossings $net y1 $y1
        lappend shapes [rect locali [dict get $crossing x0] $y0 [dict get $crossing x1] $y1]
    }
    return [dict replace $plan crossings $crossings shapes $shapes]
}

# what each net must join, the track of each segment, and its wire and vias
proc otkeep::plan_tracks {plan} {
    set name [dict get $plan name]
    set template [dict get $plan template]
    set frame [dict get $plan frame]
    set pads [dict get $plan pads]
    set crossings [dict get $plan crossings]
    set tracks [dict get $template tracks]
    set segments [net_segments $plan]

    # li1 in the channel blocks the li1 track for other nets
    set blocked {}
    foreach track $tracks {
        if {[dict get $track layer] ne "li1"} {
            continue
        }
        set taken {}
        foreach pad $pads {
            set cx [dict get $pad cx]
            lappend taken [list [expr {$cx - [r licon_half]}] [expr {$cx + [r licon_half]}] [dict get $pad net]]
        }
        dict for {net crossing} $crossings {
            lappend taken [list [dict get $crossing x0] [dict get $crossing x1] $net]
        }
        dict set blocked [dict get $track name] $taken
    }
    dict for {track taken} [pin_landings $template $pads [dict get $plan cell pins] $frame] {
        dict lappend blocked $track {*}$taken
    }
    set assigned [assign_tracks $name $template $segments $blocked]

    set pad0 [dict get $frame pad0]
    set pad1 [dict get $frame pad1]
    set shapes [dict get $plan shapes]
    set vias {}
    set wires {}
    foreach segment $segments {
        set track ""
        foreach candidate $tracks {
            if {[dict get $candidate name] eq [dict get $assigned [dict get $segment id]]} {
                set track $candidate
            }
        }
        set y [nm [dict get $track y]]
        set xs [lmap part [dict get $segment parts] {dict get $part x}]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {[dict get $track layer] eq "li1"} {
            lappend shapes [rect locali [expr {$x0 - [r licon_half]}] $pad0 [expr {$x1 + [r licon_half]}] $pad1]
            continue
        }
        set net [dict get $segment net]
        lappend wires [list $net {*}[rect metal1 [expr {$x0 - [r via_half_x]}] [expr {$y - [r wire_half]}] \
            [expr {$x1 + [r via_half_x]}] [expr {$y + [r wire_half]}]]]
        set wire_y $y
        if {[dict exists $track via_y]} {
            set y [nm [dict get $track via_y]]
        }
        foreach part [dict get $segment parts] {
            set x [dict get $part x]
            if {$y != $wire_y} {
                lappend wires [list $net {*}[rect metal1 [expr {$x - [r wire_half]}] [expr {min($y, $wire_y)}] \
                    [expr {$x + [r wire_half]}] [expr {max($y, $wire_y)}]]]
            }
            lappend vias [list $y $x $net]
            lappend shapes [rect viali [expr {$x - [r licon_half]}] [expr {$y - [r licon_half]}] \
                [expr {$x + [r licon_half]}] [expr {$y + [r licon_half]}]]
            lappend wires [list $net {*}[rect metal1 [expr {$x - [r via_half_x]}] [expr {$y - [r via_half_y]}] \
                [expr {$x + [r via_half_x]}] [expr {$y + [r via_half_y]}]]]
            set vy0 [expr {$y - [r licon_half]}]
            set vy1 [expr {$y + [r licon_half]}]
            switch [dict get $part kind] {
                pad {
                    if {$vy0 < $pad0 || $vy1 > $pad1} {
                        # climb over the long gate to the track
                        lappend shapes [rect locali [expr {$x - [r licon_half]}] [expr {min($pad0, $vy0)}] \
                            [expr {$x + [r licon_half]}] [expr {max($pad1, $vy1)}]]
                    }
                }
                cross {
                    set crossing [dict get $part crossing]
                    if {$vy0 < [dict get $crossing y0] || $vy1 > [dict get $crossing y1]} {
                        lappend shapes [rect locali [dict get $crossing x0] [expr {min($vy0, [dict get $crossing y0])}] \
                            [dict get $crossing x1] [expr {max($vy1, [dict get $crossing y1])}]]
                    }
                }
                region {
                    set region [dict get $part region]
                    set row [dict get $part row]
                    set y0 [expr {min($vy0, [dict get $region ly0])}]
                    set y1 [expr {max($vy1, [dict get $region ly1])}]
                    if {$y0 < [dict get $frame $row win0] || $y1 > [dict get $frame $row win1]} {
                        fail "cell $name: track [dict get $track name] lies outside the li1 reach of a $row diffusion of [dict get $segment net]"
                    }
                    set c0 [dict get $region c0]
                    lappend shapes [rect locali $c0 $y0 [expr {$c0 + [r contact]}] $y1]
                }
            }
        }
    }
    check_vias $name $vias
    foreach wire $wires {
        lappend shapes [lrange $wire 1 end]
    }
    return [dict replace $plan segments $segments shapes $shapes wires $wires]
}

# Parts of each net (pads, crossings and the regions that no crossing
# reaches) and the segments that join them: one where a track reaches every
# part, else a segment from the crossing to each other part.
proc otkeep::net_segments {plan} {
    set name [dict get $plan name]
    set rails [dict get $plan rails]
    set crossings [dict get $plan crossings]
    set nets {}
    foreach pad [dict get $plan pads] {
        set reach pad
        if {[dict get $pad wide]} {
            lappend reach wide
        } elseif {[dict get $pad wide_n]} {
            lappend reach wide_n
        }
        dict lappend nets [dict get $pad net] [dict create kind pad x [dict get $pad cx] reach $reach pad $pad]
    }
    dict for {net crossing} $crossings {
        dict lappend nets $net [dict create kind cross x [expr {[dict get $crossing x0] + [r licon_half]}] \
            reach {cross} crossing $crossing]
    }
    foreach row {p n} {
        foreach region [dict get $plan regions $row] {
            set net [dict get $region net]
            if {$net in $rails} {
                continue
            }
            if {[dict exists $crossings $net]} {
                set crossing [dict get $crossings $net]
                if {[dict get $crossing $row x0] == [dict get $region x0]} {
                    continue
                }
            }
            dict lappend nets $net [dict create kind region x [expr {[dict get $region c0] + [r licon_half]}] \
                reach [list $row] region $region row $row]
        }
    }

    set tracks [dict get $plan template tracks]
    set segments {}
    dict for {net parts} $nets {
        if {[llength $parts] < 2} {
            continue
        }
        set reach [lmap part $parts {dict get $part reach}]
        set single 0
        foreach track $tracks {
            if {[track_reaches $track $reach]} {
                set single 1
            }
        }
        if {$single} {
            lappend segments [segment $net [llength $segments] $parts]
            continue
        }
        set hub ""
        foreach part $parts {
            if {[dict get $part kind] eq "cross"} {
                set hub $part
            }
        }
        if {$hub eq ""} {
            fail "cell $name: net $net has n and p diffusions but no column where they meet"
        }
        # spokes from the crossing; parts that one track reaches together
        # share a spoke, so that the net takes no two vias at the crossing
        set spokes {}
        foreach part $parts {
            if {$part eq $hub} {
                continue
            }
            set placed 0
            for {set k 0} {$k < [llength $spokes]} {incr k} {
                set together [concat [lindex $spokes $k] [list $part]]
                set reach [lmap member $together {dict get $member reach}]
                foreach track $tracks {
                    if {!$placed && [track_reaches $track $reach]} {
                        lset spokes $k $together
                        set placed 1
                    }
                }
            }
            if {!$placed} {
                lappend spokes [list $hub $part]
            }
        }
        foreach spoke $spokes {
            lappend segments [segment $net [llength $segments] $spoke]
        }
    }
    return $segments
}

# via pads of neighbouring tracks must not meet
proc otkeep::check_vias {name vias} {
    foreach first $vias {
        foreach second $vias {
            lassign $first y1 x1 n1
            lassign $second y2 x2 n2
            if {$y1 >= $y2} {
                continue
            }
            if {$n1 eq $n2} {
                # met1 of one net merges, but its mcons keep their spacing
                set reach [expr {2 * [r licon_half] + [r mcon_space]}]
                if {$y2 - $y1 < $reach && abs($x2 - $x1) < $reach} {
                    fail "cell $name: vias of $n1 at x [um $x1] and [um $x2] um crowd each other on neighbouring tracks"
                }
                continue
            }
            if {$y2 - $y1 < 2 * [r via_half_y] + [r met_space] && abs($x2 - $x1) < 2 * [r via_half_x] + [r met_space]} {
                fail "cell $name: vias of $n1 and $n2 at x [um $x1] and [um $x2] um crowd each other on neighbouring tracks"
            }
        }
    }
}

# rails, wells, and mask hints for implants and the marker over the whole width
proc otkeep::plan_rails_wells {plan} {
    set template [dict get $plan template]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set shapes [dict get $plan shapes]

    set rail_half [expr {[nm [dict get $template rails width]] / 2}]
    set li_half [nm [dict get $template rails li_half]]
    set pitch [nm [dict get $template rails mcon_pitch]]
    set offset [nm [dict get $template rails mcon_offset]]
    foreach y [list 0 $height] {
        lappend shapes [rect metal1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]]
        lappend shapes [rect locali 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]]
        for {set x $offset} {$x + [r licon_half] <= $width} {incr x $pitch} {
            lappend shapes [rect viali [expr {$x - [r licon_half]}] [expr {$y - [r licon_half]}] \
                [expr {$x + [r licon_half]}] [expr {$y + [r licon_half]}]]
        }
    }

    set overhang [nm [dict get $template nwell overhang]]
    lappend shapes [rect nwell [expr {-$overhang}] [nm [dict get $template nwell y0]] \
        [expr {$width + $overhang}] [nm [dict get $template nwell y1]]]
    lappend shapes [rect pwell 0 [nm [dict get $template pwell y0]] $width [nm [dict get $template pwell y1]]]

    set hints {}
    foreach {implant span} [dict get $template implants] {
        lassign $span y0 y1
        dict set hints [string toupper $implant] [list 0 [nm $y0] $width [nm $y1]]
    }
    if {[dict size [dict get $template marker]] > 0} {
        dict set hints STDCELL [list 0 0 $width $height]
    }

    set well_cut [list [expr {-2 * $overhang}] [expr {-$height}] [expr {$width + 2 * $overhang}] \
        [nm [dict get $template nwell y0]]]
    return [dict replace $plan shapes $shapes hints $hints well_cut $well_cut]
}

# labels: ports in the kit's alphabetical order, then the state nodes
proc otkeep::plan_labels {plan} {
    set template [dict get $plan template]
    set frame [dict get $plan frame]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set pads [dict get $plan pads]
    set crossings [dict get $plan crossings]
    set regions [dict get $plan regions]
    set rail_half [expr {[nm [dict get $template rails width]] / 2}]
    set li_half [nm [dict get $template rails li_half]]
    set offset [nm [dict get $template rails mcon_offset]]

    set labels {}
    set pins [dict get $plan cell pins]
    set index 0
    foreach pin [lsort [dict keys $pins]] {
        incr index
        set info [dict get $pins $pin]
        set use [dict get $info use]
        switch $use {
            power {
                set box [list metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]]
            }
            ground {
                set box [list metal1 0 [expr {-$rail_half}] $width $rail_half]
            }
            nwell {
                set box [list nwell $offset [expr {$height - $li_half}] [expr {$offset + 2 * [r licon_half]}] [expr {$height + $li_half}]]
            }
            pwell {
                set box [list pwell $offset [expr {-$li_half}] [expr {$offset + 2 * [r licon_half]}] $li_half]
            }
            default {
                set box [net_li_box $pin $pads $crossings $regions $frame]
            }
        }
        lappend labels [dict create text $pin box $box port $index \
            direction [dict get $info direction] use $use]
    }
    foreach node [dict get $plan cell state] {
        lappend labels [dict create text $node box [net_li_box $node $pads $crossings $regions $frame] port 0]
    }
    return [dict replace $plan labels $labels]
}

proc otkeep::segment {net count parts} {
    set xs [lmap part $parts {dict get $part x}]
    return [dict create id $net.$count net $net parts $parts \
        x0 [expr {[tcl::mathfunc::min {*}$xs] - [r via_half_x]}] \
        x1 [expr {[tcl::mathfunc::max {*}$xs] + [r via_half_x]}] \
        reach [lmap part $parts {dict get $part reach}]]
}

# a li1 rectangle on a net, for its label
proc otkeep::net_li_box {net pads crossings regions frame} {
    if {[dict exists $crossings $net]} {
        set crossing [dict get $crossings $net]
        return [list locali [dict get $crossing x0] [dict get $crossing y0] [dict get $crossing x1] [dict get $crossing y1]]
    }
    foreach pad $pads {
        if {[dict get $pad net] eq $net} {
            set cx [dict get $pad cx]
            return [list locali [expr {$cx - [r licon_half]}] [dict get $frame pad0] \
                [expr {$cx + [r licon_half]}] [dict get $frame pad1]]
        }
    }
    foreach row {p n} {
        foreach region [dict get $regions $row] {
            if {[dict get $region net] eq $net} {
                return [list locali [dict get $region c0] [dict get $region ly0] \
                    [dict get $region c1] [dict get $region ly1]]
            }
        }
    }
    fail "net $net has no li1 to carry its label"
}

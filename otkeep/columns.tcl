# column placement: the fingers of each row in order, and the sweep that
# sets the left edge of every gate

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
# and ground nets. align maps a finger to the finger of the other row whose
# column it shares: each waits until the other is next, then the two pair.
proc otkeep::sweep {sequences extra frame {rails {}} {align {}}} {
    set gx {}
    set pairs {}
    set index {p 0 n 0}
    set left [dict get $frame left]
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
                set x [expr {$left + [r diff_end]}]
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
            # the other row goes on alone until an aligned finger is next,
            # or where the other row's next finger of this device ends on the
            # signal net that this one's diffusion ends on, so that they pair
            set held [aligned_row $align $fp $fn]
            set alone ""
            if {$held in {p n}} {
                set alone [expr {$held eq "p" ? "n" : "p"}]
            } elseif {$held eq ""} {
                set alone [early_pair $sequences $index $fp $fn $rails]
            }
            if {$alone ne ""} {
                lassign [dict get $next $alone] finger x
                dict set gx [dict get $finger id] $x
                dict incr index $alone
                continue
            }
            if {$held eq "pair" || [dict get $fp gate] eq [dict get $fn gate]} {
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
    dict for {id other} $align {
        if {[list $id $other] ni $pairs && [list $other $id] ni $pairs} {
            fail "finger $id shares no column with $other: the fingers before them do not line up"
        }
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

# For the next finger of each row: "pair" where one is aligned to the other,
# the row whose next finger waits for a later finger of the other row, or "".
proc otkeep::aligned_row {align fp fn} {
    set p [dict get $fp id]
    set n [dict get $fn id]
    foreach {row id other} [list p $p $n n $n $p] {
        if {[dict exists $align $id]} {
            if {[dict get $align $id] eq $other} {
                return pair
            }
            return $row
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

# li1 span of a finger's contact
proc otkeep::contact_span {w row frame height} {
    set yc [finger_yc $w $row $frame]
    set half [expr {$height / 2}]
    return [list [expr {$yc - $half}] [expr {$yc + $half}]]
}

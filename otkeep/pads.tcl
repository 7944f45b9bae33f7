# pad placement: one gate contact pad per gate group in the channel, in its
# column where the poly, crossings and pads placed before leave room, else on
# a poly bar to the left or right of its gate, else a push of the group

# Places one pad per gate group in the channel. Returns {ok PADS} or, where
# a pad has no room, {push FINGER NM}: the sweep then moves that finger right.
proc otkeep::place_pads {groups crossings pins frame {channel {}}} {
    set pads {}
    set ng [llength $groups]
    for {set i 0} {$i < $ng} {incr i} {
        set group [lindex $groups $i]
        set net [dict get $group net]
        set x0 [dict get $group x0]
        set x1 [dict get $group x1]

        set push [poly_push $group [lrange $groups [expr {$i + 1}] end]]
        if {$push ne ""} {
            return [list push {*}$push]
        }
        set range [pad_range $group]
        set lo [dict get $range lo]
        set hi [dict get $range hi]
        set preferred [grid_preference $net $lo $hi $pins $frame]
        set landing [input_landing $net $pins]
        set crossing_clear [crossing_clear $landing]
        set forbidden [pad_forbidden $group $groups $crossings $pads $crossing_clear]
        foreach wire $channel {
            # the li1 of a net that runs in the channel, and its risers
            set clear [expr {[r li_space] + [r licon_half]}]
            lappend forbidden [list [expr {[dict get $wire x0] - $clear}] \
                [expr {[dict get $wire x1] + $clear}] [dict get $wire x0]]
        }

        set best [pad_in_column $lo $hi $preferred $forbidden]
        set bar ""
        if {$best eq ""} {
            set best [bar_left $group $groups $crossings $pads $forbidden $landing $crossing_clear $lo $frame]
            if {$best ne ""} {
                set bar [list $best $x1]
            }
        }
        if {$best eq ""} {
            set best [bar_right $group $groups $crossings $forbidden $landing $crossing_clear $hi]
            if {$best ne ""} {
                set bar [list $x0 $best]
            }
        }
        if {$best eq ""} {
            return [list push [leftmost $group] [group_push $forbidden $x0 $hi]]
        }
        lappend pads [dict create group [dict get $group id] net $net cx $best \
            wide [expr {[llength [dict get $range wide]] > 0}] \
            wide_n [expr {[llength [dict get $range wide_n]] > 0}] \
            fingers [dict get $group fingers] bar $bar \
            poly_x1 [expr {max($best + [r pad_half_x], $x1)}]]
    }
    return [list ok $pads]
}

# Poly of the groups on the right shares the channel height with every pad:
# {FINGER NM} to move the first group nearer than the poly space, or "".
proc otkeep::poly_push {group later} {
    set x1 [dict get $group x1]
    foreach other $later {
        set gap [expr {[dict get $other x0] - $x1}]
        if {$gap < [r poly_space]} {
            return [list [leftmost $other] [expr {[r poly_space] - $gap}]]
        }
    }
    return ""
}

# The range of a pad's centre over its group, as lo, hi and the group's wide
# and wide_n spans: where both rows have a long gate the pad climbs to the p
# tracks, and takes the span of the long gates.
proc otkeep::pad_range {group} {
    set x0 [dict get $group x0]
    set x1 [dict get $group x1]
    if {$x1 - $x0 >= 2 * [r pad_half_x]} {
        set lo [expr {$x0 + [r pad_half_x]}]
        set hi [expr {$x1 - [r pad_half_x]}]
    } else {
        set lo [expr {$x1 - [r pad_half_x]}]
        set hi [expr {$x0 + [r pad_half_x]}]
    }
    set wide [dict get $group wide]
    set wide_n [expr {[llength $wide] > 0 ? {} : [dict get $group wide_n]}]
    foreach spans [list $wide $wide_n] {
        if {[llength $spans] > 0} {
            lassign [lindex $spans 0] lo hi
        }
    }
    return [dict create lo $lo hi $hi wide $wide wide_n $wide_n]
}

# The preferred pad centre: the middle of its range, or for a pin the site
# grid point nearest to it where the range allows.
proc otkeep::grid_preference {net lo hi pins frame} {
    set preferred [expr {($lo + $hi) / 2 / 5 * 5}]
    if {[dict exists $pins $net]} {
        set pitch [dict get $frame pin_pitch]
        set offset [dict get $frame pin_offset]
        set k [expr {round(double($preferred - $offset) / $pitch)}]
        set grid [expr {$offset + $k * $pitch}]
        if {$grid >= $lo && $grid <= $hi} {
            set preferred $grid
        }
    }
    return $preferred
}

# Whether the pad is an input pin's, which keeps its landing clear of the via
# that each other net's crossing takes up to its track: the router's mcon
# where pins are on li1, the pin's own met1 pad where they are on met1.
proc otkeep::input_landing {net pins} {
    return [expr {[dict exists $pins $net] && [dict get $pins $net direction] eq "input"}]
}

# the clearance of a pad centre from another net's crossing
proc otkeep::crossing_clear {landing} {
    if {$landing} {
        return [expr {2 * [r via_half_x] + [r met_space] - [r licon_half]}]
    }
    return [expr {[r li_space] + [r licon_half]}]
}

# Forbidden open intervals of the pad centre, each {FROM TO OWNER} with its
# owner's left end: the poly of other groups, the crossings of other nets,
# and the pads and bars placed before.
proc otkeep::pad_forbidden {group groups crossings pads crossing_clear} {
    set net [dict get $group net]
    set forbidden {}
    foreach other $groups {
        if {[dict get $other id] eq [dict get $group id]} {
            continue
        }
        set clear [expr {[r poly_space] + [r pad_half_x]}]
        lappend forbidden [list [expr {[dict get $other x0] - $clear}] \
            [expr {[dict get $other x1] + $clear}] [dict get $other x0]]
    }
    dict for {cnet crossing} $crossings {
        if {$cnet eq $net} {
            continue
        }
        lappend forbidden [list [expr {[dict get $crossing x0] - $crossing_clear}] \
            [expr {[dict get $crossing x1] + $crossing_clear}] [dict get $crossing x0]]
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
    return $forbidden
}

# the ends of the forbidden intervals, where a free centre nearest a bound lies
proc otkeep::interval_ends {forbidden} {
    set ends {}
    foreach interval $forbidden {
        lappend ends [lindex $interval 0] [lindex $interval 1]
    }
    return $ends
}

# the free centre within lo and hi nearest the preferred one, or ""
proc otkeep::pad_in_column {lo hi preferred forbidden} {
    set best ""
    foreach candidate [concat [list $preferred $lo $hi] [interval_ends $forbidden]] {
        if {$candidate < $lo || $candidate > $hi || ![pad_free $candidate $forbidden]} {
            continue
        }
        if {$best eq "" || abs($candidate - $preferred) < abs($best - $preferred)} {
            set best $candidate
        }
    }
    return $best
}

# Where its column has no room, a pad may sit left of its gate on a poly bar
# through the channel, as near the gate as the poly and pads on the left
# allow; li1 crosses the bar freely. Returns the centre or "".
proc otkeep::bar_left {group groups crossings pads forbidden landing crossing_clear lo frame} {
    set net [dict get $group net]
    set x0 [dict get $group x0]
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
    # an input pad's bar does not pass under another net's crossing, whose
    # wire would then run over the pin
    if {$landing} {
        dict for {cnet crossing} $crossings {
            if {$cnet ne $net && [dict get $crossing x1] <= $x0} {
                set limit [expr {max($limit, [dict get $crossing x1] + $crossing_clear)}]
            }
        }
    }
    set limit [expr {($limit + 4) / 5 * 5}]
    set best ""
    foreach candidate [concat [list $limit] [interval_ends $forbidden]] {
        if {$candidate < $limit || $candidate >= $lo || ![pad_free $candidate $forbidden]} {
            continue
        }
        if {$best eq "" || $candidate > $best} {
            set best $candidate
        }
    }
    return $best
}

# Else right of its gate, where no group or crossing on the right is in the
# way; the nearest free place is taken. Returns the centre or "".
proc otkeep::bar_right {group groups crossings forbidden landing crossing_clear hi} {
    set net [dict get $group net]
    set x1 [dict get $group x1]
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
    set best ""
    foreach candidate [concat [list [expr {($hi + 5) / 5 * 5}]] [interval_ends $forbidden]] {
        if {$candidate <= $hi || ($limit ne "" && $candidate > $limit) || ![pad_free $candidate $forbidden]} {
            continue
        }
        if {$best eq "" || $candidate < $best} {
            set best $candidate
        }
    }
    return $best
}

# a group with no place for its pad moves just clear of the furthest
# blocker on its left
proc otkeep::group_push {forbidden x0 hi} {
    set push 0
    foreach interval $forbidden {
        lassign $interval a b owner
        if {$owner < $x0 && $b > $hi} {
            set push [expr {max($push, $b - $hi)}]
        }
    }
    return [expr {max(5, ($push + 4) / 5 * 5)}]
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

# left-edge assignment of horizontal wires to a template's tracks
#
# A segment is a dict: id, net, x0, x1 (nm, drawn extent) and reach, one list
# of access classes (n, p, pad, cross, wide, wide_n) for each thing that it joins. A
# track serves the segment when each of those things has a class in the
# track's own reach list.
# blocked maps a track name to {x0 x1 net} intervals already taken there.

namespace eval otkeep {
    variable layer_space {li1 170 met1 140}
}

proc otkeep::track_reaches {track reach} {
    foreach classes $reach {
        set found 0
        foreach class $classes {
            if {$class in [dict get $track reach]} {
                set found 1
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

proc otkeep::track_free {taken x0 x1 net space} {
    foreach interval $taken {
        lassign $interval t0 t1 owner
        if {$owner eq $net} {
            continue
        }
        if {$x0 < $t1 + $space && $t0 < $x1 + $space} {
            return 0
        }
    }
    return 1
}

# Returns a dict from segment id to track name, or stops with an error that
# names the cell, the template and the number of tracks the cell needs.
proc otkeep::assign_tracks {cell_name template segments {blocked {}}} {
    variable layer_space
    set tracks [dict get $template tracks]
    set listed [llength $tracks]

    # tracks beyond the listed ones reach everything and only count the need
    set spare {}
    for {set i 0} {$i < [llength $segments]} {incr i} {
        lappend spare [dict create name spare$i layer met1 y 0 reach {n p pad cross wide wide_n}]
    }

    # segments that reach fewer tracks choose first, each group by left edge
    set keyed {}
    foreach segment $segments {
        set choices 0
        foreach track $tracks {
            incr choices [track_reaches $track [dict get $segment reach]]
        }
        lappend keyed [list $choices [dict get $segment x0] [dict get $segment id] $segment]
    }
    set order {}
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 [lsort -index 2 $keyed]]] {
        lappend order [lindex $entry 3]
    }

    set taken $blocked
    set result {}
    set spare_used {}
    foreach segment $order {
        set net [dict get $segment net]
        set x0 [dict get $segment x0]
        set x1 [dict get $segment x1]
        set reach [dict get $segment reach]
        set chosen ""
        foreach track [concat $tracks $spare] {
            set name [dict get $track name]
            if {![track_reaches $track $reach]} {
                continue
            }
            set here [expr {[dict exists $taken $name] ? [dict get $taken $name] : {}}]
            set space [dict get $layer_space [dict get $track layer]]
            if {[track_free $here $x0 $x1 $net $space]} {
                set chosen $name
                break
            }
        }
        dict lappend taken $chosen [list $x0 $x1 $net]
        dict set result [dict get $segment id] $chosen
        if {[string match spare* $chosen]} {
            dict set spare_used $chosen 1
        }
    }

    if {[dict size $spare_used] > 0} {
        set needed [expr {$listed + [dict size $spare_used]}]
        fail "cell $cell_name needs $needed horizontal tracks, template [dict get $template name] lists $listed"
    }
    return $result
}

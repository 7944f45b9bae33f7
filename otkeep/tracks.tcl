# left-edge assignment of horizontal wires to a template's tracks
#
# A segment is a dict: id, net, x0, x1 (nm, drawn extent) and reach, one list
# of access classes (n, p, pad, cross, wide, wide_n) for each thing that it joins. A
# track serves the segment when each of those things has a class in the
# track's own reach list.
# blocked maps a track name to {x0 x1 net} intervals already taken there.
# A track with via_y takes its vias at that height and climbs to its own
# height in a met1 stub, which also takes room on the tracks it passes.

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

# the intervals that a segment takes on a track: its wire there, and where
# the track has via_y, a stub at each part on every met1 track from via_y up
proc otkeep::segment_claims {segment track tracks} {
    # a li1 wire ends at its contacts, a met1 wire at its via pads
    set inset [expr {[dict get $track layer] eq "li1" ? [r via_half_x] - [r licon_half] : 0}]
    set claims [list [list [dict get $track name] [expr {[dict get $segment x0] + $inset}] \
        [expr {[dict get $segment x1] - $inset}]]]
    if {![dict exists $track via_y]} {
        return $claims
    }
    if {![dict exists $segment parts]} {
        fail "segment [dict get $segment id] has no parts for the stubs of track [dict get $track name]"
    }
    set y0 [nm [dict get $track via_y]]
    set y1 [nm [dict get $track y]]
    foreach other $tracks {
        set y [nm [dict get $other y]]
        if {[dict get $other layer] ne "met1" || $y < min($y0, $y1) || $y > max($y0, $y1) || $y == $y1} {
            continue
        }
        foreach part [dict get $segment parts] {
            set x [dict get $part x]
            lappend claims [list [dict get $other name] [expr {$x - [r via_half_x]}] [expr {$x + [r via_half_x]}]]
        }
    }
    return $claims
}

# intervals of taken that a wire from x0 to x1 of net would come too near
proc otkeep::track_conflicts {taken x0 x1 net space} {
    set conflicts {}
    foreach interval $taken {
        lassign $interval t0 t1 owner
        if {$owner eq $net} {
            continue
        }
        if {$x0 < $t1 + $space && $t0 < $x1 + $space} {
            lappend conflicts $interval
        }
    }
    return $conflicts
}

# The router lands on an input pin with an mcon on the pin's li1 pad, its
# met1 turned either way, and needs the met1 spacing around that. Where pins
# are on met1, the same mcon and a met1 pad of that size are the pin. Each
# met1 track whose via pads would come nearer is blocked over the pad for
# every other net, as {x0 x1 net pin}.
proc otkeep::pin_landings {template pads pins frame} {
    variable layer_space
    set blocked {}
    set reach [r via_half_x]
    set pad_y [dict get $frame pad_y]
    set space [dict get $layer_space met1]
    foreach track [dict get $template tracks] {
        if {[dict get $track layer] ne "met1"} {
            continue
        }
        set y [nm [dict get $track y]]
        set half [expr {[dict exists $track via_y] ? [r wire_half] : [r via_half_y]}]
        if {$y + $half <= $pad_y - $reach - $space || $y - $half >= $pad_y + $reach + $space} {
            continue
        }
        set taken {}
        foreach pad $pads {
            set net [dict get $pad net]
            if {![dict exists $pins $net] || [dict get $pins $net direction] ne "input"} {
                continue
            }
            set cx [dict get $pad cx]
            lappend taken [list [expr {$cx - $reach}] [expr {$cx + $reach}] $net $net]
        }
        if {[llength $taken] > 0} {
            dict set blocked [dict get $track name] $taken
        }
    }
    return $blocked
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
    set landing_hits {}
    foreach segment $order {
        set net [dict get $segment net]
        set x0 [dict get $segment x0]
        set x1 [dict get $segment x1]
        set reach [dict get $segment reach]
        set chosen ""
        set hits {}
        foreach track [concat $tracks $spare] {
            set name [dict get $track name]
            if {![track_reaches $track $reach]} {
                continue
            }
            set claims [segment_claims $segment $track $tracks]
            set conflicts {}
            foreach claim $claims {
                lassign $claim on c0 c1
                set here [expr {[dict exists $taken $on] ? [dict get $taken $on] : {}}]
                set space [dict get $layer_space [track_layer $tracks $on [dict get $track layer]]]
                lappend conflicts {*}[track_conflicts $here $c0 $c1 $net $space]
            }
            if {[llength $conflicts] == 0} {
                set chosen $name
                break
            }
            foreach conflict $conflicts {
                if {[llength $conflict] > 3} {
                    lappend hits [list $net [lindex $conflict 3]]
                }
            }
        }
        foreach claim $claims {
            lassign $claim on c0 c1
            dict lappend taken $on [list $c0 $c1 $net]
        }
        dict set result [dict get $segment id] $chosen
        if {[string match spare* $chosen]} {
            dict set spare_used $chosen 1
            lappend landing_hits {*}$hits
        }
    }

    if {[dict size $spare_used] > 0} {
        if {[llength $landing_hits] > 0} {
            lassign [lindex $landing_hits 0] net pin
            fail "cell $cell_name: net $net would cross the landing of pin $pin on every track that reaches it in template [dict get $template name]"
        }
        set needed [expr {$listed + [dict size $spare_used]}]
        fail "cell $cell_name needs $needed horizontal tracks, template [dict get $template name] lists $listed"
    }
    return $result
}

proc otkeep::track_layer {tracks name default} {
    foreach track $tracks {
        if {[dict get $track name] eq $name} {
            return [dict get $track layer]
        }
    }
    return $default
}

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common fold tracks frame columns groups pads plan} {
    source [file join $root otkeep $part.tcl]
}
set hd272 [otkeep::load_template [file join $root templates hd272.tcl]]

# count overlapping segments that any track reaches
proc overlapping {count {net_prefix n}} {
    set segments {}
    for {set i 0} {$i < $count} {incr i} {
        lappend segments [dict create id s$i net $net_prefix$i x0 [expr {100 * $i}] x1 [expr {1000 + 100 * $i}] \
            reach {{cross} {cross}}]
    }
    return $segments
}

# design review R2: one track more than listed
test tracks-1.1 {as many overlapping segments as tracks are placed} -body {
    dict size [otkeep::assign_tracks demo $hd272 [overlapping 5]]
} -result 5

test tracks-1.2 {one segment more than the tracks that reach it is refused with cell, template and count} -body {
    otkeep::assign_tracks demo $hd272 [overlapping 6]
} -returnCodes error -result {cell demo needs 7 horizontal tracks, template hd272 lists 6}

test tracks-1.3 {th22_1 without its second p-row track is refused} -body {
    set cell [otkeep::load_cell [file join $root cells th22_1.tcl]]
    set tracks [lsearch -all -inline -not -index 1 [dict get $hd272 tracks] m1_221]
    otkeep::plan $cell [dict replace $hd272 name hd272_five tracks $tracks]
} -returnCodes error -result {cell th22_1 needs 6 horizontal tracks, template hd272_five lists 5}

test tracks-1.4 {th22_1 fits the listed tracks of hd272} -body {
    set cell [otkeep::load_cell [file join $root cells th22_1.tcl]]
    dict get [otkeep::plan $cell $hd272] width
} -result 5060

# left edge
test tracks-2.1 {segments of one net may share a track} -body {
    set segments [overlapping 6 same]
    foreach i {0 1 2 3 4 5} {
        lset segments $i [dict replace [lindex $segments $i] net zn]
    }
    lsort -unique [dict values [otkeep::assign_tracks demo $hd272 $segments]]
} -result ch_li

test tracks-2.2 {segments apart by the met1 space share a track} -body {
    set a [dict create id a net x x0 0 x1 1000 reach {{n} {n}}]
    set b [dict create id b net y x0 1140 x1 2000 reach {{n} {n}}]
    otkeep::assign_tracks demo $hd272 [list $a $b]
} -result {a m1_051 b m1_051}

test tracks-2.3 {segments closer than the met1 space need two tracks} -body {
    set a [dict create id a net x x0 0 x1 1000 reach {{n} {n}}]
    set b [dict create id b net y x0 1135 x1 2000 reach {{n} {n}}]
    otkeep::assign_tracks demo $hd272 [list $a $b]
} -returnCodes error -result {cell demo needs 7 horizontal tracks, template hd272 lists 6}

test tracks-2.4 {the answer does not depend on the order of the segments} -body {
    set segments [overlapping 5]
    set forward [otkeep::assign_tracks demo $hd272 $segments]
    set backward [otkeep::assign_tracks demo $hd272 [lreverse $segments]]
    expr {[lsort -stride 2 $forward] eq [lsort -stride 2 $backward]}
} -result 1

test tracks-2.5 {a segment that reaches fewer tracks chooses first} -body {
    set wide [dict create id a net x x0 0 x1 1000 reach {{cross} {cross}}]
    set narrow [dict create id b net y x0 500 x1 1500 reach {{pad} {cross}}]
    otkeep::assign_tracks demo $hd272 [list $wide $narrow]
} -result {b ch_li a m1_051}

test tracks-2.6 {li1 in the channel blocks the li1 track for other nets} -body {
    set segment [dict create id a net x x0 0 x1 1000 reach {{pad} {pad}}]
    otkeep::assign_tracks demo $hd272 [list $segment] {ch_li {{400 570 y}}}
} -result {a m1_119}

test tracks-2.7 {a segment without its ends is refused} -body {
    otkeep::assign_tracks demo $hd272 [list [dict create id a net x x0 0 reach {{n}}]]
} -returnCodes error -match glob -result {*x1*}

# pin landings: cell met1 keeps clear of the pads of input pins on li1
set frame [otkeep::frame $hd272]
set pins {A {direction input use signal} Z {direction output use signal}}
proc pad {net cx} {
    return [dict create net $net cx $cx]
}
proc pad_part {x} {
    return [dict create kind pad x $x reach pad]
}
proc pad_segment {id net xs} {
    return [dict replace [otkeep::segment $net 0 [lmap x $xs {pad_part $x}]] id $id]
}

test tracks-3.1 {an input pad blocks the channel met1 track and no other} -body {
    otkeep::pin_landings $hd272 [list [pad A 2000] [pad Z 3000] [pad zn 4000]] $pins $frame
} -result {m1_119 {{1855 2145 A A}}}

test tracks-3.2 {an input pin on met1 blocks the channel met1 track over its pad, and the pad-only track above it is free} -body {
    set relaxed [otkeep::load_template [file join $root templates relaxed333.tcl]]
    otkeep::pin_landings $relaxed [list [pad A 2000]] $pins [otkeep::frame $relaxed]
} -result {m1_149 {{1855 2145 A A}}}

test tracks-3.3 {a wire that ends the met1 space from a landing passes, 5 nm nearer it does not} -body {
    set blocked [otkeep::pin_landings $hd272 [list [pad A 2000]] $pins $frame]
    dict lappend blocked ch_li {0 4000 y}
    set found {}
    foreach x1 {1715 1720} {
        set segment [dict create id s net x x0 0 x1 $x1 reach {{pad} {cross}}]
        lappend found [catch {otkeep::assign_tracks demo $hd272 [list $segment] $blocked} message] $message
    }
    set found
} -result {0 {s m1_119} 1 {cell demo: net x would cross the landing of pin A on every track that reaches it in template hd272}}

test tracks-3.4 {a landing on either side of a wire blocks it alike} -body {
    set found {}
    foreach cx {1000 3000} {
        set blocked [otkeep::pin_landings $hd272 [list [pad A $cx]] $pins $frame]
        dict lappend blocked ch_li {0 4000 y}
        set segment [dict create id s net x x0 1430 x1 2570 reach {{pad} {cross}}]
        lappend found [catch {otkeep::assign_tracks demo $hd272 [list $segment] $blocked} message] $message
    }
    set found
} -result {0 {s m1_119} 0 {s m1_119}}

test tracks-3.5 {the pin's own wire may pass over its landing} -body {
    set blocked [otkeep::pin_landings $hd272 [list [pad A 2000]] $pins $frame]
    dict lappend blocked ch_li {0 4000 y}
    otkeep::assign_tracks demo $hd272 [list [pad_segment s A {1000 3000}]] $blocked
} -result {s m1_119}

test tracks-3.6 {a pad wire that would cross another pin's landing climbs to the upper channel track} -body {
    set blocked [otkeep::pin_landings $hd272 [list [pad B 2000]] {B {direction input use signal}} $frame]
    dict lappend blocked ch_li {0 4000 y}
    otkeep::assign_tracks demo $hd272 [list [pad_segment s A {1000 3000}]] $blocked
} -result {s m1_153}

test tracks-3.7 {a wire that no track can carry past a landing is refused with the pin and the net} -body {
    set blocked [otkeep::pin_landings $hd272 [list [pad B 2000]] {B {direction input use signal}} $frame]
    dict lappend blocked ch_li {0 4000 y}
    set segment [dict create id s net st x0 1000 x1 3000 reach {{pad} {cross}}]
    otkeep::assign_tracks demo $hd272 [list $segment] $blocked
} -returnCodes error -result {cell demo: net st would cross the landing of pin B on every track that reaches it in template hd272}

# stubs of the upper channel track
test tracks-4.1 {a stub keeps the met1 space from another net on the channel track, 5 nm nearer it does not} -body {
    set found {}
    foreach t0 {1285 1280} {
        set blocked [dict create ch_li {{0 4000 y}} m1_119 [list [list $t0 2500 other]]]
        lappend found [catch {otkeep::assign_tracks demo $hd272 [list [pad_segment s A {1000 3000}]] $blocked} message] $message
    }
    set found
} -result {0 {s m1_153} 1 {cell demo needs 7 horizontal tracks, template hd272 lists 6}}

test tracks-4.2 {a segment on a stub track without its parts is refused} -body {
    set track [lsearch -inline -index 1 [dict get $hd272 tracks] m1_153]
    otkeep::segment_claims [dict create id s x0 0 x1 1000] $track [dict get $hd272 tracks]
} -returnCodes error -result {segment s has no parts for the stubs of track m1_153}

test tracks-4.3 {stubs of a segment are claimed on the channel track only} -body {
    set track [lsearch -inline -index 1 [dict get $hd272 tracks] m1_153]
    otkeep::segment_claims [pad_segment s A {1000 3000}] $track [dict get $hd272 tracks]
} -result {{m1_153 855 3145} {m1_119 855 1145} {m1_119 2855 3145}}

# the four cells
proc full_plan {cell template} {
    return [otkeep::plan_stages $cell $template tracks]
}

# other nets' met1 within the met1 space of a landing, as "pin net"
proc landing_intruders {plan} {
    set pins [dict get $plan cell pins]
    set pad_y [dict get $plan frame pad_y]
    set found {}
    foreach pad [dict get $plan pads] {
        set pin [dict get $pad net]
        if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "input"} {
            continue
        }
        set cx [dict get $pad cx]
        foreach wire [dict get $plan wires] {
            lassign $wire net - x0 y0 x1 y1
            if {$net ne $pin && $x0 < $cx + 285 && $x1 > $cx - 285 && $y0 < $pad_y + 285 && $y1 > $pad_y - 285} {
                lappend found "$pin $net"
            }
        }
    }
    return [lsort -unique $found]
}

test tracks-5.1 {no met1 of another net comes within the met1 space of an input pad's landing} -body {
    lmap name {th22_1 th22r0_1 th22r1_1 th23_1} {
        list $name [landing_intruders [full_plan [otkeep::load_cell [file join $root cells $name.tcl]] $hd272]]
    }
} -result {{th22_1 {}} {th22r0_1 {}} {th22r1_1 {}} {th23_1 {}}}

test tracks-5.2 {without the landings the wire of A in th23_1 runs over B and C} -body {
    set cell [otkeep::load_cell [file join $root cells th23_1.tcl]]
    rename otkeep::pin_landings saved_landings
    proc otkeep::pin_landings {args} { return {} }
    try {
        landing_intruders [full_plan $cell $hd272]
    } finally {
        rename otkeep::pin_landings {}
        rename saved_landings otkeep::pin_landings
    }
} -result {{B A} {C A}}

# a li1 wire ends at its contacts, a met1 wire at its via pads
test tracks-6.1 {on li1 a segment claims its contacts only, on met1 its via pads} -body {
    set segment [dict create id a net t x0 855 x1 3285 parts {} reach {{cross} {pad}}]
    set tracks [dict get $hd272 tracks]
    lmap name {ch_li m1_119} {
        set track [lsearch -inline -index 1 $tracks $name]
        lindex [otkeep::segment_claims $segment $track $tracks] 0
    }
} -result {{ch_li 915 3225} {m1_119 855 3285}}

test tracks-6.2 {li1 of another net 0.17 um from a contact leaves the li1 track free, 5 nm nearer it does not} -body {
    set found {}
    foreach at {3395 3390} {
        set segment [dict create id a net t x0 855 x1 3285 parts {} reach {{cross} {pad}}]
        lappend found [dict get [otkeep::assign_tracks demo $hd272 [list $segment] [list ch_li [list [list $at [expr {$at + 170}] q]]]] a]
    }
    set found
} -result {ch_li m1_119}

cleanupTests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common fold tracks plan} {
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

test tracks-1.2 {one segment more than tracks is refused with cell, template and count} -body {
    otkeep::assign_tracks demo $hd272 [overlapping 6]
} -returnCodes error -result {cell demo needs 6 horizontal tracks, template hd272 lists 5}

test tracks-1.3 {th22_1 with one track fewer is refused} -body {
    set cell [otkeep::load_cell [file join $root cells th22_1.tcl]]
    set four [dict replace $hd272 name hd272_four tracks [lrange [dict get $hd272 tracks] 0 end-1]]
    otkeep::plan $cell $four
} -returnCodes error -result {cell th22_1 needs 5 horizontal tracks, template hd272_four lists 4}

test tracks-1.4 {th22_1 fits the listed tracks of hd272} -body {
    set cell [otkeep::load_cell [file join $root cells th22_1.tcl]]
    dict get [otkeep::plan $cell $hd272] width
} -result 5980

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
} -returnCodes error -result {cell demo needs 6 horizontal tracks, template hd272 lists 5}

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

cleanupTests

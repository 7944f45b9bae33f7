package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common fold tracks plan} {
    source [file join $root otkeep $part.tcl]
}
set hd272 [otkeep::load_template [file join $root templates hd272.tcl]]
set frame [otkeep::frame $hd272]
set th22 [otkeep::load_cell [file join $root cells th22_1.tcl]]

proc finger {id w left right} {
    return [dict create id $id w $w left $left right $right row p l 150]
}

# one contact height along shared diffusion, whichever finger is narrower
test plan-1.1 {narrow finger second sets the contact height of both} -body {
    set heights [otkeep::chain_heights [dict create p [list [finger a 1000 x y] [finger b 420 y z]] n {}] $frame]
    list [dict get $heights a] [dict get $heights b]
} -result {300 300}

test plan-1.2 {narrow finger first sets the contact height of both} -body {
    set heights [otkeep::chain_heights [dict create p [list [finger a 420 x y] [finger b 1000 y z]] n {}] $frame]
    list [dict get $heights a] [dict get $heights b]
} -result {300 300}

test plan-1.3 {a break in the diffusion starts a new height} -body {
    set heights [otkeep::chain_heights [dict create p [list [finger a 420 x y] [finger b 1000 q z]] n {}] $frame]
    list [dict get $heights a] [dict get $heights b]
} -result {300 800}

test plan-1.4 {a contact height stays clear of the rail and the pads} -body {
    list [otkeep::contact_height 650 n $frame] [otkeep::contact_height 1000 p $frame]
} -result {370 800}

# finger order and orientation
test plan-2.1 {th22_1 p row shares diffusion up to the break before MPA} -body {
    set folds {}
    dict for {device info} [dict get $th22 devices] {
        dict set folds $device [otkeep::fold $th22 $device $hd272]
    }
    lmap finger [otkeep::orient_row $th22 $folds p] {
        list [dict get $finger id] [dict get $finger left] [dict get $finger right]
    }
} -result {{MPO.0 Z VPWR} {MPK.0 VPWR zn} {MPB.0 zn sp} {MPB.1 sp zn} {MPA.0 VPWR sp} {MPA.1 sp VPWR}}

# whole plan of th22_1
test plan-3.1 {th22_1 is thirteen sites wide} -body {
    expr {[dict get [otkeep::plan $th22 $hd272] width] / 460}
} -result 13

test plan-3.2 {every shape of th22_1 lies on the 5 nm grid} -body {
    set off 0
    foreach shape [dict get [otkeep::plan $th22 $hd272] shapes] {
        foreach value [lrange $shape 1 end] {
            if {$value % 5} {
                incr off
            }
        }
    }
    set off
} -result 0

test plan-3.3 {each port and the state node of th22_1 is labelled} -body {
    lsort [lmap label [dict get [otkeep::plan $th22 $hd272] labels] {dict get $label text}]
} -result {A B VGND VNB VPB VPWR Z zn}

cleanupTests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]
source [file join $root otkeep fold.tcl]

set base [source [file join $root cells th22_1.tcl]]
set hd272 [otkeep::load_template [file join $root templates hd272.tcl]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-fold-[pid]]
file delete -force $scratch
file mkdir $scratch

# fold one th22_1 device into hd272 after changing its entry
proc folded {device args} {
    global base hd272
    set cell $base
    foreach {key value} $args {
        dict set cell devices $device $key $value
    }
    set fold [otkeep::fold $cell $device $hd272]
    return [list [dict get $fold nf] [format %.3f [dict get $fold w]] [dict get $fold model]]
}

# widths of design review R3
test fold-1.1 {0.74 um nfet in two special fingers} -body {
    folded MNA w 0.74
} -result {2 0.370 sky130_fd_pr__special_nfet_01v8}

test fold-1.2 {0.84 um nfet in two plain fingers} -body {
    folded MNA w 0.84
} -result {2 0.420 sky130_fd_pr__nfet_01v8}

test fold-1.3 {0.70 um nfet refused, naming cell, device and widths} -body {
    folded MNA w 0.70
} -returnCodes error -match glob \
    -result {cell th22_1 device MNA *: no fold fits the hd272 row; tried 1 x 0.7 (over 0.65), 2 x 0.35 (under 0.36)}

test fold-1.4 {th22_1 reset pfet in two fingers} -body {
    folded MPA
} -result {2 1.000 sky130_fd_pr__pfet_01v8_hvt}

# either side of each row limit
test fold-2.1 {nfet at finger_max stays whole} -body {
    folded MNO w 0.65
} -result {1 0.650 sky130_fd_pr__nfet_01v8}

test fold-2.2 {nfet past finger_max has no fold} -body {
    folded MNO w 0.66
} -returnCodes error -match glob -result {cell th22_1 device MNO *tried 1 x 0.66 (over 0.65), 2 x 0.33 (under 0.36)}

test fold-2.3 {nfet fingers at finger_min} -body {
    folded MNA w 0.72
} -result {2 0.360 sky130_fd_pr__special_nfet_01v8}

test fold-2.4 {nfet fingers under finger_min refused} -body {
    folded MNA w 0.71
} -returnCodes error -match glob -result {cell th22_1 device MNA *2 x 0.355 (under 0.36)}

test fold-2.5 {nfet fingers at finger_preferred} -body {
    folded MNB w 0.84
} -result {2 0.420 sky130_fd_pr__nfet_01v8}

test fold-2.6 {nfet fingers under finger_preferred are special} -body {
    folded MNB w 0.83
} -result {2 0.415 sky130_fd_pr__special_nfet_01v8}

test fold-2.7 {pfet at finger_max stays whole} -body {
    folded MPO w 1.00
} -result {1 1.000 sky130_fd_pr__pfet_01v8_hvt}

test fold-2.8 {pfet past finger_max in two fingers} -body {
    folded MPO w 1.01
} -result {2 0.505 sky130_fd_pr__pfet_01v8_hvt}

test fold-2.9 {pfet of 0.42 um} -body {
    folded MPA w 0.42
} -result {1 0.420 sky130_fd_pr__pfet_01v8_hvt}

test fold-2.10 {pfet under 0.42 um refused} -body {
    folded MPA w 0.415
} -returnCodes error -match glob -result {cell th22_1 device MPA *no fold fits*1 x 0.415 (under 0.42)}

# special_nfet_01v8 length
test fold-3.1 {special fingers at the model's largest l} -body {
    folded MNA w 0.74 l 0.18
} -result {2 0.370 sky130_fd_pr__special_nfet_01v8}

test fold-3.2 {special fingers past the model's largest l} -body {
    folded MNA w 0.74 l 0.25
} -returnCodes error -match glob \
    -result {cell th22_1 device MNA *fingers of 0.37 um with l 0.25 um have no model (special_nfet_01v8 stops at l 0.18 um)*}

# keepers
test fold-4.1 {keeper as wide as the finger} -body {
    folded MNK w 0.65
} -result {1 0.650 sky130_fd_pr__nfet_01v8}

test fold-4.2 {nfet keeper wider than the finger refused} -body {
    folded MNK w 0.70
} -returnCodes error -match glob -result {cell th22_1 device MNK *keeper fingers wider than the hd272 finger of 0.65 um*}

test fold-4.3 {pfet keeper wider than the finger refused} -body {
    folded MPK w 1.05
} -returnCodes error -match glob -result {cell th22_1 device MPK *keeper fingers wider than the hd272 finger of 1.00 um*}

test fold-4.4 {keeper keeps the finger count of its description} -body {
    folded MPK w 0.84 nf 2
} -result {2 0.420 sky130_fd_pr__pfet_01v8_hvt}

test fold-4.5 {keeper fingers under 0.42 um refused} -body {
    folded MPK w 0.82 nf 2
} -returnCodes error -match glob -result {cell th22_1 device MPK *keeper fingers narrower than 0.42 um}

# a device of a series stack may ask for an odd finger count
test fold-4.6 {4.0 um folds into four fingers, and with fold odd into five of 0.8 um} -body {
    list [folded MPA w 4.00] [folded MPA w 4.00 fold odd]
} -result {{4 1.000 sky130_fd_pr__pfet_01v8_hvt} {5 0.800 sky130_fd_pr__pfet_01v8_hvt}}

test fold-4.7 {3.0 um with fold odd stays three fingers; 2.0 um has no odd fold and says why} -body {
    list [folded MPA w 3.00 fold odd] [catch {folded MPA w 2.00 fold odd} message] $message
} -match glob -result {{3 1.000 sky130_fd_pr__pfet_01v8_hvt} 1 {cell th22_1 device MPA (2.00 um): no fold fits the hd272 row; tried 1 x 2.0 (over 1.00), 3 x 0.6667 (off grid), 5 x 0.4 (under 0.42)}}

test fold-4.8 {a fold other than odd is refused by load_cell} -body {
    set cell $base
    dict set cell devices MPA fold even
    set path [file join $scratch th22_1.tcl]
    set channel [open $path w]
    puts $channel [list return $cell]
    close $channel
    otkeep::load_cell $path
} -returnCodes error -match glob -result {cell th22_1 device MPA: fold 'even' is not odd, the only fold that a device may ask for}

# off-grid widths never reach the folder
test fold-5.1 {off-grid width refused by load_cell} -body {
    set cell $base
    dict set cell devices MNA w 0.642
    set path [file join $scratch th22_1.tcl]
    set channel [open $path w]
    puts $channel [list return $cell]
    close $channel
    otkeep::load_cell $path
} -returnCodes error -match glob -result {cell th22_1 device MNA w: 0.642 um is off the 5 nm grid}

file delete -force $scratch
cleanupTests

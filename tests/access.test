package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks access.tcl]
set cases [file join $root tests cases access]
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) sky130A]]}]
testConstraint openroad [expr {[testConstraint pdk] && [auto_execok openroad] ne ""}]
set scratch [makeDirectory otkeep-access]

# a log as access_openroad.tcl writes it, among OpenROAD's own lines
proc good_log {} {
    return [join {
        {[INFO ODB-0227] LEF file: th22_1.lef, created 1 library cells}
        {otkeep-access signal A}
        {otkeep-access signal B}
        {otkeep-access signal Z}
        {[INFO DRT-0166] Complete pin access.}
        {otkeep-access count A 6}
        {otkeep-access count B 6}
        {otkeep-access count Z 8}
        {otkeep-access done th22_1 N}
    } \n]\n
}

# a log that pin_access stopped on B
proc stopped_log {} {
    return [join {
        {otkeep-access signal A}
        {otkeep-access signal B}
        {otkeep-access signal Z}
        {[ERROR DRT-0073] No access point for dut/B (th22_1).}
        {otkeep-access error: pin_access stopped: DRT-0073}
    } \n]\n
}

# the driver run as make runs it; returns its exit code and last line of stderr
proc driver {path lefs} {
    global root scratch
    set out [file join $scratch out]
    file delete -force $out
    set status [catch {exec env PATH=$path [info nameofexecutable] [file join $root checks access.tcl] \
        $out {*}$lefs < /dev/null 2> [file join $scratch stderr]} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set channel [open [file join $scratch stderr]]
    set errors [split [string trim [read $channel]] \n]
    close $channel
    return [list $code [lindex $errors end]]
}

# lines of the last run's table for one cell, without the header
proc table_rows {cell} {
    global scratch
    set channel [open [file join $scratch out access.txt]]
    set lines [split [read $channel] \n]
    close $channel
    return [lmap line [lsearch -all -inline -glob $lines "$cell *"] {regsub -all {\s+} $line " "}]
}

# a stand-in for openroad that prints the given text and exits with the given status
proc fake_openroad {text status} {
    global scratch
    set bin [file join $scratch bin]
    file delete -force $bin
    file mkdir $bin
    set path [file join $bin openroad]
    set channel [open $path w]
    puts $channel "#!/bin/sh\ncat <<'EOF'\n$text\nEOF\nexit $status"
    close $channel
    file attributes $path -permissions 0755
    return $bin:/usr/bin:/bin
}

proc openroad_path {} {
    return [file dirname [lindex [auto_execok openroad] 0]]:/usr/bin:/bin
}

# the log parser
test access-1.1 {signal pins, counts and the done line are read} -body {
    set parsed [otkeep::access_parse [good_log] th22_1]
    list [dict get $parsed signals] [dict get $parsed counts] [dict get $parsed done] [dict get $parsed missing]
} -result {{A B Z} {A 6 B 6 Z 8} 1 {}}

test access-1.2 {a pin that DRT-0073 names is read as missing} -body {
    set parsed [otkeep::access_parse [stopped_log] th22_1]
    list [dict get $parsed missing] [dict get $parsed done] [dict get $parsed errors]
} -result {B 0 {{pin_access stopped: DRT-0073}}}

test access-1.3 {a count that is not a number fails} -body {
    otkeep::access_parse [string map {"count B 6" "count B six"} [good_log]] th22_1
} -returnCodes error -result {log line 7: cannot parse 'otkeep-access count B six'}

test access-1.4 {a line of the script that is not known fails} -body {
    otkeep::access_parse "otkeep-access signal A\notkeep-access counted A 6\n" th22_1
} -returnCodes error -result {log line 2: cannot parse 'otkeep-access counted A 6'}

test access-1.5 {a DRT-0073 line in another form fails} -body {
    otkeep::access_parse "otkeep-access signal A\n\[ERROR DRT-0073\] No access point for dut/A.\n" th22_1
} -returnCodes error -result {log line 2: cannot parse '[ERROR DRT-0073] No access point for dut/A.'}

test access-1.6 {a kit cell without access fails} -body {
    otkeep::access_parse "\[ERROR DRT-0073\] No access point for right/B (sky130_fd_sc_hd__nand2_1).\n" th22_1
} -returnCodes error -result {log line 1: kit cell right (sky130_fd_sc_hd__nand2_1) has no access point for pin B}

test access-1.7 {a count for a pin that is no signal pin, or a second count, fails} -body {
    lmap text [list [string map {"count Z 8" "count VPWR 8"} [good_log]] "[good_log]otkeep-access count A 7\n"] {
        catch {otkeep::access_parse $text th22_1} message
        set message
    }
} -result {{log line 8: a count for VPWR, which is not a signal pin of th22_1} {log line 10: a second count for A}}

# one run's outcome
test access-2.1 {a complete run gives every pin a count, unconnected pins 0} -body {
    set log [string map {"otkeep-access count B 6\n" ""} [good_log]]
    otkeep::access_step [otkeep::access_parse $log th22_1] 0 B here
} -result {done {A 6 B 0 Z 8}}

test access-2.2 {pins that DRT-0073 names are left unconnected in the next run} -body {
    otkeep::access_step [otkeep::access_parse [stopped_log] th22_1] 1 C here
} -result {retry {B C}}

test access-2.3 {a log that ends before the done line fails though openroad exits 0} -body {
    set log [join [lrange [split [good_log] \n] 0 end-3] \n]
    otkeep::access_step [otkeep::access_parse $log th22_1] 0 {} here
} -returnCodes error -result {here: the log ends before the done line}

test access-2.4 {a non-zero exit without DRT-0073 fails} -body {
    otkeep::access_step [otkeep::access_parse [good_log] th22_1] 139 {} here
} -returnCodes error -result {here: openroad exited with status 139}

test access-2.5 {a connected pin without a count fails} -body {
    set log [string map {"otkeep-access count Z 8\n" ""} [good_log]]
    otkeep::access_step [otkeep::access_parse $log th22_1] 0 {} here
} -returnCodes error -result {here: no count for pin Z}

test access-2.6 {DRT-0073 for a pin that was left unconnected fails} -body {
    otkeep::access_step [otkeep::access_parse [stopped_log] th22_1] 1 B here
} -returnCodes error -result {here: DRT-0073 for B, which was left unconnected}

test access-2.7 {another OpenROAD error fails} -body {
    set log "otkeep-access signal A\n\[ERROR ODB-0100\] error: unknown layer\notkeep-access error: th22_1 is not a cell of the 2.72 um unithd row\n"
    otkeep::access_step [otkeep::access_parse $log th22_1] 1 {} here
} -returnCodes error -result {here: [ERROR ODB-0100] error: unknown layer}

test access-2.8 {a log without signal pins fails} -body {
    otkeep::access_step [otkeep::access_parse "\[INFO ORD-0030\] Using 1 thread(s).\n" th22_1] 0 {} here
} -returnCodes error -result {here: openroad named no signal pin (exit status 0)}

# judging: the least of N and FS counts, two access points and more pass
test access-3.1 {one point in N and five in FS fails on N} -body {
    otkeep::access_judge {th23_1 {A {N 1 FS 5} Z {N 8 FS 8}}}
} -result {{th23_1/A has 1 access point in N, fewer than 2}}

test access-3.2 {five points in N and one in FS fails on FS} -body {
    otkeep::access_judge {th23_1 {A {N 5 FS 1} Z {N 8 FS 8}}}
} -result {{th23_1/A has 1 access point in FS, fewer than 2}}

test access-3.3 {two points pass, one and none fail} -body {
    otkeep::access_judge {cell {A {N 2 FS 2} B {N 1 FS 1} C {N 0 FS 3}}}
} -result {{cell/B has 1 access point in N and FS, fewer than 2} {cell/C has 0 access points in N, fewer than 2}}

test access-3.4 {a pin without a count in FS fails} -body {
    otkeep::access_judge {cell {A {N 4}}}
} -returnCodes error -result {no count for cell/A in FS}

test access-3.5 {a count that is not a whole number fails} -body {
    otkeep::access_judge {cell {A {N 4 FS -1}}}
} -returnCodes error -result {count '-1' for cell/A in FS is not a whole number}

test access-3.6 {a cell without signal pins fails} -body {
    otkeep::access_judge {cell {}}
} -returnCodes error -result {cell has no signal pin}

# OpenROAD on the cases
test access-4.1 {th23_1 of f75ffca, whose met1 covers the pads of B and C, fails} -constraints openroad -body {
    set result [driver [openroad_path] [list [file join $cases th23_1_covered.lef]]]
    list {*}$result {*}[table_rows th23_1_covered]
} -result {1 {access: 2 signal pins have fewer than 2 access points; see */out/access.txt} {th23_1_covered A 9 9} {th23_1_covered B 0 0 FAIL} {th23_1_covered C 0 0 FAIL} {th23_1_covered Z 8 8}} -match glob

test access-4.2 {a pin with one access point fails} -constraints openroad -body {
    set result [driver [openroad_path] [list [file join $cases one_point.lef]]]
    list {*}$result {*}[table_rows one_point]
} -result {1 {access: 1 signal pin has fewer than 2 access points; see */out/access.txt} {one_point A 1 1 FAIL} {one_point Z 6 6}} -match glob

test access-4.3 {a pin with two access points passes} -constraints openroad -body {
    set result [driver [openroad_path] [list [file join $cases two_points.lef]]]
    list {*}$result {*}[table_rows two_points]
} -result {0 {} {two_points A 2 2} {two_points Z 6 6}}

test access-4.4 {a LEF without the macro of its file name fails} -constraints openroad -setup {
    file copy -force [file join $cases two_points.lef] [file join $scratch renamed.lef]
} -body {
    driver [openroad_path] [list [file join $scratch renamed.lef]]
} -result {1 {access: renamed N, */out/renamed/N.1.log: */renamed.lef has no macro renamed}} -match glob

# a check that cannot run fails
test access-5.1 {openroad missing from PATH fails} -constraints pdk -body {
    driver [file join $scratch nothing] [list [file join $cases two_points.lef]]
} -result {1 {access: openroad is not on PATH}}

test access-5.2 {a missing LEF fails before any run} -constraints pdk -body {
    driver [fake_openroad "" 0] [list [file join $cases two_points.lef] [file join $cases none.lef]]
} -result {1 {access: LEF */cases/access/none.lef: no such file}} -match glob

test access-5.3 {a garbled report fails} -constraints pdk -body {
    set text "otkeep-access signal A\notkeep-access count A two\notkeep-access done two_points N"
    driver [fake_openroad $text 0] [list [file join $cases two_points.lef]]
} -result {1 {access: two_points N, */out/two_points/N.1.log: log line 2: cannot parse 'otkeep-access count A two'}} -match glob

test access-5.4 {a crash after the counts fails} -constraints pdk -body {
    set text "otkeep-access signal A\notkeep-access count A 4\nSignal 11 received"
    driver [fake_openroad $text 139] [list [file join $cases two_points.lef]]
} -result {1 {access: two_points N, */out/two_points/N.1.log: openroad exited with status 139}} -match glob

test access-5.5 {an openroad that prints nothing and exits 0 fails} -constraints pdk -body {
    driver [fake_openroad "" 0] [list [file join $cases two_points.lef]]
} -result {1 {access: two_points N, */out/two_points/N.1.log: openroad named no signal pin (exit status 0)}} -match glob

cleanupTests

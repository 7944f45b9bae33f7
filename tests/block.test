package require tcltest
namespace import tcltest::*

# the routed block's timing session and handshake testbench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block timing.tcl]
source [file join $root block testbench.tcl]

set cases [file join $root tests cases block]
set routed [file join $root build block flow results sky130hd ncl_pipe base]
set timing [file join $root build block timing]
set sdc [file join $root block ncl_pipe.sdc]
set netlist [file join $root block ncl_pipe.v]
set lib [file join $root lib otkeep_tt.lib]
set models [lsort [glob -directory [file join $root verilog] *.v]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-block-[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    global cases
    otkeep::read_file [file join $cases $name] case
}

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    otkeep::write_file $path $text
    return $path
}

# SDF figures are compared with OpenSTA's within this share
set agreement 0.05

proc agree {measured reference} {
    global agreement
    expr {abs($measured - $reference) <= $agreement * abs($reference)}
}

# rise and fall delay of each specify path of the cells' models, as
# CELL/FROM/TO -> {rise fall}
proc model_delays {} {
    global models
    set delays {}
    foreach path $models {
        set text [otkeep::read_file $path model]
        if {![regexp {module (\w+) \(} $text -> cell]} {
            error "$path: no module"
        }
        foreach {- from to rise fall} [regexp -all -inline {\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);} $text] {
            dict set delays $cell/$from/$to [list $rise $fall]
        }
    }
    return $delays
}

# The least time that one DATA-to-DATA cycle of a register ring can take
# on the models' own delays: both phases of ki to an output rail, of one
# logic gate, of a data input to ko and of the completion, each the fastest
# arc that the ring can take.
proc ring_floor {delays} {
    set total 0.0
    foreach {arcs edge} {
        {drlatr_1/ki/t_q drlatr_1/ki/f_q} 0
        {th22_1/A/Z th22_1/B/Z th22r0_1/A/Z th22r0_1/B/Z th23_1/A/Z th23_1/B/Z th23_1/C/Z} 0
        {drlatr_1/t_d/ko drlatr_1/f_d/ko} 1
        {th22_1/A/Z th22_1/B/Z th22_2/A/Z th22_2/B/Z} 1
        {drlatr_1/ki/t_q drlatr_1/ki/f_q} 1
        {th22_1/A/Z th22_1/B/Z th22r0_1/A/Z th22r0_1/B/Z th23_1/A/Z th23_1/B/Z th23_1/C/Z} 1
        {drlatr_1/t_d/ko drlatr_1/f_d/ko} 0
        {th22_1/A/Z th22_1/B/Z th22_2/A/Z th22_2/B/Z} 0
    } {
        set values [lmap arc $arcs {lindex [dict get $delays $arc] $edge}]
        set total [expr {$total + [tcl::mathfunc::min {*}$values]}]
    }
    return $total
}

# sdc_breaks

test block-1.1 {the committed SDC breaks the ki arcs of all six registers} -body {
    otkeep::sdc_breaks [otkeep::read_file $sdc SDC]
} -result {{r1_0 ki} {r1_1 ki} {r2_0 ki} {r2_1 ki} {r3_0 ki} {r3_1 ki}}

test block-1.2 {a set_disable_timing of another form is refused} -body {
    otkeep::sdc_breaks "set_disable_timing -from ki \[get_cells r1_0\]\nset_disable_timing \[get_cells r1_1\]\n"
} -returnCodes error -result {SDC line 2: cannot read 'set_disable_timing [get_cells r1_1]' as set_disable_timing -from PIN [get_cells NAME]}

test block-1.3 {an SDC that breaks no loop is refused} -body {
    otkeep::sdc_breaks "set_load 0.005 \[all_outputs\]\n"
} -returnCodes error -result {the SDC breaks no loop}

test block-1.4 {a break given twice is refused} -body {
    otkeep::sdc_breaks "set_disable_timing -from ki \[get_cells r1_0\]\nset_disable_timing -from ki \[get_cells r1_0\]\n"
} -returnCodes error -result {SDC line 2: r1_0/ki is broken twice}

# disabled edges

test block-2.1 {the cut session's report holds no loop} -body {
    set edges [otkeep::disabled_edges [read_case disabled_cut.rpt]]
    list [llength $edges] [otkeep::loop_edges $edges]
} -result {20 {}}

test block-2.2 {a reason of constraint, loop is a loop} -body {
    otkeep::loop_edges [otkeep::disabled_edges [read_case disabled_constraint_loop.rpt]]
} -result {{r2_0 ki t_q constraint, loop}}

test block-2.3 {every edge broken for a loop is named, in the report's order} -body {
    otkeep::loop_edges [otkeep::disabled_edges [read_case disabled_loop.rpt]]
} -result {{c2 B Z loop} {r2_0 ki t_q constraint, loop} {r2_0 t_d ko loop}}

test block-2.4 {a line without a reason is refused} -body {
    otkeep::disabled_edges [read_case disabled_garbled.rpt]
} -returnCodes error -result {disabled edges line 2: cannot read 'r1_0 ki'}

test block-2.5 {an empty report is refused} -body {
    otkeep::disabled_edges "\n"
} -returnCodes error -result {the disabled edges report is empty}

test block-2.6 {a reason that is no word is refused} -body {
    otkeep::disabled_edges "r1_0 ki t_q constraint; loop\n"
} -returnCodes error -result {disabled edges line 1: cannot read reason 'constraint; loop'}

# path reports

test block-3.1 {the latency report gives its start, end and arrival} -body {
    otkeep::path_arrival [read_case latency.rpt] latency
} -result {a1_f z0_f 1.4818}

test block-3.2 {a report with no path is refused} -body {
    otkeep::path_arrival "No paths found.\n" latency
} -returnCodes error -result {latency: the report holds no single path}

test block-3.3 {a report with two paths is refused} -body {
    set text [read_case latency.rpt]
    otkeep::path_arrival $text$text latency
} -returnCodes error -result {latency: the report holds no single path}

test block-3.4 {an arrival that is no number is refused} -body {
    otkeep::path_arrival [string map {"1.4818   data arrival" "1.48.18   data arrival"} [read_case latency.rpt]] latency
} -returnCodes error -result {latency: cannot read the arrival time}

# slowest ring

test block-4.1 {the slowest ring is the one whose two phases add up to most, in either order} -body {
    lmap rings {{a {1.0 1.5} b {1.2 1.4}} {b {1.2 1.4} a {1.0 1.5}} {a {1.0 1.7} b {1.2 1.4}} {b {1.2 1.4} a {1.0 1.7}}} {
        lassign [otkeep::slowest_ring $rings] name total
        list $name [format %.2f $total]
    }
} -result {{b 2.60} {b 2.60} {a 2.70} {a 2.70}}

test block-4.2 {no ring is refused} -body {
    otkeep::slowest_ring {}
} -returnCodes error -result {no ring was timed}

# instance counts

test block-5.1 {the netlist's instances by master} -body {
    lsort -stride 2 [otkeep::netlist_counts [otkeep::read_file $netlist netlist]]
} -result {drlatr_1 6 sky130_fd_sc_hd__or2_1 2 th22_1 1 th22_2 1 th22r0_1 1 th22r1_1 1 th23_1 2 th24_1 1 th33_1 1}

test block-5.2 {an instance lost or added is named, whichever table holds it} -body {
    list [otkeep::count_differences {th22_1 3 th23_1 2} {th22_1 2 th23_1 2}] \
        [otkeep::count_differences {th22_1 3} {th22_1 3 sky130_fd_sc_hd__buf_1 1}] \
        [otkeep::count_differences {th22_1 3 th23_1 2} {th23_1 2 th22_1 3}]
} -result {{{th22_1: 3 in the netlist, 2 in the routed block}} {{sky130_fd_sc_hd__buf_1: 0 in the netlist, 1 in the routed block}} {}}

test block-5.3 {a netlist with no instance is refused} -body {
    otkeep::netlist_counts "module empty (input a);\nendmodule\n"
} -returnCodes error -result {the netlist has no instance}

# session log

test block-6.1 {a log line of the session that is not understood is refused} -body {
    otkeep::timing_parse "otkeep-timing cells th22_1 3\notkeep-timing ring c2_Z\n"
} -returnCodes error -result {log line 2: cannot parse 'otkeep-timing ring c2_Z'}

test block-6.2 {errors of OpenROAD are collected} -body {
    dict get [otkeep::timing_parse "\[ERROR STA-2204\] get_property NULL is not an object.\nError: timing_openroad.tcl, 121 STA-2204\n"] errors
} -result {{[ERROR STA-2204] get_property NULL is not an object.} {Error: timing_openroad.tcl, 121 STA-2204}}

test block-6.3 {the session must cut each pin that the SDC breaks, and no other} -body {
    set breaks {{r1_0 ki} {r1_1 ki}}
    set both [otkeep::timing_parse "otkeep-timing break r1_0/ki k2 c2/Z\notkeep-timing break r1_1/ki k2 c2/Z\n"]
    set one [otkeep::timing_parse "otkeep-timing break r1_0/ki k2 c2/Z\n"]
    set other [otkeep::timing_parse "otkeep-timing break r1_0/ki k2 c2/Z\notkeep-timing break r2_0/ki k3 c3/Z\n"]
    list [otkeep::check_cut $both $breaks] [catch {otkeep::check_cut $one $breaks} message] $message \
        [catch {otkeep::check_cut $other $breaks} message] $message
} -result {{} 1 {the session cut {r1_0/ki} where the SDC breaks {r1_0/ki r1_1/ki}} 1 {the session cut {r1_0/ki r2_0/ki} where the SDC breaks {r1_0/ki r1_1/ki}}}

# the timing session on the routed block

# The sender's ring passes the first register, the logic, the second
# register, c2 and c1, so it is the slowest.
test block-7.1 {the routed block is timed with no loop, and its figures are written} -body {
    set out [file join $scratch whole]
    otkeep::timing_main $out $routed $sdc $netlist [list $lib]
    set figures [otkeep::read_file [file join $out timing.txt] figures]
    list [regexp -line {^latency_path = a\d_f z\d_[tf]$} $figures] \
        [lsort [regexp -all -inline -line {^ring_\w+_(?:data|null)_ns} $figures]] \
        [regexp -line {^slowest_ring = ko$} $figures] [file exists [file join $out ncl_pipe.sdf]]
} -result {1 {ring_c2_Z_data_ns ring_c2_Z_null_ns ring_c3_Z_data_ns ring_c3_Z_null_ns ring_done_data_ns ring_done_null_ns ring_ko_data_ns ring_ko_null_ns} 1 1}

test block-7.2 {an SDC break left out leaves a loop, and the session fails} -body {
    set text [otkeep::read_file $sdc SDC]
    set cut [write_case r2_0_kept.sdc [string map [list "set_disable_timing -from ki \[get_cells r2_0\]\n" ""] $text]]
    otkeep::timing_main [file join $scratch kept] $routed $cut $netlist [list $lib]
} -returnCodes error -match glob -result {OpenSTA broke * for a loop: *loop*}

test block-7.3 {a break on a pin that the block does not have fails the session} -body {
    set cut [write_case wrong_pin.sdc "set_disable_timing -from kx \[get_cells r1_0\]\n"]
    otkeep::timing_main [file join $scratch wrong] $routed $cut $netlist [list $lib]
} -returnCodes error -match glob -result {*no pin r1_0/kx*}

test block-7.4 {a missing routed database fails} -body {
    otkeep::timing_main [file join $scratch missing] [file join $scratch none] $sdc $netlist [list $lib]
} -returnCodes error -match glob -result {routed block */none/6_final.odb: no such file}

test block-7.5 {an instance missing from the netlist is found in the routed block} -body {
    set text [otkeep::read_file $netlist netlist]
    set left [regsub {\n\s*th33_1 c1 [^\n]*} $text ""]
    if {$left eq $text} {
        error "the netlist has no th33_1 c1 to leave out"
    }
    set short [write_case short.v $left]
    otkeep::timing_main [file join $scratch short] $routed $sdc $short [list $lib]
} -returnCodes error -result {instances lost or added by the flow: th33_1: 0 in the netlist, 1 in the routed block}

# area of a LEF macro from its SIZE, in um2
proc lef_area {path name} {
    set text [otkeep::read_file $path LEF]
    if {![regexp "MACRO $name\\s.*?SIZE (\\S+) BY (\\S+) ;" $text -> width height]} {
        error "$path: no SIZE of $name"
    }
    expr {$width * $height}
}

test block-7.6 {core and placed area agree with the row count and the cells' LEF sizes} -body {
    set figures [otkeep::read_file [file join $timing timing.txt] figures]
    regexp -line {^core_area_um2 = (\S+)$} $figures -> core
    regexp -line {^placed_area_um2 = (\S+)$} $figures -> placed
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    # 64 sites of 0.46 um by 11 rows of 2.72 um, as the floorplan's log gives them
    set expected_core [expr {64 * 0.46 * 11 * 2.72}]
    # the functional instances and the 13 tap cells that the floorplan step inserts
    set expected_placed [expr {13 * [lef_area $kit sky130_fd_sc_hd__tapvpwrvgnd_1]
        + 2 * [lef_area $kit sky130_fd_sc_hd__or2_1]}]
    foreach {cell count} {drlatr_1 6 th22_1 1 th22_2 1 th22r0_1 1 th22r1_1 1 th23_1 2 th24_1 1 th33_1 1} {
        set expected_placed [expr {$expected_placed + $count * [lef_area [file join $root lef $cell.lef] $cell]}]
    }
    list [expr {abs($core - $expected_core) < 0.01}] [expr {abs($placed - $expected_placed) < 0.01}]
} -result {1 1}

# testbench

test block-8.1 {with the models' own delays every word comes out right, and the period is a few ps} -body {
    set figures [otkeep::testbench_parse [otkeep::testbench_run [file join $scratch unit] $netlist $models ""]]
    list [otkeep::testbench_judge $figures] [expr {[dict get $figures largest_period_ns] < 0.2}] \
        [expr {[dict get $figures largest_period_ns] < [ring_floor [model_delays]]}]
} -result {{} 1 1}

test block-8.2 {with the SDF, the period exceeds the models' own delays round one stage ring} -body {
    set sdf [file join $timing ncl_pipe.sdf]
    set figures [otkeep::testbench_parse [otkeep::testbench_run [file join $scratch sdf] $netlist $models $sdf] \
        [otkeep::read_file $sdf SDF]]
    list [otkeep::testbench_judge $figures] [expr {[dict get $figures largest_period_ns] > [ring_floor [model_delays]]}]
} -result {{} 1}

test block-8.3 {the latency of the first DATA word agrees with OpenSTA's path between the same ports} -body {
    set sdf [file join $timing ncl_pipe.sdf]
    set figures [otkeep::testbench_parse [otkeep::read_file [file join $scratch sdf sdf.txt] output] \
        [otkeep::read_file $sdf SDF]]
    regexp -line {^latency_ns = (\S+)$} [otkeep::read_file [file join $timing timing.txt] figures] -> latency
    agree [dict get $figures latency_ns] $latency
} -result 1

test block-8.4 {the largest DATA-to-DATA period agrees with OpenSTA's slowest ring, both phases} -body {
    set sdf [file join $timing ncl_pipe.sdf]
    set figures [otkeep::testbench_parse [otkeep::read_file [file join $scratch sdf sdf.txt] output] \
        [otkeep::read_file $sdf SDF]]
    regexp -line {^slowest_ring_ns = (\S+)$} [otkeep::read_file [file join $timing timing.txt] figures] -> ring
    agree [dict get $figures largest_period_ns] $ring
} -result 1

test block-8.5 {the agreement fails just past its bound, on either side} -body {
    list [agree 1.0499 1.0] [agree 1.0501 1.0] [agree 0.9501 1.0] [agree 0.9499 1.0]
} -result {1 0 1 0}

test block-8.6 {a block whose bit 1 keeps its rails gives all eight words wrong} -body {
    set text [otkeep::read_file $netlist netlist]
    set wrong [write_case unswapped.v [string map {".t_d(b1_f), .f_d(b1_t)" ".t_d(b1_t), .f_d(b1_f)"} $text]]
    set figures [otkeep::testbench_parse [otkeep::testbench_run [file join $scratch unswapped] $wrong $models ""]]
    set messages [otkeep::testbench_judge $figures]
    list [llength $messages] [lindex $messages 0]
} -result {8 {word 0 (a1 a0 = 00) gave z1 z0 = 00, expected 10}}

# ko waits for c2 as well, so the sender never sends and no word comes out
test block-8.7 {a completion that never acknowledges stops the words} -body {
    set text [otkeep::read_file $netlist netlist]
    set stuck [write_case stuck.v [string map {".A(r2_ko0), .B(r2_ko1), .Z(k2)" ".A(r2_ko0), .B(1'b0), .Z(k2)"} $text]]
    set output [otkeep::testbench_run [file join $scratch stuck] $stuck $models ""]
    list [regexp -line {^words_out = 0$} $output] [catch {otkeep::testbench_parse $output} message] $message
} -result {1 1 {the testbench printed no latency_ns}}

test block-8.8 {an SDF complaint on a line other than the header's fails} -body {
    otkeep::testbench_parse "SDF ERROR: x.sdf:3: Chosen value not defined.\n\$finish called at 1\n" \
        "(DELAYFILE\n (VOLTAGE 1.800::1.800)\n    (IOPATH A Z (0.3::0.3))\n"
} -returnCodes error -result {testbench line 1: SDF ERROR: x.sdf:3: Chosen value not defined.}

test block-8.9 {the header's VOLTAGE is let through} -body {
    dict get [otkeep::testbench_parse "SDF ERROR: x.sdf:2: Chosen value not defined.\nlatency_ns = 1.0\nwords_out = 8\ndone_words = 8\nlargest_period_ns = 2.0\nerrors = 0\n\$finish called at 1\n" \
        "(DELAYFILE\n (VOLTAGE 1.800::1.800)\n"] latency_ns
} -result 1.0

test block-8.12 {Icarus's note that it applies no timing check is let through on a TIMINGCHECK line} -body {
    dict get [otkeep::testbench_parse "SDF WARNING: x.sdf:3: TIMINGCHECK not supported.\nlatency_ns = 1.0\nwords_out = 8\ndone_words = 8\nlargest_period_ns = 2.0\nerrors = 0\n\$finish called at 1\n" \
        "(DELAYFILE\n (VOLTAGE 1.800::1.800)\n  (TIMINGCHECK\n    (RECOVERY (posedge SET_B) (posedge A) (0.3::0.3))\n"] latency_ns
} -result 1.0

test block-8.13 {the same note on another line, and another SDF warning on a TIMINGCHECK line, fail} -body {
    set sdf "(DELAYFILE\n (VOLTAGE 1.800::1.800)\n  (TIMINGCHECK\n    (RECOVERY (posedge SET_B) (posedge A) (0.3::0.3))\n"
    list [catch {otkeep::testbench_parse "SDF WARNING: x.sdf:4: TIMINGCHECK not supported.\n\$finish called at 1\n" $sdf} one] $one \
        [catch {otkeep::testbench_parse "SDF WARNING: x.sdf:3: something else.\n\$finish called at 1\n" $sdf} two] $two
} -result {1 {testbench line 1: SDF WARNING: x.sdf:4: TIMINGCHECK not supported.} 1 {testbench line 1: SDF WARNING: x.sdf:3: something else.}}

test block-8.10 {a run that stops before its end, or leaves out a figure, fails} -body {
    list [catch {otkeep::testbench_parse "latency_ns = 1.0\n"} message] $message \
        [catch {otkeep::testbench_parse "latency_ns = 1.0\nwords_out = 8\ndone_words = 8\nerrors = 0\n\$finish called at 1\n"} message] $message
} -result {1 {the testbench did not reach its end} 1 {the testbench printed no largest_period_ns}}

test block-8.11 {a figure that is no number, or given twice, fails} -body {
    list [catch {otkeep::testbench_parse "latency_ns = 1.0.0\n"} message] $message \
        [catch {otkeep::testbench_parse "errors = 0\nerrors = 1\n"} message] $message
} -result {1 {testbench line 1: '1.0.0' is not a number} 1 {testbench line 2: errors is given twice}}

# figures of a clean run of three words, for the judge
proc three_words {periods largest} {
    dict create periods $periods messages {} latency_ns 1.0 words_out 3 done_words 3 errors 0 largest_period_ns $largest
}

test block-8.12 {the largest period must be the largest of the periods, in either order} -setup {
    set saved $otkeep::testbench_words
    set otkeep::testbench_words 3
} -body {
    list [otkeep::testbench_judge [three_words {2.0 3.0} 3.0]] [otkeep::testbench_judge [three_words {3.0 2.0} 3.0]] \
        [otkeep::testbench_judge [three_words {2.0 3.0} 2.0]] [otkeep::testbench_judge [three_words {3.0 2.0} 2.0]]
} -cleanup {
    set otkeep::testbench_words $saved
} -result {{} {} {{the largest period is given as 2.0 ns, and the periods' largest is 3.0 ns}} {{the largest period is given as 2.0 ns, and the periods' largest is 3.0 ns}}}

test block-8.13 {an error that the testbench counts but does not print fails} -body {
    set figures [dict create periods {1 1 1 1 1 1 1} messages {} latency_ns 1.0 words_out 8 done_words 8 errors 1 largest_period_ns 1]
    otkeep::testbench_judge $figures
} -result {{the testbench counted 1 errors and printed 0}}

test block-8.14 {done rising once short of the words, or once past them, fails} -body {
    lmap count {7 9 8} {
        otkeep::testbench_judge [dict create periods {1 1 1 1 1 1 1} messages {} latency_ns 1.0 words_out 8 \
            done_words $count errors 0 largest_period_ns 1]
    }
} -result {{{done rose 7 times for 8 words}} {{done rose 9 times for 8 words}} {}}

# the receiver answers once done has followed the rails
test block-8.15 {a done that never rises stops the words after the first} -body {
    set text [otkeep::read_file $netlist netlist]
    set dead [string map {".A(z0_t), .B(z0_f), .C(z1_t), .D(z1_f), .Z(done)" ".A(z0_t), .B(1'b0), .C(1'b0), .D(1'b0), .Z(done)"} $text]
    if {$dead eq $text} {
        error "the netlist has no th24_1 d3 on the four output rails"
    }
    set figures [otkeep::testbench_parse [otkeep::testbench_run [file join $scratch dead] [write_case dead.v $dead] $models ""]]
    otkeep::testbench_judge $figures
} -result {{1 of 8 words out within 200.0 ns} {the testbench counted 0 errors and printed 1} {1 of 8 words out} {done rose 0 times for 8 words} {0 periods where 7 were expected}}

test block-8.16 {a done of the true rails alone misses the first word, whose bit 0 is false, and stops the words} -body {
    set text [otkeep::read_file $netlist netlist]
    set late [string map {"th24_1 d3 (.A(z0_t), .B(z0_f), .C(z1_t), .D(z1_f), .Z(done))" "th22_1 d3 (.A(z0_t), .B(z1_t), .Z(done))"} $text]
    set figures [otkeep::testbench_parse [otkeep::testbench_run [file join $scratch late] [write_case late.v $late] $models ""]]
    list [dict get $figures words_out] [dict get $figures done_words]
} -result {1.0 0.0}

# a check that cannot run fails
test block-9.1 {iverilog missing from PATH fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch nothing]
    # auto_execok keeps what it found before
    array unset ::auto_execs
    try {
        otkeep::testbench_run [file join $scratch nopath] $netlist $models ""
    } finally {
        set env(PATH) $saved
        array unset ::auto_execs
    }
} -returnCodes error -result {iverilog is not on PATH}

test block-9.2 {openroad missing from PATH fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch nothing]
    # auto_execok keeps what it found before
    array unset ::auto_execs
    try {
        otkeep::timing_main [file join $scratch nopath] $routed $sdc $netlist [list $lib]
    } finally {
        set env(PATH) $saved
        array unset ::auto_execs
    }
} -returnCodes error -result {openroad is not on PATH}

test block-9.3 {a missing SDF fails the testbench run} -body {
    otkeep::testbench_run [file join $scratch nosdf] $netlist $models [file join $scratch none.sdf]
} -returnCodes error -match glob -result {SDF */none.sdf: no such file}

test block-9.4 {a netlist that Icarus cannot compile fails} -body {
    set broken [write_case broken.v "module ncl_pipe (input a);\n  th22_1 c1 (.A(a), .B(a), .Z(nothing)\nendmodule\n"]
    otkeep::testbench_run [file join $scratch broken] $broken $models ""
} -returnCodes error -match glob -result {iverilog did not compile the testbench: *}

file delete -force $scratch
cleanupTests

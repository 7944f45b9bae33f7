package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks invariants.tcl]
set cases [file join $root tests cases invariants]
set relaxed [otkeep::load_template [file join $root templates relaxed333.tcl]]
set hd272 [otkeep::load_template [file join $root templates hd272.tcl]]
set th22 [otkeep::load_cell [file join $root cells th22_1.tcl]]

# the committed Liberty of each corner, as the runner reads it
proc libraries {} {
    global root
    set found {}
    foreach path $otkeep::liberty_files {
        dict set found $path [otkeep::liberty_read [file join $root $path]]
    }
    return $found
}

# the netlist that make cells extracts from one emission
proc netlist_text {template name} {
    global root
    otkeep::read_file [file join $root build invariants $template $name.spice] netlist
}

# the device lines of a netlist that match a model, a gate and an end net
proc device_lines {lines model gate end} {
    set found {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[string match X* [lindex $words 0]] && [lindex $words 5] eq $model && [lindex $words 2] eq $gate
            && $end in [list [lindex $words 1] [lindex $words 3]]} {
            lappend found $i
        }
    }
    if {![llength $found]} {
        error "no device $model with gate $gate on $end"
    }
    return $found
}

# One edit of a netlist: rename {OLD NEW} a net, bulk {MODEL GATE END} NET,
# or join {MODEL GATE END}, which draws the matching fingers as one.
proc edit_netlist {text edit} {
    set lines [split $text \n]
    switch [lindex $edit 0] {
        rename {
            lassign [lindex $edit 1] old new
            set lines [lmap line $lines {
                join [lmap word [split $line " "] {expr {$word eq $old ? $new : $word}}] " "
            }]
        }
        bulk {
            foreach i [device_lines $lines {*}[lindex $edit 1]] {
                set words [split [lindex $lines $i] " "]
                lset lines $i [join [lreplace $words 4 4 [lindex $edit 2]] " "]
            }
        }
        join {
            set found [device_lines $lines {*}[lindex $edit 1]]
            set total 0
            foreach i $found {
                regexp {\sw=([0-9.]+)} [lindex $lines $i] -> w
                set total [expr {$total + $w}]
            }
            lset lines [lindex $found 0] [regsub {\sw=[0-9.]+} [lindex $lines [lindex $found 0]] " w=$total"]
            foreach i [lreverse [lrange $found 1 end]] {
                set lines [lreplace $lines $i $i]
            }
        }
        default { error "unknown edit [lindex $edit 0]" }
    }
    return [join $lines \n]
}

# the checks that fail on a case, as a sorted list of "TEMPLATE CHECK" and "pair"
proc case_failures {path} {
    global root
    set case [source $path]
    set name [dict get $case cell]
    set cell [otkeep::load_cell [file join $root cells $name.tcl]]
    if {[dict exists $case dict]} {
        dict set cell {*}[dict get $case dict]
    }
    set netlists {}
    set failed {}
    foreach template_name $otkeep::emissions {
        set template [otkeep::load_template [file join $root templates $template_name.tcl]]
        set text [netlist_text $template_name $name]
        if {[dict exists $case netlist] && [lindex [dict get $case netlist] 0] eq $template_name} {
            set text [edit_netlist $text [lrange [dict get $case netlist] 1 end]]
        }
        set netlist [otkeep::read_netlist $text $template_name]
        dict set netlists $template_name $netlist
        dict for {check problem} [otkeep::check_emission $cell $template $netlist [libraries]] {
            if {$problem ne ""} {
                lappend failed "$template_name $check"
            }
        }
    }
    if {[llength [otkeep::check_pair $cell {*}[dict values $netlists]]]} {
        lappend failed pair
    }
    return [lsort $failed]
}

proc case_expected {path} {
    set fails [dict get [source $path] fails]
    set expected {}
    for {set i 0} {$i < [llength $fails]} {incr i} {
        if {[lindex $fails $i] eq "pair"} {
            lappend expected pair
        } else {
            lappend expected "[lindex $fails $i] [lindex $fails [incr i]]"
        }
    }
    return [lsort $expected]
}

# every cell that the library lists, in both emissions and as a pair
test invariants-1.1 {the library's cells are read from the sign-off configuration} -body {
    otkeep::library_cells [file join $root signoff otkeep.toml]
} -result {th22_1 th22r0_1 th22r1_1 th23_1 drlatr_1 th33_1 th22_2 th24_1}

# The Makefile builds the cells that the two configurations judge, and a
# cell left out of one of them goes unjudged there.
test invariants-1.1.1 {the Makefile and both sign-off configurations list the same cells in one order} -body {
    regexp -line {^CELLS := (.*)$} [otkeep::read_file [file join $root Makefile] Makefile] -> made
    list [expr {$made eq [otkeep::library_cells [file join $root signoff otkeep.toml]]}] \
        [expr {$made eq [otkeep::library_cells [file join $root signoff otkeep_corners.toml]]}]
} -result {1 1}

test invariants-1.2 {every check of every cell of the library passes on both emissions and as a pair} -body {
    set problems {}
    foreach name [otkeep::library_cells [file join $root signoff otkeep.toml]] {
        lassign [otkeep::invariant_lines $root $name {}] lines failed
        if {[llength $lines] != 2 * 7 + 1} {
            lappend problems "$name: [llength $lines] lines"
        }
        foreach line $lines {
            if {![string match {*: ok} $line]} {
                lappend problems $line
            }
        }
    }
    set problems
} -result {}

test invariants-1.3 {the runner exits 0 on the library and prints one line per check} -body {
    set output [exec tclsh [file join $root checks invariants.tcl] --only w,pair th22_1]
    split $output \n
} -result {{th22_1 relaxed333 w: ok} {th22_1 hd272 w: ok} {th22_1 pair: ok} {invariants: 0 failed on 1 cells}}

# the cases that must fail, each with exactly the checks it names
foreach path [lsort [glob -directory $cases *.tcl]] {
    set case [file rootname [file tail $path]]
    test invariants-2.$case "case $case fails the checks it names and no other" -body {
        expr {[case_failures $path] eq [case_expected $path] ? "as named" : [case_failures $path]}
    } -result {as named}
}

test invariants-2.10 {the unedited cell fails no check, the base of every case} -body {
    set path [file join [makeDirectory otkeep-invariants] none.tcl]
    makeFile {return {cell th22_1 fails {}}} $path
    case_failures $path
} -result {}

# checks that can't run fail
test invariants-3.1 {a missing netlist fails every check of its emission and the pair} -body {
    set scratch [makeDirectory otkeep-invariants-root]
    foreach folder {cells templates lib signoff} {
        file delete -force [file join $scratch $folder]
        file copy [file join $root $folder] [file join $scratch $folder]
    }
    file mkdir [file join $scratch build invariants hd272]
    file copy -force [file join $root build invariants hd272 th22_1.spice] [file join $scratch build invariants hd272]
    lassign [otkeep::invariant_lines $scratch th22_1 {}] lines failed
    list $failed [lsearch -all -inline -glob $lines {*can't run*}]
} -match glob -result {8 {{th22_1 relaxed333 topology: can't run: netlist */relaxed333/th22_1.spice: no such file} * {th22_1 pair: can't run: 1 of the two netlists could not be read}}}

test invariants-3.2 {the runner exits 1 where a check fails} -body {
    list [catch {exec tclsh [file join $root checks invariants.tcl] --only w nokit_cell} output] \
        [lsearch -inline -glob [split $output \n] {nokit_cell: *}] [lsearch -inline -glob [split $output \n] {invariants: *}]
} -result {1 {nokit_cell: can't run: * no such file} {invariants: 1 failed on 1 cells}} -match glob

test invariants-3.2.1 {a missing Liberty fails every check of the cell, counted one by one} -body {
    set scratch [makeDirectory otkeep-invariants-nolib]
    foreach folder {cells templates} {
        file delete -force [file join $scratch $folder]
        file copy [file join $root $folder] [file join $scratch $folder]
    }
    lassign [otkeep::invariant_lines $scratch th22_1 {}] lines failed
    list $failed $lines
} -match glob -result {8 {{th22_1: can't run: lib */lib/otkeep_tt.lib: no such file}}}

test invariants-3.3 {an unknown check and an empty --only fail} -body {
    lmap arguments {{--only size} {--only {}}} {
        catch {otkeep::invariants_main $arguments} message
        set message
    }
} -result {{no check 'size' (the checks are topology, w, fingers, keeper, pins, widths, wells, pair)} {--only names no check}}

# the netlist reader
test invariants-4.1 {continuation lines join the device line, w and l read in nm} -body {
    set netlist [otkeep::read_netlist ".subckt c A Z\nX0 Z A VGND VNB sky130_fd_pr__nfet_01v8 ad=1\n+ w=0.64 l=0.15\n.ends" t]
    list [dict get $netlist ports] [dict get [lindex [dict get $netlist devices] 0] w] [dict get [lindex [dict get $netlist devices] 0] l]
} -result {{A Z} 640 150}

test invariants-4.2 {a garbled line, a device of another model, a missing .ends or w, and no device fail} -body {
    lmap text [list ".subckt c A\nX0 A A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\nR1 A B 10\n.ends" \
        ".subckt c A\nX0 A A VGND VNB sky130_fd_pr__nfet_03v3_nvt w=0.64 l=0.5\n.ends" \
        ".subckt c A\nX0 A A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15" \
        ".subckt c A\nX0 A A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n.ends" \
        ".subckt c A\n.ends" "* nothing"] {
        catch {otkeep::read_netlist $text t} message
        set message
    }
} -result {{t: can't read line 'R1 A B 10'} {t: can't read line 'X0 A A VGND VNB sky130_fd_pr__nfet_03v3_nvt w=0.64 l=0.5'} {t: the subcircuit has no .ends} {t: device X0 has no w} {t: the subcircuit holds no device} {t: no subcircuit}}

# parallel fingers and the match
proc group {model g b a z w {l 150}} {
    dict create name $g$w model $model g $g b $b d $a s $z w $w l $l
}

test invariants-5.1 {fingers in parallel merge, whichever end each names as drain} -body {
    set groups [otkeep::merge_parallel [list [group nfet A VNB x VGND 420] [group nfet A VNB VGND x 420] [group nfet A VNB y VGND 420]]]
    lmap g $groups {list [dict get $g w] [dict get $g fingers]}
} -result {{840 {420 420}} {420 420}}

test invariants-5.2 {of two places that fit, the one of equal width is matched, in either order} -body {
    set reference [otkeep::merge_parallel [list [group nfet A VNB p VGND 420] [group nfet A VNB q VGND 840]]]
    set found {}
    foreach layout [list [list [group nfet A VNB u VGND 840] [group nfet A VNB v VGND 420]] \
        [list [group nfet A VNB v VGND 420] [group nfet A VNB u VGND 840]]] {
        set layout [otkeep::merge_parallel $layout]
        set matched [otkeep::match_groups $reference $layout {A VNB VGND}]
        lappend found [lmap group $reference j $matched {expr {[dict get $group w] == [dict get [lindex $layout $j] w]}}]
    }
    set found
} -result {{1 1} {1 1}}

test invariants-5.3 {a fixed net maps only onto itself, and a net onto one net only} -body {
    set reference [otkeep::merge_parallel [list [group nfet A VNB p VGND 420] [group nfet B VNB p VGND 420]]]
    lmap layout [list [list [group nfet A VNB p VGND 420] [group nfet C VNB p VGND 420]] \
        [list [group nfet A VNB u VGND 420] [group nfet B VNB w VGND 420]]] {
        catch {otkeep::match_groups $reference [otkeep::merge_parallel $layout] {A B C VNB VGND}} message
        set message
    }
} -result {{no mapping of the reference's nets onto the layout's joins the same devices} {no mapping of the reference's nets onto the layout's joins the same devices}}

test invariants-5.4 {a device more in the layout fails before any match} -body {
    otkeep::match_groups [list] [otkeep::merge_parallel [list [group nfet A VNB p VGND 420]]] {}
} -returnCodes error -result {1 devices in the layout after parallel fingers merge, 0 in the reference}

# wells onto supplies by the tap policy (design review R6)
test invariants-6.1 {in-cell taps map the wells onto the rails, taps apart map nothing} -body {
    list [otkeep::well_map $th22 $relaxed] [otkeep::well_map $th22 $hd272]
} -result {{VPB VPWR VNB VGND} {}}

# smallest fingers: a case just past each limit
proc width_problem {template_name template w} {
    set text [netlist_text $template_name th22_1]
    set lines [split $text \n]
    set i [lindex [device_lines $lines sky130_fd_pr__nfet_01v8 A VGND] 0]
    lset lines $i [regsub {\sw=[0-9.]+} [lindex $lines $i] " w=$w"]
    set netlist [otkeep::read_netlist [join $lines \n] $template_name]
    dict get [otkeep::check_emission $::th22 $template $netlist [libraries]] widths
}

test invariants-7.1 {under the marker an nfet finger of 0.36 um passes and 0.355 um fails} -body {
    list [width_problem hd272 $hd272 0.36] [width_problem hd272 $hd272 0.355]
} -match glob -result {{} {X*(sky130_fd_pr__nfet_01v8): finger of 0.355 um, under 0.36 um}}

test invariants-7.2 {without a marker an nfet finger of 0.42 um passes and 0.415 um fails} -body {
    list [width_problem relaxed333 $relaxed 0.42] [width_problem relaxed333 $relaxed 0.415]
} -match glob -result {{} {X*(sky130_fd_pr__nfet_01v8): finger of 0.415 um, under 0.42 um}}

# the Liberty against the cell
test invariants-8.1 {a Liberty whose output reads another function or that lacks a pin fails} -body {
    set text [otkeep::read_file [file join $root lib otkeep_tt.lib] liberty]
    set start [string first "cell (th22_1)" $text]
    set end [string first "cell (th22r0_1)" $text]
    set part [string range $text $start $end-1]
    set changed [string replace $text $start $end-1 [string map {{internal_node : "IQ"} {internal_node : "IQN"} {state_function : "IQ"} {state_function : "IQN"}} $part]]
    set problems [otkeep::check_liberty $th22 [dict create changed [otkeep::liberty_parse $changed]]]
    set dropped [otkeep::check_liberty $th22 [dict create dropped [otkeep::liberty_parse [string replace $text $start $end-1]]]]
    list $problems [string match {dropped: *no cell (th22_1)*} [lindex $dropped 0]]
} -result {{{changed: Z has function IQN, where the cell gives IQ}} 1}

cleanupTests

# timing of the routed block, in an OpenSTA session that cuts the SDC's breaks
#
#   tclsh block/timing.tcl OUTDIR RESULTS SDC NETLIST LIB ...
#
# RESULTS is the flow's results folder, with 6_final.odb and 6_final.spef.
# The figures go to OUTDIR/timing.txt, one "name = value" a line, beside the
# SDF and the reports of the session.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]

namespace eval otkeep {
    variable timing_script [file join [file dirname [file normalize [info script]]] timing_openroad.tcl]
    # first DATA word of the testbench, a0 = a1 = 0: the false rails rise,
    # and z0_f and z1_t answer
    variable first_word {from {a0_f a1_f} to {z0_f z1_t}}
    # The sender's ring runs from the data inputs to ko, which waits for the
    # second stage's acknowledge as well, and closes through the sender.
    variable sender_ring {from {a0_t a0_f a1_t a1_f} to ko}
    # The receiver's ring runs from the ki pins of the last register to
    # done, which the receiver waits for, and closes through the receiver.
    variable receiver_ring {to done}
}

# {instance pin} of each set_disable_timing -from PIN [get_cells NAME]
proc otkeep::sdc_breaks {text} {
    set breaks {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![string match set_disable_timing* $line]} {
            continue
        }
        if {![regexp {^set_disable_timing\s+-from\s+(\w+)\s+\[get_cells\s+\{?(\w+)\}?\]$} $line -> pin instance]} {
            fail "SDC line $number: cannot read '$line' as set_disable_timing -from PIN \[get_cells NAME\]"
        }
        if {[list $instance $pin] in $breaks} {
            fail "SDC line $number: $instance/$pin is broken twice"
        }
        lappend breaks [list $instance $pin]
    }
    if {![llength $breaks]} {
        fail "the SDC breaks no loop"
    }
    return $breaks
}

# {instance from to reasons} of each line of report_disabled_edges
proc otkeep::disabled_edges {text} {
    set edges {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) (\S+) (\S+) (\S.*)$} $line -> instance from to reasons]} {
            fail "disabled edges line $number: cannot read '$line'"
        }
        set words [lmap reason [split $reasons ,] {string trim $reason}]
        foreach word $words {
            if {![regexp {^\w+$} $word]} {
                fail "disabled edges line $number: cannot read reason '$word'"
            }
        }
        lappend edges [list $instance $from $to $words]
    }
    if {![llength $edges]} {
        fail "the disabled edges report is empty"
    }
    return $edges
}

# edges that OpenSTA broke for a loop, as "instance from to reasons"
proc otkeep::loop_edges {edges} {
    set loops {}
    foreach edge $edges {
        lassign $edge instance from to reasons
        if {"loop" in $reasons} {
            lappend loops "$instance $from $to [join $reasons {, }]"
        }
    }
    return $loops
}

# {start end arrival} of the one path of a report_checks report, in ns
proc otkeep::path_arrival {text what} {
    if {[regexp -all {data arrival time} $text] != 1 || [string match "*No paths found*" $text]} {
        fail "$what: the report holds no single path"
    }
    if {![regexp -line {^Startpoint: (\S+) } $text -> start] || ![regexp -line {^Endpoint: (\S+) } $text -> end]} {
        fail "$what: the report names no start or end point"
    }
    if {![regexp -line {^\s+(-?[0-9.]+)\s+data arrival time$} $text -> arrival] || ![string is double -strict $arrival]} {
        fail "$what: cannot read the arrival time"
    }
    return [list $start $end [expr {double($arrival)}]]
}

# the ring whose two phases take longest; rings is name -> {data null}
proc otkeep::slowest_ring {rings} {
    if {![dict size $rings]} {
        fail "no ring was timed"
    }
    set slowest {}
    dict for {name phases} $rings {
        set total [expr {[lindex $phases 0] + [lindex $phases 1]}]
        if {![llength $slowest] || $total > [lindex $slowest 1]} {
            set slowest [list $name $total]
        }
    }
    return $slowest
}

# master -> count of the instances of a structural netlist
proc otkeep::netlist_counts {text} {
    set counts {}
    regsub -all {//[^\n]*} $text {} text
    foreach {- master instance} [regexp -all -inline {(?:^|\n)\s*(\w+)\s+(\w+)\s*\(\s*\.} $text] {
        dict incr counts $master
    }
    if {![dict size $counts]} {
        fail "the netlist has no instance"
    }
    return $counts
}

# messages for each master whose count differs between two tables
proc otkeep::count_differences {expected found} {
    set messages {}
    foreach master [lsort -unique [concat [dict keys $expected] [dict keys $found]]] {
        set want [expr {[dict exists $expected $master] ? [dict get $expected $master] : 0}]
        set have [expr {[dict exists $found $master] ? [dict get $found $master] : 0}]
        if {$want != $have} {
            lappend messages "$master: $want in the netlist, $have in the routed block"
        }
    }
    return $messages
}

# the lines of the session's log: cell counts, breaks, rings, done
proc otkeep::timing_parse {log} {
    set parsed [dict create cells {} breaks {} rings {} done 0 loop 0 errors {}]
    set number 0
    foreach line [split $log \n] {
        incr number
        if {[string match "otkeep-timing *" $line]} {
            if {[regexp {^otkeep-timing cells (\S+) (\d+)$} $line -> master count]} {
                dict set parsed cells $master [scan $count %d]
            } elseif {[regexp {^otkeep-timing break (\S+) (\S+) (\S+)$} $line -> pin net driver]} {
                dict lappend parsed breaks [list $pin $net $driver]
            } elseif {[regexp {^otkeep-timing ring (\S+) (\S+) (\S+)$} $line -> name driver starts]} {
                dict set parsed rings $name [list $driver [split $starts ,]]
            } elseif {[regexp {^otkeep-timing core ([0-9.]+) ([0-9.]+)$} $line -> width height]} {
                dict set parsed core [list [expr {double($width)}] [expr {double($height)}]]
            } elseif {[regexp {^otkeep-timing placed ([0-9.]+)$} $line -> area]} {
                dict set parsed placed [expr {double($area)}]
            } elseif {$line eq "otkeep-timing done"} {
                dict set parsed done 1
            } elseif {$line eq "otkeep-timing loop"} {
                dict set parsed loop 1
            } else {
                fail "log line $number: cannot parse '$line'"
            }
        } elseif {[string match {\[ERROR *} $line] || [string match "Error: *" $line]} {
            dict lappend parsed errors $line
        }
    }
    return $parsed
}

# fails unless the session cut exactly the pins that the SDC breaks, in its order
proc otkeep::check_cut {parsed breaks} {
    set cut [lmap entry [dict get $parsed breaks] {lindex $entry 0}]
    set wanted [lmap pair $breaks {join $pair /}]
    if {$cut ne $wanted} {
        fail "the session cut {[join $cut]} where the SDC breaks {[join $wanted]}"
    }
}

proc otkeep::timing_run {out results sdc libs} {
    global env
    variable timing_script
    variable first_word
    variable sender_ring
    variable receiver_ring
    if {[auto_execok openroad] eq ""} {
        fail "openroad is not on PATH"
    }
    set kit_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    read_file $kit_lib "kit Liberty"
    set breaks [sdc_breaks [read_file $sdc SDC]]
    foreach name {6_final.odb 6_final.spef} {
        read_file [file join $results $name] "routed block"
    }
    set settings [dict create OMP_NUM_THREADS 1 OTKEEP_OUT [file normalize $out] \
        OTKEEP_ODB [file normalize [file join $results 6_final.odb]] \
        OTKEEP_SPEF [file normalize [file join $results 6_final.spef]] \
        OTKEEP_SDC [file normalize $sdc] OTKEEP_KIT_LIB $kit_lib \
        OTKEEP_LIBS [lmap lib $libs {file normalize $lib}] \
        OTKEEP_BREAKS [lmap pair $breaks {join $pair /}] \
        OTKEEP_FIRST_FROM [dict get $first_word from] OTKEEP_FIRST_TO [dict get $first_word to] \
        OTKEEP_SENDER_FROM [dict get $sender_ring from] OTKEEP_SENDER_TO [dict get $sender_ring to] \
        OTKEEP_RECEIVER_TO [dict get $receiver_ring to]]
    set log [file join $out openroad.log]
    set status [catch {exec env {*}[lmap {name value} $settings {string cat $name = $value}] \
        openroad -exit -no_init -threads 1 $timing_script < /dev/null > $log 2>@1} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] ni {CHILDSTATUS}} {
        fail "openroad did not run: $message; see $log"
    }
    set parsed [timing_parse [read_file $log "openroad log"]]
    if {[llength [dict get $parsed errors]]} {
        fail "[lindex [dict get $parsed errors] 0]; see $log"
    }

    # a loop is reported before anything else of the session
    set loops [loop_edges [disabled_edges [read_file [file join $out disabled.rpt] "disabled edges report"]]]
    if {[llength $loops]} {
        fail "OpenSTA broke [llength $loops] [expr {[llength $loops] == 1 ? "edge" : "edges"}] for a loop: [join $loops {; }]"
    }
    if {[dict get $parsed loop]} {
        fail "the session stopped at a loop that the disabled edges report does not show; see $log"
    }
    if {$status || ![dict get $parsed done]} {
        fail "openroad stopped before the end of the session; see $log"
    }
    check_cut $parsed $breaks
    foreach key {core placed} {
        if {![dict exists $parsed $key]} {
            fail "the session gave no $key area; see $log"
        }
    }
    return $parsed
}

proc otkeep::timing_main {out results sdc netlist libs} {
    file delete -force $out
    file mkdir $out
    set parsed [timing_run $out $results $sdc $libs]
    set differences [count_differences [netlist_counts [read_file $netlist netlist]] [dict get $parsed cells]]
    if {[llength $differences]} {
        fail "instances lost or added by the flow: [join $differences {; }]"
    }

    set lines {}
    lassign [path_arrival [read_file [file join $out latency.rpt] "latency report"] "latency report"] start end latency
    lappend lines "latency_ns = [format %.4f $latency]" "latency_path = $start $end"
    set rings {}
    dict for {name ring} [dict get $parsed rings] {
        set phases {}
        foreach phase {data null} {
            set path [file join $out ring_${name}_$phase.rpt]
            set arrival [lindex [path_arrival [read_file $path "ring report"] $path] 2]
            lappend phases $arrival
            lappend lines "ring_${name}_${phase}_ns = [format %.4f $arrival]"
        }
        dict set rings $name $phases
    }
    lassign [slowest_ring $rings] name total
    lappend lines "slowest_ring = $name" "slowest_ring_ns = [format %.4f $total]"
    lassign [dict get $parsed core] width height
    set core [expr {$width * $height}]
    lappend lines "core_um = [format %.2f $width] x [format %.2f $height]" "core_area_um2 = [format %.2f $core]" \
        "placed_area_um2 = [format %.2f [dict get $parsed placed]]" \
        "utilisation_pct = [format %.1f [expr {100.0 * [dict get $parsed placed] / $core}]]"
    dict for {master count} [dict get $parsed cells] {
        lappend lines "cells_$master = $count"
    }
    read_file [file join $out ncl_pipe.sdf] SDF
    write_file [file join $out timing.txt] [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh block/timing.tcl OUTDIR RESULTS SDC NETLIST LIB ..."
        exit 2
    }
    if {[catch {otkeep::timing_main {*}[lrange $argv 0 3] [lrange $argv 4 end]} message]} {
        puts stderr "timing: $message"
        exit 1
    }
}

# pin access of each cell between kit cells, in the N and FS rows
#
#   tclsh checks/access.tcl build/access build/lef/th22_1.lef ...
#
# The cell is the LEF's file name without .lef. Every signal pin needs at
# least two access points in both orientations.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]

namespace eval otkeep {
    variable access_script [file join [file dirname [file normalize [info script]]] access_openroad.tcl]
    variable access_orientations {N FS}
    variable access_least 2
}

# The lines of one OpenROAD log that the check reads: the signal pins, the
# counts, the pins that DRT-0073 reports without access, whether the script
# reached its end, and any other error OpenROAD printed.
proc otkeep::access_parse {log cell} {
    set parsed [dict create signals {} counts {} missing {} done 0 errors {}]
    set number 0
    foreach line [split $log \n] {
        incr number
        if {[string match "otkeep-access *" $line]} {
            if {[regexp {^otkeep-access signal (\S+)$} $line -> pin]} {
                dict lappend parsed signals $pin
            } elseif {[regexp {^otkeep-access count (\S+) (\d+)$} $line -> pin count]} {
                if {$pin ni [dict get $parsed signals]} {
                    fail "log line $number: a count for $pin, which is not a signal pin of $cell"
                }
                if {[dict exists $parsed counts $pin]} {
                    fail "log line $number: a second count for $pin"
                }
                dict set parsed counts $pin [scan $count %d]
            } elseif {[regexp {^otkeep-access done (\S+) (N|FS)$} $line -> name orient]} {
                if {$name ne $cell} {
                    fail "log line $number: done for $name, not $cell"
                }
                dict set parsed done 1
            } elseif {[regexp {^otkeep-access error: (.+)$} $line -> message]} {
                dict lappend parsed errors $message
            } else {
                fail "log line $number: cannot parse '$line'"
            }
        } elseif {[string match {\[ERROR DRT-0073\]*} $line]} {
            if {![regexp {^\[ERROR DRT-0073\] No access point for ([^/\s]+)/(\S+) \((\S+)\)\.$} $line -> inst pin master]} {
                fail "log line $number: cannot parse '$line'"
            }
            if {$inst ne "dut" || $master ne $cell} {
                fail "log line $number: kit cell $inst ($master) has no access point for pin $pin"
            }
            dict lappend parsed missing $pin
        } elseif {[string match {\[ERROR *} $line] || [string match "Error: *" $line]} {
            dict lappend parsed errors $line
        }
    }
    return $parsed
}

# The outcome of one run: {done COUNTS} with a count for every signal pin,
# the pins left unconnected counted as 0, or {retry DANGLING} when pin_access
# stopped on pins without access. The run is repeated with those pins left
# unconnected, because DRT-0073 stops pin access at the first such pin of a
# cell and so hides the counts of the others.
proc otkeep::access_step {parsed status dangling where} {
    set signals [dict get $parsed signals]
    set missing [dict get $parsed missing]
    if {![llength $signals]} {
        if {[llength [dict get $parsed errors]]} {
            fail "$where: [lindex [dict get $parsed errors] 0]"
        }
        fail "$where: openroad named no signal pin (exit status $status)"
    }
    if {[llength $missing]} {
        if {$status == 0} {
            fail "$where: DRT-0073 for [join $missing {, }], but openroad exited with status 0"
        }
        foreach pin $missing {
            if {$pin in $dangling} {
                fail "$where: DRT-0073 for $pin, which was left unconnected"
            }
            if {$pin ni $signals} {
                fail "$where: DRT-0073 for $pin, which is not a signal pin"
            }
        }
        return [list retry [lsort -unique [concat $dangling $missing]]]
    }
    if {[llength [dict get $parsed errors]]} {
        fail "$where: [lindex [dict get $parsed errors] 0]"
    }
    if {$status != 0} {
        fail "$where: openroad exited with status $status"
    }
    if {![dict get $parsed done]} {
        fail "$where: the log ends before the done line"
    }
    set counts [dict create]
    foreach pin $signals {
        if {$pin in $dangling} {
            dict set counts $pin 0
        } elseif {[dict exists $parsed counts $pin]} {
            dict set counts $pin [dict get $parsed counts $pin]
        } else {
            fail "$where: no count for pin $pin"
        }
    }
    return [list done $counts]
}

# one openroad run; returns its exit status and log
proc otkeep::run_openroad {folder lef cell orient dangling round} {
    global env
    variable access_script
    if {[auto_execok openroad] eq ""} {
        fail "openroad is not on PATH"
    }
    set env(OMP_NUM_THREADS) 1
    set env(OTKEEP_ACCESS_CELL) $cell
    set env(OTKEEP_ACCESS_LEF) [file normalize $lef]
    set env(OTKEEP_ACCESS_ORIENT) $orient
    set env(OTKEEP_ACCESS_DANGLING) $dangling
    set log [file join [file normalize $folder] $orient.$round.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec openroad -exit -no_init -threads 1 $access_script \
            < /dev/null > $log 2>@1} message options]
    } finally {
        cd $here
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            fail "openroad was killed by [lindex $code 2]; see $log"
        } else {
            fail "openroad did not run: $message"
        }
    }
    return [list $status [read_file $log "openroad log"]]
}

# counts of every signal pin of a cell in one orientation; at most one run
# more than the cell has signal pins
proc otkeep::access_orientation {folder lef cell orient} {
    set dangling {}
    set limit 1
    for {set round 1} {$round <= $limit} {incr round} {
        set where "$cell $orient, [file join $folder $orient.$round.log]"
        lassign [run_openroad $folder $lef $cell $orient $dangling $round] status log
        if {[catch {access_parse $log $cell} parsed]} {
            fail "$where: $parsed"
        }
        lassign [access_step $parsed $status $dangling $where] outcome value
        if {$outcome eq "done"} {
            return $value
        }
        set dangling $value
        set limit [expr {[llength [dict get $parsed signals]] + 1}]
    }
    fail "$cell $orient: pin access did not complete in $limit runs"
}

# One message per pin with fewer access points than the least in any
# orientation; table is cell -> pin -> orientation -> count.
proc otkeep::access_judge {table} {
    variable access_orientations
    variable access_least
    set failures {}
    dict for {cell pins} $table {
        if {![dict size $pins]} {
            fail "$cell has no signal pin"
        }
        dict for {pin counts} $pins {
            set least {}
            foreach orient $access_orientations {
                if {![dict exists $counts $orient]} {
                    fail "no count for $cell/$pin in $orient"
                }
                set count [dict get $counts $orient]
                if {![string is digit -strict $count]} {
                    fail "count '$count' for $cell/$pin in $orient is not a whole number"
                }
                if {![llength $least] || $count < [lindex $least 0]} {
                    set least [list $count $orient]
                } elseif {$count == [lindex $least 0]} {
                    lappend least $orient
                }
            }
            set orientations [lassign $least count]
            if {$count < $access_least} {
                lappend failures [format "%s/%s has %d access %s in %s, fewer than %d" $cell $pin $count \
                    [expr {$count == 1 ? "point" : "points"}] [join $orientations " and "] $access_least]
            }
        }
    }
    return $failures
}

proc otkeep::access_table {table} {
    variable access_orientations
    variable access_least
    set lines [list [format "%-16s %-8s %6s %6s" cell pin {*}$access_orientations]]
    dict for {cell pins} $table {
        dict for {pin counts} $pins {
            set values [lmap orient $access_orientations {dict get $counts $orient}]
            set verdict [expr {[tcl::mathfunc::min {*}$values] < $access_least ? "FAIL" : ""}]
            lappend lines [string trimright [format "%-16s %-8s %6d %6d  %s" $cell $pin {*}$values $verdict]]
        }
    }
    return [join $lines \n]
}

proc otkeep::access_main {out lefs} {
    global env
    variable access_orientations
    variable access_least
    if {![llength $lefs]} {
        fail "no LEF given"
    }
    if {[auto_execok openroad] eq ""} {
        fail "openroad is not on PATH"
    }
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
        fail "PDK_ROOT must point at the folder that holds sky130A"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    foreach path [list [file join $kit techlef sky130_fd_sc_hd__nom.tlef] [file join $kit lef sky130_fd_sc_hd.lef]] {
        read_file $path "kit LEF"
    }
    # all LEFs are looked at before the first run
    foreach lef $lefs {
        read_file $lef "LEF"
    }

    # a report or logs of an earlier run must not outlive a failed one
    file delete [file join $out access.txt]
    set table [dict create]
    foreach lef $lefs {
        set cell [file rootname [file tail $lef]]
        if {[dict exists $table $cell]} {
            fail "cell $cell is given twice"
        }
        set folder [file join $out $cell]
        file delete -force $folder
        file mkdir $folder
        dict set table $cell {}
        foreach orient $access_orientations {
            dict for {pin count} [access_orientation $folder $lef $cell $orient] {
                dict set table $cell $pin $orient $count
            }
        }
    }

    set failures [access_judge $table]
    set lines [list "access points per signal pin, cell between sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1" \
        [access_table $table]]
    if {[llength $failures]} {
        lappend lines "" {*}$failures
    } else {
        lappend lines "" "every signal pin has at least $access_least access points in N and FS"
    }
    set text [join $lines \n]\n
    write_file [file join $out access.txt] $text
    puts -nonewline $text
    if {[llength $failures]} {
        set count [llength $failures]
        fail "$count signal [expr {$count == 1 ? "pin has" : "pins have"}] fewer than $access_least access points; see [file join $out access.txt]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh checks/access.tcl OUTDIR LEF ..."
        exit 2
    }
    if {[catch {otkeep::access_main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "access: $message"
        exit 1
    }
}

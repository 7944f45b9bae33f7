# handshake testbench of the routed block in Icarus Verilog
#
#   tclsh block/testbench.tcl OUTDIR NETLIST SDF
#
# The testbench runs twice on the cells' Verilog models: with the models'
# own delays, and with -gspecify and the SDF of the timing session. The
# figures of both runs go to OUTDIR/testbench.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]

namespace eval otkeep {
    variable testbench [file join $repository tests cases block ncl_pipe_tb.v]
    variable testbench_words 8
    variable testbench_keys {latency_ns words_out done_words largest_period_ns errors}
}

# the kit's models of the kit cells in the block, read as libraries
proc otkeep::kit_models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT must point at the folder that holds sky130A"
    }
    set folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set models {}
    foreach name {primitives.v sky130_fd_sc_hd.v} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            fail "kit model $path: no such file"
        }
        lappend models -l $path
    }
    return $models
}

# Output of one run; sdf is empty for the run with the models' own delays.
# models are the cells' Verilog files.
proc otkeep::testbench_run {folder netlist models sdf} {
    variable testbench
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    foreach path [concat [list $testbench $netlist] $models] {
        read_file $path "testbench source"
    }
    set options {}
    set name unit
    if {$sdf ne ""} {
        read_file $sdf SDF
        set options [list -gspecify -ginterconnect "-DSDF=\"[file normalize $sdf]\""]
        set name sdf
    }
    file mkdir $folder
    set program [file join $folder $name.vvp]
    file delete $program
    if {[catch {exec iverilog -g2005 {*}$options -o $program $testbench $netlist {*}$models {*}[kit_models] 2>@1} message]} {
        if {![file exists $program]} {
            fail "iverilog did not compile the testbench: [lindex [split $message \n] 0]"
        }
    }
    if {[catch {exec vvp -n $program < /dev/null 2>@1} output]} {
        fail "vvp stopped: [lindex [split $output \n] end]"
    }
    write_file [file join $folder $name.txt] $output\n
    return $output
}

# Figures of one run's output. Icarus takes the typical value of the SDF
# header's VOLTAGE and TEMPERATURE, which OpenSTA leaves empty, and refuses
# those two lines. It applies no timing check of the SDF and says so once
# for each TIMINGCHECK group, which holds the recovery and removal of the
# reset pins; the testbench releases the reset while the inputs are NULL,
# where no data edge races it. Any other SDF complaint fails the run.
proc otkeep::testbench_parse {output {sdf_text ""}} {
    variable testbench_keys
    set figures [dict create periods {} messages {}]
    set sdf_lines [split $sdf_text \n]
    set finished 0
    set number 0
    foreach line [split $output \n] {
        incr number
        if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                fail "testbench line $number: '$value' is not a number"
            }
            if {[regexp {^period_(\d+)_ns$} $key -> index]} {
                dict lappend figures periods [expr {double($value)}]
            } elseif {$key in $testbench_keys} {
                if {[dict exists $figures $key]} {
                    fail "testbench line $number: $key is given twice"
                }
                dict set figures $key [expr {double($value)}]
            } else {
                fail "testbench line $number: unknown figure $key"
            }
        } elseif {[regexp {^SDF ERROR: .*:(\d+): (.*)$} $line -> sdf_number message]} {
            set text [string trim [lindex $sdf_lines [expr {$sdf_number - 1}]]]
            if {$message ne "Chosen value not defined." || ![regexp {^\((VOLTAGE|TEMPERATURE) } $text]} {
                fail "testbench line $number: $line"
            }
        } elseif {[regexp {^SDF WARNING: .*:(\d+): (.*)$} $line -> sdf_number message]} {
            set text [string trim [lindex $sdf_lines [expr {$sdf_number - 1}]]]
            if {$message ne "TIMINGCHECK not supported." || $text ne "(TIMINGCHECK"} {
                fail "testbench line $number: $line"
            }
        } elseif {[string match "error: *" $line]} {
            dict lappend figures messages [string range $line 7 end]
        } elseif {[string match {*$finish called at*} $line]} {
            set finished 1
        } elseif {[regexp {^(SDF |Error|ERROR|VCD |warning)} $line]} {
            fail "testbench line $number: $line"
        }
    }
    if {!$finished} {
        fail "the testbench did not reach its end"
    }
    foreach key $testbench_keys {
        if {![dict exists $figures $key]} {
            fail "the testbench printed no $key"
        }
    }
    return $figures
}

# messages for a run whose words were wrong, lost or in error
proc otkeep::testbench_judge {figures} {
    variable testbench_words
    set messages [dict get $figures messages]
    if {[dict get $figures errors] != [llength $messages]} {
        lappend messages "the testbench counted [format %g [dict get $figures errors]] errors and printed [llength $messages]"
    }
    if {[dict get $figures words_out] != $testbench_words} {
        lappend messages "[format %g [dict get $figures words_out]] of $testbench_words words out"
    }
    if {[dict get $figures done_words] != $testbench_words} {
        lappend messages "done rose [format %g [dict get $figures done_words]] times for $testbench_words words"
    }
    set periods [dict get $figures periods]
    if {[llength $periods] != $testbench_words - 1} {
        lappend messages "[llength $periods] periods where [expr {$testbench_words - 1}] were expected"
    } elseif {abs([tcl::mathfunc::max {*}$periods] - [dict get $figures largest_period_ns]) > 1e-9} {
        lappend messages "the largest period is given as [dict get $figures largest_period_ns] ns, and the periods' largest is [tcl::mathfunc::max {*}$periods] ns"
    }
    return $messages
}

proc otkeep::testbench_main {out netlist sdf} {
    variable repository
    file mkdir $out
    file delete [file join $out testbench.txt]
    set models [lsort [glob -nocomplain -directory [file join $repository verilog] *.v]]
    if {![llength $models]} {
        fail "no cell model in verilog/"
    }
    set lines {}
    foreach run {unit sdf} {
        set file [expr {$run eq "sdf" ? $sdf : ""}]
        set output [testbench_run $out $netlist $models $file]
        set figures [testbench_parse $output [expr {$file eq "" ? "" : [read_file $file SDF]}]]
        set messages [testbench_judge $figures]
        if {[llength $messages]} {
            fail "$run run: [join $messages {; }]"
        }
        foreach key {latency_ns largest_period_ns} {
            lappend lines "${run}_$key = [format %.4f [dict get $figures $key]]"
        }
        lappend lines "${run}_periods_ns = [lmap period [dict get $figures periods] {format %.4f $period}]"
    }
    write_file [file join $out testbench.txt] [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh block/testbench.tcl OUTDIR NETLIST SDF"
        exit 2
    }
    if {[catch {otkeep::testbench_main {*}$argv} message]} {
        puts stderr "testbench: $message"
        exit 1
    }
}

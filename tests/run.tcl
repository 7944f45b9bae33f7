set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set pending_file [file join $root signoff pending]

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/run.tcl ?PATTERN?"
    exit 2
}
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]

# Each file runs in a child tclsh that reports one @otkeep line per test.
# test and testConstraint are wrapped there: the first to tell the outcome
# of each test from the tcltest tallies, the second to learn which
# constraints the file itself declares, because a test may be skipped only
# on one of those.
set driver {
    package require tcltest
    fconfigure stdout -buffering line
    tcltest::configure -verbose {body error} -tmpdir @TMPDIR@
    set otkeep_file @FILE@
    set otkeep_pattern @PATTERN@

    namespace eval tcltest {
        variable otkeep_declared {}
        rename test otkeep_test
        rename testConstraint otkeep_testConstraint
    }

    proc tcltest::testConstraint {constraint args} {
        variable otkeep_declared
        if {[llength $args] && [uplevel 1 {namespace current}] ne "::tcltest"} {
            dict set otkeep_declared $constraint 1
        }
        tailcall otkeep_testConstraint $constraint {*}$args
    }

    proc tcltest::test {name args} {
        variable testLevel
        variable numTests
        variable skippedBecause
        variable otkeep_declared
        if {$testLevel > 0} {
            return [uplevel 1 [list ::tcltest::otkeep_test $name {*}$args]]
        }
        if {![string match $::otkeep_pattern $name]} {
            return
        }

        set passed $numTests(Passed)
        set failed $numTests(Failed)
        set skipped $numTests(Skipped)
        set reasons [array get skippedBecause]
        catch {uplevel 1 [list ::tcltest::otkeep_test $name {*}$args]} result options

        if {$numTests(Failed) > $failed} {
            puts [list @otkeep fail $name]
        } elseif {$numTests(Passed) > $passed} {
            puts [list @otkeep pass $name]
        } elseif {$numTests(Skipped) > $skipped} {
            set reason ?
            foreach {constraint count} [array get skippedBecause] {
                if {![dict exists $reasons $constraint] || [dict get $reasons $constraint] < $count} {
                    set reason $constraint
                }
            }
            set declared [expr {$reason ne "?"}]
            foreach word [regexp -all -inline {[.\w]+} $reason] {
                if {![dict exists $otkeep_declared $word]} {
                    set declared 0
                }
            }
            puts [list @otkeep [expr {$declared ? "skip" : "undeclared"}] $name $reason]
        }
        return -options $options $result
    }

    if {[catch {uplevel #0 [list source $otkeep_file]} message]} {
        puts stderr "error in [file tail $otkeep_file]: $::errorInfo"
        exit 1
    }
    puts [list @otkeep done]
    exit 0
}

proc pending_tests {path} {
    set listed {}
    if {![file exists $path]} {
        return $listed
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^tests:(\S+)\s*(.*)$} [string trim $line] -> name reason]} {
            dict set listed $name $reason
        }
    }
    return $listed
}

# lines of one test's failure report in the tcltest output
proc failure_report {lines name} {
    set escaped [string map {* \\* ? \\? \[ \\\[ \] \\\] \\ \\\\} $name]
    set first [lsearch -glob $lines "==== $escaped *"]
    set last [lsearch -exact $lines "==== $name FAILED"]
    if {$first < 0 || $last < $first} {
        return {}
    }
    return [lrange $lines $first $last]
}

set listed [pending_tests $pending_file]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-run-[pid]]
set passed 0
set failed 0
set misses 0
set skips 0
set seen {}
cd $root

proc report_failure {name text {details {}}} {
    global listed failed misses
    if {[dict exists $listed $name]} {
        puts "listed miss $name: [dict get $listed $name]"
        incr misses
        return
    }
    puts "FAILED $name$text"
    foreach line $details {
        puts [string trimright "    $line"]
    }
    incr failed
}

foreach file [lsort [glob -nocomplain -directory $tests_dir *.test]] {
    set tail [file tail $file]
    file delete -force $scratch
    file mkdir $scratch
    set script [string map [list @TMPDIR@ [list $scratch] @FILE@ [list $file] \
        @PATTERN@ [list $pattern]] $driver]
    set status [catch {exec [info nameofexecutable] << $script 2>@1} output]
    file delete -force $scratch
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }

    # tcltest's own report lines apart from the outcomes
    set results {}
    set other {}
    foreach line [split $output \n] {
        if {[string match "@otkeep *" $line] && ![catch {llength $line}]} {
            lappend results [lrange $line 1 end]
        } else {
            lappend other $line
        }
    }

    set done 0
    foreach result $results {
        lassign $result kind name reason
        if {$kind eq "done"} {
            set done 1
            continue
        }
        dict set seen $name 1
        switch -- $kind {
            pass {
                if {[dict exists $listed $name]} {
                    puts "FAILED $name: passes but is listed in signoff/pending"
                    incr failed
                } else {
                    incr passed
                }
            }
            fail {
                report_failure $name "" [failure_report $other $name]
            }
            skip {
                puts "skipped $name ($reason)"
                incr skips
            }
            undeclared {
                report_failure $name ": skipped on '$reason', which $tail does not declare"
            }
        }
    }
    if {!$done} {
        dict set seen $tail 1
        report_failure $tail ": did not run to its end" [lrange $other end-19 end]
    }
}

if {$pattern eq "*"} {
    foreach name [dict keys $listed] {
        if {![dict exists $seen $name]} {
            puts "note: signoff/pending lists tests:$name, which did not run"
        }
    }
}
if {$misses > 0} {
    puts "$misses listed [expr {$misses == 1 ? "miss" : "misses"}]"
}
if {$skips > 0} {
    puts "$skips skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

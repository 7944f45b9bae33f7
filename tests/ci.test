package require tcltest
namespace import tcltest::*

# .ci/tally: the CI line from the log of make test and its exit status

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ci]

# runs the tally; returns its exit code and last line
proc tally {args} {
    global root
    set status [catch {exec bash [file join $root .ci tally] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code error
        }
    }
    # exec adds its own line after a non-zero exit
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

test ci-1.1 {an open verdict passes and counts the sign-off} -body {
    tally [file join $cases open.txt] 0
} -result {0 {194 passed, 0 failed}}

test ci-1.2 {a passing verdict passes} -body {
    tally [file join $cases pass.txt] 0
} -result {0 {194 passed, 0 failed}}

test ci-1.3 {a partial verdict fails CI though signoff exits 0} -body {
    tally [file join $cases partial.txt] 0
} -result {1 {193 passed, 1 failed}}

test ci-1.4 {a failing verdict fails} -body {
    tally [file join $cases fail.txt] 1
} -result {1 {193 passed, 1 failed}}

test ci-1.5 {a log with no verdict fails} -body {
    tally [file join $cases noverdict.txt] 0
} -result {1 {193 passed, 1 failed}}

test ci-1.6 {a log with no runner count fails} -body {
    tally [file join $cases nocount.txt] 0
} -result {1 {1 passed, 1 failed}}

test ci-1.7 {failed unit tests are counted and keep the exit status} -body {
    tally [file join $cases unitfail.txt] 2
} -result {2 {192 passed, 2 failed}}

test ci-1.8 {a count printed after the sign-off banner is not the runner's} -body {
    tally [file join $cases banner.txt] 0
} -result {0 {194 passed, 0 failed}}

test ci-2.1 {a missing log is refused} -body {
    lindex [tally [file join $cases none.txt] 0] 0
} -result 2

test ci-2.2 {a status that is no number is refused} -body {
    lindex [tally [file join $cases open.txt] zero] 0
} -result 2

cleanupTests

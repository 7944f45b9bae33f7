package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]
set scratch [makeDirectory otkeep-errors]

# one retargeter session; returns its exit status, stderr and the outputs left
proc emit {cell {template templates/hd272.tcl}} {
    global root scratch env
    set out [file join $scratch out]
    file delete -force $out
    foreach kind {mag gds lef} {
        file mkdir [file join $out $kind]
        set stale [open [file join $out $kind th22_1.$kind] w]
        puts $stale stale
        close $stale
    }
    set env(OTKEEP_CELL) $cell
    set env(OTKEEP_TEMPLATE) [file join $root $template]
    set env(OTKEEP_OUT) $out
    set rc [catch {exec magic -dnull -noconsole \
        -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $root otkeep emit.tcl] < /dev/null 2>@1} output options]
    set status [expr {$rc ? [lindex [dict get $options -errorcode] 2] : 0}]
    set emitted [lsort [glob -nocomplain -directory $out */*]]
    set message [lsearch -inline -glob [split $output \n] emit:*]
    return [list $status $message [llength $emitted]]
}

# design review R4
test errors-1.1 {a garbled dict stops Magic with status 1 and no output} -constraints magic -body {
    emit [file join $root tests cases garbled th22_1.tcl]
} -match glob -result {1 {emit: cell */garbled/th22_1.tcl: does not read as Tcl*} 0}

test errors-1.2 {a dict without columns stops Magic with status 1 and no output} -constraints magic -body {
    emit [file join $root tests cases missing_key th22_1.tcl]
} -match glob -result {1 {emit: cell */missing_key/th22_1.tcl: key 'columns' missing} 0}

test errors-1.3 {an unfoldable width stops Magic with status 1 and no output} -constraints magic -setup {
    set source [open [file join $root cells th22_1.tcl]]
    set text [read $source]
    close $source
    file mkdir [file join $scratch unfoldable]
    set copy [open [file join $scratch unfoldable th22_1.tcl] w]
    puts $copy [regsub {(MNA \{[^\}]* w) 0\.64} $text {\1 0.70}]
    close $copy
} -body {
    emit [file join $scratch unfoldable th22_1.tcl]
} -match glob -result {1 {emit: cell th22_1 device MNA (0.70 um): no fold fits the hd272 row*} 0}

test errors-1.4 {a missing cell file stops Magic with status 1 and no output} -constraints magic -body {
    emit [file join $root tests cases nocell th22_1.tcl]
} -match glob -result {1 {emit: cell */nocell/th22_1.tcl: no such file} 0}

test errors-1.5 {th22_1 is emitted, each output once} -constraints magic -body {
    emit [file join $root cells th22_1.tcl]
} -result {0 {} 3}

# design review R3: the read-back
test errors-2.1 {gencell widening a 0.36 um nfet is refused by the read-back} -constraints magic -body {
    set env(OTKEEP_ROOT) $root
    catch {exec magic -dnull -noconsole \
        -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $root tests cases readback.tcl] < /dev/null 2>@1} output
    lsearch -inline -glob [split $output \n] READBACK*
} -result {READBACK cell demo finger MNA.0: gencell drew w 0.42 for 0.36}

cleanupTests

# The design rule check of a cell that signoff does not judge: Magic's full
# rules (drc(full)) on the cell read back from its GDS. Writes the count and
# each rule with its boxes to the report and exits 1 where any rule is broken
# or the check can't run.
#
#   OTKEEP_GDS=build/relaxed333/gds/th22_1.gds OTKEEP_OUT=build/relaxed333/drc/th22_1.txt \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/drc.tcl

set otkeep_here [file dirname [file normalize [info script]]]

proc otkeep_drc_main {} {
    source [file join $::otkeep_here gds_cell.tcl]
    lassign [otkeep_gds_cell] name out gds
    drc style drc(full)
    drc check
    drc catchup
    set count [drc listall count total]
    if {![string is integer -strict $count]} {
        error "Magic gave no error count for $name: '$count'"
    }
    set lines [list "$name: $count DRC errors in Magic's drc(full) rules, read from $gds"]
    set listed 0
    foreach {why boxes} [drc listall why] {
        lappend lines "$why: [llength $boxes] at [lrange $boxes 0 3]"
        incr listed [llength $boxes]
    }
    if {($count == 0) != ($listed == 0)} {
        error "Magic counts $count errors for $name and lists $listed"
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    return $count
}

if {[catch otkeep_drc_main count]} {
    puts stderr "drc: $count"
    exit 1
}
if {$count > 0} {
    puts stderr "drc: $count errors, see $::env(OTKEEP_OUT)"
    exit 1
}
quit -noprompt

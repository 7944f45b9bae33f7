package require tcltest
namespace import tcltest::*

# Liberty figures that signoff does not re-simulate to a tight bound, set
# against a second ngspice run written here apart from the characteriser's
# deck: leakage of two states against an operating point, and the internal
# energy of one rise and one fall against the supply charge of a transient.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]
source [file join $root otkeep liberty.tcl]

set lib_path [file join $root build lib otkeep_tt.lib]
set netlist [file join $root build extracted th22_1.spice]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-figures-[pid]]
file delete -force $scratch
file mkdir $scratch

# table point of the energy runs: slew index 2 and load index 4 of tt
set vdd 1.8
set slew_index 2
set load_index 4

set library [otkeep::liberty_read $lib_path]
set lib_cell [otkeep::liberty_cell $library th22_1]
set table [otkeep::liberty_table $library \
    [lindex [otkeep::liberty_groups [lindex [otkeep::liberty_timings [otkeep::liberty_pin $lib_cell Z]] 0] cell_rise] 0]]
set slew [lindex [dict get $table index_1] $slew_index]
set load [lindex [dict get $table index_2] $load_index]

proc leakage {when} {
    global library lib_cell
    foreach group [otkeep::liberty_groups $lib_cell leakage_power] {
        if {[otkeep::liberty_attribute $group when] eq $when} {
            return [otkeep::liberty_attribute $group value]
        }
    }
    return -code error "no leakage state $when"
}

proc energy {related table} {
    global library lib_cell slew_index load_index
    foreach group [otkeep::liberty_groups [otkeep::liberty_pin $lib_cell Z] internal_power] {
        if {[otkeep::liberty_attribute $group related_pin] eq $related} {
            set found [otkeep::liberty_table $library [lindex [otkeep::liberty_groups $group $table] 0]]
            return [otkeep::liberty_entry $found $slew_index $load_index]
        }
    }
    return -code error "no internal_power from $related"
}

# The energy window starts at the edge and runs 20 ns, by which time the
# output has settled at this load. Leakage over it is under 1e-6 pJ.
set deck [string map [list @MODELS@ $models @NETLIST@ $netlist @VDD@ $vdd \
    @RAMP@ [expr {$slew / 0.6}]n @LOAD@ ${load}p] {second run of th22_1 figures
.lib @MODELS@ tt
.include @NETLIST@
.temp 27

* leakage, both inputs low and both high
xlow 0 0 0 0 plow plow zlow th22_1
vplow plow 0 @VDD@
xhigh ahigh ahigh 0 0 phigh phigh zhigh th22_1
vphigh phigh 0 @VDD@
vahigh ahigh 0 @VDD@

* Energy of A rising with B high, and of A falling with B low, each from
* the operating point of its held state, as the characteriser's table runs
* start. Reached instead by B's edge 4 ns before A's, the node between the
* two NULL-going pfets had not settled: 0.76 V at A's fall against 0.47 V at
* the operating point, which took 5 % off the fall energy (2026-12-20).
xrise arise brise 0 0 prise prise zrise th22_1
vprise prise 0 @VDD@
varise arise 0 pwl(0 0 5n 0 '5n+@RAMP@' @VDD@)
vbrise brise 0 @VDD@
crise zrise 0 @LOAD@
xfall afall bfall 0 0 pfall pfall zfall th22_1
vpfall pfall 0 @VDD@
vafall afall 0 pwl(0 @VDD@ 5n @VDD@ '5n+@RAMP@' 0)
vbfall bfall 0 0
cfall zfall 0 @LOAD@
.nodeset v(zrise)=0 v(xrise.zn)=@VDD@ v(zfall)=@VDD@ v(xfall.zn)=0

.control
option gmin=1e-15
op
let low = -@VDD@*vplow#branch
let high = -@VDD@*(vphigh#branch+vahigh#branch)
echo "leak low $&low"
echo "leak high $&high"
option gmin=1e-12
tran 2p 25n 0 2p
meas tran qrise integ i(vprise) from=5n to=25n
meas tran qfall integ i(vpfall) from=5n to=25n
echo "charge rise $&qrise"
echo "charge fall $&qfall"
.endc
.end
}]
set deck_path [file join $scratch second.sp]
set channel [open $deck_path w]
puts -nonewline $channel $deck
close $channel
set ::env(OMP_NUM_THREADS) 1
set log [exec ngspice -b $deck_path < /dev/null 2>@1]

proc figure {log words} {
    if {![regexp -line "^$words (\\S+)$" $log -> value] || ![string is double -strict $value]} {
        return -code error "no figure '$words' in the second run"
    }
    return $value
}

proc ratio {a b} {
    format %.3f [expr {double($a) / $b}]
}

test figures-1.1 {leakage with both inputs low is within 2 % of an operating point} -body {
    set watts [figure $log "leak low"]
    set ratio [ratio [leakage "!A&!B&!Z"] [expr {$watts * 1e9}]]
    expr {abs($ratio - 1) < 0.02 ? "agree" : "ratio $ratio"}
} -result agree

test figures-1.2 {leakage with both inputs high is within 2 % of an operating point} -body {
    set watts [figure $log "leak high"]
    set ratio [ratio [leakage "A&B&Z"] [expr {$watts * 1e9}]]
    expr {abs($ratio - 1) < 0.02 ? "agree" : "ratio $ratio"}
} -result agree

# the two states differ by more than the bound, so a swap would be caught
test figures-1.3 {the two leakage states differ by more than a factor of 2} -body {
    expr {[leakage "A&B&Z"] > 2 * [leakage "!A&!B&!Z"]}
} -result 1

test figures-2.1 {rise_power from A is the supply energy less half of C V^2, within 3 %} -body {
    set joules [expr {-[figure $log "charge rise"] * $vdd}]
    set expected [expr {($joules - 0.5 * $load * 1e-12 * $vdd * $vdd) * 1e12}]
    set ratio [ratio [energy A rise_power] $expected]
    expr {abs($ratio - 1) < 0.03 ? "agree" : "ratio $ratio"}
} -result agree

test figures-2.2 {fall_power from A is the supply energy less half of C V^2, within 3 %} -body {
    set joules [expr {-[figure $log "charge fall"] * $vdd}]
    set expected [expr {($joules - 0.5 * $load * 1e-12 * $vdd * $vdd) * 1e12}]
    set ratio [ratio [energy A fall_power] $expected]
    expr {abs($ratio - 1) < 0.03 ? "agree" : "ratio $ratio"}
} -result agree

# the two edges differ by more than the bound, so a swap would be caught
test figures-2.3 {rise and fall energy at this point differ by more than a factor of 2} -body {
    expr {[energy A rise_power] > 2 * [energy A fall_power]}
} -result 1

file delete -force $scratch
cleanupTests

package require tcltest
namespace import tcltest::*

# Liberty figures that signoff does not re-simulate to a tight bound, set
# against a second ngspice run written here apart from the characteriser's
# deck: leakage of two states against an operating point, the internal
# energy of one rise and one fall against the supply charge of a transient,
# and one recovery time against a scan of the race that it bounds.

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

# Recovery of th22r0_1's RESET_B against A falling, with B high, at the
# constraint point of A's slowest and RESET_B's fastest slew, where the two
# orders of the slews give values 1.7 times apart at tt. The recovery is the
# least separation of A's 50 % point after RESET_B's at which Z ends high and
# crosses its middle no more than 10 % later than with A far later. The scan
# here runs that race apart from the characteriser's deck: one run with A
# 3 ns after the recovery gives Z's delay from the release, then 51 runs from
# 0.5 to 1.5 times the recovery in steps of 2 %, each from the operating
# point under reset, each judged by Z at 1.1 times that delay and at the end.
set recovery_lib [otkeep::liberty_cell $library th22r0_1]
proc constraint {pin related type} {
    global library recovery_lib
    foreach timing [otkeep::liberty_timings [otkeep::liberty_pin $recovery_lib $pin]] {
        if {[otkeep::liberty_attribute $timing related_pin] eq $related
                && [otkeep::liberty_attribute $timing timing_type] eq $type} {
            return [otkeep::liberty_table $library [lindex [otkeep::liberty_groups $timing rise_constraint] 0]]
        }
    }
    return -code error "no $type rise_constraint of $pin against $related"
}
set recovery_table [constraint RESET_B A recovery_falling]
set recovery [otkeep::liberty_entry $recovery_table 2 0]
set recovery_swapped [otkeep::liberty_entry $recovery_table 0 2]
set a_ramp [expr {[lindex [dict get $recovery_table index_1] 2] / 0.6}]
set reset_ramp [expr {[lindex [dict get $recovery_table index_2] 0] / 0.6}]
set scan [string map [list @MODELS@ $models @NETLIST@ [file join $root build extracted th22r0_1.spice] \
    @VDD@ $vdd @HALF@ [expr {$vdd / 2}] @HIGH@ [expr {0.9 * $vdd}] @R@ ${recovery}n @AR@ ${a_ramp}n \
    @RR@ ${reset_ramp}n] {scan of th22r0_1's recovery
.lib @MODELS@ tt
.include @NETLIST@
.temp 27
xr a b rb 0 0 p p z th22r0_1
vp p 0 @VDD@
vb b 0 @VDD@
va a 0 pwl(0 @VDD@)
vrb rb 0 pwl(0 0)
cz z 0 0.5f
.control
option gmin=1e-12 reltol=1e-5
let r0 = 1n
let r1 = r0 + @RR@
let r50 = r0 + @RR@ / 2
let k = -1
let delay = 0
let at = 0
while k le 50
  if k lt 0
    let sep = @R@ + 3n
  else
    let sep = (0.5 + 0.02 * k) * @R@
  end
  let a0 = r50 + sep - @AR@ / 2
  let a1 = a0 + @AR@
  let stop = a1 + 3n
  alter @vrb[pwl] = [ 0 0 $&r0 0 $&r1 @VDD@ ]
  alter @va[pwl] = [ 0 @VDD@ $&a0 @VDD@ $&a1 0 ]
  tran 2p $&stop 0 10p
  if k lt 0
    meas tran zmid when v(z)=@HALF@ rise=1
    let delay = zmid - r50
    let at = r50 + 1.1 * delay
    echo "delay $&delay"
  else
    meas tran zat find v(z) at=$&at
    let zend = v(z)[length(time)-1]
    let ok = (zat gt @HALF@) * (zend gt @HIGH@)
    echo "scan $&k $&ok"
  end
  destroy all
  let k = k + 1
end
.endc
.end
}]
set scan_path [file join $scratch scan.sp]
set channel [open $scan_path w]
puts -nonewline $channel $scan
close $channel
set scan_log [exec ngspice -b $scan_path < /dev/null 2>@1]

# the first step of the scan from which on every run holds
proc scan_boundary {log count} {
    set holds {}
    foreach {- step value} [regexp -all -line -inline {^scan (\S+) (\S+)$} $log] {
        if {![string is double -strict $value]} {
            return -code error "scan step $step reads '$value'"
        }
        dict set holds [expr {int($step)}] [expr {$value == 1}]
    }
    if {[dict size $holds] != $count} {
        return -code error "the scan gave [dict size $holds] runs of $count"
    }
    set first ""
    for {set step [expr {$count - 1}]} {$step >= 0 && [dict get $holds $step]} {incr step -1} {
        set first $step
    }
    return $first
}

test figures-3.1 {the scan of th22r0_1's race is disturbed at half the recovery and holds at 1.5 times it} -body {
    set boundary [scan_boundary $scan_log 51]
    list [expr {$boundary ne "" && $boundary > 0}]
} -result 1

test figures-3.2 {recovery of RESET_B against A falling lies within 5 % below and 10 % above the scanned separation} -body {
    set boundary [scan_boundary $scan_log 51]
    set separation [expr {(0.5 + 0.02 * $boundary) * $recovery}]
    set ratio [ratio $recovery $separation]
    expr {$ratio >= 0.95 && $ratio <= 1.10 ? "agree" : "ratio $ratio"}
} -result agree

# the two orders of the slews differ by more than the bound, so a swapped
# index would be caught
test figures-3.3 {recovery at A's slowest and RESET_B's fastest slew and at the swapped point differ by more than 1.3 times} -body {
    expr {$recovery > 1.3 * $recovery_swapped}
} -result 1

test figures-3.4 {a scan with a run missing, or with a step that reads no number, is refused} -body {
    list [catch {scan_boundary [regsub -line {^scan 7 .*$} $scan_log {}] 51} one] $one \
        [catch {scan_boundary [regsub -line {^scan 7 .*$} $scan_log {scan 7 x}] 51} two] $two
} -result {1 {the scan gave 50 runs of 51} 1 {scan step 7 reads 'x'}}

test figures-3.5 {a scan that holds only from its last step on, or nowhere, gives that step or none} -body {
    set late [join [lmap k [lsearch -all [lrepeat 51 x] *] {format "scan %d %d" $k [expr {$k >= 50}]}] \n]
    set never [join [lmap k [lsearch -all [lrepeat 51 x] *] {format "scan %d 0" $k}] \n]
    list [scan_boundary $late 51] [scan_boundary $never 51]
} -result {50 {}}

file delete -force $scratch
cleanupTests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {otkeep/common.tcl otkeep/logic.tcl char/corners.tcl char/arcs.tcl char/plan.tcl char/deck.tcl} {
    source [file join $root $part]
}
source [file join $root benches cycle.tcl]
source [file join $root char datasheet.tcl]

set cases [file join $root tests cases datasheet]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-datasheet-[pid]]
file delete -force $scratch
file mkdir $scratch
set th22 [otkeep::load_cell [file join $root cells th22_1.tcl]]
set pairs_path [file join $root char pairs.tcl]
set pairs [source $pairs_path]
set and2 [source [file join $root char kit sky130_fd_sc_hd__and2_1.tcl]]

proc write_text {text path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a pairs file with th22_1's pair changed, beside a copy of the kit folder
proc pairs_with {key value} {
    global pairs root scratch
    set folder [file join $scratch pairs[incr ::pair_files]]
    file mkdir $folder
    file copy [file join $root char kit] [file join $folder kit]
    set changed $pairs
    dict set changed th22_1 $key $value
    return [write_text [list return $changed] [file join $folder pairs.tcl]]
}

proc kit_with {key value} {
    global and2 scratch
    set changed $and2
    dict set changed $key $value
    return [write_text [list return $changed] [file join $scratch kit[incr ::kit_files] sky130_fd_sc_hd__and2_1.tcl]]
}

# pairs and kit cells
test datasheet-1.1 {every cell of the library has a pair whose kit cell loads} -body {
    lmap name {th22_1 th22r0_1 th22r1_1 th23_1 drlatr_1 th33_1 th22_2 th24_1} {
        dict get [otkeep::load_pair $pairs_path [otkeep::load_cell [file join $root cells $name.tcl]]] kit
    }
} -result {sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__and3_1 sky130_fd_sc_hd__a21bo_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__dlrtp_1 sky130_fd_sc_hd__and3_1 sky130_fd_sc_hd__and2_2 sky130_fd_sc_hd__o22a_1}

test datasheet-1.2 {a kit cell with a key of a drawn cell is refused} -body {
    otkeep::load_kit_cell [kit_with devices {}]
} -returnCodes error -match glob -result {kit cell */sky130_fd_sc_hd__and2_1.tcl: key 'devices' is not one of name, pins, function and nodesets}

test datasheet-1.3 {a kit cell without a function is refused} -body {
    set path [kit_with function {}]
    set text [string map {"function {}" ""} [otkeep::read_file $path kit]]
    write_text $text $path
    otkeep::load_kit_cell $path
} -returnCodes error -match glob -result {kit cell */sky130_fd_sc_hd__and2_1.tcl: key 'function' missing}

test datasheet-1.4 {a nodeset level that names no output is refused} -body {
    otkeep::load_kit_cell [kit_with nodesets {a_59_75 {!A}}]
} -returnCodes error -match glob -result {kit cell *: the level of a_59_75 names 'A', which is no output}

test datasheet-1.5 {a nodeset on a name that is no node is refused} -body {
    otkeep::load_kit_cell [kit_with nodesets {x.a_59_75 {!X}}]
} -returnCodes error -match glob -result {kit cell *: 'x.a_59_75' is not a node name}

test datasheet-1.6 {a kit pin left unmapped is refused} -body {
    otkeep::load_pair [pairs_with pins {A A Z X}] $th22
} -returnCodes error -match glob -result {datasheet pairs *: th22_1: B of sky130_fd_sc_hd__and2_1 is mapped from no pin}

test datasheet-1.7 {a kit pin mapped twice is refused} -body {
    otkeep::load_pair [pairs_with pins {A A B A Z X}] $th22
} -returnCodes error -match glob -result {datasheet pairs *: th22_1: A of sky130_fd_sc_hd__and2_1 is mapped twice}

test datasheet-1.8 {an input mapped onto an output is refused} -body {
    otkeep::load_pair [pairs_with pins {A X B B Z A}] $th22
} -returnCodes error -match glob -result {datasheet pairs *: th22_1: A is an input and X of sky130_fd_sc_hd__and2_1 an output}

test datasheet-1.9 {an input that is neither data nor idle is refused} -body {
    otkeep::load_pair [pairs_with data {A}] $th22
} -returnCodes error -match glob -result {datasheet pairs *: th22_1: input B must be either a data input or idle}

test datasheet-1.10 {an input that is both data and idle is refused} -body {
    otkeep::load_pair [pairs_with idle {B 0}] $th22
} -returnCodes error -match glob -result {datasheet pairs *: th22_1: input B must be either a data input or idle}

test datasheet-1.11 {an idle level other than 0 or 1 is refused} -body {
    set cell [otkeep::load_cell [file join $root cells th22r0_1.tcl]]
    set folder [file join $scratch idle2]
    file mkdir $folder
    file copy [file join $root char kit] [file join $folder kit]
    set changed $pairs
    dict set changed th22r0_1 idle {RESET_B 2}
    otkeep::load_pair [write_text [list return $changed] [file join $folder pairs.tcl]] $cell
} -returnCodes error -match glob -result {datasheet pairs *: th22r0_1: idle level of RESET_B is '2', not 0 or 1}

test datasheet-1.12 {a cell without a pair is refused} -body {
    set cell $th22
    dict set cell name th99_1
    otkeep::load_pair $pairs_path $cell
} -returnCodes error -match glob -result {datasheet pairs *: no pair for th99_1}

# A gate's input forces its output but is no clear pin: only a pin that
# forces a stored output is asynchronous.
test datasheet-2.1 {no input of the kit's and2_1 is a forcing pin} -body {
    otkeep::forcing_pins [otkeep::load_kit_cell [file join $root char kit sky130_fd_sc_hd__and2_1.tcl]]
} -result {}

test datasheet-2.2 {RESET_B of the kit's dlrtp_1 clears Q} -body {
    otkeep::forcing_pins [otkeep::load_kit_cell [file join $root char kit sky130_fd_sc_hd__dlrtp_1.tcl]]
} -result {{RESET_B Q} {0 0}}

test datasheet-2.3 {RESET_B of drlatr_1 still clears the rails and presets ko} -body {
    otkeep::forcing_pins [otkeep::load_cell [file join $root cells drlatr_1.tcl]]
} -result {{RESET_B t_q} {0 0} {RESET_B f_q} {0 0} {RESET_B ko} {0 1}}

test datasheet-2.4 {a cell that stores nothing has no statetable in its plan} -body {
    set kit [otkeep::load_kit_cell [file join $root char kit sky130_fd_sc_hd__and2_1.tcl]]
    dict get [otkeep::cell_instances $kit] statetable
} -result {}

test datasheet-2.5 {an inner nodeset follows the held output} -body {
    set kit [otkeep::load_kit_cell [file join $root char kit sky130_fd_sc_hd__dlrtp_1.tcl]]
    list [otkeep::inner_nodesets $kit x1 {Q 0} 1.8] [otkeep::inner_nodesets $kit x1 {Q 1} 1.8]
} -result {{v(x1.a_711_21)=1.8 v(x1.a_560_425)=0.0} {v(x1.a_711_21)=0.0 v(x1.a_560_425)=1.8}}

test datasheet-2.6 {an inner nodeset of an unknown output is refused} -body {
    set kit [otkeep::load_kit_cell [file join $root char kit sky130_fd_sc_hd__dlrtp_1.tcl]]
    otkeep::inner_nodesets $kit x1 {Q x} 1.8
} -returnCodes error -result {cell sky130_fd_sc_hd__dlrtp_1: inner node a_711_21 is 'x' at Q=x}

# choosing the worst
test datasheet-3.1 {the larger of two values is chosen in either order} -body {
    list [otkeep::sheet_worst {{A 0.2} {B 0.3}} case] [otkeep::sheet_worst {{B 0.3} {A 0.2}} case]
} -result {{B 0.3} {B 0.3}}

test datasheet-3.2 {a garbled value is refused} -body {
    otkeep::sheet_worst {{A 0.2} {B 0.3x}} case
} -returnCodes error -result {case, B: '0.3x' is not a number}

set case_lib [otkeep::liberty_read [file join $cases pair.lib]]

test datasheet-3.3 {the slowest rise is B's and the slowest fall A's, in either order of the pins} -body {
    list [otkeep::sheet_slowest $case_lib case_1 Z {A B} cell_rise {1 1}] \
        [otkeep::sheet_slowest $case_lib case_1 Z {B A} cell_rise {1 1}] \
        [otkeep::sheet_slowest $case_lib case_1 Z {A B} cell_fall {1 1}] \
        [otkeep::sheet_slowest $case_lib case_1 Z {B A} cell_fall {1 1}]
} -result {{B 0.23} {B 0.23} {A 0.26} {A 0.26}}

test datasheet-3.4 {a clear group of the same pin is not taken as its arc} -body {
    otkeep::sheet_entry $case_lib case_1 Z A cell_fall {2 2}
} -result 0.37

test datasheet-3.5 {the largest energy is B's rise and A's fall, in either order} -body {
    list [otkeep::sheet_slowest $case_lib case_1 Z {A B} rise_power {1 1}] \
        [otkeep::sheet_slowest $case_lib case_1 Z {B A} rise_power {1 1}] \
        [otkeep::sheet_slowest $case_lib case_1 Z {A B} fall_power {1 1}] \
        [otkeep::sheet_slowest $case_lib case_1 Z {B A} fall_power {1 1}]
} -result {{B 0.024} {B 0.024} {A 0.009} {A 0.009}}

test datasheet-3.6 {a garbled table entry is refused} -body {
    set text [string map {"0.11, 0.21, 0.31" "0.11, 0.2l, 0.31"} [otkeep::read_file [file join $cases pair.lib] lib]]
    set library [otkeep::liberty_read [write_text $text [file join $scratch garbled.lib]]]
    otkeep::sheet_slowest $library case_1 Z {A B} cell_rise {1 1}
} -returnCodes error -result {case_1 A to Z cell_rise at (1, 1): '0.2l' is not a number}

test datasheet-3.7 {an arc that the Liberty does not hold is refused} -body {
    otkeep::sheet_slowest $case_lib case_1 Z {A C} cell_rise {1 1}
} -returnCodes error -result {case_1 C to Z cell_rise: 0 tables, where one was expected}

test datasheet-3.8 {tables of other points are refused} -body {
    set grid [otkeep::sheet_grid $case_lib case_1 Z A]
    set other $grid
    dict set other index_2 {0.001 0.0101 0.1}
    otkeep::sheet_same_grid $grid $other "case"
} -returnCodes error -result {case: index_2 differs (0.01 against 0.0101)}

test datasheet-3.9 {first, middle and last points of a square table} -body {
    otkeep::sheet_points [otkeep::sheet_grid $case_lib case_1 Z A]
} -result {first {0 0} middle {1 1} last {2 2}}

test datasheet-3.9.1 {three significant digits, also where rounding reaches the next decade} -body {
    lmap value {0.99996 0.9994 1234.6 0.012345 -3.512 0} {otkeep::sheet_format $value}
} -result {1.00 0.999 1235 0.0123 -3.51 0}

test datasheet-3.10 {a ratio is left out where a figure is not positive} -body {
    list [otkeep::sheet_ratio 2.5 1.25] [otkeep::sheet_ratio 2.5 -0.1] [otkeep::sheet_ratio -2.5 1] [otkeep::sheet_ratio 0 1]
} -result {2.00 {} {} {}}

# the case cell set beside itself
set case_cell {name case_1 pins {A {direction input use signal} B {direction input use signal}
    Z {direction output use signal}} function {Z {set {A & B} hold1 0}}}
set case_pair {title "Case cell" shares "set A & B" kit case_1 pins {A A B B Z Z} data {A B} idle {}}

test datasheet-3.11 {the rows of one corner take the largest of the data inputs} -body {
    set rows [otkeep::sheet_corner_rows $case_cell $case_pair $case_lib $case_lib \
        [otkeep::sheet_points [otkeep::sheet_grid $case_lib case_1 Z A]]]
    lmap row $rows {list [lindex $row 0] [format %.4g [lindex $row 1]]}
} -result {{{Input capacitance, largest (fF)} 3} {{Z rise delay, first point (ns)} 0.12} {{Z rise delay, middle point (ns)} 0.23} {{Z rise delay, last point (ns)} 0.34} {{Z fall delay, first point (ns)} 0.15} {{Z fall delay, middle point (ns)} 0.26} {{Z fall delay, last point (ns)} 0.37} {{Z rise slew, first point (ns)} 0.05} {{Z rise slew, middle point (ns)} 0.06} {{Z rise slew, last point (ns)} 0.07} {{Z fall slew, first point (ns)} 0.04} {{Z fall slew, middle point (ns)} 0.05} {{Z fall slew, last point (ns)} 0.06} {{Z rise energy, middle point (fJ)} 24} {{Z fall energy, middle point (fJ)} 9} {{Leakage, mean of the states (pW)} 5}}

test datasheet-3.12 {the page holds each section, and a figure row per corner} -body {
    set points [otkeep::sheet_points [otkeep::sheet_grid $case_lib case_1 Z A]]
    set figures [dict create corners {tt} \
        conditions {tt {name tt process tt vdd 1.80 temp 27}} \
        grid [dict create tt [otkeep::sheet_grid $case_lib case_1 Z A]] points $points \
        table [dict create tt [otkeep::sheet_corner_rows $case_cell $case_pair $case_lib $case_lib $points]] \
        pins [dict create tt [dict create A [otkeep::sheet_capacitance $case_lib case_1 A] B [otkeep::sheet_capacitance $case_lib case_1 B]]] \
        size {cell {4.6 2.72 10 12.512} kit {2.3 2.72 5 6.256}} \
        cycle [dict create tt [otkeep::sheet_cycle [file join $cases cycle.txt]]] two_edges {tt 30.0} \
        margins [otkeep::sheet_margins [otkeep::sheet_report [file join $cases report.json]] case_1 {overpower}] \
        runs {{{area and margins} {signoff run signoff/otkeep.toml} abc1234 2026-12-20}}]
    set text [otkeep::sheet_text $case_cell $case_pair $figures]
    list [regexp -all -line {^(Function|Pins|Size|Beside case_1|Energy of a cycle|Margins|Runs)$} $text] \
        [regexp -all -line {^   \* - } $text] \
        [regexp -inline -line {^case_1 is 10 sites.*$} $text] \
        [regexp -inline -line {^   \* - overpower\n.*\n.*\n.*$} $text]
} -result {7 30 {{case_1 is 10 sites of 0.46 um, 4.60 um by 2.72 um, and 12.51 um2, 2.00 times case_1 (5 sites, 6.26 um2).}} {{   * - overpower
     - 0.522 ns
     - ss
     - at most 0.8}}}

# the report
set report [otkeep::sheet_report [file join $cases report.json]]

test datasheet-4.1 {margins of a cell with their limits and corners} -body {
    otkeep::sheet_margins $report case_1 {hold overpower}
} -result {{hold 0.000128351 {% of vdd} {at most 10} {tt temp=125} pass} {overpower 0.521563 ns {at most 0.8} ss pass}}

test datasheet-4.2 {a missing report is refused} -body {
    otkeep::sheet_report [file join $scratch none report.json]
} -returnCodes error -match glob -result {report */none/report.json: no such file}

test datasheet-4.3 {a report that is no JSON is refused} -body {
    otkeep::sheet_report [write_text "\{\"figures\": \{" [file join $scratch cut.json]]
} -returnCodes error -match glob -result {report */cut.json does not read as JSON: *}

test datasheet-4.4 {a report without its spec check is refused} -body {
    set text [string map {"\"spec\"" "\"lvs\""} [otkeep::read_file [file join $cases report.json] report]]
    otkeep::sheet_report [write_text $text [file join $scratch nospec.json]]
} -returnCodes error -match glob -result {report */nospec.json has no spec check}

test datasheet-4.5 {a missing figure is refused} -body {
    set text [string map {"\"spec.case_1_glitch\": 0.760063" "\"spec.case_2_glitch\": 0.760063"} \
        [otkeep::read_file [file join $cases report.json] report]]
    otkeep::sheet_margins [otkeep::sheet_report [write_text $text [file join $scratch nofigure.json]]] case_1 {glitch}
} -returnCodes error -result {report: no figure spec.case_1_glitch}

test datasheet-4.6 {a garbled figure is refused} -body {
    set text [string map {"\"spec.case_1_glitch\": 0.760063" "\"spec.case_1_glitch\": \"0.76x\""} \
        [otkeep::read_file [file join $cases report.json] report]]
    otkeep::sheet_margins [otkeep::sheet_report [write_text $text [file join $scratch garbled.json]]] case_1 {glitch}
} -returnCodes error -result {report figure spec.case_1_glitch: '0.76x' is not a number}

test datasheet-4.7 {an item text without its limit is refused} -body {
    set text [string map {"(at most 40) " ""} [otkeep::read_file [file join $cases report.json] report]]
    otkeep::sheet_margins [otkeep::sheet_report [write_text $text [file join $scratch nolimit.json]]] case_1 {glitch}
} -returnCodes error -result {report: spec item case_1_glitch reads '0.760063 % of vdd at ss; 8 values from 0.10922 to 0.76006', which is not a worst value, limit and corner}

test datasheet-4.8 {an item whose worst value is not the figure is refused} -body {
    set text [string map {"0.760063 % of vdd" "0.760064 % of vdd"} [otkeep::read_file [file join $cases report.json] report]]
    otkeep::sheet_margins [otkeep::sheet_report [write_text $text [file join $scratch other.json]]] case_1 {glitch}
} -returnCodes error -result {report: spec item case_1_glitch gives 0.760064 where its figure is 0.760063}

test datasheet-4.9 {a report of other inputs is refused, and one of the same inputs read} -body {
    set folder [file join $scratch tree]
    write_text "one\n" [file join $folder lib a.lib]
    set same [dict create inputs [dict create lib/a.lib [sha2::sha256 -hex "one\n"]]]
    set other [dict create inputs [dict create lib/a.lib [sha2::sha256 -hex "two\n"]]]
    set missing [dict create inputs [dict create lib/b.lib [sha2::sha256 -hex "one\n"]]]
    list [otkeep::sheet_report_current $same $folder] \
        [catch {otkeep::sheet_report_current $other $folder} one] $one \
        [catch {otkeep::sheet_report_current $missing $folder} two] $two
} -result {{} 1 {report.json was written for another lib/a.lib: run signoff run signoff/otkeep.toml again} 1 {report.json lists lib/b.lib, which is missing now: run signoff run signoff/otkeep.toml again}}

# the cycle figures as the datasheet reads them
test datasheet-5.1 {cycle figures are read} -body {
    set cycle [otkeep::sheet_cycle [file join $cases cycle.txt]]
    list [dict get $cycle cell cycle_fj] [dict get $cycle kit cycle_fj] [dict get $cycle kit "1 delay X rise"]
} -result {67.72 20.16 0.1858}

test datasheet-5.2 {a cycle file without the kit's sum is refused} -body {
    set text [string map {"kit cycle_fj = 20.16" ""} [otkeep::read_file [file join $cases cycle.txt] cycle]]
    otkeep::sheet_cycle [write_text $text [file join $scratch nosum.txt]]
} -returnCodes error -match glob -result {cycle figures */nosum.txt: no kit cycle_fj}

test datasheet-5.3 {a garbled cycle figure is refused} -body {
    set text [string map {"= 44.29" "= 44,29"} [otkeep::read_file [file join $cases cycle.txt] cycle]]
    otkeep::sheet_cycle [write_text $text [file join $scratch comma.txt]]
} -returnCodes error -match glob -result {cycle figures */comma.txt, cell 1 energy: '44,29' is not a number}

test datasheet-5.4 {a line that is not read is refused} -body {
    set text "[otkeep::read_file [file join $cases cycle.txt] cycle]cell 2 energy 6.79\n"
    otkeep::sheet_cycle [write_text $text [file join $scratch line.txt]]
} -returnCodes error -match glob -result {cycle figures */line.txt: line 'cell 2 energy 6.79' is not read}

# the cycle bench, on netlists that hold only the ports, and a log written here
set ports [dict create \
    cell [write_text ".subckt th22_1 A B VGND VNB VPB VPWR Z\n.ends\n" [file join $scratch ports th22_1.spice]] \
    kit [write_text ".subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X\n.ends\n" [file join $scratch ports and2_1.spice]]]
set tt [otkeep::find_corner [otkeep::read_corners [file join $root signoff otkeep.limits.toml]] tt]
set th22_pair [otkeep::load_pair $pairs_path $th22]
lassign [otkeep::cycle_deck $th22 $th22_pair $tt $ports] cycle_text cycle_plan

# Every figure as the deck echoes it: 1 fC per window drawn from each
# supply, no leakage, each output at its level and every delay 0.2 ns.
proc cycle_log {plan {changes {}}} {
    set lines [list "cycle cell leak 0" "cycle kit leak 0"]
    foreach window [dict get $plan windows] index [lsearch -all [dict get $plan windows] *] {
        foreach side {cell kit} {
            lappend lines "cycle $side $index charge -1e-15"
            dict for {output level} [dict get $window levels $side] {
                lappend lines "cycle $side $index level $output [expr {$level * 1.8}]"
            }
        }
        foreach move [dict get $window moves] {
            lassign $move side output
            lappend lines "cycle $side $index delay $output 2e-10"
        }
    }
    return [string map $changes [join $lines \n]]
}

test datasheet-6.1 {the cycle raises A then B and lowers them in the same order} -body {
    lmap window [dict get $cycle_plan windows] {list [dict get $window pin] [dict get $window edge] [dict get $window moves]}
} -result {{A rise {}} {B rise {{cell Z rise} {kit X rise}}} {A fall {{kit X fall}}} {B fall {{cell Z fall}}}}

test datasheet-6.2 {energy per window is the supply's less half C V^2 per output edge} -body {
    set figures [otkeep::cycle_figures $cycle_plan [cycle_log $cycle_plan]]
    set half [expr {0.5 * [dict get $cycle_plan load] * 1e3 * 1.8 * 1.8}]
    list [format %.4f [dict get $figures cell "0 energy"]] \
        [format %.4f [expr {[dict get $figures cell "1 energy"] + $half}]] \
        [format %.4f [expr {[dict get $figures cell cycle_fj] + 2 * $half}]] \
        [dict get $figures kit "2 delay X fall"]
} -result {1.8000 1.8000 7.2000 0.2}

test datasheet-6.3 {an output just inside 10 % of vdd from its level is read} -body {
    set log [cycle_log $cycle_plan {"cycle cell 0 level Z 0.0" "cycle cell 0 level Z 0.179"}]
    dict exists [otkeep::cycle_figures $cycle_plan $log] cell cycle_fj
} -result 1

test datasheet-6.4 {an output just past 10 % of vdd from its level is refused} -body {
    otkeep::cycle_figures $cycle_plan [cycle_log $cycle_plan {"cycle cell 0 level Z 0.0" "cycle cell 0 level Z 0.181"}]
} -returnCodes error -result {cell output Z ends window 0 (A rise) at 0.181 V, not at 0.0 V}

test datasheet-6.5 {a missing figure is refused} -body {
    otkeep::cycle_figures $cycle_plan [cycle_log $cycle_plan {"cycle kit 2 delay X 2e-10" ""}]
} -returnCodes error -result {cycle figure 'kit 2 delay X' was not printed}

test datasheet-6.6 {a figure printed twice is refused} -body {
    set log [cycle_log $cycle_plan]
    otkeep::cycle_figures $cycle_plan "$log\ncycle cell leak 0"
} -returnCodes error -result {cycle figure 'cell leak' is printed twice}

test datasheet-6.7 {a garbled figure is refused} -body {
    otkeep::cycle_figures $cycle_plan [cycle_log $cycle_plan {"cycle cell 1 charge -1e-15" "cycle cell 1 charge failed"}]
} -returnCodes error -result {cycle figure 'cell 1 charge' is 'failed', not a number}

test datasheet-6.8 {a delay that is not positive is refused} -body {
    otkeep::cycle_figures $cycle_plan [cycle_log $cycle_plan {"cycle cell 1 delay Z 2e-10" "cycle cell 1 delay Z -2e-10"}]
} -returnCodes error -result {cell delay of Z in window 1 is -2e-10 s}

test datasheet-6.9 {the kit's latch starts where the cell does} -body {
    set drlatr [otkeep::load_cell [file join $root cells drlatr_1.tcl]]
    set pair [otkeep::load_pair $pairs_path $drlatr]
    set netlists [dict create \
        cell [write_text ".subckt drlatr_1 t_d f_d ki RESET_B VGND VNB VPB VPWR t_q f_q ko\n.ends\n" [file join $scratch ports drlatr_1.spice]] \
        kit [write_text ".subckt sky130_fd_sc_hd__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q\n.ends\n" [file join $scratch ports dlrtp_1.spice]]]
    lassign [otkeep::cycle_deck $drlatr $pair $tt $netlists] text plan
    list [regexp -inline {v\(x_kit\.a_711_21\)=\S+} $text] [regexp -inline {v\(kit_out_Q\)=\S+} $text] \
        [lmap window [dict get $plan windows] {dict get $window moves}]
} -result {v(x_kit.a_711_21)=1.8 v(kit_out_Q)=0.0 {{} {{cell ko fall} {cell t_q rise} {kit Q rise}} {{kit Q fall}} {{cell ko rise} {cell t_q fall}}}}

# Second simulation: the kit's and2_1 characterised as the datasheets have
# it, against the cycle bench's own deck of th22_1 beside it, at the middle
# point of tt. B's rise and A's fall move X there, and B's edges move Z.
# A missing build or a failed run fails each test that reads it.
proc second {} {
    global root scratch second_run
    if {![info exists second_run]} {
        cd $root
        exec signoff extract signoff/otkeep.toml sky130_fd_sc_hd__and2_1 2>@1
        set kit_path [file join $scratch and2_1_tt.lib]
        exec tclsh char/char.tcl tt sky130_fd_sc_hd__and2_1 $kit_path 2>@1
        exec tclsh benches/cycle.tcl th22_1 tt $scratch 2>@1
        set second_run [dict create \
            cycle [otkeep::sheet_cycle [file join $scratch th22_1_tt.txt]] \
            kit [otkeep::liberty_read $kit_path] \
            cell [otkeep::liberty_read [file join $root build lib otkeep_tt.lib]]]
    }
    return $second_run
}

proc kit_entry {related table} {
    otkeep::sheet_entry [dict get [second] kit] sky130_fd_sc_hd__and2_1 X $related $table {3 3}
}

proc cell_entry {related table} {
    otkeep::sheet_entry [dict get [second] cell] th22_1 Z $related $table {3 3}
}

proc cycle_figure {side key} {
    dict get [second] cycle $side $key
}

proc agree {a b bound} {
    set ratio [expr {double($a) / $b}]
    expr {abs($ratio - 1) <= $bound ? "agree" : "ratio [format %.4f $ratio]"}
}

test datasheet-7.1 {and2_1 B to X rise delay agrees with the second run within 2 %} -body {
    agree [kit_entry B cell_rise] [cycle_figure kit "1 delay X rise"] 0.02
} -result agree

test datasheet-7.2 {and2_1 A to X fall delay agrees with the second run within 2 %} -body {
    agree [kit_entry A cell_fall] [cycle_figure kit "2 delay X fall"] 0.02
} -result agree

# the two edges differ by more than the bound, so a swap would be caught
test datasheet-7.3 {and2_1 rise and fall delays at this point differ by more than 4 %} -body {
    set rise [kit_entry B cell_rise]
    set fall [kit_entry A cell_fall]
    expr {abs($fall / $rise - 1) > 0.04}
} -result 1

test datasheet-7.4 {and2_1 B to X rise energy agrees with the second run within 3 %} -body {
    agree [expr {1e3 * [kit_entry B rise_power]}] [cycle_figure kit "1 energy"] 0.03
} -result agree

test datasheet-7.5 {th22_1 B to Z rise and fall energies agree with the cycle's windows within 3 %} -body {
    list [agree [expr {1e3 * [cell_entry B rise_power]}] [cycle_figure cell "1 energy"] 0.03] \
        [agree [expr {1e3 * [cell_entry B fall_power]}] [cycle_figure cell "3 energy"] 0.03]
} -result {agree agree}

test datasheet-7.6 {th22_1 rise and fall energies differ by more than 3 %} -body {
    set rise [cell_entry B rise_power]
    set fall [cell_entry B fall_power]
    expr {abs($rise / $fall - 1) > 0.03}
} -result 1

file delete -force $scratch
cleanupTests

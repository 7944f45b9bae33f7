package require tcltest
namespace import tcltest::*

# the hysteresis, hold and glitch decks and their generator

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches margins.tcl]
source [file join $root char corners.tcl]
source [file join $root char deck.tcl]
source [file join $root char plan.tcl]

set cases [file join $root tests cases margins]
set stub [file join $cases th22_1.sp]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-margins-[pid]]
file delete -force $scratch
file mkdir $scratch

proc cell {name} {
    global root
    otkeep::load_cell [file join $root cells $name.tcl]
}

proc vector_of {text} {
    set vector {}
    foreach word $text {
        lassign [split $word =] pin value
        dict set vector $pin $value
    }
    return $vector
}

# A deck run as the sign-off runs it: the header goes after the title
# line. Returns the ngspice log; a failed ngspice run is an error.
proc run_deck {name text header} {
    global scratch
    set lines [split $text \n]
    set deck [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
    set folder [file join $scratch $name]
    file mkdir $folder
    otkeep::write_file [file join $folder run.sp] $deck
    run_in $folder
}

# ngspice on run.sp in folder, which it runs from
proc run_in {folder} {
    set here [pwd]
    cd $folder
    try {
        return [otkeep::run_ngspice $folder run.sp run.log]
    } finally {
        cd $here
    }
}

# A deck cut short on the stub: whether ngspice failed, whether the log
# names the early end, and the figures printed
proc short_run {name deck figure} {
    global scratch
    set failed [catch {run_deck $name $deck [stub_header]}]
    set log [otkeep::read_file [file join $scratch $name run.log] log]
    list $failed [regexp {error: the run ended at} $log] [figures $log $figure]
}

# the behavioural th22_1 of tests/cases/margins at 1.8 V, with its settings
proc stub_header {args} {
    global stub
    set settings [dict merge {stub_cnode 10f stub_rkeep 1e4 stub_rleak 1e12 stub_target 0
        stub_flip_from 0 stub_flip_to 0 stub_stuck 0} $args]
    set line ".param vdd=1.8"
    dict for {key value} $settings {
        append line " $key=$value"
    }
    return [list $line ".include $stub"]
}

# the extracted th22_1 with the kit's models at a process and temperature
proc cell_header {process temp vdd} {
    global root
    set extracted [file join $root build extracted th22_1.spice]
    if {![file readable $extracted]} {
        error "no extracted netlist $extracted: run make lib first"
    }
    concat [otkeep::model_lines $process] [list ".temp $temp" ".param vdd=$vdd" ".include $extracted"]
}

# every value printed as "name = value", in order, with what a measure
# prints after it left out; a value that is no number is kept as printed,
# so that a missing figure shows as ""
proc figures {log name} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S*)(?:\\s.*)?$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values ($values), not [llength $expected]"
    }
    foreach value $values want $expected {
        if {![string is double -strict $value] || abs($value - $want) > $tolerance} {
            return "$values, not $expected within $tolerance"
        }
    }
    return ok
}

# peak of a double-exponential charge into a node with a capacitance and a
# resistance to its rail, in % of vdd, from the closed form of the response
proc rc_peak_pct {charge cnode rkeep vdd} {
    set rise 5e-12
    set fall 50e-12
    set tau [expr {$rkeep * $cnode}]
    set peak [expr {$charge / ($fall - $rise)}]
    set best 0.0
    for {set k 1} {$k <= 20000} {incr k} {
        set t [expr {$k * 0.05e-12}]
        set v [expr {$peak / $cnode * ((exp(-$t / $fall) - exp(-$t / $tau)) / (1.0 / $tau - 1.0 / $fall)
            - (exp(-$t / $rise) - exp(-$t / $tau)) / (1.0 / $tau - 1.0 / $rise))}]
        set best [expr {max($best, $v)}]
    }
    return [expr {100.0 * $best / $vdd}]
}

# generator: orders, controls and state nodes
test margins-1.1 {two inputs move in three orders and three in thirteen} -body {
    list [otkeep::weak_orders {A B}] [llength [otkeep::weak_orders {A B C}]] [otkeep::weak_orders {}]
} -result {{{A B} {B A} {{A B}}} 13 {{}}}

test margins-1.2 {the sets of inputs that go to DATA together come smallest first} -body {
    otkeep::subsets {A B C}
} -result {A B C {A B} {A C} {B C} {A B C}}

test margins-1.3 {reset inputs and their active levels come from the function entry} -body {
    lmap name {th22_1 th22r0_1 th22r1_1 th23_1 drlatr_1} {otkeep::control_pins [cell $name]}
} -result {{} {RESET_B 0} {SET_B 0} {} {RESET_B 0}}

test margins-1.4 {a pin that sets the output at both levels is data, and device roles are not read} -body {
    set buffer [cell th22_1]
    dict set buffer function Z {set {A} hold1 {A}}
    set swapped [cell th22r0_1]
    dict set swapped devices MNA g RESET_B
    dict set swapped devices MNR g A
    list [otkeep::control_pins $buffer] [otkeep::control_pins $swapped]
} -result {{} {RESET_B 0}}

test margins-1.5 {each state node is found through the output device that it drives} -body {
    list [otkeep::state_nodes [cell th22_1]] [otkeep::state_nodes [cell drlatr_1]]
} -result {{Z zn} {t_q t_zn f_q f_zn}}

test margins-1.6 {a state node that drives no output pin, or drives a pin that holds nothing, fails} -body {
    set lost [cell th22_1]
    dict set lost state {sn}
    set combinational [cell drlatr_1]
    dict set combinational function t_q hold1 0
    list [catch {otkeep::state_nodes $lost} one] $one [catch {otkeep::state_nodes $combinational} two] $two
} -result {1 {cell th22_1: state node sn drives 0 output pins through output devices, not one} 1 {cell drlatr_1: state node t_zn drives t_q, which holds nothing}}

test margins-1.7 {up to three data inputs every rise order meets every fall order; with four each is walked once on each edge} -body {
    set three [otkeep::cycle_orders {A B C} 3]
    set four [otkeep::cycle_orders {A B C D} 4]
    set rises [lsort -unique [lmap pair $four {lindex $pair 0}]]
    set falls [lsort -unique [lmap pair $four {lindex $pair 1}]]
    list [llength $three] [llength [lsort -unique $three]] [llength $four] [llength $rises] [llength $falls] \
        [otkeep::cycle_orders {A B} 4]
} -result {169 169 75 75 75 {{{A B} {{A B}}} {{B A} {B A}} {{{A B}} {A B}}}}

test margins-1.8 {a cell's count of data inputs, not the size of the set, chooses: three crossed, four paired} -body {
    list [llength [otkeep::cycle_orders {A B} 3]] [llength [otkeep::cycle_orders {A B} 4]] \
        [llength [otkeep::hysteresis_walk [cell th24_1]]]
} -result {9 3 783}

# generator: the hysteresis walk
test margins-2.1 {th22_1 walks 34 steps after NULL, and th23_1 902} -body {
    list [llength [otkeep::hysteresis_walk [cell th22_1]]] [llength [otkeep::hysteresis_walk [cell th23_1]]]
} -result {35 903}

test margins-2.2 {th22_1 starts at NULL and raises and drops A, then B, then A before B} -body {
    set walk [otkeep::hysteresis_walk [cell th22_1]]
    lmap step [lrange $walk 0 8] {
        lassign $step vector outputs
        format "%d%d%d" [dict get $vector A] [dict get $vector B] [dict get $outputs Z]
    }
} -result {000 100 000 010 000 100 111 011 000}

test margins-2.3 {in every th23_1 step Z is 1 when two inputs are high, 0 when none is, and holds otherwise} -body {
    set walk [otkeep::hysteresis_walk [cell th23_1]]
    set held 0
    set wrong {}
    foreach step $walk {
        lassign $step vector outputs
        set high [expr {[dict get $vector A] + [dict get $vector B] + [dict get $vector C]}]
        set z [dict get $outputs Z]
        set want [expr {$high >= 2 ? 1 : ($high == 0 ? 0 : $held)}]
        if {$z != $want} {
            lappend wrong $step
        }
        set held $z
    }
    set wrong
} -result {}

test margins-2.4 {th22r0_1 asserts RESET_B in each state that it can hold with RESET_B high, and Z is then 0} -body {
    set walk [otkeep::hysteresis_walk [cell th22r0_1]]
    set asserted {}
    foreach before [lrange $walk 0 end-1] after [lrange $walk 1 end] {
        lassign $before vector outputs
        lassign $after next reached
        if {[dict get $vector RESET_B] == 1 && [dict get $next RESET_B] == 0} {
            lappend asserted [format "%d%d%d>%d" [dict get $vector A] [dict get $vector B] \
                [dict get $outputs Z] [dict get $reached Z]]
        }
    }
    lsort $asserted
} -result {000>0 010>0 011>0 100>0 101>0 111>0}

# The data cycles of drlatr_1 are f_d, ki and t_d alone (two steps each) and
# f_d or t_d with ki (3 by 3 orders, 30 steps each): 66 steps after NULL.
test margins-2.5 {the drlatr_1 walk holds RESET_B high through its 66 data steps, never raises both data inputs, and ko is 1 exactly when both rails are 0} -body {
    set walk [otkeep::hysteresis_walk [cell drlatr_1]]
    set wrong {}
    set data 0
    foreach step $walk {
        if {[dict get [lindex $step 0] RESET_B] == 0} {
            break
        }
        incr data
    }
    foreach step $walk {
        lassign $step vector outputs
        if {[dict get $vector t_d] && [dict get $vector f_d]} {
            lappend wrong $step
        }
        if {[dict get $outputs ko] != !([dict get $outputs t_q] || [dict get $outputs f_q])} {
            lappend wrong $step
        }
    }
    list $data $wrong
} -result {67 {}}

# generator: the held states
test margins-3.1 {th22_1 is held by its keeper at A alone and B alone, at each value of Z} -body {
    lmap held [otkeep::held_states [cell th22_1]] {
        lassign $held output node vector value path
        list $output $node [otkeep::vector_text $vector] $value [llength $path]
    }
} -result {{Z zn {A=0 B=1} 0 2} {Z zn {A=0 B=1} 1 2} {Z zn {A=1 B=0} 0 2} {Z zn {A=1 B=0} 1 2}}

test margins-3.2 {th23_1 has six held states and drlatr_1 twelve, none with RESET_B low} -body {
    set drlatr [otkeep::held_states [cell drlatr_1]]
    set low [lmap held $drlatr {
        if {[dict get [lindex $held 2] RESET_B]} continue
        set held
    }]
    list [llength [otkeep::held_states [cell th23_1]]] [llength $drlatr] $low
} -result {6 12 {}}

test margins-3.3 {each held state's path ends at its vector with the output at its value} -body {
    set wrong {}
    foreach name {th22_1 th22r0_1 th22r1_1 th23_1 drlatr_1} {
        set cell [cell $name]
        foreach held [otkeep::held_states $cell] {
            lassign $held output node vector value path
            set outputs {}
            foreach key [dict keys [dict get $cell function]] {
                dict set outputs $key x
            }
            foreach step $path {
                set outputs [otkeep::settle $cell $step $outputs]
            }
            if {[lindex $path end] ne $vector || [dict get $outputs $output] != $value} {
                lappend wrong [list $name $held]
            }
        }
    }
    set wrong
} -result {}

# generator: the command
test margins-4.1 {the generator needs a folder and a cell, and refuses a missing or garbled dict} -body {
    set out [file join $scratch generated]
    set results {}
    foreach arguments [list {} [list $out] [list $out [file join $root cells th99_1.tcl]] \
            [list $out [file join $root tests cases garbled th22_1.tcl]]] {
        set status [catch {exec tclsh [file join $root benches margins.tcl] {*}$arguments 2>@1} message]
        lappend results $status [string map [list $root ROOT "\nchild process exited abnormally" ""] $message]
    }
    lappend results [file exists $out]
} -match glob -result {1 {margins: usage: tclsh benches/margins.tcl OUT_FOLDER CELL.tcl ...} 1 {margins: usage: tclsh benches/margins.tcl OUT_FOLDER CELL.tcl ...} 1 {margins: cell ROOT/cells/th99_1.tcl: no such file} 1 {margins: cell ROOT/tests/cases/garbled/th22_1.tcl: *} 0}

test margins-4.2 {the decks instantiate each cell with the ports of its extracted .subckt line} -body {
    set path [file join $root build extracted drlatr_1.spice]
    if {![file readable $path]} {
        error "no extracted netlist $path: run make lib first"
    }
    set cell [cell drlatr_1]
    set nets {}
    foreach pin [otkeep::input_pins $cell] {dict set nets $pin n_$pin}
    foreach pin [otkeep::output_pins $cell] {dict set nets $pin n_$pin}
    list [otkeep::subckt_ports $path drlatr_1] [otkeep::instance_line $cell x $nets]
} -result {{RESET_B VGND VNB VPB VPWR f_d f_q ki ko t_d t_q} {Xx n_RESET_B 0 0 vpwr vpwr n_f_d n_f_q n_ki n_ko n_t_d n_t_q drlatr_1}}

test margins-4.3 {the generator and the comparison runner share one interpreter without replacing each other's procedures} -body {
    source [file join $root benches compare.tcl]
    list [llength [otkeep::load_cells [list [file join $root cells th22_1.tcl]]]] \
        [otkeep::deck_cells "title\nXa a b 0 th23_1\n.end"]
} -result {1 th23_1}

# hysteresis deck on the behavioural th22_1
test margins-5.1 {the C-element stub makes no error in the 35 samples} -body {
    figures [run_deck hysteresis_good [otkeep::hysteresis_deck [list [cell th22_1]]] [stub_header]] th22_1_errors
} -result 0

test margins-5.2 {one sample inverted is one error, just past the limit of none} -body {
    # step 5 is sampled at 11.9 ns
    figures [run_deck hysteresis_one [otkeep::hysteresis_deck [list [cell th22_1]]] \
        [stub_header stub_flip_from 11.5n stub_flip_to 12n]] th22_1_errors
} -result 1

test margins-5.3 {an output stuck at half of vdd is wrong in every sample} -body {
    figures [run_deck hysteresis_stuck [otkeep::hysteresis_deck [list [cell th22_1]]] \
        [stub_header stub_stuck 1]] th22_1_errors
} -result 35

test margins-5.4 {a sample that was not measured counts as an error} -body {
    set deck [regsub -line {^meas tran th22_1_3_Z .*$} [otkeep::hysteresis_deck [list [cell th22_1]]] {}]
    figures [run_deck hysteresis_unmeasured $deck [stub_header]] th22_1_errors
} -result 1

test margins-5.5 {a run that ends early exits with status 1 and prints no figure} -body {
    set deck [string map {"tran 10p 70n" "tran 10p 30n"} [otkeep::hysteresis_deck [list [cell th22_1]]]]
    short_run hysteresis_short $deck th22_1_errors
} -result {1 1 {}}

# hold deck on the behavioural th22_1: the nodes of the first and third
# instances are held high, those of the second and fourth low. A 10 kohm
# keeper against an 89.01 kohm leak leaves 10.1 % of the leak's pull.
test margins-6.1 {a leak to VGND pulls the high nodes 10.1 % below their rail, just past the limit} -body {
    set log [run_deck hold_down [otkeep::hold_deck [list [cell th22_1]]] \
        [stub_header stub_rleak 89.01k stub_target 0]]
    near [figures $log th22_1_droop_pct] {10.1 0 10.1 0} 0.01
} -result ok

test margins-6.2 {a leak to twice VPWR lifts the high nodes 10.1 % above their rail and the low nodes 20.2 %} -body {
    set log [run_deck hold_up [otkeep::hold_deck [list [cell th22_1]]] \
        [stub_header stub_rleak 89.01k stub_target 2]]
    near [figures $log th22_1_droop_pct] {10.1 20.2 10.1 20.2} 0.01
} -result ok

test margins-6.3 {the larger of the two sides is taken whichever comes first} -body {
    list [otkeep::larger a b] [expr {3 + (5 > 3) * (5 - 3)}] [expr {5 + (3 > 5) * (3 - 5)}]
} -result {{(b) + ((a) gt (b)) * ((a) - (b))} 5 5}

test margins-6.4 {a hold run that ends before the hold exits with status 1 and prints no figure} -body {
    set deck [regsub {tran 1n \S+ 0 10u} [otkeep::hold_deck [list [cell th22_1]]] {tran 1n 100n 0 10u}]
    short_run hold_short $deck th22_1_droop_pct
} -result {1 1 {}}

# glitch deck on the behavioural th22_1
test margins-7.1 {5 fC into a 6.6 fF node with a 1 Mohm keeper moves the output by the closed form, just past 40 %} -body {
    set log [run_deck glitch_rc [otkeep::glitch_deck [list [cell th22_1]]] \
        [stub_header stub_cnode 6.6f stub_rkeep 1e6]]
    set want [rc_peak_pct 5e-15 6.6e-15 1e6 1.8]
    list [expr {$want > 40 && $want < 41}] [near [figures $log th22_1_excursion_pct] [lrepeat 4 $want] [expr {0.01 * $want}]]
} -result {1 ok}

test margins-7.2 {each pulse delivers 5 fC, away from the node's rail} -body {
    set log [run_deck glitch_charge [otkeep::glitch_deck [list [cell th22_1]]] [stub_header]]
    set charges [lmap k {1 2 3 4} {lindex [figures $log th22_1_${k}_charge] 0}]
    list [near $charges {-5e-15 5e-15 -5e-15 5e-15} 0.05e-15] \
        [near [figures $log th22_1_excursion_pct] [lrepeat 4 [rc_peak_pct 5e-15 10e-15 1e4 1.8]] 0.1]
} -result {ok ok}

test margins-7.3 {a glitch run that ends before the pulse exits with status 1 and prints no figure} -body {
    set deck [regsub {tran 1p \S+ 0 5p} [otkeep::glitch_deck [list [cell th22_1]]] {tran 1p 1n 0 5p}]
    short_run glitch_short $deck th22_1_excursion_pct
} -result {1 1 {}}

# th22_1 as extracted, against a second simulation and a hand calculation
test margins-8.1 {the hold figure of th22_1 with A low and B high equals its operating point and the keeper's current times its resistance} -body {
    set log [run_deck hold_cell [otkeep::hold_deck [list [cell th22_1]]] [cell_header tt 125 1.8]]
    set held [lindex [figures $log th22_1_droop_pct] 0]

    # the keeper pfet as extracted: gate Z, one end on zn, and the length
    # that the cell gives MPK
    set length [format %g [dict get [otkeep::load_cell [file join $root cells th22_1.tcl]] devices MPK l]]
    set keeper ""
    set extracted [file join $root build extracted th22_1.spice]
    foreach line [split [otkeep::read_file $extracted netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words name drain gate source bulk model
        if {[string match X* $name] && $gate eq "Z" && "zn" in [list $drain $source]
                && [string match *pfet* $model] && "l=$length" in $words} {
            set keeper $name
        }
    }
    if {$keeper eq ""} {
        error "no keeper pfet in $extracted"
    }

    # The same state at its operating point, and beside it a lone keeper
    # pfet with 10 mV across it, whose current gives its resistance.
    set current "@m.x1.[string tolower $keeper].msky130_fd_pr__pfet_01v8_hvt\[id\]"
    set deck [join [concat [list "th22_1 held high at A=0 B=1"] [cell_header tt 125 1.8] [list \
        "Vpwr vpwr 0 1.8" "Va a 0 0" "Vb b 0 1.8" "X1 a b 0 0 vpwr vpwr z th22_1" \
        ".nodeset v(x1.zn)=1.8 v(z)=0" \
        "Vlone lone 0 1.79" "Xlone lone 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=$length" \
        ".control" "save all $current" "op" \
        "let pct = 100 * (1.8 - v(x1.zn)) / 1.8" "let keeper = abs($current)" \
        "let ohms = 0.01 / abs(i(Vlone))" "let hand = 100 * keeper * ohms / 1.8" \
        "echo pct = \$&pct" "echo hand = \$&hand" ".endc" ".end"]] \n]
    set folder [file join $scratch hold_op]
    file mkdir $folder
    otkeep::write_file [file join $folder run.sp] $deck
    set log [run_in $folder]
    set point [lindex [figures $log pct] 0]
    set hand [lindex [figures $log hand] 0]
    list [expr {$held > 0}] [expr {abs($held / $point - 1) < 0.05}] [expr {abs($held / $hand - 1) < 0.1}]
} -result {1 1 1}

test margins-8.2 {the node swing of th22_1 held high at A low and B high is the charge over the node's capacitance} -body {
    set log [run_deck glitch_cell [otkeep::glitch_deck [list [cell th22_1]]] [cell_header tt 27 1.8]]
    set swing [lindex [figures $log th22_1_1_node_pct] 0]

    # zn and, through MNB, sn: wiring capacitance to other nets, the gates
    # of the output inverter, the channel of MNB and the junctions, with
    # oxide, overlap and zero-bias junction figures of the kit's tt models
    set nets {zn sn}
    set farads 0.0
    set extracted [file join $root build extracted th22_1.spice]
    foreach line [split [otkeep::read_file $extracted netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match Cw* [lindex $words 0]]} {
            if {([lindex $words 1] in $nets) != ([lindex $words 2] in $nets)} {
                set farads [expr {$farads + [lindex $words 3]}]
            }
        } elseif {[string match X* [lindex $words 0]]} {
            lassign $words name drain gate source bulk model
            set p [dict create]
            foreach pair [lrange $words 6 end] {
                lassign [split $pair =] key value
                dict set p $key $value
            }
            set n [string match *nfet* $model]
            set w [dict get $p w]
            set l [dict get $p l]
            lassign [expr {$n ? {8.33 0.245 1.35 0.0367 0.238} : {8.16 0.0593 0.743 0.0924 0.247}}] cox overlap cj cjsw cjswg
            if {$gate in $nets} {
                set farads [expr {$farads + ($cox * $w * $l + 2 * $overlap * $w) * 1e-15}]
            }
            if {$drain in $nets && $source in $nets} {
                set farads [expr {$farads + $cox * $w * $l * 1e-15}]
            }
            foreach {terminal area perimeter} [list $drain ad pd $source as ps] {
                if {$terminal in $nets} {
                    set farads [expr {$farads + ($cj * [dict get $p $area]
                        + $cjsw * ([dict get $p $perimeter] - $w) + $cjswg * $w) * 1e-15}]
                }
            }
        }
    }
    set hand [expr {100.0 * 5e-15 / $farads / 1.8}]
    list [expr {$farads > 5e-15 && $farads < 10e-15}] [expr {abs($swing / $hand - 1) < 0.25}]
} -result {1 1}

# The glitch figure against a second run written here apart from the deck
# writer: the same held state, and the same 5 fC drawn out of zn by a
# behavioural source in place of the deck's EXP source and its ammeter.
test margins-8.3 {the node swing of th22_1 held high at A low and B high equals a second run of the same charge} -body {
    set log [run_deck glitch_bench [otkeep::glitch_deck [list [cell th22_1]]] [cell_header tt 27 1.8]]
    set swing [lindex [figures $log th22_1_1_node_pct] 0]
    set deck [join [concat [list "th22_1 glitch, second run"] [cell_header tt 27 1.8] [list \
        "Vpwr vpwr 0 1.8" "Va a 0 0" "Vb b 0 1.8" "X1 a b 0 0 vpwr vpwr z th22_1" "Cz z 0 10f" \
        ".nodeset v(x1.zn)=1.8 v(z)=0" \
        "Vq x1.zn q 0" "Bq q 0 I = time < 1n ? 0 : 5e-15 / 45e-12 * (exp(-(time - 1n) / 50p) - exp(-(time - 1n) / 5p))" \
        ".control" "tran 1p 4n 0 5p" "meas tran low min v(x1.zn) from=1n to=4n" \
        "meas tran q integ i(Vq) from=1n to=4n" \
        "let pct = 100 * (1.8 - low) / 1.8" "let fc = q * 1e15" "echo pct = \$&pct" "echo fc = \$&fc" ".endc" ".end"]] \n]
    set folder [file join $scratch glitch_second]
    file mkdir $folder
    otkeep::write_file [file join $folder run.sp] $deck
    set second [run_in $folder]
    set pct [lindex [figures $second pct] 0]
    set fc [lindex [figures $second fc] 0]
    # 26.21 % in the deck and 25.85 % here at tt (2026-12-20). The deck
    # reaches the state through B's edge and draws the charge through an EXP
    # source, this run starts from the operating point with a behavioural
    # source; which of these makes the 1.4 % was not measured.
    list [expr {abs($fc - 5) < 0.05}] [expr {abs($swing / $pct - 1) < 0.05}] [expr {$swing > 10}]
} -result {1 1 1}

cleanupTests
file delete -force $scratch

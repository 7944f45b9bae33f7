package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]
source [file join $root otkeep logic.tcl]

set cases [file join $root tests cases liberty]
set writer [file join $root otkeep verilog.tcl]
set cell_path [file join $root cells th22_1.tcl]
set sample [file join $cases sample.lib]
set skew [file join $cases skew.lib]
set small [file join $cases small.lib]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-verilog-[pid]]
file delete -force $scratch
file mkdir $scratch

testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

# an empty folder for one run's output
proc out_folder {} {
    global scratch
    set folder [file join $scratch out[incr ::folders]]
    file mkdir $folder
    return $folder
}

# run the writer; returns exit status and stderr
proc verilog {args} {
    global writer scratch
    set errors [file join $scratch stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] $writer {*}$args 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    set text [read_text $errors]
    file delete $errors
    return [list $status $text]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {text path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc write_dict {value path} {
    write_text [list return $value]\n $path
}

# model of a cell from a lib into a fresh folder; returns its path
proc model {cell lib} {
    set out [file join [out_folder] [file rootname [file tail $cell]].v]
    set result [verilog $cell $lib $out]
    if {[lindex $result 0] != 0} {
        return -code error "writer refused: [lindex $result 1]"
    }
    return $out
}

# one verilog: line on stderr, exit 1 and an empty output folder
proc refused {result folder} {
    lassign $result status text
    list $status [regexp {^verilog: [^\n]+\n$} $text] [glob -nocomplain -directory $folder *]
}

# a lib (sample.lib unless another is given) with regsub edits
# {pattern replacement ...}, each of which must match
proc lib_variant {name edits {source ""}} {
    global sample scratch
    if {$source eq ""} {
        set source $sample
    }
    set text [read_text $source]
    foreach {pattern replacement} $edits {
        if {![regsub $pattern $text $replacement text]} {
            return -code error "lib variant $name: '$pattern' matches nothing"
        }
    }
    write_text $text [file join $scratch libs $name.lib]
}

proc refused_lib {lib} {
    global cell_path
    set folder [out_folder]
    refused [verilog $cell_path $lib [file join $folder th22_1.v]] $folder
}

# rows of the UDP table of a model, as written
proc table_rows {path} {
    set text [read_text $path]
    if {![regexp {\n\s*table\n(.*?)\n\s*endtable} $text -> table]} {
        return -code error "no table in $path"
    }
    set rows {}
    foreach line [split $table \n] {
        if {![string match //* [string trim $line]]} {
            lappend rows [string trim $line]
        }
    }
    return $rows
}

# simulation against the dict

# every sequence of count steps, each step a list of 0 and 1 per input
proc sequences {inputs count} {
    set vectors {}
    for {set value 0} {$value < (1 << $inputs)} {incr value} {
        set vector {}
        for {set bit [expr {$inputs - 1}]} {$bit >= 0} {incr bit -1} {
            lappend vector [expr {($value >> $bit) & 1}]
        }
        lappend vectors $vector
    }
    set found {{}}
    for {set step 0} {$step < $count} {incr step} {
        set longer {}
        foreach sequence $found {
            foreach vector $vectors {
                lappend longer [linsert $sequence end $vector]
            }
        }
        set found $longer
    }
    return $found
}

# outputs after inputs are applied, settled through outputs that read
# other outputs
proc settle {cell state vector} {
    set bindings $state
    foreach pin [otkeep::input_pins $cell] value $vector {
        dict set bindings $pin $value
    }
    set outputs [otkeep::output_pins $cell]
    for {set pass 0} {$pass <= [llength $outputs]} {incr pass} {
        set changed 0
        foreach output $outputs {
            set next [otkeep::next_value $cell $output $bindings]
            if {$next ne [dict get $bindings $output]} {
                dict set bindings $output $next
                set changed 1
            }
        }
        if {!$changed} {
            break
        }
    }
    set settled {}
    foreach output $outputs {
        dict set settled $output [dict get $bindings $output]
    }
    return $settled
}

# bench that applies every sequence after a NULL step and prints inputs and
# outputs after each step; returns the text and the input vectors in order
proc bench {cell count} {
    set inputs [otkeep::input_pins $cell]
    set outputs [otkeep::output_pins $cell]
    set width [llength $inputs]
    set null [lrepeat $width 0]

    set lines {}
    lappend lines "`timescale 1ns / 1ps" "module bench;"
    lappend lines "    reg [join $inputs {, }];"
    lappend lines "    wire [join $outputs {, }];"
    set connections [lmap pin [concat $outputs $inputs] {string cat .$pin ($pin)}]
    lappend lines "    [dict get $cell name] dut ([join $connections {, }]);"
    lappend lines "    initial begin"
    set vectors {}
    set number 0
    foreach sequence [sequences $width $count] {
        set step 0
        foreach vector [concat [list $null] $sequence] {
            set bits [join $vector {}]
            lappend lines "        {[join $inputs {, }]} = $width'b$bits;"
            lappend lines "        #1 \$display(\"@ $number $step %b %b\", {[join $inputs {, }]}, {[join $outputs {, }]});"
            lappend vectors $vector
            incr step
        }
        incr number
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    return [list [join $lines \n]\n $vectors]
}

# compile a model with the bench of a cell and run it once. Each step is
# held against the dict from the outputs that the model had before it, so
# that one difference does not spill into the steps after it. Returns the
# steps seen, the steps applied and, for each step that differs, the outputs
# and inputs before it, its inputs and the outputs of the model.
proc run_bench {model cell count} {
    set folder [out_folder]
    lassign [bench $cell $count] text vectors
    set bench_path [write_text $text [file join $folder bench.v]]
    set compiled [file join $folder bench.vvp]
    exec iverilog -o $compiled $model $bench_path 2>@1
    set output [exec vvp -n $compiled 2>@1]
    set seen [lsearch -all -inline -glob [split $output \n] "@ *"]

    set outputs [otkeep::output_pins $cell]
    set state {}
    foreach output $outputs {
        dict set state $output x
    }
    set before {}
    set differing {}
    foreach line $seen vector $vectors {
        lassign $line - - - bits values
        set wanted [join [dict values [settle $cell $state $vector]] {}]
        if {$bits ne [join $vector {}] || $values ne $wanted} {
            lappend differing [list $state $before $vector $values]
        }
        foreach output $outputs value [split $values {}] {
            dict set state $output $value
        }
        set before $vector
    }
    list [llength $seen] [llength $vectors] $differing
}

proc simulate {model cell count} {
    lassign [run_bench $model $cell $count] seen expected differing
    list $seen $expected [llength $differing]
}


# lib text read with its own patterns, apart from the Liberty reader

# timing groups of a lib as {related_pin body}, of one cell where a name is
# given, and of one output pin of it where that is given too
proc lib_arcs {path {cell ""} {output ""}} {
    set text [read_text $path]
    if {$cell ne ""} {
        set start [string first "cell ($cell)" $text]
        if {$start < 0} {
            return -code error "no cell $cell in $path"
        }
        set end [string first "\n  cell (" $text $start]
        set text [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
    }
    if {$output ne ""} {
        set start [string first "pin ($output)" $text]
        if {$start < 0} {
            return -code error "no pin $output in cell $cell of $path"
        }
        set end [string first "\n    pin (" $text $start]
        set text [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
    }
    set starts [lmap pair [regexp -all -indices -inline {(?:timing|internal_power)\s*\(\s*\)\s*\{} $text] {lindex $pair 0}]
    lappend starts [string length $text]
    set arcs {}
    foreach start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        set body [string range $text $start $end-1]
        if {[string match timing* $body] && [regexp {related_pin\s*:\s*"([^"]*)"} $body -> pin]} {
            lappend arcs [list $pin $body]
        }
    }
    return $arcs
}

# index values and entry of one table of a timing body, the entry chosen
# by index values
proc lib_table {body kind} {
    if {![regexp "$kind\\s*\\(\[^)\]*\\)\\s*\\{(\[^\}\]*)\\}" $body -> table]} {
        return -code error "no $kind"
    }
    regexp {index_1\s*\(\s*"([^"]*)"} $table -> first
    regexp {index_2\s*\(\s*"([^"]*)"} $table -> second
    regexp {values\s*\(([^)]*)\)} $table -> values
    set rows [lmap {- row} [regexp -all -inline {"([^"]*)"} $values] {split [string map {" " ""} $row] ,}]
    list [split [string map {" " ""} $first] ,] [split [string map {" " ""} $second] ,] $rows
}

proc lib_entry {body kind first_value second_value} {
    lassign [lib_table $body $kind] first second rows
    set row [lsearch -exact $first $first_value]
    set column [lsearch -exact $second $second_value]
    if {$row < 0 || $column < 0} {
        return -code error "$kind has no entry at $first_value, $second_value"
    }
    lindex $rows $row $column
}

# the writer's statement of its entry: {lib first first_value second second_value}
proc stated_entry {model} {
    if {![regexp {// cell_rise and cell_fall of (\S+) at index_1\[(\d+)\] = (\S+) and index_2\[(\d+)\] = (\S+)\n} \
            [read_text $model] -> lib first first_value second second_value]} {
        return -code error "no statement of the delay entry in $model"
    }
    list $lib $first $first_value $second $second_value
}

# specify lines as {from to rise fall}
proc specify_arcs {model} {
    set found {}
    foreach {- from to rise fall} [regexp -all -inline {\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} [read_text $model]] {
        lappend found [list $from $to $rise $fall]
    }
    return $found
}

# each specify delay against the lib text at the stated entry; returns the
# checked arcs and the ones that differ. A pin may have two timing groups
# (the clear or preset of a reset pin and its release); each of cell_rise
# and cell_fall must then stand in exactly one of them.
proc check_delays {model} {
    global root
    lassign [stated_entry $model] lib first first_value second second_value
    set path [expr {[file pathtype $lib] eq "relative" ? [file join $root $lib] : $lib}]
    if {![regexp {\nmodule (\w+) \(} [read_text $model] -> name]} {
        return -code error "no module in $model"
    }
    set checked {}
    set wrong {}
    foreach arc [specify_arcs $model] {
        lassign $arc from to rise fall
        set matches [lsearch -all -inline -index 0 [lib_arcs $path $name $to] $from]
        set found {}
        foreach kind {cell_rise cell_fall} {
            set bodies {}
            foreach match $matches {
                if {[regexp "\\m$kind\\s*\\(" [lindex $match 1]]} {
                    lappend bodies [lindex $match 1]
                }
            }
            if {[llength $bodies] != 1} {
                lappend wrong "$from: $kind in [llength $bodies] timing groups"
                continue
            }
            set body [lindex $bodies 0]
            lassign [lib_table $body $kind] first_index second_index
            if {[lindex $first_index $first] ne $first_value || [lindex $second_index $second] ne $second_value} {
                lappend wrong "$from: the stated positions do not hold the stated index values"
            }
            dict set found $kind [lib_entry $body $kind $first_value $second_value]
        }
        if {[dict size $found] == 2 && ($rise ne [dict get $found cell_rise] || $fall ne [dict get $found cell_fall])} {
            lappend wrong "$from: ($rise, $fall) against ([dict get $found cell_rise], [dict get $found cell_fall])"
        }
        lappend checked "$from $to"
    }
    list $checked $wrong
}

# the model
test verilog-1.1 {th22_1 from the sample lib} -body {
    set folder [out_folder]
    set result [verilog $cell_path $sample [file join $folder th22_1.v]]
    set lines [split [read_text [file join $folder th22_1.v]] \n]
    list $result [llength [lsearch -all -glob $lines //*otkeep/verilog.tcl*]] \
        [string match "// generated by otkeep/verilog.tcl from cells/th22_1.tcl and tests/cases/liberty/sample.lib;*edit the cell*" [lindex $lines 0]] \
        [lindex $lines 1]
} -result {{0 {}} 1 1 {`timescale 1ns / 1ps}}

test verilog-1.2 {only the model is left in the folder} -body {
    set folder [out_folder]
    verilog $cell_path $sample [file join $folder th22_1.v]
    lmap path [glob -directory $folder *] {file tail $path}
} -result th22_1.v

test verilog-1.3 {UDP rows of th22_1} -body {
    table_rows [model $cell_path $sample]
} -result {{0 0 : ? : 0;} {0 1 : ? : -;} {0 x : 0 : 0;} {1 0 : ? : 1;} {1 1 : ? : 1;} {1 x : ? : 1;} {x 1 : 1 : 1;}}

test verilog-1.4 {UDP and module names, set and hold1 of th22_1} -body {
    set text [read_text [model $cell_path $sample]]
    list [regexp -all {\nprimitive th22_1_Z \(Z, set, hold1\);} $text] \
        [regexp -all {\nmodule th22_1 \(} $text] \
        [regexp -all {\n    th22_1_Z \w+ \(Z, Z_set, Z_hold1\);} $text] \
        [regexp -all -inline {assign #0.001 Z_\w+ = [^;]*;} $text]
} -result {1 1 1 {{assign #0.001 Z_set = (A & B);} {assign #0.001 Z_hold1 = (A | B);}}}

test verilog-1.5 {power pins only under USE_POWER_PINS} -body {
    set text [read_text [model $cell_path $sample]]
    regexp {module th22_1 \((.*?)\);} $text -> ports
    set plain [regsub -all {`ifdef USE_POWER_PINS.*?`endif} $ports {}]
    list [regexp -all -inline {\w+} $plain] [regexp -all -inline {\w+} $ports] \
        [regexp -all {`ifdef USE_POWER_PINS\n(    input \w+;\n){4}`endif} $text]
} -result {{Z A B} {Z A B ifdef USE_POWER_PINS VPWR VGND VPB VNB endif} 1}

test verilog-1.6 {stale model replaced} -body {
    set folder [out_folder]
    set out [write_text "// stale\n" [file join $folder th22_1.v]]
    list [verilog $cell_path $sample $out] [string match *stale* [read_text $out]]
} -result {{0 {}} 0}

# simulation
test verilog-2.1 {th22_1 follows its dict over every four-step sequence} -constraints icarus -body {
    simulate [model $cell_path $sample] [otkeep::load_cell $cell_path] 4
} -result {1280 1280 0}

test verilog-2.2 {a model from a wrong hold1 fails the same bench} -constraints icarus -body {
    set wrong [source $cell_path]
    dict set wrong function Z hold1 {A & B}
    set wrong_path [write_dict $wrong [file join $scratch wrong th22_1.tcl]]
    set cell [otkeep::load_cell $cell_path]
    lassign [run_bench [model $wrong_path $sample] $cell 4] seen expected differing
    list $seen $expected [expr {[llength $differing] > 0}]
} -result {1280 1280 1}

test verilog-2.3 {compiles with USE_POWER_PINS and the supplies connected} -constraints icarus -body {
    set folder [out_folder]
    set bench [write_text [join {
        "`timescale 1ns / 1ps"
        "module bench;"
        "    reg A, B;"
        "    wire Z;"
        "    th22_1 dut (.Z(Z), .A(A), .B(B), .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));"
        "    initial begin"
        "        A = 0; B = 0; #1 $display(\"@ %b\", Z);"
        "        A = 1; B = 1; #1 $display(\"@ %b\", Z);"
        "        A = 0; #1 $display(\"@ %b\", Z);"
        "        B = 0; #1 $display(\"@ %b\", Z);"
        "        $finish;"
        "    end"
        "endmodule"
    } \n]\n [file join $folder bench.v]]
    exec iverilog -DUSE_POWER_PINS -o [file join $folder bench.vvp] [model $cell_path $sample] $bench 2>@1
    lsearch -all -inline -glob [split [exec vvp -n [file join $folder bench.vvp] 2>@1] \n] "@ *"
} -result {{@ 0} {@ 1} {@ 1} {@ 0}}

# The last input to switch picks the path, so B after A times arc B and A
# after B times arc A.
test verilog-2.4 {Icarus takes rise and fall from the specify block} -constraints icarus -body {
    set model [model $cell_path $skew]
    set folder [out_folder]
    set bench [write_text [join {
        "`timescale 1ns / 1ps"
        "module bench;"
        "    reg A, B;"
        "    wire Z;"
        "    realtime start;"
        "    th22_1 dut (.Z(Z), .A(A), .B(B));"
        "    initial begin"
        "        A = 0; B = 0;"
        "        #5 A = 1; #5 B = 1; start = $realtime; @(Z) $display(\"@ B rise %0.4f\", $realtime - start);"
        "        #5 A = 0; #5 B = 0; start = $realtime; @(Z) $display(\"@ B fall %0.4f\", $realtime - start);"
        "        #5 B = 1; #5 A = 1; start = $realtime; @(Z) $display(\"@ A rise %0.4f\", $realtime - start);"
        "        #5 B = 0; #5 A = 0; start = $realtime; @(Z) $display(\"@ A fall %0.4f\", $realtime - start);"
        "        $finish;"
        "    end"
        "endmodule"
    } \n]\n [file join $folder bench.v]]
    exec iverilog -gspecify -o [file join $folder bench.vvp] $model $bench 2>@1
    set measured [lsearch -all -inline -glob [split [exec vvp -n [file join $folder bench.vvp] 2>@1] \n] "@ *"]

    # against the lib entries, to the 1 ps precision of the timescale
    lassign [stated_entry $model] - - first_value - second_value
    set arcs [lib_arcs $skew]
    set wrong {}
    foreach line $measured {
        lassign $line - pin edge delay
        set body [lindex [lsearch -inline -index 0 $arcs $pin] 1]
        set entry [lib_entry $body cell_$edge $first_value $second_value]
        if {abs($delay - $entry) > 0.0005} {
            lappend wrong "$pin $edge $delay against $entry"
        }
    }
    list [llength $measured] $wrong
} -result {4 {}}


# delays against the lib
test verilog-3.1 {the stated entry is index_1 2 and index_2 2 of the lib given} -body {
    lassign [stated_entry [model $cell_path $skew]] lib first first_value second second_value
    lassign [lib_table [lindex [lib_arcs $skew] 0 1] cell_rise] first_index second_index
    list $lib $first $second [expr {[lindex $first_index $first] eq $first_value}] \
        [expr {[lindex $second_index $second] eq $second_value}]
} -result {tests/cases/liberty/skew.lib 2 2 1 1}

test verilog-3.2 {in skew.lib rise and fall differ at the entry, and arcs A and B too} -body {
    set values {}
    foreach arc [lib_arcs $skew] {
        lassign $arc pin body
        foreach kind {cell_rise cell_fall} {
            lappend values [lib_entry $body $kind 0.053 0.0034]
        }
    }
    list [llength $values] [llength [lsort -unique $values]]
} -result {4 4}

test verilog-3.3 {specify delays are the stated entries of skew.lib, rise first} -body {
    check_delays [model $cell_path $skew]
} -result {{{A Z} {B Z}} {}}

test verilog-3.4 {specify delays are the stated entries of sample.lib} -body {
    check_delays [model $cell_path $sample]
} -result {{{A Z} {B Z}} {}}

test verilog-3.5 {the check catches swapped rise and fall} -body {
    set model [model $cell_path $skew]
    set text [read_text $model]
    regsub -all {\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} $text {(\1 => \2) = (\4, \3);} swapped
    write_text $swapped $model
    llength [lindex [check_delays $model] 1]
} -result 2

test verilog-3.6 {specify values keep the text of the lib} -body {
    specify_arcs [model $cell_path $skew]
} -result {{A Z 0.1220 0.2220} {B Z 0.3220 0.4220}}

test verilog-3.7 {every timing arc of the lib has its specify line} -body {
    list [llength [lib_arcs $skew]] [llength [specify_arcs [model $cell_path $skew]]]
} -result {2 2}

test verilog-3.8 {the committed th22_1 model has the stated entries of lib/otkeep_tt.lib} -body {
    list [lindex [stated_entry [file join $root verilog th22_1.v]] 0] \
        {*}[check_delays [file join $root verilog th22_1.v]]
} -result {lib/otkeep_tt.lib {{A Z} {B Z}} {}}

# refusals
test verilog-4.1 {missing lib} -body {
    refused_lib [file join $scratch none.lib]
} -result {1 1 {}}

test verilog-4.2 {garbled lib, a group without its brace} -body {
    refused_lib [lib_variant no_brace {{cell_rise \(delay_7x7\) \{} {cell_rise (delay_7x7)}}]
} -result {1 1 {}}

test verilog-4.3 {garbled lib, cut short} -body {
    set text [read_text $sample]
    refused_lib [write_text [string range $text 0 [expr {[string length $text] / 2}]] [file join $scratch libs short.lib]]
} -result {1 1 {}}

test verilog-4.4 {lib without the cell} -body {
    refused_lib [lib_variant other_cell {{cell \(th22_1\)} {cell (th22_2)}}]
} -result {1 1 {}}

test verilog-4.5 {arc without cell_fall} -body {
    refused_lib [lib_variant no_fall {{cell_fall \(delay_7x7\) \{[^\}]*\}} {}}]
} -result {1 1 {}}

test verilog-4.6 {index position out of range} -body {
    refused_lib $small
} -result {1 1 {}}

test verilog-4.7 {time unit other than 1ns} -body {
    refused_lib [lib_variant picoseconds {{time_unit : "1ns"} {time_unit : "1ps"}}]
} -result {1 1 {}}

test verilog-4.8 {related_pin that is no input of the cell} -body {
    refused_lib [lib_variant stranger {{related_pin : "B";} {related_pin : "C";}}]
} -result {1 1 {}}

test verilog-4.9 {two arcs from one pin} -body {
    refused_lib [lib_variant twice {{related_pin : "B";} {related_pin : "A";}}]
} -result {1 1 {}}

test verilog-4.10 {lib without the output pin} -body {
    refused_lib [lib_variant no_output {{pin \(Z\)} {pin (Y)}}]
} -result {1 1 {}}

test verilog-4.11 {entry that is no number} -body {
    refused_lib [lib_variant text_entry {{(values \("[^\n]*\n[^\n]*\n)"0.1000, 0.1100, 0.1200,} {\1"0.1000, 0.1100, fast,}}]
} -result {1 1 {}}

test verilog-4.12 {missing cell file} -body {
    set folder [out_folder]
    refused [verilog [file join $scratch none th22_1.tcl] $sample [file join $folder th22_1.v]] $folder
} -result {1 1 {}}

test verilog-4.13 {garbled cell dict} -body {
    set folder [out_folder]
    refused [verilog [file join $root tests cases garbled th22_1.tcl] $sample [file join $folder th22_1.v]] $folder
} -result {1 1 {}}

test verilog-4.14 {function naming a node that is no pin} -body {
    set cell [source $cell_path]
    dict set cell function Z hold1 {A | zn}
    set path [write_dict $cell [file join $scratch state_node th22_1.tcl]]
    set folder [out_folder]
    set result [verilog $path $sample [file join $folder th22_1.v]]
    list {*}[refused $result $folder] [lindex $result 1]
} -result {1 1 {} {verilog: cell th22_1 function Z: 'zn' is no input or output pin
}}

test verilog-4.15 {wrong argument count} -body {
    set folder [out_folder]
    refused [verilog $cell_path $sample] $folder
} -result {1 1 {}}

test verilog-4.16 {stale model removed on error} -body {
    set folder [out_folder]
    set out [write_text "// stale\n" [file join $folder th22_1.v]]
    refused [verilog $cell_path [file join $scratch none.lib] $out] $folder
} -result {1 1 {}}

test verilog-4.17 {the messages name the problem} -body {
    set messages {}
    foreach lib [list [lib_variant no_fall_2 {{cell_fall \(delay_7x7\) \{[^\}]*\}} {}}] \
            [lib_variant other_cell_2 {{cell \(th22_1\)} {cell (th22_2)}}] $small] {
        set folder [out_folder]
        lappend messages [lindex [verilog $cell_path $lib [file join $folder th22_1.v]] 1]
    }
    set messages
} -match glob -result [list \
    "verilog: lib */no_fall_2.lib: timing () at line *, arc A to Z of th22_1, has no cell_fall, nor has any other group of A\n" \
    "verilog: lib */other_cell_2.lib: library (otkeep_tt) at line 1 has no cell (th22_1)\n" \
    "verilog: lib tests/cases/liberty/small.lib: cell_rise (delay_2x2) at line *, arc A to Z of th22_1: index_1 position 2 is out of range 0 to 1\n"]

# a cell with a reset pin and a second output that reads the first
proc pair_cell {} {
    global cell_path scratch
    set cell [source $cell_path]
    dict set cell name pair_1
    dict set cell pins rst {direction input use signal}
    dict set cell pins Y {direction output use signal}
    dict set cell devices MNR {type sky130_fd_pr__nfet_01v8 d zn g rst s VGND b VNB w 0.42 l 0.15 nf 1 role reset_input}
    dict set cell devices MNY {type sky130_fd_pr__nfet_01v8 d Y g Z s VGND b VNB w 0.42 l 0.15 nf 1 role output}
    dict set cell columns n [concat [dict get $cell columns n] MNR MNY]
    dict set cell function {
        Z {set {A & B & !rst} hold1 {(A | B) & !rst}}
        Y {set {!Z} hold1 0}
    }
    write_dict $cell [file join $scratch pair pair_1.tcl]
}

# lib of pair_1 with 3 by 3 tables; arcs {related_pin output rise fall}
proc pair_lib {} {
    global scratch
    set lines {}
    lappend lines "library (pair) \{" "  time_unit : \"1ns\";" "  cell (pair_1) \{"
    foreach output {Y Z} arcs {
        {{"A B" 0.51 0.61} {rst 0.71 0.81}}
        {{A 0.11 0.21} {B 0.31 0.41} {rst 0.91 0.95}}
    } {
        lappend lines "    pin ($output) \{" "      direction : output;"
        foreach arc $arcs {
            lassign $arc related rise fall
            lappend lines "      timing () \{" "        related_pin : \"$related\";"
            foreach kind {cell_rise cell_fall} base [list $rise $fall] {
                lappend lines "        $kind (delay_3x3) \{"
                lappend lines "          index_1 (\"0.01, 0.02, 0.05\");"
                lappend lines "          index_2 (\"0.001, 0.002, 0.003\");"
                set rows {}
                for {set i 0} {$i < 3} {incr i} {
                    lappend rows \"[join [lmap j {0 1 2} {format %.3f [expr {$base + 0.01 * $i + 0.001 * $j}]}] {, }]\"
                }
                lappend lines "          values ([join $rows ", \\\n"]);" "        \}"
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}" "\}"
    write_text [join $lines \n]\n [file join $scratch pair pair.lib]
}

test verilog-5.1 {two outputs and a reset: one UDP per output} -body {
    set text [read_text [model [pair_cell] [pair_lib]]]
    list [regexp -all -inline {primitive \w+ \([^)]*\)} $text] \
        [regexp -all -inline {\n    pair_1_\w+ \w+ \([^)]*\)} $text]
} -result {{{primitive pair_1_Y (Y, set, hold1)} {primitive pair_1_Z (Z, set, hold1)}} {{
    pair_1_Y Y_state (Y, Y_set, Y_hold1)} {
    pair_1_Z Z_state (Z, Z_set, Z_hold1)}}}

test verilog-5.2 {two outputs and a reset: an arc per related pin} -body {
    specify_arcs [model [pair_cell] [pair_lib]]
} -result {{A Y 0.532 0.632} {B Y 0.532 0.632} {rst Y 0.732 0.832} {A Z 0.132 0.232} {B Z 0.332 0.432} {rst Z 0.932 0.972}}

test verilog-5.3 {two outputs and a reset follow their dict over every three-step sequence} -constraints icarus -body {
    set path [pair_cell]
    simulate [model $path [pair_lib]] [otkeep::load_cell $path] 3
} -result {2048 2048 0}

test verilog-5.4 {two outputs and a reset compile with specify paths} -constraints icarus -body {
    set folder [out_folder]
    exec iverilog -gspecify -DUSE_POWER_PINS -o [file join $folder model.vvp] [model [pair_cell] [pair_lib]] 2>@1
} -result {}

# reset cells: a clear or preset group and a release group for one pin
set reset_lib [file join $cases reset.lib]
set th22r0_path [file join $root cells th22r0_1.tcl]
set th22r1_path [file join $root cells th22r1_1.tcl]

test verilog-6.1 {RESET_B takes its fall from the clear group and its rise from the release} -body {
    specify_arcs [model $th22r0_path $reset_lib]
} -result {{A Z 0.1220 0.2220} {B Z 0.3220 0.4220} {RESET_B Z 0.6220 0.5220}}

test verilog-6.2 {the check finds the split groups' entries} -body {
    check_delays [model $th22r0_path $reset_lib]
} -result {{{A Z} {B Z} {RESET_B Z}} {}}

test verilog-6.3 {UDP inputs carry RESET_B in set and hold1} -body {
    set text [read_text [model $th22r0_path $reset_lib]]
    regexp -all -inline {assign #0.001 Z_\w+ = [^;]*;} $text
} -result {{assign #0.001 Z_set = ((A & B) & RESET_B);} {assign #0.001 Z_hold1 = ((A | B) & RESET_B);}}

test verilog-6.4 {a cell_fall in both groups of RESET_B is refused} -body {
    set folder [out_folder]
    set anchor "related_pin : \"RESET_B\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n"
    set extra [join {
        "        cell_fall (delay_3x3) \{"
        "          index_1 (\"0.01, 0.03, 0.053\");"
        "          index_2 (\"0.0005, 0.0015, 0.0034\");"
        "          values (\"0.9, 0.9, 0.9\", \"0.9, 0.9, 0.9\", \"0.9, 0.9, 0.9\");"
        "        \}"
    } \n]
    set text [read_text $reset_lib]
    if {[string first $anchor $text] < 0} {
        error "reset.lib has no combinational group of RESET_B"
    }
    set lib [write_text [string map [list $anchor "$anchor$extra\n"] $text] [file join $scratch libs two_falls.lib]]
    set result [verilog $th22r0_path $lib [file join $folder th22r0_1.v]]
    list {*}[refused $result $folder] [string match "*a second cell_fall from RESET_B*" [lindex $result 1]]
} -result {1 1 {} 1}

test verilog-6.5 {RESET_B without its release group is refused} -body {
    set folder [out_folder]
    set lib [lib_variant no_release {{      timing \(\) \{\n        related_pin : "RESET_B";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n[^\}]*\}\n      \}\n} {}} $reset_lib]
    set result [verilog $th22r0_path $lib [file join $folder th22r0_1.v]]
    list {*}[refused $result $folder] [string match "*arc RESET_B to Z of th22r0_1, has no cell_rise, nor has any other group of RESET_B*" [lindex $result 1]]
} -result {1 1 {} 1}

test verilog-6.6 {the committed reset cell models have the stated entries of lib/otkeep_tt.lib} -body {
    set found {}
    foreach name {th22r0_1 th22r1_1} {
        set model [file join $root verilog $name.v]
        lappend found [lindex [stated_entry $model] 0] {*}[check_delays $model]
    }
    set found
} -result {lib/otkeep_tt.lib {{A Z} {B Z} {RESET_B Z}} {} lib/otkeep_tt.lib {{A Z} {B Z} {SET_B Z}} {}}

test verilog-6.7 {th22r0_1 follows its dict over every three-step sequence} -constraints icarus -body {
    simulate [file join $root verilog th22r0_1.v] [source $th22r0_path] 3
} -result {2048 2048 0}

test verilog-6.8 {th22r1_1 follows its dict over every three-step sequence} -constraints icarus -body {
    simulate [file join $root verilog th22r1_1.v] [source $th22r1_path] 3
} -result {2048 2048 0}

test verilog-6.9 {a th22r0_1 model with RESET_B left out of hold1 fails the same bench} -constraints icarus -body {
    set cell [source $th22r0_path]
    dict set cell function Z hold1 {A | B}
    set path [write_dict $cell [file join $scratch no_reset_hold th22r0_1.tcl]]
    set folder [out_folder]
    verilog $path [file join $root lib otkeep_tt.lib] [file join $folder th22r0_1.v]
    lassign [simulate [file join $folder th22r0_1.v] [source $th22r0_path] 3] seen applied differing
    list $seen $applied [expr {$differing > 0}]
} -result {2048 2048 1}

test verilog-6.10 {a timing group with neither cell_rise nor cell_fall is refused} -body {
    set folder [out_folder]
    set lib [lib_variant no_tables {{(related_pin : "A";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n)[^\}]*\}[^\}]*\}} {\1}} $reset_lib]
    set result [verilog $th22r0_path $lib [file join $folder th22r0_1.v]]
    list {*}[refused $result $folder] [string match "*arc A to Z of th22r0_1, has neither cell_rise nor cell_fall*" [lindex $result 1]]
} -result {1 1 {} 1}

# th23_1: three inputs, one output
set th23_path [file join $root cells th23_1.tcl]

test verilog-7.1 {the committed th23_1 model has the stated entries of lib/otkeep_tt.lib} -body {
    set model [file join $root verilog th23_1.v]
    list [lindex [stated_entry $model] 0] {*}[check_delays $model]
} -result {lib/otkeep_tt.lib {{A Z} {B Z} {C Z}} {}}

test verilog-7.2 {th23_1 follows its dict over every three-step sequence} -constraints icarus -body {
    simulate [file join $root verilog th23_1.v] [source $th23_path] 3
} -result {2048 2048 0}

test verilog-7.3 {a th23_1 model that holds on A and B only fails the same bench} -constraints icarus -body {
    set cell [source $th23_path]
    dict set cell function Z hold1 {A | B}
    set path [write_dict $cell [file join $scratch no_c_hold th23_1.tcl]]
    set folder [out_folder]
    verilog $path [file join $root lib otkeep_tt.lib] [file join $folder th23_1.v]
    lassign [simulate [file join $folder th23_1.v] [source $th23_path] 3] seen applied differing
    list $seen $applied [expr {$differing > 0}]
} -result {2048 2048 1}

# drlatr_1: two stored rails and ko, which reads them
set drlatr_path [file join $root cells drlatr_1.tcl]

test verilog-8.1 {the committed drlatr_1 model has the stated entries of lib/otkeep_tt.lib for every output} -body {
    set model [file join $root verilog drlatr_1.v]
    list [lindex [stated_entry $model] 0] {*}[check_delays $model]
} -result {lib/otkeep_tt.lib {{f_d f_q} {ki f_q} {RESET_B f_q} {f_d ko} {ki ko} {RESET_B ko} {t_d ko} {ki t_q} {RESET_B t_q} {t_d t_q}} {}}

test verilog-8.2 {drlatr_1 follows its dict over every three-step sequence, ko included} -constraints icarus -body {
    simulate [file join $root verilog drlatr_1.v] [source $drlatr_path] 3
} -result {16384 16384 0}

test verilog-8.3 {a drlatr_1 model whose false rail reads t_d for ki fails the same bench} -constraints icarus -body {
    set cell [source $drlatr_path]
    dict set cell function f_q set {f_d & t_d & RESET_B}
    dict set cell function f_q hold1 {(f_d | t_d) & RESET_B}
    set path [write_dict $cell [file join $scratch ki_swap drlatr_1.tcl]]
    set folder [out_folder]
    verilog $path [file join $root lib otkeep_tt.lib] [file join $folder drlatr_1.v]
    lassign [simulate [file join $folder drlatr_1.v] [source $drlatr_path] 3] seen applied differing
    list $seen $applied [expr {$differing > 0}]
} -result {16384 16384 1}

file delete -force $scratch
cleanupTests

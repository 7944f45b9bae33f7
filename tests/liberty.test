package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]
source [file join $root otkeep liberty.tcl]

set cases [file join $root tests cases liberty]
set sample [otkeep::liberty_read [file join $cases sample.lib]]
set skew [otkeep::liberty_read [file join $cases skew.lib]]
set small [otkeep::liberty_read [file join $cases small.lib]]

# timing group of a related pin under pin Z of th22_1
proc arc {library pin} {
    set z [otkeep::liberty_pin [otkeep::liberty_cell $library th22_1] Z]
    foreach timing [otkeep::liberty_timings $z] {
        if {[otkeep::liberty_attribute $timing related_pin] eq $pin} {
            return $timing
        }
    }
    return -code error "no arc from $pin"
}

proc table {library pin kind} {
    otkeep::liberty_table $library [lindex [otkeep::liberty_groups [arc $library $pin] $kind] 0]
}

# reading
test liberty-1.1 {library, cell and pins of the sample} -body {
    set cell [otkeep::liberty_cell $sample th22_1]
    list [dict get $sample name] [dict get $sample args] [dict get $cell line] \
        [lmap pin [otkeep::liberty_groups $cell pin] {dict get $pin args}] \
        [lmap pin [otkeep::liberty_groups $cell pg_pin] {dict get $pin args}]
} -result {library otkeep_tt 44 {A B Z} {VPWR VGND VPB VNB}}

test liberty-1.2 {timing groups under the output} -body {
    set z [otkeep::liberty_pin [otkeep::liberty_cell $sample th22_1] Z]
    lmap timing [otkeep::liberty_timings $z] {otkeep::liberty_attribute $timing related_pin}
} -result {A B}

test liberty-1.3 {a table as lists} -body {
    set table [table $sample A cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [llength [dict get $table values]] \
        [lindex [dict get $table values] 2] [otkeep::liberty_entry $table 2 2]
} -result {{0.01 0.023 0.053 0.12 0.28 0.65 1.5} {0.0005 0.0013 0.0034 0.0089 0.0232 0.0607 0.1584} 7 {0.1000 0.1100 0.1200 0.1300 0.1400 0.1500 0.1600} 0.1200}

test liberty-1.4 {index_1 picks the row and index_2 the column} -body {
    set table [table $skew B cell_fall]
    list [otkeep::liberty_entry $table 2 3] [otkeep::liberty_entry $table 3 2] [otkeep::liberty_entry $table 6 0]
} -result {0.4230 0.4320 0.4600}

test liberty-1.5 {indices from the template when the table has none} -body {
    set table [table $small B cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -result {{0.01 0.053} {0.0005 0.0034} {{0.301 0.302} {0.311 0.312}}}

test liberty-1.6 {simple and complex attributes} -body {
    list [otkeep::liberty_attribute $sample time_unit] [otkeep::liberty_complex $sample capacitive_load_unit] \
        [lmap map [otkeep::liberty_find $sample complex voltage_map] {dict get $map args}] \
        [otkeep::liberty_has $sample time_unit] [otkeep::liberty_has $sample voltage_unit_of_nothing]
} -result {1ns {1 pf} {{VPWR 1.8} {VGND 0} {VPB 1.8} {VNB 0}} 1 0}

test liberty-1.7 {comments and joined lines} -body {
    set group [otkeep::liberty_parse [join {
        "/* a comment"
        "   over two lines */"
        "library (x) {"
        "  a : 1 ; /* after a statement */"
        "  b : \"one \\"
        "two\" ;"
        "  c (1, \\"
        "     2) ;"
        "  g () { }"
        "  h : 3 ;"
        "}"
    } \n]]
    list [otkeep::liberty_attribute $group a] [otkeep::liberty_attribute $group b] \
        [otkeep::liberty_complex $group c] [dict get [lindex [otkeep::liberty_groups $group g] 0] body] \
        [dict get [lindex [otkeep::liberty_find $group simple h] 0] line]
} -result {1 {one two} {1 2} {} 10}

test liberty-1.8 {a string over several lines} -body {
    set cell [otkeep::liberty_cell $sample th22_1]
    set table [otkeep::liberty_attribute [otkeep::liberty_group $cell statetable {A B}] table]
    list [string match {L L : - : L, *H H : - : H, *H L : - : N} $table] [string match *\\* $table]
} -result {1 0}

test liberty-1.9 {a group as named in messages} -body {
    otkeep::liberty_where [arc $sample B]
} -result {timing () at line 146}

# refusals
test liberty-2.1 {missing file} -body {
    otkeep::liberty_read [file join $cases none.lib]
} -returnCodes error -match glob -result {lib */none.lib: no such file}

test liberty-2.2 {comment not closed} -body {
    otkeep::liberty_parse "library (x) \{\n  /* open\n\}\n"
} -returnCodes error -result {line 2: comment is not closed}

test liberty-2.3 {string not closed} -body {
    otkeep::liberty_parse "library (x) \{\n  a : \"open ;\n\}\n"
} -returnCodes error -result {line 2: string is not closed}

test liberty-2.4 {group not closed} -body {
    otkeep::liberty_parse "library (x) \{\n  cell (y) \{\n    a : 1 ;\n\}\n"
} -returnCodes error -result {line 1: group library (x) is not closed}

test liberty-2.5 {value without its semicolon} -body {
    otkeep::liberty_parse "library (x) \{\n  a : 1\n  b : 2 ;\n\}\n"
} -returnCodes error -result {line 3: 'b' where ';' after the value of a is expected}

test liberty-2.6 {text after the library} -body {
    otkeep::liberty_parse "library (x) \{\n\}\n\}\n"
} -returnCodes error -result "line 3: '\}' after the end of group library"

test liberty-2.7 {stray backslash} -body {
    otkeep::liberty_parse "library (x) \{\n  a : 1 \\ ;\n\}\n"
} -returnCodes error -result {line 2: unexpected '\'}

test liberty-2.8 {text that does not open with a group} -body {
    otkeep::liberty_parse "a : 1 ;\n"
} -returnCodes error -result {line 1: the text does not open with a group}

test liberty-2.9 {no statements} -body {
    otkeep::liberty_parse "/* nothing */\n"
} -returnCodes error -result {no statements}

test liberty-2.10 {arguments not closed} -body {
    otkeep::liberty_parse "library (x \{\n\}\n"
} -returnCodes error -result "line 1: '\{' where ',' or ')' in the arguments of library is expected"

test liberty-2.11 {a row short of values} -body {
    set group [otkeep::liberty_parse [join {
        "library (x) {"
        "  cell_rise (t) {"
        "    index_1 (\"1, 2\");"
        "    index_2 (\"1, 2\");"
        "    values (\"1, 2\", \"3\");"
        "  }"
        "}"
    } \n]]
    otkeep::liberty_table $group [otkeep::liberty_group $group cell_rise t]
} -returnCodes error -result {cell_rise (t) at line 2: a row of 1 values for 2}

test liberty-2.12 {rows of values against index_1} -body {
    set group [otkeep::liberty_parse [join {
        "library (x) {"
        "  cell_rise (t) {"
        "    index_1 (\"1, 2, 3\");"
        "    index_2 (\"1, 2\");"
        "    values (\"1, 2\", \"3, 4\");"
        "  }"
        "}"
    } \n]]
    otkeep::liberty_table $group [otkeep::liberty_group $group cell_rise t]
} -returnCodes error -result {cell_rise (t) at line 2: 2 rows of values for 3}

test liberty-2.13 {no such cell} -body {
    otkeep::liberty_cell $sample th23_1
} -returnCodes error -result {library (otkeep_tt) at line 1 has no cell (th23_1)}

test liberty-2.14 {entry out of range} -body {
    otkeep::liberty_entry [table $sample A cell_fall] 2 7
} -returnCodes error -result {index_2 position 7 is out of range 0 to 6}

test liberty-2.15 {missing attribute} -body {
    otkeep::liberty_attribute [arc $sample A] when
} -returnCodes error -result {timing () at line 97 has no when}

cleanupTests

# tclsh char/datasheet.tcl CELL OUT.rst
# tclsh char/datasheet.tcl kits CELL...
#
# Writes the datasheet of one cell beside its kit pair from the committed
# Liberty, the kit cell's characterisation in build/char, the cycle figures
# of benches/cycle.tcl in build/datasheets and the sign-off's report.json.
# make datasheets draws the picture that the page shows. The second form
# prints the kit cells that the cells named are set beside.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {otkeep/common.tcl otkeep/logic.tcl otkeep/liberty.tcl char/corners.tcl} {
    source [file join $root $part]
}
package require json
package require sha256

namespace eval otkeep {
    variable sheet_corners {tt ss}
    variable sheet_rows {hysteresis hold overpower glitch}
    variable sheet_report build/signoff/otkeep/report.json
    variable site_um 0.46
}

proc otkeep::sheet_number {text where} {
    if {![string is double -strict $text]} {
        fail "$where: '$text' is not a number"
    }
    return $text
}

# The largest of {pin value} pairs, as {pin value}. The first pin listed
# wins a tie, so the choice does not depend on the order only when the
# values differ.
proc otkeep::sheet_worst {pairs where} {
    if {![llength $pairs]} {
        fail "$where: nothing to choose from"
    }
    set best ""
    foreach pair $pairs {
        lassign $pair pin value
        sheet_number $value "$where, $pin"
        if {$best eq "" || $value > [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# the table of an arc from an input to an output, or of its internal power
proc otkeep::sheet_arc_table {library cell_name output related table} {
    set pin [liberty_pin [liberty_cell $library $cell_name] $output]
    set where "$cell_name $related to $output $table"
    set found {}
    if {$table in {rise_power fall_power}} {
        set groups [liberty_groups $pin internal_power]
    } else {
        set groups {}
        foreach timing [liberty_timings $pin] {
            if {[liberty_attribute $timing timing_type] in {combinational combinational_rise combinational_fall}} {
                lappend groups $timing
            }
        }
    }
    foreach group $groups {
        if {[liberty_attribute $group related_pin] eq $related} {
            lappend found {*}[liberty_groups $group $table]
        }
    }
    if {[llength $found] != 1} {
        fail "$where: [llength $found] tables, where one was expected"
    }
    return [liberty_table $library [lindex $found 0]]
}

# one entry of that table, checked to be a number
proc otkeep::sheet_entry {library cell_name output related table point} {
    set found [sheet_arc_table $library $cell_name $output $related $table]
    lassign $point i j
    return [sheet_number [liberty_entry $found $i $j] "$cell_name $related to $output $table at ($i, $j)"]
}

# the slowest, or largest, of the pins' entries at one point, as {pin value}
proc otkeep::sheet_slowest {library cell_name output pins table point} {
    set pairs {}
    foreach pin $pins {
        lappend pairs [list $pin [sheet_entry $library $cell_name $output $pin $table $point]]
    }
    return [sheet_worst $pairs "$cell_name $table to $output"]
}

# slews and loads of the arc tables, which the cell and its kit pair must share
proc otkeep::sheet_grid {library cell_name output pin} {
    set table [sheet_arc_table $library $cell_name $output $pin cell_rise]
    set grid {}
    foreach index {index_1 index_2} {
        set entries {}
        foreach entry [dict get $table $index] {
            lappend entries [sheet_number $entry "$cell_name $index"]
        }
        dict set grid $index $entries
    }
    return $grid
}

proc otkeep::sheet_same_grid {one other where} {
    foreach index {index_1 index_2} {
        set a [dict get $one $index]
        set b [dict get $other $index]
        if {[llength $a] != [llength $b]} {
            fail "$where: $index has [llength $a] and [llength $b] points"
        }
        foreach x $a y $b {
            if {abs($x - $y) > 1e-6 * max(abs($x), abs($y))} {
                fail "$where: $index differs ($x against $y)"
            }
        }
    }
}

# pin capacitance of an input, rise and fall, in pF
proc otkeep::sheet_capacitance {library cell_name pin} {
    set group [liberty_pin [liberty_cell $library $cell_name] $pin]
    set values {}
    foreach name {capacitance rise_capacitance fall_capacitance} {
        dict set values $name [sheet_number [liberty_attribute $group $name] "$cell_name pin $pin $name"]
    }
    return $values
}

# Report of the sign-off run. Every input that it lists must still hash as
# it did, so that its figures belong to the views now in the tree.
proc otkeep::sheet_report {path} {
    set text [read_file $path "report"]
    if {[catch {json::json2dict $text} report]} {
        fail "report $path does not read as JSON: $report"
    }
    foreach key {figures checks inputs} {
        if {![dict exists $report $key]} {
            fail "report $path has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        fail "report $path has no spec check"
    }
    return $report
}

proc otkeep::sheet_report_current {report root} {
    dict for {path hash} [dict get $report inputs] {
        set full [file join $root $path]
        if {![file readable $full]} {
            fail "report.json lists $path, which is missing now: run signoff run signoff/otkeep.toml again"
        }
        if {[sha2::sha256 -hex -filename $full] ne $hash} {
            fail "report.json was written for another $path: run signoff run signoff/otkeep.toml again"
        }
    }
}

# The specification rows of a cell, each {row value unit limit where status}.
# The value is the report's figure, and its item gives the limit, the
# corner of the worst value and the status.
proc otkeep::sheet_margins {report cell_name rows} {
    set items {}
    foreach item [dict get $report checks spec items] {
        if {![dict exists $item name] || ![dict exists $item text] || ![dict exists $item status]} {
            fail "report: a spec item lacks its name, text or status"
        }
        dict set items [dict get $item name] $item
    }
    set result {}
    foreach row $rows {
        set name ${cell_name}_$row
        if {![dict exists $report figures spec.$name]} {
            fail "report: no figure spec.$name"
        }
        set value [sheet_number [dict get $report figures spec.$name] "report figure spec.$name"]
        if {![dict exists $items $name]} {
            fail "report: no spec item $name"
        }
        set text [dict get $items $name text]
        if {![regexp {^(\S+) (.+?) \((at most|at least) (\S+)\) at (.+?); \d+ values? from \S+ to \S+$} \
                $text -> shown unit bound limit where]} {
            fail "report: spec item $name reads '$text', which is not a worst value, limit and corner"
        }
        sheet_number $shown "report: spec item $name"
        sheet_number $limit "report: limit of spec item $name"
        if {abs($shown - $value) > 1e-6 * max(abs($value), 1e-12)} {
            fail "report: spec item $name gives $shown where its figure is $value"
        }
        lappend result [list $row $value $unit "$bound $limit" $where [dict get $items $name status]]
    }
    return $result
}

# figures of benches/cycle.tcl: name = value lines
proc otkeep::sheet_cycle {path} {
    set values {}
    foreach line [split [read_file $path "cycle figures"] \n] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match "window *" $line]} {
            continue
        }
        if {![regexp {^(cell|kit) (.+?) = (\S+)$} $line -> side key value]} {
            fail "cycle figures $path: line '$line' is not read"
        }
        dict set values $side $key [sheet_number $value "cycle figures $path, $side $key"]
    }
    foreach side {cell kit} {
        if {![dict exists $values $side cycle_fj]} {
            fail "cycle figures $path: no $side cycle_fj"
        }
    }
    return $values
}

# three significant digits, as a table reads them
proc otkeep::sheet_format {value} {
    if {$value == 0} {
        return 0
    }
    # the magnitude after rounding, so that 0.99996 reads 1.00
    set rounded [scan [format %.2e $value] %g]
    set digits [expr {max(0, 2 - int(floor(log10(abs($rounded)))))}]
    return [format %.${digits}f $value]
}

proc otkeep::sheet_ratio {cell kit} {
    if {$cell <= 0 || $kit <= 0} {
        return ""
    }
    return [sheet_format [expr {double($cell) / $kit}]]
}

# the figures of one corner: a list of {label cell kit} in display units
proc otkeep::sheet_corner_rows {cell pair library kit_library points} {
    set name [dict get $cell name]
    set kit [dict get $pair kit]
    set data [dict get $pair data]
    set kit_data [lmap pin $data {dict get $pair pins $pin}]
    set rows {}

    set caps {}
    foreach side {cell kit} lib [list $library $kit_library] who [list $name $kit] pins [list $data $kit_data] {
        set pairs [lmap pin $pins {list $pin [dict get [sheet_capacitance $lib $who $pin] capacitance]}]
        dict set caps $side [sheet_worst $pairs "$who input capacitance"]
    }
    lappend rows [list "Input capacitance, largest (fF)" \
        [expr {[lindex [dict get $caps cell] 1] * 1e3}] [expr {[lindex [dict get $caps kit] 1] * 1e3}]]

    dict for {output kit_output} [dict get $pair pins] {
        if {[dict get $cell pins $output direction] ne "output"} {
            continue
        }
        foreach {table words} {
            cell_rise "rise delay" cell_fall "fall delay"
            rise_transition "rise slew" fall_transition "fall slew"
        } {
            dict for {point_name point} $points {
                set mine [sheet_slowest $library $name $output $data $table $point]
                set theirs [sheet_slowest $kit_library $kit $kit_output $kit_data $table $point]
                lappend rows [list "$output $words, $point_name point (ns)" [lindex $mine 1] [lindex $theirs 1]]
            }
        }
        set middle [dict get $points middle]
        foreach {table words} {rise_power "rise energy" fall_power "fall energy"} {
            set mine [sheet_slowest $library $name $output $data $table $middle]
            set theirs [sheet_slowest $kit_library $kit $kit_output $kit_data $table $middle]
            lappend rows [list "$output $words, middle point (fJ)" \
                [expr {[lindex $mine 1] * 1e3}] [expr {[lindex $theirs 1] * 1e3}]]
        }
    }

    set leak {}
    foreach side {cell kit} lib [list $library $kit_library] who [list $name $kit] {
        dict set leak $side [sheet_number [liberty_attribute [liberty_cell $lib $who] cell_leakage_power] \
            "$who cell_leakage_power"]
    }
    lappend rows [list "Leakage, mean of the states (pW)" \
        [expr {[dict get $leak cell] * 1e3}] [expr {[dict get $leak kit] * 1e3}]]
    return $rows
}

# the three points of a square table: first, middle and last
proc otkeep::sheet_points {grid} {
    set count [llength [dict get $grid index_1]]
    if {$count != [llength [dict get $grid index_2]] || $count < 3} {
        fail "the tables are not square with three points or more"
    }
    set middle [expr {$count / 2}]
    return [dict create first {0 0} middle [list $middle $middle] last [list [expr {$count - 1}] [expr {$count - 1}]]]
}

proc otkeep::rst_table {header rows widths} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths]" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach entry $row {
            lappend lines "   [expr {$first ? "*" : " "}] - $entry"
            set first 0
        }
    }
    return [lmap line $lines {string trimright $line}]
}

proc otkeep::rst_heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

# The page, from the figures gathered by sheet_main. runs names for each
# source its command, commit and date.
proc otkeep::sheet_text {cell pair figures} {
    set name [dict get $cell name]
    set kit [dict get $pair kit]
    set short [string map {sky130_fd_sc_hd__ ""} $kit]
    set lines {}
    lappend lines ".. Written by make datasheets (char/datasheet.tcl) from the Liberty, the kit pair's" \
        "   characterisation and the sign-off's report; edit them or the generator, not this page." ""
    lappend lines {*}[rst_heading $name =]
    lappend lines "[dict get $pair title], set beside $kit, with which it shares [dict get $pair shares]." ""
    lappend lines ".. image:: $name.png" "   :alt: layout of $name" ""

    lappend lines {*}[rst_heading Function -]
    lappend lines "Each output follows Z = set + Z- · hold1, where Z- is the value that it holds." ""
    set rows {}
    dict for {output entry} [dict get $cell function] {
        lappend rows [list $output "``[dict get $entry set]``" "``[dict get $entry hold1]``"]
    }
    lappend lines {*}[rst_table {Output set hold1} $rows {20 40 40}] ""

    lappend lines {*}[rst_heading Pins -]
    set rows {}
    dict for {pin info} [dict get $cell pins] {
        set row [list $pin [dict get $info direction] [dict get $info use]]
        foreach corner [dict get $figures corners] {
            if {[dict exists $figures pins $corner $pin]} {
                set caps [dict get $figures pins $corner $pin]
                lappend row "[sheet_format [expr {[dict get $caps rise_capacitance] * 1e3}]] / [sheet_format [expr {[dict get $caps fall_capacitance] * 1e3}]]"
            } else {
                lappend row ""
            }
        }
        lappend rows $row
    }
    set header [list Pin Direction Use]
    foreach corner [dict get $figures corners] {
        lappend header "$corner rise / fall (fF)"
    }
    lappend lines {*}[rst_table $header $rows {14 16 16 27 27}] ""

    lappend lines {*}[rst_heading Size -]
    lassign [dict get $figures size cell] width height sites area
    lassign [dict get $figures size kit] kit_width kit_height kit_sites kit_area
    lappend lines "$name is $sites sites of 0.46 um, [format %.2f $width] um by [format %.2f $height] um, and\
        [format %.2f $area] um2, [format %.2f [expr {$area / $kit_area}]] times $short ($kit_sites sites,\
        [format %.2f $kit_area] um2)." ""

    lappend lines {*}[rst_heading "Beside $short" -]
    set point_words {}
    foreach corner [dict get $figures corners] {
        set grid [dict get $figures grid $corner]
        set words {}
        dict for {point_name point} [dict get $figures points] {
            lassign $point i j
            lappend words "$point_name [sheet_format [expr {[lindex [dict get $grid index_1] $i] * 1e3}]] ps and\
                [sheet_format [expr {[lindex [dict get $grid index_2] $j] * 1e3}]] fF"
        }
        lappend point_words "at $corner [join $words {, }]"
    }
    set data [dict get $pair data]
    set kit_data [lmap pin $data {dict get $pair pins $pin}]
    set corner_words [lmap corner [dict get $figures corners] {
        set found [dict get $figures conditions $corner]
        format "%s at %.2f V and %s C" $corner [dict get $found vdd] [dict get $found temp]
    }]
    lappend lines "The corners are [join $corner_words { and }]. Both cells are characterised by the project's characteriser on the netlist that\
        ``signoff extract`` writes, at the same table points. The points of the table are the input slew and\
        the load, [join $point_words {; }]. Each delay, slew and energy is the largest among the inputs\
        [join $data {, }] of $name and [join $kit_data {, }] of $short at that point, and the ratio is\
        $name over $short. A ratio is left out where a figure is not positive." ""
    set header {Figure}
    foreach corner [dict get $figures corners] {
        lappend header "$corner, $name" "$corner, $short" "$corner, ratio"
    }
    set rows {}
    set area_row [list "Area (um2)"]
    foreach corner [dict get $figures corners] {
        lappend area_row [format %.2f $area] [format %.2f $kit_area] [sheet_ratio $area $kit_area]
    }
    lappend rows $area_row
    set labels [lmap row [dict get $figures table [lindex [dict get $figures corners] 0]] {lindex $row 0}]
    foreach label $labels index [lsearch -all $labels *] {
        set row [list $label]
        foreach corner [dict get $figures corners] {
            lassign [lindex [dict get $figures table $corner] $index] found mine theirs
            if {$found ne $label} {
                fail "the figures of corner $corner are not in the order of the first corner"
            }
            lappend row [sheet_format $mine] [sheet_format $theirs] [sheet_ratio $mine $theirs]
        }
        lappend rows $row
    }
    lappend lines {*}[rst_table $header $rows {25 13 12 12 13 12 13}] ""

    lappend lines {*}[rst_heading "Energy of a cycle" -]
    lappend lines "One cycle raises the inputs [join $data {, }] one at a time in that order, each in a window of\
        its own, and lowers them in the same order, with every other input idle, at the middle slew and with\
        the middle load on every output. It is simulated on the extracted netlists of both cells in one\
        session by ``benches/cycle.tcl``. Its energy is that of the supplies less leakage and less the\
        load's C V\\ :sup:`2` for each output that rises and falls, so that it is comparable with the\
        Liberty's internal energy. The cycle of $name holds its input edges that move no output;\
        the two output edges of $short are the sum of its rise and fall energies in the table above." ""
    set rows {}
    foreach corner [dict get $figures corners] {
        set cycle [dict get $figures cycle $corner]
        set cell_cycle [dict get $cycle cell cycle_fj]
        set kit_cycle [dict get $cycle kit cycle_fj]
        set two [dict get $figures two_edges $corner]
        lappend rows [list $corner [sheet_format $cell_cycle] [sheet_format $two] [sheet_ratio $cell_cycle $two] \
            [sheet_format $kit_cycle] [sheet_ratio $cell_cycle $kit_cycle]]
    }
    lappend lines {*}[rst_table [list Corner "$name, cycle (fJ)" "$short, two edges (fJ)" Ratio \
        "$short, cycle (fJ)" Ratio] $rows {12 18 18 12 18 12}] ""

    lappend lines {*}[rst_heading Margins -]
    lappend lines "The worst value of each specification row over the corners of the sign-off, on the\
        extracted netlist." ""
    set rows {}
    foreach margin [dict get $figures margins] {
        lassign $margin row value unit limit where status
        lappend rows [list $row "[sheet_format $value] $unit" $where $limit $status]
    }
    lappend lines {*}[rst_table {Row Worst At Limit Status} $rows {18 22 22 22 16}] ""

    lappend lines {*}[rst_heading Runs -]
    set rows {}
    foreach run [dict get $figures runs] {
        lassign $run what command commit date
        lappend rows [list $what $command $commit $date]
    }
    lappend lines {*}[rst_table {Figures Command Commit Date} $rows {28 40 14 18}]
    return [join $lines \n]\n
}

# commit of the tree, with -dirty where a file that feeds the page differs
# from it; the datasheets themselves are left out, since they are the output
proc otkeep::sheet_commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "no git commit to name: $commit"
    }
    set changed [exec git -C $root status --porcelain -- . :!doc/datasheets]
    return [expr {$changed eq "" ? $commit : "$commit-dirty"}]
}

proc otkeep::sheet_last_commit {root path} {
    if {[catch {exec git -C $root log -1 --format=%h%x20%cs -- $path} found] || $found eq ""} {
        fail "$path has no commit"
    }
    return $found
}

proc otkeep::sheet_date {path} {
    return [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
}

proc otkeep::sheet_main {name out} {
    global root
    variable sheet_corners
    variable sheet_rows
    variable sheet_report
    variable site_um
    cd $root
    set cell [load_cell cells/$name.tcl]
    set pair [load_pair char/pairs.tcl $cell]
    set kit [dict get $pair kit]
    set short [string map {sky130_fd_sc_hd__ ""} $kit]
    set commit [sheet_commit $root]
    set first_output ""
    dict for {pin kit_pin} [dict get $pair pins] {
        if {$first_output eq "" && [dict get $cell pins $pin direction] eq "output"} {
            set first_output [list $pin $kit_pin]
        }
    }
    if {$first_output eq ""} {
        fail "datasheet pair of $name maps no output"
    }

    set report [sheet_report $sheet_report]
    sheet_report_current $report $root
    set figures [dict create corners $sheet_corners margins [sheet_margins $report $name $sheet_rows]]

    # size
    if {![dict exists $report figures $name.area_um2]} {
        fail "report: no figure $name.area_um2"
    }
    set area [sheet_number [dict get $report figures $name.area_um2] "report figure $name.area_um2"]
    lassign [lef_size lef/$name.lef $name] width height
    if {abs($width * $height - $area) > 0.01} {
        fail "lef/$name.lef gives [expr {$width * $height}] um2 where the report gives $area"
    }
    lassign [lef_size [kit_lef] $kit] kit_width kit_height
    dict set figures size cell [list $width $height [expr {round($width / $site_um)}] $area]
    dict set figures size kit [list $kit_width $kit_height [expr {round($kit_width / $site_um)}] \
        [expr {$kit_width * $kit_height}]]

    set runs {}
    set limits [read_corners signoff/otkeep.limits.toml]
    foreach corner $sheet_corners {
        dict set figures conditions $corner [find_corner $limits $corner]
        set library [liberty_read lib/otkeep_$corner.lib]
        set kit_path build/char/$corner/$kit.lib
        set kit_library [liberty_read $kit_path]
        lassign $first_output output kit_output
        set grid [sheet_grid $library $name $output [lindex [dict get $pair data] 0]]
        sheet_same_grid $grid [sheet_grid $kit_library $kit $kit_output [dict get $pair pins [lindex [dict get $pair data] 0]]] \
            "$name and $kit at $corner"
        set points [sheet_points $grid]
        dict set figures grid $corner $grid
        dict set figures points $points
        dict set figures table $corner [sheet_corner_rows $cell $pair $library $kit_library $points]
        foreach pin [input_pins $cell] {
            dict set figures pins $corner $pin [sheet_capacitance $library $name $pin]
        }

        # two output edges of the kit pair, the largest rise and fall energies
        set two 0.0
        foreach table {rise_power fall_power} {
            set kit_data [lmap pin [dict get $pair data] {dict get $pair pins $pin}]
            set two [expr {$two + 1e3 * [lindex [sheet_slowest $kit_library $kit $kit_output $kit_data $table \
                [dict get $points middle]] 1]}]
        }
        dict set figures two_edges $corner $two
        set cycle_path build/datasheets/${name}_$corner.txt
        dict set figures cycle $corner [sheet_cycle $cycle_path]

        lassign [sheet_last_commit $root lib/otkeep_$corner.lib] lib_commit lib_date
        lappend runs [list "$name, $corner table figures" "make lib, then make views (lib/otkeep_$corner.lib)" \
            $lib_commit $lib_date]
        lappend runs [list "$short, $corner table figures" "make datasheets ($kit_path)" $commit [sheet_date $kit_path]]
        lappend runs [list "cycle energy at $corner" "make datasheets ($cycle_path)" $commit [sheet_date $cycle_path]]
    }
    lappend runs [list "area and margins" "signoff run signoff/otkeep.toml" $commit [sheet_date $sheet_report]]
    lappend runs [list "picture" "make datasheets (block/picture.py on build/gds/$name.gds)" $commit \
        [sheet_date doc/datasheets/$name.png]]
    dict set figures runs $runs
    write_file $out [sheet_text $cell $pair $figures]
}

# the kit cells of the pairs of the cells named, for make
proc otkeep::sheet_kits {names} {
    global root
    set kits {}
    foreach name $names {
        set pair [load_pair [file join $root char pairs.tcl] [load_cell [file join $root cells $name.tcl]]]
        if {[dict get $pair kit] ni $kits} {
            lappend kits [dict get $pair kit]
        }
    }
    return $kits
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "kits"} {
        set status [catch {puts [otkeep::sheet_kits [lrange $argv 1 end]]} message]
    } elseif {[llength $argv] == 2} {
        set status [catch {otkeep::sheet_main {*}$argv} message]
    } else {
        puts stderr "usage: tclsh char/datasheet.tcl CELL OUT.rst, or tclsh char/datasheet.tcl kits CELL..."
        exit 2
    }
    if {$status} {
        puts stderr "datasheet: [string map {\n { }} $message]"
        exit 1
    }
}

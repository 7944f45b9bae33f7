# Invariant tests of the retargeter: each emission of a cell, as Magic
# extracts it, against the cell dict, then the two emissions against each
# other (library manual, Row layout, Invariants)
#
#   tclsh checks/invariants.tcl [--only CHECK,...] [CELL ...]
#
# Without cells, the cells are those that the library of signoff/otkeep.toml
# lists. Each cell reads cells/CELL.tcl, the netlists that checks/extract.tcl
# writes in build/invariants/TEMPLATE/ for the source and the target template,
# and the committed Liberty of each corner in lib/. One line is printed for
# each cell, template and check: "ok", or what differs. The run exits 1 where
# a check fails or can't run.

namespace eval otkeep {
    variable home [file dirname [file normalize [info script]]]
    # source template first, then the target
    variable emissions {relaxed333 hd272}
    variable checks {topology w fingers keeper pins widths wells pair}
    variable liberty_files {lib/otkeep_tt.lib lib/otkeep_ss.lib}
    # the kit's smallest fingers: nfet_01v8 and the hvt pfet 0.42 um, and the
    # special nfet 0.36 um under the standard-cell marker
    variable narrowest {n_marker 360 n 420 p 420}
    # the models that an emission may hold, with their row
    variable models {
        sky130_fd_pr__nfet_01v8 n
        sky130_fd_pr__special_nfet_01v8 n
        sky130_fd_pr__pfet_01v8_hvt p
    }
}
foreach part {common fold logic liberty} {
    source [file join [file dirname $otkeep::home] otkeep $part.tcl]
}
foreach part {arcs liberty} {
    source [file join [file dirname $otkeep::home] char $part.tcl]
}

# The subcircuit of a netlist that Magic's ext2spice writes: its ports and
# its devices, each a dict of name, model, d, g, s, b and w and l in nm. A
# line that is not a comment, the subcircuit's header or end, or a device of
# a known model fails.
proc otkeep::read_netlist {text where} {
    variable models
    set logical {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $logical]} {
                fail "$where: a continuation line opens the netlist"
            }
            lset logical end "[lindex $logical end] [string range $line 1 end]"
        } else {
            lappend logical $line
        }
    }
    set ports ""
    set devices {}
    set ended 0
    foreach line $logical {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$ports ne ""} {
                fail "$where: a second subcircuit [lindex $words 1]"
            }
            set ports [lsort [lrange $words 2 end]]
            set name [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set ended 1
        } elseif {[string match x* $first] && [llength $words] >= 6 && [dict exists $models [lindex $words 5]]} {
            if {$ports eq "" || $ended} {
                fail "$where: device [lindex $words 0] outside the subcircuit"
            }
            lassign $words id d g s b model
            set device [dict create name $id model $model d $d g $g s $s b $b]
            foreach parameter [lrange $words 6 end] {
                if {[regexp {^(w|l)=([0-9.eE+-]+)$} $parameter -> key value]} {
                    if {![string is double -strict $value] || $value <= 0} {
                        fail "$where: device $id has $key '$value'"
                    }
                    dict set device $key [nm $value]
                }
            }
            foreach key {w l} {
                if {![dict exists $device $key]} {
                    fail "$where: device $id has no $key"
                }
            }
            lappend devices $device
        } else {
            fail "$where: can't read line '$line'"
        }
    }
    if {$ports eq ""} {
        fail "$where: no subcircuit"
    }
    if {!$ended} {
        fail "$where: the subcircuit has no .ends"
    }
    if {![llength $devices]} {
        fail "$where: the subcircuit holds no device"
    }
    return [dict create name $name ports $ports devices $devices]
}

# Each well pin onto its supply where the template's taps join them in the
# cell, as a dict from net to net; empty where the wells are pins of their own.
proc otkeep::well_map {cell template} {
    if {[dict get $template taps policy] eq "in_cell"} {
        return [wells_on_rails $cell]
    }
    return {}
}

# each nwell pin onto the power pin and each pwell pin onto the ground pin
proc otkeep::wells_on_rails {cell} {
    set map {}
    set power [lindex [pins_of_use $cell power] 0]
    set ground [lindex [pins_of_use $cell ground] 0]
    foreach pin [pins_of_use $cell nwell] {
        dict set map $pin $power
    }
    foreach pin [pins_of_use $cell pwell] {
        dict set map $pin $ground
    }
    return $map
}

proc otkeep::mapped {map net} {
    return [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
}

# Devices in parallel (one model, gate, bulk and length, and one pair of
# source and drain nets) as one group: its nets, length, total width, the
# width of each finger, and the names of what it merges.
proc otkeep::merge_parallel {devices {map {}}} {
    set groups {}
    foreach device $devices {
        set ends [lsort [list [mapped $map [dict get $device d]] [mapped $map [dict get $device s]]]]
        set key [list [dict get $device model] [mapped $map [dict get $device g]] \
            [mapped $map [dict get $device b]] [dict get $device l] {*}$ends]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create model [dict get $device model] \
                g [mapped $map [dict get $device g]] b [mapped $map [dict get $device b]] \
                a [lindex $ends 0] z [lindex $ends 1] l [dict get $device l] w 0 fingers {} names {}]
        }
        set group [dict get $groups $key]
        set fingers [expr {[dict exists $device fingers] ? [dict get $device fingers] : [list [dict get $device w]]}]
        dict incr group w [dict get $device w]
        dict lappend group fingers {*}$fingers
        dict lappend group names [dict get $device name]
        dict set groups $key $group
    }
    return [dict values $groups]
}

# The cell's devices as the template folds them: model, nets, total w and l
# in nm, and the fingers that the fold gives.
proc otkeep::cell_devices {cell template} {
    set devices {}
    dict for {name info} [dict get $cell devices] {
        set folded [fold $cell $name $template]
        set fingers [lrepeat [dict get $folded nf] [nm [dict get $folded w]]]
        lappend devices [dict create name $name model [dict get $folded model] \
            d [dict get $info d] g [dict get $info g] s [dict get $info s] b [dict get $info b] \
            w [nm [dict get $info w]] l [nm [dict get $info l]] fingers $fingers role [dict get $info role]]
    }
    return $devices
}

# Matches each reference group with one group of the layout, so that every
# net of the reference maps onto one net of the layout and back, and each
# fixed net onto the net of its own name. Returns the layout group index of
# each reference group, or fails. The match reads the model and the nets
# only; of several groups that fit, one of equal length and then of equal
# total width is tried first, so that the size checks read the right pairs.
proc otkeep::match_groups {reference layout fixed} {
    if {[llength $reference] != [llength $layout]} {
        fail "[llength $layout] devices in the layout after parallel fingers merge, [llength $reference] in the reference"
    }
    # the most fixed nets first, so that the search is cut early
    set order {}
    for {set i 0} {$i < [llength $reference]} {incr i} {
        set group [lindex $reference $i]
        set known 0
        foreach key {g b a z} {
            if {[dict get $group $key] in $fixed} {
                incr known
            }
        }
        lappend order [list $i $known]
    }
    set order [lmap item [lsort -integer -decreasing -index 1 $order] {lindex $item 0}]
    set found [match_step $reference $layout $fixed $order 0 {} {} {}]
    if {$found eq ""} {
        fail "no mapping of the reference's nets onto the layout's joins the same devices"
    }
    return [lmap i [lsort -integer [dict keys $found]] {dict get $found $i}]
}

proc otkeep::match_step {reference layout fixed order k assigned forward backward} {
    if {$k == [llength $order]} {
        return $assigned
    }
    set i [lindex $order $k]
    set group [lindex $reference $i]
    set used [dict values $assigned]
    set candidates {}
    for {set j 0} {$j < [llength $layout]} {incr j} {
        set other [lindex $layout $j]
        if {$j in $used || [dict get $other model] ne [dict get $group model]} {
            continue
        }
        lappend candidates [list $j [expr {([dict get $other l] != [dict get $group l]) * 2
            + ([dict get $other w] != [dict get $group w])}]]
    }
    foreach candidate [lsort -integer -index 1 $candidates] {
        set j [lindex $candidate 0]
        set other [lindex $layout $j]
        foreach ends {{a z} {z a}} {
            set pairs [list [dict get $group g] [dict get $other g] [dict get $group b] [dict get $other b] \
                [dict get $group a] [dict get $other [lindex $ends 0]] \
                [dict get $group z] [dict get $other [lindex $ends 1]]]
            set f $forward
            set b $backward
            set fits 1
            foreach {mine theirs} $pairs {
                if {($mine in $fixed || $theirs in $fixed) && $mine ne $theirs} {
                    set fits 0
                    break
                }
                if {[dict exists $f $mine] && [dict get $f $mine] ne $theirs} {
                    set fits 0
                    break
                }
                if {[dict exists $b $theirs] && [dict get $b $theirs] ne $mine} {
                    set fits 0
                    break
                }
                dict set f $mine $theirs
                dict set b $theirs $mine
            }
            if {!$fits} {
                continue
            }
            set result [match_step $reference $layout $fixed $order [expr {$k + 1}] \
                [dict replace $assigned $i $j] $f $b]
            if {$result ne ""} {
                return $result
            }
        }
    }
    return ""
}

# a length in nm as um without trailing zeros
proc otkeep::um_text {nm} {
    return [um_number [expr {$nm / 1000.0}]]
}

# the names of a group, for messages
proc otkeep::group_name {group} {
    return [join [dict get $group names] +]
}

# The fixed nets of a cell in a template: its pins, mapped by the tap
# policy, and its state nodes, which the layout labels.
proc otkeep::fixed_nets {cell map} {
    set fixed {}
    foreach pin [dict keys [dict get $cell pins]] {
        lappend fixed [mapped $map $pin]
    }
    return [lsort -unique [concat $fixed [dict get $cell state]]]
}

# One emission against the cell: a dict from check to "" (met) or what
# differs. A check that depends on the device mapping fails with the
# topology where no mapping is found.
proc otkeep::check_emission {cell template netlist libraries} {
    variable narrowest
    variable models
    set results {}
    set map [well_map $cell $template]
    set reference [merge_parallel [cell_devices $cell $template] $map]
    set layout [merge_parallel [dict get $netlist devices]]
    set fixed [fixed_nets $cell $map]

    # topology, with the pin names
    set expected [lsort -unique [lmap pin [dict keys [dict get $cell pins]] {mapped $map $pin}]]
    set problems {}
    if {[dict get $netlist ports] ne $expected} {
        lappend problems "pins [join [dict get $netlist ports]], where the cell has [join $expected]"
    }
    set matched ""
    if {[catch {match_groups $reference $layout $fixed} message]} {
        lappend problems $message
    } else {
        set matched $message
    }
    dict set results topology [join $problems "; "]

    # sizes of each matched group
    foreach check {w fingers keeper} {
        dict set results $check [expr {$matched eq "" ? "no device mapping, the topology failed" : ""}]
    }
    if {$matched ne ""} {
        set w {}
        set fingers {}
        set keeper {}
        foreach group $reference j $matched {
            set other [lindex $layout $j]
            set name [group_name $group]
            if {[dict get $other w] != [dict get $group w] || [dict get $other l] != [dict get $group l]} {
                lappend w "$name: W [um_text [dict get $other w]] L [um_text [dict get $other l]] um, the cell [um_text [dict get $group w]] and [um_text [dict get $group l]] um"
            }
            set drawn [lsort -integer [dict get $other fingers]]
            set folded [lsort -integer [dict get $group fingers]]
            if {$drawn ne $folded} {
                lappend fingers "$name: [llength $drawn] fingers of [join [lmap f $drawn {um_text $f}] {, }] um, where the fold rule of [dict get $template name] gives [llength $folded] of [join [lmap f $folded {um_text $f}] {, }] um"
            }
        }
        # a keeper keeps the W, L and fingers of its description
        dict for {device info} [dict get $cell devices] {
            if {[dict get $info role] ne "keeper"} {
                continue
            }
            foreach group $reference j $matched {
                if {$device ni [dict get $group names]} {
                    continue
                }
                set other [lindex $layout $j]
                if {[llength [dict get $group names]] > 1} {
                    lappend keeper "$device: in parallel with [group_name $group], so its own size can't be read"
                } elseif {[dict get $other w] != [nm [dict get $info w]] || [dict get $other l] != [nm [dict get $info l]]
                    || [llength [dict get $other fingers]] != [dict get $info nf]} {
                    lappend keeper "$device: W [um_text [dict get $other w]] L [um_text [dict get $other l]] um in [llength [dict get $other fingers]] fingers, the cell [dict get $info w] and [dict get $info l] um in [dict get $info nf]"
                }
            }
        }
        dict set results w [join $w "; "]
        dict set results fingers [join $fingers "; "]
        dict set results keeper [join $keeper "; "]
    }

    # pins and function, against the Liberty written from the cell
    dict set results pins [join [check_liberty $cell $libraries] "; "]

    # smallest fingers
    set widths {}
    set marker [expr {[dict size [dict get $template marker]] > 0}]
    foreach device [dict get $netlist devices] {
        set row [dict get $models [dict get $device model]]
        set limit [dict get $narrowest [expr {$row eq "n" && $marker ? "n_marker" : $row}]]
        if {[dict get $device w] < $limit} {
            lappend widths "[dict get $device name] ([dict get $device model]): finger of [um_text [dict get $device w]] um, under [um_text $limit] um"
        }
    }
    dict set results widths [join $widths "; "]

    # bulks: on the well pins where taps are placed apart, each well a pin
    # of its own; on the rails where the cell's taps join them
    set wells {}
    foreach use {nwell pwell} {
        foreach pin [pins_of_use $cell $use] {
            set net [mapped $map $pin]
            if {$net ni [dict get $netlist ports]} {
                lappend wells "$net, the $use of $pin, is no pin of the layout"
            }
        }
    }
    # a well that is a pin of its own joins no source, drain or gate
    if {![llength $map]} {
        set own [concat [pins_of_use $cell nwell] [pins_of_use $cell pwell]]
        foreach device [dict get $netlist devices] {
            foreach key {d g s} {
                if {[dict get $device $key] in $own} {
                    lappend wells "[dict get $device name] ([dict get $device model]) has its $key on the well [dict get $device $key]"
                }
            }
        }
    }
    set bulk [dict create p [mapped $map [lindex [pins_of_use $cell nwell] 0]] \
        n [mapped $map [lindex [pins_of_use $cell pwell] 0]]]
    foreach device [dict get $netlist devices] {
        set row [dict get $models [dict get $device model]]
        if {[dict get $device b] ne [dict get $bulk $row]} {
            lappend wells "[dict get $device name] ([dict get $device model]) has its bulk on [dict get $device b], not [dict get $bulk $row]"
        }
    }
    dict set results wells [join $wells "; "]
    return $results
}

# The Liberty of each corner against the cell: the pin set, the statetable
# and each output's function as the Liberty writer makes them from the cell.
proc otkeep::check_liberty {cell libraries} {
    set name [dict get $cell name]
    set problems {}
    set expected [lsort [dict keys [dict get $cell pins]]]
    set inputs [input_pins $cell]
    set nodes [state_nodes $cell]
    set rows [lmap row [statetable_rows $cell] {string trim $row}]
    dict for {path library} $libraries {
        if {[catch {liberty_cell $library $name} group]} {
            lappend problems "$path: $group"
            continue
        }
        set pins [lmap pin [concat [liberty_groups $group pin] [liberty_groups $group pg_pin]] {lindex [dict get $pin args] 0}]
        if {[lsort $pins] ne $expected} {
            lappend problems "$path: pins [join [lsort $pins]], where the cell has [join $expected]"
        }
        set tables [liberty_groups $group statetable]
        if {[llength $tables] != 1} {
            lappend problems "$path: [llength $tables] statetables"
        } else {
            set table [lindex $tables 0]
            set args [dict get $table args]
            set written [lmap row [split [string map [list "\\\n" " " "\\" " "] [liberty_attribute $table table]] ,] {
                regsub -all {\s+} [string trim $row] " "
            }]
            set wanted [lmap row $rows {regsub -all {\s+} $row " "}]
            if {[lindex $args 0] ne [join $inputs] || [lindex $args 1] ne [join [dict values $nodes]]} {
                lappend problems "$path: statetable of ([join $args {, }]), where the cell gives ([join $inputs], [join [dict values $nodes]])"
            } elseif {$written ne $wanted} {
                lappend problems "$path: statetable rows differ from the cell's function"
            }
        }
        foreach output [output_pins $cell] {
            set pin [liberty_pin $group $output]
            set function [lib_function $cell $output $nodes]
            set found {}
            foreach key {function state_function} {
                if {[liberty_has $pin $key]} {
                    lappend found [liberty_attribute $pin $key]
                }
            }
            if {$found ne [list $function]} {
                lappend problems "$path: $output has function [join $found], where the cell gives $function"
            }
        }
    }
    return $problems
}

# The two emissions against each other, each with its wells on the rails:
# the same devices on the same nets with equal total W and L.
proc otkeep::check_pair {cell source target} {
    set rails [wells_on_rails $cell]
    set a [merge_parallel [dict get $source devices] $rails]
    set b [merge_parallel [dict get $target devices] $rails]
    set problems {}
    set ports_a [lsort -unique [lmap pin [dict get $source ports] {mapped $rails $pin}]]
    set ports_b [lsort -unique [lmap pin [dict get $target ports] {mapped $rails $pin}]]
    if {$ports_a ne $ports_b} {
        lappend problems "pins [join $ports_a] against [join $ports_b]"
    }
    if {[catch {match_groups $a $b [fixed_nets $cell $rails]} matched]} {
        lappend problems $matched
        return $problems
    }
    foreach group $a j $matched {
        set other [lindex $b $j]
        if {[dict get $other w] != [dict get $group w] || [dict get $other l] != [dict get $group l]} {
            lappend problems "W [um_text [dict get $group w]] L [um_text [dict get $group l]] um in the source, [um_text [dict get $other w]] and [um_text [dict get $other l]] um in the target (gate [dict get $group g])"
        }
    }
    return $problems
}

# the cells that the library of a sign-off configuration lists
proc otkeep::library_cells {path} {
    set text [read_file $path "sign-off configuration"]
    if {![regexp -line {^\[library\]\s*$} $text] || ![regexp -line {^cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        fail "$path: no cells list in its \[library\]"
    }
    set cells [regexp -all -inline {"([^"]+)"} $list]
    set cells [lmap {whole name} $cells {set name}]
    if {![llength $cells]} {
        fail "$path: the library lists no cell"
    }
    return $cells
}

# Every check of one cell, as lines "CELL TEMPLATE CHECK: ok" or with what
# differs, and the count of failed checks. root holds cells/, templates/,
# lib/ and build/invariants/.
proc otkeep::invariant_lines {root name only} {
    variable emissions
    variable checks
    variable liberty_files
    set lines {}
    set failed 0
    set report {}
    set netlists {}
    if {[catch {
        set cell [load_cell [file join $root cells $name.tcl]]
        set libraries {}
        foreach path $liberty_files {
            dict set libraries $path [liberty_read [file join $root $path]]
        }
    } message]} {
        return [list [list "$name: can't run: $message"] [llength [expr {[llength $only] ? $only : $checks}]]]
    }
    foreach template_name $emissions {
        set path [file join $root build invariants $template_name $name.spice]
        if {[catch {
            set template [load_template [file join $root templates $template_name.tcl]]
            set netlist [read_netlist [read_file $path "netlist"] $path]
            if {[dict get $netlist name] ne $name} {
                fail "$path holds [dict get $netlist name], not $name"
            }
            dict set netlists $template_name $netlist
            set results [check_emission $cell $template $netlist $libraries]
        } message]} {
            set results {}
            foreach check [lrange $checks 0 end-1] {
                dict set results $check "can't run: $message"
            }
        }
        dict for {check problem} $results {
            if {[llength $only] && $check ni $only} {
                continue
            }
            lappend lines "$name $template_name $check: [expr {$problem eq "" ? "ok" : $problem}]"
            incr failed [expr {$problem ne ""}]
        }
    }
    if {![llength $only] || "pair" in $only} {
        if {[dict size $netlists] != 2} {
            set problem "can't run: [expr {2 - [dict size $netlists]}] of the two netlists could not be read"
        } elseif {[catch {join [check_pair $cell {*}[dict values $netlists]] "; "} problem]} {
            set problem "can't run: $problem"
        }
        lappend lines "$name pair: [expr {$problem eq "" ? "ok" : $problem}]"
        incr failed [expr {$problem ne ""}]
    }
    return [list $lines $failed]
}

proc otkeep::invariants_main {arguments} {
    variable checks
    set root [file dirname $::otkeep::home]
    set only {}
    if {[lindex $arguments 0] eq "--only"} {
        set only [split [lindex $arguments 1] ,]
        set arguments [lrange $arguments 2 end]
        if {![llength $only]} {
            fail "--only names no check"
        }
        foreach check $only {
            if {$check ni $checks} {
                fail "no check '$check' (the checks are [join $checks {, }])"
            }
        }
    }
    set cells $arguments
    if {![llength $cells]} {
        set cells [library_cells [file join $root signoff otkeep.toml]]
    }
    set failed 0
    foreach name $cells {
        lassign [invariant_lines $root $name $only] lines count
        puts [join $lines \n]
        incr failed $count
    }
    puts "invariants: $failed failed on [llength $cells] cells"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {otkeep::invariants_main $argv} failed]} {
        puts stderr "invariants: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}

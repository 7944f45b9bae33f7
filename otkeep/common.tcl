# cell and template dicts, read and checked
#
# Plain Tcl, so that tclsh (CDL writer, tests) and Magic load the same code.

namespace eval otkeep {
    variable repository [file dirname [file dirname [file normalize [info script]]]]
    variable types {
        sky130_fd_pr__nfet_01v8     n
        sky130_fd_pr__pfet_01v8_hvt p
    }
    variable roles {set reset keeper output reset_input foot precharge}
    variable uses {signal power ground nwell pwell}
    variable directions {input output inout}
}

proc otkeep::fail {message} {
    return -code error -errorcode OTKEEP $message
}

# path as given, or relative to the repository when it lies inside
proc otkeep::source_name {path} {
    variable repository
    set full [file normalize $path]
    if {[string first $repository/ $full] == 0} {
        return [string range $full [string length $repository/] end]
    }
    return $path
}

# whole text of a file; what names the file in the error
proc otkeep::read_file {path what} {
    if {![file readable $path]} {
        fail "$what $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# written through a temporary file, so that a failed run leaves no output
proc otkeep::write_file {path text} {
    set temporary $path.[pid].tmp
    try {
        set channel [open $temporary w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force -- $temporary $path
    } on error {message options} {
        catch {close $channel}
        file delete -- $temporary
        return -options $options $message
    }
}

# lengths in um are kept on the 5 nm grid and compared as integers of nm
proc otkeep::nm {value} {
    return [expr {int(round($value * 1000.0))}]
}

# um value on the 5 nm grid, without trailing zeros
proc otkeep::um_number {value} {
    set text [format %.3f [expr {[nm $value] / 1000.0}]]
    return [string trimright [string trimright $text 0] .]
}

proc otkeep::on_grid {value} {
    set nm [expr {$value * 1000.0}]
    return [expr {abs($nm - round($nm)) < 1e-6 && int(round($nm)) % 5 == 0}]
}

proc otkeep::read_dict {path what} {
    if {![file readable $path]} {
        fail "$what $path: no such file"
    }
    if {[catch {uplevel #0 [list source $path]} value]} {
        fail "$what $path: does not read as Tcl: $value"
    }
    if {[catch {dict size $value}]} {
        fail "$what $path: does not return a dict"
    }
    return $value
}

proc otkeep::need_keys {value keys where} {
    foreach key $keys {
        if {![dict exists $value $key]} {
            fail "$where: key '$key' missing"
        }
    }
}

proc otkeep::need_number {value where} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$where: '$value' is not a positive number"
    }
    if {![on_grid $value]} {
        fail "$where: $value um is off the 5 nm grid"
    }
}

proc otkeep::device_row {type} {
    variable types
    if {![dict exists $types $type]} {
        fail "device type '$type' is not one of [dict keys $types]"
    }
    return [dict get $types $type]
}

proc otkeep::load_cell {path} {
    variable roles

    set cell [read_dict $path "cell"]
    need_keys $cell {name pins state function devices columns} "cell $path"
    check_pins $cell $path
    set name [dict get $cell name]
    set pins [dict get $cell pins]

    # devices
    set devices [dict get $cell devices]
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        fail "cell $name: devices is not a dict of devices"
    }
    set nets {}
    dict for {device info} $devices {
        set where "cell $name device $device"
        need_keys $info {type d g s b w l nf role} $where
        if {[catch {device_row [dict get $info type]} row]} {
            fail "$where: $row"
        }
        need_number [dict get $info w] "$where w"
        need_number [dict get $info l] "$where l"
        set nf [dict get $info nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            fail "$where: nf '$nf' is not a finger count"
        }
        if {[dict get $info role] ni $roles} {
            fail "$where: role '[dict get $info role]' is not one of $roles"
        }
        if {[dict exists $info fold] && [dict get $info fold] ne "odd"} {
            fail "$where: fold '[dict get $info fold]' is not odd, the only fold that a device may ask for"
        }
        set bulk [dict get $info b]
        set wanted [expr {$row eq "n" ? "pwell" : "nwell"}]
        if {$bulk ne [lindex [pins_of_use $cell $wanted] 0]} {
            fail "$where: bulk '$bulk' is not the $wanted pin"
        }
        foreach terminal {d g s} {
            dict set nets [dict get $info $terminal] 1
        }
    }

    # every signal pin and every state node is wired to some device
    dict for {pin info} $pins {
        if {[dict get $info use] eq "signal" && ![dict exists $nets $pin]} {
            fail "cell $name pin $pin: no device connects to it"
        }
    }
    foreach node [dict get $cell state] {
        if {![dict exists $nets $node]} {
            fail "cell $name: state node '$node' is on no device"
        }
    }

    # columns name each device once, in its own row
    set columns [dict get $cell columns]
    need_keys $columns {p n} "cell $name columns"
    set placed {}
    foreach row {p n} {
        foreach device [dict get $columns $row] {
            if {![dict exists $devices $device]} {
                fail "cell $name columns $row: no device '$device'"
            }
            if {[device_row [dict get $devices $device type]] ne $row} {
                fail "cell $name columns $row: device '$device' belongs to the other row"
            }
            if {[dict exists $placed $device]} {
                fail "cell $name columns: device '$device' is listed twice"
            }
            dict set placed $device 1
        }
    }
    dict for {device info} $devices {
        if {![dict exists $placed $device]} {
            fail "cell $name columns: device '$device' is in no column"
        }
    }

    # left ends chosen by the cell, where the retargeter's own choice is not wanted
    if {[dict exists $cell left]} {
        set left [dict get $cell left]
        if {[catch {dict size $left}]} {
            fail "cell $name left: not a dict of devices and nets"
        }
        dict for {device net} $left {
            if {![dict exists $devices $device]} {
                fail "cell $name left: no device '$device'"
            }
            if {$net ni [list [dict get $devices $device d] [dict get $devices $device s]]} {
                fail "cell $name left: '$net' is neither drain nor source of $device"
            }
        }
    }

    # columns shared with a finger of the other row, as DEVICE.INDEX
    if {[dict exists $cell align]} {
        set align [dict get $cell align]
        if {[catch {dict size $align}]} {
            fail "cell $name align: not a dict of devices and fingers"
        }
        dict for {device target} $align {
            if {![dict exists $devices $device]} {
                fail "cell $name align: no device '$device'"
            }
            if {![regexp {^([^.]+)\.(\d+)$} $target -> other index]} {
                fail "cell $name align $device: '$target' is not DEVICE.INDEX"
            }
            if {![dict exists $devices $other]} {
                fail "cell $name align $device: no device '$other'"
            }
            if {[device_row [dict get $devices $device type]] eq [device_row [dict get $devices $other type]]} {
                fail "cell $name align $device: $other is in the same row"
            }
            if {[dict get $devices $device g] ne [dict get $devices $other g]} {
                fail "cell $name align $device: its gate [dict get $devices $device g] is not the gate [dict get $devices $other g] of $other"
            }
        }
    }

    # nets that run in the channel's li1 between their diffusions
    if {[dict exists $cell channel]} {
        foreach net [dict get $cell channel] {
            set found 0
            dict for {device info} $devices {
                if {[dict get $info g] eq $net} {
                    fail "cell $name channel: '$net' is the gate of $device, whose pad the channel wire would cross"
                }
                if {$net in [list [dict get $info d] [dict get $info s]]} {
                    set found 1
                }
            }
            if {!$found} {
                fail "cell $name channel: '$net' is on no drain or source"
            }
            if {[dict exists $pins $net]} {
                fail "cell $name channel: '$net' is a pin"
            }
        }
    }

    check_function $cell
    return $cell
}

# name, pins and supplies, which a kit cell read for its datasheet pair has too
proc otkeep::check_pins {cell path} {
    variable uses
    variable directions
    set name [dict get $cell name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "cell $path: name '$name' is not a cell name"
    }
    if {[file rootname [file tail $path]] ne $name} {
        fail "cell $path: name '$name' differs from the file name"
    }
    set pins [dict get $cell pins]
    if {[catch {dict size $pins}] || [dict size $pins] == 0} {
        fail "cell $name: pins is not a dict of pins"
    }
    dict for {pin info} $pins {
        need_keys $info {direction use} "cell $name pin $pin"
        if {[dict get $info direction] ni $directions} {
            fail "cell $name pin $pin: direction '[dict get $info direction]' is not one of $directions"
        }
        if {[dict get $info use] ni $uses} {
            fail "cell $name pin $pin: use '[dict get $info use]' is not one of $uses"
        }
    }
    foreach use {power ground nwell pwell} {
        if {[llength [pins_of_use $cell $use]] != 1} {
            fail "cell $name: needs exactly one $use pin"
        }
    }
}

# function entries name outputs
proc otkeep::check_function {cell} {
    set name [dict get $cell name]
    dict for {output entry} [dict get $cell function] {
        if {![dict exists $cell pins $output] && $output ni [dict get $cell state]} {
            fail "cell $name function: '$output' is no pin"
        }
        need_keys $entry {set hold1} "cell $name function $output"
    }
}

# A kit cell as the characteriser reads it: pins and function, and no
# devices, because its netlist is the kit's own layout as signoff extract
# writes it. It holds no state node of its own.
#
# nodesets, where a kit cell has it, gives inner nodes of the extracted
# netlist with their level as an expression of the outputs, for the
# operating points that start the characteriser's runs.
proc otkeep::load_kit_cell {path} {
    set cell [read_dict $path "kit cell"]
    need_keys $cell {name pins function} "kit cell $path"
    foreach key [dict keys $cell] {
        if {$key ni {name pins function nodesets}} {
            fail "kit cell $path: key '$key' is not one of name, pins, function and nodesets"
        }
    }
    check_pins $cell $path
    dict set cell state {}
    check_function $cell
    if {[dict exists $cell nodesets]} {
        set nodesets [dict get $cell nodesets]
        if {[catch {dict size $nodesets}]} {
            fail "kit cell $path: nodesets is not a dict of nodes and levels"
        }
        dict for {inner level} $nodesets {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $inner]} {
                fail "kit cell $path: '$inner' is not a node name"
            }
            foreach name [expr_names [expr_parse $level]] {
                if {![dict exists $cell function $name]} {
                    fail "kit cell $path: the level of $inner names '$name', which is no output"
                }
            }
        }
    }
    return $cell
}

# width and height of a macro from the SIZE line of its LEF
proc otkeep::lef_size {path name} {
    set text [read_file $path "LEF"]
    if {![regexp "MACRO $name\\s.*?\\sSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        fail "LEF $path: no SIZE of macro $name"
    }
    foreach value [list $width $height] {
        if {![string is double -strict $value]} {
            fail "LEF $path SIZE: '$value' is not a number"
        }
    }
    return [list $width $height]
}

# the kit's LEF, which holds the cells that the datasheets set beside ours
proc otkeep::kit_lef {} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
}

proc otkeep::pins_of_use {cell use} {
    set found {}
    dict for {pin info} [dict get $cell pins] {
        if {[dict get $info use] eq $use} {
            lappend found $pin
        }
    }
    return $found
}

proc otkeep::load_template {path} {
    set template [read_dict $path "template"]
    need_keys $template {name height site rails pins nwell pwell implants rows
        channel marker taps edge tracks gencell} "template $path"
    set name [dict get $template name]
    need_number [dict get $template height] "template $name height"
    need_keys [dict get $template site] {name width own} "template $name site"
    need_keys [dict get $template rows] {n p} "template $name rows"
    need_keys [dict get $template rails] {layer width li_half mcon_pitch mcon_offset} "template $name rails"
    need_keys [dict get $template pins] {layer pitch offset} "template $name pins"
    need_keys [dict get $template nwell] {y0 y1 overhang} "template $name nwell"
    need_keys [dict get $template pwell] {y0 y1} "template $name pwell"
    need_keys [dict get $template channel] {pad_y} "template $name channel"
    need_keys [dict get $template gencell] {n p li_rail_space} "template $name gencell"
    foreach row {n p} {
        set info [dict get $template rows $row]
        need_keys $info {y0 y1 finger_max finger_min finger_preferred align} \
            "template $name rows $row"
        foreach key {finger_max finger_min finger_preferred} {
            need_number [dict get $info $key] "template $name rows $row $key"
        }
    }
    if {[dict get $template pins layer] ni {li1 met1}} {
        fail "template $name pins: layer '[dict get $template pins layer]' is not li1 or met1"
    }
    set taps [dict get $template taps]
    need_keys $taps {policy} "template $name taps"
    switch [dict get $taps policy] {
        external { need_keys $taps {cell} "template $name taps" }
        in_cell {
            need_keys $taps {side} "template $name taps"
            need_keys [dict get $template implants] {nsdm psdm} "template $name implants"
            if {[dict get $taps side] ne "left"} {
                fail "template $name taps: side '[dict get $taps side]' is not left, the only side drawn"
            }
        }
        default { fail "template $name taps: policy '[dict get $taps policy]' is not external or in_cell" }
    }
    if {[llength [dict get $template tracks]] == 0} {
        fail "template $name: no tracks listed"
    }
    foreach track [dict get $template tracks] {
        need_keys $track {name layer y reach} "template $name track"
        if {[dict get $track layer] ni {li1 met1}} {
            fail "template $name track [dict get $track name]: layer '[dict get $track layer]' is not li1 or met1"
        }
        if {[dict exists $track via_y]} {
            need_number [dict get $track via_y] "template $name track [dict get $track name] via_y"
        }
    }
    return $template
}

# The kit cell that a datasheet sets beside a cell of the library, from the
# pairs file, with the kit cell's dict read from the kit folder beside it
# as kit_cell. Every signal pin of the kit cell is mapped from a pin of the
# same direction, and every input of the cell is either compared (data) or
# held at an idle level.
proc otkeep::load_pair {path cell} {
    set pairs [read_dict $path "datasheet pairs"]
    set name [dict get $cell name]
    if {![dict exists $pairs $name]} {
        fail "datasheet pairs $path: no pair for $name"
    }
    set pair [dict get $pairs $name]
    set where "datasheet pairs $path: $name"
    need_keys $pair {title shares kit pins data idle} $where
    set kit [load_kit_cell [file join [file dirname $path] kit [dict get $pair kit].tcl]]
    set kit_name [dict get $kit name]

    set map [dict get $pair pins]
    if {[catch {dict size $map}] || [llength $map] % 2} {
        fail "$where: pins is not a list of cell and kit pins"
    }
    set mapped {}
    dict for {pin kit_pin} $map {
        foreach {owner which} [list $cell $pin $kit $kit_pin] {
            if {![dict exists $owner pins $which] || [dict get $owner pins $which use] ne "signal"} {
                fail "$where: $which is no signal pin of [dict get $owner name]"
            }
        }
        if {[dict get $cell pins $pin direction] ne [dict get $kit pins $kit_pin direction]} {
            fail "$where: $pin is an [dict get $cell pins $pin direction] and $kit_pin of $kit_name an [dict get $kit pins $kit_pin direction]"
        }
        if {[dict exists $mapped $kit_pin]} {
            fail "$where: $kit_pin of $kit_name is mapped twice"
        }
        dict set mapped $kit_pin $pin
    }
    dict for {kit_pin info} [dict get $kit pins] {
        if {[dict get $info use] eq "signal" && ![dict exists $mapped $kit_pin]} {
            fail "$where: $kit_pin of $kit_name is mapped from no pin"
        }
    }

    set data [dict get $pair data]
    if {![llength $data]} {
        fail "$where: data names no input"
    }
    foreach pin $data {
        if {![dict exists $map $pin] || [dict get $cell pins $pin direction] ne "input"} {
            fail "$where: data input $pin is no mapped input"
        }
    }
    set idle [dict get $pair idle]
    if {[catch {dict size $idle}]} {
        fail "$where: idle is not a dict of inputs and levels"
    }
    dict for {pin info} [dict get $cell pins] {
        if {[dict get $info use] ne "signal" || [dict get $info direction] ne "input"} {
            continue
        }
        set listed [expr {($pin in $data) + [dict exists $idle $pin]}]
        if {$listed != 1} {
            fail "$where: input $pin must be either a data input or idle"
        }
        if {[dict exists $idle $pin] && [dict get $idle $pin] ni {0 1}} {
            fail "$where: idle level of $pin is '[dict get $idle $pin]', not 0 or 1"
        }
    }
    dict for {pin level} $idle {
        if {![dict exists $cell pins $pin]} {
            fail "$where: idle input $pin is no pin of $name"
        }
    }
    dict set pair kit_cell $kit
    return $pair
}

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root otkeep common.tcl]

set cell_path [file join $root cells th22_1.tcl]
set template_path [file join $root templates hd272.tcl]
set base [source $cell_path]
set hd272 [source $template_path]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-common-[pid]]
file delete -force $scratch
file mkdir $scratch

# write a dict to a folder of its own, as FILE or as NAME.tcl
proc dict_file {value {file ""}} {
    global scratch
    set folder [file join $scratch [incr ::folders]]
    file mkdir $folder
    if {$file eq ""} {
        set file [dict get $value name].tcl
    }
    set path [file join $folder $file]
    set channel [open $path w]
    puts $channel [list return $value]
    close $channel
    return $path
}

# reading
test common-1.1 {th22_1 loads} -body {
    dict get [otkeep::load_cell $cell_path] name
} -result th22_1

test common-1.2 {missing cell file} -body {
    otkeep::load_cell [file join $scratch none th22_1.tcl]
} -returnCodes error -match glob -result {cell */none/th22_1.tcl: no such file}

test common-1.3 {unbalanced braces} -body {
    otkeep::load_cell [file join $root tests cases garbled th22_1.tcl]
} -returnCodes error -match glob -result {cell */garbled/th22_1.tcl: does not read as Tcl: missing close-brace}

test common-1.4 {missing key} -body {
    otkeep::load_cell [file join $root tests cases missing_key th22_1.tcl]
} -returnCodes error -match glob -result {cell */missing_key/th22_1.tcl: key 'columns' missing}

test common-1.5 {name differs from the file name} -body {
    otkeep::load_cell [dict_file $base th22_2.tcl]
} -returnCodes error -match glob -result {cell */th22_2.tcl: name 'th22_1' differs from the file name}

test common-1.6 {name that is no cell name} -body {
    set cell $base
    dict set cell name Th22_1
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -match glob -result {cell */Th22_1.tcl: name 'Th22_1' is not a cell name}

# values of the wrong kind
test common-2.1 {pin direction} -body {
    set cell $base
    dict set cell pins A direction in
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 pin A: direction 'in' is not one of input output inout}

test common-2.2 {pin use} -body {
    set cell $base
    dict set cell pins Z use clock
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 pin Z: use 'clock' is not one of signal power ground nwell pwell}

test common-2.3 {second power pin} -body {
    set cell $base
    dict set cell pins VPWR2 {direction inout use power}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1: needs exactly one power pin}

test common-2.4 {width that is no number} -body {
    set cell $base
    dict set cell devices MNA w wide
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 device MNA w: 'wide' is not a positive number}

test common-2.5 {negative length} -body {
    set cell $base
    dict set cell devices MPA l -0.15
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 device MPA l: '-0.15' is not a positive number}

test common-2.6 {finger count that is no integer} -body {
    set cell $base
    dict set cell devices MPB nf 1.5
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 device MPB: nf '1.5' is not a finger count}

test common-2.7 {bad role} -body {
    set cell $base
    dict set cell devices MNK role hold
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -match glob -result {cell th22_1 device MNK: role 'hold' is not one of set reset keeper *}

test common-2.8 {unknown device type, named with its cell and device} -body {
    set cell $base
    dict set cell devices MNA type nokit__nfet
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -match glob -result {cell th22_1 device MNA*'nokit__nfet'*}

test common-2.9 {missing device key} -body {
    set cell $base
    dict unset cell devices MNO l
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 device MNO: key 'l' missing}

# wiring
test common-3.1 {signal pin on no device} -body {
    set cell $base
    dict set cell pins C {direction input use signal}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 pin C: no device connects to it}

test common-3.2 {state node on no device} -body {
    set cell $base
    dict set cell state {zn q}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1: state node 'q' is on no device}

test common-3.3 {nfet bulk on ground} -body {
    set cell $base
    dict set cell devices MNA b VGND
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 device MNA: bulk 'VGND' is not the pwell pin}

test common-3.4 {pfet bulk on the pwell pin} -body {
    set cell $base
    dict set cell devices MPK b VNB
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 device MPK: bulk 'VNB' is not the nwell pin}

# columns
test common-4.1 {device in no column} -body {
    set cell $base
    dict set cell columns n {MNO MNB MNA}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 columns: device 'MNK' is in no column}

test common-4.2 {device listed twice} -body {
    set cell $base
    dict set cell columns n {MNO MNK MNB MNA MNK}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 columns: device 'MNK' is listed twice}

test common-4.3 {nfet in the p row} -body {
    set cell $base
    dict set cell columns p {MPO MPK MPB MPA MNA}
    dict set cell columns n {MNO MNK MNB}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 columns p: device 'MNA' belongs to the other row}

test common-4.4 {column names no device} -body {
    set cell $base
    dict set cell columns n {MNO MNK MNB MNA MNX}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 columns n: no device 'MNX'}

test common-4.5 {left end of no device} -body {
    set cell $base
    dict set cell left {MNX VGND}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 left: no device 'MNX'}

test common-4.6 {left end on a net that is neither drain nor source} -body {
    set cell $base
    dict set cell left {MNK Z}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 left: 'Z' is neither drain nor source of MNK}

test common-4.7 {left ends that are no dict} -body {
    set cell $base
    dict set cell left {MNK}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 left: not a dict of devices and nets}

test common-4.8 {an align entry of no device, or on no finger, fails} -body {
    set found {}
    foreach entry {{MNX MPA.0} {MNA MPX.0} {MNA MPA} {MNA MPA.x}} {
        set cell $base
        dict set cell align $entry
        catch {otkeep::load_cell [dict_file $cell]} message
        lappend found $message
    }
    set found
} -result {{cell th22_1 align: no device 'MNX'} {cell th22_1 align MNA: no device 'MPX'} {cell th22_1 align MNA: 'MPA' is not DEVICE.INDEX} {cell th22_1 align MNA: 'MPA.x' is not DEVICE.INDEX}}

test common-4.9 {an align entry in its own row or on another gate fails, one on its own gate loads} -body {
    set found {}
    foreach entry {{MNA MNB.0} {MNA MPB.0} {MNA MPA.1}} {
        set cell $base
        dict set cell align $entry
        if {[catch {otkeep::load_cell [dict_file $cell]} message]} {
            lappend found $message
        } else {
            lappend found loads
        }
    }
    set found
} -result {{cell th22_1 align MNA: MNB is in the same row} {cell th22_1 align MNA: its gate A is not the gate B of MPB} loads}

test common-4.10 {a channel net that is a gate, a pin or on no diffusion fails} -body {
    set found {}
    foreach net {zn Z nothing sn} {
        set cell $base
        dict set cell channel [list $net]
        if {[catch {otkeep::load_cell [dict_file $cell]} message]} {
            lappend found $message
        } else {
            lappend found loads
        }
    }
    set found
} -result {{cell th22_1 channel: 'zn' is the gate of MNO, whose pad the channel wire would cross} {cell th22_1 channel: 'Z' is the gate of MNK, whose pad the channel wire would cross} {cell th22_1 channel: 'nothing' is on no drain or source} loads}

test common-5.1 {function of no pin} -body {
    set cell $base
    dict set cell function Q {set {A & B} hold1 {A | B}}
    otkeep::load_cell [dict_file $cell]
} -returnCodes error -result {cell th22_1 function: 'Q' is no pin}

# templates
test common-6.1 {hd272 loads} -body {
    dict get [otkeep::load_template $template_path] name
} -result hd272

test common-6.2 {relaxed333 loads} -body {
    dict get [otkeep::load_template [file join $root templates relaxed333.tcl]] name
} -result relaxed333

test common-6.3 {missing template file} -body {
    otkeep::load_template [file join $scratch none hd272.tcl]
} -returnCodes error -match glob -result {template */none/hd272.tcl: no such file}

test common-6.4 {template without tracks} -body {
    set template $hd272
    dict unset template tracks
    otkeep::load_template [dict_file $template]
} -returnCodes error -match glob -result {template */hd272.tcl: key 'tracks' missing}

test common-6.5 {off-grid finger limit} -body {
    set template $hd272
    dict set template rows n finger_max 0.652
    otkeep::load_template [dict_file $template]
} -returnCodes error -result {template hd272 rows n finger_max: 0.652 um is off the 5 nm grid}

test common-6.5.1 {tap policies and pin layers that the retargeter does not draw} -body {
    lmap change {{taps {policy row}} {taps {policy in_cell side right}} {taps {policy external}} {pins {layer met2 pitch 0.46 offset 0.23}}} {
        set template $hd272
        dict set template {*}$change
        catch {otkeep::load_template [dict_file $template]} message
        set message
    }
} -match glob -result {{template hd272 taps: policy 'row' is not external or in_cell} {template hd272 taps: side 'right' is not left, the only side drawn} {template hd272 taps: key 'cell' missing} {template hd272 pins: layer 'met2' is not li1 or met1}}

test common-6.5.2 {taps in the cell need both implants, which the tap column splits} -body {
    set template [otkeep::load_template [file join $root templates relaxed333.tcl]]
    dict unset template implants nsdm
    otkeep::load_template [dict_file $template]
} -returnCodes error -result {template relaxed333 implants: key 'nsdm' missing}

test common-6.6 {track on a layer cells do not route} -body {
    set template $hd272
    dict set template tracks [lreplace [dict get $template tracks] 1 1 \
        {name m1_051 layer met2 y 0.51 reach {n cross}}]
    otkeep::load_template [dict_file $template]
} -returnCodes error -result {template hd272 track m1_051: layer 'met2' is not li1 or met1}

test common-6.7 {stub height that is no number} -body {
    set template $hd272
    dict set template tracks [lreplace [dict get $template tracks] end end \
        {name m1_153 layer met1 y 1.53 reach {pad} via_y low}]
    otkeep::load_template [dict_file $template]
} -returnCodes error -result {template hd272 track m1_153 via_y: 'low' is not a positive number}

# LEF sizes
set lef_text "MACRO cell_a\n  CLASS CORE ;\n  SIZE 5.060 BY 2.720 ;\nEND cell_a\nMACRO cell_b\n  SIZE 2.3x BY 2.720 ;\nEND cell_b\n"
set lef_path [file join $scratch sizes.lef]
set channel [open $lef_path w]
puts -nonewline $channel $lef_text
close $channel

test common-9.1 {the size of a macro is read from its LEF} -body {
    otkeep::lef_size $lef_path cell_a
} -result {5.060 2.720}

test common-9.2 {a macro the LEF does not hold is refused} -body {
    otkeep::lef_size $lef_path cell_c
} -returnCodes error -match glob -result {LEF */sizes.lef: no SIZE of macro cell_c}

test common-9.3 {a garbled size is refused} -body {
    otkeep::lef_size $lef_path cell_b
} -returnCodes error -match glob -result {LEF */sizes.lef SIZE: '2.3x' is not a number}

test common-9.4 {the kit's LEF holds and2_1 at 5 sites} -body {
    otkeep::lef_size [otkeep::kit_lef] sky130_fd_sc_hd__and2_1
} -result {2.300 2.720}

file delete -force $scratch
cleanupTests

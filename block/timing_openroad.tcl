# Timing session of the routed block, run by block/timing.tcl in OpenROAD
#
# OpenSTA levelises the graph before it reads constraints, so it breaks each
# handshake loop at an edge of its own choice whatever the SDC disables.
# Here each pin that the SDC disables is taken off its net before the
# parasitics are read, which leaves no loop for it to break. The database
# is never written back.

proc timing_report {path script} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $script} message options]
    set text [sta::redirect_string_end]
    if {$status} {
        return -options $options $message
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc timing_pin_net {name} {
    set pin [get_pins $name]
    if {$pin eq ""} {
        error "no pin $name in the block"
    }
    set net [timing_net $pin]
    if {$net eq ""} {
        error "pin $name is on no net"
    }
    return [list $pin $net]
}

# the name of a pin's net, or an empty string; OpenSTA gives NULL for a pin
# that has been taken off its net
proc timing_net {pin} {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || $net eq "NULL"} {
        return ""
    }
    return [get_full_name $net]
}

# the pin that drives a net, or the port
proc timing_driver {net} {
    foreach pin [get_pins -quiet -of_objects [get_nets $net]] {
        if {[get_property $pin direction] eq "output"} {
            return [get_full_name $pin]
        }
    }
    return ""
}

set out $env(OTKEEP_OUT)
read_liberty $env(OTKEEP_KIT_LIB)
foreach lib $env(OTKEEP_LIBS) {
    read_liberty $lib
}
read_db $env(OTKEEP_ODB)

# instances of each master that carries a function
set counts {}
foreach instance [get_cells *] {
    set master [get_property $instance ref_name]
    if {[get_lib_cells -quiet */$master] eq "" || [get_pins -quiet -of_objects $instance -filter "direction == output"] eq ""} {
        continue
    }
    dict incr counts $master
}
dict for {master count} $counts {
    puts "otkeep-timing cells $master $count"
}

# core and the area of every instance but fill and decap cells, in um2
set block [ord::get_db_block]
set micron [expr {double([[ord::get_db_tech] getDbUnitsPerMicron])}]
set core [$block getCoreArea]
puts [format "otkeep-timing core %.4f %.4f" [expr {[$core dx] / $micron}] [expr {[$core dy] / $micron}]]
set placed 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[regexp {^sky130_fd_sc_hd__(fill|decap)_} [$master getName]]} {
        continue
    }
    set placed [expr {$placed + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
puts [format "otkeep-timing placed %.4f" $placed]

# cut
set breaks {}
foreach name $env(OTKEEP_BREAKS) {
    lassign [timing_pin_net $name] pin net
    set driver [timing_driver $net]
    puts "otkeep-timing break $name $net [expr {$driver eq "" ? "-" : $driver}]"
    disconnect_pin $net $pin
    lappend breaks $name $net $driver
}
read_sdc $env(OTKEEP_SDC)

# The SDF writes each arc that a constraint disables as 0 ns. The breaks'
# pins are off their nets now, so their arcs are enabled again.
foreach {name net driver} $breaks {
    unset_disable_timing -from [file tail $name] [get_cells [file dirname $name]]
}
read_spef $env(OTKEEP_SPEF)

timing_report [file join $out disabled.rpt] {report_disabled_edges}

# OpenSTA has crashed in the ring reports below while a loop was left,
# so a loop ends the session here and the caller reads the report.
set channel [open [file join $out disabled.rpt]]
set disabled [read $channel]
close $channel
if {[regexp {loop} $disabled]} {
    puts "otkeep-timing loop"
    exit 0
}
timing_report [file join $out latency.rpt] {
    report_checks -unconstrained -rise_from [get_ports $env(OTKEEP_FIRST_FROM)] \
        -rise_to [get_ports $env(OTKEEP_FIRST_TO)] -format full -digits 4
}
write_sdf -divider / -include_typ -digits 4 -no_timestamp [file join $out ncl_pipe.sdf]

# Times one ring from the pins that start it to its end, with the other
# inputs of the starts' instances cut too, so that its paths start at the
# breaks alone: the DATA phase from the starts rising to the end's edge
# data_edge, the NULL phase the other way.
proc time_ring {out name label starts end data_edge} {
    set cut {}
    foreach start $starts {
        foreach pin [get_pins -of_objects [get_cells [file dirname $start]] -filter "direction == input"] {
            set net [timing_net $pin]
            if {$net ne ""} {
                lappend cut $pin $net
                disconnect_pin $net $pin
            }
        }
    }
    set null_edge [expr {$data_edge eq "rise" ? "fall" : "rise"}]
    set_input_delay 0 [get_pins $starts]
    set_output_delay 0 $end
    puts "otkeep-timing ring $name $label [join $starts ,]"
    timing_report [file join $out ring_${name}_data.rpt] {
        report_checks -unconstrained -rise_from [get_pins $starts] -${data_edge}_to $end -format full -digits 4
    }
    timing_report [file join $out ring_${name}_null.rpt] {
        report_checks -unconstrained -fall_from [get_pins $starts] -${null_edge}_to $end -format full -digits 4
    }
    unset_input_delay [get_pins $starts]
    unset_output_delay $end
    foreach {pin net} $cut {
        connect_pin $net $pin
    }
}

# Each stage ring starts at the pins that a completion drives and ends at
# that completion's output, which falls as ki rises. The receiver's ring
# starts at the pins that the ki port drives and ends at the receiver's
# completion port, and the receiver closes it outside the block: ki rising
# asks for DATA, which the completion answers rising.
set rings {}
set received {}
foreach {name net driver} $breaks {
    if {$driver eq ""} {
        lappend received $name
        continue
    }
    dict lappend rings $driver $name
}
dict for {driver starts} $rings {
    time_ring $out [string map {/ _} $driver] $driver $starts [get_pins $driver] fall
}
if {![llength $received]} {
    error "no break is driven by a port, so the receiver's ring has no start"
}
time_ring $out $env(OTKEEP_RECEIVER_TO) $env(OTKEEP_RECEIVER_TO) $received [get_ports $env(OTKEEP_RECEIVER_TO)] rise

# The sender's ring starts at the data inputs and ends at ko, and the
# sender closes it outside the block.
set from [get_ports $env(OTKEEP_SENDER_FROM)]
set to [get_ports $env(OTKEEP_SENDER_TO)]
puts "otkeep-timing ring $env(OTKEEP_SENDER_TO) $env(OTKEEP_SENDER_TO) [join $env(OTKEEP_SENDER_FROM) ,]"
timing_report [file join $out ring_$env(OTKEEP_SENDER_TO)_data.rpt] {
    report_checks -unconstrained -rise_from $from -fall_to $to -format full -digits 4
}
timing_report [file join $out ring_$env(OTKEEP_SENDER_TO)_null.rpt] {
    report_checks -unconstrained -fall_from $from -rise_to $to -format full -digits 4
}
puts "otkeep-timing done"

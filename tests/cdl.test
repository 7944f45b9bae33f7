package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set writer [file join $root otkeep cdl.tcl]
set cell_path [file join $root cells th22_1.tcl]
set template_path [file join $root templates hd272.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otkeep-cdl-[pid]]
file delete -force $scratch
file mkdir $scratch

# an empty folder for one run's output
proc out_folder {} {
    global scratch
    set folder [file join $scratch out[incr ::folders]]
    file mkdir $folder
    return $folder
}

# run the writer; returns exit status and stderr
proc cdl {args} {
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
    set channel [open $errors]
    set text [read $channel]
    close $channel
    file delete $errors
    return [list $status $text]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# one cdl: line on stderr, exit 1 and an empty output folder
proc refused {result folder} {
    lassign $result status text
    list $status [regexp {^cdl: [^\n]+\n$} $text] [glob -nocomplain -directory $folder *]
}

proc write_dict {value path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [list return $value]
    close $channel
    return $path
}

test cdl-1.1 {th22_1 into hd272} -body {
    set folder [out_folder]
    set result [cdl $cell_path $template_path [file join $folder th22_1.cdl]]
    set text [read_text [file join $folder th22_1.cdl]]
    set expected [read_text [file join $cases th22_1.cdl]]
    list $result [string match {\* *} $text] \
        [expr {[lrange [split $text \n] 1 end] eq [lrange [split $expected \n] 1 end]}]
} -result {{0 {}} 1 1}

test cdl-1.2 {the first line names the cell file and template} -body {
    set folder [out_folder]
    cdl $cell_path $template_path [file join $folder th22_1.cdl]
    set first [lindex [split [read_text [file join $folder th22_1.cdl]] \n] 0]
    list [string match *cells/th22_1.tcl* $first] [string match *hd272* $first]
} -result {1 1}

test cdl-1.3 {only the netlist is left in the folder} -body {
    set folder [out_folder]
    cdl $cell_path $template_path [file join $folder th22_1.cdl]
    lmap path [glob -directory $folder *] {file tail $path}
} -result th22_1.cdl

# refusals
test cdl-2.1 {missing cell file} -body {
    set folder [out_folder]
    refused [cdl [file join $scratch none th22_1.tcl] $template_path [file join $folder th22_1.cdl]] $folder
} -result {1 1 {}}

test cdl-2.2 {garbled cell dict} -body {
    set folder [out_folder]
    refused [cdl [file join $cases garbled th22_1.tcl] $template_path [file join $folder th22_1.cdl]] $folder
} -result {1 1 {}}

test cdl-2.3 {cell dict without columns} -body {
    set folder [out_folder]
    refused [cdl [file join $cases missing_key th22_1.tcl] $template_path [file join $folder th22_1.cdl]] $folder
} -result {1 1 {}}

test cdl-2.4 {unfoldable width} -body {
    set cell [source $cell_path]
    dict set cell devices MNA w 0.70
    set path [write_dict $cell [file join $scratch unfoldable th22_1.tcl]]
    set folder [out_folder]
    set result [cdl $path $template_path [file join $folder th22_1.cdl]]
    list {*}[refused $result $folder] [string match "*device MNA*no fold fits*" [lindex $result 1]]
} -result {1 1 {} 1}

test cdl-2.5 {missing template file} -body {
    set folder [out_folder]
    refused [cdl $cell_path [file join $scratch none hd272.tcl] [file join $folder th22_1.cdl]] $folder
} -result {1 1 {}}

test cdl-2.6 {wrong argument count} -body {
    set folder [out_folder]
    refused [cdl $cell_path $template_path] $folder
} -result {1 1 {}}

test cdl-2.7 {output folder that does not exist} -body {
    set folder [out_folder]
    refused [cdl $cell_path $template_path [file join $folder none th22_1.cdl]] $folder
} -result {1 1 {}}

test cdl-2.8 {the message names the problem} -body {
    set folder [out_folder]
    lindex [cdl [file join $cases missing_key th22_1.tcl] $template_path [file join $folder th22_1.cdl]] 1
} -match glob -result "cdl: cell */missing_key/th22_1.tcl: key 'columns' missing\n"

test cdl-3.1 {stale netlist removed on error} -body {
    set folder [out_folder]
    set out [file join $folder th22_1.cdl]
    set channel [open $out w]
    puts $channel "* stale"
    close $channel
    refused [cdl [file join $cases garbled th22_1.tcl] $template_path $out] $folder
} -result {1 1 {}}

test cdl-3.2 {stale netlist replaced on success} -body {
    set folder [out_folder]
    set out [file join $folder th22_1.cdl]
    set channel [open $out w]
    puts $channel "* stale"
    close $channel
    cdl $cell_path $template_path $out
    string match *XMNA* [read_text $out]
} -result 1

file delete -force $scratch
# the port order is that of the layout's port labels, which the LEF keeps:
# upper case before lower case
test cdl-4.1 {drlatr_1's ports come in the order of its LEF pins} -body {
    set folder [out_folder]
    cdl [file join $root cells drlatr_1.tcl] $template_path [file join $folder drlatr_1.cdl]
    set subckt [lindex [split [read_text [file join $folder drlatr_1.cdl]] \n] 1]
    set lef [read_text [file join $root lef drlatr_1.lef]]
    set pins [lmap {- pin} [regexp -all -inline -line {^\s*PIN (\S+)} $lef] {set pin}]
    list [lrange $subckt 2 end] [expr {[lrange $subckt 2 end] eq $pins}]
} -result {{RESET_B VGND VNB VPB VPWR f_d f_q ki ko t_d t_q} 1}

cleanupTests

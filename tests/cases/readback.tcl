# Magic script: an nfet asked for at 0.36 um without wmin, which gencell
# widens to 0.42 um, must be refused by the read-back
if {[catch {
    foreach part {common fold tracks frame columns groups pads plan draw} {
        source [file join $env(OTKEEP_ROOT) otkeep $part.tcl]
    }
    load readback -silent
    box 0 0 0 0
    set params {w 0.36 l 0.15 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0}
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 narrow {*}$params
    otkeep::read_back demo {id MNA.0} narrow $params
} message]} {
    puts "READBACK $message"
    exit 1
}
puts "READBACK passed"
quit -noprompt

# corners of a locked limits file
#
# The limits files are TOML, of which only the forms that they use are read
# here: comments, top-level keys, [[corner]] tables and key = value lines with
# a string or a number. Anything else is refused rather than passed over.

proc otkeep::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> inner]} {
        return $inner
    }
    if {[string is double -strict $text]} {
        return $text
    }
    fail "$where: value '$text' is neither a plain string nor a number"
}

# a list of corner dicts (name process vdd temp), in file order
proc otkeep::read_corners {path} {
    set text [read_file $path "limits"]

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "limits $path line $number"
        set line [string trim [regsub {\s+#.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$line eq {[[corner]]}} {
            if {$inside} {
                lappend corners $current
            }
            set current {}
            set inside 1
            continue
        }
        if {[string index $line 0] eq "\["} {
            fail "$where: table '$line' is not read here"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            fail "$where: '$line' is not a key = value line"
        }
        set value [toml_value $value $where]
        if {$inside} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend corners $current
    }

    if {![llength $corners]} {
        fail "limits $path: no \[\[corner\]\] table"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "limits $path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                fail "limits $path corner [dict get $corner name]: $key is not a number"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            fail "limits $path corner [dict get $corner name]: process '[dict get $corner process]' is not one of tt ss ff sf fs"
        }
    }
    return $corners
}

proc otkeep::find_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "corner '$name' is not in the limits file (it has [join [lmap corner $corners {dict get $corner name}] {, }])"
}

# the combined model library of the kit, which every deck reads
proc otkeep::model_library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        fail "no models at $models"
    }
    return $models
}

# The lines that the model library's section of a process holds, each include
# made absolute. A deck that names the library with .lib makes ngspice read
# every section of it, which took 8 s of each session here (2026-12-20, a
# deck of one nfet); the same section's files included directly load the
# same models in under half a second. Any other kind of line in the section
# is refused, so that a change of the kit's library can't pass unseen.
proc otkeep::model_lines {process} {
    set library [model_library]
    set text [read_file $library "model library"]
    set where "model library $library"
    set lines {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> name] && $name eq $process} {
                set inside 1
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.endl(?:\s+(\S+))?$} $line -> name]} {
            if {$name ne "" && $name ne $process} {
                fail "$where line $number: section $process ends with '$line'"
            }
            if {![llength $lines]} {
                fail "$where: section $process includes no models"
            }
            return $lines
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $line -> path]} {
            set path [file join [file dirname $library] $path]
            if {![file readable $path]} {
                fail "$where line $number: section $process includes $path, which can't be read"
            }
            lappend lines ".include $path"
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } else {
            fail "$where line $number: '$line' in section $process is neither .include nor .param"
        }
    }
    if {$inside} {
        fail "$where: section $process has no .endl"
    }
    fail "$where: no section $process"
}

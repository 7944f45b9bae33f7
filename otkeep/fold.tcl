# folding a device into the fingers of a template row

# special_nfet_01v8 has models only up to this gate length
set otkeep::special_lmax 0.18
set otkeep::special_nfet sky130_fd_pr__special_nfet_01v8

# Returns a dict: nf, finger width w, and the model that the CDL names.
proc otkeep::fold {cell device template} {
    variable special_lmax
    variable special_nfet

    set info [dict get $cell devices $device]
    set type [dict get $info type]
    set row [device_row $type]
    set limits [dict get $template rows $row]
    set wmax [dict get $limits finger_max]
    set wmin [dict get $limits finger_min]
    set preferred [dict get $limits finger_preferred]
    set total [nm [dict get $info w]]
    set length [dict get $info l]
    set where "cell [dict get $cell name] device $device ([dict get $info w] um)"

    # a keeper keeps the fingers of its description
    if {[dict get $info role] eq "keeper"} {
        set count [dict get $info nf]
        if {$total % (5 * $count) != 0} {
            fail "$where: keeper fingers of [expr {$total / 1000.0 / $count}] um are off the 5 nm grid"
        }
        set finger [expr {$total / $count}]
        if {$finger > [nm $wmax]} {
            fail "$where: keeper fingers wider than the [dict get $template name] finger of $wmax um, and keepers are never refolded"
        }
        if {$finger < [nm $preferred]} {
            fail "$where: keeper fingers narrower than $preferred um"
        }
        return [dict create nf $count w [expr {$finger / 1000.0}] model $type]
    }

    # fewest equal fingers on the 5 nm grid, wide ones first; a device of a
    # series stack may ask for an odd count, whose two ends lie on its two
    # nets, so that the stack's diffusion runs on from one device to the next
    set odd [expr {[dict exists $info fold] && [dict get $info fold] eq "odd"}]
    set tried {}
    set narrow {}
    for {set count 1} {$count <= 64} {incr count} {
        if {$odd && $count % 2 == 0} {
            continue
        }
        if {$total % (5 * $count) != 0} {
            lappend tried "$count x [format %.4g [expr {$total / 1000.0 / $count}]] (off grid)"
            continue
        }
        set finger [expr {$total / $count}]
        if {$finger > [nm $wmax]} {
            lappend tried "$count x [expr {$finger / 1000.0}] (over $wmax)"
            continue
        }
        if {$finger >= [nm $preferred]} {
            return [dict create nf $count w [expr {$finger / 1000.0}] model $type]
        }
        if {$finger < [nm $wmin]} {
            lappend tried "$count x [expr {$finger / 1000.0}] (under $wmin)"
            break
        }
        if {$narrow eq ""} {
            set narrow [list $count $finger]
        }
        lappend tried "$count x [expr {$finger / 1000.0}] (narrow)"
    }

    if {$narrow ne "" && $row eq "n"} {
        lassign $narrow count finger
        if {$length > $special_lmax} {
            fail "$where: fingers of [expr {$finger / 1000.0}] um with l $length um have no model (special_nfet_01v8 stops at l $special_lmax um); tried [join $tried {, }]"
        }
        return [dict create nf $count w [expr {$finger / 1000.0}] model $special_nfet]
    }
    fail "$where: no fold fits the [dict get $template name] row; tried [join $tried {, }]"
}

# geometry of one cell in one template, in nm, before Magic draws it
#
# The plan is plain data: the fingers that gencell draws, the rectangles
# painted around them, the labels and the cell size. Magic only carries it
# out (otkeep/emit.tcl), so the planning runs and is tested in tclsh too.

# The plan is built in stages, each of which takes the plan dict and
# returns it with its own keys added: placement (with the pads that push it),
# fingers, pads, regions, crossings, tracks, rails and wells, labels.
proc otkeep::plan {cell template} {
    set plan [plan_stages $cell $template labels]
    return [dict create name [dict get $plan name] template [dict get $template name] \
        width [dict get $plan width] height [dict get $plan height] \
        well_cut [dict get $plan well_cut] \
        fingers [dict get $plan fingers] shapes [dict get $plan shapes] wires [dict get $plan wires] \
        labels [dict get $plan labels] hints [dict get $plan hints] \
        gencell [dict get $template gencell] site [dict get $template site name]]
}

# the plan dict as the stages leave it, up to and with the stage named
proc otkeep::plan_stages {cell template last} {
    set stages {placement fingers pads regions crossings tracks rails_wells labels}
    if {$last ni $stages} {
        fail "no plan stage '$last' (the stages are [join $stages {, }])"
    }
    set plan [plan_start $cell $template]
    foreach stage $stages {
        set plan [plan_$stage $plan]
        if {$stage eq $last} {
            break
        }
    }
    return $plan
}

# what every stage reads: the cell, its template, its rails and its folded rows
proc otkeep::plan_start {cell template} {
    set frame [frame $template]
    set folds {}
    dict for {device info} [dict get $cell devices] {
        dict set folds $device [fold $cell $device $template]
    }
    set sequences {}
    foreach row {p n} {
        dict set sequences $row [orient_row $cell $folds $row]
    }
    return [dict create cell $cell template $template frame $frame \
        name [dict get $cell name] height [dict get $frame height] \
        rails [concat [pins_of_use $cell power] [pins_of_use $cell ground]] \
        power [lindex [pins_of_use $cell power] 0] \
        ground [lindex [pins_of_use $cell ground] 0] \
        sequences $sequences align [align_fingers $cell $folds] shapes {}]
}

# The cell's align entries as finger ids, both ways: a device's first finger
# and the finger of the other row that it shares a column with. A template
# that folds the target into fewer fingers than the index names gives its
# last finger.
proc otkeep::align_fingers {cell folds} {
    set align {}
    if {![dict exists $cell align]} {
        return $align
    }
    dict for {device target} [dict get $cell align] {
        lassign [split $target .] other index
        set last [expr {[dict get $folds $other nf] - 1}]
        set first $device.0
        set paired $other.[expr {min($index, $last)}]
        dict set align $first $paired
        dict set align $paired $first
    }
    return $align
}

# Sweeps the gates into columns and places one pad per gate group. Where a
# pad has no room the finger named by place_pads moves right and the sweep
# runs again. The regions and crossings of the last sweep are kept.
proc otkeep::plan_placement {plan} {
    set frame [dict get $plan frame]
    set sequences [dict get $plan sequences]
    set extra {}
    for {set attempt 0} {$attempt < 200} {incr attempt} {
        lassign [sweep $sequences $extra $frame [dict get $plan rails] [dict get $plan align]] gx pairs
        set regions {}
        foreach row {p n} {
            dict set regions $row [regions [dict get $sequences $row] $gx $frame]
        }
        set groups [gate_groups $sequences $pairs $gx]
        set crossings [crossings $regions [dict get $plan rails]]
        set channel [channel_wires [dict get $plan cell] $regions $crossings]
        lassign [place_pads $groups $crossings [dict get $plan cell pins] $frame $channel] verdict a b
        if {$verdict eq "ok"} {
            break
        }
        dict incr extra $a $b
    }
    if {$verdict ne "ok"} {
        fail "cell [dict get $plan name]: no room for the gate contacts in the [dict get $plan template name] channel"
    }

    # cell width on the site grid
    set right 0
    foreach row {p n} {
        foreach region [dict get $regions $row] {
            set right [expr {max($right, [dict get $region x1])}]
        }
    }
    foreach pad $a {
        set right [expr {max($right, [dict get $pad poly_x1])}]
    }
    set site [dict get $frame site]
    set width [expr {(($right + [dict get $frame edge]) + $site - 1) / $site * $site}]

    return [dict replace $plan gx $gx groups $groups regions $regions crossings $crossings \
        channel $channel pads $a width $width heights [chain_heights $sequences $frame]]
}

# The cell's channel nets run in li1 on the template's li1 track between
# their diffusion regions, which rise to it from a contact at each end: one
# wire between each two neighbouring regions, from the last contact of the
# one to the first of the next. Each wire is {net x0 x1 risers}, with the
# risers as {region contact}; pads keep clear of it (place_pads).
proc otkeep::channel_wires {cell regions crossings} {
    set name [dict get $cell name]
    set wires {}
    if {![dict exists $cell channel]} {
        return $wires
    }
    foreach net [dict get $cell channel] {
        if {[dict exists $crossings $net]} {
            fail "cell $name: channel net $net has n and p diffusions that meet in a crossing"
        }
        set own {}
        foreach row {p n} {
            foreach region [dict get $regions $row] {
                if {[dict get $region net] eq $net} {
                    lappend own $region
                }
            }
        }
        if {[llength $own] < 2} {
            fail "cell $name: channel net $net has [llength $own] diffusion region, and a channel wire joins two or more"
        }
        set own [lsort -command {apply {{a b} {expr {[dict get $a c0] - [dict get $b c0]}}}} $own]
        foreach left [lrange $own 0 end-1] right [lrange $own 1 end] {
            set from [lindex [dict get $left strips] end]
            set to [lindex [dict get $right strips] 0]
            lappend wires [dict create net $net x0 [lindex $from 0] x1 [lindex $to 1] \
                risers [list [list $left $from] [list $right $to]]]
        }
    }
    return $wires
}

# fingers for gencell, and their poly into the channel
proc otkeep::plan_fingers {plan} {
    set frame [dict get $plan frame]
    set gx [dict get $plan gx]
    set heights [dict get $plan heights]
    set shapes [dict get $plan shapes]
    set fingers {}
    foreach row {p n} {
        foreach finger [dict get $plan sequences $row] {
            set id [dict get $finger id]
            set w [dict get $finger w]
            set l [dict get $finger l]
            set x [dict get $gx $id]
            set yc [finger_yc $w $row $frame]
            set full [expr {$w - 2 * [r gate_contact]}]
            dict set finger gx $x
            dict set finger yc $yc
            dict set finger diffcov [format %.6f [expr {100.0 * [dict get $heights $id] / $full}]]
            lappend fingers $finger
            if {$row eq "n"} {
                lappend shapes [rect poly $x [expr {$yc + $w / 2}] [expr {$x + $l}] [dict get $frame pad1]]
            } else {
                lappend shapes [rect poly $x [dict get $frame pad0] [expr {$x + $l}] [expr {$yc - $w / 2}]]
            }
        }
    }
    return [dict replace $plan fingers $fingers shapes $shapes]
}

# pads, and a bar where a group spans several columns
proc otkeep::plan_pads {plan} {
    set frame [dict get $plan frame]
    set pad0 [dict get $frame pad0]
    set pad1 [dict get $frame pad1]
    set pad_y [dict get $frame pad_y]
    set shapes [dict get $plan shapes]
    foreach group [dict get $plan groups] {
        if {[llength [dict get $group columns]] > 1} {
            lappend shapes [rect poly [dict get $group x0] $pad0 [dict get $group x1] $pad1]
        }
    }
    foreach pad [dict get $plan pads] {
        set cx [dict get $pad cx]
        lappend shapes [rect poly [expr {$cx - [r pad_half_x]}] $pad0 [expr {$cx + [r pad_half_x]}] $pad1]
        if {[dict get $pad bar] ne ""} {
            lassign [dict get $pad bar] b0 b1
            lappend shapes [rect poly $b0 $pad0 $b1 $pad1]
        }
        lappend shapes [rect polycont [expr {$cx - [r licon_half]}] [expr {$pad_y - [r licon_half]}] \
            [expr {$cx + [r licon_half]}] [expr {$pad_y + [r licon_half]}]]
        lappend shapes [rect locali [expr {$cx - [r licon_half]}] $pad0 [expr {$cx + [r licon_half]}] $pad1]
    }
    return [dict replace $plan shapes $shapes]
}

# regions: filled where stretched, strapped to the rails
proc otkeep::plan_regions {plan} {
    set frame [dict get $plan frame]
    set name [dict get $plan name]
    set power [dict get $plan power]
    set ground [dict get $plan ground]
    set height [dict get $plan height]
    set heights [dict get $plan heights]
    set shapes [dict get $plan shapes]
    set regions {}
    foreach row {p n} {
        set list {}
        foreach region [dict get $plan regions $row] {
            set w [dict get $region w]
            set yc [finger_yc $w $row $frame]
            set ch [dict get $heights [lindex [dict get $region fingers] 0]]
            lassign [contact_span $w $row $frame $ch] cy0 cy1
            set ly0 [expr {$cy0 - [r contact_li]}]
            set ly1 [expr {$cy1 + [r contact_li]}]
            set c0 [dict get $region c0]
            set c1 [dict get $region c1]
            dict set region ly0 $ly0
            dict set region ly1 $ly1
            foreach span [dict get $region fill] {
                lappend shapes [rect [diff_layer $row] [lindex $span 0] [expr {$yc - $w / 2}] \
                    [lindex $span 1] [expr {$yc + $w / 2}]]
            }
            foreach span [dict get $region added] {
                lassign $span a b
                lappend shapes [rect [diff_layer $row]c $a $cy0 $b $cy1]
                lappend shapes [rect locali $a $ly0 $b $ly1]
            }
            set net [dict get $region net]
            if {$net eq $ground} {
                if {$row ne "n"} {
                    fail "cell $name: $ground reaches a p diffusion"
                }
                lappend shapes [rect locali $c0 0 $c1 $ly1]
            } elseif {$net eq $power} {
                if {$row ne "p"} {
                    fail "cell $name: $power reaches an n diffusion"
                }
                lappend shapes [rect locali $c0 $ly0 $c1 $height]
            }
            lappend list $region
        }
        dict set regions $row $list
    }
    return [dict replace $plan regions $regions shapes $shapes]
}

# crossings through the channel
proc otkeep::plan_crossings {plan} {
    set frame [dict get $plan frame]
    set heights [dict get $plan heights]
    set crossings [dict get $plan crossings]
    set shapes [dict get $plan shapes]
    dict for {net crossing} $crossings {
        set rn [dict get $crossing n]
        set rp [dict get $crossing p]
        lassign [contact_span [dict get $rn w] n $frame [dict get $heights [lindex [dict get $rn fingers] 0]]] ny0
        lassign [contact_span [dict get $rp w] p $frame [dict get $heights [lindex [dict get $rp fingers] 0]]] - py1
        set y0 [expr {$ny0 - [r contact_li]}]
        set y1 [expr {$py1 + [r contact_li]}]
        dict set crossings $net y0 $y0
        dict set crossings $net y1 $y1
        lappend shapes [rect locali [dict get $crossing x0] $y0 [dict get $crossing x1] $y1]
    }
    return [dict replace $plan crossings $crossings shapes $shapes]
}

# what each net must join, the track of each segment, and its wire and vias
proc otkeep::plan_tracks {plan} {
    set name [dict get $plan name]
    set template [dict get $plan template]
    set frame [dict get $plan frame]
    set pads [dict get $plan pads]
    set crossings [dict get $plan crossings]
    set tracks [dict get $template tracks]
    set segments [net_segments $plan]

    # li1 in the channel blocks the li1 track for other nets
    set blocked {}
    foreach track $tracks {
        if {[dict get $track layer] ne "li1"} {
            continue
        }
        set taken {}
        foreach pad $pads {
            set cx [dict get $pad cx]
            lappend taken [list [expr {$cx - [r licon_half]}] [expr {$cx + [r licon_half]}] [dict get $pad net]]
        }
        dict for {net crossing} $crossings {
            lappend taken [list [dict get $crossing x0] [dict get $crossing x1] $net]
        }
        foreach wire [dict get $plan channel] {
            lappend taken [list [dict get $wire x0] [dict get $wire x1] [dict get $wire net]]
        }
        dict set blocked [dict get $track name] $taken
    }
    dict for {track taken} [pin_landings $template $pads [dict get $plan cell pins] $frame] {
        dict lappend blocked $track {*}$taken
    }
    set assigned [assign_tracks $name $template $segments $blocked]

    set pad0 [dict get $frame pad0]
    set pad1 [dict get $frame pad1]
    set shapes [concat [dict get $plan shapes] [channel_shapes $plan]]
    set vias {}
    set wires {}
    foreach segment $segments {
        set track ""
        foreach candidate $tracks {
            if {[dict get $candidate name] eq [dict get $assigned [dict get $segment id]]} {
                set track $candidate
            }
        }
        set y [nm [dict get $track y]]
        set xs [lmap part [dict get $segment parts] {dict get $part x}]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {[dict get $track layer] eq "li1"} {
            lappend shapes [rect locali [expr {$x0 - [r licon_half]}] $pad0 [expr {$x1 + [r licon_half]}] $pad1]
            continue
        }
        set net [dict get $segment net]
        lappend wires [list $net {*}[rect metal1 [expr {$x0 - [r via_half_x]}] [expr {$y - [r wire_half]}] \
            [expr {$x1 + [r via_half_x]}] [expr {$y + [r wire_half]}]]]
        set wire_y $y
        if {[dict exists $track via_y]} {
            set y [nm [dict get $track via_y]]
        }
        foreach part [dict get $segment parts] {
            set x [dict get $part x]
            if {$y != $wire_y} {
                lappend wires [list $net {*}[rect metal1 [expr {$x - [r wire_half]}] [expr {min($y, $wire_y)}] \
                    [expr {$x + [r wire_half]}] [expr {max($y, $wire_y)}]]]
            }
            lappend vias [list $y $x $net]
            lappend shapes [rect viali [expr {$x - [r licon_half]}] [expr {$y - [r licon_half]}] \
                [expr {$x + [r licon_half]}] [expr {$y + [r licon_half]}]]
            lappend wires [list $net {*}[rect metal1 [expr {$x - [r via_half_x]}] [expr {$y - [r via_half_y]}] \
                [expr {$x + [r via_half_x]}] [expr {$y + [r via_half_y]}]]]
            set vy0 [expr {$y - [r licon_half]}]
            set vy1 [expr {$y + [r licon_half]}]
            switch [dict get $part kind] {
                pad {
                    if {$vy0 < $pad0 || $vy1 > $pad1} {
                        # climb over the long gate to the track
                        lappend shapes [rect locali [expr {$x - [r licon_half]}] [expr {min($pad0, $vy0)}] \
                            [expr {$x + [r licon_half]}] [expr {max($pad1, $vy1)}]]
                    }
                }
                cross {
                    set crossing [dict get $part crossing]
                    if {$vy0 < [dict get $crossing y0] || $vy1 > [dict get $crossing y1]} {
                        lappend shapes [rect locali [dict get $crossing x0] [expr {min($vy0, [dict get $crossing y0])}] \
                            [dict get $crossing x1] [expr {max($vy1, [dict get $crossing y1])}]]
                    }
                }
                region {
                    set region [dict get $part region]
                    set row [dict get $part row]
                    set y0 [expr {min($vy0, [dict get $region ly0])}]
                    set y1 [expr {max($vy1, [dict get $region ly1])}]
                    if {$y0 < [dict get $frame $row win0] || $y1 > [dict get $frame $row win1]} {
                        fail "cell $name: track [dict get $track name] lies outside the li1 reach of a $row diffusion of [dict get $segment net]"
                    }
                    set c0 [dict get $region c0]
                    lappend shapes [rect locali $c0 $y0 [expr {$c0 + [r contact]}] $y1]
                }
            }
        }
    }
    set pin_boxes {}
    if {[dict get $frame met1_pins]} {
        lassign [met1_pins $plan $wires $vias] pin_boxes added
        foreach via $added {
            lassign $via y x net
            lappend vias $via
            lappend shapes [rect viali [expr {$x - [r licon_half]}] [expr {$y - [r licon_half]}] \
                [expr {$x + [r licon_half]}] [expr {$y + [r licon_half]}]]
            lappend wires [list $net {*}[dict get $pin_boxes $net]]
        }
    }
    check_vias $name $vias
    foreach wire $wires {
        lappend shapes [lrange $wire 1 end]
    }
    return [dict replace $plan segments $segments shapes $shapes wires $wires pin_boxes $pin_boxes]
}

# A template with pins on met1 gives each signal pin a met1 pin: the via pad
# of the net's own met1 wire where it has one, else a pad over a new mcon on
# the net's li1, at the first of its parts (gate pads, crossing, diffusion
# contacts) and the met1 tracks that reach them where no other net's met1 and
# no rail comes within the met1 space. Returns the pin boxes, each a metal1
# rectangle, and the new vias as {y x net}.
proc otkeep::met1_pins {plan wires vias} {
    variable layer_space
    set name [dict get $plan name]
    set frame [dict get $plan frame]
    set space [dict get $layer_space met1]
    set half [r pin_half]
    set rail_half [expr {[nm [dict get $plan template rails width]] / 2}]
    set taken [lmap wire $wires {list {*}$wire}]
    foreach y [list 0 [dict get $plan height]] {
        lappend taken [list "" metal1 0 [expr {$y - $rail_half}] [dict get $plan width] [expr {$y + $rail_half}]]
    }
    set parts [net_parts $plan]
    set boxes {}
    set added {}
    dict for {pin info} [dict get $plan cell pins] {
        if {[dict get $info use] ne "signal"} {
            continue
        }
        foreach via $vias {
            lassign $via y x net
            if {$net eq $pin} {
                dict set boxes $pin [list metal1 [expr {$x - [r via_half_x]}] [expr {$y - [r via_half_y]}] \
                    [expr {$x + [r via_half_x]}] [expr {$y + [r via_half_y]}]]
                break
            }
        }
        if {[dict exists $boxes $pin]} {
            continue
        }
        set place ""
        foreach part [expr {[dict exists $parts $pin] ? [dict get $parts $pin] : {}}] {
            lassign [part_li_span $part $frame] ly0 ly1
            set x [dict get $part x]
            foreach track [dict get $plan template tracks] {
                set y [nm [dict get $track y]]
                if {$place ne "" || [dict get $track layer] ne "met1"
                    || ![track_reaches $track [list [dict get $part reach]]]
                    || $y - [r licon_half] < $ly0 || $y + [r licon_half] > $ly1} {
                    continue
                }
                set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
                if {[met1_free $box $pin $taken $space]} {
                    set place [list $x $y $box]
                }
            }
        }
        if {$place eq ""} {
            fail "cell $name: pin $pin finds no place for its met1 pin in template [dict get $plan template name]"
        }
        lassign $place x y box
        dict set boxes $pin [list metal1 {*}$box]
        lappend taken [list $pin metal1 {*}$box]
        lappend added [list $y $x $pin]
    }
    return [list $boxes $added]
}

# the li1 height span of a part of a net, where an mcon may land
proc otkeep::part_li_span {part frame} {
    switch [dict get $part kind] {
        pad { return [list [dict get $frame pad0] [dict get $frame pad1]] }
        cross {
            set crossing [dict get $part crossing]
            return [list [dict get $crossing y0] [dict get $crossing y1]]
        }
        region {
            set region [dict get $part region]
            return [list [dict get $region ly0] [dict get $region ly1]]
        }
    }
}

# whether a met1 box {x0 y0 x1 y1} keeps the met1 space from every
# rectangle {net layer x0 y0 x1 y1} of another net
proc otkeep::met1_free {box net taken space} {
    lassign $box x0 y0 x1 y1
    foreach rectangle $taken {
        lassign $rectangle owner - a0 b0 a1 b1
        if {$owner eq $net} {
            continue
        }
        if {$x0 < $a1 + $space && $a0 < $x1 + $space && $y0 < $b1 + $space && $b0 < $y1 + $space} {
            return 0
        }
    }
    return 1
}

# Parts of each net (pads, crossings and the regions that no crossing
# reaches) and the segments that join them: one where a track reaches every
# part, else a segment from the crossing to each other part.
proc otkeep::net_segments {plan} {
    set name [dict get $plan name]
    set nets [net_parts $plan]
    set tracks [dict get $plan template tracks]
    set channel {}
    if {[dict exists $plan channel]} {
        set channel [lmap wire [dict get $plan channel] {dict get $wire net}]
    }
    set segments {}
    dict for {net parts} $nets {
        if {[llength $parts] < 2 || $net in $channel} {
            continue
        }
        set reach [lmap part $parts {dict get $part reach}]
        set single 0
        foreach track $tracks {
            if {[track_reaches $track $reach]} {
                set single 1
            }
        }
        if {$single} {
            lappend segments [segment $net [llength $segments] $parts]
            continue
        }
        set hub ""
        foreach part $parts {
            if {[dict get $part kind] eq "cross"} {
                set hub $part
            }
        }
        if {$hub eq ""} {
            fail "cell $name: net $net has n and p diffusions but no column where they meet"
        }
        # spokes from the crossing; parts that one track reaches together
        # share a spoke, so that the net takes no two vias at the crossing
        set spokes {}
        foreach part $parts {
            if {$part eq $hub} {
                continue
            }
            set placed 0
            for {set k 0} {$k < [llength $spokes]} {incr k} {
                set together [concat [lindex $spokes $k] [list $part]]
                set reach [lmap member $together {dict get $member reach}]
                foreach track $tracks {
                    if {!$placed && [track_reaches $track $reach]} {
                        lset spokes $k $together
                        set placed 1
                    }
                }
            }
            if {!$placed} {
                lappend spokes [list $hub $part]
            }
        }
        foreach spoke $spokes {
            lappend segments [segment $net [llength $segments] $spoke]
        }
    }
    return $segments
}

# li1 of the channel wires: the wire on the template's li1 track and a
# riser from each contact that it joins, which keep the li1 space from the
# crossings of other nets
proc otkeep::channel_shapes {plan} {
    set name [dict get $plan name]
    set wires [dict get $plan channel]
    if {[llength $wires] == 0} {
        return {}
    }
    set tracks {}
    foreach track [dict get $plan template tracks] {
        if {[dict get $track layer] eq "li1"} {
            lappend tracks $track
        }
    }
    if {[llength $tracks] != 1} {
        fail "cell $name: template [dict get $plan template name] has [llength $tracks] li1 tracks, and a channel net needs one"
    }
    set y [nm [dict get [lindex $tracks 0] y]]
    set y0 [expr {$y - [r licon_half]}]
    set y1 [expr {$y + [r licon_half]}]
    set shapes {}
    foreach wire $wires {
        set net [dict get $wire net]
        foreach other $wires {
            if {[dict get $other net] ne $net && [dict get $other x0] < [dict get $wire x1] + [r li_space]
                    && [dict get $wire x0] < [dict get $other x1] + [r li_space]} {
                fail "cell $name: the channel wires of $net and [dict get $other net] come within the li1 space of each other"
            }
        }
        dict for {cnet crossing} [dict get $plan crossings] {
            if {[dict get $crossing x0] < [dict get $wire x1] + [r li_space]
                    && [dict get $wire x0] < [dict get $crossing x1] + [r li_space]} {
                fail "cell $name: the channel wire of $net comes within the li1 space of the crossing of $cnet"
            }
        }
        lappend shapes [rect locali [dict get $wire x0] $y0 [dict get $wire x1] $y1]
        foreach riser [dict get $wire risers] {
            lassign $riser placed strip
            lassign $strip a b
            set region ""
            foreach candidate [dict get $plan regions [dict get $placed row]] {
                if {[dict get $candidate c0] == [dict get $placed c0]} {
                    set region $candidate
                }
            }
            if {$region eq ""} {
                fail "cell $name: the channel wire of $net rises from a [dict get $placed row] region at x [um [dict get $placed c0]] um that the plan does not have"
            }
            lappend shapes [rect locali $a [expr {min($y0, [dict get $region ly0])}] \
                $b [expr {max($y1, [dict get $region ly1])}]]
        }
    }
    return $shapes
}

# Parts of each net other than the rails, as a dict from net to parts: its
# gate pads, its crossing, and the diffusion regions that no crossing reaches.
proc otkeep::net_parts {plan} {
    set rails [dict get $plan rails]
    set crossings [dict get $plan crossings]
    set nets {}
    foreach pad [dict get $plan pads] {
        set reach pad
        if {[dict get $pad wide]} {
            lappend reach wide
        } elseif {[dict get $pad wide_n]} {
            lappend reach wide_n
        }
        dict lappend nets [dict get $pad net] [dict create kind pad x [dict get $pad cx] reach $reach pad $pad]
    }
    dict for {net crossing} $crossings {
        dict lappend nets $net [dict create kind cross x [expr {[dict get $crossing x0] + [r licon_half]}] \
            reach {cross} crossing $crossing]
    }
    foreach row {p n} {
        foreach region [dict get $plan regions $row] {
            set net [dict get $region net]
            if {$net in $rails} {
                continue
            }
            if {[dict exists $crossings $net]} {
                set crossing [dict get $crossings $net]
                if {[dict get $crossing $row x0] == [dict get $region x0]} {
                    continue
                }
            }
            dict lappend nets $net [dict create kind region x [expr {[dict get $region c0] + [r licon_half]}] \
                reach [list $row] region $region row $row]
        }
    }
    return $nets
}

# via pads of neighbouring tracks must not meet
proc otkeep::check_vias {name vias} {
    foreach first $vias {
        foreach second $vias {
            lassign $first y1 x1 n1
            lassign $second y2 x2 n2
            if {$y1 >= $y2} {
                continue
            }
            if {$n1 eq $n2} {
                # met1 of one net merges, but its mcons keep their spacing
                set reach [expr {2 * [r licon_half] + [r mcon_space]}]
                if {$y2 - $y1 < $reach && abs($x2 - $x1) < $reach} {
                    fail "cell $name: vias of $n1 at x [um $x1] and [um $x2] um crowd each other on neighbouring tracks"
                }
                continue
            }
            if {$y2 - $y1 < 2 * [r via_half_y] + [r met_space] && abs($x2 - $x1) < 2 * [r via_half_x] + [r met_space]} {
                fail "cell $name: vias of $n1 and $n2 at x [um $x1] and [um $x2] um crowd each other on neighbouring tracks"
            }
        }
    }
}

# rails, wells, and mask hints for implants and the marker over the whole width
proc otkeep::plan_rails_wells {plan} {
    set template [dict get $plan template]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set shapes [dict get $plan shapes]

    set rail_half [expr {[nm [dict get $template rails width]] / 2}]
    set li_half [nm [dict get $template rails li_half]]
    set pitch [nm [dict get $template rails mcon_pitch]]
    set offset [nm [dict get $template rails mcon_offset]]
    foreach y [list 0 $height] {
        lappend shapes [rect metal1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]]
        lappend shapes [rect locali 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]]
        for {set x $offset} {$x + [r licon_half] <= $width} {incr x $pitch} {
            lappend shapes [rect viali [expr {$x - [r licon_half]}] [expr {$y - [r licon_half]}] \
                [expr {$x + [r licon_half]}] [expr {$y + [r licon_half]}]]
        }
    }

    set overhang [nm [dict get $template nwell overhang]]
    lappend shapes [rect nwell [expr {-$overhang}] [nm [dict get $template nwell y0]] \
        [expr {$width + $overhang}] [nm [dict get $template nwell y1]]]
    lappend shapes [rect pwell 0 [nm [dict get $template pwell y0]] $width [nm [dict get $template pwell y1]]]

    set hints {}
    foreach {implant span} [dict get $template implants] {
        lassign $span y0 y1
        dict set hints [string toupper $implant] [list 0 [nm $y0] $width [nm $y1]]
    }
    # a tap column takes the other implant of each row
    set frame [frame $template]
    set tap [dict get $frame tap]
    if {[dict size $tap] > 0} {
        lappend shapes {*}[tap_shapes $tap $frame $height]
        set boundary [dict get $tap boundary]
        lassign [dict get $hints NSDM] - ny0 - ny1
        lassign [dict get $hints PSDM] - py0 - py1
        dict set hints NSDM [list $boundary $ny0 $width $ny1 0 $py0 $boundary $py1]
        dict set hints PSDM [list $boundary $py0 $width $py1 0 $ny0 $boundary $ny1]
    }
    if {[dict size [dict get $template marker]] > 0} {
        dict set hints STDCELL [list 0 0 $width $height]
    }

    set well_cut [list [expr {-2 * $overhang}] [expr {-$height}] [expr {$width + 2 * $overhang}] \
        [nm [dict get $template nwell y0]]]
    return [dict replace $plan shapes $shapes hints $hints well_cut $well_cut]
}

# The taps of a cell that holds its own, in its tap column: an n tap at the
# top of the p row and a p tap at the bottom of the n row, each strapped in
# li1 to its rail.
proc otkeep::tap_shapes {tap frame height} {
    set x0 [dict get $tap x0]
    set x1 [dict get $tap x1]
    set cx [expr {($x0 + $x1) / 2}]
    set half [expr {[r licon_half] + [r tap_enclosure]}]
    set shapes {}
    foreach {row diff contact} {p nsubdiff nsubdiffcont n psubdiff psubdiffcont} {
        if {$row eq "p"} {
            set yc [expr {[dict get $frame p y1] - $half}]
        } else {
            set yc [expr {[dict get $frame n y0] + $half}]
        }
        lappend shapes [rect $diff $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]]
        lappend shapes [rect $contact [expr {$cx - [r licon_half]}] [expr {$yc - [r licon_half]}] \
            [expr {$cx + [r licon_half]}] [expr {$yc + [r licon_half]}]]
        if {$row eq "p"} {
            lappend shapes [rect locali [expr {$cx - [r licon_half]}] [expr {$yc - [r licon_half] - [r contact_li]}] \
                [expr {$cx + [r licon_half]}] $height]
        } else {
            lappend shapes [rect locali [expr {$cx - [r licon_half]}] 0 \
                [expr {$cx + [r licon_half]}] [expr {$yc + [r licon_half] + [r contact_li]}]]
        }
    }
    return $shapes
}

# labels: ports in the kit's alphabetical order, then the state nodes
proc otkeep::plan_labels {plan} {
    set template [dict get $plan template]
    set frame [dict get $plan frame]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set pads [dict get $plan pads]
    set crossings [dict get $plan crossings]
    set regions [dict get $plan regions]
    set rail_half [expr {[nm [dict get $template rails width]] / 2}]
    set li_half [nm [dict get $template rails li_half]]
    set offset [nm [dict get $template rails mcon_offset]]

    set labels {}
    set pins [dict get $plan cell pins]
    set index 0
    foreach pin [lsort [dict keys $pins]] {
        incr index
        set info [dict get $pins $pin]
        set use [dict get $info use]
        switch $use {
            power {
                set box [list metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]]
            }
            ground {
                set box [list metal1 0 [expr {-$rail_half}] $width $rail_half]
            }
            nwell - pwell {
                # taps in the cell join the wells to the rails, which are
                # then the only supply pins
                if {[dict get $template taps policy] eq "in_cell"} {
                    continue
                }
                if {$use eq "nwell"} {
                    set box [list nwell $offset [expr {$height - $li_half}] [expr {$offset + 2 * [r licon_half]}] [expr {$height + $li_half}]]
                } else {
                    set box [list pwell $offset [expr {-$li_half}] [expr {$offset + 2 * [r licon_half]}] $li_half]
                }
            }
            default {
                if {[dict get $frame met1_pins]} {
                    set box [dict get $plan pin_boxes $pin]
                } else {
                    set box [net_li_box $pin $pads $crossings $regions $frame]
                }
            }
        }
        lappend labels [dict create text $pin box $box port $index \
            direction [dict get $info direction] use $use]
    }
    foreach node [dict get $plan cell state] {
        lappend labels [dict create text $node box [net_li_box $node $pads $crossings $regions $frame] port 0]
    }
    return [dict replace $plan labels $labels]
}

proc otkeep::segment {net count parts} {
    set xs [lmap part $parts {dict get $part x}]
    return [dict create id $net.$count net $net parts $parts \
        x0 [expr {[tcl::mathfunc::min {*}$xs] - [r via_half_x]}] \
        x1 [expr {[tcl::mathfunc::max {*}$xs] + [r via_half_x]}] \
        reach [lmap part $parts {dict get $part reach}]]
}

# a li1 rectangle on a net, for its label
proc otkeep::net_li_box {net pads crossings regions frame} {
    if {[dict exists $crossings $net]} {
        set crossing [dict get $crossings $net]
        return [list locali [dict get $crossing x0] [dict get $crossing y0] [dict get $crossing x1] [dict get $crossing y1]]
    }
    foreach pad $pads {
        if {[dict get $pad net] eq $net} {
            set cx [dict get $pad cx]
            return [list locali [expr {$cx - [r licon_half]}] [dict get $frame pad0] \
                [expr {$cx + [r licon_half]}] [dict get $frame pad1]]
        }
    }
    foreach row {p n} {
        foreach region [dict get $regions $row] {
            if {[dict get $region net] eq $net} {
                return [list locali [dict get $region c0] [dict get $region ly0] \
                    [dict get $region c1] [dict get $region ly1]]
            }
        }
    }
    fail "net $net has no li1 to carry its label"
}

# drawing a plan in Magic

# Magic takes coordinates in um; the plan keeps nm
proc otkeep::box_nm {x0 y0 x1 y1} {
    box [um $x0]um [um $y0]um [um $x1]um [um $y1]um
}

proc otkeep::draw {plan} {
    set name [dict get $plan name]
    set work ${name}_devices
    load $work -silent
    box 0 0 0 0

    # devices, one gencell per finger, each read back
    foreach finger [dict get $plan fingers] {
        set w [dict get $finger w]
        set l [dict get $finger l]
        set cx [expr {[dict get $finger gx] + $l / 2}]
        set yc [dict get $finger yc]
        set type [expr {[dict get $finger row] eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"}]
        set params [dict create w [um $w] l [um $l] nf 1 diffcov [dict get $finger diffcov]]
        set params [dict merge $params [dict get $plan gencell [dict get $finger row]]]
        if {[dict get $finger row] eq "n" && $w < 420} {
            dict set params wmin [um $w]
        }
        set instance [string map {. _} [dict get $finger id]]
        box_nm $cx $yc $cx $yc
        magic::gencell sky130::$type $instance {*}$params
        read_back $name $finger $instance $params

        # gencell puts the lower left of the cell at the box: centre the gate instead
        select cell $instance
        lassign [lmap value [box values] {expr {$value * 5}}] x0 y0 x1 y1
        set dx [expr {$cx - ($x0 + $x1) / 2}]
        set dy [expr {$yc - ($y0 + $y1) / 2}]
        move e [um $dx]um
        move n [um $dy]um
        select cell $instance
        lassign [lmap value [box values] {expr {$value * 5}}] x0 y0 x1 y1
        if {($x0 + $x1) != 2 * $cx || ($y0 + $y1) != 2 * $yc} {
            fail "cell $name finger [dict get $finger id]: gencell cell centred at [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] nm, not at $cx $yc"
        }
        select clear
    }

    # one flat cell, so no generated subcell name reaches the GDS
    select top cell
    flatten $name
    load $name
    cellname delete $work

    # the pfet cells bring their own nwell, which must stop at the row's well edge
    lassign [dict get $plan well_cut] x0 y0 x1 y1
    box_nm $x0 $y0 $x1 $y1
    erase nwell

    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        box_nm $x0 $y0 $x1 $y1
        paint $layer
    }

    foreach label [dict get $plan labels] {
        lassign [dict get $label box] layer x0 y0 x1 y1
        box_nm $x0 $y0 $x1 $y1
        label [dict get $label text] c $layer
        set text [dict get $label text]
        if {[dict get $label port] > 0} {
            port $text make [dict get $label port]
            port $text class [dict get $label direction]
            switch [dict get $label use] {
                power { port $text use power; port $text shape abutment }
                ground { port $text use ground; port $text shape abutment }
                nwell { port $text use power }
                pwell { port $text use ground }
                default { port $text use signal }
            }
        }
    }

    # the property command reads lengths in lambda (10 nm)
    set lambda {{nm} {format %g [expr {$nm / 10.0}]}}
    property FIXED_BBOX 0 0 [apply $lambda [dict get $plan width]] [apply $lambda [dict get $plan height]]
    property LEFclass CORE
    property LEFsite [dict get $plan site]
    property LEFsymmetry "X Y R90"
    dict for {layer rectangle} [dict get $plan hints] {
        property MASKHINTS_$layer {*}[lmap value $rectangle {apply $lambda $value}]
    }
    select clear
    box 0 0 0 0
}

# gencell widens a narrow nfet without saying so: compare what it drew
proc otkeep::read_back {cell finger instance params} {
    set def [instance list celldef $instance]
    set drawn [cellname property $def parameters]
    foreach key {w l nf} {
        if {abs([dict get $drawn $key] - [dict get $params $key]) > 1e-6} {
            fail "cell $cell finger [dict get $finger id]: gencell drew $key [dict get $drawn $key] for [dict get $params $key]"
        }
    }
}

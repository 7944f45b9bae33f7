package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common fold tracks frame columns groups pads plan} {
    source [file join $root otkeep $part.tcl]
}
set hd272 [otkeep::load_template [file join $root templates hd272.tcl]]
set frame [otkeep::frame $hd272]
set th22 [otkeep::load_cell [file join $root cells th22_1.tcl]]

proc finger {id w left right} {
    return [dict create id $id w $w left $left right $right row p l 150]
}

# one contact height along shared diffusion, whichever finger is narrower
test plan-1.1 {narrow finger second sets the contact height of both} -body {
    set heights [otkeep::chain_heights [dict create p [list [finger a 1000 x y] [finger b 420 y z]] n {}] $frame]
    list [dict get $heights a] [dict get $heights b]
} -result {300 300}

test plan-1.2 {narrow finger first sets the contact height of both} -body {
    set heights [otkeep::chain_heights [dict create p [list [finger a 420 x y] [finger b 1000 y z]] n {}] $frame]
    list [dict get $heights a] [dict get $heights b]
} -result {300 300}

test plan-1.3 {a break in the diffusion starts a new height} -body {
    set heights [otkeep::chain_heights [dict create p [list [finger a 420 x y] [finger b 1000 q z]] n {}] $frame]
    list [dict get $heights a] [dict get $heights b]
} -result {300 800}

test plan-1.4 {a contact height stays clear of the rail and the pads} -body {
    list [otkeep::contact_height 650 n $frame] [otkeep::contact_height 1000 p $frame]
} -result {370 800}

# finger order and orientation
test plan-2.1 {th22_1 p row shares diffusion from MPA to MPB, with a break before the keeper} -body {
    set folds {}
    dict for {device info} [dict get $th22 devices] {
        dict set folds $device [otkeep::fold $th22 $device $hd272]
    }
    lmap finger [otkeep::orient_row $th22 $folds p] {
        list [dict get $finger id] [dict get $finger left] [dict get $finger right]
    }
} -result {{MPA.0 sp VPWR} {MPA.1 VPWR sp} {MPB.0 sp zn} {MPB.1 zn sp} {MPK.0 zn VPWR} {MPO.0 VPWR Z}}

# whole plan of th22_1
test plan-3.1 {th22_1 is eleven sites wide} -body {
    expr {[dict get [otkeep::plan $th22 $hd272] width] / 460}
} -result 11

test plan-3.2 {every shape of th22_1 lies on the 5 nm grid} -body {
    set off 0
    foreach shape [dict get [otkeep::plan $th22 $hd272] shapes] {
        foreach value [lrange $shape 1 end] {
            if {$value % 5} {
                incr off
            }
        }
    }
    set off
} -result 0

test plan-3.3 {each port and the state node of th22_1 is labelled} -body {
    lsort [lmap label [dict get [otkeep::plan $th22 $hd272] labels] {dict get $label text}]
} -result {A B VGND VNB VPB VPWR Z zn}


# reset cells
set th22r0 [otkeep::load_cell [file join $root cells th22r0_1.tcl]]
set th22r1 [otkeep::load_cell [file join $root cells th22r1_1.tcl]]

test plan-3.4 {th22r0_1 takes twelve sites, th22r1_1 eighteen} -body {
    list [expr {[dict get [otkeep::plan $th22r0 $hd272] width] / 460}] \
        [expr {[dict get [otkeep::plan $th22r1 $hd272] width] / 460}]
} -result {12 18}

test plan-3.5 {each port and the state node of the reset cells is labelled} -body {
    lmap cell [list $th22r0 $th22r1] {
        lsort [lmap label [dict get [otkeep::plan $cell $hd272] labels] {dict get $label text}]
    }
} -result {{A B RESET_B VGND VNB VPB VPWR Z zn} {A B SET_B VGND VNB VPB VPWR Z zn}}

# th23_1
set th23 [otkeep::load_cell [file join $root cells th23_1.tcl]]

test plan-3.6 {th23_1 takes seventeen sites, and each port and zn is labelled} -body {
    set plan [otkeep::plan $th23 $hd272]
    list [expr {[dict get $plan width] / 460}] [lsort [lmap label [dict get $plan labels] {dict get $label text}]]
} -result {17 {A B C VGND VNB VPB VPWR Z zn}}

test plan-3.7 {th23_1's short keeper pfet ends where the long keeper nfet ends} -body {
    set ends {}
    foreach finger [dict get [otkeep::plan $th23 $hd272] fingers] {
        if {[dict get $finger device] in {MNK MPK}} {
            dict set ends [dict get $finger device] [expr {[dict get $finger gx] + [dict get $finger l]}]
        }
    }
    expr {[dict get $ends MNK] == [dict get $ends MPK]}
} -result 1

# the sweep: a finger whose gate comes later in the other row waits for it
proc gate_finger {id row gate {l 150}} {
    return [dict create id $id device $id row $row gate $gate l $l w 420 left x$id right y$id]
}

test plan-4.1 {a later finger of the same gate is found, whatever its length} -body {
    set finger [gate_finger n0 n g]
    list [otkeep::later_gate $finger [list [gate_finger p0 p h] [gate_finger p1 p g]]] \
        [otkeep::later_gate $finger [list [gate_finger p0 p h] [gate_finger p1 p g 2000]]] \
        [otkeep::later_gate $finger [list [gate_finger p0 p h]]] \
        [otkeep::later_gate $finger {}]
} -result {1 1 0 0}

test plan-4.2 {an n finger waits for its gate in the p row and shares its column} -body {
    set sequences [dict create p [list [gate_finger p0 p h] [gate_finger p1 p g]] n [list [gate_finger n0 n g]]]
    lassign [otkeep::sweep $sequences {} $frame] gx pairs
    list [expr {[dict get $gx n0] == [dict get $gx p1]}] $pairs
} -result {1 {{p1 n0}}}

test plan-4.3 {a p finger waits for its gate in the n row and shares its column} -body {
    set sequences [dict create n [list [gate_finger n0 n h] [gate_finger n1 n g]] p [list [gate_finger p0 p g]]]
    lassign [otkeep::sweep $sequences {} $frame] gx pairs
    list [expr {[dict get $gx p0] == [dict get $gx n1]}] $pairs
} -result {1 {{p0 n1}}}

test plan-4.4 {fingers that both wait are placed by position, p first at a tie} -body {
    set sequences [dict create p [list [gate_finger p0 p h] [gate_finger p1 p g]] \
        n [list [gate_finger n0 n g] [gate_finger n1 n h]]]
    lassign [otkeep::sweep $sequences {} $frame] gx pairs
    list [expr {[dict get $gx p0] < [dict get $gx n0]}] $pairs
} -result {1 {{p1 n0}}}

test plan-4.5 {gates of one net and unequal lengths share a column with right edges aligned} -body {
    set found {}
    foreach {lp ln} {150 2000 2000 150} {
        set sequences [dict create p [list [gate_finger p0 p g $lp]] n [list [gate_finger n0 n g $ln]]]
        lassign [otkeep::sweep $sequences {} $frame] gx pairs
        lappend found [expr {[dict get $gx p0] + $lp}] [expr {[dict get $gx n0] + $ln}] $pairs
    }
    set found
} -result {2425 2425 {{p0 n0}} 2425 2425 {{p0 n0}}}

# align: a finger shares its column with the finger of the other row that
# the cell names, and each waits for the other
test plan-4.6 {an aligned n finger passes the first finger of its gate and pairs with the one named} -body {
    set sequences [dict create p [list [gate_finger p0 p g] [gate_finger p1 p g] [gate_finger p2 p g]] \
        n [list [gate_finger n0 n g]]]
    lassign [otkeep::sweep $sequences {} $frame {} {n0 p2 p2 n0}] gx pairs
    list [expr {[dict get $gx n0] == [dict get $gx p2]}] $pairs
} -result {1 {{p2 n0}}}

test plan-4.7 {a p finger named by an align waits for its n finger, past an n finger of its gate} -body {
    set sequences [dict create p [list [gate_finger p0 p g]] \
        n [list [gate_finger n0 n g] [gate_finger n1 n g]]]
    lassign [otkeep::sweep $sequences {} $frame {} {n1 p0 p0 n1}] gx pairs
    list [expr {[dict get $gx n1] == [dict get $gx p0]}] [expr {[dict get $gx n0] < [dict get $gx n1]}] $pairs
} -result {1 1 {{p0 n1}}}

test plan-4.8 {an align whose finger the other row has passed fails with both names} -body {
    set sequences [dict create p [list [gate_finger p0 p g] [gate_finger p1 p h]] \
        n [list [gate_finger n0 n h] [gate_finger n1 n g]]]
    otkeep::sweep $sequences {} $frame {} {n1 p0 p0 n1 n0 p1 p1 n0}
} -returnCodes error -result {finger n0 shares no column with p1: the fingers before them do not line up}

test plan-4.9 {an align index past a device's last finger in a template names its last finger} -body {
    set cell [otkeep::load_cell [file join $root cells th24_1.tcl]]
    set folds {MPA {nf 4} MPC {nf 5} MPD {nf 5}}
    set align [otkeep::align_fingers $cell $folds]
    list [dict get $align MNA2.0] [dict get $align MNA1.0] [dict get $align MPA.3] [dict get $align MND1.0]
} -result {MPA.3 MPA.1 MNA2.0 MPD.3}

# pads: a pad with no room at its gate sits left of it on a poly bar
proc pad_group {id net x0 x1} {
    return [dict create id $id net $net fingers [list $id] x0 $x0 x1 $x1 columns [list $x0] wide {} wide_n {} first $id]
}
proc cross {net x0} {
    return [dict create net $net x0 $x0 x1 [expr {$x0 + 170}] n {} p {}]
}

test plan-5.1 {a crossing just right of the gate moves the pad left onto a bar} -body {
    set result [otkeep::place_pads [list [pad_group g0 g 1000 1150]] [dict create c [cross c 1210]] {} $frame]
    lassign $result verdict pads
    list $verdict [dict get [lindex $pads 0] cx] [dict get [lindex $pads 0] bar]
} -result {ok 955 {955 1150}}

test plan-5.2 {the bar takes the free place nearest the gate, whichever crossing is listed first} -body {
    set found {}
    foreach crossings [list [dict create c [cross c 1210] d [cross d 400]] [dict create d [cross d 400] c [cross c 1210]]] {
        lassign [otkeep::place_pads [list [pad_group g0 g 1000 1150]] $crossings {} $frame] verdict pads
        lappend found [dict get [lindex $pads 0] cx]
    }
    set found
} -result {955 955}

test plan-5.3 {poly of a group on the left leaves no room for a bar there, so the pad goes right of its gate} -body {
    set groups [list [pad_group g0 g 400 550] [pad_group g1 h 840 990]]
    lassign [otkeep::place_pads $groups [dict create c [cross c 1050]] {} $frame] verdict pads
    list $verdict [dict get [lindex $pads 1] cx] [dict get [lindex $pads 1] bar]
} -result {ok 1475 {840 1475}}

test plan-5.3.1 {with poly on both sides and no room on a bar the group is pushed} -body {
    set groups [list [pad_group g0 g 400 550] [pad_group g1 h 840 990] [pad_group g2 k 1500 1650]]
    lindex [otkeep::place_pads $groups [dict create c [cross c 1050]] {} $frame] 0
} -result push

test plan-5.4 {a pad with room at its gate gets no bar} -body {
    lassign [otkeep::place_pads [list [pad_group g0 g 1000 1150]] [dict create c [cross c 1600]] {} $frame] verdict pads
    list $verdict [dict get [lindex $pads 0] cx] [dict get [lindex $pads 0] bar]
} -result {ok 1075 {}}

test plan-5.5 {a later pad keeps clear of an earlier pad's bar} -body {
    set groups [list [pad_group g0 g 1000 1150] [pad_group g1 h 1700 1850]]
    set crossings [dict create c [cross c 1210] e [cross e 1910]]
    lassign [otkeep::place_pads $groups $crossings {} $frame] verdict pads
    lassign $pads first second
    list $verdict [dict get $first bar] [expr {[dict get $second cx] - 135 >= [lindex [dict get $first bar] 1] + 210}]
} -result {ok {955 1150} 1}

# an input pin's pad keeps its landing clear of other nets' crossings
test plan-5.9 {an input pad keeps 0.43 um from a crossing's via, other pads the li1 space, on either side} -body {
    set pins {A {direction input use signal}}
    set found {}
    foreach x0 {1400 580} {
        foreach net {A g} {
            lassign [otkeep::place_pads [list [pad_group g0 $net 1000 1150]] [dict create c [cross c $x0]] $pins $frame] verdict pads
            lappend found $net [dict get [lindex $pads 0] cx]
        }
    }
    set found
} -result {A 1055 g 1075 A 1095 g 1075}

test plan-5.10 {an input pad's bar does not pass under another net's crossing} -body {
    set pins {A {direction input use signal}}
    set found {}
    foreach net {A g} {
        lassign [otkeep::place_pads [list [pad_group g0 $net 1000 1150]] [dict create c [cross c 700]] $pins $frame] verdict pads
        lappend found $net [dict get [lindex $pads 0] cx] [dict get [lindex $pads 0] bar]
    }
    set found
} -result {A 1215 {1000 1215} g 1125 {}}

test plan-5.11 {an input pin on met1 keeps its pad's landing clear of a crossing's via, as on li1} -body {
    set relaxed [otkeep::load_template [file join $root templates relaxed333.tcl]]
    set pins {A {direction input use signal}}
    lassign [otkeep::place_pads [list [pad_group g0 A 1000 1150]] [dict create c [cross c 1400]] $pins \
        [otkeep::frame $relaxed]] verdict pads
    dict get [lindex $pads 0] cx
} -result 1055

# the steps of the pad placer
test plan-5.12 {a pad's range lies inside a wide group and spans a narrow one} -body {
    list [dict get [otkeep::pad_range [pad_group g0 g 1000 1400]] lo] [dict get [otkeep::pad_range [pad_group g0 g 1000 1400]] hi] \
        [dict get [otkeep::pad_range [pad_group g0 g 1000 1150]] lo] [dict get [otkeep::pad_range [pad_group g0 g 1000 1150]] hi]
} -result {1135 1265 1015 1135}

test plan-5.13 {a pin prefers the site grid only inside its range, other nets the middle} -body {
    list [otkeep::grid_preference A 1135 1265 {A {direction input use signal}} $frame] \
        [otkeep::grid_preference g 1135 1265 {A {direction input use signal}} $frame] \
        [otkeep::grid_preference A 1015 1135 {A {direction input use signal}} $frame]
} -result {1150 1200 1075}

test plan-5.14 {a push clears the furthest blocker owned on the left, whichever is listed first, and is never under 5 nm} -body {
    set forbidden {{100 1300 50} {100 1200 60} {900 1500 1500}}
    list [otkeep::group_push $forbidden 1000 1135] [otkeep::group_push [lreverse $forbidden] 1000 1135] \
        [otkeep::group_push {} 1000 1135]
} -result {165 165 5}

test plan-5.15 {an input pin's centre keeps a via's clearance from crossings, other pads the li1 space} -body {
    list [otkeep::crossing_clear 1] [otkeep::crossing_clear 0] \
        [otkeep::input_landing A {A {direction input use signal}}] \
        [otkeep::input_landing Z {Z {direction output use signal}}]
} -result {345 255 1 0}

# left ends chosen by the cell
test plan-2.2 {a left end named by the cell turns the device} -body {
    set folds {}
    dict for {device info} [dict get $th22r1 devices] {
        dict set folds $device [otkeep::fold $th22r1 $device $hd272]
    }
    set found {}
    foreach left {{} {MPI st}} {
        set cell [dict replace $th22r1 left $left]
        set finger [lindex [otkeep::orient_row $cell $folds p] end]
        lappend found [dict get $finger left] [dict get $finger right]
    }
    set found
} -result {VPWR st st VPWR}

# a long gate lets the pad climb to the tracks of its row
proc long_group {id net rows} {
    set group [dict create id $id net $net x0 1000 x1 3000 columns {1000} first $id fingers {} wide {} wide_n {}]
    set sequences {p {} n {}}
    foreach row $rows {
        dict lappend sequences $row [dict create id $row$id row $row gate $net l 2000 w 420 index 0 device $row$id]
    }
    return [lindex [otkeep::gate_groups $sequences [expr {[llength $rows] == 2 ? [list [list p$id n$id]] : {}}] \
        [dict create p$id 1000 n$id 1000]] 0]
}

test plan-5.6 {a long n gate alone gives a pad that reaches the n tracks over it} -body {
    set group [long_group g Z n]
    lassign [otkeep::place_pads [list $group] {} {} $frame] verdict pads
    set pad [lindex $pads 0]
    list [dict get $group wide_n] [dict get $pad wide] [dict get $pad wide_n] [dict get $pad cx]
} -result {{{1280 2720}} 0 1 2000}

test plan-5.7 {where both rows have a long gate the pad climbs to the p tracks only} -body {
    set group [long_group g Z {p n}]
    lassign [otkeep::place_pads [list $group] {} {} $frame] verdict pads
    set pad [lindex $pads 0]
    list [dict get $pad wide] [dict get $pad wide_n]
} -result {1 0}

test plan-5.8 {a gate 5 nm short of the climbing length gives no climb, one of 560 nm does} -body {
    lmap l {555 560} {
        set sequences [dict create p {} n [list [dict create id n0 row n gate g l $l w 420 index 0 device n0]]]
        dict get [lindex [otkeep::gate_groups $sequences {} {n0 1000}] 0] wide_n
    }
} -result {{} {{1280 1280}}}

# the stages of the plan, each alone
test plan-6.1 {placement gives th22_1 eleven sites and one pad for each gate group} -body {
    set plan [otkeep::plan_placement [otkeep::plan_start $th22 $hd272]]
    list [expr {[dict get $plan width] / 460}] \
        [expr {[llength [dict get $plan pads]] == [llength [dict get $plan groups]]}]
} -result {11 1}

test plan-6.2 {rails and wells span the width, the nwell overhangs it by 0.19 um} -body {
    set plan [dict create template $hd272 width 920 height 2720 shapes {}]
    set shapes [dict get [otkeep::plan_rails_wells $plan] shapes]
    list [lsearch -all -inline -index 0 $shapes metal1] [lsearch -inline -index 0 $shapes nwell]
} -result {{{metal1 0 -240 920 240} {metal1 0 2480 920 2960}} {nwell -190 1305 1110 2910}}

test plan-6.3 {a state node with no li1 of its own has no place for its label} -body {
    set plan [otkeep::plan_placement [otkeep::plan_start $th22 $hd272]]
    dict set plan cell state {nowhere}
    otkeep::plan_labels [otkeep::plan_crossings [otkeep::plan_regions $plan]]
} -returnCodes error -result {net nowhere has no li1 to carry its label}

test plan-6.4 {vias of two nets on neighbouring tracks may not come nearer than 0.43 um} -body {
    set found {}
    foreach x {430 425} {
        lappend found [catch {otkeep::check_vias cell [list [list 1190 0 a] [list 1530 $x b]]}]
        lappend found [catch {otkeep::check_vias cell [list [list 1530 $x b] [list 1190 0 a]]}]
    }
    set found
} -result {0 0 1 1}

test plan-6.5 {the two pads of a net on one track give one segment} -body {
    set pad [dict create net g cx 500 wide 0 wide_n 0]
    set plan [dict create name cell rails {VPWR VGND} crossings {} regions {p {} n {}} template $hd272 \
        pads [list $pad [dict replace $pad cx 1500]]]
    lmap segment [otkeep::net_segments $plan] {list [dict get $segment net] [dict get $segment x0] [dict get $segment x1]}
} -result {{g 355 1645}}

# the sweep: where a finger's diffusion ends on a signal net with a break
# after it, it pairs with the finger of the other row that ends on that net
proc net_finger {id device row gate left right} {
    return [dict create id $id device $device row $row gate $gate l 150 w 420 left $left right $right]
}

test plan-7.1 {an n finger that ends on zn before a break waits for the p finger that ends on zn} -body {
    set sequences [dict create \
        p [list [net_finger p0 P p g zn sp] [net_finger p1 P p g sp zn] [net_finger p2 Q p h q VPWR]] \
        n [list [net_finger n0 N n g sn zn] [net_finger n2 M n h VGND q]]]
    lassign [otkeep::sweep $sequences {} $frame {VPWR VGND}] gx pairs
    set pairs
} -result {{p1 n0} {p2 n2}}

test plan-7.2 {a p finger that ends on zn before a break waits for the n finger that ends on zn} -body {
    set sequences [dict create \
        n [list [net_finger n0 N n g zn sn] [net_finger n1 N n g sn zn] [net_finger n2 Q n h q VGND]] \
        p [list [net_finger p0 P p g sp zn] [net_finger p2 M p h VPWR q]]]
    lassign [otkeep::sweep $sequences {} $frame {VPWR VGND}] gx pairs
    set pairs
} -result {{p0 n1} {p2 n2}}

test plan-7.3 {where the net continues into the next finger, or is a rail, the first fingers pair} -body {
    set found {}
    foreach {net after} {zn zn VGND q} {
        set sequences [dict create \
            p [list [net_finger p0 P p g $net sp] [net_finger p1 P p g sp $net] [net_finger p2 Q p h q VPWR]] \
            n [list [net_finger n0 N n g sn $net] [net_finger n2 M n h $after q]]]
        lassign [otkeep::sweep $sequences {} $frame {VPWR VGND}] gx pairs
        lappend found [lindex $pairs 0]
    }
    set found
} -result {{p0 n0} {p0 n0}}

test plan-7.4 {without that finger in the other row the first fingers pair} -body {
    set sequences [dict create \
        p [list [net_finger p0 P p g sp zn] [net_finger p2 Q p h q VPWR]] \
        n [list [net_finger n0 N n g sn zn] [net_finger n2 M n h VGND q]]]
    lassign [otkeep::sweep $sequences {} $frame {VPWR VGND}] gx pairs
    set pairs
} -result {{p0 n0} {p2 n2}}

# neighbouring gates of one net share a poly bar and a pad
proc column {id net x {l 150}} {
    return [dict create id $id device $id row n gate $net l $l w 420 index 0]
}

proc groups_of {fingers} {
    set gx {}
    foreach {finger x} $fingers {
        dict set gx [dict get $finger id] $x
    }
    set sequences [dict create p {} n [dict keys $fingers]]
    dict set sequences n [lmap {finger x} $fingers {set finger}]
    lmap group [otkeep::gate_groups $sequences {} $gx] {
        list [dict get $group net] [dict get $group x0] [dict get $group x1] [llength [dict get $group wide_n]]
    }
}

test plan-8.1 {a keeper gate and the gate of one net beside it take one group, and its long gate lets the pad climb} -body {
    groups_of [list [column a q 0 2000] 1000 [column b q 0] 3400 [column c z 0] 4000]
} -result {{q 1000 3550 1} {z 4000 4150 0}}

test plan-8.2 {gates of one net with another gate between them stay apart} -body {
    groups_of [list [column a q 0] 1000 [column b z 0] 1500 [column c q 0] 2000]
} -result {{q 1000 1150 0} {z 1500 1650 0} {q 2000 2150 0}}

test plan-8.3 {a long gate of another net that reaches over the gap keeps them apart} -body {
    set sequences [dict create p [list [dict create id p0 device p0 row p gate z l 2000 w 420 index 0]] \
        n [list [column a q 0] [column b q 0]]]
    lmap group [otkeep::gate_groups $sequences {} {a 1000 b 2500 p0 800}] {dict get $group net}
} -result {z q q}

# spokes from a crossing: parts that one track reaches share one
test plan-9.1 {two p regions of a net take one spoke from its crossing, a pad its own} -body {
    set crossing [dict create net t x0 2000 x1 2170 n {x0 1940} p {x0 1940}]
    set region [dict create net t x0 1000 x1 1300 c0 1060 w 1000]
    set plan [dict create name cell rails {VPWR VGND} template $hd272 crossings [dict create t $crossing] \
        pads [list [dict create net t cx 2600 wide 0 wide_n 0]] \
        regions [dict create n {} p [list $region [dict replace $region x0 3000 c0 3060]]]]
    lmap segment [otkeep::net_segments $plan] {list [dict get $segment x0] [dict get $segment x1] [dict get $segment reach]}
} -result {{1940 2745 {cross pad}} {1000 3290 {cross p p}}}

test plan-9.2 {vias of one net keep the mcon space: 0.36 um apart they pass, 5 nm nearer they do not} -body {
    set found {}
    foreach dy {360 355} {
        lappend found [catch {otkeep::check_vias cell [list [list 1870 2480 t] [list [expr {1870 + $dy}] 2480 t]]}]
        lappend found [catch {otkeep::check_vias cell [list [list [expr {1870 + $dy}] 2480 t] [list 1870 2480 t]]}]
    }
    set found
} -result {0 0 1 1}

test plan-9.3 {the message of crowded vias of one net names the net} -body {
    otkeep::check_vias drlatr_1 [list [list 1870 2480 t_zn] [list 2210 2480 t_zn]]
} -returnCodes error -result {cell drlatr_1: vias of t_zn at x 2.480 and 2.480 um crowd each other on neighbouring tracks}

# drlatr_1: two rails and the NOR between them in the listed tracks
test plan-10.1 {drlatr_1 takes 32 sites, its state nodes cross at the stack ends and its keeper gates share a pad with the NOR} -body {
    set drlatr [otkeep::load_cell [file join $root cells drlatr_1.tcl]]
    set plan [otkeep::plan_placement [otkeep::plan_start $drlatr $hd272]]
    set pads {}
    foreach pad [dict get $plan pads] {
        dict incr pads [dict get $pad net]
    }
    list [expr {[dict get $plan width] / 460}] [lsort [dict keys [dict get $plan crossings]]] \
        [dict get $pads t_q] [dict get $pads f_q] [dict get $pads ki] [dict get $pads RESET_B]
} -result {32 {f_q f_zn ko t_q t_zn} 1 1 2 2}

# the source template: taps in the cell and pins on met1
set relaxed [otkeep::load_template [file join $root templates relaxed333.tcl]]
proc library_names {} {
    global root
    lmap path [lsort [glob -directory [file join $root cells] *.tcl]] {file rootname [file tail $path]}
}

test plan-9.1 {the tap column takes the left end of a relaxed333 cell, and none of an hd272 cell} -body {
    set frame_r [otkeep::frame $relaxed]
    list [dict get $frame_r left] [dict get $frame_r tap] [dict get $frame left] [dict get $frame tap]
} -result {815 {x0 135 x1 545 boundary 670} 135 {}}

test plan-9.2 {an n tap tops the p row and a p tap ends the n row, each strapped to its rail in li1} -body {
    set frame_r [otkeep::frame $relaxed]
    otkeep::tap_shapes [dict get $frame_r tap] $frame_r 3330
} -result {{nsubdiff 135 2735 545 3145} {nsubdiffcont 255 2855 425 3025} {locali 255 2775 425 3330} {psubdiff 135 235 545 645} {psubdiffcont 255 355 425 525} {locali 255 0 425 605}}

test plan-9.3 {each row's implant stops at the tap column, which takes the other one} -body {
    set plan [dict create template $relaxed width 2400 height 3330 shapes {}]
    set hints [dict get [otkeep::plan_rails_wells $plan] hints]
    list [dict get $hints NSDM] [dict get $hints PSDM]
} -result {{670 -190 2400 1325 0 1665 670 3520} {670 1665 2400 3520 0 -190 670 1325}}

test plan-9.4 {every cell's first diffusion in relaxed333 clears the tap column} -body {
    set found {}
    foreach name [library_names] {
        set plan [otkeep::plan_stages [otkeep::load_cell [file join $root cells $name.tcl]] $relaxed tracks]
        set first [tcl::mathfunc::min {*}[lmap f [dict get $plan fingers] {dict get $f gx}]]
        lappend found [expr {$first - 290 >= 815}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test plan-9.5 {in relaxed333 each signal pin is labelled on met1, the supplies on the rails, and the wells not at all} -body {
    set found {}
    foreach name [library_names] {
        set plan [otkeep::plan [otkeep::load_cell [file join $root cells $name.tcl]] $relaxed]
        set layers {}
        foreach label [dict get $plan labels] {
            if {[dict get $label port] > 0} {
                dict lappend layers [lindex [dict get $label box] 0] [dict get $label text]
            }
        }
        lappend found [dict keys $layers] [lsearch -all -inline [dict get $layers metal1] V*]
    }
    lsort -unique $found
} -result {{VGND VPWR} metal1}

test plan-9.6 {every met1 pin keeps the met1 space from other nets' met1 and from the rails} -body {
    set found {}
    foreach name [library_names] {
        set plan [otkeep::plan_stages [otkeep::load_cell [file join $root cells $name.tcl]] $relaxed tracks]
        set taken [concat [dict get $plan wires] [list [list "" metal1 0 -240 [dict get $plan width] 240] \
            [list "" metal1 0 3090 [dict get $plan width] 3570]]]
        dict for {pin box} [dict get $plan pin_boxes] {
            if {![otkeep::met1_free [lrange $box 1 end] $pin $taken 140]} {
                lappend found "$name $pin"
            }
        }
    }
    set found
} -result {}

test plan-9.7 {met1 the space away from another net is free, 5 nm nearer it is not, and the own net never blocks} -body {
    set taken {{B metal1 0 0 100 100} {A metal1 0 0 1000 1000}}
    list [otkeep::met1_free {240 0 500 100} A $taken 140] [otkeep::met1_free {235 0 500 100} A $taken 140] \
        [otkeep::met1_free {0 235 100 500} A [lreverse $taken] 140]
} -result {1 0 0}

test plan-9.8 {a pin with no free place for its met1 pad stops the plan with its name} -body {
    set plan [otkeep::plan_stages $th22 $relaxed tracks]
    otkeep::met1_pins $plan [list [list other metal1 -1000 -1000 20000 5000]] {}
} -returnCodes error -result {cell th22_1: pin A finds no place for its met1 pin in template relaxed333}

test plan-9.10 {a stage that the plan does not have fails} -body {
    otkeep::plan_stages $th22 $relaxed taps
} -returnCodes error -result {no plan stage 'taps' (the stages are placement, fingers, pads, regions, crossings, tracks, rails_wells, labels)}

test plan-9.9 {no cell has an nfet finger under 0.42 um in relaxed333, which has no marker} -body {
    set narrow {}
    foreach name [library_names] {
        set plan [otkeep::plan_stages [otkeep::load_cell [file join $root cells $name.tcl]] $relaxed tracks]
        foreach finger [dict get $plan fingers] {
            if {[dict get $finger w] < 420} {
                lappend narrow "$name [dict get $finger id]"
            }
        }
    }
    set narrow
} -result {}

# channel nets: li1 on the channel's track between their diffusion regions
proc channel_region {row net c0 args} {
    set strips [list [list $c0 [expr {$c0 + 170}]]]
    foreach x $args {
        lappend strips [list $x [expr {$x + 170}]]
    }
    return [dict create row $row net $net c0 $c0 strips $strips]
}

test plan-11.1 {a wire joins each two neighbouring regions from the last contact of one to the first of the next, in any order} -body {
    set cell {name c channel {sx}}
    set found {}
    foreach n [list [list [channel_region n sx 3000] [channel_region n q 2000] [channel_region n sx 1000 1500]] \
            [list [channel_region n sx 1000 1500] [channel_region n sx 3000]]] {
        set wires [otkeep::channel_wires $cell [dict create p {} n $n] {}]
        lappend found [lmap wire $wires {list [dict get $wire x0] [dict get $wire x1]}]
    }
    set found
} -result {{{1500 3170}} {{1500 3170}}}

test plan-11.2 {three regions take two wires, and a cell without channel nets none} -body {
    set n [list [channel_region n sx 1000] [channel_region n sx 2000] [channel_region n sx 4000]]
    list [lmap wire [otkeep::channel_wires {name c channel {sx}} [dict create p {} n $n] {}] {list [dict get $wire x0] [dict get $wire x1]}] \
        [otkeep::channel_wires {name c} [dict create p {} n $n] {}]
} -result {{{1000 2170} {2000 4170}} {}}

test plan-11.3 {a channel net with one region, or with a crossing, fails} -body {
    set found {}
    catch {otkeep::channel_wires {name c channel {sx}} [dict create p {} n [list [channel_region n sx 1000]]] {}} message
    lappend found $message
    catch {otkeep::channel_wires {name c channel {sx}} [dict create p [list [channel_region p sx 1000]] n [list [channel_region n sx 1000]]] \
        [dict create sx [cross sx 1000]]} message
    lappend found $message
} -result {{cell c: channel net sx has 1 diffusion region, and a channel wire joins two or more} {cell c: channel net sx has n and p diffusions that meet in a crossing}}

test plan-11.4 {a pad keeps the li1 space from a channel wire: 255 nm from its end it sits at its gate, 5 nm nearer it moves} -body {
    set found {}
    foreach x1 {820 825} {
        set wire [dict create net sx x0 200 x1 $x1]
        lassign [otkeep::place_pads [list [pad_group g0 g 1000 1150]] {} {} $frame [list $wire]] verdict pads
        lappend found [dict get [lindex $pads 0] cx]
    }
    set found
} -result {1075 1080}

test plan-11.5 {th24_1 takes 28 sites, its sx runs in the channel's li1 and takes no met1, and each pad keeps clear of it} -body {
    set cell [otkeep::load_cell [file join $root cells th24_1.tcl]]
    set plan [otkeep::plan_stages $cell $hd272 tracks]
    set nets [lsort -unique [lmap segment [dict get $plan segments] {dict get $segment net}]]
    set clear 1
    foreach wire [dict get $plan channel] {
        foreach pad [dict get $plan pads] {
            set cx [dict get $pad cx]
            if {$cx + 85 + 170 > [dict get $wire x0] && $cx - 85 - 170 < [dict get $wire x1]} {
                set clear 0
            }
        }
    }
    list [expr {[dict get $plan width] / 460}] [llength [dict get $plan channel]] [expr {"sx" in $nets}] $clear
} -result {28 2 0 1}

test plan-11.7 {channel wires of two nets 170 nm apart pass, 5 nm nearer they stop the plan, in either order} -body {
    set cell [otkeep::load_cell [file join $root cells th24_1.tcl]]
    set plan [otkeep::plan_stages $cell $hd272 crossings]
    dict set plan crossings {}
    set found {}
    foreach gap {170 165} {
        set first [dict create net sx x0 1000 x1 2000 risers {}]
        set second [dict create net sy x0 [expr {2000 + $gap}] x1 3000 risers {}]
        foreach wires [list [list $first $second] [list $second $first]] {
            dict set plan channel $wires
            lappend found [catch {otkeep::channel_shapes $plan} message]
        }
    }
    list $found $message
} -result {{0 0 1 1} {cell th24_1: the channel wires of sy and sx come within the li1 space of each other}}

test plan-11.8 {a riser from a region that the plan does not have stops the plan} -body {
    set cell [otkeep::load_cell [file join $root cells th24_1.tcl]]
    set plan [otkeep::plan_stages $cell $hd272 crossings]
    set wire [lindex [dict get $plan channel] 0]
    lassign [lindex [dict get $wire risers] 0] placed strip
    dict set placed c0 5
    dict set wire risers [list [list $placed $strip]]
    dict set plan channel [list $wire]
    otkeep::channel_shapes $plan
} -returnCodes error -result {cell th24_1: the channel wire of sx rises from a n region at x 0.005 um that the plan does not have}

test plan-11.6 {a channel wire within the li1 space of another net's crossing stops the plan} -body {
    set cell [otkeep::load_cell [file join $root cells th24_1.tcl]]
    set plan [otkeep::plan_stages $cell $hd272 crossings]
    set wire [lindex [dict get $plan channel] 0]
    set crossing [lindex [dict values [dict get $plan crossings]] 0]
    dict set wire x1 [expr {[dict get $crossing x0] - 165}]
    dict set wire x0 [expr {[dict get $wire x1] - 500}]
    dict set plan channel [list $wire]
    otkeep::channel_shapes $plan
} -returnCodes error -match glob -result {cell th24_1: the channel wire of sx comes within the li1 space of the crossing of *}

cleanupTests

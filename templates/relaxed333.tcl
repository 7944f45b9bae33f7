# relaxed source row, 3.33 um
#
# The project's own row for the source emission. Taps sit inside each cell at
# its left end, so no tap cells are placed between cells of this row, and the
# wells are joined to the rails there. The row has no standard-cell marker, so
# no nfet finger is narrower than nfet_01v8's 0.42 um. Signal pins are met1
# pads over the channel, on the 0.37 um pin tracks where a pad's range allows.
return {
    name relaxed333
    height 3.33
    site {name otkeep_relaxed width 0.48 own 1}
    rails {layer met1 width 0.48 li_half 0.085 mcon_pitch 0.48 mcon_offset 0.24}
    pins {layer met1 pitch 0.37 offset 0.185}
    nwell {y0 1.665 y1 3.52 overhang 0.19}
    pwell {y0 -0.085 y1 1.325}
    implants {
        nsdm {-0.19 1.325}
        psdm {1.665 3.52}
        hvtp {1.665 3.33}
        npc {1.225 1.755}
    }
    rows {
        n {y0 0.235 y1 1.135 finger_max 0.90 finger_min 0.42 finger_preferred 0.42 align center}
        p {y0 1.845 y1 3.145 finger_max 1.30 finger_min 0.42 finger_preferred 0.42 align center}
    }
    channel {y0 1.135 y1 1.845 pad_y 1.49}
    marker {}
    taps {policy in_cell side left}
    edge 0.135
    tracks {
        {name ch_li  layer li1  y 1.49  reach {pad cross}}
        {name m1_055 layer met1 y 0.555 reach {n cross wide_n}}
        {name m1_092 layer met1 y 0.925 reach {n cross}}
        {name m1_149 layer met1 y 1.49  reach {pad cross}}
        {name m1_223 layer met1 y 2.23  reach {p cross wide}}
        {name m1_260 layer met1 y 2.60  reach {p cross wide}}
        {name m1_186 layer met1 y 1.86  reach {pad} via_y 1.49}
    }
    gencell {
        n {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0}
        p {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0}
        li_rail_space 0.17
    }
}

# Dual-rail half-latch with ki and ko and an active-low reset to NULL
#
# Each rail is th22r0_1's circuit: a C-element of its data input and ki with
# a cross-coupled keeper on its state node and RESET_B, which pulls the
# state node high and cuts the set stack. ko is a NOR of the two rail
# outputs, sized as sky130_fd_sc_hd__nor2_1, so that it is 1 at NULL and 0
# at DATA. It is not taken from the state nodes, which are the inverted
# rails (library manual, Cell descriptions, drlatr_1).
#
# The true rail is drawn on the left, mirrored, and the false rail on the
# right, with the NOR between the two output inverters that drive it.
return {
    name drlatr_1
    pins {
        t_d     {direction input use signal}
        f_d     {direction input use signal}
        ki      {direction input use signal}
        RESET_B {direction input use signal}
        t_q     {direction output use signal}
        f_q     {direction output use signal}
        ko      {direction output use signal}
        VPWR    {direction inout use power}
        VGND    {direction inout use ground}
        VPB     {direction inout use nwell}
        VNB     {direction inout use pwell}
    }
    state {t_zn f_zn}
    function {
        t_q {set {t_d & ki & RESET_B} hold1 {(t_d | ki) & RESET_B} legal {!(t_d & f_d)}}
        f_q {set {f_d & ki & RESET_B} hold1 {(f_d | ki) & RESET_B} legal {!(t_d & f_d)}}
        ko  {set {!(t_q | f_q)} hold1 0}
    }
    devices {
        MNTD {type sky130_fd_pr__nfet_01v8     d t_sr g t_d     s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MNTR {type sky130_fd_pr__nfet_01v8     d t_sn g RESET_B s t_sr b VNB w 0.64 l 0.15 nf 1 role reset_input}
        MNTI {type sky130_fd_pr__nfet_01v8     d t_zn g ki      s t_sn b VNB w 0.64 l 0.15 nf 1 role set}
        MPTR {type sky130_fd_pr__pfet_01v8_hvt d t_zn g RESET_B s VPWR b VPB w 1.00 l 0.15 nf 1 role reset_input}
        MPTD {type sky130_fd_pr__pfet_01v8_hvt d t_sp g t_d     s VPWR b VPB w 2.00 l 0.15 nf 2 role reset}
        MPTI {type sky130_fd_pr__pfet_01v8_hvt d t_zn g ki      s t_sp b VPB w 2.00 l 0.15 nf 2 role reset}
        MNTO {type sky130_fd_pr__nfet_01v8     d t_q  g t_zn    s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPTO {type sky130_fd_pr__pfet_01v8_hvt d t_q  g t_zn    s VPWR b VPB w 1.00 l 0.15 nf 1 role output}
        MNTK {type sky130_fd_pr__nfet_01v8     d t_zn g t_q     s VGND b VNB w 0.42 l 2.00 nf 1 role keeper}
        MPTK {type sky130_fd_pr__pfet_01v8_hvt d t_zn g t_q     s VPWR b VPB w 0.42 l 2.00 nf 1 role keeper}
        MNQT {type sky130_fd_pr__nfet_01v8     d ko   g t_q     s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPQT {type sky130_fd_pr__pfet_01v8_hvt d ko   g t_q     s ko_p b VPB w 1.00 l 0.15 nf 1 role output}
        MNQF {type sky130_fd_pr__nfet_01v8     d ko   g f_q     s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPQF {type sky130_fd_pr__pfet_01v8_hvt d ko_p g f_q     s VPWR b VPB w 1.00 l 0.15 nf 1 role output}
        MNFK {type sky130_fd_pr__nfet_01v8     d f_zn g f_q     s VGND b VNB w 0.42 l 2.00 nf 1 role keeper}
        MPFK {type sky130_fd_pr__pfet_01v8_hvt d f_zn g f_q     s VPWR b VPB w 0.42 l 2.00 nf 1 role keeper}
        MNFO {type sky130_fd_pr__nfet_01v8     d f_q  g f_zn    s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPFO {type sky130_fd_pr__pfet_01v8_hvt d f_q  g f_zn    s VPWR b VPB w 1.00 l 0.15 nf 1 role output}
        MNFD {type sky130_fd_pr__nfet_01v8     d f_sr g f_d     s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MNFR {type sky130_fd_pr__nfet_01v8     d f_sn g RESET_B s f_sr b VNB w 0.64 l 0.15 nf 1 role reset_input}
        MNFI {type sky130_fd_pr__nfet_01v8     d f_zn g ki      s f_sn b VNB w 0.64 l 0.15 nf 1 role set}
        MPFR {type sky130_fd_pr__pfet_01v8_hvt d f_zn g RESET_B s VPWR b VPB w 1.00 l 0.15 nf 1 role reset_input}
        MPFD {type sky130_fd_pr__pfet_01v8_hvt d f_sp g f_d     s VPWR b VPB w 2.00 l 0.15 nf 2 role reset}
        MPFI {type sky130_fd_pr__pfet_01v8_hvt d f_zn g ki      s f_sp b VPB w 2.00 l 0.15 nf 2 role reset}
    }
    columns {
        p {MPTD MPTR MPTI MPTO MPTK MPQT MPQF MPFK MPFO MPFI MPFR MPFD}
        n {MNTD MNTR MNTI MNTO MNTK MNQT MNQF MNFK MNFO MNFI MNFR MNFD}
    }
    left {
        MNTO VGND MPTO VPWR MNTK t_zn MPTK t_zn MNQT ko MPQT ko MNQF VGND
        MNFK VGND MNFO f_q MPFO f_q
    }
}

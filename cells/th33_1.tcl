# Three-input C-element with a cross-coupled keeper on zn
#
# The set stack is three nfets high and the NULL-going stack three pfets
# high. The pfets are 3.0 um in three fingers, as in th22r1_1, whose stack
# of the same height took the keeper of the keeper study's reset cells, a
# 0.42/1.8 um nfet and a 0.42/0.3 um pfet (library manual, Cell
# descriptions, th33_1). The columns run from the output to the stacks, with
# C's devices at zn.
return {
    name th33_1
    pins {
        A    {direction input use signal}
        B    {direction input use signal}
        C    {direction input use signal}
        Z    {direction output use signal}
        VPWR {direction inout use power}
        VGND {direction inout use ground}
        VPB  {direction inout use nwell}
        VNB  {direction inout use pwell}
    }
    state {zn}
    function {
        Z {set {A & B & C} hold1 {A | B | C}}
    }
    devices {
        MNA {type sky130_fd_pr__nfet_01v8     d s1 g A  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MNB {type sky130_fd_pr__nfet_01v8     d s2 g B  s s1   b VNB w 0.64 l 0.15 nf 1 role set}
        MNC {type sky130_fd_pr__nfet_01v8     d zn g C  s s2   b VNB w 0.64 l 0.15 nf 1 role set}
        MPA {type sky130_fd_pr__pfet_01v8_hvt d p1 g A  s VPWR b VPB w 3.00 l 0.15 nf 3 role reset}
        MPB {type sky130_fd_pr__pfet_01v8_hvt d p2 g B  s p1   b VPB w 3.00 l 0.15 nf 3 role reset}
        MPC {type sky130_fd_pr__pfet_01v8_hvt d zn g C  s p2   b VPB w 3.00 l 0.15 nf 3 role reset}
        MNO {type sky130_fd_pr__nfet_01v8     d Z  g zn s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPO {type sky130_fd_pr__pfet_01v8_hvt d Z  g zn s VPWR b VPB w 1.00 l 0.15 nf 1 role output}
        MNK {type sky130_fd_pr__nfet_01v8     d zn g Z  s VGND b VNB w 0.42 l 1.80 nf 1 role keeper}
        MPK {type sky130_fd_pr__pfet_01v8_hvt d zn g Z  s VPWR b VPB w 0.42 l 0.30 nf 1 role keeper}
    }
    columns {
        p {MPO MPK MPC MPB MPA}
        n {MNO MNK MNC MNB MNA}
    }
}

# Two-of-four threshold gate with a cross-coupled keeper on zn
#
# The set network is (A|B)&(C|D) | A&B | C&D: the parallel pair of A and B
# joins zn to sx, the pair of C and D joins sx to VGND, and the two series
# branches have B and D at zn. The NULL-going stack is four 4.0 um hvt pfets,
# A at zn, each in five 0.8 um fingers (fold odd), so that the stack's
# diffusion runs on from zn to VPWR, with a 0.42/2.0 um keeper nfet, a
# 0.42/0.3 um keeper pfet and an output pfet of two fingers. With 5.0 um
# pfets and the 0.42/1.4 um keeper the charge of the stack's inner nodes
# flipped zn when the pfet at zn turned on with another input still high
# (library manual, Cell descriptions, th24_1).
#
# Each input's nfets sit under its own pfets, so that one poly bar joins
# them. align puts them under the fingers that leave each input's pad a place
# clear of the wires: zn on the n track, and sx, which every input touches, on
# the channel's li1 (channel), where its diffusion does not join it under the
# pads of B and C.
return {
    name th24_1
    pins {
        A    {direction input use signal}
        B    {direction input use signal}
        C    {direction input use signal}
        D    {direction input use signal}
        Z    {direction output use signal}
        VPWR {direction inout use power}
        VGND {direction inout use ground}
        VPB  {direction inout use nwell}
        VNB  {direction inout use pwell}
    }
    state {zn}
    function {
        Z {set {A & B | A & C | A & D | B & C | B & D | C & D} hold1 {A | B | C | D}}
    }
    devices {
        MNA1 {type sky130_fd_pr__nfet_01v8     d zn  g A  s sx   b VNB w 0.64 l 0.15 nf 1 role set}
        MNB1 {type sky130_fd_pr__nfet_01v8     d zn  g B  s sx   b VNB w 0.64 l 0.15 nf 1 role set}
        MNC1 {type sky130_fd_pr__nfet_01v8     d sx  g C  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MND1 {type sky130_fd_pr__nfet_01v8     d sx  g D  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MNB2 {type sky130_fd_pr__nfet_01v8     d zn  g B  s sab  b VNB w 0.64 l 0.15 nf 1 role set}
        MNA2 {type sky130_fd_pr__nfet_01v8     d sab g A  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MND2 {type sky130_fd_pr__nfet_01v8     d zn  g D  s scd  b VNB w 0.64 l 0.15 nf 1 role set}
        MNC2 {type sky130_fd_pr__nfet_01v8     d scd g C  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MPA  {type sky130_fd_pr__pfet_01v8_hvt d zn  g A  s p1   b VPB w 4.00 l 0.15 nf 5 role reset fold odd}
        MPB  {type sky130_fd_pr__pfet_01v8_hvt d p1  g B  s p2   b VPB w 4.00 l 0.15 nf 5 role reset fold odd}
        MPC  {type sky130_fd_pr__pfet_01v8_hvt d p2  g C  s p3   b VPB w 4.00 l 0.15 nf 5 role reset fold odd}
        MPD  {type sky130_fd_pr__pfet_01v8_hvt d p3  g D  s VPWR b VPB w 4.00 l 0.15 nf 5 role reset fold odd}
        MNO  {type sky130_fd_pr__nfet_01v8     d Z   g zn s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPO  {type sky130_fd_pr__pfet_01v8_hvt d Z   g zn s VPWR b VPB w 2.00 l 0.15 nf 2 role output}
        MNK  {type sky130_fd_pr__nfet_01v8     d zn  g Z  s VGND b VNB w 0.42 l 2.00 nf 1 role keeper}
        MPK  {type sky130_fd_pr__pfet_01v8_hvt d zn  g Z  s VPWR b VPB w 0.42 l 0.30 nf 1 role keeper}
    }
    columns {
        p {MPO MPK MPA MPB MPC MPD}
        n {MNO MNK MNA1 MNA2 MNB2 MNB1 MNC1 MNC2 MND2 MND1}
    }
    left {MPO Z MNA1 zn MNA2 VGND MNB2 sab MNB1 zn MNC1 sx MNC2 VGND MND2 scd MND1 sx}
    align {MNA1 MPA.1 MNA2 MPA.4 MNC1 MPC.2 MND1 MPD.3}
    channel {sx}
}

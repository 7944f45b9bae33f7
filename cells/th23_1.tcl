# 2-of-3 threshold gate with a cross-coupled keeper on zn
#
# The set network is three branches of two nfets, one per input pair, which
# lay out in one run of diffusion. The NULL-going stack is three 3.0 um hvt
# pfets, C next to VPWR. The keeper nfet is th22_1's 0.42/2.0, and the keeper
# pfet is 0.42/0.15: it only fights the set network, and its short gate takes
# load off Z. On the CDL schematic at ss, 1.60 V, -40 C the slowest set took
# 0.417 ns and the slowest reset 0.446 ns (library manual, Cell descriptions,
# th23_1).
return {
    name th23_1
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
        Z {set {A & B | B & C | A & C} hold1 {A | B | C}}
    }
    devices {
        MNAB {type sky130_fd_pr__nfet_01v8     d zn  g A  s sab  b VNB w 0.64 l 0.15 nf 1 role set}
        MNBA {type sky130_fd_pr__nfet_01v8     d sab g B  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MNBC {type sky130_fd_pr__nfet_01v8     d sbc g B  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MNCB {type sky130_fd_pr__nfet_01v8     d zn  g C  s sbc  b VNB w 0.64 l 0.15 nf 1 role set}
        MNCA {type sky130_fd_pr__nfet_01v8     d zn  g C  s sca  b VNB w 0.64 l 0.15 nf 1 role set}
        MNAC {type sky130_fd_pr__nfet_01v8     d sca g A  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MPA  {type sky130_fd_pr__pfet_01v8_hvt d zn  g A  s sp   b VPB w 3.00 l 0.15 nf 3 role reset}
        MPB  {type sky130_fd_pr__pfet_01v8_hvt d sp  g B  s sq   b VPB w 3.00 l 0.15 nf 3 role reset}
        MPC  {type sky130_fd_pr__pfet_01v8_hvt d sq  g C  s VPWR b VPB w 3.00 l 0.15 nf 3 role reset}
        MNO  {type sky130_fd_pr__nfet_01v8     d Z   g zn s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPO  {type sky130_fd_pr__pfet_01v8_hvt d Z   g zn s VPWR b VPB w 1.00 l 0.15 nf 1 role output}
        MNK  {type sky130_fd_pr__nfet_01v8     d zn  g Z  s VGND b VNB w 0.42 l 2.00 nf 1 role keeper}
        MPK  {type sky130_fd_pr__pfet_01v8_hvt d zn  g Z  s VPWR b VPB w 0.42 l 0.15 nf 1 role keeper}
    }
    columns {
        p {MPO MPK MPA MPB MPC}
        n {MNO MNK MNAB MNBA MNBC MNCB MNCA MNAC}
    }
}

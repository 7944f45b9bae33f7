# C-element with a cross-coupled keeper on zn
#
# The reset pfets are 1.5 um each against a 0.42/2.0 keeper. In the
# specification calibration runs this pair switched in 0.40 ns (set) and
# 0.43 ns (reset) at ss, 1.60 V, -40 C, about half the 0.8 ns limit, which leaves
# room for the layout parasitics.
return {
    name th22_1
    pins {
        A    {direction input use signal}
        B    {direction input use signal}
        Z    {direction output use signal}
        VPWR {direction inout use power}
        VGND {direction inout use ground}
        VPB  {direction inout use nwell}
        VNB  {direction inout use pwell}
    }
    state {zn}
    function {
        Z {set {A & B} hold1 {A | B}}
    }
    devices {
        MNA {type sky130_fd_pr__nfet_01v8     d sn g A  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MNB {type sky130_fd_pr__nfet_01v8     d zn g B  s sn   b VNB w 0.64 l 0.15 nf 1 role set}
        MPA {type sky130_fd_pr__pfet_01v8_hvt d sp g A  s VPWR b VPB w 1.50 l 0.15 nf 2 role reset}
        MPB {type sky130_fd_pr__pfet_01v8_hvt d zn g B  s sp   b VPB w 1.50 l 0.15 nf 2 role reset}
        MNO {type sky130_fd_pr__nfet_01v8     d Z  g zn s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPO {type sky130_fd_pr__pfet_01v8_hvt d Z  g zn s VPWR b VPB w 1.00 l 0.15 nf 1 role output}
        MNK {type sky130_fd_pr__nfet_01v8     d zn g Z  s VGND b VNB w 0.42 l 2.00 nf 1 role keeper}
        MPK {type sky130_fd_pr__pfet_01v8_hvt d zn g Z  s VPWR b VPB w 0.42 l 2.00 nf 1 role keeper}
    }
    columns {
        p {MPO MPK MPB MPA}
        n {MNO MNK MNB MNA}
    }
}

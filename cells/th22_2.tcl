# C-element of drive 2: th22_1 with an output inverter of twice the width
#
# The NULL-going pfets and the keeper are th22_1's, from the keeper study.
# The output inverter is two fingers of 0.65 um and of 1.0 um, so that the
# cell drives the 20 fF at which the specification judges a cell of drive 2
# (library manual, Cell descriptions, th22_2).
return {
    name th22_2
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
        MPA {type sky130_fd_pr__pfet_01v8_hvt d sp g A  s VPWR b VPB w 2.00 l 0.15 nf 2 role reset}
        MPB {type sky130_fd_pr__pfet_01v8_hvt d zn g B  s sp   b VPB w 2.00 l 0.15 nf 2 role reset}
        MNO {type sky130_fd_pr__nfet_01v8     d Z  g zn s VGND b VNB w 1.30 l 0.15 nf 2 role output}
        MPO {type sky130_fd_pr__pfet_01v8_hvt d Z  g zn s VPWR b VPB w 2.00 l 0.15 nf 2 role output}
        MNK {type sky130_fd_pr__nfet_01v8     d zn g Z  s VGND b VNB w 0.42 l 1.40 nf 1 role keeper}
        MPK {type sky130_fd_pr__pfet_01v8_hvt d zn g Z  s VPWR b VPB w 0.42 l 0.30 nf 1 role keeper}
    }
    columns {
        p {MPA MPB MPK MPO}
        n {MNA MNB MNK MNO}
    }
}

# C-element with a cross-coupled keeper on zn
#
# Sizes from the keeper study (library manual, Cell descriptions, Keeper
# study): the keeper nfet is 0.42/1.4 um, the longest that keeps the cell at
# 11 sites, and the reset pfets 2.0 um each, two 1.0 um fingers, to overpower
# it; the keeper pfet, which only fights the set stack, is 0.42/0.3 um. At
# all eight corners of the corners limits, after extraction, the slowest
# overpower case took 0.522 ns (ss). The columns run from the stacks to the
# output, which the shorter keeper lets fit one site narrower.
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
        MPA {type sky130_fd_pr__pfet_01v8_hvt d sp g A  s VPWR b VPB w 2.00 l 0.15 nf 2 role reset}
        MPB {type sky130_fd_pr__pfet_01v8_hvt d zn g B  s sp   b VPB w 2.00 l 0.15 nf 2 role reset}
        MNO {type sky130_fd_pr__nfet_01v8     d Z  g zn s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPO {type sky130_fd_pr__pfet_01v8_hvt d Z  g zn s VPWR b VPB w 1.00 l 0.15 nf 1 role output}
        MNK {type sky130_fd_pr__nfet_01v8     d zn g Z  s VGND b VNB w 0.42 l 1.40 nf 1 role keeper}
        MPK {type sky130_fd_pr__pfet_01v8_hvt d zn g Z  s VPWR b VPB w 0.42 l 0.30 nf 1 role keeper}
    }
    columns {
        p {MPA MPB MPK MPO}
        n {MNA MNB MNK MNO}
    }
}

# C-element with a cross-coupled keeper on zn and an active-low reset of Z to 0
#
# RESET_B low turns MPR on, which pulls zn high, and turns MNR off, which
# cuts the set stack, so that the reset fights only the keeper nfet. The
# keeper pfet is th22_1's 0.42/0.3 um, and the keeper nfet 0.42/1.8 um, the
# longest that keeps the 12 sites that the shorter keeper gives (library
# manual, Cell descriptions, Keeper study). The NULL-going pfets are 2.0 um,
# two 1.0 um fingers: on the CDL schematic at ss, 1.60 V, -40 C, with the
# first keeper of 0.42/2.0 um, the slowest overpower case took 0.453 ns
# against 0.512 ns at 1.5 um (library manual, Cell descriptions, Reset cells).
return {
    name th22r0_1
    pins {
        A       {direction input use signal}
        B       {direction input use signal}
        RESET_B {direction input use signal}
        Z       {direction output use signal}
        VPWR    {direction inout use power}
        VGND    {direction inout use ground}
        VPB     {direction inout use nwell}
        VNB     {direction inout use pwell}
    }
    state {zn}
    function {
        Z {set {A & B & RESET_B} hold1 {(A | B) & RESET_B}}
    }
    devices {
        MNA {type sky130_fd_pr__nfet_01v8     d sr g A  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MNR {type sky130_fd_pr__nfet_01v8     d sn g RESET_B s sr b VNB w 0.64 l 0.15 nf 1 role reset_input}
        MNB {type sky130_fd_pr__nfet_01v8     d zn g B  s sn   b VNB w 0.64 l 0.15 nf 1 role set}
        MPR {type sky130_fd_pr__pfet_01v8_hvt d zn g RESET_B s VPWR b VPB w 1.00 l 0.15 nf 1 role reset_input}
        MPA {type sky130_fd_pr__pfet_01v8_hvt d sp g A  s VPWR b VPB w 2.00 l 0.15 nf 2 role reset}
        MPB {type sky130_fd_pr__pfet_01v8_hvt d zn g B  s sp   b VPB w 2.00 l 0.15 nf 2 role reset}
        MNO {type sky130_fd_pr__nfet_01v8     d Z  g zn s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPO {type sky130_fd_pr__pfet_01v8_hvt d Z  g zn s VPWR b VPB w 1.00 l 0.15 nf 1 role output}
        MNK {type sky130_fd_pr__nfet_01v8     d zn g Z  s VGND b VNB w 0.42 l 1.80 nf 1 role keeper}
        MPK {type sky130_fd_pr__pfet_01v8_hvt d zn g Z  s VPWR b VPB w 0.42 l 0.30 nf 1 role keeper}
    }
    columns {
        p {MPO MPK MPB MPR MPA}
        n {MNO MNK MNB MNR MNA}
    }
}

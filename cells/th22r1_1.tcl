# C-element with a cross-coupled keeper on zn and an active-low set of Z to 1
#
# SET_B is inverted to st. st high turns MNS on, which pulls zn low, and
# turns MPS off, which cuts the NULL-going stack, so that the set fights only
# the keeper pfet. The keeper pfet is th22_1's 0.42/0.3 um, and the keeper
# nfet 0.42/1.8 um, the longest that keeps the 18 sites that the shorter
# keeper gives (library manual, Cell descriptions, Keeper study). The
# NULL-going stack is three pfets high, each 3.0 um in three 1.0 um fingers:
# on the CDL schematic at ss, 1.60 V, -40 C, with the first keeper of
# 0.42/2.0 um, the slowest overpower case took 0.519 ns, against 0.699 ns with
# 2.0 um pfets (library manual, Cell descriptions, Reset cells).
#
# The SET_B inverter turns its st drain to the left, toward the st gates, so
# that the st wire does not pass over the SET_B pad, which then sits right of
# its gate. The break that this leaves in the p diffusion costs one site.
return {
    name th22r1_1
    pins {
        A     {direction input use signal}
        B     {direction input use signal}
        SET_B {direction input use signal}
        Z     {direction output use signal}
        VPWR  {direction inout use power}
        VGND  {direction inout use ground}
        VPB   {direction inout use nwell}
        VNB   {direction inout use pwell}
    }
    state {zn}
    function {
        Z {set {A & B | !SET_B} hold1 {A | B | !SET_B}}
    }
    devices {
        MNI {type sky130_fd_pr__nfet_01v8     d st g SET_B s VGND b VNB w 0.64 l 0.15 nf 1 role reset_input}
        MPI {type sky130_fd_pr__pfet_01v8_hvt d st g SET_B s VPWR b VPB w 1.00 l 0.15 nf 1 role reset_input}
        MNS {type sky130_fd_pr__nfet_01v8     d zn g st s VGND b VNB w 0.64 l 0.15 nf 1 role reset_input}
        MPS {type sky130_fd_pr__pfet_01v8_hvt d sq g st s VPWR b VPB w 3.00 l 0.15 nf 3 role reset_input}
        MNA {type sky130_fd_pr__nfet_01v8     d sn g A  s VGND b VNB w 0.64 l 0.15 nf 1 role set}
        MNB {type sky130_fd_pr__nfet_01v8     d zn g B  s sn   b VNB w 0.64 l 0.15 nf 1 role set}
        MPA {type sky130_fd_pr__pfet_01v8_hvt d sp g A  s sq   b VPB w 3.00 l 0.15 nf 3 role reset}
        MPB {type sky130_fd_pr__pfet_01v8_hvt d zn g B  s sp   b VPB w 3.00 l 0.15 nf 3 role reset}
        MNO {type sky130_fd_pr__nfet_01v8     d Z  g zn s VGND b VNB w 0.65 l 0.15 nf 1 role output}
        MPO {type sky130_fd_pr__pfet_01v8_hvt d Z  g zn s VPWR b VPB w 1.00 l 0.15 nf 1 role output}
        MNK {type sky130_fd_pr__nfet_01v8     d zn g Z  s VGND b VNB w 0.42 l 1.80 nf 1 role keeper}
        MPK {type sky130_fd_pr__pfet_01v8_hvt d zn g Z  s VPWR b VPB w 0.42 l 0.30 nf 1 role keeper}
    }
    columns {
        p {MPO MPK MPB MPA MPS MPI}
        n {MNO MNK MNB MNA MNS MNI}
    }
    left {MPI st MNI st}
}

# the kit's dlrtp_1, as the characteriser reads it for the datasheets
#
# A latch in the threshold form: with GATE high Q follows D, with GATE low
# it holds, and RESET_B low clears it. The loop that stores it lies behind
# the output inverter, on a_560_425 and a_711_21 of the netlist that signoff
# extract writes, and Q = !a_711_21.
return {
    name sky130_fd_sc_hd__dlrtp_1
    pins {
        D       {direction input use signal}
        GATE    {direction input use signal}
        RESET_B {direction input use signal}
        Q       {direction output use signal}
        VPWR    {direction inout use power}
        VGND    {direction inout use ground}
        VPB     {direction inout use nwell}
        VNB     {direction inout use pwell}
    }
    function {
        Q {set {D & GATE & RESET_B} hold1 {(D | !GATE) & RESET_B}}
    }
    nodesets {
        a_711_21  {!Q}
        a_560_425 {Q}
    }
}

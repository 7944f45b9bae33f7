# the kit's and2_2, as the characteriser reads it for the datasheets
return {
    name sky130_fd_sc_hd__and2_2
    pins {
        A    {direction input use signal}
        B    {direction input use signal}
        X    {direction output use signal}
        VPWR {direction inout use power}
        VGND {direction inout use ground}
        VPB  {direction inout use nwell}
        VNB  {direction inout use pwell}
    }
    function {
        X {set {A & B} hold1 0}
    }
}

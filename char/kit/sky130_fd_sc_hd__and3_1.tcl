# the kit's and3_1, as the characteriser reads it for the datasheets
return {
    name sky130_fd_sc_hd__and3_1
    pins {
        A    {direction input use signal}
        B    {direction input use signal}
        C    {direction input use signal}
        X    {direction output use signal}
        VPWR {direction inout use power}
        VGND {direction inout use ground}
        VPB  {direction inout use nwell}
        VNB  {direction inout use pwell}
    }
    function {
        X {set {A & B & C} hold1 0}
    }
}

# the kit's o22a_1, as the characteriser reads it for the datasheets
return {
    name sky130_fd_sc_hd__o22a_1
    pins {
        A1   {direction input use signal}
        A2   {direction input use signal}
        B1   {direction input use signal}
        B2   {direction input use signal}
        X    {direction output use signal}
        VPWR {direction inout use power}
        VGND {direction inout use ground}
        VPB  {direction inout use nwell}
        VNB  {direction inout use pwell}
    }
    function {
        X {set {(A1 | A2) & (B1 | B2)} hold1 0}
    }
}

# th22_1 whose target layout puts the bulk of the output pfet (gate zn, an
# end on Z) on VPWR: the target's wells check fails, and the topology with
# it, because the pfet no longer sits on VPB as in the dict (design review R6).
return {
    cell th22_1
    netlist {hd272 bulk {sky130_fd_pr__pfet_01v8_hvt zn Z} VPWR}
    fails {hd272 topology hd272 w hd272 fingers hd272 keeper hd272 wells}
}

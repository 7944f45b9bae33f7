# th22_1 whose source layout draws the two 0.75 um fingers of MPA as one of
# 1.5 um: the total width holds, and only the fold rule of relaxed333, whose
# pfet fingers stop at 1.3 um, fails.
return {
    cell th22_1
    netlist {relaxed333 join {sky130_fd_pr__pfet_01v8_hvt A VPWR}}
    fails {relaxed333 fingers}
}

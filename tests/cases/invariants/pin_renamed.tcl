# th22_1 whose target layout names its pin A as A1: the topology fails, and
# with it every check that reads the device mapping, and the two emissions
# no longer agree.
return {
    cell th22_1
    netlist {hd272 rename {A A1}}
    fails {hd272 topology hd272 w hd272 fingers hd272 keeper pair}
}

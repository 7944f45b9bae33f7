# th22_1 whose target layout joins its nwell to VPWR, extracted as one net
# named VPB: the wells check fails, because the pfet sources sit on the
# well, and the topology with it. The pair, which puts the wells of both
# emissions on the rails before it compares them, still agrees.
return {
    cell th22_1
    netlist {hd272 rename {VPWR VPB}}
    fails {hd272 topology hd272 w hd272 fingers hd272 keeper hd272 wells}
}

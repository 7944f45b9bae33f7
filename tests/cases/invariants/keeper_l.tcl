# th22_1 whose dict gives the keeper nfet MNK a length of 1.95 um where both
# layouts draw 2.0 um: the keeper invariant and the W and L invariant fail.
return {
    cell th22_1
    dict {devices MNK l 1.95}
    fails {relaxed333 w relaxed333 keeper hd272 w hd272 keeper}
}

# th22_1 whose dict gives MNA 5 nm more width than both layouts draw. The
# W invariant must fail on each emission, and the fold rule with it, while
# the two emissions still agree with each other (design review R5).
return {
    cell th22_1
    dict {devices MNA w 0.645}
    fails {relaxed333 w relaxed333 fingers hd272 w hd272 fingers}
}

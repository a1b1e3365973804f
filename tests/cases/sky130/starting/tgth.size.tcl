# Hand-written: the starting point of the feasibility probes, which the
# design review's decks and the second simulations of the predictions use.
set sizing {
    kit sky130
    topology plain
    ln 0.17
    lp 0.17
    wn 50
    wp 100
    finger 5
    kdn 0.45
    kdp 0.45
}

# Hand-written until una::size exists: the starting point of the feasibility probes.
# The design review shows that this point misses the THD and feedthrough rows (R7, R9).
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

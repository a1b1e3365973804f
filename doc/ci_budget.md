# CI budget

CI must end within 60 minutes on a two-core machine. The table below is one
timed run of the commands that `make test` runs, one after the other, in a
fresh clone of main with an empty HOME, held to two cores of an eight-core
machine with `taskset -c 0,1` (so `nproc`, and with it the test and ngspice
workers, read 2). The apt-get steps of `.ci/run` are left out.

| Stage | Command | Budget | Measured |
|---|---|---|---|
| unit tests, known-answer benches, rule tests | `tclsh tests/all.tcl` | 3 min | 117 s |
| characterisation of both kits, short grid | `tclsh bin/una char KIT -short -into build/char`, then `tclsh bin/una fingers KIT -into build/char`, for both kits | 4 min | 51 s |
| sizing, netlists, layouts, decks, and sign-off of SKY130 with its faults | `make signoff KIT=sky130` | 3 min + 18 min | 17 s |
| netlist, layout and sign-off of SG13G2 with its faults | `make signoff KIT=ihp-sg13g2` | 15 min | 21 s |
| proof, both kits | not built yet | 6 min | - |

In that run `tests/all.tcl` reported one failure, `run-batch-failure`, whose
expectation assumed three processors. The test now gives the pool its worker
count itself, and it passes on one and on two cores. The other stages passed.

The SG13G2 row was timed later on its own, in the same way, once its switch
was drawn. Sign-off is this quick because each configuration has one drawn
cell and one bench, with four faults on SKY130 and two on SG13G2. The figures
will grow with the benches, the cells and `make proof`.

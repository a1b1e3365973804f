# CI budget

CI must end within 60 minutes on a two-core machine. The table below is one
timed run of the commands that `make test` runs, one after the other, in a
fresh clone of main with an empty HOME, held to two cores of an eight-core
machine with `taskset -c 0,1` (so `nproc`, and with it the test, ngspice and
sign-off workers, read 2). The apt-get steps of `.ci/run` are left out.
Nothing else ran on the machine meanwhile.

| Stage | Command | Budget | Measured |
|---|---|---|---|
| unit tests, known-answer benches, rule tests | `tclsh tests/all.tcl` | 3 min | 155 s |
| characterisation of both kits, short grid | `tclsh bin/una char KIT -short -into build/char`, then `tclsh bin/una fingers KIT -into build/char`, for both kits | 4 min | 68 s |
| decks of both kits | `tclsh bin/una bench KIT -into build/cases`, for both kits | in the line below | 1 s |
| netlists, layouts and sign-off of SKY130 with its faults | `make signoff KIT=sky130` | 3 min + 18 min | 1003 s |
| netlist, layout and sign-off of SG13G2 with its faults | `make signoff KIT=ihp-sg13g2` | 15 min | 23 s |
| proof, both kits | not built yet | 6 min | - |

The whole run took 1250 s, about 21 minutes, and every stage passed. Of the
SKY130 sign-off, 951 s went to the specification's benches at six corners and
the pedestal's 30 mismatch samples, and 49 s to the four faults.

## Benches on the extracted switch

Each bench's run at `tt` in the same sign-off run, from its run folder's deck
to the end of its log, with two runs side by side on the two cores:

| Bench | SKY130 | SG13G2 |
|---|---|---|
| `ron` | 5.2 s | 3.4 s |
| `settle` | 55.0 s | 2.3 s |
| `pedestal` | 42.6 s | 0.4 s |
| `droop` | 13.6 s | 0.3 s |
| `feedthrough` | 1.8 s | 0.2 s |

The SKY130 switch is extracted with its resistance (`parasitics = "rc"`), and
its netlist holds 9,142 resistors around 298 device instances. Every Newton
iteration then costs about 8 ms in ngspice's default solver, so the pedestal's 36 runs of 17
transients each take 1,421 s of the stage's run time, of which the 30 mismatch
samples take 1,166 s. The SG13G2 netlist is small and its benches take
seconds.

The transient decks now take ngspice's KLU solver, and the `ron` deck keeps
the default solver: its DC sweep on the same netlist needed gmin stepping at
each point under KLU, then failed both gmin and source stepping and had not
finished after ten minutes. The pedestal's known-answer fixtures stopped on
a timestep too small under KLU while their bump was a behavioural voltage
source behind 100 ohm and 10 fF, and now hold the same source in Norton
form, a behavioural current into 100 ohm. Breakpoints every tenth of the hold edge,
in place of every twentieth, took the SKY130 sign-off from 1354 s to 1003 s
in the same kind of run as the table above, before the change of solver.

## Solvers on the extracted switch

The decks of `pedestal`, `settle`, `droop` and `thd` were run on the
extracted SKY130 switch at `tt`, once as committed and once with `klu`
taken out of their `.options` line, from the run folders that
`signoff sim signoff/tgth_sky130.toml BENCH --corner tt --samples 0` leaves.
The eight runs went side by side on the eight cores, one thread each. The
`thd` figures are the post script's on each run's samples.

| Bench | Default solver | KLU | Figures |
|---|---|---|---|
| `pedestal` | 39.5 s | 13.1 s | the same to every printed digit: 4.41806 mV at 1.2 V |
| `settle` | 59.6 s | 16.7 s | the same to every printed digit: 1.2826 ns |
| `droop` | 12.3 s | 4.5 s | the same, but `droop_down_mv` -0.004289 against -0.00429 mV |
| `thd` | 329.8 s | 74.7 s | the same to every printed digit: -49.6081 dBc held, -61.2857 dBc tracked |

`tests/bench.test` holds the SG13G2 decks of `pedestal`, `settle` and
`droop` to the same comparison on the schematic of the committed switch at
`tt`, and `tests/thd.test` holds the SG13G2 `thd` deck to it at `ss_hot`.

`ktc` keeps the default solver, since ngspice runs no noise analysis under
KLU ("Noise simulation is not (yet) supported with 'option KLU'"), and
neither `option klu` with `reset` nor with `mc_source` inside the control
block changed the solver of a run. On the extracted SKY130 switch at `tt`,
`signoff sim signoff/tgth_sky130.toml ktc --corner tt --samples 0` took
518 s with four other benches running beside it, and printed
`ktc_source_uvrms` 57.53 uV and `ktc_uvrms` 52.84 uV. The row that runs it
is at `tt` only.

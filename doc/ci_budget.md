# CI budget

CI must end within 60 minutes on a two-core machine. The table below is one
timed run of the commands that `make test` runs, one after the other, in a
fresh clone of main (commit ab8cd34) with an empty HOME, held to two cores of
an eight-core machine with `taskset -c 0,1` (so `nproc`, and with it the
test, ngspice and sign-off workers, read 2), with nothing else running.
`make signoff KIT=...` is timed in its three parts: `make views`, `make
rebuilt` (the short characterisation grid, the finger pairs and the decks,
which sign-off's `[[rebuilt]]` holds to the committed copies) and `tclsh
bin/una signoff KIT`. The apt-get steps of `.ci/run` are left out. The test
stage was reworked after this run (commit 16bb08a) and timed again alone,
back to back with the commit before this issue's work (88de234), which is
the second figure in its row.

| Stage | Command | Budget | Measured |
|---|---|---|---|
| unit tests, known-answer benches, rule tests | `tclsh tests/all.tcl` | 3 min | 206 s, then 194 s (198 s for 88de234) |
| SKY130 netlist and layout | `make views KIT=sky130` | 3 min, with the line for SG13G2 | 1.2 s |
| SKY130 short grid, finger pairs and decks | `make rebuilt KIT=sky130` | 4 min, with the line for SG13G2 | 48.2 s |
| SKY130 sign-off with its faults and the proof | `tclsh bin/una signoff sky130` | 21 min | 150 s |
| SG13G2 netlist and layout | `make views KIT=ihp-sg13g2` | in the 3 min above | 1.3 s |
| SG13G2 short grid, finger pairs and decks | `make rebuilt KIT=ihp-sg13g2` | in the 4 min above | 32.0 s |
| SG13G2 sign-off with its faults and the proof | `tclsh bin/una signoff ihp-sg13g2` | 18 min | 55.1 s |

The whole run took 494 s, about 8 minutes, and every stage but the tests
stayed within its line. The SKY130 sign-off fell from 1219 s to 150 s,
since the resized switch holds 47 fingers of 10 um where the earlier one
held 298 of 2 um, and its extracted netlist 1,611 resistors where the
earlier one held 9,125.

The test stage stands over its line. On this machine on the day of the run
the commit before this issue's work took 182 and 198 s in two runs of the
same stage, against 175 s when it was first recorded, so the stage was over
its line before this issue's tests were added. The rework ran the three
second simulations of `size.test` and the three SKY130 capacitor corners of
`bench.test` together on the two cores, and read the locked limits once in
`size.test`, which took `size.test` from 36.8 s to 30.5 s and `bench.test`
from 47.4 s to 40.7 s alone on two cores, more than the new tests of
`-verify`, the floor, the gate edge and the study's fits add. Runs of the
reworked stage took 183 to 194 s, so it needs more rework, open as
`unagate:ci:test_stage`. Starting the files that run benches first, longest
first, gave 198 s in one run and was not kept.

-verify is not part of CI. `make size KIT=ihp-sg13g2` took 74 s with
`UNA_JOBS=2` and `make size KIT=sky130` about 6 minutes with `UNA_JOBS=5`,
each with other runs beside it on the eight cores.

## Benches on the extracted switch

Each bench's run at `tt` in the same sign-off run, from its run folder's deck
to the end of its log (file times, to the second), with other runs beside it
on the two cores:

| Bench | SKY130 | SG13G2 |
|---|---|---|
| `ron` | 1 s | 2 s |
| `settle` | 2 s | under 1 s |
| `pedestal` | 2 s | under 1 s |
| `droop` | 1 s | 1 s |
| `feedthrough` | 1 s | 1 s |
| `thd` | 9 s | 3 s |
| `noise` | under 1 s | under 1 s |
| `ktc` | 32 s | 5 s |

`ktc` runs at `tt` only, and on SKY130 it is the longest single run of the
stage; the other benches share the second core with it.

The SKY130 switch is extracted with its resistance (`parasitics = "rc"`), and
its netlist in the run above holds 1,446 resistors around 47 device
instances. The switch of 298 fingers before it held 9,125 resistors, and
there, with the default solver and the switch as first drawn, every Newton
iteration cost about 8 ms, and the pedestal's 36 runs of 17 transients each
took 1,421 s of the stage's run time, of which the 30 mismatch samples took
1,166 s; its `thd` took 71 s and its `ktc` 438 s at `tt`. The SG13G2 netlist
is small and its benches take seconds.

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

# CI budget

CI must end within 60 minutes on a two-core machine. The table below is one
timed run of the commands that `make test` runs, one after the other, in a
fresh clone of main (commit 56cee40) with an empty HOME, held to two cores of
an eight-core machine with `taskset -c 0,1` (so `nproc`, and with it the
test, ngspice and sign-off workers, read 2). `make signoff KIT=...` is timed
in its three parts: `make views`, `make rebuilt` (the short characterisation
grid, the finger pairs and the decks, which sign-off's `[[rebuilt]]` holds
to the committed copies) and `tclsh bin/una signoff KIT`. The apt-get steps
of `.ci/run` are left out. A `.ci/run` of the same commit ran on four of the
other cores throughout, and a topology scan on two more for its first ten minutes.
The test stage was reworked after this run and timed again alone, on commit
ff0938b, with nothing else running (the second figure in its row).

| Stage | Command | Budget | Measured |
|---|---|---|---|
| unit tests, known-answer benches, rule tests | `tclsh tests/all.tcl` | 3 min | 219 s, then 175 s |
| SKY130 netlist and layout | `make views KIT=sky130` | 3 min, with the line for SG13G2 | 1.8 s |
| SKY130 short grid, finger pairs and decks | `make rebuilt KIT=sky130` | 4 min, with the line for SG13G2 | 46.2 s |
| SKY130 sign-off with its faults and the proof | `tclsh bin/una signoff sky130` | 21 min | 1219 s |
| SG13G2 netlist and layout | `make views KIT=ihp-sg13g2` | in the 3 min above | 1.1 s |
| SG13G2 short grid, finger pairs and decks | `make rebuilt KIT=ihp-sg13g2` | in the 4 min above | 30.3 s |
| SG13G2 sign-off with its faults and the proof | `tclsh bin/una signoff ihp-sg13g2` | 18 min | 58.5 s |

The whole run took 1576 s, about 26 minutes, and every stage passed. Of the
SKY130 sign-off, 1060 s went to the specification's benches at their corners,
the pedestal's 30 mismatch samples and the proof, and 159 s to the five
faults. The proof's own command took 51 s at `tt`, 54 s at `ss_hot` and 4 s
at `ff_hot` (its run folders' file times, with other runs beside it), and
`charge_sign_swap` runs it again at `tt` and `ss_hot`, which took the faults
from 52 s to 159 s. The SKY130 sign-off stands 41 s under its line, so the
next bench or fault that it takes needs the stage reworked first.

The first timing of the test stage took 219 s, past its line, with the
`.ci/run` beside it. Alone on two cores `size.test` had grown from 51 s to
69 s, since each prediction now takes the hold node's capacitance at every
grid point and the minimax ran three rounds. The rework ran the
passing known-answer decks of `bench.test`, the review decks of
`review.test` and the operating points and droop runs of `char.test`
together on the two cores where they had run one at a time, picked the
sizing's clock driver on skew alone, stopped the dummy ratios' minimax
after two rounds, and predicted only Ron where `size-reach` needs nothing
else. At 175 s the stage stands 5 s under its line, so the next test needs
more of that rework first.

The run before this one, on commit 1d21093, before the proof, took 179 s for
the tests, 43 s to build the SKY130 views and rebuilt files, 987 s for the
SKY130 sign-off and 62 s for the SG13G2 stages, with a topology scan on the
other six cores during the test stage.

## Benches on the extracted switch

Each bench's run at `tt` in the same sign-off run, from its run folder's deck
to the end of its log (file times, to the second), with other runs beside it
on the two cores:

| Bench | SKY130 | SG13G2 |
|---|---|---|
| `ron` | 6 s | 2 s |
| `settle` | 13 s | 2 s |
| `pedestal` | 10 s | under 1 s |
| `droop` | 4 s | 1 s |
| `feedthrough` | 2 s | 1 s |
| `thd` | 71 s | 3 s |
| `noise` | 3 s | under 1 s |
| `ktc` | 438 s | 5 s |

`ktc` runs at `tt` only, and on SKY130 it is the longest single run of the
stage; the other benches share the second core with it.

The SKY130 switch is extracted with its resistance (`parasitics = "rc"`), and
its netlist in the run above holds 9,125 resistors around 298 device
instances. In an earlier run, with the default solver and the switch as
first drawn, every Newton iteration cost about 8 ms, and the pedestal's 36
runs of 17 transients each took 1,421 s of the stage's run time, of which the
30 mismatch samples took 1,166 s. The SG13G2 netlist is small and its
benches take seconds.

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

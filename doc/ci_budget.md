# CI budget

CI must end within 60 minutes on a two-core machine. The table below is one
timed run of the commands that `make test` runs, one after the other, in a
fresh clone of main with an empty HOME, held to two cores of an eight-core
machine with `taskset` (so `nproc`, and with it the test, ngspice and
sign-off workers, read 2).
`make signoff KIT=...` is timed in its four parts: `make views`, `make
rules` (our own layout rules on the built cells, which makes the views
again first), `make rebuilt` (the short characterisation grid, the finger
pairs and the decks, which sign-off's `[[rebuilt]]` holds to the committed
copies) and `tclsh bin/una signoff KIT`. The apt-get steps of `.ci/run` are
left out.

| Stage | Command | Budget | Measured |
|---|---|---|---|
| unit tests, known-answer benches, rule tests | `tclsh tests/all.tcl` | 3 min | 197.3 s |
| SKY130 netlist and layout | `make views KIT=sky130` | 3 min, with the lines for the rules and SG13G2 | 1.9 s |
| SKY130 layout rules | `make rules KIT=sky130` | in the 3 min above | 2.7 s |
| SKY130 short grid, finger pairs and decks | `make rebuilt KIT=sky130` | 4 min, with the line for SG13G2 | 44.4 s |
| SKY130 sign-off with its faults and the proof | `tclsh bin/una signoff sky130` | 21 min | 826.9 s |
| SG13G2 netlist and layout | `make views KIT=ihp-sg13g2` | in the 3 min above | 1.5 s |
| SG13G2 layout rules | `make rules KIT=ihp-sg13g2` | in the 3 min above | 2.4 s |
| SG13G2 short grid, finger pairs and decks | `make rebuilt KIT=ihp-sg13g2` | in the 4 min above | 32.2 s |
| SG13G2 sign-off with its faults and the proof | `tclsh bin/una signoff ihp-sg13g2` | 18 min | 168.0 s |

These stages were timed one after the other in a fresh clone of 7678dc0
(the drawn clock generator in every bench, the skew bench and the gate
with a switched well) on cores 2 and 3, while `.ci/run` ran in another
fresh clone of the same commit on cores 0 and 1 with an empty HOME and
passed in 21 min 27 s, apt-get steps included. The stages add up to
1277 s, about 21 minutes. The test stage stands 17 s over its line
(`unagate:ci:test_stage`), and every other stage within its own.

The clock generator is what moved the sign-off stages: SKY130's went from
140.5 s to 826.9 s and SG13G2's from 56.2 s to 168.0 s. Every bench now
simulates the extracted clock generator, whose SKY130 extraction holds
5166 resistors at the 16 um driver (257 on SG13G2), and under the
`ngbehavior=hsa` that sign-off sets for SKY130 the ron bench's DC sweep at
`ff_cold` takes gmin stepping at every one of its 90 points with the clock
generator in the deck, where a run without that setting took it at 3, which
made that one run take about 8 minutes on eight loaded cores at the 48 um
driver.

The run before the clock generator, for comparison (commit 0580a21, with
the drawn hold capacitor and the two layout rules, on cores 0 and 1 with
nothing else running):

| Stage | Measured |
|---|---|
| `tclsh tests/all.tcl` | 163.3 s |
| `make views KIT=sky130` | 1.4 s |
| `make rules KIT=sky130` | 1.9 s |
| `make rebuilt KIT=sky130` | 43.6 s |
| `tclsh bin/una signoff sky130` | 140.5 s |
| `make views KIT=ihp-sg13g2` | 1.2 s |
| `make rules KIT=ihp-sg13g2` | 1.8 s |
| `make rebuilt KIT=ihp-sg13g2` | 32.0 s |
| `tclsh bin/una signoff ihp-sg13g2` | 56.2 s |

That run took 442 s, about 7.5 minutes, and every stage stayed within
its line. The hold capacitor added a cell to each kit's DRC, LVS and
extraction and one bench, `capacitance`, which takes under a second; the
two rules take under 2 s a kit, and their tests about 3.5 s each.

The test stage had stood over its line: 206 s for ab8cd34 and 183 to 194 s
after its rework (16bb08a), against 182 and 198 s for the commit before
that work, all on this machine on an earlier day. On the day of the run
above, the stage of a33c362, the last commit before the hold capacitor, and
of this commit were timed back to back in the same way, twice each:
162.6 and 159.4 s for a33c362, and 164.8 and 162.0 s for 0580a21. So the
machine ran the same stage about 30 s faster on that day, the hold
capacitor's and the rules' tests add about 3 s, and the stage stands
within its line by about 15 s, less than the day-to-day spread of this
machine.

The gate with a switched pMOS well added the junction tables' tests, the
guard-ring rule's net cases, the well topology's netlist, deck and bias
bench cases and `tests/well.test`. The stage of f31d5f6, timed once in
the same way on 2026-12-26, took 169.7 s, within its line by about 10 s.

-verify is not part of CI. `make size KIT=ihp-sg13g2` took 74 s with
`UNA_JOBS=2` and `make size KIT=sky130` about 6 minutes with `UNA_JOBS=5`,
each with other runs beside it on the eight cores. Its second line, the
gate with a switched pMOS well, took 44 s on SG13G2 with `UNA_JOBS=6` and
no other run, and on SKY130 with `-verify 2` in place of 5 it took 2 min
49 s with `UNA_JOBS=4` beside other runs.

## Benches on the extracted switch

Each bench's run at `tt` in the same sign-off run, from its run folder's deck
to the end of its log or its post script's log (file times, to the second),
with other runs beside it on the two cores:

| Bench | SKY130 | SG13G2 |
|---|---|---|
| `ron` | 1 s | 1 s |
| `settle` | 2 s | 2 s |
| `pedestal` | 2 s | under 1 s |
| `droop` | 1 s | 1 s |
| `feedthrough` | under 1 s | under 1 s |
| `thd` | 9 s | 3 s |
| `noise` | 1 s | under 1 s |
| `ktc` | 31 s | 6 s |
| `capacitance` | under 1 s | under 1 s |

`ktc` runs at `tt` only, and on SKY130 it is the longest single run of the
stage; the other benches share the second core with it.

The SKY130 switch is extracted with its resistance (`parasitics = "rc"`), and
its netlist in the run above holds 1,446 resistors around 47 device
instances. The hold capacitor is extracted the same way, with 132 resistors
around its 36 units. The switch of 298 fingers before it held 9,125 resistors, and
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

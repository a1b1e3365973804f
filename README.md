# Unagate

Unagate sizes CMOS sampling switches from simulation data and proves each
sizing on a real block. It is a Tcl package that runs from `tclsh` and inside
Magic 8.3. It characterises the kit's transistors with ngspice, chooses a
switch from that data, and draws the block that uses it, so that every
sizing is checked in layout, after extraction and at every corner of the
specification. The first block is a transmission-gate track-and-hold for a
10 MHz clock and a 1 pF hold capacitor, on SKY130 and IHP SG13G2.

The first cell is `tgth_switch`, the transmission gate of the
track-and-hold with its dummies, drawn on each kit from
`design/KIT/tgth.size.tcl`. Each sizing is the best compromise of `una::size`
for the plain gate, held to the benches on its schematic, since no sizing
meets every row yet: THD binds on both kits and feedthrough on SKY130. On
SG13G2 the cell
is drawn with the kit's own transistor, guard ring and via generators.
The second cell is `tgth_cap`, the 1 pF hold capacitor, a common-centroid
array of the kit's MIM units with a ring of dummies. Sign-off measures the
extracted cells of each kit with nine benches (`ron`, `settle`, `pedestal`,
`droop`, `feedthrough`, `thd`, `noise`, `ktc` and `capacitance`), which hold
`out` with the extracted `tgth_cap`, and runs the proof, which holds the
predictions of `una::predict` to the same benches. Two layout rules of our
own, in KLayout Python, check the drawn cells: the capacitor's centroid and
the switch's guard rings.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows at every corner, faults |
| Magic 8.3 | layout through the kit's device generators, extraction of the cells and the finger pairs |
| ngspice | every simulation |
| netgen | LVS, called by `signoff` |
| KLayout | the kit's DRC deck, called by `signoff`; its Python module (`$PYTHON_EXE`, else `python3`) runs our own rules in `rules/` |
| tclsh 8.6 with tcllib | the package itself (`json`, `tcltest`, `math::optimize`, `math::linearalgebra`, `math::statistics`) |
| python3 3.11 or later | reads TOML through `tomllib` |
| GNU patch | plants the device deck's test bug in a copy, in `tests/char.test` |

The process kits are read from `$PDK_ROOT` (`sky130A` and `ihp-sg13g2`).
`signoff` is a separate, tested command that this project runs and never
changes. Only a run whose last line is `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failed only on rows listed in
`signoff/pending`, and that is not a sign-off.

## Commands

```
make          # sign-off of the SKY130 switch (make signoff KIT=sky130)
make test     # everything CI runs: tests/all.tcl, then make signoff for
              # each kit
make char     # the whole characterisation grid of KIT (sky130 by default)
make size     # the sizing of KIT, or its best compromise, held to its benches
make decks    # the testbench decks of KIT, from benches/tg/
make proof    # the predictions of KIT held to the benches, into doc/proof_TAG.md
make wiring   # the wiring terms of KIT from a fresh extraction of its switch
make rules    # our own layout rules on the built cells of KIT
```

Each installs Debian's `tcllib` first when `tclsh` cannot load `json`,
`tcltest` and `math::optimize`. `make views KIT=sky130` rebuilds only the netlist and the layout.

`make` (the `signoff` target) writes the netlist and lays out the cells of
KIT, runs our own layout rules on them, then builds under `build/`
everything that sign-off's `[[rebuilt]]` holds to the committed copies: the short characterisation grid, the finger
pairs and the testbench decks. It then runs `signoff run` on
`signoff/tgth_KIT.toml`, which measures every bench of the specification on
the extracted switch and plants the configuration's faults. `make test` runs
the tests and then this same target for each kit, so `make` alone ends with
the verdict that CI's SKY130 stage ends with. In the timed two-core run of
the CI budget record (CI budget, in `doc/`), with the clock generator in
every bench, the SKY130 sign-off took about 14 minutes, the SG13G2 sign-off
about 3 minutes and `make test` about 21 minutes.
The command-line tool is `bin/una`:

```
tclsh bin/una netlist sky130     # design/sky130/tgth.spice from the sizing
tclsh bin/una layout sky130      # build/sky130/gds/*.gds from cells/*.tcl
tclsh bin/una char sky130        # char/sky130/ over the whole grid
tclsh bin/una fingers sky130     # char/sky130/fingers.tsv
tclsh bin/una bench sky130       # tests/cases/sky130/*.sp from benches/tg/
tclsh bin/una signoff sky130     # signoff run signoff/tgth_sky130.toml
tclsh bin/una proof sky130 -netlist build/extracted/sky130/tgth_switch.spice
tclsh bin/una wiring sky130 build/extracted/sky130/tgth_switch.spice
tclsh bin/una floor sky130       # the least channel charge that meets the Ron row
tclsh bin/una rule centroid sky130        # the rule on build/sky130/gds/tgth_cap.gds
tclsh bin/una rule guard_ring ihp-sg13g2  # the rule on build/sg13g2/gds/tgth_switch.gds
tclsh bin/una run DECK -corner ss_hot
tclsh bin/una run DECK -corner "process ss vdd 1.62 temp -40" -params "vhold 0.2"
```

Every deck runs through `una::run::deck`, in a folder of its own under
`build/runs/`. The runner puts the temperature, the kit's models with the
corner's resistor and capacitor sections, and the cells after the title
line. A corner outside the specification takes nominal passives unless it
names them, as in `-corner "process ss vdd 1.62 temp -40 cap high"`. It sets `vdd` to the corner's supply and each value of
`-params` where the deck's own top-level `.param` lines assign them, and adds
`vdd` to the header when the deck leaves it out. Any other name that no such
line assigns is refused. Relative `.include` paths are taken from the deck's
folder. A run that fails leaves no folder behind. `una::run::batch` takes a
list of jobs, each a deck with the options of `una::run::deck`, and runs them
in parallel on as many ngspice processes as there are processors, or on
`UNA_JOBS` of them when that is set and smaller. It returns each job's figures
and folder in job order, and a failed job stops new ones from starting.

In Tcl, `lappend auto_path lib` and `package require unagate` give
`una::kit`, `una::char`, `una::fit`, `una::fingers`, `una::predict`,
`una::size`, `una::floor`, `una::dft`, `una::netlist`, `una::bench`, `una::layout`,
`una::rule`, `una::signoff` and `una::run`.

## Characterisation

`una::char` runs `benches/char/device.sp` once for each device, corner, L and
finger width, and writes `char/TAG/DEVICE/CORNER/L_W.tsv`. The deck holds one
finger of the device in several small fixtures that share one sweep of the
input over the corner's rail-referenced range (33 points). Each table gives,
per finger and in SI units:

| Column | Contents |
|---|---|
| `vin` | input, the source voltage of the finger |
| `gds_pos`, `gds_neg` | conductance with the gate on and the body at its rail, for +1 mV and -1 mV across the finger |
| `gds_weak_pos`, `gds_weak_neg` | the same with the gate drive a tenth of VDD weaker |
| `cgg_on`, `cgg_off` | gate capacitance at 1 MHz, device on and off |
| `cov` | gate to drain capacitance with the device off |
| `qch` | channel charge, both terminals held at `vin`, with the overlap part (`2 cov` times the gate swing) taken out |
| `ioff_lo`, `ioff_hi` | current into a terminal held at the bottom or top of the range, gate off, other terminal at `vin` |
| `qfar_Sps`, `qnear_Sps` | channel charge that leaves through the far and the near terminal at turn-off, for gate edges of 50, 100 and 200 ps, overlap taken out, the far one with what the finger's own far terminal keeps |
| `qfar2x_Sps` | the far charge again with twice the load on the far side |
| `cout_off` | capacitance at 1 MHz of one terminal of the device off, the other terminal and the gate held, as a main device loads the hold node in hold |
| `cout_on` | capacitance at 1 MHz of both terminals joined with the device on, as a dummy loads the hold node in hold |
| `ileak_on` | dc current out of both terminals joined at `vin` with the device on, as a dummy leaks into the hold node in hold |

The split fixture stands for the kit's reference switch (50 um nMOS and
100 um pMOS on SKY130, 12 um each on SG13G2) built from separate fingers, as
the switch's netlist holds them, between the testbench's 50 ohm source and
the hold capacitance, and once more into twice the hold capacitance.
Identical fingers in parallel share the source and the load equally, so the
fixture runs one finger from the source times the finger count into the
load over it. What the load receives is scaled up by the finger's own
capacitance at its far terminal (`cout_off`), which keeps the rest of the
far charge, since a switch's hold node holds that capacitance too. An
inductor of 1 H from the load to the near side pins the load in dc, so that
every operating point of the deck converges.

At the first point both terminals of the off-current fixture sit at the bottom
of the range, so `ioff_lo` there holds only junction and gmin current.
`una::char` refuses a table in which it exceeds 10 nA per um of finger width,
and names the device, corner, L and width, and then writes no table of the run.

`una::fit` fits equation (1) of Fayomi and Roberts (Section 2), with a
body-effect term, mobility reduction and a smooth transition below threshold,
to the two conductance sweeps, and writes `L_W.fit.tcl` beside the table. Only
the points where the device carries at least 10 % of the reference switch's
conductance count, and the reported error is the largest relative error of gds
on the main sweep over those points. `una::char` fits a table as soon as the
other device's table of the same corner, L and width exists.

```
make char KIT=sky130                      # the whole grid of L and finger width
tclsh bin/una char sky130 -short -into build/char
tclsh bin/una char sky130 -dev nfet_01v8 -L 0.17 -corners {tt ss} -w 5
```

A process name on `-corners` stands for every corner of that process, and
the crossings of the kit table (`ss_cold`, `tt_cold`, `ff_hot_low`) can be
named too. CI rebuilds the short grid under `build/char`, and sign-off's
`[[rebuilt]]` holds it to the committed tables.

A gate that ties the main pMOS's n-well to the input in track and returns it
to VDD at the hold edge couples charge into the held output through the
junction between the pMOS's out-side diffusion and its well, so we
characterise that junction too. `una::char::junction` runs
`benches/char/junction.sp` on one finger of the kit's pMOS at the minimum L
for each finger width and corner of the specification, with the diffusion
areas that the switch's netlist gives it. The gate sits at the corner's VDD
and the source and drain at 0 V, while the body is stepped from 0 to VDD in
0.05 V steps (the last step is shorter when VDD is off that grid, as at
1.62 V). At each step a 1 V ac source on the body at 1 MHz drives a current
into the drain's 0 V source, whose imaginary part over 2 pi f is the
junction's capacitance. The table `char/TAG/DEVICE/CORNER/junction_W.tsv`
gives it per um of finger width (`cj_per_um`, F/um) against the reverse bias
(`vr`). A run whose capacitance is not above 0 or does not fall with the
reverse bias is refused with its corner and point, and then no table of the
run is written. `una::char::junction_table` reads a table, and
`una::char::junction_charge` integrates it from 0 to a reverse bias with
trapezoids, giving the charge per um (C/um) that the junction takes as the
well steps from the input to VDD. `tests/char.test` holds the tt tables of
both kits to a hand calculation from each model card's junction parameters.

```
make junction KIT=ihp-sg13g2              # every corner and finger width (make char runs it too)
tclsh bin/una junction sky130 -corners tt -w 10 -into build/char
tclsh bin/una junction sky130 -short -into build/char
```

`una::fingers` draws a pair of nMOS fingers of each style in Magic at the
kit's minimum L and every finger width, through the same layout layer as the
switch cell, and writes `char/TAG/fingers.tsv`. Each pair is saved as .mag
and GDS in Magic's run folder (`build/runs/fingers_TAG-N`), and
`tests/fingers.test` runs `signoff`'s drc on every pair of both kits.
The `standard` style is the generator's own finger. In the `staggered` style
the source strips are contacted over the top third of the finger only and the
drain strip over the bottom third, so the source and drain metal hardly face
each other. The table gives the extracted source-to-drain coupling, per pair
and per um of device width, and the series resistance that the style adds,
which is the on-resistance of the pair extracted with Magic's resistance
network less that of the same devices without it (`r_series_covers` says what
that network holds on each kit). The switch cell draws either style, and in
its staggered main devices each out strip keeps its contacts over the top
third and each in strip over the bottom third, under their own buses.

## Sizing

`una::size tg` searches the topologies (`plain`, `bulk`, `tswitch`, `well`), both
finger styles, Ln and Lp apart over the characterised grid of L, the finger
width, Wn and Wp on a geometric grid around the kit's reference widths, the
gate edge and the clock driver. Its bounds are the rows of the locked limits
file, with margins of 25 % on Ron, settling, pedestal, droop and skew and 6 dB
on THD and feedthrough. The cheap rows (peak Ron, droop, feedthrough) are
predicted for every candidate, and at most 24 candidates, smallest gate area
first, get the full prediction. In it the two dummy ratios are solved by
minimax over every corner, at each gate edge from the testbench's 100 ps up
in steps of √2 to a bound set before the search, and the driver is the
smallest that reaches the edge and meets the skew row. The bound is the least
of three: the skew row, since the driver's nMOS makes one clock's edge and its
pMOS the other's, and their strength ratio moves by 20 % on SKY130 and 16 %
on SG13G2 at `sf` or `fs` (160 and 200 ps); the THD row, since the sampling
instant moves by about the edge over VDD per volt of input (328 and 438 ps);
and the split fixtures' slowest slew (200 ps). A plain gate that
`tgth_switch` cannot draw (a device of one finger, or fingers under 1.42 um,
which cannot hold the split buses) is left out, and so are the bulk-switched
gate and the T-switch unless `-topology` names them, since the topology scan
shows their predictions missing their benches. The first that meets every row
is written to `design/TAG/tgth.size.tcl` with its predictions in
`design/TAG/tgth.predict.md`. When none does, the command says which rows
bind, prints the best candidate for each row and the front of the rows that
bind and of those that trade with them, and fails, unless `-best` asks it to
write the least bad candidate.

With `-verify N`, the N best candidates, ranked without the pedestal row, are
run on the generated benches of `tests/cases/TAG/` on their schematics, until
one meets every row with its margins. Each schematic carries the finger
table's series resistance on both sides of each device group and the strips'
and wiring capacitance scaled to the candidate (design-review case T1). The
pedestal runs at every corner at the candidate's ratios and with each ratio
moved by 0.1; the pedestal is linear in the ratios, so the three curves give
the terms of the minimax, which is solved again on them. The trim moves the
gate load on each clock, so the driver is sized again, and the trim runs for
two rounds (case T3). THD then runs at every corner too, since its held
samples follow the trimmed pedestal curve, and every other row at the two
corners where its prediction is worst. The skew row has no bench until the clock generator is
drawn and stays predicted. `design/TAG/tgth.predict.md` gains the predicted
and simulated figures of every candidate that ran, and when none meets every
row the one that misses least on its benches is written. The runs go through
`una::run::batch` on the machine's cores (`UNA_JOBS` caps them). `-verify`
runs only in `make size`, and CI reads the committed sizing (case T5).

The `well` topology is the plain gate with its main pMOS in an n-well of its
own, which an in switch (one nMOS and one pMOS finger of `wwell` um at the
kit's shortest L, the pMOS in the switched well) ties to `in` from `wait` ns
after the track edge to the hold edge, and a return switch (one pMOS finger
in a well on `vdd`) ties to `vdd` from the hold edge, once the in switch is
off, to the track edge (design review, fourth review, U1 to U4). Its pMOS
dummies sit in a well on `vdd`. The sizing adds the two keys: `wwell` is the
narrowest finger of the grid whose return switch brings the well to 0.1 %
within the gate edge at every corner, and `wait` is twice the time that a
full-range step takes to come within 0.3 V of `in` through the plain gate's
peak Ron, rounded up to 0.5 ns. The prediction takes the pMOS with its body
at its source for Ron and THD, adds the channel charge that the lower
threshold gives to the pMOS's far share, and adds the return's term: the
charge of the junction between the pMOS's out-side diffusion and its well as
its reverse bias rises from 0 to VDD - Vin (`una::char::junction_charge` on
the junction tables), over the hold node. Settling keeps the plain gate's
Ron, since the well joins only after the wait. `-verify` types the decks of
a well candidate out with its windows and runs the `bias` bench too, whose
rows hold every junction of the switched well and of its switches under
0.3 V of forward bias and the two windows apart. The switch cell draws only
the plain gate, so `make size` searches the well topology into
`build/size/well` beside the committed sizing.

```
make size KIT=sky130                 # tclsh bin/una size sky130 -topology plain -best -verify 5, then -topology well into build/size/well
tclsh bin/una size sky130 -topology plain -best -into build/size
tclsh bin/una size sky130 -requote   # design/sky130/tgth.predict.md of the committed sizing
tclsh bin/una size sky130 -requote -verify 1   # the same, with the committed sizing on its benches as drawn
tclsh bin/una predict sky130 "kit sky130 topology plain style standard ln 0.17 lp 0.17 wn 50 wp 100 finger 5 kdn 0.56 kdp 0.56 driver 8 edge 100"
```

`tclsh bin/una floor KIT` prints the least channel charge that a plain gate
meeting the peak Ron row at every corner must carry, what the measured spread
of the charge split leaves of it over 1 pF, and its strips' coupling.
`tclsh tests/cases/study/lvt.tcl` predicts plain gates of the SKY130
low-threshold devices, which the kit table lists for that study only, and
with `-verify 1` holds the best gate of each device pair to its benches.

`tclsh tests/cases/scan/run.tcl` runs the topology scan: the generated
`pedestal`, `thd`, `droop` and `feedthrough` decks of `tests/cases/TAG/` on a
schematic of the best candidate of each topology (`tests/cases/scan/TOPOLOGY/TAG/`, made
by `una size KIT -topology TOPOLOGY -best -into tests/cases/scan/TOPOLOGY`) at
`tt`, `ss_hot` and `ff_cold`, with the finger coupling as a capacitor, and
once more for `feedthrough` with the drawn switch's wiring scaled to the
candidate. It writes the schematics into `tests/cases/TAG/scan/` and prints
the simulated figures beside the predicted ones.

`una::predict` gives the same figures for any sizing. Ron comes from the fits
and the finger table's series resistance. The pedestal is the charge that
each group of devices puts into the hold node over that node's capacitance
after the hold edge: the hold capacitor at the corner, the wiring, each main
device's off capacitance and each dummy's on capacitance (the tables'
`cout_off` and `cout_on`). The main devices give their far-side charge and
overlap at the gate edge that the driver gives, no faster than the testbench
clock's 100 ps, taken along the line between the split fixtures into 1 pF
and 2 pF at the node's own capacitance, since the far share grows with the
load. The dummies give their channel and overlap charge, and the wiring from
`out` to the clocks its share of the clock swing. Held THD puts 64 predicted
samples through `una::dft::analyse`, and tracked THD the input delayed by
the switch and the source into the node as it tracks. Droop uses the off
current at the hold bias and each dummy's leakage with its channel on
(`ileak_on`), and feedthrough the finger coupling, the wiring and the off
conductance into the hold node. The T-switch's clamp step is the middle
node's swing to vss times the second gate's strip coupling. Settling uses the
peak Ron and skew a first-order RC of the driver into each phase's gate load,
so these two are coarse.

The wiring terms are the capacitance from `in` to `out` beyond the strips
and from `out` to each clock, per finger of the drawn switch (mains and
dummies), fitted by `una::wiring` from an extraction of the committed switch
into `design/TAG/tgth.wiring.tcl`, which records the extraction it read.
`una::size` scales them by each candidate's finger count and names the
extraction in the sizing file. The proof holds a fresh extraction of the
committed switch to them (design-review case T4).

## Proof

`una::proof` holds the predictions to the generated benches, run on
schematic netlists that it writes for the committed sizing and its parts:
each device alone, the plain gate without dummies, the dummies alone with
the main devices held off (with 1 Mohm from `in` to `out`, so that `out`
starts at the input level), and the committed switch with its wiring
terms as capacitors. The `ron` and `pedestal` decks also write their whole
curve into `curve.txt` in the run folder for it. The comparisons follow the
plan's proof table (Proof: predictions against benches, in the architecture
document), and the predictions take the testbench's 100 ps gate edge that
the benches drive.

| case | compared | corners | bound |
|---|---|---|---|
| nMOS alone, pMOS alone | peak Ron on the device's own side of the crossover, the first level where the nMOS alone is the weaker; pedestal at both ends, sign and size | `tt`, `ss_hot` | 10 %; same sign, 35 % |
| plain gate without dummies | peak Ron; pedestal at both ends and at the worst point, sign, size and place; THD held and tracked | `tt`, `ss_hot` | 10 %; same sign, 35 %, one grid step; 4 dB |
| dummies alone | pedestal at both ends, sign and size | `tt`, `ss_hot` | same sign, 35 % |
| committed switch | peak Ron; pedestal at every grid point; THD held and tracked | `tt`, `ss_hot` | 10 %; 1 % of its channel charge over the hold capacitor at nominal; 4 dB |
| committed switch | droop both ways | `ss_hot`, `ff_hot` | a factor of 1.5, not compared where both lie under the bench's 0.01 mV |
| extracted switch | wiring from `in` to `out` and from `out` to each clock against the wiring terms | each | 10 % of the terms |

It prints three figures: `proof_sign_misses`, the sign comparisons that
miss where the terms do not cancel; `proof_wiring_misses`; and
`proof_misses`, every other comparison that misses. Sign-off runs it as the
bench `proof` with sign-off's header and the extracted switch at `tt`,
`ss_hot` and `ff_hot`, and holds the first two figures at 0 and the third
at 0 with its row listed in `signoff/pending` while the model misses. The
fault `charge_sign_swap` swaps the main devices' charge signs in a copy of
`lib/unagate/predict.tcl` and must fail the sign row. `make proof` extracts
the committed switch and runs the same command at every corner of the
proof, writes the table into `doc/proof_TAG.md` and ends non-zero on a miss
whose row `signoff/pending` does not list. Its tests are in
`tests/proof.test`.

## Testbenches

`una::bench tg` writes the track-and-hold's decks for the current kit into
`tests/cases/TAG/`, typed out from the templates in `benches/tg/`. The title
line of each deck names the command and the template. The kit table gives
what every deck shares: the input range, 0.1 V (SKY130) or 0.2 V (SG13G2)
inside each rail of the corner's own supply, the 50 ohm source, the 10 MHz
clock with the committed sizing's edges. Every deck holds `out` with the
`tgth_cap` cell, which sign-off takes from the extraction, so each corner's
capacitor section and the array's wiring apply to it. A cells file without
`tgth_cap`, such as a schematic of `-verify` or the proof, or a known-answer
fixture, gets the capacitor's schematic from `una::netlist` in the run's
header. Every deck drives `clk` with the testbench's 100 ps edge into
`tgth_clkgen`, which makes `phi` and `phib`; a cells file without it gets
the committed sizing's clock generator schematic in the run's header, as it
gets the capacitor's. `una::bench tg -sizing SIZING` types the decks of any
sizing: for a gate whose pMOS well is switched, each deck's lines between
`*@well` and `*@end` drive the well windows `wi`, `wib` and `wrb` from the
deck's own clock, the switch takes the ports `in out phi phib wi wib wrb vdd
vss`, and the `bias` bench is typed too; for every other topology those
lines are left out. CI types the decks out again under
`build/cases/`, and sign-off's `[[rebuilt]]` holds them to the committed
copies.

| Bench | What it does | Figures |
|---|---|---|
| `ron` | switch on, 1 mV forced across it, input swept over the range in 20 mV steps | `ron_peak_ohm`, `ron_min_ohm`, `ron_ratio`, `ron_peak_at_v`, `ron_span_gap_mv` |
| `settle` | full-range steps up and then down during hold, each settling through the next track phase | `settle_ns`, from the 50 % point of the track edge until `out` stays within 0.1 % of the step of the input's final value, the later of `settle_up_ns` and `settle_down_ns` |
| `pedestal` | DC input every 0.1 V from the bottom to the corner's top of the range, one hold edge each | `pedestal_mv` (largest magnitude), `pedestal_worst_mv` (signed), `pedestal_at_v`, `pedestal_lo_mv` and `pedestal_hi_mv` (signed ends), `pedestal_points` |
| `droop` | one track phase at one end of the range, then 70 ns of hold, with the input moved to the other end 1 ns after both gates are off and the 50 ns window opened 8 ns later, both ways | `droop_mv` (larger magnitude), `droop_up_mv`, `droop_down_mv`, and each direction's first reading against the tracked level |
| `feedthrough` | hold, AC from `in` to `out` at half the clock frequency with the input at the bottom, middle and top of the range | `feedthrough_db` (worst), `feedthrough_at_v` |
| `thd` | a coherent sine of 7 cycles in 64 clock periods, from the bottom to the top of the nominal range around half the corner's supply, through the source; after two warm-up periods, 64 tracked samples at the start of each hold edge and 64 held samples 40 ns after it, written to `samples.txt` | `thd_samples`; the post script `benches/tg/thd.tcl` prints `thd_dbc` (harmonics 2 to 9, folded), `hd2_dbc`, `hd3_dbc`, `sndr_db`, and the same of the tracked samples as `thd_track_dbc` and so on |
| `noise` | track, input at mid-range, `.noise` at `out` from 1 kHz to 100 GHz | `hold_noise_uvrms` |
| `ktc` | the same `.noise` run, then a `trnoise` source of that rms and a 1.7 ns step in series with the input at mid-range, and 64 held samples | `ktc_uvrms`, the spread of the samples, and `ktc_source_uvrms` |
| `capacitance` | `tgth_cap` alone, an AC source at 1 MHz from `out` to `vss` | `hold_pf`, the current over 2 pi f |
| `skew` | `clk` into `tgth_clkgen` loaded by `tgth_switch` and `tgth_cap`, DC input at the bottom, middle and top of the range, one hold and one track edge at each | `edge_skew_ps` (the largest magnitude of `phib`'s 50 % point less `phi`'s over both edges and the three levels), `edge_skew_signed_ps`, `edge_skew_at_v`, `edge_skew_edge` (1 the hold edge, 2 the track edge), and the hold edge's 10 to 90 % times `phi_fall_ps` and `phib_rise_ps`, the largest over the levels |
| `bias` | the switched-well gate only: the settle bench's full-range steps both ways through the track edge, with the well windows | `forward_bias_v` (the largest forward bias of the junctions below) and `forward_bias_junction` (1 to 5), `bias_out_well_v`, `bias_in_well_v`, `bias_well_vdd_v`, `bias_vss_well_v`, `bias_vss_in_v`, `window_gap_ns`, the least time from one well window's going off to the other's coming on at the run's two hold and two track edges (a window is on once it has moved a tenth of the supply from off), and `window_overlap_ns`, that gap's overlap when it is negative and 0 otherwise |

A settle or droop run fails rather than report a figure that means nothing:
`settle` when `out` has not settled by the end of a track phase, and `droop`
when a first reading lies more than 20 mV from the tracked level, which is
what a switch still conducting when the input moves gives. Each measurement
has known answers in `tests/bench.test`, where the same decks run around
plain circuits of ideal elements in `tests/cases/known/` in place of the
switch: RC switches of unequal up and down resistance for `settle`, a
current sink and leaks to either rail for `droop`, a late-opening switch
that must fail `droop`, capacitive dividers whose worst level comes first or
last for `feedthrough`, a pedestal bump of either sign peaking between
grid points, and for `bias` a switch whose well node steps to known forward
biases, the out side's the largest once and the well's over `vdd` once, with
the return window moved 500, 25 and 15 ps earlier (0.48 ns and 5 ps of
overlap, and 5 ps to spare), and a switch without a well node, which must
fail. The post script's known answers are in `tests/thd.test`:
records with a second harmonic at -60 dBc and a third at -70 dBc or the
reverse, and short, garbled, non-finite and non-coherent records and a
missing file, which must fail. The same file runs the SG13G2 `thd` deck at
`ss_hot` with its step and breakpoint spacing halved and with the default
solver in place of KLU, puts its held samples through ngspice's `fourier` as
a second simulation, and holds `noise` and `ktc` at `tt` within 35 % of
sqrt(kT/C) at 1 pF. `trnoise` does not repeat between runs, so `ktc` is a
draw that sign-off records as a goal and that gates nothing. The `thd` and
`ktc` decks need 66 clock periods of transient, so `thd` takes ngspice's KLU
solver, under which ngspice runs no `.noise`, and `ktc` keeps the default.
Sign-off runs the benches at every corner on the extracted cells (`noise`
and `ktc` at `tt` only), and `pedestal` once more with 30 fixed-seed mismatch samples at `tt`.

```
make decks KIT=ihp-sg13g2
tclsh bin/una bench sky130 -into build/cases -benches "settle droop"
tclsh bin/una run tests/cases/sky130/pedestal.sp -corner ff_hot
```

## Clock generator

`cells/tgth_clkgen.tcl` draws the clock generator `tgth_clkgen` on either
kit, and `una::netlist` writes its schematic beside `tgth_switch`. It turns
`clk`, high to track, into `phi` and `phib`: an input inverter drives `c`,
and `phi`'s driver takes `c` through a pass gate that is always on, where
`phib`'s driver takes it through an inverter, so that each path holds one
inverting and one non-inverting stage before its driver and the process
corners move the two paths alike, which one more inverter on one side would
not do. The drivers' nMOS are the sizing's `driver` wide, and the kit
table's `clkgen` entry gives the other stages as shares of it, the pMOS to
nMOS width ratio and the finger width; every device sits at the kit's
shortest L, nMOS and pMOS each in their own guard ring.

The `skew` bench holds the gap between the two clocks' 50 % points at the
switch to the specification's 20 ps. The channel that each clock sees
follows the input, so the gap moves with the level: on SKY130 the earlier
sizing's 8 um driver left 62 ps of skew at its worst corner on the switch's
schematic, and only 48 um brought it within the row's margin (design review,
Clock generator).
`tclsh bin/una size KIT -retrim -verify 1` keeps the committed geometry,
takes the smallest driver of the search's list whose `skew` bench meets the
row with its margin at every corner, sets the sizing's edge to the slower of
the two hold edges that it gives at `tt`, trims the dummies on the benches
with that driver, and writes the sizing. `tclsh tests/cases/study/clkgen.tcl
KIT DRIVER "KEY VALUE ..."` runs the `skew` bench on the committed switch
with another driver or clkgen entry, as the entries were chosen.

## Hold capacitor and layout rules

`cells/tgth_cap.tcl` draws the hold capacitor on either kit as 4 x 4 active
MIM units from the kit's own generator, with one ring of dummies whose
plates are both on `vss`. The kit table's `mim` entry gives the counts, and
`una::netlist::unit` solves the unit's side from the model so that the
active units hold 1 pF at nominal within 1 %: 5.44 um on SKY130 and 6.4 um
on SG13G2. `una::netlist` writes the same array as the `tgth_cap`
subcircuit.

Our own layout rules are KLayout Python scripts in `rules/`, which take
their layers from the kit table's `rules` entry through `una::rule`:

| Rule | Cell | Fails when |
|---|---|---|
| `centroid` | `tgth_cap` | the centroid of the units whose top plate reaches the `out` label lies more than 0.01 um from the centre of all units, or an edge unit is active |
| `guard_ring` | `tgth_switch`, `tgth_clkgen` | a gate lies outside a closed tap ring of the opposite type, a ring's contacts to the first metal leave a gap over the generator's pitch, or a ring's net, followed through its contacts, vias and metals, carries any label but its rail (`vss` for a p+ ring, `vdd` for an n+ ring) or none |

Each exits 1 on a fault and 2 on input it cannot read, and `make rules`
runs both on the built cells before every sign-off.

## Layout

| Path | Contents |
|---|---|
| `lib/unagate/` | the package |
| `kits/` | one table for each kit, and the small layout layer that the cells draw through, with the procedures both layers share in `kits/layout.tcl` |
| `benches/char/` | the characterisation deck |
| `benches/tg/` | the templates of the track-and-hold's testbench decks |
| `char/TAG/` | characterisation tables, fits and finger tables, generated |
| `cells/` | one Magic Tcl file for each cell |
| `rules/` | our own layout rules, one KLayout Python script each |
| `design/KIT/` | the sizing, and the netlist generated from it |
| `tests/` | tcltest files, bench decks and their known-answer fixtures, fault patches |
| `signoff/` | sign-off configurations, the locked limits and the open list |
| `doc/` | the design review, the characterisation results and the CI budget |

## Open items

`signoff/pending` lists every row of the specification that is not met yet,
and every cell, bench, fault and rule that is not built yet. Rows keyed
`tgth_sky130:...` and `tgth_sg13g2:...` are read by `signoff`. Rows keyed `unagate:...` are the
project's own. A row `unagate:case:TEST` marks a test case known to fail,
which `tests/all.tcl` reports as a listed miss. No release is cut while the
list holds a row, including a row shown out of reach after three recorded
attempts. Such a row stays listed with its best figure.

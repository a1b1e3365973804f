# Unagate

Unagate sizes CMOS sampling switches from simulation data and proves each
sizing on a real block. It is a Tcl package that runs from `tclsh` and inside
Magic 8.3. It characterises the kit's transistors with ngspice, chooses a
switch from that data, and draws the block that uses it, so that every
sizing is checked in layout, after extraction and at every corner of the
specification. The first block is a transmission-gate track-and-hold for a
10 MHz clock and a 1 pF hold capacitor, on SKY130 and IHP SG13G2.

The first cell is `tgth_switch` on SKY130, the transmission gate of the
track-and-hold with its dummies, drawn from `design/sky130/tgth.size.tcl`.
That sizing is still the starting point of the feasibility probes, not the
result of `una::size`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows at every corner, faults |
| Magic 8.3 | layout through the kit's device generators, extraction |
| ngspice | every simulation |
| netgen | LVS, called by `signoff` |
| KLayout | the kit's DRC deck, called by `signoff` |
| tclsh 8.6 with tcllib | the package itself (`json`, `tcltest`) |
| python3 3.11 or later | reads TOML through `tomllib` |

The process kits are read from `$PDK_ROOT` (`sky130A` and `ihp-sg13g2`).
`signoff` is a separate, tested command that this project runs and never
changes. Only a run whose last line is `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failed only on rows listed in
`signoff/pending`, and that is not a sign-off.

## Commands

```
make          # netlist and layout of the SKY130 switch, then signoff run
make test     # everything CI runs: tests/all.tcl, then make
```

Both install Debian's `tcllib` first when `tclsh` cannot load `json` and
`tcltest`. `make views KIT=sky130` rebuilds only the netlist and the layout.
The command-line tool is `bin/una`:

```
tclsh bin/una netlist sky130     # design/sky130/tgth.spice from the sizing
tclsh bin/una layout sky130      # build/sky130/gds/*.gds from cells/*.tcl
tclsh bin/una signoff sky130     # signoff run signoff/tgth_sky130.toml
tclsh bin/una run DECK -corner ss_hot
tclsh bin/una run DECK -corner "process ss vdd 1.62 temp -40" -params "vhold 0.2"
```

Every deck runs through `una::run::deck`, in a folder of its own under
`build/runs/`. The runner puts the temperature, the kit's models and the cells
after the title line. It sets `vdd` to the corner's supply and each value of
`-params` where the deck's own top-level `.param` lines assign them, and adds
`vdd` to the header when the deck leaves it out. Any other name that no such
line assigns is refused. Relative `.include` paths are taken from the deck's
folder. A run that fails leaves no folder behind.

In Tcl, `lappend auto_path lib` and `package require unagate` give
`una::kit`, `una::netlist`, `una::layout`, `una::signoff` and `una::run`.

## Layout

| Path | Contents |
|---|---|
| `lib/unagate/` | the package |
| `kits/` | one table for each kit, and on SKY130 the small layout layer that the cells draw through |
| `cells/` | one Magic Tcl file for each cell |
| `design/KIT/` | the sizing, and the netlist generated from it |
| `tests/` | tcltest files, bench decks and their known-answer fixtures, fault patches |
| `signoff/` | sign-off configurations, the locked limits and the open list |
| `doc/` | the design review table |

## Open items

`signoff/pending` lists every row of the specification that is not met yet,
and every cell, bench, fault and rule that is not built yet. Rows keyed
`tgth_sky130:...` are read by `signoff`. Rows keyed `unagate:...` are the
project's own. A row `unagate:case:TEST` marks a test case known to fail,
which `tests/all.tcl` reports as a listed miss. No release is cut while the
list holds a row, including a row shown out of reach after three recorded
attempts. Such a row stays listed with its best figure.

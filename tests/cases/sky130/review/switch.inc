* SKY130 switch in 5 um fingers, dummies in 4.5 um fingers

* Each finger takes half of a source or drain strip {strip} um wide, shared with its
* neighbour, so that the body junctions and their leakage are modelled. The probes
* left the areas at zero, which removes both.
.subckt nfinger d g s b w=5
x d g s b sky130_fd_pr__nfet_01v8 w={w} l={nlength} ad={w*strip/2} as={w*strip/2} pd={w+strip} ps={w+strip}
.ends

.subckt pfinger d g s b w=5
x d g s b sky130_fd_pr__pfet_01v8 w={w} l={plength} ad={w*strip/2} as={w*strip/2} pd={w+strip} ps={w+strip}
.ends

* main devices, 50 um and 100 um
.subckt nmain d g s b
x1 d g s b nfinger
x2 d g s b nfinger
x3 d g s b nfinger
x4 d g s b nfinger
x5 d g s b nfinger
x6 d g s b nfinger
x7 d g s b nfinger
x8 d g s b nfinger
x9 d g s b nfinger
x10 d g s b nfinger
.ends

.subckt pmain d g s b
x1 d g s b pfinger
x2 d g s b pfinger
x3 d g s b pfinger
x4 d g s b pfinger
x5 d g s b pfinger
x6 d g s b pfinger
x7 d g s b pfinger
x8 d g s b pfinger
x9 d g s b pfinger
x10 d g s b pfinger
x11 d g s b pfinger
x12 d g s b pfinger
x13 d g s b pfinger
x14 d g s b pfinger
x15 d g s b pfinger
x16 d g s b pfinger
x17 d g s b pfinger
x18 d g s b pfinger
x19 d g s b pfinger
x20 d g s b pfinger
.ends

* dummies at 0.45 of the main widths, drain and source both on t
.subckt ndummy t g b
x1 t g t b nfinger w=4.5
x2 t g t b nfinger w=4.5
x3 t g t b nfinger w=4.5
x4 t g t b nfinger w=4.5
x5 t g t b nfinger w=4.5
.ends

.subckt pdummy t g b
x1 t g t b pfinger w=4.5
x2 t g t b pfinger w=4.5
x3 t g t b pfinger w=4.5
x4 t g t b pfinger w=4.5
x5 t g t b pfinger w=4.5
x6 t g t b pfinger w=4.5
x7 t g t b pfinger w=4.5
x8 t g t b pfinger w=4.5
x9 t g t b pfinger w=4.5
x10 t g t b pfinger w=4.5
.ends

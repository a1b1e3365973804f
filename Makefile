# Unagate: views and sign-off of the track-and-hold blocks

KIT ?= sky130
TAG := $(if $(filter ihp-sg13g2,$(KIT)),sg13g2,$(KIT))
UNA := tclsh bin/una
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

.PHONY: all views netlist layout rules decks rebuilt signoff char junction size proof wiring test deps clean

all: signoff

# Sign-off's [[rebuilt]] entries hold the short grid, the finger pairs and
# the decks, built here under build/, to the committed copies.
signoff: views rules rebuilt
	$(UNA) signoff $(KIT)

# Our own layout rules on the built cells: the hold capacitor's centroid and
# the guard rings of the switch and the clock generator
rules: views
	$(UNA) rule centroid $(KIT)
	$(UNA) rule guard_ring $(KIT)
	$(UNA) rule guard_ring $(KIT) build/$(TAG)/gds/tgth_clkgen.gds tgth_clkgen

rebuilt: deps
	$(UNA) char $(KIT) -short -into build/char
	$(UNA) fingers $(KIT) -into build/char
	$(UNA) bench $(KIT) -into build/cases

views: netlist layout

# The testbench decks, from benches/tg/ and the kit table
decks: deps
	$(UNA) bench $(KIT)

netlist: deps
	$(UNA) netlist $(KIT)

layout: netlist
	$(UNA) layout $(KIT)

# Both devices over the kit's whole grid of L and finger width, the finger
# pairs of each style and the pMOS's drain junction
char: deps
	$(UNA) char $(KIT)
	$(UNA) fingers $(KIT)
	$(UNA) junction $(KIT)

# The pMOS's drain junction against reverse bias at every corner, one finger
# of each width at the kit's minimum L
junction: deps
	$(UNA) junction $(KIT)

# The sizing, or the best compromise when nothing meets every row, with the
# five best candidates held to the generated benches on their schematics.
# The topology scan puts the plain gate first on both kits. The gate whose
# pMOS well is switched is searched the same way into build/size/well, and
# prints its front beside the plain gate's; a sizing of it that met every
# row would take the plain gate's place in design/ once the switch cell draws
# it. CI reads the committed sizing and never runs this.
size: deps
	$(UNA) size $(KIT) -topology plain -best -verify 5
	$(UNA) size $(KIT) -topology well -best -verify 5 -into build/size/well

# The proof outside sign-off: the predictions held to the benches on
# schematic netlists at every corner of the proof, and the wiring terms to a
# fresh extraction of the committed switch, into doc/proof_TAG.md. It ends
# non-zero on a miss that signoff/pending does not list.
proof: views
	signoff extract --out build/signoff/extract_$(TAG) --to build/extracted/$(TAG) signoff/tgth_$(TAG).toml tgth_switch
	$(UNA) proof $(KIT) -netlist build/extracted/$(TAG)/tgth_switch.spice

# The wiring terms per finger from the extraction of the committed switch,
# after make size and make views have drawn it
wiring: views
	signoff extract --out build/signoff/extract_$(TAG) --to build/extracted/$(TAG) signoff/tgth_$(TAG).toml tgth_switch
	$(UNA) wiring $(KIT) build/extracted/$(TAG)/tgth_switch.spice

# Each kit's sign-off through the same target that make runs alone
test: deps
	tclsh tests/all.tcl
	$(MAKE) signoff KIT=sky130
	$(MAKE) signoff KIT=ihp-sg13g2

# tcllib gives tclsh and Magic the json, tcltest and math packages
deps:
	@printf 'package require json\npackage require tcltest\npackage require math::optimize\n' | tclsh >/dev/null 2>&1 \
		|| { $(SUDO) apt-get update -q && $(SUDO) apt-get install -y -q tcllib; }

clean:
	rm -rf build

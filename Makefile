# Unagate: views and sign-off of the track-and-hold blocks

KIT ?= sky130
TAG := $(if $(filter ihp-sg13g2,$(KIT)),sg13g2,$(KIT))
UNA := tclsh bin/una
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

.PHONY: all views netlist layout decks signoff char size test deps clean

all: signoff

signoff: views
	$(UNA) signoff $(KIT)

views: netlist layout

# The testbench decks, from benches/tg/ and the kit table
decks: deps
	$(UNA) bench $(KIT)

netlist: deps
	$(UNA) netlist $(KIT)

layout: netlist
	$(UNA) layout $(KIT)

# Both devices over the kit's whole grid of L and finger width, and the
# finger pairs of each style
char: deps
	$(UNA) char $(KIT)
	$(UNA) fingers $(KIT)

# The sizing, or the best compromise when nothing meets every row. The
# topology scan puts the plain gate first on both kits.
size: deps
	$(UNA) size $(KIT) -topology plain -best

# The short grid and the decks are rebuilt under build/, where sign-off's
# [[rebuilt]] holds them to the committed copies.
test: deps
	tclsh tests/all.tcl
	$(UNA) char sky130 -short -into build/char
	$(UNA) char ihp-sg13g2 -short -into build/char
	$(UNA) fingers sky130 -into build/char
	$(UNA) fingers ihp-sg13g2 -into build/char
	$(UNA) bench sky130 -into build/cases
	$(UNA) bench ihp-sg13g2 -into build/cases
	$(MAKE) signoff KIT=sky130
	$(MAKE) signoff KIT=ihp-sg13g2

# tcllib gives tclsh and Magic the json, tcltest and math packages
deps:
	@printf 'package require json\npackage require tcltest\npackage require math::optimize\n' | tclsh >/dev/null 2>&1 \
		|| { $(SUDO) apt-get update -q && $(SUDO) apt-get install -y -q tcllib; }

clean:
	rm -rf build

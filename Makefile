# Unagate: views and sign-off of the track-and-hold blocks

KIT ?= sky130
TAG := $(if $(filter ihp-sg13g2,$(KIT)),sg13g2,$(KIT))
UNA := tclsh bin/una
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

.PHONY: all views netlist layout signoff test deps clean

all: signoff

signoff: views
	$(UNA) signoff $(KIT)

views: netlist layout

netlist: deps
	$(UNA) netlist $(KIT)

layout: netlist
	$(UNA) layout $(KIT)

test: deps
	tclsh tests/all.tcl
	$(MAKE) signoff KIT=sky130

# tcllib gives tclsh and Magic the json and tcltest packages
deps:
	@printf 'package require json\npackage require tcltest\n' | tclsh >/dev/null 2>&1 \
		|| { $(SUDO) apt-get update -q && $(SUDO) apt-get install -y -q tcllib; }

clean:
	rm -rf build

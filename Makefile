# kerf-tune
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
TCLSH ?= tclsh

.PHONY: all netlist layout test signoff hand clean

all: netlist layout signoff

# Schematic, symbol and netlist
# Give xschem a ~/.xschem and memory undo, or runs started together can exit 1 with no netlist.
netlist:
	$(TCLSH) bin/kerf emit uwb_ring
	mkdir -p $(HOME)/.xschem build/netlist
	rm -f build/netlist/uwb_ring.spice
	cd xschem && PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o ../build/netlist -N uwb_ring.spice uwb_ring.sch
	test -s build/netlist/uwb_ring.spice

# Layout
layout:
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/uwb_ring.tcl < /dev/null

test: netlist
	$(TCLSH) tests/all.tcl

signoff:
	signoff run signoff/uwb_ring.toml

# Inputs of the hand calculation in doc/uwb_ring.md
hand:
	mkdir -p build/hand
	sed 's#$$PDK_ROOT#$(PDK_ROOT)#' benches/hand/ieff.sp > build/hand/ieff.sp
	cd build/hand && ngspice -b ieff.sp 2>&1 | grep '_per_um = '

clean:
	rm -rf build

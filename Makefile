# kerf-tune
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
TCLSH ?= tclsh

.PHONY: all packages size size-winner size-pump characterise rank datasheets cace netlist layout extract loss loss-nominal model model-fit model-compare test signoff vctrl clean

all: packages size rank netlist layout extract signoff model-fit model-compare datasheets

# System packages that are missing, installed with apt-get
packages:
	bin/install-packages

VARIANTS = plain inverter_pmos inverter_resistor buffer_resistor buffer_pmos

# Extraction loss that make size, make size-winner and make rank size
# against: each corner's own wiring, measured on the block by make loss
SIZING_LOSS ?= designs/extraction_loss.tcl
WINNER = $(shell cat designs/winner)

# Device figures of every corner
characterise:
	$(TCLSH) bin/kerf characterise --corner all

# Sizes of every variant, the winner's as the block's, then the charge pump's
# kerf size exits 1 when its design misses a row. That stops make size for the
# winner; another variant's miss is printed and left to the ranking, but any
# other failure (no summary line in its log) stops make size too.
size: characterise
	mkdir -p build/size
	for variant in $(VARIANTS); do \
	    $(TCLSH) bin/kerf size $$variant --loss $(SIZING_LOSS) > build/size/$$variant.log 2>&1; status=$$?; \
	    cat build/size/$$variant.log; \
	    [ $$status -eq 0 ] && continue; \
	    [ $$variant = $(WINNER) ] && exit 1; \
	    grep -q "^kerf size: $$variant misses " build/size/$$variant.log || exit 1; \
	    echo "make size: $$variant misses a row; the ranking shows it"; \
	done
	cp designs/$(WINNER).sizes designs/uwb_ring.sizes
	$(MAKE) size-pump

# Sizes of the charge pump, against the block's netlist on its hold node
size-pump: characterise netlist
	$(TCLSH) bin/kerf size charge_pump

# Sizes of the winner alone
size-winner: characterise
	$(TCLSH) bin/kerf size $(WINNER) --loss $(SIZING_LOSS)
	cp designs/$(WINNER).sizes designs/uwb_ring.sizes

# Ranked report of every variant, and the winner's name
rank:
	$(TCLSH) bin/kerf rank --loss $(SIZING_LOSS)

# CACE in a virtual environment under build/
# Where it does not install, kerf datasheet runs plain ngspice decks and says so.
# A cace that installed but cannot start (CACE 2.13 without tkinter, say) stops
# here with its last error line, so no datasheet runs on a broken CACE.
CACE_ENV ?= build/cace
cace:
	test -x $(CACE_ENV)/bin/cace || { python3 -m venv $(CACE_ENV) && $(CACE_ENV)/bin/pip install -q -r datasheets/requirements.txt; } \
	    || echo "make cace: cace did not install; kerf datasheet will run plain ngspice decks"
	@if [ -x $(CACE_ENV)/bin/cace ]; then \
	    if $(CACE_ENV)/bin/cace --version > $(CACE_ENV)/start.log 2>&1; then \
	        echo "make cace: $$(tail -n 1 $(CACE_ENV)/start.log) starts"; \
	    else \
	        last=$$(grep -v '^[[:space:]]*$$' $(CACE_ENV)/start.log | tail -n 1); \
	        echo "make cace: $(CACE_ENV)/bin/cace cannot start: $${last:-it printed nothing}"; \
	        exit 1; \
	    fi; \
	fi

# Datasheet of every variant; the winner's takes the last sign-off run's extracted figures
datasheets: cace netlist
	for variant in $(VARIANTS); do $(TCLSH) bin/kerf datasheet $$variant --cace $(CACE_ENV)/bin/cace || exit 1; done

# Schematics, symbols and netlists of the block and of every variant
# Give xschem a ~/.xschem and memory undo, or runs started together can exit 1 with no netlist.
netlist:
	mkdir -p $(HOME)/.xschem build/netlist
	for cell in uwb_ring $(VARIANTS) charge_pump; do \
	    $(TCLSH) bin/kerf emit $$cell || exit 1; \
	    rm -f build/netlist/$$cell.spice; \
	    (cd xschem && PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	        --tcl 'set undo_type memory; set top_is_subckt 1' \
	        -o ../build/netlist -N $$cell.spice $$cell.sch) || exit 1; \
	    test -s build/netlist/$$cell.spice || exit 1; \
	done

# Layout, GDS and LEF
layout:
	mkdir -p build/gds build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/uwb_ring.tcl < /dev/null

# Corner extractions: the GDS at the Magic style of each corner's res and cap
# The wiring bench of signoff/uwb_ring.toml runs on these.
extract:
	$(TCLSH) bin/kerf extract

# Extraction loss of the block as built, for the next make size
# The tune and burst benches on the schematic and the wiring bench on the
# corner extractions; run it after make netlist layout, outside CI. signoff
# sim exits 1 when a row misses, which is a figure here, so kerf loss judges
# the runs by their logs.
LOSS_RUNS = build/loss
loss: extract
	-signoff sim signoff/uwb_ring.toml tune burst --schematic --out $(LOSS_RUNS)/schematic
	-signoff sim signoff/uwb_ring.toml wiring --out $(LOSS_RUNS)/wiring
	$(TCLSH) bin/kerf loss --schematic $(LOSS_RUNS)/schematic --extracted $(LOSS_RUNS)/wiring \
	    --netlist $(LOSS_RUNS)/wiring/netlists/uwb_ring.spice \
	    --design "the block of designs/uwb_ring.sizes, by make loss" --out $(SIZING_LOSS)

# Extraction loss on signoff's nominal wiring, from the tune and burst benches of its run
loss-nominal:
	-signoff sim signoff/uwb_ring.toml tune burst --schematic --out $(LOSS_RUNS)/schematic
	-signoff sim signoff/uwb_ring.toml tune burst --out $(LOSS_RUNS)/nominal
	$(TCLSH) bin/kerf loss --bench tune --schematic $(LOSS_RUNS)/schematic --extracted $(LOSS_RUNS)/nominal \
	    --netlist $(LOSS_RUNS)/nominal/netlists/uwb_ring.spice \
	    --design "the block of designs/uwb_ring.sizes, by make loss-nominal" --out designs/extraction_loss_nominal.tcl

# Verilog-A model, compiled to OSDI
model:
	mkdir -p build/model
	openvaf views/uwb_ring.va -o build/model/uwb_ring.osdi

# Model tables from the last sign-off run, and the model against the extracted block
model-fit:
	$(TCLSH) bin/kerf model

model-compare:
	$(TCLSH) bin/kerf model --compare

test: packages characterise netlist layout cace
	$(TCLSH) tests/all.tcl

signoff: extract
	signoff run signoff/uwb_ring.toml

# VCTRL pin load of the extracted block, at every corner and at ff 85 C
vctrl:
	signoff sim signoff/uwb_ring.toml vctrl --out build/vctrl/corners
	signoff sim signoff/uwb_ring.toml vctrl --corner ff --at temp=85 --out build/vctrl/ff_hot

clean:
	rm -rf build

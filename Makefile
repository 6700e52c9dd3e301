# ponder-wear build: layouts from the Magic Tcl generators, netlists from xschem

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH ?= tclsh

CELLS := $(patsubst schematic/%.sch,%,$(wildcard schematic/pw_*.sch))
GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)

.PHONY: all layouts netlists check clean
all: layouts netlists

# every test cell is drawn from all the generators
PRIM := $(wildcard prim/*.tcl)

layouts: $(GDS)
netlists: $(SPICE)

include schematic/netlist.mk

build/gds/%.gds: $(PRIM)
	@mkdir -p build/gds build/mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) prim/testcells.tcl $* > build/mag/$*.log 2>&1 || { cat build/mag/$*.log; exit 1; }
	@grep -E '^$*: bbox' build/mag/$*.log
	@test -s $@

# tests, then the whole primitives sign-off, then the open items
check: all
	$(TCLSH) tests/all.tcl
	signoff extract signoff/primitives.toml pw_inverter_pair
	$(TCLSH) checks/net_match.tcl build/extracted/pw_inverter_pair.spice OUTA OUTB
	signoff run signoff/primitives.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

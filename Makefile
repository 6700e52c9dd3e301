# ponder-wear build: layouts from the Magic Tcl generators, netlists from xschem

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH ?= tclsh

CELLS := $(patsubst schematic/%.sch,%,$(wildcard schematic/pw_*.sch))
BLOCKS := hci_sensor
HCI_PARTS := hci_front hci_integrator hci_drivers hci_bias
# parts that have a layout generator in blocks/
DRAWN := hci_front hci_integrator hci_drivers hci_bias
GDS := $(CELLS:%=build/gds/%.gds) $(DRAWN:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
BENCHES := $(patsubst bench/%.sch,build/bench/%.spice,$(wildcard bench/tb_*.sch))

.PHONY: all layouts netlists check check-rings pictures clean
all: layouts netlists

# every test cell is drawn from all the generators
PRIM := $(wildcard prim/*.tcl)

layouts: $(GDS)
netlists: $(SPICE) $(BLOCKS:%=build/spice/%.spice) $(HCI_PARTS:%=build/spice/%.spice) $(BENCHES)

include schematic/netlist.mk

# The HCI sensor's schematic and symbol, and those of its parts, are written
# from the device table in one run. They are committed, and rewritten
# whenever the table is newer, so a patch to the table reaches every netlist.
HCI_VIEWS := $(foreach cell,hci_sensor $(HCI_PARTS),schematic/$(cell).sch schematic/$(cell).sym)

$(HCI_VIEWS) &: schematic/hci_sensor.tcl
	$(TCLSH) schematic/hci_sensor.tcl schematic

build/gds/%.gds: $(PRIM)
	@mkdir -p build/gds build/mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) prim/testcells.tcl $* > build/mag/$*.log 2>&1 || { cat build/mag/$*.log; exit 1; }
	@grep -E '^$*: bbox' build/mag/$*.log
	@test -s $@

# each drawn part from its generator, the primitives and the device table
$(DRAWN:%=build/gds/%.gds): build/gds/%.gds: blocks/build.tcl blocks/%.tcl blocks/parts.tcl $(PRIM) schematic/hci_sensor.tcl
	@mkdir -p build/gds build/mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) blocks/build.tcl $* > build/mag/$*.log 2>&1 || { cat build/mag/$*.log; exit 1; }
	@grep -E '^$*: ' build/mag/$*.log
	@test -s $@

# matched nets of each test cell, for checks/net_match.tcl
MATCH_pw_inverter_pair := GAN GBN GAP GBP OUTA OUTB
MATCH_pw_resistor_array := A1 B2 A2 B1
MATCH_pw_mim_array := CA CB
MATCH_pw_current_mirror := PA PB
MATCHED := $(filter $(CELLS),pw_inverter_pair pw_resistor_array pw_mim_array pw_current_mirror)

# matched pairs of each drawn part, each held to its own limit from the
# capacitance budget, and the switching nets that they must couple to alike
PART_MATCH_hci_front := -pair inv inv_s inv_r -pair sout sout_s sout_r -pair n1 n1_s n1_r -pair G G_S G_R \
	-switch vdds -switch G_S/G_R -switch IN_SP/IN_RP -switch PU_B
PART_MATCH_hci_integrator := -pair g2 g2_s g2_r -pair n1 n1_s n1_r -pair d2 d2_s d2_r -pair OUT OUT_S OUT_R \
	-switch vdds -switch gr -switch clamp -switch PRE_B -switch n1_s/n1_r -switch OUT_S/OUT_R
PART_MATCH_hci_drivers := -pair DRV DRV_S DRV_R -pair xa xa_s xa_r -pair pg pg_s pg_r \
	-switch IN_SN/IN_RN -switch SENSE_B -switch en -switch vdds -switch vtl
# hci_bias has no twin nets; its shared nets are printed against their budget rows
PART_MATCH_hci_bias := -net vdds -net gr -net vtl -net vref

# matched pairs that the capacitance budget has no row for, each held to
# net_match's own 0.1 fF: the stress driver's inner nets, which hold still
# while the pulses run
PART_LIMIT_hci_drivers := -pair ps ps_s ps_r -pair ns ns_s ns_r -pair sa sa_s sa_r -pair sb sb_s sb_r \
	-limit 0.1 -switch IN_SN/IN_RN -switch SENSE_B -switch en -switch vdds -switch vtl

# cells whose transistors must each sit inside a closed guard ring of their tap type
RINGED := $(filter $(CELLS),pw_guard_ring pw_inverter_pair pw_current_mirror) $(DRAWN)

check-rings: layouts
	@status=0; \
	for cell in $(RINGED); do \
		PW_GDS=build/gds/$$cell.gds PW_CELL=$$cell $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
			checks/ring_enclosure.tcl > build/mag/ring_$$cell.log 2>&1 || status=1; \
		grep '^ring enclosure' build/mag/ring_$$cell.log || status=1; \
	done; \
	exit $$status

# The whole primitives and HCI sensor sign-offs, the capacitance match of the
# matched nets, the HCI parts against the flat block, the open items, and last
# the tests, some of which read the sign-off's figures. Every step runs, and
# any failure fails the target.
check: all
	@status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/hci_sensor.toml || status=1; \
	signoff extract signoff/primitives.toml $(MATCHED) || status=1; \
	$(foreach cell,$(MATCHED),echo "net match $(cell)"; $(TCLSH) checks/net_match.tcl build/extracted/$(cell).spice $(MATCH_$(cell)) || status=1;) \
	signoff extract signoff/hci_sensor.toml $(DRAWN) || status=1; \
	$(foreach cell,$(DRAWN),echo "net match $(cell)"; $(TCLSH) checks/net_match.tcl build/extracted/$(cell).spice \
		-budget checks/capacitance_budget.txt $(PART_MATCH_$(cell)) || status=1;) \
	$(foreach cell,$(DRAWN),$(if $(PART_LIMIT_$(cell)),echo "net match $(cell): pairs outside the budget"; \
		$(TCLSH) checks/net_match.tcl build/extracted/$(cell).spice $(PART_LIMIT_$(cell)) || status=1;)) \
	echo "parts hci_sensor"; \
	$(TCLSH) checks/parts.tcl build/spice/hci_sensor.spice $(HCI_PARTS:%=build/spice/%.spice) || status=1; \
	$(MAKE) -s check-rings || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	$(TCLSH) tests/all.tcl || status=1; \
	exit $$status

# pictures of the drawn parts for the block document, committed with their generator
PYTHON_EXE ?= python3
pictures: $(DRAWN:%=doc/%.png)

doc/%.png: build/gds/%.gds doc/render_layout.py
	$(PYTHON_EXE) doc/render_layout.py $< $* $@

clean:
	rm -rf build

# schematic/netlist.mk -- netlist xschem schematics to LVS SPICE netlists.
# Included by the main Makefile.  Needs xschem and the sky130A kit under $PDK_ROOT.
#
#   make build/spice/pw_inverter_pair.spice
#
# Output: build/spice/CELL.spice holding ".subckt CELL <ports>", the kit
# devices as "X... sky130_fd_pr__nfet_01v8 ... L= W= nf= m=" lines and ".ends";
# no top-level instance and no ".end".
#
# xschem options used (xschem 3.4.x):
#   -n -s -q -x -r      netlist, SPICE, quit when done, no X, no readline
#   --rcfile            the kit's xschemrc (library path with sky130_fd_pr/)
#   lvs_netlist 1       top level written as .subckt/.ends and devices written
#                       with their lvs_format (L W nf m only); top_is_subckt 1
#                       alone gives the wrapper but the simulation format.
#                       (There is no "top_subckt" variable: it is ignored.)
#   undo_type memory    no undo files on disk: parallel runs (make -j) collide
#                       there and some exit 1.
#   bespice_listen_port {}  do not open the kit's TCP listener (port 2022).
#   -o DIR -N FILE      output folder and file name.
# The port order of the .subckt line is the pin order of schematic/CELL.sym when
# that symbol exists (pin instance order in the .sch otherwise), so the symbol
# is a prerequisite when present.  $HOME/.xschem is made first: without it some
# runs exit 1 and write nothing.  xschem exits 0 on a missing symbol or an
# unreadable schematic line, so its log (CELL.spice.log, removed on success) is
# checked too.  The recipe fails if xschem fails or writes no netlist, an empty
# one, one without ".subckt CELL", or one with a missing symbol.

XSCHEM ?= xschem

# Netlist format: 1 writes the LVS form (L W nf m only). A cell that is
# simulated at schematic stage sets 0, so its devices keep the junction
# areas and perimeters of the schematic.
PW_LVS_NETLIST ?= 1
build/spice/hci_sensor.spice: PW_LVS_NETLIST = 0

# $(call PW_NETLIST_FAIL,message): show xschem's log, drop the netlist, fail.
PW_NETLIST_FAIL = { cat $@.log >&2; rm -f $@ $@.log; echo "netlist.mk: $(1)" >&2; exit 1; }

define PW_XSCHEM_NETLIST
	@mkdir -p "$$HOME/.xschem"
	@rm -f $@ $@.log
	$(XSCHEM) -n -s -q -x -r --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl 'set lvs_netlist $(PW_LVS_NETLIST); set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}' -o $(@D) -N $(@F) $< >$@.log 2>&1 || $(call PW_NETLIST_FAIL,xschem failed on $<)
	@test -s $@ || $(call PW_NETLIST_FAIL,xschem wrote no netlist (or an empty one) for $<)
	@grep -Eq '^\.subckt $(*F)( |$$)' $@ || $(call PW_NETLIST_FAIL,no '.subckt $(*F)' line in $@)
	@! grep -q 'IS MISSING' $@ || $(call PW_NETLIST_FAIL,missing symbol in $<)
	@! grep -Eq 'Symbol not found|SKIP RECORD' $@.log || $(call PW_NETLIST_FAIL,xschem could not read all of $<)
	@rm -f $@.log
endef

build/spice:
	mkdir -p $@

# With a symbol beside the schematic (its pins give the port order).
build/spice/%.spice: schematic/%.sch schematic/%.sym | build/spice
	$(PW_XSCHEM_NETLIST)

# Schematic without a symbol.
build/spice/%.spice: schematic/%.sch | build/spice
	$(PW_XSCHEM_NETLIST)

# Testbenches under bench/: a plain deck for ngspice, with the project's
# symbols found in schematic/. The cells themselves come from build/spice.
build/bench:
	mkdir -p $@

build/bench/%.spice: bench/%.sch $(wildcard schematic/*.sym) | build/bench
	@mkdir -p "$$HOME/.xschem"
	@rm -f $@ $@.log
	$(XSCHEM) -n -s -q -x -r --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl 'set lvs_netlist 0; set top_is_subckt 0; set undo_type memory; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$(CURDIR)/schematic' -o $(@D) -N $(@F) $< >$@.log 2>&1 || $(call PW_NETLIST_FAIL,xschem failed on $<)
	@test -s $@ || $(call PW_NETLIST_FAIL,xschem wrote no netlist (or an empty one) for $<)
	@grep -q '^\.control' $@ || $(call PW_NETLIST_FAIL,no .control block in $@)
	@! grep -q 'IS MISSING' $@ || $(call PW_NETLIST_FAIL,missing symbol in $<)
	@! grep -Eq 'Symbol not found|SKIP RECORD' $@.log || $(call PW_NETLIST_FAIL,xschem could not read all of $<)
	@rm -f $@.log

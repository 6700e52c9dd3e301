# ponder-wear

ponder-wear is a library of Magic layout primitives for the SKY130 process, written in Tcl, and a set of on-chip wear-out monitors built only from those primitives. The first monitor is a hot-carrier (HCI) sensor that follows the transition-time scheme of "New HCI and TDDB sensors based on transition time monitoring" (Scientia Iranica D, 2015). Its schematic and its sweep, mismatch and supply testbenches exist and are held to the specification at schematic stage. Its four layout parts, `hci_front`, `hci_integrator`, `hci_drivers` and `hci_bias`, are drawn and signed off for DRC and LVS, and the top cell is not drawn yet.

Each primitive is one generator in `prim/`, a Tcl proc that takes a parameter dict, checks it, draws a new cell in Magic and returns the cell's bounding box and the location and layer of each pin. Every primitive has a test cell `pw_<primitive>` with an xschem schematic in `schematic/`.

| primitive | generator | test cell | state |
|---|---|---|---|
| guard ring | `prim/guard_ring.tcl` | `pw_guard_ring` | drawn, signed off |
| common-centroid inverter pair | `prim/inverter_pair.tcl` | `pw_inverter_pair` | drawn, signed off |
| poly-resistor strip array | `prim/resistor_array.tcl` | `pw_resistor_array` | drawn, signed off |
| shielded MiM array | `prim/mim_array.tcl` | `pw_mim_array` | drawn, signed off |
| current mirror | `prim/current_mirror.tcl` | `pw_current_mirror` | drawn, signed off |

## The inverter pair

The pair holds two CMOS inverters, A and B, drawn as a cross-coupled quad. The NMOS devices sit in two rows around a shared source rail, A B in the upper row and B A in the lower one, and the PMOS devices sit in two rows of their own above and below, in the same pattern. Every slot holds an even number of fingers with a source strip at each end, so both drains get the same number of shared strips. Each row ends in dummies tied to its source. The NMOS rows have a p-tap guard ring on VSS, and each PMOS row has an n-tap ring in its n-well, all drawn by the guard-ring generator. Each net leaves on met1 columns outside the rings, an inner column on one side and an outer one on the other, A inner on the left and B inner on the right. A net's top half and bottom half are joined by a met2 bridge across the NMOS source rail, where each pair of twin nets (NMOS gates, outputs, PMOS gates) takes two tracks, each between two VSS shield tracks. Every column runs the full height of its net and has a VSS shield column beside it, so the two nets of a pair carry the same wiring and see the same neighbours, and the two branches hardly couple through the routing. The rail under the bridges is li only.

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `wn`, `wp` | total NMOS and PMOS width of each inverter (um), split over two slots of `fingers` fingers |
| `l` | gate length (um), at least 0.15 |
| `fingers` | fingers per slot, even |
| `dummies` | dummy gates at each row end |
| `ring` | guard-ring width (um), at least 0.23 |
| `gate_an`, `gate_ap`, `gate_bn`, `gate_bp` | NMOS and PMOS gate nets of inverters A and B |
| `out_a`, `out_b` | the two outputs |
| `pullup` | source net of the PMOS devices |
| `well` | n-well and n-tap ring net |
| `vss` | NMOS source and p-tap ring net, the only substrate net |

When `pullup` differs from `well`, the PMOS sources get a rail of their own, taken out on a further column.

The test cell `pw_inverter_pair` has Wn = 2.4 um and Wp = 4.8 um per inverter at L = 0.15 um, in two slots of two fingers each, one dummy at each row end and 0.29 um rings. Its ports are GAN GAP GBN GBP OUTA OUTB VDD VSS. In the pair bench of `signoff run signoff/primitives.toml`, with 60 fF on each output and 300 ps input edges, the fall time at tt is 144.6 ps and the rise time 201.7 ps, and the two inverters agree exactly (0.000%) at tt, ss_cold and ff_hot. In `make check` the extracted gate and output nets match pair by pair, and so does their coupling to the other pairs.

## The resistor strip array

The array holds one or two res_high_po_0p35 resistors, each of `strips` strips in series, interleaved A B A B so that the second resistor is the mirror image of the first. Every strip is 0.35 um wide with a 2.16 um contact head at each end, and the strips are 0.48 um apart. The series straps run on met1 across the heads. The first resistor contacts its heads in the outer half and the second in the inner half, so one resistor's strap can pass over the other's heads. With one strip there is no strap, and both resistors contact the inner half, which keeps the array an exact mirror image. Both ends of each resistor leave from the inner half of their head on met1 and cross the p-tap ring on met2, so the exits of the two resistors have the same length. The end dummies are shorted to the ring at both heads, and the ring is on the `vss` net.

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `length` | strip length (um) as the kit's model counts it, the drawn body plus 0.16 um, at least 0.5 |
| `strips` | strips per resistor |
| `resistors` | one or two resistors, each as {name end1 end2} |
| `dummies` | dummy strips at each end of the row |
| `vss` | ring and dummy net, the substrate net |
| `ring` | guard-ring width (um), at least 0.23 |

Because the second resistor mirrors the first, its `end2` is the twin of the first one's `end1`. The test cell `pw_resistor_array` holds the R1 pair, two resistors of four 8.32 um strips each (ports A1 A2 B1 B2 VSS). Its resistance at tt, 27 C is 36.965 kohm in the resistors bench of `signoff run signoff/primitives.toml`, equal to the model's hand value (`tests/resistor_array.test`).

## The MiM array

The MiM array holds one or two cap_mim_m3_1 capacitors in a grid drawn from a pattern of letters, with D for a dummy unit and a ring of dummies around the array. The bottom plates sit on one met3 sheet on the `bottom` net, and a met2 ground plane and a met3 and met4 shield ring on the `shield` net surround it. Each row of units gets a met4 wire of the first net above it and one of the second net below it. The first net leaves through an opening at the left of the ring and the second at the right, so both nets have the same wiring and never cross. The dummies' top plates are tied to the bottom net. When `bottom` differs from `shield`, the sheet is drawn clear of the ring and leaves through an opening in its lower side, which gives the floating capacitor that the HCI sensor needs for Cc. With `plane frame` the met2 plane is kept under the shield ring only, so a floating sheet sees open field below it, and the array can sit over resistor strips or devices as long as every nwell, diff, tap, poly, li1 or met1 shape under a unit lies wholly inside it (rule capm.10, checked by `checks/capm_straddle.py`). With `dummies none` the outer units need not be dummies, and a row of capacitors needs only the gap where its wire runs (above it for the first net, below it for the second), so a small capacitor can be one unit beside one dummy with a small sheet: Cc of the HCI sensor is drawn so, because the ring of eight dummies put 12.8 fF of its sheet on n1.

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `unit` | unit side (um), or {w l} |
| `pattern` | rows of letters, D for a dummy; the outer ring must be all D |
| `nets` | letter and top-plate net of each capacitor, the first leaving left and the second right |
| `bottom` | bottom-plate net |
| `shield` | ground plane and shield ring net |
| `plane` | optional: `full` (the default) for a met2 plane under the whole array, `frame` for one under the shield ring only |

The test cell `pw_mim_array` has CA and CB of two 15.65 um units each in one ABBA row (ports CA CB VSS). At tt, 27 C, CA is 1.035 pF in the mim bench of `signoff run signoff/primitives.toml`. The model's hand value is 0.999 pF (`tests/mim_array.test`), and the difference is the extracted wiring.

## The current mirror

The current-mirror generator draws one row of nfet_01v8 or pfet_01v8 fingers in a guard ring. Each device owns one or more slots, and every slot holds an even number of fingers with a source strip at each end. Devices that share a source net are interdigitated in one diffusion in a centroid-symmetric order, for example B B B B A B B B B for a 1:8 mirror. Two devices of 4, 8, 12 and so on slots each are placed as A B B A B A A B, so each has one slot against the end dummies. Devices on different source nets get diffusions of their own, and the dummies are tied to the source beside them. Every slot has a met1 drain strap of the same length, rising to a met2 drain track that spans the row between two met2 shields on the bulk net, so the drains of a pair see the same neighbours. Gates run on met1 tracks below the source rail. Each net leaves the ring on met2 to a met1 column outside it, where its pin is, and the bulk pin is on the ring. A diode-connected device is one whose gate and drain nets are equal.

| parameter | meaning |
|---|---|
| `cell` | name of the new cell |
| `type` | `n` (nfet_01v8, p-tap ring) or `p` (pfet_01v8, n-tap ring in its own n-well) |
| `w` | width of one finger (um), 0.42 to 100 |
| `l` | gate length (um), 0.15 to 8 |
| `fingers` | fingers per slot, even, 2 to 16 |
| `devices` | list of {name gate drain source slots}, 1 to 32 slots each |
| `dummies` | dummy gates at each row end, 0 to 4 |
| `bulk` | ring net, the substrate net for `n` and the well net for `p` |
| `ring` | guard-ring width (um), 0.23 to 2 |

The test cell `pw_current_mirror` holds an NMOS 1:8 mirror (MREF diode-connected on IREF with one slot, MOUT on IOUT with eight, sources on VSS) and a PMOS pair (MPA and MPB with four slots each, drains PA and PB, gate PG, sources and well on VDD), each in its own 0.29 um ring. Both rows use 1 um fingers at L = 0.5 um, two fingers a slot and one dummy at each end. Its ports are IREF IOUT PA PB PG VDD VSS. The mirror bench of `signoff run signoff/primitives.toml` forces 10 uA into IREF. With IOUT held at VDD/2 the ratio at tt is 8.13, the slot ratio plus 1.6% of channel-length modulation, and with IOUT held at the voltage of IREF it is 8.00 (`tests/current_mirror.test`).

## The HCI sensor

`hci_sensor` compares the falling edge of an aged NMOS inverter with that of a fresh twin, through a semi-inverter with R1 in its pull-up, a coupled PMOS and a mirror that discharges a MiM capacitor once per edge. The NMOS gates are driven from a drive level V_TL of two thirds of VDD, made inside the block by a resistor divider and an OTA, because a lower gate drive makes the fall more sensitive to the threshold. `doc/hci_sensor.rst` describes the design, its ports, the output load for which its figures hold (100 fF, 1 nA, 1 µs), its modes and the measurement sequence.

The schematic `schematic/hci_sensor.sch` and its symbol are written by `schematic/hci_sensor.tcl` from a device table, so the table is edited and not the schematic. Every group of the table names the primitive that places its devices and the part of the layout that will hold them, and the same run writes a schematic and a symbol for each of the four parts. `make` rewrites all ten files whenever the table is newer than them, and `tests/hci_sensor.test` fails when a committed one differs from what the generator writes.

| part | devices, both branches | ports | layout |
|---|---|---|---|
| `hci_front` | Mn0, Mp0, Mpu, Cinv, Mn1, Mp1, R1, Csemi | VDD VSS IN_SP IN_RP PU_B G_S G_R vdds n1_s n1_r | `blocks/hci_front.tcl`, DRC and LVS clean |
| `hci_integrator` | Cc, Rb, Mp2, Mn2, Mn3, Mcl, Mpcharg, Cl | VDD VSS PRE_B OUT_S OUT_R clamp vdds gr n1_s n1_r | `blocks/hci_integrator.tcl`, DRC and LVS clean |
| `hci_drivers` | measurement drivers (first stage, gate transfer and holds, last stage) and stress drivers | VDD VSS IN_SN IN_RN SENSE_B DRV_S DRV_R en vdds vtl | `blocks/hci_drivers.tcl`, DRC and LVS clean |
| `hci_bias` | control inverter, mirror clamp gate, header and VDDS clamp, bias reference and mirror, replica and its clamp, drive level divider, buffer and tie, decoupling | VDD VSS SENSE_B PRE_B en clamp vdds gr vtl | `blocks/hci_bias.tcl`, DRC and LVS clean |

A drawn part is built by `make` through `blocks/build.tcl PART`, which sources the primitives and the device table and writes `build/gds/PART.gds`. The generator of `hci_front` places the Mn0/Mp0 quad with a single-row cell of Mpu on each side, the semi-inverters (Mn1 over Mp1, each Mp1 in its own n-well on n1) on either side of the R1 array, and the Cinv and Csemi arrays above and below, mirror-symmetric about the axis. The generator of `hci_integrator` places each Cc as its own floating MiM array, one unit beside one dummy, over its Rb strips, Mp2, the Mn2/Mn3 mirror, Mcl and Mpcharg of each branch in single-row cells on the outer side, and Cl_s and Cl_r in one A B B A array below, and it refuses a device table whose two branches differ, because branch r is drawn as the mirror image of branch s. The generator of `hci_drivers` stacks seven current-mirror rows a branch, each in its own ring, and joins their columns on met3 trunks beside the stack, with the rows' device orders chosen so that each net that switches during the pulses (DRV, xa, pg, IN_N) leaves on one side only; it also refuses a device in no row or in two. The generator of `hci_bias` stacks its rows, its three resistor arrays (turned, so that every resistor leaves on one side) and the MiM of Cd1 and Cd2 in bands, with met3 trunks beside each band's cells and met2 bridges above the header, brings VDDS out on a met4 bus over the header to two exits mirrored about the axis, and straps both sides of the header's ring to VDD on met4. The HCI sensor document describes their floorplans and crossing schemes in its sections "Layout of hci_front", "Layout of hci_integrator", "Layout of hci_drivers" and "Layout of hci_bias", with pictures that `make pictures` renders from the GDS with KLayout (`doc/render_layout.py`).

The ports are derived from the table. A part gets VDD, VSS and the block ports that its devices use, in the block's order, and then every net that it shares with another part, in the order in which the table first uses it (shared groups, then branch S, then branch R). A block port keeps the block's direction. A shared net is an input of a part that reaches only FET gates on it, an output of a part that drives it while every other part reaches only gates, and bidirectional otherwise. So `en` and `clamp` are outputs of `hci_bias` and inputs of the parts they gate, and `vdds` is bidirectional everywhere.

The testbench `bench/tb_sweep.sch` steps the threshold shift of the stressed NMOS from 0 to 100 mV, with the zero step also run from three more start states. `bench/tb_mismatch.sch` runs the 0 and 50 mV steps on each of 40 mismatch samples, and `bench/tb_supply.sch` prints the VDD current of every mode. On the schematic, with the finger counts of the four drawn parts (attempt 10 of the corner study, `signoff sim signoff/hci_sensor.toml sweep supply --schematic`), the gain is 1.282 mV/mV at ff_hot and at most 2.021 mV/mV (ss_cold), the nonlinearity at most 3.29%, the range at least 100 mV, and the zero-stress reading within 0.01 mV from every start state. Over the 40 samples of `signoff run signoff/hci_sensor.toml` the gain spreads by 4.5% of its mean, and the zero-stress reading by 81.7 mV σ, so a sensor is read against its own first reading. With all four parts taken from their extraction (`tclsh bench/study/extracted_part.tcl hci_front,hci_integrator,hci_drivers,hci_bias`) every row of the sweep is met at the five corners, with the least gain 0.888 mV/mV at ff_hot and 96.4 µA during the pulses at tt against the 100 µA row. At the crossings of the specification's ranges with the four parts extracted, every case at 1.8 V meets every row (least gain 0.508 mV/mV, sf at 125 °C with the passives low), and at 1.62 V and −40 °C the block meets every row at ss and stops at sf (`signoff/pending`). On the schematic the block draws 76.5 µA during the pulses at tt and at most 86.5 nA in sleep (ff_hot), and with the four parts extracted the sleep current misses the 100 nA stretch row at fs_hot. The fall-slew equations of the readout chain are coded in `model/slew.tcl`, one proc a step, and `doc/equation_study.rst` compares each step with the block's simulation at the five corners. `doc/corner_study.rst` has the figures of each corner and the studies that run outside CI:

| study | command |
|---|---|
| variants of the schematic | `tclsh bench/study/variant.tcl NAME CHANGES ?CORNER? ?BENCH?` |
| gate-source and drain-source voltage of every device in every mode | `tclsh bench/study/stress.tcl run` |
| reading change per mV of a shift on other devices | `tclsh bench/study/selectivity.tcl` |
| mismatch spread by hand from the kit's laws | `tclsh bench/study/spread.tcl run` |
| sleep current by device | `signoff sim bench/study/leakage.toml leakage --schematic --corner ff_hot` |
| kit values of the slew model, and the block's step values | `tclsh model/kit.tcl table` |
| the slew model against the block, step by step | `tclsh model/study.tcl` |
| extracted capacitance that each inner net can take, written to `checks/capacitance_budget.txt` | `tclsh bench/study/capacitance.tcl run` |
| the sweep at the crossings of the specification's ranges, with 40 ps edges and at 1.62 V | `tclsh bench/study/crossing.tcl run ?JOBS? ?PATTERNS? ?NETLIST?` |
| the sweep with drawn parts taken from their extraction | `tclsh bench/study/extracted_part.tcl PART[,PART...]` |
| the rise of G_R against the fall of inv_r and the current over 12 pulses, on the schematic or with drawn parts extracted | `tclsh bench/study/gate_edge.tcl run PART[,PART...]\|schematic ?CORNERS?` |

## Tools

The build and the checks use Magic, Netgen, ngspice, xschem, KLayout, tclsh with tcllib (tcltest, csv, json), GNU make and patch, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs any of them that is missing from the Debian packages, with Netgen as the package netgen-lvs. Debian 13 serves no Magic package, so the Magic 8.3 that the machine carries is used, and `.ci/run` stops with a message when it is absent. CACE is named for the datasheet of the HCI sensor, which is not written yet, so it is not installed. The plain ngspice decks that xschem netlists from the testbenches stand in for it.

The project also needs the `signoff` command, the sign-off tool installed on the machine. It runs the kit's DRC decks, LVS with device sizes, parasitic extraction and the benches on the extracted netlists, and holds each figure against the specification. Only a last line of `SIGNOFF PASS` is signed off. Items that are not met yet are listed, with their reasons, in `signoff/pending`.

## Build and test

On a fresh machine, with `PDK_ROOT` set:

    make
    make check

`make` draws every test cell and every drawn part into `build/gds/`, netlists every schematic into `build/spice/` and every testbench of `bench/tb_*.sch` into `build/bench/`. The HCI sensor and its parts are netlisted from the schematics that the generator has written, the block in its simulation form with junction areas and the parts in LVS form. `make check` runs `signoff run signoff/primitives.toml` and `signoff run signoff/hci_sensor.toml` whole, the net-capacitance match of every matched pair of nets in the test cells and in the drawn parts, the parts check and the ring enclosure check, prints `signoff/pending`, and runs the tcltest suite last (its last line counts the passed and failed tests). Some tests read the figures of the sign-off run.

## Checks and tests

`checks/net_match.tcl` compares the total extracted capacitance of nets in pairs, on the flat netlist that `signoff extract` writes. Every capacitor card with a terminal on a net counts towards it, and with resistance extraction the pieces `NET__*` count as NET. A pair passes when its two totals differ by at most the limit (0.1 fF unless `-limit` is given). With `-budget checks/capacitance_budget.txt`, each pair is given as `-pair KEY NET_A NET_B` and takes its own limit, the smaller of 0.1 fF and the matching limit of its budget row KEY, and each net's total is printed against the row's capacitance budget as within or over, with the coupling between the two nets of the pair. That budget line is a figure only, because the budget is a share of the gain margin that a simulation of the extracted netlist judges. Each `-switch NET` (a net both branches share) or `-switch NET_A/NET_B` (twin nets) adds a comparison of the coupling of each pair to that net, the twin case both straight (A to A against B to B) and crossed, each within the pair's limit. The last line names the comparison nearest its limit.

| exit status | meaning |
|---|---|
| 0 | every pair and coupling within its limit |
| 1 | some pair or coupling over its limit |
| 2 | bad input: an unreadable or garbled netlist or budget, a net or switching net with no capacitor, a budget row that is missing, or a line that is not understood |

`make check` runs it on every matched test cell, on the extracted `hci_front` for inv, sout, n1 and G against the switching nets vdds, G, IN_P and PU_B, on the extracted `hci_integrator` for g2, n1, d2 and OUT against vdds, gr, clamp, PRE_B, n1 and OUT, on the extracted `hci_drivers` for DRV, xa and pg against their budgets and for the stress driver's inner nets ps, ns, sa and sb against 0.1 fF, each against IN_SN and IN_RN, SENSE_B, en, vdds and vtl, and on the extracted `hci_bias` with `-net` for vdds, gr, vtl and vref. Each `-net NET` prints the net's total against the capacitance budget of its own row, a figure only, and a net with no row or no capacitor is bad input.

`checks/parts.tcl` confirms that the part netlists make up the flat block netlist, and `make check` runs it on `build/spice/hci_sensor.spice` and the four parts (`tclsh checks/parts.tcl BLOCK.spice PART.spice ...`). The parts are joined by connecting each part's ports to the nets of the same name, and every other net stays inside its part. Each device of the block must be in exactly one part, with the same model and sizes (W, L and nf of a FET, L of a resistor, W and L of a MiM, and m). The nets must map one to one onto the block's nets, each port onto the block net of its own name, so a terminal on the wrong net or an inner net that two parts use without a port fails. The last line names the first difference.

| exit status | meaning |
|---|---|
| 0 | the parts match the block |
| 1 | a device is missing, in two parts or not in the block, or a size or a net differs |
| 2 | bad input: an unreadable file, a card that is not a kit device or not understood, a netlist without exactly one `.subckt` |

`checks/capacitance_budget.txt` is written by `tclsh bench/study/capacitance.tcl run` and holds, for each inner net of the HCI sensor, the gain change and the zero-stress reading per fF of added capacitance at tt, sf_cold and ff_hot, the capacitance that the net may take and the matching limit of its pair (`doc/capacitance_budget.rst`). Lines starting with `#` are comments, and every other line is one net in whitespace columns.

`checks/capm_straddle.py` is KLayout Python (`$PYTHON_EXE checks/capm_straddle.py GDS`) and checks the kit's rule capm.10, which the sign-off's DRC does not run: no nwell, diff, tap, poly, li1 or met1 shape may straddle the edge of a MiM. It exits 0 when none does, 1 with the straddling shapes listed by layer, and 2 on bad input. `tests/capm_straddle.test` runs it on small cases that it writes at test time, on the MiM test cells and on every drawn part; `hci_integrator` fails it, because each Cc sits over the strips and the ring of its Rb, and is listed in `tests/known_misses.txt`.

`checks/ring_enclosure.tcl` reads a test cell's GDS in Magic, flattens it and confirms that every transistor sits inside a closed ring of tap diffusion of its own type (p-tap for an nfet, n-tap for a pfet). It is run by `make check-rings` on the test cells with transistors and on every drawn part, and exits 0 when every transistor is enclosed, 1 when one is not, and 2 on bad input.

The primitives' sign-off configuration lists two planted faults, each a patch that says in its first lines that it is a deliberate test bug. `tests/faults/ring_dropped.patch` drops the p-tap ring of the inverter pair's NMOS rows, which the ring enclosure check must catch, and `tests/faults/mim_spacing.patch` cuts the gap between MiM units inside the shield, which the kit's DRC must catch. The HCI sensor's configuration lists seven more. Four are patches to the device table in `schematic/hci_sensor.tcl`, so each reaches every view written from the table. Their build step `make netlists` rewrites the schematics from the patched table, and `make netlists layouts` also redraws the parts. `tests/faults/r1_quarter.patch` cuts R1 to a quarter in both branches and must fail the gain row, with the `hci_front` layout redrawn, `tests/faults/mn3_wide.patch` widens Mn3 fourfold in the stressed branch and `tests/faults/weak_precharge.patch` draws Mpcharg 1/2 in place of 6/0.5 in both branches, about 18 times its on-resistance, with the `hci_integrator` layout redrawn, and both must fail the zero-stress row. The table holds one Mn3 for both branches, so `mn3_wide.patch` adds a line where the branches are expanded, and the junction areas of Mn3_s follow its new width. That fault reaches the netlists only, because the `hci_integrator` generator refuses twins of unequal size. `tests/faults/divider_on.patch` ties the gate of the divider switch Mdsw to VDD and must fail the park current row. Three faults patch a layout generator: `tests/faults/r1_short.patch` lays a met2 wire over R1 of branch s in `blocks/hci_front.tcl`, and the LVS of `hci_front` must catch the short, `tests/faults/drv_open.patch` leaves out the met2 stub that joins the drain of Mmo_p_s to the DRV_S trunk in `blocks/hci_drivers.tcl`, and `tests/faults/vtl_open.patch` leaves out the via2 that joins the top plates of Cd1 and Cd2 to their stub in `blocks/hci_bias.tcl`, and the LVS of each part must catch the open.

`tclsh tests/all.tcl` runs every `tests/*.test` file in its own tclsh and ends with the line `N passed, N failed`. A test that is known to fail is listed with its reason in `tests/known_misses.txt`. It is still run and printed, and does not fail the suite. Any other failure, a file that crashes or a file with no tests fails it.

## Layout

| folder | contents |
|---|---|
| `prim/` | the generators, the shared drawing helpers and the test-cell definitions |
| `blocks/` | the layout generators of the HCI sensor's parts and their builder |
| `schematic/` | xschem schematics and symbols of the test cells and of the HCI sensor and its parts, with the sensor's schematic generator |
| `bench/` | characterisation benches, the HCI sensor's xschem testbenches and their figure code, and the studies (`bench/study/`, run outside CI) |
| `model/` | the fall-slew model of the HCI sensor, its kit-value decks and the generated tables of kit and block values |
| `checks/` | the project's own netlist checks |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tcltest files, `tests/cases/` for inputs the project writes, `tests/fixtures/` for files taken from elsewhere |
| `doc/` | the HCI sensor's description, the design review table, the schematic corner study, the capacitance budget study and the equation study |

Design review
=============

The architecture was reviewed before any design work by reviewers who had no
part in it, working concrete cases through it by hand. The plan was then fixed,
and the table below keeps each finding with its fix and the test or run that
covers it. A row stays open until that test or run exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With Mp2's gate on n1, both PMOS thresholds sit in the stack, and each
       rises about 0.18 V at −40 °C (0.25 V at sf). At ss −40 °C the 0.57 V
       dip never turns Mp2 on and nothing is discharged.
     - blocking
     - Mp2's gate is AC-coupled from n1 through a MiM unit (Cc) and biased
       through Rb from a diode-connected replica. The skewed cold corner is sf
       at −40 °C.
     - The schematic corner study (dip at Mp2's gate, rest current and VDDS
       droop at ss_cold and sf_cold), and ``signoff run
       signoff/hci_sensor.toml`` row gain at ss_cold and sf_cold.
     - open: on the attempt 10 schematic, with the finger counts of the
       four part layouts, the gain is 2.021 mV/mV at ss_cold and
       1.517 mV/mV at sf_cold (``signoff sim signoff/hci_sensor.toml sweep
       --schematic``, run sch_a10). With the four parts extracted it is
       2.061 and 0.931 mV/mV (``tclsh bench/study/extracted_part.tcl
       hci_front,hci_integrator,hci_drivers,hci_bias``). The top cell is
       not drawn yet
   * - R2
     - With Mp2 as a switch under a fixed bias, the charge follows the width
       of the dip, which grows with τ. At ff_hot the reading reverses, with a
       gain of about −0.17 mV/mV.
     - blocking
     - Mp2 stays in its square-law region through each pulse, so the charge
       follows the dip height.
     - A tcltest of step 4 of ``model/slew.tcl`` at a switching level of 0.4
       of the dip height, and the gain row at ff_hot and fs_hot.
     - open: on the attempt 10 schematic the reading rises with the shift
       at every corner, with 1.282 mV/mV at ff_hot and 1.443 mV/mV at
       fs_hot (run sch_a10), and with the four parts extracted with 0.888
       and 1.114 mV/mV (``tclsh bench/study/extracted_part.tcl
       hci_front,hci_integrator,hci_drivers,hci_bias``). The tcltest slew-4.2
       passes, and in the equation study, with the block's own fall times
       at each corner, a width-following charge rises by 1.3 to 2.3% for
       the 50 mV edge while the square-law charge falls by 12.5 to 22.4%
       (``tclsh model/study.tcl``). The whole extracted block is not
       built yet
   * - R3
     - The benches found the stressed NMOS through the inner net inv_s, which
       loses its name under a layout fault. Both spec faults would crash the
       bench instead of being caught.
     - blocking
     - Split gate pins on the inverters under test. The ageing source sits in
       the bench between the test signal and IN_SN, and no netlist is edited.
     - The r1_quarter and mn3_wide faults reported as caught by ``signoff
       run signoff/hci_sensor.toml``.
     - open: on the attempt 5 schematic both spec faults are caught by
       ``signoff run signoff/hci_sensor.toml``, r1_quarter with a gain of
       at most 0.148 mV/mV and mn3_wide with a zero-stress reading of
       −1127 to −1232 mV. Both patches change the device table, so they
       reach every part drawn from it. r1_quarter redraws hci_front, and
       mn3_wide reaches the netlists only, because the hci_integrator
       generator refuses twins of unequal size
   * - R4
     - In one ABBA row the B drains share a strip while the A drains sit at
       the row ends. That puts 0.3 to 1 fF more on one 60 fF load, or 3 to
       11 mV of zero-stress output against ±2 mV.
     - serious
     - A cross-coupled quad (A B over B A) with an even finger count in every
       slot and drain straps of equal length.
     - ``checks/net_match.tcl`` on the extracted outputs of pw_inverter_pair,
       within 0.1 fF, and the zero_stress row.
     - open: the primitive part is met (OUTA 6.415 fF, OUTB 6.418 fF in
       ``make check``), the zero_stress row is not built
   * - R5
     - The kit's nfet_01v8 law gives 28.9 mV σ for a 1 × 0.15 µm pair, not the
       8.7 mV of the plain formula. Mn0's own mismatch reads as about 20 mV of
       ageing, and a small Mn3:Mn2 ratio spreads the gain by about 14%.
     - serious
     - Use the kit's law, size Mn0 against the offset spread and Mn3:Mn2 to a
       5% share of the gain spread, and raise the current budget to about
       70 µA.
     - The mismatch bench (gain_spread and offset_sigma), and the 40-sample
       nfet_01v8 pair run against the 28.9 mV hand value in the equation
       study.
     - open: over 40 samples on the attempt 5 schematic the gain spreads
       by 5.5% of its mean and the zero-stress reading by 69.5 mV σ, or
       47 mV of threshold shift (``signoff run signoff/hci_sensor.toml``),
       after Mn2 and Mn3 were lengthened to 1 µm. In attempt 3, Mn0 took
       6.9 mV of one branch's share, and Mp2, the mirror and
       R1 most of the rest, so the stretch row of 10 mV is missed (corner
       study, Mismatch). The nfet_01v8 pair at 1 × 0.15 µm spreads by
       35.1 mV σ over the 40 samples and 29.8 mV over 300, against the
       28.9 mV hand value (``signoff sim model/equation.toml pair
       --schematic --samples 40``, equation study)
   * - R6
     - With IN_R at 0 in stress, Mp0_r saw −1.8 V gate-source for the whole
       stress life and Mp0_s for half of it. A PMOS shift would then read as
       HCI.
     - serious
     - Split gate pins and a stress pull-up on each inverter output, so Mp0_s
       and Mp0_r are off with their gates at VDD in stress. The inputs park
       low while SENSE_B is still high.
     - The stress study, which fails on any signal-path PMOS below 0 V and has
       a case at −0.01 V, and the selectivity study.
     - closed on the schematic: in stress and sleep every signal-path PMOS
       is at 0 V at the five corners (``tclsh bench/study/stress.tcl run``),
       and a 50 mV shift on Mp0_s or Mp0_r moves the reading by 0.05 mV
       (``tclsh bench/study/selectivity.tcl``). The extracted run is not
       built yet
   * - R7
     - The benches started already precharged, so precharge and wake-up were
       never exercised. An Mpcharg with R_on·Cl of 11 ns carries 9 mV of a
       56 mV reading into the next zero-stress reading.
     - serious
     - Every bench starts in sleep with OUT_S and OUT_R set apart by ``.ic``
       (no ``uic``), in both orders. R_on·Cl is held to 3.5 ns at ss_cold.
     - The weak_precharge fault failing spec:zero_stress, and the two orders
       of the sweep bench agreeing within 0.2 mV.
     - open: the sweep bench starts the zero step with the outputs 1.8 V
       apart in both orders, and ``order_change_mv`` is 0.00 mV at every
       corner. The weak_precharge fault is caught on the attempt 5 schematic
       with zero-stress readings up to ±7.6 mV at sf_cold (``signoff run
       signoff/hci_sensor.toml``). The extracted run is not built yet
   * - R8
     - With R1 at a quarter, ΔVout is zero at every step and the nonlinearity
       is 0/0. With Mn3 four times wider, OUT_S clips at 0 mV and the range
       has no value. Both faults would crash the figure code.
     - serious
     - Every figure is defined for every finished simulation (nonlinearity
       100 with a note, range 0). Only a missing or garbled table or a failed
       simulation exits non-zero.
     - Tcltests of ``bench/figures.tcl`` with a flat, a clipped and a falling
       table, and both spec faults reported as caught.
     - open: the tcltests of ``bench/figures.tcl`` pass, and both spec
       faults are reported as caught on the schematic, with figures and
       no crash. The extracted run is not built yet
   * - R9
     - After the last pulse the mirror gate node decays in weak inversion, so
       Cl keeps losing about 17 mV per decade of read delay. Mirror mismatch
       turns that into about 6 mV σ of differential drift.
     - serious
     - An NMOS clamps the mirror gate node to VSS outside measurement. The
       benches read after SENSE_B rises and again 1 µs later.
     - The two readings agreeing within 0.2 mV at every corner and sample,
       held as a goal.
     - open: the goal is the project's rows read_droop and mismatch_droop
       of ``signoff/hci_sensor.toml``. On the schematic the two readings
       agree within 0.01 mV at every corner and in each of the 40 mismatch
       samples, and within 0.01 mV at every corner with the four parts
       extracted (run extracted_hci_front_hci_integrator_hci_drivers_hci_bias).
       The top cell is not drawn yet
   * - R10
     - A header of about 10 µm at L = 0.15 µm leaks at least 120 nA at
       ff 125 °C, above the 100 nA sleep row.
     - minor
     - The header is drawn at L of at least 0.5 µm, and the sleep budget names
       each leaking device.
     - idd_sleep_na at ff_hot in the supply bench.
     - open: the header is 400/0.5 µm, drawn in hci_bias as 20 slots of
       four 5 µm fingers, and leaks below 0.01 nA. The sleep current is
       86.5 nA at ff_hot and 82.5 nA at fs_hot on the attempt 10 schematic
       (run sch_a10), of which the two last-stage driver PMOS Mmo_p take
       83.8 nA (corner study, Supply current). With the four parts
       extracted the sleep current misses the row at fs_hot, because each
       Mmo_p extracts as two 0.5 µm devices, which leak more than one device
       of two fingers
   * - R11
     - cap_mim_m3_1 has its bottom plate on met3 and its top plate on met4.
       OUT routed on met3 would join the bottom plates, and a closed met4
       shield would trap the top plates.
     - minor
     - Bottom plates joined on VSS in met3, top plates leaving on met4 through
       mirrored openings in a pattern whose two nets do not cross. The
       schematic lists the top plate first.
     - pw_mim_array in ``signoff run signoff/primitives.toml``, and its
       capacitance bench against the hand calculation.
     - met: pw_mim_array passes DRC and LVS in ``signoff run
       signoff/primitives.toml``, CA 1.035 pF against 0.999 pF by hand at tt,
       and the CA and CB top plates match within 0.0001 fF in ``make check``

Second review of the plan
-------------------------

A later reading of the plan found six more cases. Where the part is not built
yet, the rule stands in this table and the case is a row of ``signoff/pending``
until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 34 18 40 8

   * - Case
     - Where it bites
     - What the project does about it
     - Status
   * - Mp2's gate bias cannot settle between SENSE_B falling and the first
       measured edge. The replica's 10 nA on about 0.1 pF of Cc needs about
       7 µs, and the first edge comes 30 ns later.
     - The first measured edges after wake-up.
     - Preset Mp2's bias nodes during precharge, set the minimum precharge
       time from their settling, and bench the sensor after a short and a
       long sleep.
     - fixed in the schematic: the replica sink is mirrored from a resistor
       on VDDS, so it is at its full current within nanoseconds of SENSE_B
       falling, and t_wake is 500 ns. The zero step started with the bias
       nodes and V_TL at their sleep values and at their measurement values
       agrees within 0.01 mV at every corner (``start_change_mv`` of the
       sweep bench in ``signoff run signoff/hci_sensor.toml``)
   * - Precharge was sized for outputs 56 mV apart, but OUT_S and OUT_R float
       apart in stress and sleep, by up to the full 1.8 V. A 20 ns precharge
       at an R_on·Cl of 3.5 ns then leaves about 6 mV.
     - The zero-stress reading after stress or sleep.
     - Raise the minimum precharge to about 50 ns, and start the benches with
       one output at VSS and the other at VDD, in both orders.
     - fixed in the schematic: the precharge is 50 ns, and the sweep bench
       starts the zero step with one output at VSS and the other at VDD, in
       both orders. The two orders first differed at every corner
       because the rising output kicked the mirror node through Mn3 (up to
       0.38 mV in run a3_clamp_sense of ``bench/study/variant.tcl``). The
       mirror clamp now also holds during precharge, and the orders agree
       within 0.01 mV at every corner (``order_change_mv`` in ``signoff run
       signoff/hci_sensor.toml``)
   * - The high-impedance outputs have no stated load, hold time or buffer. A
       5 pF pad cuts the gain from 0.5 to about 0.08 mV/mV, and the reading
       droops within 100 µs.
     - Reading OUT_S and OUT_R in the tile or off chip.
     - State the maximum load, leakage and hold time in the port table and
       apply them in every bench. Matched output buffers go in the tile.
     - fixed: the port table of ``doc/hci_sensor.rst`` states 100 fF, 1 nA
       and a 1 µs hold time for each output, and the sweep bench applies that
       load. The reading moves by at most 0.02 mV over the hold time at every
       corner
   * - If ``reset`` draws the mismatch again, the mismatch bench compares
       different devices at 0 and 50 mV, which gives a false gain σ of about
       0.28 mV/mV.
     - The mismatch bench and the gain spread.
     - Step the ageing source without drawing a new sample, and check in the
       bench that a device's threshold is the same in both steps. The
       sign-off tool's documentation says that a run is one sample and keeps
       its mismatch across ``alterparam`` and ``reset``. The study
       ``signoff sim bench/mismatch_kept.toml kept --corner tt --samples 3``
       shows it on pw_inverter_pair: the supply current spreads from 47.8 to
       63.3 µA between samples, and within each run the two steps agree to
       0.6 ppm. The mismatch bench will still print the same check.
     - already handled by the tool; the bench check is not built yet
   * - The brown-out flag has no latch, so a sag that ends before the read
       leaves the reading looking valid.
     - The brown-out monitor and the tile.
     - Latch the flag from the start of precharge until the reading is taken,
       and clear it at the next precharge. Bench a short sag that ends before
       the read.
     - not built yet, pending row ``unbuilt:brownout:flag_latch``
   * - The MiM primitive ties every bottom plate to VSS, so it cannot make
       the coupling capacitor Cc.
     - Cc in the HCI sensor, and ``prim/mim_array.tcl``.
     - The generator takes a bottom-plate net apart from the shield net and
       then draws the bottom sheet clear of the shield. The test cell
       pw_mim_floating (bottom plates on VBOT) passes DRC and LVS in
       ``signoff run signoff/primitives.toml``. Its extraction, run once
       outside CI, puts about 0.49 pF from the bottom sheet to the ground
       plane, which the schematic study must count on n1 or Mp2's gate.
     - fixed in the primitive. The block schematic puts Cc's bottom plate on
       n1, but the sheet's capacitance to the ground plane is not in the
       schematic netlist, so it is first counted in the extracted run

Review of the drive-level revision
----------------------------------

The plan was revised once the corner study showed that the gain floor needs
the NMOS gates driven to about 1.2 V and that the bias did not settle in the
old 30 ns wake-up. A further review of that revision found the five cases
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - A single inverter as gate driver makes G_S the complement of IN_SN
       while IN_SP carries the test signal. Mn0 and Mp0 are then on together
       (647 µA a branch at tt), and with the signal high neither is on, so
       inv never falls.
     - blocking
     - A non-inverting measurement driver of two stages, the last one on
       V_TL, so G is in phase with IN_SP.
     - The gain row at every corner, and the current of each mode in the
       supply bench.
     - open: the two-stage driver is drawn in hci_drivers, DRC and LVS
       clean. The gain is met on the attempt 9 schematic at every corner,
       1.274 to 1.984 mV/mV, and with hci_front, hci_integrator and
       hci_drivers extracted, 0.888 to 1.968 mV/mV (``tclsh
       bench/study/extracted_part.tcl
       hci_front,hci_integrator,hci_drivers``). The supply bench gives
       76.5 µA at tt during the pulses, 21.8 to 26.6 µA in stress at 50 MHz
       and at most 87.0 nA in park and read on the attempt 10 schematic
       (run sch_a10), and the sweep with the four parts extracted 96.4 µA
       at tt. The top cell is not drawn yet
   * - D2
     - With the stress clock passed through the measurement driver, the
       PMOS that pulls G_S up sits at −1.8 V for half the stress life, and
       its twin on G_R sees another duty. A 30 mV shift on one driver PMOS
       moves the zero-stress reading by 0.65 to 3.4 mV.
     - serious
     - A separate stress driver with an idle twin on DRV_R, each driver
       high-impedance while the other drives. The measurement driver's first
       stage runs on VDDS, which is clamped to VSS outside measurement, and
       its last stage has its PMOS gate held at VDD with V_TL tied to VDD.
     - The stress study, which fails on any measurement-driver PMOS below
       0 V, and a selectivity case with a shift on a driver PMOS.
     - closed on the schematic: Mma_p, Mmt_p and Mmo_p are at 0 V in stress
       and sleep at the five corners, once Mmt_p was lengthened to 1/0.5 µm
       (``tclsh bench/study/stress.tcl run``, run again on attempt 9 with
       Mmo_p's well on V_TL). The hold PMOS Mmh_p is on in
       stress and sleep by design and off in measurement. A 50 mV shift on
       Mmo_p_s moves the reading by 2.98 mV, 6% of the gain
       (``tclsh bench/study/selectivity.tcl``)
   * - D3
     - A replica of Mn0 cannot make V_TL. The narrowest one carries 41 to
       89 µA, its 55 mV σ spreads the gain by about 16%, and tied to VDD it
       draws about 200 µA in sleep.
     - serious
     - V_TL is a divider of VDD in res_high_po_0p35, buffered by an OTA in
       unity gain with 2 pF of decoupling. The divider, the OTA and its tail
       are off while V_TL is tied to VDD.
     - V_TL at every corner with the gain, its spread in the mismatch bench,
       and the supply bench.
     - open: V_TL is 1.182 V (sf_cold) to 1.187 V during the pulses on the
       attempt 10 schematic, against 1.2 V from the divider, and spreads by
       4.04 mV σ over 40 samples against 4.64 mV by hand. The divider, the
       OTA and its tail draw nothing measurable in sleep, park or read
       (``signoff run signoff/hci_sensor.toml``). hci_bias is drawn, with
       the OTA's pair and load as A B B A rows, and with the four parts
       extracted V_TL is 1.163 to 1.173 V and spreads by 4.6 mV σ (runs
       extracted_hci_front_hci_integrator_hci_drivers_hci_bias and
       xnet10m). The top cell is not drawn yet
   * - D4
     - The real-bias deck takes 7.2 s for 0.5 µs on one core, so the plan's
       300 transients of the full sequence take about 64 minutes on two
       cores before extraction and the drivers.
     - serious
     - Cut simulated time, never rows. t_wake is 500 ns, the other start
       states run at the zero step only, and the step limit is set by a
       halving run. Each bench is timed on one core before it enters CI.
     - The timing table of the corner study (attempt 3) and the CI run time
       in each closing note.
     - open: at schematic stage the sweep takes about 110 s of one core a
       corner (attempt 4), a mismatch sample 16 s and the supply bench
       10.5 s a corner (attempt 3). The sign-off run with its four faults
       needs about 3560 s of one core, or about 30 minutes on two cores
       (corner study, attempt 4, Run time). With hci_front extracted the
       sweep took 186 to 210 s a corner, each run on one ngspice thread and
       four at a time, about 1.6 times the schematic's (``tclsh
       bench/study/extracted_part.tcl hci_front``), and with hci_front and
       hci_integrator both extracted about 230 s of one core a corner
       (attempt 8). On attempt 8 ``bash .ci/run`` on a clean clone took
       17 min 10 s on an 8-core machine that ran other simulations as
       well, with 56 min of processor time, of which the HCI sensor's
       sign-off took 377 s for the benches and 577 s for its five faults,
       so it needs about 28 minutes on two cores. On attempt 9, with
       hci_drivers drawn, ``bash .ci/run`` on a clean clone took 14 min
       55 s on the same machine with 59 min 49 s of processor time, of
       which the HCI sensor's sign-off took 217 s for the benches and
       599 s for its six faults, about 30 minutes on two cores. The sweep
       with the three parts extracted took 12 min 25 s with four corners
       at a time on a loaded machine. On attempt 10, with hci_bias drawn,
       ``bash .ci/run`` on a clean clone took 15 min 50 s on the same
       machine while the crossing study ran beside it, with 51 min of
       processor time, of which the HCI sensor's sign-off took 317 s for
       the benches and 545 s for its seven faults, about 26 minutes on two
       cores. The sweep with the four parts extracted took 25 min 20 s
       with four corners at a time on a loaded machine. The extracted top
       cell is not timed yet
   * - D5
     - One sentence of the plan put the ageing source at IN_SN, where 50 mV
       only shifts the switching time of a logic driver (−0.02 mV/mV at tt).
     - serious
     - The ageing source sits between DRV_S and G_S in every bench.
     - The hand-written gain bench agreeing with the sweep bench within 5%.
     - open: ``bench/tb_sweep.sch`` has ``Vage`` between DRV_S and G_S. The
       hand-written bench is not written yet

Review of the layout plan
-------------------------

The plan gained a section on the block's layout: four parts and a top cell
built from one device table, probe labels, wells, a capacitance budget and
matching after extraction. A further review of that section found the five
cases below. Each row stays open until the part that it names is drawn and
its check passes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - Drawn with the MiM primitive as first planned, with every bottom
       plate on VSS, Cc becomes a capacitor from g2 to VSS. LVS fails and no
       dip reaches Mp2. The bottom plate also carries about 3.9 fF to the
       met2 plane for a 5 × 5 µm unit, which on g2 would cost about 11% of
       the gain.
     - blocking as written
     - Each Cc is its own floating-bottom MiM array, with the bottom plate
       on n1 and the top plate on g2, as the schematic has it.
     - LVS of hci_integrator in ``signoff run signoff/hci_sensor.toml``,
       and g2's extracted capacitance against its budget.
     - open: the floating-bottom test cell pw_mim_floating passes DRC and
       LVS in ``signoff run signoff/primitives.toml``, and the part
       schematic of hci_integrator has Cc_s and Cc_r with the top plate on
       g2 and the bottom plate on n1 (``checks/parts.tcl`` in ``make
       check``). g2 has its budget (block document, Capacitance budget).
       hci_integrator draws each Cc as its own floating-bottom array over
       Rb, one live unit beside one dummy, and passes LVS with pins and
       sizes in ``signoff run signoff/hci_sensor.toml``. Its extracted g2
       is 8.96 fF a branch against the 0.277 fF budget (capacitance study
       of attempt 10), 2.85 fF of it to n1 and 3.73 fF to VSS
       (``checks/net_match.tcl`` in ``make check``), so the budget is not
       met: with both drawn parts extracted the gain at ff_hot is
       0.839 mV/mV against 1.271 on the schematic (block document, After
       extraction). The first Cc, a 3 × 3 array,
       gave g2 12.55 fF and n1 19.06 fF. The row stays open until the
       whole block meets it after extraction
   * - L2
     - The plan added the body capacitance of Rb a second time, although
       the kit's res_high_po_0p35 subcircuit already carries it at the two
       ends, and Magic extracts the same subcircuit.
     - serious
     - No capacitance is added to either netlist. Rb cut into six strips in
       series, which spreads the same capacitance along its length, gives
       more gain than the lumped model, so the lumped model is the
       pessimistic one.
     - The block document's statement, with the six-strip comparison.
     - closed: the block document says so (section Resistor body
       capacitance). With Rb cut into six strips the gain is 6.6 to 7.5%
       higher at the five sign-off corners, 1.503 against 1.399 mV/mV at tt
       and 1.140 against 1.069 mV/mV at sf_cold (``tclsh
       bench/study/variant.tcl a4_rb_six "Rb {strips 6}"`` against
       ``signoff run signoff/hci_sensor.toml``, attempt 4)
   * - L3
     - With 0.1 fF more on g2_s than on g2_r, which a flat 0.1 fF matching
       limit passes, the zero-stress reading moves by about 3 mV against the
       2 mV row. Matched totals can also hide coupling to a switching net
       (1.1 fF from vdds to OUT_R against 1.1 fF more from OUT_S to VSS moves
       the reading by about 2 mV).
     - serious
     - A capacitance budget study sets each net's capacitance budget and
       each matched pair's own limit, never looser than 0.1 fF, and the
       coupling of each matched net to each switching net is compared pair
       by pair.
     - The capacitance budget study, and ``checks/net_match.tcl`` on every
       part and on the top cell.
     - open: the budget study (``tclsh bench/study/capacitance.tcl
       run``) gives every inner net its capacitance budget and every
       matched pair its own limit, in ``checks/capacitance_budget.txt`` and
       the block document. In the capacitance study of attempt 10, g2
       moves the zero-stress reading by up to 62.2 mV per fF on one branch
       (ff_hot) and gets 0.0025 fF, sout 0.0031 fF and n1 0.0089 fF. The
       hand estimate for g2 at tt is +35.4 mV/fF against +42.6 simulated.
       ``checks/net_match.tcl`` now takes each pair's limit from the budget
       and compares the coupling of each matched net to each switching net
       pair by pair. Its commands in ``make check`` were run again with
       these limits on the same extractions. On the extracted hci_front
       (inv, sout, n1 and G against vdds, G, IN_P and PU_B) the largest
       difference is 0.0008 fF, on the coupling
       of G to the PMOS gates, against G's 0.1 fF. On the extracted
       hci_integrator (g2, n1, d2 and OUT against vdds, gr, clamp, PRE_B
       and the other branch's n1 and OUT) g2's pair and all its couplings
       differ by less than 0.0001 fF against its 0.0025 fF, n1 by less
       than 0.0001 fF against 0.0089 fF, d2 by 0.0004 fF and OUT by
       0.0105 fF against 0.1 fF. On the extracted hci_drivers (DRV, xa and
       pg against their budget limits, ps, ns, sa and sb against 0.1 fF,
       each against IN_SN and IN_RN, SENSE_B, en, vdds and vtl) every pair
       and every coupling differs by less than 0.0001 fF. On the extracted
       hci_bias, which has no twin nets, vdds (259.4 fF), gr (135.6 fF),
       vtl (87.1 fF) and vref (48.1 fF) are printed within their budgets
       with ``-net``. The top cell is not drawn yet
   * - L4
     - Two twin nets that both cross the axis cannot be mirror images. In an
       ABBA row of Cl units the outer A units need a met4 bridge of about
       34 µm that B lacks, which is 3.4 to 5.6 fF on OUT_S, or 2.8 to 8.2 mV
       of reading.
     - serious
     - Every group that straddles the axis has a crossing scheme of its own
       (a dummy bridge on the twin net, or each net crossing at a different
       point with the same layers and lengths), and its matched nets are
       checked after extraction.
     - ``checks/net_match.tcl`` on pw_mim_array, pw_inverter_pair and
       pw_current_mirror, and on every part and the top cell.
     - open: drawing hci_front showed that the quad's first crossing
       scheme matched only its outputs. Its NMOS gates were 0.681 fF apart
       in pw_inverter_pair, and each output coupled 0.73 fF more to the
       other branch's gate than its twin did (``signoff extract
       signoff/primitives.toml pw_inverter_pair`` and
       ``checks/net_match.tcl`` on the earlier quad). The quad now crosses each pair
       in a band of met2 tracks, every bridge between two VSS shields, with
       full-height columns each beside a VSS shield column, and in ``make
       check`` its three pairs match within 0.0019 fF (CA and CB of pw_mim_array 0.0000 fF, PA and PB of
       pw_current_mirror 0.0298 fF). In hci_front, R1 and Csemi have an
       array per branch, Cinv's array is taken off symmetrically under a
       half turn, and inv, sout, n1 and G match within 0.0005 fF. In
       hci_integrator Cl_s and Cl_r share one array, D A B B A D,
       symmetric under a half turn, with A's plate wire above the row and
       B's below it and trunks of the same length, and OUT_S and OUT_R
       differ by 0.0105 fF
       of 40.69 fF against 0.1 fF, with 0.48 fF between them (``make
       check``). hci_drivers has no group across the axis: each branch has
       its own rows, drawn as mirror images, and DRV, xa, pg, ps, ns, sa and
       sb match within 0.0001 fF. hci_bias has no twin nets. Its OTA pair
       and load are each an A B B A row, but their nets cannot match,
       because Mo2 is diode-connected and vtl runs on to the decoupling and
       both drivers (oa 34.6 fF against vtl 87.1 fF), which
       ``tests/hci_bias.test`` lists as a known miss. The top cell is not
       drawn yet
   * - L5
     - With a 50 ns precharge the residual of a full-swing start is about
       6.5 V·e^(−50 ns/τ), so the fourfold weak-precharge fault is caught
       only while four times Mpcharg's R_on·Cl passes about 6.2 ns at some
       sign-off corner. A faster Mpcharg would let the fault pass.
     - minor
     - The fault stays as it is while it is caught. Should a resized
       Mpcharg let it pass, the patch is resized until R_on·Cl exceeds
       10 ns at every sign-off corner, and the design is never weakened for
       it.
     - The weak_precharge fault in every CI run.
     - closed: the patch changes the device table, so it reaches the
       hci_integrator layout too. On attempt 4 (Cl 0.73 pF) the fourfold
       length was caught with ±7.58 mV at sf_cold, but on attempt 7 (Cl
       0.62 pF) it was not: the zero-stress readings stayed within
       ±1.78 mV (``signoff run signoff/hci_sensor.toml --only faults``).
       The patch now draws Mpcharg 1/2 in place of 6/0.5. At 50 mV across
       it the kit's pfet gives 29.8 to 34.1 kΩ over the five sign-off
       corners against 1.67 to 1.74 kΩ as drawn (a DC operating point of
       each size, a deck that was not committed), so R_on·Cl is 20.8 to
       23.9 ns with Cl of 0.70 pF. By hand the W/L ratio of 24 gives 24
       times the resistance in the square law; the simulation gives 18.5
       at tt. The fault is caught with zero-stress readings up to
       ±1049.8 mV at sf_cold, all 20 outside the row (``make check``,
       attempt 8)

Random faults
-------------

At the last review one device of the stressed branch was drawn at random
(seed 20261224) and doubled in width on the schematic at tt, to see which
single-device faults the specification's rows would catch. This is a score,
not a gate. The review's figures are below, beside a run of the same
four changes on the attempt 4 schematic (``tclsh bench/study/variant.tcl
a4_rf_DEVICE "DEVICE {W WIDTH}" tt``), whose smaller Cl scales every
reading by about 1.3.

========  ============  ======================  ======================  ========
device    width µm      zero stress, review mV  zero stress, attempt 4  result
========  ============  ======================  ======================  ========
Mn3_s     4 to 8        −393                    −504                    caught
Mmh_n_s   0.42 to 0.84  −0.07                   −0.09                   survived
Mso_p_s   1 to 2        −0.12                   −0.16                   survived
Msb_p1_s  0.42 to 0.84  0.00                    0.00                    survived
========  ============  ======================  ======================  ========

Three of the four survived, each below a tenth of the 2 mV row. Mmh_n_s
holds xa low outside measurement, Mso_p_s is the stress driver's pull-up,
which is off in measurement, and Msb_p1_s is the stress driver's NOR pull-up.
None of them is in the path of the measured edge, so no row of the
specification sees a change of their width, and the gain moved by at most
0.5% in these runs.

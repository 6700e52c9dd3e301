HCI sensor
==========

``hci_sensor`` compares the falling edge of an aged inverter with that of a
fresh twin. Both branches see the same test signal. The stressed branch's
NMOS Mn0_s has been switched by a stress clock over its life, so its output
inv_s falls more slowly than inv_r. Each inverter drives a semi-inverter
whose pull-up runs through R1, so every falling edge pulls node n1 below the
sense rail VDDS for a short time. That dip is coupled through Cc onto the
gate of Mp2, which idles just below conduction, and Mp2's current is mirrored
by Mn2 and Mn3 into Cl. A slower edge gives a lower dip and a smaller charge
packet, so after 24 pulses OUT_S stays higher than OUT_R. The reading is
OUT_S − OUT_R.

The schematic is ``schematic/hci_sensor.sch``. It is written, with its
symbol, by ``schematic/hci_sensor.tcl`` from a device table in which every
group of devices names the primitive that will place it and the part of the
layout that will hold it. The same run writes a schematic and a symbol for
each part (hci_front, hci_integrator, hci_drivers and hci_bias), so a size
is changed in the table and nowhere else. The cell contains only nfet_01v8,
pfet_01v8, res_high_po_0p35 and cap_mim_m3_1 devices.

How it works
------------

**Gate drivers.** The NMOS gates of the inverters under test are not driven
from the pins. In measurement each branch has a non-inverting driver of two
stages. The first stage is an inverter on VDDS, and its output drives the
NMOS of the last stage directly and the PMOS of the last stage through a
transfer gate. The last stage is supplied from the drive level V_TL, so DRV_S
and DRV_R swing from VSS to V_TL. A lower level makes the fall of inv more
sensitive to the threshold of Mn0, which is where most of the gain comes
from. Outside measurement the first stage has no supply, the last stage's
PMOS gate is held at VDD, its NMOS gate at VSS, and V_TL is tied to VDD, so
no PMOS of the measurement driver sees a negative gate-source voltage.

A separate stress driver on VDD drives DRV_S from IN_SN at full swing while
SENSE_B is high, and its idle twin drives DRV_R from IN_RN. Each of the two
drivers is high-impedance while the other one drives. DRV_S and DRV_R are
joined to G_S and G_R at the level above. The testbenches put the ageing
source between DRV_S and G_S.

**Drive level.** V_TL is two thirds of VDD, tapped from a divider of three
equal res_high_po_0p35 strips and buffered by a five-transistor OTA in unity
gain. The OTA's output is V_TL itself, decoupled by 2 pF of MiM, so the
output pole is dominant and the buffer needs no compensation. The divider,
the OTA and its tail current are off while SENSE_B is high, and V_TL is then
tied to VDD by Mtie.

**Bias.** The sense rail VDDS comes from VDD through the header Mhdr, which
is on while SENSE_B is low, and is clamped to VSS otherwise. A resistor from
VDDS into the diode Mb0 sets about 6 µA by hand (1.2 V over the 200 kΩ of a
180 µm strip), which is mirrored into the replica sink (Mbr) and the OTA's
tail (Mbt). The replica Mrep is 100 times as wide
as Mp2 and carries the replica sink's current, so Mp2 idles near 1/100 of it.
Because the reference is a resistor on VDDS, the whole bias starts with VDDS
and needs no start-up circuit, and every mirrored current is at its full
value within a few nanoseconds of SENSE_B falling. This replaces the stack of
long-channel devices of the earlier chain study, which passed only a small
part of its current 30 ns after wake-up. The zero step is run once with gr,
Mp2's gates, V_TL and VDDS started at their sleep values and once at their
measurement values, and at every corner the two readings agree within the
10 µV that the testbench prints, so the bias has settled by the first edge.

**Integrator.** Cl is precharged to VDD by Mpcharg while PRE_B is low. The
mirror node d2 is clamped to VSS while SENSE_B is high and while PRE_B is
low. The second condition is needed because an output that rises from VSS
during precharge kicks d2 through the gate-drain capacitance of Mn3. With the
clamp on SENSE_B alone, that kick leaked into the first pulses and gave a
zero-stress reading of up to 0.2 mV that followed the order in which the
outputs had been left.

Ports
-----

==========  =========  ==============================================================================
port        direction  function
==========  =========  ==============================================================================
VDD         supply     1.8 V
VSS         supply     ground and substrate, the only net that taps the substrate
IN_SN       input      stressed branch's driver input: stress clock in stress mode, test signal in measurement
IN_SP       input      gate of Mp0_s: VDD in stress mode, test signal in measurement
IN_RN       input      reference branch's driver input: 0 in stress mode, test signal in measurement
IN_RP       input      gate of Mp0_r: VDD in stress mode, test signal in measurement
PU_B        input      gate of the stress pull-ups on inv_s and inv_r: stress clock in stress, low in sleep, high otherwise
SENSE_B     input      low in measurement: powers VDDS, the bias, the drive level and the measurement drivers
PRE_B       input      low precharges OUT_S and OUT_R to VDD and clamps the integrator mirrors
DRV_S       output     stressed branch's driver output, VSS to VDD in stress, VSS to V_TL in measurement
DRV_R       output     reference branch's driver output, the same levels
G_S         input      gate of Mn0_s, joined to DRV_S at the level above
G_R         input      gate of Mn0_r, joined to DRV_R at the level above
OUT_S       output     integrator output of the stressed branch, high impedance, see below
OUT_R       output     integrator output of the reference branch, high impedance, see below
==========  =========  ==============================================================================

OUT_S and OUT_R are the top plates of the two 0.70 pF integrating capacitors. A
load on them shares the charge and lowers the gain, and a leaky load drains
the reading. The figures of this block hold for the load below, and every
testbench puts exactly that load on both outputs. The two loads must be
equal. A difference in capacitance moves the zero-stress reading by about
1.1 mV per fF (capacitance budget, OUT), and a leak on one output only
drains the reading. Larger loads need the matched buffers of the monitor
tile.

==============================  ============================  ========================================================
output load                     limit, equal on both outputs  testbench element
==============================  ============================  ========================================================
capacitance on each output      100 fF                        ``Cload_s``, ``Cload_r``
leakage from each output        1 nA                          ``Ileak_s``, ``Ileak_r``, to VSS
hold time after SENSE_B rises   1 µs                          second reading, 1 µs after the first
==============================  ============================  ========================================================

Within the hold time the reading OUT_S − OUT_R moves by at most 0.01 mV at
every corner (``read_droop_mv`` of the sweep bench). Both outputs droop
together by the 1 nA of load leakage on 0.80 pF, about 1.3 mV in that time
by hand.

Modes
-----

=========  ============  ============  ============  ============  ============  =======  ==========================
mode       IN_SN         IN_SP         IN_RN         IN_RP         PU_B          SENSE_B  PRE_B
=========  ============  ============  ============  ============  ============  =======  ==========================
stress     stress clock  1             0             1             stress clock  1        1
sleep      0             1             0             1             0             1        1
park       0             0             0             0             1             1        1
wake       0             0             0             0             1             0        1, then 0 for 50 ns or more
measure    test signal   test signal   test signal   test signal   1             0        1
read       0             0             0             0             1             1        1
=========  ============  ============  ============  ============  ============  =======  ==========================

Measurement sequence
--------------------

The testbenches run this sequence with t_wake = 500 ns. OUT_S and OUT_R start
a full supply apart, set by ``.ic`` without ``uic``, so the first operating
point is found in sleep.

=========  ===============================================================
time       event
=========  ===============================================================
0 ns       sleep, one output at VSS and the other at VDD
5 ns       park
10 ns      SENSE_B low: VDDS, the bias and V_TL start
440 ns     PRE_B low
490 ns     PRE_B high
500 ns     first rising edge on all four inputs, 300 ps edges, 20 ns period
960 ns     24th rising edge
980 ns     SENSE_B high (read)
985 ns     first reading of OUT_S and OUT_R
1985 ns    second reading
=========  ===============================================================

Devices
-------

W is the total width over all fingers, in µm. The branch devices carry the
suffix ``_s`` or ``_r``.

===============================  ==================================================  ============================
group                            devices (W/L, fingers)                              primitive
===============================  ==================================================  ============================
inverter under test              Mn0 4/0.15 (4), Mp0 4/0.15 (4), Mpu 0.84/0.15 (2)   inverter pair, current mirror
inverter load                    Cinv 10.64 × 10.64 µm, 233 fF                       MiM array
semi-inverter                    Mn1 1/0.15 (2), Mp1 8/0.15 (2) with its well on n1  current mirror (single rows)
R1                               one 8.32 µm strip, 9.2 kΩ at tt                     resistor array
semi-inverter load, Cc           Csemi 3.01 × 3.01 µm, Cc 5 × 5 µm                   MiM array
Mp2 and its bias feed            Mp2 4/0.25 (2), Rb 180 µm in six 30 µm strips       current mirror, resistor array
integrator                       Mn2 2/1 (2), Mn3 4/1 (4), Mcl 0.84/0.15 (2)         current mirror
precharge and Cl                 Mpcharg 6/0.5 (2), Cl two 13.05 µm units, 0.70 pF   current mirror, MiM array
measurement driver, first stage  Mma_p 4/0.15 (4) on VDDS, Mma_n 0.84/0.15 (2)       current mirror (switch rows)
transfer gate and holds          Mmt_p 1/0.5 (2), Mmt_n 1.68/0.15 (4), Mmh 0.84 (2)  current mirror (switch rows)
measurement driver, last stage   Mmo_p 1/0.15 (2), source and well on V_TL; Mmo_n    current mirror (switch rows)
                                 0.84/0.15 (2)
stress driver                    NAND and NOR of 0.84/0.15 (2), Mso_p 1/0.5 (2),     current mirror (switch rows)
                                 Mso_n 0.84/0.15 (2)
header and VDDS clamp            Mhdr 400/0.5 (80), Mvcl 0.84/0.15 (2)               current mirror (switch rows)
bias                             Rbias 180 µm, Mb0 4/2 (8), Mbr 1/2 (2), Mbt 8/2     resistor array, current mirror
                                 (16)
replica                          Mrep 400/0.25 (100), Mgcl 0.84/0.15 (2)             current mirror
drive level                      Rd1 to Rd3 200 µm, Mdsw 0.84/0.15 (2), OTA of 4/1   resistor array, current mirror
                                 devices (4)
V_TL tie and decoupling          Mtie 1.68/0.15 (4), Cd1 and Cd2 1 pF each           current mirror, MiM array
control                          Men 1/0.5 (2) and 0.84/0.15 (2), mirror clamp NAND  current mirror (switch rows)
                                 of 0.84/0.15 (2)
===============================  ==================================================  ============================

Every slot of a primitive row holds an even number of fingers with a source
strip at each end, so the devices of hci_front were given even finger counts
when the part was drawn. Mn0 and Mp0 have four fingers of 1 µm (two per slot
of the quad), Mn1 two of 0.5 µm, and Mpu two of the minimum 0.42 µm, which
doubles its width. Mpu only pulls inv up during stress, and its drain adds
well under a femtofarad to inv. The devices of hci_integrator were given
even counts in the same way: Mp2 and Mn2 two fingers, Mn3 four, so that the
mirror row keeps Mn2's 1 µm finger, and Mcl two of the minimum 0.42 µm, which
takes it from 0.5 to 0.84 µm. Mcl only holds d2 at VSS outside the pulses.
The drivers' devices were given even counts for hci_drivers (attempt 9):
every device of the minimum 0.42 µm has two fingers of it, Mma_n, Mmo_n and
Mso_n two of 0.42 µm, and the 1 µm devices two of 0.5 µm. Mma_p has four
fingers of 1 µm and Mmt_n four of 0.42 µm, wider than the table had them,
because the extracted wiring of xa and pg delayed the fall of G behind the
fall of IN_P and raised the current during the pulses (corner study,
attempt 9).
The devices of hci_bias were given even counts for its layout (attempt 10).
The switches of the minimum width became two fingers of 0.42 µm, Mtie four,
Men_p two of 0.5 µm, and the OTA's devices four fingers of 1 µm, so that
each input and load pair is a common-centroid A B B A row. The bias mirror
keeps its 1 : 4 : 8 ratio in slots of two 0.5 µm fingers, which makes Mbr
1 µm, Mb0 4 µm and Mbt 8 µm at L = 2 µm, twice the widths of before,
because Mbr needs one whole slot.

Mmo_p is drawn at the minimum length because the gain at sf_cold falls
steeply with a weaker last stage (corner study, attempt 3). Its n-well is
on V_TL with its source. With the well on VDD, 0.65 V of reverse body bias
at a V_TL of 1.15 V raised its threshold, and at sf_cold its gate edge took
1242 ps on the schematic and about 9 ns with the three parts extracted
(corner study, attempt 9). At that length it
leaks in sleep, with its source on V_TL at VDD and its drain at VSS, and the
two Mmo_p carry the 83.9 nA that Mtie feeds into V_TL, of the 86.6 nA that
the block draws in sleep at ff_hot (``signoff sim bench/study/leakage.toml
leakage --schematic --corner ff_hot`` on the attempt 9 schematic). A wider
Mmo_p would speed the gate edge, but it would raise the sleep current
further.
Mmt_p has the full supply across it outside measurement too, but it only
passes the edge that turns the last stage off, so it is drawn long. Mn2 and
Mn3 are drawn at L = 1 µm because their mismatch scales the whole discharge
of a branch (corner study, Mismatch).

Results at schematic stage
--------------------------

The figures below come from ``signoff run signoff/hci_sensor.toml`` (the
run that ``make check`` makes, here on the clean clone of the attempt 10
commit) on the schematic netlist with the finger counts of the four part
layouts, Cl of two 13.05 µm units a branch, the well of Mmo_p on V_TL and
divider strips of 200 µm (attempt 10 of the corner study). The zero-stress
column spans the four start states of the zero step.

=======  ==========  ==============  ========  ==============  ======  ===========  =============  ======
corner   gain mV/mV  nonlinearity %  range mV  zero stress mV  V_TL V  discharge V  VDDS droop mV  IDD µA
=======  ==========  ==============  ========  ==============  ======  ===========  =============  ======
tt       1.676       1.95            100       −0.01 to 0      1.187   0.638        8.6            76.5
ss_cold  2.021       2.63            100       0.00            1.187   0.628        8.4            85.8
ff_hot   1.282       1.51            100       0.00            1.186   0.824        9.6            71.6
sf_cold  1.517       3.29            100       0.00            1.182   0.768        8.1            86.4
fs_hot   1.443       0.70            100       0.00            1.187   0.598        9.3            69.6
=======  ==========  ==============  ========  ==============  ======  ===========  =============  ======

V_TL is read at 960 ns, during the pulses. The discharge is VDD − OUT_R at the
first reading of the zero step. The VDDS droop is the deepest point during
the pulses, and IDD is the mean VDD current over the pulses from the supply
testbench. The range column is the end of the sweep, so it means at least
100 mV. Against attempt 9 the gain at sf_cold fell from 1.630 to
1.517 mV/mV and rose by 0.6 to 3.2% elsewhere, with the even finger counts
of hci_bias (corner study, Attempt 10).

Over 40 mismatch samples at tt (``bench/tb_mismatch.sch``) the gain is
1.667 mV/mV with a spread of 4.5% of its mean, V_TL spreads by 4.04 mV σ and
the zero-stress reading by 81.7 mV σ, which is 49 mV of threshold shift at
that gain. The last figure misses the stretch row of 10 mV σ. Most of it
comes from Mp2, the integrator mirror and R1, which scale the discharge of
one branch against the other, and Mn0's own mismatch gave only 6.9 mV for
one σ before Cl was made smaller (corner study, Mismatch of attempt 3). A sensor must therefore
be read once before stress, and each later reading taken against that first
one. The gain spread then sets how well a shift is known, to about 4.5% σ.

=========  ==========  ========  ===========================================
mode       tt          largest   window (``bench/tb_supply.sch``)
=========  ==========  ========  ===========================================
stress     24.0 µA     26.6 µA   stress clock at 50 MHz, last 5 periods
sleep      0.26 nA     86.5 nA   operating point, largest at ff_hot
park       0.26 nA     86.5 nA   last 100 ns
wake       29.9 µA     34.3 µA   SENSE_B low to the first edge
measure    76.5 µA     86.4 µA   the 24 pulses, largest at sf_cold
read       0.71 nA     87.0 nA   second half of the hold time
=========  ==========  ========  ===========================================

The stress current scales with the stress clock, and it is largest at
ss_cold. In sleep, park and read the
two last-stage driver PMOS Mmo_p carry almost all of the current at the hot
corners (83.9 of the 86.6 nA at ff_hot on the attempt 9 schematic, from the
leakage study above). With the four parts extracted, sleep, park and read
miss the 100 nA stretch row at fs_hot, because each Mmo_p extracts as two
0.5 µm devices, which the kit's models give more leakage than the
schematic's one device of two fingers.

Besides the rows of the specification, ``signoff/hci_sensor.toml`` holds
rows of the project's own. The change of the zero-stress reading between the
two output orders (``order_change``), between the sleep and measure starts
(``start_change``) and over the hold time (``read_droop``, and
``mismatch_droop`` in every mismatch sample) must each stay within 0.2 mV,
and they are 0.00, 0.00 and at most 0.01 mV. OUT_R must not move between the
two steps of a mismatch sample by more than 2 mV (``same_devices``), and it
moves by at most 1.12 mV. Park and read must each draw at most 1 µA
(``idd_park``, ``idd_read``), so that a bias, the level generator or a
driver left on outside measurement fails. The stretch row ``vtl_sigma`` holds
the spread of V_TL to 5 mV σ.

Crossings of the specification's ranges
---------------------------------------

Beyond the five sign-off corners, the sweep testbench was run at every
process corner at −40, 27 and 125 °C with the resistors and capacitors both
low and both high, with 40 ps input edges at the sign-off corners, and at
1.62 V for ff at 125 °C and for ss and sf at −40 °C (``tclsh
bench/study/crossing.tcl run``, corner study, Crossings of attempts 8, 9
and 10). On the attempt 8 schematic every row is met at every crossing at 1.8 V,
and the least gain is 0.693 mV/mV at ss, 125 °C with the passives low; at
ff, −40 °C with the passives high the outputs fall by 1.489 V at the zero
step, 11 mV short of the clip level. With hci_front, hci_integrator and
hci_drivers extracted on attempt 9 (run crossing_xnet9), every case at 1.8 V
meets every row but sf at 125 °C with the passives low, which gives
0.491 mV/mV against the 0.5 mV/mV of the gain row; ss there gives
0.520 mV/mV. At 1.62 V and −40 °C the extracted block works at ss, with
0.615 and 1.873 mV/mV, but its small discharge bends the reading by 11 and
13% against the 10% row, and it stops at sf. With all four parts
extracted on attempt 10 (run crossing_xnet10) every case at 1.8 V meets
every row, the least gain being 0.508 mV/mV at sf, 125 °C with the
passives low, and at 1.62 V and −40 °C ss meets every row (0.664 and
1.458 mV/mV, nonlinearity 3.4 and 1.5%) while sf still stops. Every corner
of the specification's sign-off is at 1.8 V and no sign-off row fails, but
the sf case at 1.62 V is unmet and stays listed in ``signoff/pending``.

Capacitance budget
------------------

The layout adds wiring capacitance to every inner net. A load on both
branches alike changes the gain, and a load on one branch only moves the
zero-stress reading. The table gives, per net, the extracted capacitance
that the layout may add to each branch (all nets together cost at most half
of the gain margin at ff_hot) and the difference that each matched pair may
carry (the pairs together take at most 1 mV of the 2 mV zero-stress row,
and no pair more than 0.1 fF). The sensitivities behind it, their linearity
and a hand estimate for g2 are in the capacitance budget study, and the
same figures are in ``checks/capacitance_budget.txt``, which the layout
checks read. Both were made by the capacitance study of attempt 10
(``tclsh bench/study/capacitance.tcl run`` on the attempt 10 schematic),
with a least sign-off gain of 1.2817 mV/mV at ff_hot shared among 14 nets.

=======  ===========================  ============================  ==========  ===========
net      gain change, worst corner    zero-stress reading, worst    budget fF   matching fF
         (10⁻³ mV/mV per fF)          corner (mV per fF)
=======  ===========================  ============================  ==========  ===========
inv      −1.03 (tt)                   +2.02 (ff_hot)                27.2        0.076
sout     rises at every corner        −49.4 (ff_hot)                2           0.0031
n1       −55.4 (ff_hot)               +17.3 (ff_hot)                0.504       0.0089
g2       −101 (tt)                    +62.2 (ff_hot)                0.277       0.0025
d2       rises at every corner        +0.33 (tt)                    20          0.1
OUT      −1.92 (tt)                   +1.10 (ff_hot)                14.5        0.1
DRV      −3.3 (sf_cold)               −0.96 (sf_cold)               2           0.1
G        −3.3 (sf_cold)               −0.96 (sf_cold)               2           0.1
xa       −0.09 (ff_hot)               −0.20 (tt)                    40          0.1
pg       −0.14 (ff_hot)               −0.30 (tt)                    40          0.1
vtl      −0.014 (sf_cold)             shared                        500
vdds     falls at no corner           shared                        300
gr       falls at no corner           shared                        200
vref     falls at no corner           shared                        200
=======  ===========================  ============================  ==========  ===========

A net whose gain rises with its load, or falls only slowly, has the largest
capacitance simulated on it as its budget, since the figures are not
extrapolated. The matching limits of g2, sout and n1 are a few aF, so these
nets can only be routed as exact mirror images. DRV and G are one node in
every testbench (the ageing source joins them) and two routes in the layout,
so the node takes the sum of both budgets. On attempt 10 the node costs
0.0033 mV/mV per fF at sf_cold, against 0.0655 on attempt 5, so each net's
budget is the 2 fF simulated on it and its matching limit the 0.1 fF
ceiling (0.455 and 0.021 fF on attempt 5). We take the change to come from
the shorter gate edge at sf_cold since the well of Mmo_p went to V_TL in
attempt 9, which was not run separately. gr and vref were added for
hci_bias and loaded with 100 and 200 fF, several times the few tens of fF
of wiring we expect on them, and 200 fF raised the gain by at most
0.008 mV/mV on gr and 0.0014 mV/mV on vref, so each takes 200 fF as its
budget. The bottom plate of Cc is about 3.9 fF on n1 for a 5 × 5 µm unit,
far above n1's budget. hci_front alone already puts far more than the
budget on inv, sout, n1 and G (section Layout of hci_front), so the budget
is a measure of cost rather than a limit the parts can meet, and the gain
is judged on the extracted netlist.

Resistor body capacitance
-------------------------

The kit's res_high_po_0p35 subcircuit lumps the body capacitance of a strip
at its two ends (c1 and c2 to the body pin), about 12.7 fF at each end of Rb
at tt, and Magic extracts resistors as the same subcircuit. Both the
schematic and the extracted netlist therefore carry it, and no capacitance
is added to either. The lumped model is the pessimistic one. With Rb cut
into six strips in series, which spreads the same capacitance along its
length, the gain rises by 6.6 to 7.5% at the five corners (run a4_rb_six of
``tclsh bench/study/variant.tcl a4_rb_six "Rb {strips 6}"``, against the
sign-off run of attempt 4).

=======  ==================  ====================
corner   Rb as one strip     Rb as six strips
=======  ==================  ====================
tt       1.399 mV/mV         1.503 mV/mV
ss_cold  1.621 mV/mV         1.731 mV/mV
ff_hot   1.108 mV/mV         1.188 mV/mV
sf_cold  1.069 mV/mV         1.140 mV/mV
fs_hot   1.294 mV/mV         1.391 mV/mV
=======  ==================  ====================

Layout of hci_front
-------------------

hci_front holds the inverters under test of both branches with their stress
pull-ups and loads, and the two semi-inverters with R1 and Csemi. Its cell
is drawn by ``blocks/hci_front.tcl``, which ``make`` runs in Magic through
``blocks/build.tcl hci_front``. It places primitive cells only and takes
every size and net from the device table. The part is mirror-symmetric about
x = 0, with branch s on the left, and the sign-off (``signoff run
signoff/hci_sensor.toml``) judges it alone against its part schematic.

.. image:: hci_front.png
   :width: 50%

The picture is rendered from the built GDS by ``$PYTHON_EXE
doc/render_layout.py build/gds/hci_front.gds hci_front doc/hci_front.png``
(``make pictures``).

=============  ==============================================  ===============================
row, from top  cells                                           primitive
=============  ==============================================  ===============================
1              Cinv_s and Cinv_r, A B in a ring of dummies     MiM array, 10.64 µm units
2              Mpu_s, the Mn0/Mp0 quad, Mpu_r                  current mirror, inverter pair
3              Mn1 over Mp1 and R1, for each branch            current mirror, resistor array
4              Csemi_s and Csemi_r, each in a ring of dummies  MiM array, 3.01 µm units
=============  ==============================================  ===============================

inv leaves the quad on met2 at the height of its drain pieces and runs out
to a met2 trunk beside the part on each side. The trunk takes the drain of
Mpu, the gates of Mn1 and Mp1 and, through a met4 stub, the top plate of
Cinv. sout joins the drains of Mn1 and Mp1 on a met1 column that drops
through a stack of vias onto the plate of its branch's Csemi. n1 runs on met2 from the lower end of R1 to
the ring of Mp1's well, and the upper ends of R1 are joined into vdds. VSS is
a met3 spine on the axis that joins the bottom plates of the three arrays
and drops onto the rings of the quad, R1 and Mn1.

**Crossing the axis.** Two groups straddle the axis, and each has its own
scheme.

- The quad. Each pair of twin nets (NMOS gates, outputs, PMOS gates) crosses
  in a band over the NMOS source rail, the A net two met2 tracks below the B
  net, and every bridge runs between two VSS shield tracks, so the two
  bridges of a pair see the same neighbours. Each net has an inner column
  on one side and an outer column on the other, A inner on the left and B
  inner on the right. Every column runs the full height of its net, so both
  nets carry the same wire whatever their crossing height, and a VSS shield
  column runs beside each one. The NMOS source rail is li only, so every
  bridge crosses the same layer.
- Cinv. The MiM array is symmetric under a half turn, not under the
  mirror, because A's wire runs above the row and leaves on the left and
  B's runs below and leaves on the right. The trunks beside the array
  therefore run the same length above and below its middle, and each plate
  is taken off with its vias turned towards the middle.
- Mpu, Mn1, Mp1, R1 and Csemi do not straddle the axis. Each has a cell
  per branch, the one of branch r drawn as the mirror image of the one of
  branch s. Each R1 is one strip between two dummies in a ring of its own,
  and with one strip there is no series strap, so the resistor takes the
  inner contact band at both heads. Each Csemi is one unit in a ring of
  dummies with its plate leaving towards the axis. A first layout put both
  R1 in one array and both Csemi in one array, and the two n1 nets then
  coupled by 0.45 fF and the two sout nets by 0.50 fF, which made the
  reference branch follow the stressed one (see below).

**Wells on n1.** Each Mp1 sits in its own ring of n-tap on n1, and its
n-well is 4.61 × 8.86 µm, or 40.8 µm² (printed by the build). At the 120
aF/µm² that the kit's Magic rules give an n-well, that is about 4.9 fF on
n1. The well is
larger than its rules alone would need, because the current-mirror
primitive keeps the drain and gate tracks of a row inside its ring, and a
row with its tracks outside the ring would save about a fifth of it.

**Area.** The part is 59.60 × 105.53 µm, 6290 µm² (sign-off figure
hci_front.area_um2). Cinv's array takes two fifths of it, mostly in its ring
of dummy units. The specification's stretch row for the whole block's area,
4000 µm², is therefore missed by this part alone.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

``make check`` extracts the part (``signoff extract signoff/hci_sensor.toml
hci_front``) and runs ``checks/net_match.tcl`` on inv, sout, n1 and G, each
pair against its own matching limit from the capacitance budget, and the
coupling of each to vdds, G, IN_P and PU_B pair by pair, the twin switching
nets both straight and crossed. Every pair and every coupling is within its
limit, and every net is far over its budget. The budget is printed and not
judged by the check, and the table gives one branch, the other being equal
within the difference shown. The budgets and limits are those of the
capacitance study of attempt 10, with which the check was run again on the
same extraction, and the other columns did not change.

=====  ============  =========  ==========  ===========  ===============  ============
net    extracted fF  budget fF  pair diff   matching fF  worst coupling   twins
                                fF          limit        diff fF          coupled fF
=====  ============  =========  ==========  ===========  ===============  ============
inv    44.48         27.2       0.0005      0.0762       0.0000           0.80
sout   12.21         2          0.0000      0.0031       0.0000           0.0000
n1     11.42         0.504      0.0000      0.0089       0.0000           0.019
G      7.82          2          0.0001      0.1          0.0008           0.28
=====  ============  =========  ==========  ===========  ===============  ============

vdds, the one shared net of the part with a budget, carries 2.6 fF against
its 300 fF. Most of the load on the branch nets is the primitives' own
wiring. Each primitive cell of
``build/mag`` extracted alone in Magic (``extract all`` and ``ext2spice``)
gives 16.4 fF on inv_s in Cinv's array and 8.9 fF to VSS in the quad, 5.7 fF
on sout_s in its Csemi array, and 5.9 fF to VSS on G_S in the quad, where
the shields of the columns and bridges are about half of it. The MiM arrays
carry their plates on met4 wires over the grounded met3 sheet, which costs
most with small units such as Csemi's.

After extraction
~~~~~~~~~~~~~~~~

``tclsh bench/study/extracted_part.tcl hci_front`` runs the sweep testbench
on the schematic netlist with the devices of hci_front replaced by its
extracted netlist (``signoff extract signoff/hci_sensor.toml hci_front``).
The figures of this section are of the attempt 5 table and were not run
again for the later attempts, whose run with both drawn parts extracted is
in the section After extraction of hci_integrator. Every row of the sweep
is met at the five corners. The zero-stress reading stays within 0.01 mV,
as a mirror-symmetric part should give, and the OUT_R
column is the spread of OUT_R over the whole 0 to 100 mV sweep, which the
schematic keeps within 0.6 mV.

=======  ==========  ==========  ==============  ==============  ==========
corner   gain mV/mV  schematic   nonlinearity %  zero stress mV  OUT_R mV
=======  ==========  ==========  ==============  ==============  ==========
tt       1.967       1.498       2.02            0.00            1.9
ss_cold  2.252       1.742       2.62            0.00            3.7
ff_hot   1.477       1.215       2.17            0.00            1.5
sf_cold  0.882       1.257       6.26            0.01            4.2
fs_hot   1.847       1.298       0.63            0.00            1.6
=======  ==========  ==========  ==============  ==============  ==========

The wiring raises the gain at four corners, mostly through sout, whose load
deepens the dip, and lowers it at sf_cold, where the gate load on G slows
the measurement driver's edge (capacitance budget study, 0.0655 mV/mV per fF
at sf_cold). The first layout of the part, with both R1 and both Csemi in
shared arrays and the quad's columns side by side without shields, coupled
the two branches by 3.3 fF between inv_s and inv_r, 2.0 fF between G_S and
G_R and about 0.5 fF each between the n1 and the sout nets. The reference
branch then followed the stressed one, with OUT_R falling by 6.1 mV at tt
and 16.0 mV at sf_cold from the 0 to the 50 mV step, and the gain rose to
2.337 mV/mV at tt. With every coupling between the branches taken out of
that netlist, OUT_R stayed within 1 mV, which showed the cause. The layout
above couples inv_s and inv_r by 0.80 fF, G_S and G_R by 0.28 fF, n1_s and
n1_r by 0.019 fF, and the sout nets by less than 0.1 aF.

The mismatch testbench with the extracted part (40 samples at tt, run
extracted_hci_front_mismatch with ``signoff sim`` on the netlist of the
sweep above) gives a gain spread of 6.5% of the mean, a zero-stress spread
of 85.9 mV σ, and an OUT_R change of 0.02 to 2.1 mV between the 0 and
50 mV steps of a sample, against the 2 mV of the ``same_devices`` row and
0.71 mV on the schematic. Taking the remaining couplings between the
branches out of the netlist changes the OUT_R spread of the sweep at tt by
under 0.4 mV (runs xtalk_no_inv, xtalk_no_g and xtalk_no_crossed), so this
comes through the nets that both branches share, under the larger
discharge that the wiring gives, and the ``same_devices`` row must be
watched once the whole block is extracted.

Layout of hci_integrator
------------------------

hci_integrator holds, for both branches, Cc with Rb and Mp2, the integrator
mirror Mn2 and Mn3, the clamp Mcl, the precharge device Mpcharg, and Cl_s
and Cl_r in one shared array. Its cell is drawn by
``blocks/hci_integrator.tcl`` through ``blocks/build.tcl hci_integrator``
from primitive cells only, with every size and net taken from the device
table. Branch r is the mirror image of branch s about x = 0, and the
generator stops on a table whose two branches differ. The sign-off judges
the part alone against its part schematic, DRC on both decks and LVS with
pins and sizes.

.. image:: hci_integrator.png
   :width: 50%

The picture is rendered from the built GDS by ``make pictures``, with the
same generator as hci_front's.

================  ==================================================  ===============================
place             cells                                               primitive
================  ==================================================  ===============================
top, inner        Cc_s and Cc_r, each a floating array of one live    MiM array, 5 µm units
                  unit and one dummy, over the inner half of Rb
top, outer        Mp2 over the Mn2/Mn3 row, Mcl below it, and         current mirror (single rows)
                  Mpcharg at the outer edge, for each branch
bottom            Cl_s and Cl_r, D A B B A D in a ring of dummies     MiM array, 13.05 µm units
================  ==================================================  ===============================

**Cc over Rb.** Each Cc is its own floating-bottom array of two units, the
live one above and one dummy below it, with g2's met4 wire in the gap
between them: the bottom plates are a met3 sheet on n1 of 6.6 ×
13.6 µm, the live unit's top plate is g2, and the dummy's top is tied to
n1. The array is drawn without a ring of dummies (``dummies none`` of the
MiM array), because the first layout, a 3 × 3 array with eight dummies on
a 19.0 × 24.8 µm sheet, put 12.8 fF from n1 to VSS, and with that
capacitance taken out of the extracted netlist the gain at ff_hot rose from
0.681 to 1.168 mV/mV (corner study, Attempt 8). The sheet sits inside a VSS
shield ring whose met2 ground plane is only a frame under the ring, so the
sheet sees open field and the resistor below it instead of a plate on VSS.
Rb is cut into six strips of 30 µm in series, with a dummy on each side, in
a ring of its own, and Cc's cell covers the inner half of its strip field,
with the frame's outer column over the strips. Rb's ring reaches VSS by
met2 straps onto that column. Cl does not sit over the device rows, because
its full met2 ground plane would cover the met2 wiring of d2 and OUT.

**Wiring.** g2 leaves Cc's live unit on met4 and drops to met3 at the
array's outer edge and to met2 at x = ∓29.1 µm, 1.4 µm clear of the frame,
where one met2 branch runs out to Mp2's gate and a riser runs down to
y = −20 µm and across to the g2 end of Rb. d2 joins Mp2's drain, the mirror's diode column and Mcl's drain
on one met2 column. Each OUT has a met3 trunk at x = ∓49.2 µm that takes the
drains of Mn3 and Mpcharg and, at its foot, its branch's plates of Cl. The
shared nets cross the axis on met2 buses below the device column, vdds at
y = −15.5 µm, gr at −21.0, clamp at −24.45, PRE_B at −25.43 and VDD at
−26.4. VSS is a met3 spine on the axis from Cl's sheet up to y = 0, where a
met3 bar reaches the rings of both Cc, and the NMOS rings drop onto Cl's
sheet.

**Crossing the axis.** Cl is the one group that straddles the axis. A
(OUT_S) and B (OUT_R) each have two units in the middle row, D A B B A D,
so both branches have one unit next to the axis and one further out, and
the row is surrounded by fourteen dummy units on VSS. As in Cinv of
hci_front, the array is symmetric under a half turn and not under the
mirror: A's met4 wire runs above the row and leaves on the left, B's runs
below it and leaves on the right. Each trunk runs from the lower of the two
take-off heights up to the devices, so both trunks have the same length,
and each plate wire runs the same length from the array's edge to its
trunk. Cc, Rb and the device rows do not straddle the axis, and each
branch has its own cells.

**Area.** The part is 99.00 × 97.40 µm, 9643 µm² (printed by the build).
Cl's array takes 94.3 × 51.15 µm of it, mostly dummy units and ring, and the
space between the two Cc, 29 µm wide, holds only the VSS bar.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

``make check`` extracts the part (``signoff extract signoff/hci_sensor.toml
hci_integrator``) and runs ``checks/net_match.tcl`` on g2, n1, d2 and OUT,
each pair against its own limit from the capacitance budget, and the
coupling of each to vdds, gr, clamp and PRE_B and to the twin nets n1 and
OUT, straight and crossed. The table gives branch s, with the other
branch's figure where it differs; every pair and every coupling is within
its limit.

=====  ===============  =========  ==========  ===========  ===============  ============
net    extracted fF     budget fF  pair diff   matching fF  worst coupling   twins
                                   fF          limit        diff fF          coupled fF
=====  ===============  =========  ==========  ===========  ===============  ============
g2     8.96             0.277      0.0000      0.0025       0.0000           0.0000
n1     8.35             0.504      0.0000      0.0089       0.0000           0.0000
d2     12.49            20         0.0004      0.1          0.0000           0.0000
OUT    40.69 and 40.70  14.5       0.0105      0.1          0.0000           0.48
=====  ===============  =========  ==========  ===========  ===============  ============

g2, n1 and OUT are far over their budgets, and d2 is within its. Of g2's
8.96 fF, 2.85 fF is to n1, from the dummy top and the sheet beside the live
unit, and it lies in parallel with Cc's 54 fF; 3.73 fF is to VSS, of which
1.29 fF is inside Cc's cell (its extraction alone) and the rest on the met2
route to Mp2 and Rb, and 1.56 fF is to vdds. n1's 8.35 fF in this part is
5.50 fF to VSS, 4.66 fF of it Cc's sheet and dummy, and the same 2.85 fF to
g2, and it adds to the 11.42 fF of n1 in hci_front. With the first Cc, a
3 × 3 array, g2 carried 12.55 fF and n1 19.06 fF (12.81 fF to VSS). The
largest couplings to a switching net are OUT to PRE_B, 0.22 fF each, and
d2 to vdds, 1.94 fF each. The shared nets carry vdds 26.1 fF (budget
300 fF), gr 5.9 fF (budget 200 fF), clamp 10.3 fF, PRE_B 14.7 fF and VDD
31.5 fF, summed from the capacitor cards of the same extracted netlist. The
budgets and matching limits are those of the capacitance study of attempt
10, with which the check was run again on the same extraction, and the
other columns did not change.

After extraction
~~~~~~~~~~~~~~~~

``tclsh bench/study/extracted_part.tcl hci_front,hci_integrator`` runs the
sweep testbench on the schematic netlist with the devices of both drawn
parts replaced by their extracted netlists, each inlined as it is. Every row
of the sweep is met at the five corners on the attempt 8 table, and the
least gain is 0.741 mV/mV at sf_cold. The OUT_R column is the spread of
OUT_R over the 0 to 100 mV sweep, and IDD the mean VDD current over the
pulses in the same bench. The attempt 7 column is the same run with the
first Cc, a 3 × 3 array, and Cl of 12.25 µm units.

=======  ==========  ==========  ==========  ==============  ==============  ===========  ========  ======
corner   gain mV/mV  schematic   extracted,  nonlinearity %  zero stress mV  discharge V  OUT_R mV  IDD µA
                                 attempt 7
=======  ==========  ==========  ==========  ==============  ==============  ===========  ========  ======
tt       1.397       1.636       1.330       1.59            −0.01 to 0      0.506        1.5       90.6
ss_cold  1.842       1.941       1.877       2.35            −0.01 to 0      0.457        3.0       101.2
ff_hot   0.839       1.271       0.681       2.19            −0.01           0.670        0.6       84.3
sf_cold  0.741       1.397       0.754       5.75            −0.01 to 0      0.516        3.9       101.3
fs_hot   1.058       1.395       0.929       0.68            −0.01 to 0      0.397        0.9       82.6
=======  ==========  ==========  ==========  ==============  ==============  ===========  ========  ======

With both parts extracted the gain falls to 0.66 of the schematic's at
ff_hot, 0.53 at sf_cold and 0.95 at ss_cold. The loads on n1 and g2 blunt
the dip that reaches Mp2's gate (capacitance budget of attempt 5, −52.8
and −100.8 × 10⁻³ mV/mV per fF at ff_hot), and at sf_cold the load on G
slows the measurement driver's edge as well (After extraction of
hci_front). On
attempt 6, with Cl of 0.74 pF a branch and the first Cc, ff_hot gave
0.590 mV/mV, below the 0.6 mV/mV at which the device table is re-sized
before the next part; attempt 7 made Cl smaller and attempt 8 redrew Cc
with a small sheet (corner study, Attempts 7 and 8). The reading's
nonlinearity is largest at sf_cold, 5.75% against the 10% row. The mean
current over the pulses rises by about 11 µA at every corner with the
wiring charged on each edge, to 90.6 µA at tt against the 100 µA row,
which holds at tt only. The run took 9 min 35 s with four corners at a
time on a loaded machine, 19 min 20 s of processor time in all, about
230 s a corner.

The mismatch testbench on the netlist of the same sweep, with both parts
extracted (40 samples at tt, ``signoff sim`` with its own configuration on
the mismatch bench, run xnet8, 17 min 34 s with two runs at a time on a
loaded machine), gives a gain of 1.40 mV/mV with a spread of 6.6% of the
mean against the 10% row, a zero-stress spread of 74.1 mV σ, or 53 mV of
threshold shift at that gain, and an OUT_R change of at most 1.35 mV
between the 0 and 50 mV steps of a sample against the 2 mV of the
``same_devices`` row. On attempt 7 the same run gave 7.6%, 94.5 mV σ and
1.26 mV. With hci_front alone extracted, on attempt 5 with its larger Cl,
that change reached 2.1 mV (After extraction of hci_front); which change
brought it down was not run apart.

Layout of hci_drivers
---------------------

hci_drivers holds, for both branches, the measurement driver (the first
stage on VDDS, the transfer gate and its holds, the last stage on V_TL) and
the stress driver (its NAND and NOR gates and its output stage). Its cell
is drawn by ``blocks/hci_drivers.tcl`` through ``blocks/build.tcl
hci_drivers`` from current-mirror rows only, each in its own guard ring,
with every size and net taken from the device table. Branch r is the mirror
image of branch s about x = 0, so DRV, xa, pg and the stress driver's inner
nets of the two branches are twins with the same lengths and neighbours, and
the generator stops on a table whose branches differ, on a device that sits
in no row or in two, and on a row whose devices differ in type, length,
finger width or body. The sign-off judges the part alone against its part
schematic, DRC on both decks and LVS with pins and sizes.

.. image:: hci_drivers.png
   :width: 50%

The picture is rendered from the built GDS by ``make pictures``, with the
same generator as the other parts'.

=============  ==============================================  =======================  ===========
row, from top  devices of each branch                          finger W/L µm            ring on
=============  ==============================================  =======================  ===========
1              Msb_p1, Mmh_p, Msa_p1, Msb_p2, Msa_p2           0.42/0.15, two a device  VDD
2              Mma_p, first stage                              1.0/0.15, four           vdds
3              Mso_p, Mmt_p                                    0.5/0.5, two each        VDD
4              Mmo_p, last stage                               0.5/0.15, two            vtl
5              Mso_n, Mmo_n                                    0.42/0.15, two each      VSS
6              Mmh_n, Mma_n, Mmt_n                             0.42/0.15, two, two,     VSS
                                                               four
7              Msa_n1, Msa_n2, Msb_n1, Msb_n2                  0.42/0.15, two each      VSS
=============  ==============================================  =======================  ===========

**Wiring.** Each row brings its nets out to met1 columns on its two sides,
alternately, drains first, in the order of its devices. A net that has pins
in more than one row, or is a port, gets a vertical met3 trunk beside the
stack on each side where it has a column, and each column's lowest track
runs on met2 straight out to it. The rows' device orders are chosen so that
each net that switches during the pulses has its columns on one side only:
DRV and xa on the outer side, pg and IN_N on the inner side. Those four
trunks lie nearest the rows, each with an empty track on either side, and
the static nets (ps, ns, SENSE_B, en, vtl, vdds and the supplies) lie
further out. A net with trunks on both sides, and every net the two
branches share, is joined by a met2 bridge above the stack, the shared ones
across the axis. Each ring is reached by a met2 rail along its top side.
sa and sb stay inside their rows.

**Area.** The part is 64.40 × 59.92 µm, 3859 µm² (printed by the build).
The seven rows of a branch take about 13 × 54 µm; the rest is the trunks
and bridges, about nine tracks on each side of each branch.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

``make check`` extracts the part and runs ``checks/net_match.tcl`` twice on
it: on DRV, xa and pg against their limits and budgets from the capacitance
budget, and on the stress driver's inner nets ps, ns, sa and sb, which the
budget study did not take (they hold still while the pulses run), against
the check's own 0.1 fF. Both runs compare the coupling of each net to
IN_SN and IN_RN (straight and crossed), SENSE_B, en, vdds and vtl pair by
pair. The table gives branch s; every pair and every coupling differs by
less than 0.0001 fF. The two branches couple only through ns_s and ns_r,
by 0.013 fF, and IN_SN and IN_RN, by 0.010 fF. DRV's budget and limit are
those of the capacitance study of attempt 10, with which the check was run
again on the same extraction.

=====  ============  =========  ==========  ===========  ===============  ====================
net    extracted fF  budget fF  pair diff   matching fF  worst coupling   largest coupling to
                                fF          limit        diff fF          a switching net, fF
=====  ============  =========  ==========  ===========  ===============  ====================
DRV    7.31          2          0.0000      0.1          0.0000           1.31 (vtl)
xa     19.71         40         0.0000      0.1          0.0000           2.21 (en)
pg     12.64         40         0.0000      0.1          0.0000           1.38 (IN_SN)
ps     17.43         none       0.0000      0.1          0.0000           0.77 (SENSE_B)
ns     27.38         none       0.0000      0.1          0.0000           8.88 (SENSE_B)
sa     6.24          none       0.0000      0.1          0.0000           1.03 (en)
sb     6.54          none       0.0000      0.1          0.0000           1.09 (SENSE_B)
=====  ============  =========  ==========  ===========  ===============  ====================

DRV is over its budget and xa and pg are within theirs. DRV couples to
IN_SN, en and vdds by less than 0.001 fF and to SENSE_B by 0.0014 fF; its
1.31 fF to vtl is the ring of Mmo_p's well beside its drain tracks. The
shared nets carry vtl 35.7 fF (budget 500 fF) and vdds 35.5 fF (budget
300 fF), summed from the capacitor cards of the same netlist. Most of the
load on xa is the rows' own wiring: each row cell of ``build/mag``
extracted alone in Magic (``extract all`` and ``ext2spice``, run by hand
and not scripted) gives xa 6.92 fF in the row of Mmh_n, Mma_n and
Mmt_n, where it has a drain track and a source track, 3.38 fF in the row of
Mso_p and Mmt_p, and 1.74 and 1.77 fF in the rows of Mma_p and of Mmo_n,
13.8 of its 19.7 fF; pg has 8.0 fF and DRV 4.5 fF inside the rows.

After extraction
~~~~~~~~~~~~~~~~

``tclsh bench/study/extracted_part.tcl hci_front,hci_integrator,hci_drivers``
runs the sweep testbench with the devices of all three drawn parts replaced
by their extracted netlists. Every row of the sweep is met at the five
corners on the attempt 9 table, and the least gain is 0.888 mV/mV at
ff_hot. IDD is the mean VDD current over the pulses in the same bench, and
the 100 µA row, which holds at tt only, is met with 2.9 µA to spare. The
two-parts column is the run of the same command on attempt 8 (After
extraction of hci_integrator).

=======  ==========  ==========  ==========  ==============  ==============  ===========  =========  ======
corner   gain mV/mV  schematic   two parts,  nonlinearity %  zero stress mV  discharge V  VDDS       IDD µA
                                 attempt 8                                                droop mV
=======  ==========  ==========  ==========  ==============  ==============  ===========  =========  ======
tt       1.451       1.649       1.397       1.57            −0.01 to 0      0.489        22.0       97.1
ss_cold  1.968       1.984       1.842       2.16            0 to 0.01       0.450        19.3       107.1
ff_hot   0.888       1.274       0.839       2.08            0 to 0.01       0.656        22.1       91.7
sf_cold  0.901       1.630       0.741       6.21            0.00            0.541        19.2       107.2
fs_hot   1.079       1.398       1.058       0.44            0 to 0.01       0.378        21.7       89.8
=======  ==========  ==========  ==========  ==============  ==============  ===========  =========  ======

The drivers' wiring costs gain at every corner, most at sf_cold (0.55 of the
schematic's gain), where it slows the gate edge, but the well of Mmo_p on
V_TL more than pays for it against attempt 8. The VDDS droop is 19 to 22 mV
against 8 to 10 mV on the schematic: the first stage draws its charge for
xa from VDDS on the falling edge of the test signal, the edge that makes no
dip. The run took 12 min 25 s with four corners at a time on a machine that
ran other simulations beside it.

The mismatch testbench on the netlist of the same sweep (40 samples at tt,
``signoff sim`` with its own configuration on the mismatch bench, run
xnet9m, 16 min with three runs at a time) gives a gain of 1.456 mV/mV with
a spread of 7.1% of the mean against the 10% row, V_TL 4.13 mV σ, a
zero-stress spread of 66.8 mV σ, and an OUT_R change of at most 1.55 mV
between the 0 and 50 mV steps of a sample against the 2 mV of the
``same_devices`` row (1.35 mV with two parts extracted).

**Gate edge.** ``tclsh bench/study/gate_edge.tcl run
hci_front,hci_integrator,hci_drivers`` and ``tclsh
bench/study/gate_edge.tcl run schematic`` run the 12th pulse of the sweep's
sequence and print the rise of G_R from 10 to 90% of V_TL against the fall
of inv_r from 90 to 10% of VDD (runs gate_edge_hci_front_hci_integrator_hci_drivers
and gate_edge_schematic). With the parts extracted, G_R carries DRV's
7.31 fF of wiring and G_R's 7.82 fF in hci_front beyond what the schematic
holds.

=======  ============  ============  ============  ============  ==================
corner   schematic     schematic     extracted     extracted     longer, extracted
         rise ps       fall ps       rise ps       fall ps
=======  ============  ============  ============  ============  ==================
tt       208           749           744           1009          fall
ff_hot   132           588           444           768           fall
sf_cold  589           827           3681          1586          gate edge
=======  ============  ============  ============  ============  ==================

At sf_cold, with the three parts extracted, the gate edge is the longer:
G_R takes 3.7 ns to rise against 1.6 ns for inv_r to fall, so Mn0 sees a ramp
and the inverter under test is not drive-limited there. Why the edge grows
six times with 15.1 fF more on G_R was not traced; the charge through Mn0's
gate-drain capacitance while inv falls is a likely part of it, and it was
not run apart. The sweep still meets the gain row there with 0.901 mV/mV. A wider Mmo_p would shorten the edge but raise the
sleep current further, as above; the top-level route from DRV to G
will lengthen it further.

Layout of hci_bias
------------------

hci_bias holds the devices that both branches share: the control inverter,
the mirror clamp gate, the header Mhdr with the VDDS clamp, the bias
reference with its mirror, the replica Mrep with its clamp, the drive-level
divider with its switch, the OTA that buffers it, the tie of V_TL and the
decoupling Cd1 and Cd2. Its cell is drawn by ``blocks/hci_bias.tcl``
through ``blocks/build.tcl hci_bias`` from current-mirror rows, resistor
arrays and one MiM array, each transistor row and resistor array in its own
guard ring, with every size and net taken from the device table. The
generator stops on a device that sits in no cell or in two, on a row whose
devices differ in type, length, finger width or body, on a finger count
that is no whole number of slots, and on resistors of one array that differ
in length. The sign-off judges the part alone against its part schematic,
DRC on both decks and LVS with pins and sizes.

.. image:: hci_bias.png
   :width: 50%

The picture is rendered from the built GDS by ``make pictures``.

==================  =====================================================  ===================  =======
band, from top      cells, left to right                                   finger W/L µm,       ring on
                                                                           fingers a slot
==================  =====================================================  ===================  =======
1                   Mhdr, 20 slots                                         5.0/0.5, four        VDD
2                   Mrep, 25 slots                                         4.0/0.25, four       vdds
3                   Mb0, Mbr and Mbt in one row (4 : 1 : 8 slots)          0.5/2, two           VSS
4                   OTA pair Mo1 Mo2, OTA load Mo3 Mo4, and Mmc_p1,        1.0/1, 1.0/1 and     VSS, VDD,
                    Mmc_p2 with Mtie                                       0.42/0.15, two       VDD
5                   Men_n, Mmc_n1, Mmc_n2, Mvcl, Mgcl and Mdsw; Men_p;     0.42/0.15 and        VSS, VDD,
                    Rbias (eight 22.5 µm strips)                           0.5/0.5, two         VSS
6                   Rd1 with Rd3 interleaved, and Rd2 (eight 25 µm         strips               VSS
                    strips each)
7                   Cd1 and Cd2, two 22.21 µm units under a row of two     MiM                  none
                    dummies
==================  =====================================================  ===================  =======

The OTA's input pair and its load are each an A B B A row of two slots a
device, so each pair shares one centroid. The bias mirror is one row of
slots in the centroid order of the current-mirror primitive, with Mbr in
the middle. The resistor arrays are turned by 90 degrees, so that the ends
of every resistor leave on one side, and each array has an even strip
count for that. The divider interleaves Rd1 with Rd3 (the primitive takes
two resistors without a common net), and Rd2 has an array of its own.

**Wiring.** Each cell brings its nets out on its two sides, to met1
columns for a row and met2 pads for a resistor array. Every pin runs on
met2 at its own height out to a vertical met3 trunk of its net, on the side
that it faces: beside the band's outer cells, or in the room between two
cells of a band. A trunk of the net that already lies within reach is
shared, and every other trunk sits a pitch away from all the rest. A net
with two or more trunks, and every port, is joined by a met2 bridge above
the header, and the ports are labelled on the bridges at the axis, as in
hci_drivers. nb and vref, which the testbenches probe, are labelled on
their bridges as well, without being ports. The MiM is the last band,
because no met3 trunk may cross its plates, and the generator stops on a
trunk that would. Its top plates come out on met4 at its left edge and go
down through met3 to a met2 stub.

**VDDS.** The header's drain track is joined every 2 µm, wherever no trunk
crosses the row, by a via2 and via3 pair to a 2 µm met4 bus over the row.
VDDS leaves the part on two 2 µm met4 exits at x = −20 and +20 µm, mirror
images about the axis, each 13.43 µm from the bus to the part's top edge,
so the routes towards the two branches have the same length. The bus and
the exits are labelled vdds at the top edge.

**VDD.** The header's source current enters its row at the two row ends,
where the source rail meets the ring, so both sides of the header's ring
are strapped on met2 and met3 with a via1, via2 and via3 every 0.7 µm, up
to two 1.2 µm met4 straps at x = −33.49 and +33.49 µm that run to the top
edge and are labelled VDD there. The trunk plan keeps every trunk a pitch
away from those two sides. Without the straps the header would hang on one
via1 at the corner of its ring and a 0.32 µm met2 bridge of about 35 µm,
about 20 Ω by hand against the few ohms of Mhdr itself. The sign-off
extracts capacitance only, so the resistance of this wiring was not
simulated.

**No MiM over devices.** The kit's rule capm.10 says that a MiM must not
straddle nwell, diff, tap, poly, li1 or met1, and the kit's own KLayout
deck, which has the rule in its FEOL group, flags any edge of those layers
under a MiM. The sign-off runs that deck with its FEOL group off, and
Magic's rules lack the rule, so ``checks/capm_straddle.py`` stands in
(``signoff/pending``, row ``*:drc:capm.10``). Every row and array here
needs met1 and via1 up to its routing, so Cd1 and Cd2 sit over no device,
and only met2 would be allowed under them. hci_integrator breaks the rule,
since each Cc sits over the strips and the ring of its Rb
(``tests/known_misses.txt``).

**Area.** The part is 86.69 × 132.98 µm, 11529 µm² (printed by the build).
The cells take 54% of it and the trunks, bridges and gaps the rest.

============================  ===========  ========
cell                          µm²          share
============================  ===========  ========
Cd1 and Cd2 with their dummy  3027         26.3%
row, ring and frame
header Mhdr                   676          5.9%
replica Mrep                  517          4.5%
bias mirror                   427          3.7%
resistor arrays               1155         10.0%
the other rows                460          4.0%
============================  ===========  ========

The decoupling is the largest item, and half of its area is the row of
dummies that the MiM primitive needs above a row of capacitors with
``dummies none``, for the wire of the top plates. With the four parts as
drawn (hci_front 6290, hci_integrator 9643, hci_drivers 3859 and hci_bias
11529 µm²) the block would take about 31300 µm² before its top-level
routing, 7.8 times the 4000 µm² of the stretch row. The figures that
would reduce it are these. A second MiM on met4 and met5 (cap_mim_m3_2)
stacked over each MiM would halve the area of Cl, Cinv, Csemi and Cd,
which with their dummy units are most of the block. Dummy rings kept only
where matching needs them would take the dummy units of hci_front, about
half of its area, and a MiM row that takes its wire inside the shield
ring would take the dummy row of Cd, 1380 µm². The trunks and bridges of
hci_bias, 46% of it, would shrink with rows whose pins face one side. Even
with all of these the block stays well above the stretch row, because
its capacitors alone (about 1.4 pF of Cl, 2 pF of Cd and the two Cinv)
take more than 2000 µm² of MiM on one layer.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

``make check`` extracts the part and prints the shared nets against their
budget rows with ``checks/net_match.tcl -net``. Every one is within its
budget. Most of the coupling between vdds and gr is inside the replica's
row, where Mrep's gate and drain tracks run beside its source rail and
ring, so gr follows VDDS as the replica needs. vref couples to en and to
SENSE_B by 0.11 and 0.46 fF.

=====  ============  =========  ========================================
net    extracted fF  budget fF  largest coupling to a switching net, fF
=====  ============  =========  ========================================
vdds   259.4         300        86.5 (gr)
gr     135.6         200        86.5 (vdds)
vtl    87.1          500        3.48 (vdds)
vref   48.1          200        5.21 (vtl)
=====  ============  =========  ========================================

The buffer's nets are compared as a pair by ``tests/hci_bias.test``, and
they cannot match. Mo2 is diode-connected, so vtl has Mo2's gate track as
well as its drain track, and vtl runs on to the tie, the decoupling and
both drivers, while oa stays in the OTA. Extracted, oa carries 34.6 fF
against vtl's 87.1 fF, and vref 48.1 fF. The miss is listed in
``tests/known_misses.txt``. Inside the pair row the two drains have tracks
of the same length between the same shields, as the primitive's test cell
shows.

After extraction
~~~~~~~~~~~~~~~~

``tclsh bench/study/extracted_part.tcl
hci_front,hci_integrator,hci_drivers,hci_bias`` runs the sweep testbench
with the devices of all four parts replaced by their extracted netlists.
Every row of the sweep is met at the five corners on the attempt 10 table,
and the least gain is 0.888 mV/mV at ff_hot. IDD is the mean VDD current
over the pulses, and the 100 µA row, which holds at tt only, is met with
3.6 µA to spare. The three-parts column is the run of attempt 9 (After
extraction of hci_drivers).

=======  ==========  ==========  ==========  ==============  ===========  ===========  =========  ======
corner   gain mV/mV  schematic   three       nonlinearity %  V_TL V       discharge V  VDDS       IDD µA
                                 parts, a9                                             droop mV
=======  ==========  ==========  ==========  ==============  ===========  ===========  =========  ======
tt       1.487       1.676       1.451       1.69            1.169        0.509        20.6       96.4
ss_cold  2.061       2.021       1.968       2.41            1.173        0.510        18.2       105.4
ff_hot   0.888       1.282       0.888       2.04            1.164        0.651        20.9       91.8
sf_cold  0.931       1.517       0.901       5.64            1.164        0.609        18.2       106.4
fs_hot   1.114       1.443       1.079       0.53            1.163        0.399        20.4       89.4
=======  ==========  ==========  ==========  ==============  ===========  ===========  =========  ======

The zero-stress reading, the order and start changes and the read droop
are within 0.01 mV at every corner, and the range is 100 mV. V_TL during
the pulses sits 14 to 24 mV below its schematic value (1.182 to 1.187 V).
Its cause was not traced, and the level is common to both branches, so it
moves the gain and not the zero-stress reading. The run took 25 min
20 s with four corners at a time on a machine that ran other studies
beside it.


The mismatch testbench on the netlist of the same sweep (40 samples at tt,
``signoff sim`` with its own configuration on the mismatch bench, run
xnet10m, 25 min with three runs at a time on a loaded machine) gives a gain
of 1.500 mV/mV with a spread of 7.1% of the mean against the 10% row, V_TL
4.6 mV σ against the 5 mV stretch row, a zero-stress spread of 71.0 mV σ,
and an OUT_R change of at most 1.40 mV between the 0 and 50 mV steps of a
sample against the 2 mV of the ``same_devices`` row (1.55 mV with three
parts extracted on attempt 9). The V_TL spread is 0.5 mV larger than with
three parts (4.13 mV) and 0.6 mV larger than on the schematic (4.04 mV);
the OTA's pair and load are drawn at the schematic's sizes, so the cause
lies in the extracted wiring around them and was not traced.

**Gate edge.** ``tclsh bench/study/gate_edge.tcl run
hci_front,hci_integrator,hci_drivers,hci_bias`` at tt, ff_hot and sf_cold
(run gate_edge_hci_front_hci_integrator_hci_drivers_hci_bias) gives the rise
of G_R against the fall of inv_r with the four parts extracted, beside the
three-parts run of attempt 9.

=======  ============  ============  ============  ============  ==================
corner   three parts   three parts   four parts    four parts    longer, four parts
         rise ps       fall ps       rise ps       fall ps
=======  ============  ============  ============  ============  ==================
tt       744           1009          745           1015          fall
ff_hot   444           768           442           769           fall
sf_cold  3681          1586          3132          1413          gate edge
=======  ============  ============  ============  ============  ==================

At sf_cold the gate edge is still the longer, 3.1 ns against 1.4 ns, so the
inverter under test is not drive-limited there, as with three parts. Both
figures fell at sf_cold against attempt 9, with the new table and the
extracted hci_bias together; the two were not run apart. The current over
the 12 pulses of this deck is 96.5 µA at tt, against the sweep's 96.4 µA.

Schematic corner study of the HCI sensor
========================================

The gain row has been attempted three times. Attempts 1 and 2 used a study
deck of the sensing chain alone, with an ideal 1.2 V drive on the NMOS gates
and, in attempt 1, an ideal bias. Attempt 3 is the block schematic
``schematic/hci_sensor.sch`` with its own gate drivers, drive level, header
and bias, run by ``signoff`` on the sweep testbench. The design itself is
described in ``doc/hci_sensor.rst``.

Attempt 3: the block schematic
------------------------------

What changed against attempt 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sensing chain keeps the sizes of run b2r (Mn0 and Mp0 at 4 µm, 233 fF on
inv, R1 of one strip, Mp2 at 4/0.25 µm, the 400/0.5 µm header). Around it:

- The ideal 1.2 V stimulus on IN_SN and IN_RN is replaced by the block's
  two-stage measurement drivers, whose last stage runs on V_TL, and by a
  stress driver with its idle twin.
- V_TL is two thirds of VDD from a divider of three 100 µm strips, buffered
  by a five-transistor OTA in unity gain with 2 pF of MiM on its output.
- The reference stack of attempt 2 is replaced by a 180 µm strip from VDDS
  into a diode, mirrored into the replica sink and the OTA's tail. It is at
  full current within nanoseconds of SENSE_B falling, so t_wake is 500 ns
  instead of 30 ns.
- The precharge lasts 50 ns and the outputs start 1.8 V apart, in both
  orders. The mirror clamp now also holds while PRE_B is low (below).
- Mpcharg is 6/0.5 µm instead of 2/0.15 µm, so its leakage no longer moves
  the reading in the read phase at the hot corners (below).
- Every output carries the load of the port table, 100 fF and 1 nA.
- The schematic netlist carries the junction areas of every FET.

Results at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

All figures of this section come from ``signoff run
signoff/hci_sensor.toml`` on the schematic (run
``build/signoff/hci_sensor``), which ``make check`` runs. The sweep testbench
``bench/tb_sweep.sch`` runs the zero step from four start states and the
shift from 10 to 100 mV from the first one. t_wake is 500 ns at every corner.

=======  ======  ===========  =============  ==========  ==============  ========
corner   V_TL V  discharge V  VDDS droop mV  gain mV/mV  nonlinearity %  range mV
=======  ======  ===========  =============  ==========  ==============  ========
tt       1.187   0.396        5.1            1.005       2.03            100
ss_cold  1.185   0.356        4.9            1.167       2.74            100
ff_hot   1.187   0.538        5.5            0.794       1.79            100
sf_cold  1.163   0.375        5.1            0.770       4.52            100
fs_hot   1.188   0.404        4.6            0.932       1.05            100
=======  ======  ===========  =============  ==========  ==============  ========

V_TL is read at 960 ns, during the pulses, and the discharge is VDD − OUT_R
at the first reading of the zero step. The least gain is 0.770 mV/mV at
sf_cold, 54% above the floor of 0.5 mV/mV, so the target of 20% above the
floor is met at every corner. The range is the end of the sweep. The
zero-stress readings of the four start states are below, in mV. A sleep start
has the bias nodes, V_TL and VDDS at their sleep values, a measure start at
the values that the first run measured 65 ns before the first edge.

=======  ============  ============  ==============  ==============  ==============
corner   sleep, s_low  sleep, r_low  measure, s_low  measure, r_low  read droop mV
=======  ============  ============  ==============  ==============  ==============
tt       0.00          0.00          0.00            0.00            0.01
ss_cold  0.00          0.00          0.00            0.00            0.01
ff_hot   0.00          0.00          0.00            0.00            0.02
sf_cold  0.00          0.00          0.00            0.00            0.01
fs_hot   0.00          0.00          0.00            0.00            0.01
=======  ============  ============  ==============  ==============  ==============

The testbench prints the outputs to 10 µV, so 0.00 means below that. The
branches are identical in the schematic, so these readings test the
sequence (precharge from a full swing, settling of the bias), not matching.

Trials
~~~~~~

Three trials were run on variants of the schematic netlist by ``tclsh
bench/study/variant.tcl NAME CHANGES``, which changes the named devices in
both branches and runs the same testbench. The gains are in mV/mV.

================  ==============================  ======================================================
run               change                          result
================  ==============================  ======================================================
a3_clamp_sense    ``Mcl {G SENSE_B}``             zero-stress reading follows the order of the outputs,
                                                  ±0.04 (sf_cold) to ±0.19 mV (fs_hot), order change
                                                  up to 0.38 mV
a3_mmo_l02        ``Mmo_p {W 3 L 0.2}``           gain 0.234 at sf_cold with 0.224 V of discharge,
                                                  1.018 at tt
a3_pch_short      ``Mpcharg {W 2 L 0.15 nf 1}``   read droop 3.84 mV at ff_hot and 2.34 mV at fs_hot,
                                                  0.01 mV elsewhere
================  ==============================  ======================================================

In a3_clamp_sense the mirror clamp is released for the whole wake phase, as
in attempts 1 and 2. The output that starts at VSS rises by 1.8 V in the
precharge and kicks the mirror node d2 through the gate-drain capacitance of
Mn3. At the rest current of Mp2, d2 takes tens of nanoseconds to recover, so
that branch's first pulses discharge a little more. The clamp now holds
while PRE_B is low as well. d2 then starts each measurement from VSS in both
branches.

In a3_mmo_l02 the last-stage PMOS of the measurement driver is longer, as a
way to cut its sleep leakage. At sf_cold, with the slow PMOS at −40 °C and
only V_TL of source voltage, the gate edge on Mn0 becomes slow enough that
the fall of inv follows it, and the gain collapses. Mmo_p stays at the
minimum length.

In a3_pch_short, the attempt 2 size of Mpcharg leaks about 25 nA into each
output at ff_hot, and the difference between the two outputs' leakage moves
the reading by 3.84 mV within the 1 µs hold time.

Run time and step limit
~~~~~~~~~~~~~~~~~~~~~~~

Each corner's sweep deck was copied from the sign-off run folder and run
again with ``ngspice -b run.sp`` pinned to one core of an 8-core machine,
with four corners running at once. The deck needs the sign-off tool's
``.spiceinit`` (``ngbehavior=hsa`` among others). Without it the kit's models
load differently and the readings move by 1 to 50 mV, so the decks are only
run through ``signoff``. With it the copies reproduced ``sweep.txt`` and
``cases.txt`` of the sign-off run to the printed digit.

=======  ==========
corner   one core s
=======  ==========
tt       100.3
ss_cold  105.0
ff_hot   97.5
sf_cold  104.7
fs_hot   95.4
sum      502.9
=======  ==========

A second batch, slowed by other runs on the machine, took 561 s in all, so
the times are good to about 15%. Each deck runs 14 transients of 1.99 µs. The
step limit is 200 ps with ``reltol=1e-5``. At tt, halving it to 100 ps moves
the gain from 1.0046 to 1.0032 mV/mV (−0.14%) and takes 1.5 times as long,
and doubling it to 400 ps gives 1.0040 mV/mV (−0.06%). Both are inside the
0.5% that "Sign-off and CI" of the architecture allows, so 400 ps would also pass
it. We keep 200 ps until the deck has been timed on the extracted netlist.

The sign-off run simulates the sweep deck at five corners for the spec
check, and again at five corners for each of the three faults and for the
clean copy that the fault check compares against. That is 25 deck runs, or
about 2500 s of one core, which is about 21 minutes on a two-core machine
and fits the 45 minutes that the plan aims at. The whole sign-off of
``make check`` took 8 minutes 12 s on this 8-core machine, with 121 s for the
spec check and 316 s for the faults.

Against the specification rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============  ====================  ==========================================  ==================
row           limit                 attempt 3 on the schematic                  status
============  ====================  ==========================================  ==================
gain          at least 0.5 mV/mV    0.770 (sf_cold) to 1.167 (ss_cold)          met on schematic
nonlinearity  at most 10%           1.05 to 4.52%                               met on schematic
range         at least 80 mV        at least 100 mV                             met on schematic
zero_stress   within ±2 mV          0.00 mV from every start state              met on schematic
gain_spread   at most 0.10          no mismatch bench yet                       open
idd_measure   at most 100 µA at tt  78.8 µA over the pulses in the sweep bench  no supply bench yet
offset_sigma  at most 10 mV         no mismatch bench yet                       open (stretch)
idd_sleep     at most 100 nA        no supply bench yet                         open (stretch)
area          at most 4000 µm²      no layout                                   open (stretch)
============  ====================  ==========================================  ==================

Not covered by attempt 3
~~~~~~~~~~~~~~~~~~~~~~~~

- mismatch samples, so the gain spread, the offset spread and the spread of
  V_TL are not known
- the current of each mode and the sleep current
- extracted parasitics, among them the bottom sheet of Cc on n1 and the load
  match on inv
- the crossings of the specification's ranges and 40 ps input edges
- the gate-source voltages in every mode (stress study)

The chain deck of attempts 1 and 2
----------------------------------

The study simulates the sensing chain of both branches in one ngspice deck per
corner. Each branch has the inverter under test Mn0/Mp0 with split gates, the
semi-inverter Mn1/Mp1 with R1 from VDDS to n1, and Mp2, whose gate is coupled
from n1 through Cc and biased through Rb from a diode-connected replica. The
current of Mp2 is mirrored by Mn2:Mn3 into Cl, which Mpcharg precharges to
VDD. The two branches are identical except for ``Vage testn in_sn dc {dvth}``
in series with the gate of the stressed Mn0, so one run gives the common
discharge from the reference branch and the change at ΔVth = 50 mV from the
stressed one.

Chain and sizing
----------------

We carry sizing a2d forward. It is the plan's chain with Mn0 and Mp0 widened
to 4 µm, the inverter load cut to 233 fF, and a 1.2 V high level on IN_SN and
IN_RN during measurement. IN_SP and IN_RP still swing to 1.8 V, so Mp0 is
fully off while Mn0 pulls down with a gate drive of 1.2 V.

============  ===========================  ===========================================
device        size (W/L in µm)             note
============  ===========================  ===========================================
Mn0, Mp0      4/0.15, 4/0.15               inverter under test
Cinv          233 fF MiM                   inverter load, keeps the fall drive-limited
Mn1, Mp1      1/0.15, 8/0.15               source and body of Mp1 on n1
R1            one 8.32 µm strip            9.24 kΩ at tt
Csemi         20 fF MiM                    semi-inverter load
Cc            5 × 5 µm MiM                 53.0 fF at tt
Rb            one 180 µm strip             180 kΩ at tt
Mp2, replica  4/0.25, 4/0.25               replica biased by Iref
Iref          10 nA                        ideal sink
Mn2, Mn3      1/0.5, 2/0.5 in two fingers  Mn3:Mn2 = 2
Mcl           0.5/0.15                     mirror clamp
Mpcharg       2/0.15                       precharge switch
Cl            1 pF MiM                     integrating capacitor
============  ===========================  ===========================================

Resistors are res_high_po_0p35 strips and capacitors are square cap_mim_m3_1
units, so both follow their corners. A capacitor of value C is drawn with a
side of √(C / 2 fF/µm²) − 0.15 µm, which gives C at the nominal corner. Every
FET carries drain and source areas of 0.29 µm times W.

Mp2 is drawn at L = 0.25 µm. It idles with nearly all of VDDS across it,
while the diode-connected replica sees only its own gate-source voltage, so at
0.15 µm DIBL raises the idle current of Mp2 far above the 10 nA of the
replica. With Mp2 at 0.15 µm in a2d (``tclsh bench/study/chain.tcl
a2d_lp2_015 {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 lp2 0.15}`` and ``tclsh
bench/study/budget.tcl a2d_lp2_015``) Mp2 idles at 35 to 226 nA, and at ff_hot
the rest current alone takes 22% of the common discharge.

Mn0 is sized against the offset. Under the kit's mismatch law an nfet_01v8
pair at L = 0.15 µm differs by 13.8 mV σ at W = 2.4 µm and by 9.7 mV σ at
4 µm. The offset of the reading from Mn0 alone is the gain times that σ, which
is 6.3 to 8.6 mV for a2d against the 10 mV of the offset_sigma row. Cinv was
scaled with Mn0 so that the fall stays within 10% of the 2.4 µm sizing (a2c
below).

Corners and stimulus
--------------------

The kit's ``.lib`` sections pair a FET corner only with nominal resistors and
capacitors, so the wrappers in ``bench/study/models`` compose each corner the
way ``signoff`` does. Each one sets the Monte Carlo switches to zero and
includes the FET parameters, the resistor and capacitor parameters, the
continuous models, the FET corner and the matching ``rescap`` pair, all
through ``$PDK_ROOT``.

=======  ==============  =========  ==========  ===========  =====
corner   FET             resistors  capacitors  temperature  Cl pF
=======  ==============  =========  ==========  ===========  =====
tt       tt              nominal    nominal     27 °C        1.000
ss_cold  ss              low        high        −40 °C       1.125
ff_hot   ff              high       low         125 °C       0.882
sf_cold  sf (slow PMOS)  low        high        −40 °C       1.125
fs_hot   fs (fast PMOS)  high       low         125 °C       0.882
=======  ==============  =========  ==========  ===========  =====

The stimulus follows the bench sequence from the precharge on. PRE_B is low
from 0 to 30 ns, so the operating point starts with OUT_S and OUT_R at VDD.
The mirror clamp is released at 10 ns and set again at 520 ns. The 24 rising
edges on all four inputs start at 40 ns with a 20 ns period, 50% duty and
300 ps edges, and OUT is read at 525 ns. Sleep, park, the ``.ic`` orders and
the second reading are not simulated. The step limit is 20 ps.

What this deck is
-----------------

This is a deck with ideal elements, not the block's schematic, and it is not
run by ``signoff sim``. The ideal elements are:

- the VDD and VDDS sources, with no header between them by default, so VDDS
  never droops (with the ``wh`` option the header Mhdr and the VDDS clamp Mvcl
  are placed, and the VDDS source feeds only the source and n-well of Mhdr)
- the 10 nA reference current Iref that biases the replica, unless the
  ``lref`` option replaces it by a stack of nfet_01v8 devices
- the stimulus sources, with the 1.2 V high level on IN_SN and IN_RN
- the PRE_B and SENSE_B drivers, where SENSE_B drives the mirror clamp and,
  with the header, the gates of Mhdr and Mvcl
- the 0 V meter Vm2 in series with the drain of Mp2, and with the stack the
  meter Vmref at its foot

Every specification row stays open until the hci_sensor schematic exists and
is signed off. The figures below only show that this chain and sizing can
meet the rows.

Results at the five corners
---------------------------

The chain figures of a2d come from ``tclsh bench/study/chain.tcl a2d {vhn 1.2
wn0 4 wp0 4 cinv 233e-15}`` (run ``build/study/a2d``). Both tables below are
from that run.

=======  ===========  ======  ==========  ======  ===========  =============
corner   discharge V  dQ/Q %  gain mV/mV  IDD µA  inv fall ps  fall change %
=======  ===========  ======  ==========  ======  ===========  =============
tt       0.433        -10.08  0.873       51.0    535          +14.94
ss_cold  0.391        -11.33  0.886       57.0    684          +18.55
ff_hot   0.555        -6.16   0.684       47.5    431          +11.39
sf_cold  0.415        -7.83   0.651       57.0    512          +14.84
fs_hot   0.463        -9.54   0.884       46.3    561          +15.15
=======  ===========  ======  ==========  ======  ===========  =============

=======  ========  ==============  ===========  ===================
corner   n1 dip V  Mp2 gate dip V  Mp2 rest nA  rising-edge share %
=======  ========  ==============  ===========  ===================
tt       0.672     0.565           13.2         1.7
ss_cold  0.560     0.471           12.1         1.6
ff_hot   0.807     0.668           14.7         1.7
sf_cold  0.570     0.482           11.9         1.3
fs_hot   0.747     0.623           14.6         2.2
=======  ========  ==============  ===========  ===================

The figures are defined as follows. Q is VDD − OUT at 525 ns, R is the
reference branch at ΔVth = 0 and S the stressed branch at 50 mV.

=====================  ================================================================================================
figure                 definition
=====================  ================================================================================================
discharge              common discharge Q_R
dQ/Q                   (Q_S − Q_R) / Q_R, negative when ageing lowers the discharge
gain                   (OUT_S − OUT_R) / 50 mV
IDD                    mean current of VDD and VDDS over 40 to 520 ns, input sources not counted
inv fall, fall change  90% to 10% fall of inv at the 12th edge in R, and its change in S
n1 dip                 VDDS − min V(n1) over 40 to 520 ns in R
Mp2 gate dip           V(g2) at 39 ns − min V(g2) over 40 to 520 ns in R
Mp2 rest               drain current of Mp2 at 39 ns in R
rising-edge share      charge of Mp2 in the 10 ns after the 12th falling input edge, over its charge in the 12th period
=====================  ================================================================================================

The sweep steps ΔVth from 0 to 100 mV in 10 mV steps. It was run as ``tclsh
bench/study/sweep.tcl s2d {vhn 1.2 wn0 4 wp0 4 cinv 233e-15}`` (run
``build/study/s2d``). The gain, nonlinearity and range are formed by the procs
of ``bench/figures.tcl`` with the 0.3 V clip level, so they follow the
definitions of the sweep bench. The sweep ends at 100 mV, so a range of 100
means at least 100 mV. The zero offset is 0 because the two branches are
identical.

=======  ==========  ==============  ========  ==============  ====================================================
corner   gain mV/mV  nonlinearity %  range mV  zero offset mV  reading mV at 0, 10 .. 100 mV
=======  ==========  ==============  ========  ==============  ====================================================
tt       0.873       1.9             100       0.000           0.0 8.2 16.7 25.4 34.4 43.6 53.2 63.0 73.2 83.7 94.4
ss_cold  0.886       2.6             100       0.000           0.0 8.1 16.6 25.4 34.6 44.3 54.4 65.0 76.1 87.7 99.8
ff_hot   0.684       1.7             100       0.000           0.0 6.5 13.1 20.0 27.0 34.2 41.7 49.3 57.2 65.2 73.5
sf_cold  0.651       2.5             100       0.000           0.0 6.0 12.2 18.7 25.5 32.5 39.9 47.6 55.6 64.0 72.8
fs_hot   0.884       1.4             100       0.000           0.0 8.4 17.0 25.9 34.9 44.2 53.7 63.4 73.3 83.3 93.6
=======  ==========  ==============  ========  ==============  ====================================================

The swing window and the region of Mp2 are read from the logs of run a2d by
``tclsh bench/study/budget.tcl a2d``. The rest droop is the rest current of
Mp2 times the mirror ratio and 480 ns, over Cl at the corner. It takes 2.4 to
3.4% of the common discharge, inside the 5% budget. The source-drain voltage
of Mp2 never falls below 0.81 V during a pulse, which is more than the gate
dip at every corner. Mp2 idles below threshold, so its peak overdrive is
smaller than the gate dip and it stays saturated through every pulse. The
reading has the same sign at every corner and every step.

=======  =====  =============  ============  ==========  ==========  =========  ==========
corner   Cl pF  rest droop mV  rest share %  Vsg rest V  Vsg peak V  Vsd min V  gate dip V
=======  =====  =============  ============  ==========  ==========  =========  ==========
tt       1.000  12.6           2.9           0.574       1.139       0.850      0.565
ss_cold  1.125  10.3           2.6           0.785       1.256       0.813      0.471
ff_hot   0.882  16.0           2.9           0.310       0.977       0.859      0.668
sf_cold  1.125  10.1           2.4           0.820       1.302       0.856      0.482
fs_hot   0.882  15.9           3.4           0.279       0.902       0.877      0.623
=======  =====  =============  ============  ==========  ==========  =========  ==========

Against the specification rows the deck gives the figures below.

============  ====================  =============================================  ======
row           limit                 this deck                                      status
============  ====================  =============================================  ======
gain          at least 0.5 mV/mV    0.651 (sf_cold) to 0.886 (ss_cold)             open
nonlinearity  at most 10%           1.4 to 2.6%                                    open
range         at least 80 mV        at least 100 mV                                open
zero_stress   within ±2 mV          0 by construction, not a result                open
gain_spread   at most 0.10          not simulated                                  open
idd_measure   at most 100 µA at tt  51.0 µA from VDD and VDDS                      open
offset_sigma  at most 10 mV         not simulated, 6.3 to 8.6 mV from Mn0 by hand  open
idd_sleep     at most 100 nA        not simulated                                  open
area          at most 4000 µm²      no layout                                      open
============  ====================  =============================================  ======

The common discharge of 0.391 V at ss_cold is below the 0.5 V that the plan
assumed. The gain is met through the larger relative change instead, so
Mn3:Mn2 and Cl are still at the baseline and can be used to centre the window.

Two numerical checks were run at tt on the baseline. With ΔVth = 0 (``tclsh
bench/study/chain.tcl chk_zero {dvth 0} tt``) the two outputs agree to the
printed digit. Halving the step limit to 10 ps (``tclsh bench/study/chain.tcl
chk_step10 {maxstep 10e-12} tt``) leaves dQ/Q at −2.61% and moves the gain
from 0.259 to 0.258 mV/mV.

Attempts at the gain row
------------------------

This study is the project's attempt 1 of 3 towards the gain row. The plan's
earlier exploration had left the relative change of the discharge five to ten
times short of the 5% that the gain floor needs. We first tried the sizing of
the chain at a 1.8 V input level and then a reduced high level on IN_SN and
IN_RN. Each run is ``tclsh bench/study/chain.tcl RUN OVERRIDES`` with the
overrides listed, and the ranges span the five corners.

===========  ======================================  ================  ==============  ============
run          overrides                               dQ/Q %            gain mV/mV      inv fall ps
===========  ======================================  ================  ==============  ============
a1_baseline  none                                    -1.90 to -2.70    0.174 to 0.282  404 to 477
a1e          ``{cinv 60e-15}``                       -0.06 to -0.34    0.007 to 0.059  136 to 146
a1f          ``{csemi 50e-15}``                      -0.70 to -1.66    0.115 to 0.383  403 to 474
a2a          ``{vhn 1.0}``                           -7.53 to -31.32   0.207 to 0.479  1662 to 3637
a2b          ``{vhn 1.0 cinv 90e-15}``               -14.10 to -42.08  1.331 to 1.766  558 to 1237
a2c          ``{vhn 1.2 cinv 140e-15}``              -6.67 to -12.78   0.664 to 0.953  461 to 724
a2d          ``{vhn 1.2 wn0 4 wp0 4 cinv 233e-15}``  -6.16 to -11.33   0.651 to 0.886  431 to 684
===========  ======================================  ================  ==============  ============

The baseline a1 has the right sign at every corner but only 1.9 to 2.7% of
relative change, which leaves the gain 1.8 to 2.9 times short of the floor.
The plan's lower figure of 0.35 to 1.0% is not confirmed for this chain. It
comes back only when the inverter stops being drive-limited or the
semi-inverter is loaded more. With a 60 fF inverter load (a1e) the fall is
shorter than the 300 ps input edge, so it follows the input ramp rather than
Mn0 and hardly changes with ΔVth. A 50 fF semi-inverter load (a1f) roughly
doubles the discharge but lowers the relative change to 0.70 to 1.66%.

A lower high level on the NMOS gates raises the fall change as
α·ΔVth / (V_high − Vth − ΔVth), but the load must be cut with the level. At
1.0 V with the baseline 280 fF (a2a) the fall grows to 1.7 to 3.6 ns and the
common discharge collapses to 0.041 V at ss_cold. At 1.0 V with 90 fF (a2b)
the gain is large, but the common discharge is only 0.210 V at ss_cold, and a
42% change at 50 mV leaves little room for the 80 mV range. At 1.2 V with
140 fF (a2c) every corner meets the gain floor with a common discharge of
0.373 to 0.538 V. a2d keeps the figures of a2c with Mn0 at 4 µm for the
offset, and draws 51.0 µA instead of 33.7 µA at tt.

The gain follows the level closely. Moving the level of a2d by 5% either way
changes the gain by 13 to 28%, and 1.26 V brings sf_cold to 0.515 mV/mV. The
gains below are in mV/mV, from ``tclsh bench/study/chain.tcl a2d_1p14 {vhn
1.14 wn0 4 wp0 4 cinv 233e-15}``, run a2d, and the same command with
``a2d_1p26`` and ``vhn 1.26``.

=======  ======  ======  ======
corner   1.14 V  1.20 V  1.26 V
=======  ======  ======  ======
tt       1.037   0.873   0.727
ss_cold  1.128   0.886   0.691
ff_hot   0.806   0.684   0.580
sf_cold  0.831   0.651   0.515
fs_hot   1.003   0.884   0.761
=======  ======  ======  ======

If the reduced-swing driver is ruled out in the tile, the next attempt is a
turn-on offset for Mp2 that tracks the dip height, which this study did not
try.

Bias network, attempt 2
-----------------------

The figures above are the project's attempt 1 of the bias network, with an
ideal VDDS source and an ideal 10 nA Iref. In attempt 2 we replace both by
devices and keep the a2d chain. The header Mhdr connects VDD to VDDS with its
gate on SENSE_B, and the VDDS clamp Mvcl holds VDDS at VSS while SENSE_B is
high. The ideal 10 nA sink cannot be built as it stands (a resistor for it
would be about 130 MΩ), so the replica now carries about 1 µA and is drawn
100 times wider than Mp2 at the same length. Mp2 then still idles near its
attempt 1 current. The 1 µA is sunk by a stack of 14 nfet_01v8 devices with
their gates on VDD, which conducts only while VDDS is up. Each stack device
has two 0.42 µm fingers at L = 8 µm, the smallest device that the
current-mirror generator draws, so the stack can be drawn as one switch row.

Sizes and options
~~~~~~~~~~~~~~~~~

==============  ==========================  ======================================
device          size (W/L in µm)            note
==============  ==========================  ======================================
Mhdr            400/0.5 in 80 fingers       header, gate on SENSE_B
Mvcl            0.5/0.15                    VDDS clamp, gate on SENSE_B
Mp2rep          400/0.25 in 100 fingers     replica, 100 times Mp2
Mref1 to 14     0.84/8 in two fingers each  reference stack, 112 µm, gates on VDD
==============  ==========================  ======================================

All other devices are those of a2d. The new options are entries of the
overrides dict of ``chain.tcl``, and at their baseline values every earlier
run writes the same deck as before.

==========  ========  =================================================================
option      baseline  effect
==========  ========  =================================================================
wh          0         header width in µm, 0 keeps the ideal VDDS source
lh          0.5       header length in µm
rep_ratio   1         replica width over the width of Mp2
lref        0         total length of the reference stack in µm, 0 keeps Iref
wref        0.84      width of each stack device in µm
sense_fall  10e-9     time at which SENSE_B falls, 0 puts it low at the operating point
sleep       0         1 writes a DC run in sleep mode, which needs the header
==========  ========  =================================================================

The stack is cut into equal devices of at most 8 µm. SENSE_B is node clr of
the deck, which also drives the mirror clamp. With the header, the VDDS
source feeds the source and n-well of Mhdr, so IDD is still the sum of the VDD
and VDDS rail currents. Runs with the header or the stack print these
figures in addition.

==============  ==============================================================
figure          definition
==============  ==============================================================
VDDS droop      VDD − min V(VDDS) over 40 to 520 ns, the deepest point of any edge
VDDS rest drop  VDD − V(VDDS) at 39 ns
bias dip        V(gr) at 39 ns − min V(gr) over 40 to 520 ns
bias drift      V(gr) at 519 ns − V(gr) at 39 ns
Iref            current of the stack at 39 ns and at 519 ns
==============  ==============================================================

Settling after SENSE_B
~~~~~~~~~~~~~~~~~~~~~~

The bench sequence lowers SENSE_B at 10 ns, 30 ns before the first edge, and
that is too short for this bias. VDDS rises within a nanosecond and pulls gr
up with it through the gate capacitance of the replica. The stack must then
discharge gr, and its long channel is slow to carry current. In run b2r_seq
the stack passes only 0.1 to 14% of its settled current at 39 ns, and Mp2
idles at 0.2 to 5.1 nA instead of 12.5 to 16.1 nA. gr then falls by up to
509 mV during the window, and the reference comes within 1.3% of its settled
value only at 519 ns. The bias therefore needs about half a microsecond after
SENSE_B falls.

The ideal Iref does not settle at all in this sequence. While VDDS is off the
10 nA source pulls gr to −0.57 V at tt, so gr starts from below and Mp2 still
idles at 83 to 96 nA at 39 ns in run b2h_seq, which puts its rest share at
11.5 to 14.9%.

The settled figures below use ``sense_fall 0``. It stands for a precharge
(SENSE_B and PRE_B low) held long enough for the bias to settle before PRE_B
rises. The modes table asks for a precharge of at least 20 ns, so a longer one
is allowed, but the bench sequence of the architecture would have to change.
Run b2s is a2d with ``sense_fall 0`` alone, and it is the reference for the
header. It differs from a2d by 0.3 to 2.0 nA of rest current and by at most
0.004 mV/mV of gain, because in a2d the mirror has not settled from the clamp
release at 10 ns when the edges begin.

Header
~~~~~~

The droop is caused by the pulse currents of both branches through the
header. We widened the header at L = 0.5 µm until the gain lost at most 2.4%
against b2s, both with the ideal Iref. The gain falls by about 0.3% per mV of
droop at the hot corners and 0.5% at the cold ones.

=====  =============  =========================
wh µm  VDDS droop mV  gain change against b2s %
=====  =============  =========================
100    17.0 to 19.9   −5.3 to −9.2
200    8.6 to 10.0    −2.6 to −4.7
400    4.3 to 5.0     −1.3 to −2.4
=====  =============  =========================

The 400 µm header of run b2h gives the figures below. At rest it drops less
than 0.05 mV.

=======  =============  ===================  ===================  ========
corner   VDDS droop mV  gain b2s mV/mV       gain b2h mV/mV       change %
=======  =============  ===================  ===================  ========
tt       4.7            0.876                0.860                −1.8
ss_cold  4.4            0.890                0.869                −2.4
ff_hot   5.0            0.685                0.676                −1.3
sf_cold  4.9            0.654                0.638                −2.4
fs_hot   4.3            0.885                0.873                −1.4
=======  =============  ===================  ===================  ========

Reference
~~~~~~~~~

Our first stack was 80 µm long in ten devices (run b2r80). It gave 1.41 µA at
tt and a rest current of Mp2 of 17.2 to 22.2 nA, so we lengthened it to 14
devices, which gives 1.007 µA at tt (run b2r). The reference spreads by a
factor of two over the corners, because it follows the mobility and the
threshold of the nfet. The rest current of Mp2 spreads much less. Mp2 carries
1.15% (sf_cold) to 1.79% (fs_hot) of the reference, more than the width ratio
of 1%, because it has nearly all of VDDS across it while the replica sees
only its own Vsg. That excess grows with temperature and partly cancels the
lower reference at the hot corners. The rest share stays at 2.6 to 3.0%
against the 5% budget (3.1 to 3.6% for the 80 µm stack), so the spread needed
no further improvement.

=======  =======  ===========  ============  ==============  ==============
corner   Iref µA  Mp2 rest nA  rest share %  gain b2h mV/mV  gain b2r mV/mV
=======  =======  ===========  ============  ==============  ==============
tt       1.007    14.3         2.9           0.860           0.979
ss_cold  1.131    13.6         2.6           0.869           1.083
ff_hot   0.845    14.6         2.8           0.676           0.738
sf_cold  1.406    16.1         2.7           0.638           0.814
fs_hot   0.700    12.5         3.0           0.873           0.937
=======  =======  ===========  ============  ==============  ==============

The gain rises by 7 to 28% against b2h. At 1 µA the replica has about 100
times the transconductance of the attempt 1 replica, so it holds the shared
node gr. With the ideal 10 nA (run b2h) gr follows the dips of both branches
by 197 to 224 mV and drifts up by 35 to 42 mV over the window, which lowers
the bias of Mp2 late in the window. With the stack (run b2r) the bias dip is
8.1 to 10.1 mV and the drift 2.2 to 2.6 mV. Attempt 1 therefore understated
the discharge and the gain.

Chain figures with both devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run b2r gives the chain figures below with the bias settled. The inverter
fall and its change are those of a2d to the printed digit, and the VDDS droop
is 4.3 to 5.1 mV.

=======  ===========  ======  ==========  ======  ========  ==============  ===================
corner   discharge V  dQ/Q %  gain mV/mV  IDD µA  n1 dip V  Mp2 gate dip V  rising-edge share %
=======  ===========  ======  ==========  ======  ========  ==============  ===================
tt       0.470        -10.42  0.979       52.1    0.671     0.565           1.8
ss_cold  0.448        -12.09  1.083       58.2    0.560     0.470           1.6
ff_hot   0.577        -6.39   0.738       48.4    0.807     0.669           1.8
sf_cold  0.509        -7.99   0.814       58.6    0.570     0.481           1.4
fs_hot   0.460        -10.19  0.937       47.0    0.747     0.623           2.2
=======  ===========  ======  ==========  ======  ========  ==============  ===================

The sweep (run s2r) keeps the nonlinearity and range of a2d, and the zero
offset is 0 as before.

=======  ==========  ==============  ========  =======================================================
corner   gain mV/mV  nonlinearity %  range mV  reading mV at 0, 10 .. 100 mV
=======  ==========  ==============  ========  =======================================================
tt       0.979       1.9             100       0.0 9.2 18.7 28.5 38.6 48.9 59.7 70.7 82.1 93.8 105.8
ss_cold  1.083       2.5             100       0.0 9.9 20.3 31.1 42.4 54.2 66.4 79.2 92.5 106.3 120.7
ff_hot   0.738       1.7             100       0.0 7.0 14.1 21.5 29.1 36.9 44.9 53.2 61.7 70.4 79.4
sf_cold  0.814       2.5             100       0.0 7.5 15.3 23.4 31.9 40.7 49.9 59.5 69.5 79.9 90.8
fs_hot   0.937       1.5             100       0.0 8.9 18.0 27.4 37.0 46.9 56.9 67.2 77.7 88.4 99.3
=======  ==========  ==============  ========  =======================================================

The budget of run b2r is below. The source-drain voltage of Mp2 stays above
0.81 V, more than the gate dip at every corner, so Mp2 stays saturated
through every pulse.

=======  =============  ============  ==========  ==========  =========
corner   rest droop mV  rest share %  Vsg rest V  Vsg peak V  Vsd min V
=======  =============  ============  ==========  ==========  =========
tt       13.8           2.9           0.574       1.139       0.856
ss_cold  11.6           2.6           0.790       1.260       0.812
ff_hot   15.9           2.8           0.303       0.972       0.883
sf_cold  13.7           2.7           0.832       1.313       0.843
fs_hot   13.6           3.0           0.266       0.889       0.915
=======  =============  ============  ==========  ==========  =========

With the bench sequence (runs b2r_seq and s2r_seq) every corner still meets
the gain floor, but sf_cold keeps only 0.565 mV/mV and the common discharge at
ss_cold falls to 0.274 V. The sweep gives 1.5 to 2.4% of nonlinearity and at
least 100 mV of range. The rest share of ``budget.tcl`` does not apply to
this run, because it takes the rest current at 39 ns, long before it settles.

=======  ===========  ==========  =================  =============  ==============  ===============
corner   discharge V  gain mV/mV  Mp2 rest 39 ns nA  bias drift mV  Iref 39 ns µA   Iref 519 ns µA
=======  ===========  ==========  =================  =============  ==============  ===============
tt       0.397        0.856       1.3                −273.1         0.034           1.006
ss_cold  0.274        0.716       0.2                −494.3         0.082           1.131
ff_hot   0.609        0.748       4.1                −17.1          0.006           0.840
sf_cold  0.332        0.565       0.7                −509.0         0.193           1.406
fs_hot   0.500        0.969       5.1                −4.6           0.001           0.691
=======  ===========  ==========  =================  =============  ==============  ===============

Two numerical checks were run on b2r at tt. Halving the step limit to 10 ps
(run chk_b2r_step10) leaves the gain at 0.979 mV/mV and moves the inverter
fall from 535 to 534 ps. With ΔVth = 0 (run chk_b2r_zero) the two outputs
agree to the printed digit.

Sleep current
~~~~~~~~~~~~~

Run b2r_sleep is a DC run in sleep mode, with IN_SN and IN_RN at 0 and IN_SP,
IN_RP, PRE_B and SENSE_B at VDD. The header column is the current that Mhdr
passes into VDDS, where Mvcl holds it at VSS, and the reference column is the
current of the stack. The last column is the rest of the VDD current of the
deck, which comes from the inverters and Mpcharg.

=======  =========  ============  ===========
corner   header nA  reference nA  rest VDD nA
=======  =========  ============  ===========
tt       0.013      0.0000        0.011
ss_cold  0.013      0.0000        0.004
ff_hot   3.300      0.0007        2.384
sf_cold  0.013      0.0000        0.004
fs_hot   3.324      0.0011        0.511
=======  =========  ============  ===========

At ff_hot the header and the reference path draw 3.3 nA together, which is
3.3% of the 100 nA stretch row. Nearly all of it is leakage of the header
drain, which scales with the width and not with the length. At L = 1.0 µm the
header draws 3.283 nA (run b2r_sleep_lh1), so at 0.5 µm its channel no longer
leaks. For comparison, the 10 µm header at
L = 0.15 µm of row R10 of the design review draws 947 nA in the same run
(b2r_sleep_r10). The deck has no stress pull-ups, so this is not the whole
sleep budget.

What attempt 2 still misses
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stimulus with its 1.2 V level and the PRE_B and SENSE_B drivers are still
ideal. They are the bench's and the tile's, and the SENSE_B driver will have
to switch the gate of Mhdr, about 1.7 pF by hand from its 200 µm² of gate.
Attempt 2 also does not cover:

- the settling of the bias after SENSE_B within the bench sequence, which
  needs either a longer precharge or a start-up path for gr, neither of which
  was tried
- mismatch of Mp2 against its replica, where the kit's law gives 5.9 mV σ for
  Mp2 at 4 × 0.25 µm, and by hand with a subthreshold slope factor of 1.4 a
  3σ shift raises the rest current by 1.4 (hot) to 1.9 (cold) times, which
  would bring the rest share to 4.0 to 5.0%
- the area, since trial builds of the current-mirror generator (not project
  cells) give 274 × 18 µm for the stack, 69 × 10 µm for the header and
  117 × 9 µm for one row of both Mp2 devices and the replica, about 6600 µm²
  together against the 4000 µm² area row
- the parasitics of the stack and of the gr route to both branches

The stack is large because two fingers a slot double its gate length to
224 µm, and each of its nets runs on its own track across the row. The
replica row holds the replica as four devices of 25 slots, because the
generator takes at most 32 slots a device.

Commands
~~~~~~~~

Every run of this attempt is one of the commands below.

::

   tclsh bench/study/chain.tcl b2s {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 sense_fall 0}
   tclsh bench/study/chain.tcl b2h_w100 {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 100 sense_fall 0}
   tclsh bench/study/chain.tcl b2h_w200 {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 200 sense_fall 0}
   tclsh bench/study/chain.tcl b2h {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 sense_fall 0}
   tclsh bench/study/chain.tcl b2h_seq {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400}
   tclsh bench/study/chain.tcl b2r80 {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 rep_ratio 100 lref 80 sense_fall 0}
   tclsh bench/study/chain.tcl b2r {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 rep_ratio 100 lref 112 sense_fall 0}
   tclsh bench/study/chain.tcl b2r_seq {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 rep_ratio 100 lref 112}
   tclsh bench/study/sweep.tcl s2r {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 rep_ratio 100 lref 112 sense_fall 0}
   tclsh bench/study/sweep.tcl s2r_seq {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 rep_ratio 100 lref 112}
   tclsh bench/study/budget.tcl b2r
   tclsh bench/study/budget.tcl b2r80
   tclsh bench/study/budget.tcl b2h_seq
   tclsh bench/study/chain.tcl chk_b2r_step10 {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 rep_ratio 100 lref 112 sense_fall 0 maxstep 10e-12} tt
   tclsh bench/study/chain.tcl chk_b2r_zero {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 rep_ratio 100 lref 112 sense_fall 0 dvth 0} tt
   tclsh bench/study/chain.tcl b2r_sleep {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 rep_ratio 100 lref 112 sleep 1}
   tclsh bench/study/chain.tcl b2r_sleep_lh1 {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 400 lh 1.0 rep_ratio 100 lref 112 sleep 1} ff_hot
   tclsh bench/study/chain.tcl b2r_sleep_r10 {vhn 1.2 wn0 4 wp0 4 cinv 233e-15 wh 10 lh 0.15 rep_ratio 100 lref 112 sleep 1} ff_hot

Not covered
-----------

The deck does not cover:

- mismatch samples, so gain_spread and offset_sigma are not simulated
- the precharge strength, from outputs set apart by ``.ic``
- the read droop between the two readings
- both ``.ic`` orders of the earlier reading
- 40 ps input edges
- extracted parasitics, including the load match on inv
- the header and the real reference together with the bench's wake-up
  sequence, beyond the settling runs of attempt 2, which show that the bias
  does not settle in 30 ns
- the reduced-swing driver for IN_SN and IN_RN and its tolerance, which must
  hold the level to a few percent at every corner, because a ±5% change of
  the level moves the gain by 13 to 28% and 1.26 V brings sf_cold to
  0.515 mV/mV

Running the study
-----------------

The scripts need ngspice on the path and ``PDK_ROOT`` set to the folder that
holds sky130A. ``chain.tcl`` writes one deck per corner into
``build/study/RUN``, replacing that folder, and runs ngspice in batch mode
with one thread, at most four processes at once. It then parses the logs and
prints the table. The overrides are a Tcl dict of baseline sizes, and a list
of corners can follow them.

::

   tclsh bench/study/chain.tcl a2d {vhn 1.2 wn0 4 wp0 4 cinv 233e-15}
   tclsh bench/study/chain.tcl chk_zero {dvth 0} tt
   tclsh bench/study/sweep.tcl s2d {vhn 1.2 wn0 4 wp0 4 cinv 233e-15}
   tclsh bench/study/budget.tcl a2d

A corner whose run or log fails is printed as ``failed``, and the script then
exits with status 1. A bad argument exits with status 2.

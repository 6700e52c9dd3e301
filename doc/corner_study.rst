Schematic corner study of the HCI sensor
========================================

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

- the VDD and VDDS sources, with no header between them, so VDDS never droops
- the 10 nA reference current Iref that biases the replica
- the stimulus sources, with the 1.2 V high level on IN_SN and IN_RN
- the PRE_B and mirror-clamp drivers
- the 0 V meter Vm2 in series with the drain of Mp2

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

Not covered
-----------

The deck does not cover:

- mismatch samples, so gain_spread and offset_sigma are not simulated
- the precharge strength, from outputs set apart by ``.ic``
- the read droop between the two readings
- both ``.ic`` orders of the earlier reading
- 40 ps input edges
- extracted parasitics, including the load match on inv
- the header and the VDDS droop at the deepest point of each edge
- the real 10 nA reference in place of Iref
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

Capacitance budget
==================

The reading of the HCI sensor is the difference between two discharges that
only match while both branches carry the same load on every inner net. Each
falling edge of inv pulls n1 below VDDS through R1, Cc couples that dip onto
g2, and Mp2 turns it into a charge packet that the mirror at d2 takes out of
OUT. The schematic carries the devices' own capacitance but none of the
wiring, so every route that the layout adds loads one of these nets. A load
on both branches alike changes the gain. A load on one branch only moves the
zero-stress reading, because the two discharges no longer match. This study
measures both for each inner net on the schematic and turns them into a
capacitance budget and a matching limit per net, which
``checks/capacitance_budget.txt`` holds.

Running the study
-----------------

::

   tclsh bench/study/capacitance.tcl run

For each case the script writes a copy of ``build/spice/hci_sensor.spice``
with an ideal capacitor from the net to VSS inside the hci_sensor
subcircuit (``Cstudy_NET``), and runs the mismatch testbench
``bench/tb_mismatch.sch`` on it with ``signoff sim ... mismatch --schematic
--corner CORNER --samples 0 -j 1``, four runs at a time. The testbench runs
the 0 and 50 mV steps from the sleep start, and ``bench/figures.tcl`` prints
``gain_mv_per_mv`` and ``zero_offset_mv``. With ``--samples 0`` the sample
rows are left out and the deck runs once, with mismatch switched off
(``MC_MM_SWITCH=0`` in each run's deck, which the script checks).

The figures in this document are those of the attempt 10 run of ``tclsh
bench/study/capacitance.tcl run``. On the attempt 10 schematic the devices
of hci_bias were given the finger counts of its layout, and those of
hci_front, hci_integrator and hci_drivers keep the counts of theirs. Its
baseline gains, 1.6764 mV/mV at tt, 1.5172 at sf_cold and 1.2817 at
ff_hot, equal those of the sweep testbench in ``signoff run
signoff/hci_sensor.toml`` on the same schematic.

Every branch net is loaded at two values on both branches (the gain figure)
and at two values on the stressed branch only (the zero-stress figure).
vtl, vdds, gr and vref are shared, so they get the first pair only. Each
corner has a baseline run and four floor runs with 1 aF on OUT_S, inv_s,
d2_s or xa_s, which moves the reading by 2 µV at most. The corners are tt,
sf_cold and ff_hot. Every run is one line of
``build/study/capacitance/runs.txt`` (name, corner, net, branches, value,
gain, zero stress and seconds), and ``tclsh bench/study/capacitance.tcl
budget`` recomputes the budget from that table without simulating. Without
``--least-gain`` both commands take the least gain from
``build/signoff/hci_sensor/spec/values.csv`` and refuse a sign-off run older
than the netlist.

======  ==================  ===================  ======  ==================  ===================
net     both branches, fF   stressed branch, fF  net     both branches, fF   stressed branch, fF
======  ==================  ===================  ======  ==================  ===================
inv     20, 40              2, 4                 OUT     20, 40              5, 10
sout    1, 2                0.05, 0.1            DRV     1, 2                0.25, 0.5
n1      1, 2                0.15, 0.3            G       1, 2                0.25, 0.5
g2      0.5, 1              0.05, 0.1            xa      20, 40              1, 2
d2      10, 20              2, 4                 pg      20, 40              0.5, 1
vtl     250, 500                                 vdds    150, 300
gr      100, 200                                 vref    100, 200
======  ==================  ===================  ======  ==================  ===================

The branch nets use their flat names (g2_s and g2_r, OUT_S and OUT_R). In
every testbench DRV_S is joined to G_S through Vage and DRV_R to G_R
directly, so the DRV and G rows are the same node, and their runs agree to
0.0005 mV/mV in the gain and 0.02 mV in the reading. In the layout they are
separate routes joined at the level above, so each has a budget of its own
and the node takes the sum.

From figures to budgets
-----------------------

A net's gain change per fF at a corner is the change against the baseline
divided by the added capacitance, at each of its two values, and we keep the
steeper of the two so that a slight curvature counts against the budget.
The zero-stress figure is taken the same way, keeping the one of larger
magnitude.

The gain margin is the least sign-off gain less the 0.5 mV/mV floor, 1.2817
− 0.5 = 0.7817 mV/mV at ff_hot. Half of it, 0.3909 mV/mV, is shared equally
among the 14 nets, 0.02792 mV/mV each. A net's budget is its share divided
by its most negative gain change per fF over the three corners, and never
more than the largest value simulated on it. A net whose gain does not fall
at any of the three corners gets that largest value. For example, g2 loses
0.1008 mV/mV per fF at tt, so its budget is 0.02792 / 0.1008 = 0.277 fF.

The matched pairs together may take 1 mV of the 2 mV zero-stress row, which
leaves the other half for device mismatch of the layout's own making. With
z the largest zero-stress magnitude per fF of a pair over the three
corners, each pair's limit is the smaller of 0.1 fF and t / z, and t is
chosen so that the sum of z times the limit is exactly 1 mV. The pairs that
cost little at 0.1 fF keep it, and the others share what is left. Here xa,
pg, d2, OUT, DRV and G keep 0.1 fF for 0.385 mV together, and inv, sout, n1
and g2 get t = 0.1538 mV each.

Results
-------

The figures are from the attempt 10 run
(``build/study/capacitance/runs.txt``) and equal those of
``checks/capacitance_budget.txt``. The gain columns give the gain change in
10⁻³ mV/mV per fF on both branches, and the zero columns the zero-stress
reading in mV per fF on the stressed branch.

=====  =======  ============  ===========  =======  ============  ===========  =========  ===========
net    gain tt  gain sf_cold  gain ff_hot  zero tt  zero sf_cold  zero ff_hot  budget fF  matching fF
=====  =======  ============  ===========  =======  ============  ===========  =========  ===========
inv    −1.03    +1.67         −0.90        +1.93    +1.49         +2.02        27.2       0.076
sout   +61.1    +25.8         +56.0        −41.6    −39.7         −49.4        2          0.0031
n1     −40.2    −17.7         −55.4        +12.7    +10.4         +17.3        0.504      0.0089
g2     −101     −60.6         −99.8        +42.6    +39.2         +62.2        0.277      0.0025
d2     +2.94    +1.41         +1.97        +0.33    +0.11         −0.12        20         0.1
OUT    −1.92    −1.55         −1.64        +0.76    +0.82         +1.10        14.5       0.1
DRV    +6.5     −3.3          +7.9         −0.68    −0.96         −0.18        2          0.1
G      +6.4     −3.3          +8.1         −0.76    −0.96         −0.18        2          0.1
xa     −0.03    −0.03         −0.09        −0.20    −0.19         −0.12        40         0.1
pg     −0.07    −0.01         −0.14        −0.30    −0.25         −0.19        40         0.1
vtl    −0.014   −0.014        −0.012                                           500
vdds   +0.012   +0.011        +0.003                                           300
gr     +0.034   +0.041        +0.011                                           200
vref   +0.007   0.000         +0.005                                           200
=====  =======  ============  ===========  =======  ============  ===========  =========  ===========

g2 is the most sensitive net both ways, as expected, and its worst corner
for matching is ff_hot. sout comes next for matching, where a larger load
moves more charge through R1 on each edge and deepens the dip, and its gain
rises with the load, so its budget is only the 2 fF that was simulated. n1
takes 0.50 fF before it uses its share. The bottom plate of Cc alone is
about 3.9 fF on n1 for a 5 × 5 µm unit (architecture, "Cc"), which at
these figures costs 0.16 to 0.22 mV/mV of gain at tt and ff_hot and
0.07 mV/mV at sf_cold, so n1's load needs a closer look once it is
extracted.

The gate node DRV and G changed most against attempt 5. There it mattered
at sf_cold, where the last-stage PMOS gave a gate edge longer than the fall
of inv. Each fF on the node cost 0.0655 mV/mV and moved the reading by
6.18 mV on one branch, which gave each net 0.455 fF. On attempt 10 the node
costs 0.0033 mV/mV per fF at sf_cold and moves the reading by 0.96 mV. We
take the change to come from the shorter gate edge at sf_cold since the
well of Mmo_p went to V_TL in attempt 9, which was not run separately. At
tt and ff_hot the load raises the gain a little. The sf_cold figure comes
from the 2 fF run, which lowers the gain by only 0.0066 mV/mV, while 1 fF
stays at the floor. At that slope the share would allow more than 2 fF, so
each net's budget is the 2 fF simulated on it and its matching limit the
0.1 fF ceiling. The drawn DRV already carries 7.31 fF of wiring, though,
so larger loads on DRV and G are needed to find their real budget. They
have not been run.

inv also costs less gain than on attempt 5. 40 fF on both branches costs
0.041 mV/mV at tt and 0.036 mV/mV at ff_hot, where attempt 5 lost 0.067 and
0.050 mV/mV, and it still raises the gain at sf_cold. The loss per fF grows
with the load (the secant at 20 fF is 0.60 of that at 40 fF at tt and 0.53
at ff_hot), so the budget is taken from the 40 fF run and rises from 17.7
to 27.2 fF. It lies inside the values run, so nothing is extrapolated.

The matching limits for g2 and sout are a few aF, well below the few
hundredths of a fF that the architecture expected for g2 (architecture,
"Capacitance budget"), because ten pairs share the 1 mV and g2 reaches
62 mV per fF at ff_hot. Only mirror-image routing of these nets can meet
them.

Nets whose gain change at the larger value stays within a few thousandths
of a mV/mV are at the floor of the deck, so their signs carry no weight:
xa, pg, vtl, vdds and vref. gr raises the gain by 0.008 mV/mV at 200 fF at
tt and sf_cold, just above the floor. The budgets of xa, pg and the four
shared nets are the largest values simulated, well above the wiring that we
expect on them (a few tens of fF on gr and vref). Above the floor, sout and
d2 are the pairs whose gain rises at every corner.

Linearity and floor
-------------------

``budget`` prints, for each net and corner, the secant at the smaller value
over the secant at the larger one. On the attempt 10 run, the zero-stress
figures of inv, sout, n1, g2 and OUT give 0.997 to 1.007 at every corner,
so these are linear over the values run. d2 gives 0.83 at tt, where 4 fF
moves the reading by 1.3 mV, and 0.49 and 2.9 at sf_cold and ff_hot, where
it moves it by 0.45 and 0.17 mV only. xa and pg give 0.92 to 1.14 for
effects of 0.17 to 0.38 mV, and DRV and G 1.01 to 1.37 for effects of 0.08
to 0.35 mV. For the gain, g2 gives 0.997 to 1.03, OUT 1.02 to 1.04, n1
0.98 to 1.07, and sout 1.02 and 1.03 at ff_hot and tt and 1.10 at sf_cold.
inv gives 0.60 at tt and 0.53 at ff_hot (above). DRV and G give 0.30 and
0.36 at sf_cold, where 1 fF is at the floor. The ratios of the nets at the
floor mean nothing.

The twelve floor runs of the attempt 10 run move the gain by at most
0.0007 mV/mV and the zero-stress reading by at most 0.01 mV, the last digit
that the figures print, and loading both branches alike leaves the
zero-stress reading unchanged to that digit. The gain of a single run is
less exact than that floor suggests, because OUT_R also moves a little
between the two steps of a run, partly for numerical reasons. We take one
run's gain as good to about 0.005 mV/mV and chose the larger values of the
nets that matter to move it by 0.03 mV/mV or more.

Hand estimate of g2
-------------------

A capacitance C added to g2_s lowers the coupling κ = Cc / (Cc + C_g2) by
the factor (Cc/κ) / (Cc/κ + C). At tt, κ = 0.837 from
``model/kit_values.txt`` and Cc = 2 fF/µm² × (5 + 0.15 µm)² = 53.0 fF, so g2
carries 63.4 fF and 0.1 fF lowers the dip at Mp2's gate by 0.16%. Step 4 of
``model/slew.tcl`` (``slew::edge_charge``) integrates Mp2's square law over
the triangular dip of 0.536 V (``g2_r_v`` of ``model/block_values.txt``)
from its turn-on 0.242 V below the rest level, so the charge goes as
(H − V_off)³ / H and falls by 4.5 times the relative change of the dip,
0.70% of 8.76 fC. Over 24 edges through the 1:2 mirror into 0.83 pF this
leaves OUT_S higher by 3.54 mV, or +35.4 mV per fF. The two model tables
are still those of attempt 4 and were not run again for attempt 10.

===================  ==============  ===============
figure               hand            simulated (tt)
===================  ==============  ===============
g2_s, one branch     +35.4 mV/fF     +42.6 mV/fF
===================  ==============  ===============

The simulated figure is from the attempt 10 run. The hand figure is 17%
below it, with the same sign, so a factor of 2 or a sign error in either
would show. ``budget`` prints this comparison and says so plainly when the
two are more than a factor of 2 apart or of different sign.

Run time
--------

The 159 runs (53 cases at three corners) of the attempt 10 run took 693 s
with four runs at a time, and the runs' own times add up to 2751 s, about
17 s each. On one core the study therefore takes about 46 minutes.
``budget`` alone takes under a second.

Not covered
-----------

- capacitance to nets other than VSS, and so the coupling of each matched
  net to the switching nets, which is compared pair by pair after extraction
- the distributed resistance of the wiring, since each load is one lumped
  capacitor
- ss_cold and fs_hot, and the crossings of the specification's ranges
- mismatch, since every run is on nominal devices

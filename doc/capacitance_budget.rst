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
measures both for each inner net before the parts are drawn and turns them
into a capacitance budget and a matching limit per net, which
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
(``MC_MM_SWITCH=0`` in each run's deck, which the script checks). The
baseline gains, 1.3990 mV/mV at tt, 1.0694 at sf_cold and 1.1080 at ff_hot,
equal those of the sweep testbench in ``signoff run
signoff/hci_sensor.toml``. The figures are of the design of attempt 4 in
the corner study, with Cl at 19 µm a side.

Every branch net is loaded at two values on both branches (the gain figure)
and at two values on the stressed branch only (the zero-stress figure). vtl
and vdds are shared, so they get the first pair only. Each corner has a
baseline run and four floor runs with 1 aF on OUT_S, inv_s, d2_s or xa_s,
which moves the reading by 2 µV at most. The corners are tt, sf_cold and
ff_hot. Every run is one line of ``build/study/capacitance/runs.txt``
(name, corner, net, branches, value, gain, zero stress and seconds), and
``tclsh bench/study/capacitance.tcl budget`` recomputes
the budget from that table without simulating. Without ``--least-gain`` both
commands take the least gain from ``build/signoff/hci_sensor/spec/values.csv``
and refuse a sign-off run older than the netlist.

======  ==================  ===================  ======  ==================  ===================
net     both branches, fF   stressed branch, fF  net     both branches, fF   stressed branch, fF
======  ==================  ===================  ======  ==================  ===================
inv     20, 40              2, 4                 OUT     20, 40              5, 10
sout    1, 2                0.05, 0.1            DRV     1, 2                0.25, 0.5
n1      1, 2                0.15, 0.3            G       1, 2                0.25, 0.5
g2      0.5, 1              0.05, 0.1            xa      20, 40              1, 2
d2      10, 20              2, 4                 pg      20, 40              0.5, 1
vtl     250, 500                                 vdds    150, 300
======  ==================  ===================  ======  ==================  ===================

The branch nets use their flat names (g2_s and g2_r, OUT_S and OUT_R). In
every testbench DRV_S is joined to G_S through Vage and DRV_R to G_R
directly, so the DRV and G rows are the same node and agree within the
floor. In the layout they are separate routes joined at the level above, so
each has a budget of its own and the node takes the sum.

From figures to budgets
-----------------------

A net's gain change per fF at a corner is the change against the baseline
divided by the added capacitance, at each of its two values, and we keep the
steeper of the two so that a slight curvature counts against the budget.
The zero-stress figure is taken the same way, keeping the one of larger
magnitude.

The gain margin is the least sign-off gain less the 0.5 mV/mV floor, 1.0694
− 0.5 = 0.5694 mV/mV at sf_cold. Half of it, 0.2847 mV/mV, is shared equally
among the 12 nets, 0.02373 mV/mV each. A net's budget is its share divided
by its most negative gain change per fF over the three corners, and never
more than the largest value simulated on it. A net whose gain does not fall
at any of the three corners gets that largest value. For example, g2 loses
0.0926 mV/mV per fF at tt, so its budget is 0.02373 / 0.0926 = 0.256 fF.

The matched pairs together may take 1 mV of the 2 mV zero-stress row, which
leaves the other half for device mismatch of the layout's own making. With
z the largest zero-stress magnitude per fF of a pair over the three
corners, each pair's limit is the smaller of 0.1 fF and t / z, and t is
chosen so that the sum of z times the limit is exactly 1 mV. The pairs that
cost little at 0.1 fF keep it, and the others share what is left. Here xa,
pg, d2 and OUT keep 0.1 fF for 0.226 mV together, and the other six pairs
get t = 0.1291 mV each.

Results
-------

The figures are from the run above (``build/study/capacitance/runs.txt``)
and equal those of ``checks/capacitance_budget.txt``. The gain columns give
the gain change in 10⁻³ mV/mV per fF on both branches, and the zero columns
the zero-stress reading in mV per fF on the stressed branch.

=====  =======  ============  ===========  =======  ============  ===========  =========  ===========
net    gain tt  gain sf_cold  gain ff_hot  zero tt  zero sf_cold  zero ff_hot  budget fF  matching fF
=====  =======  ============  ===========  =======  ============  ===========  =========  ===========
inv    −0.825   +2.10         −0.295       +1.75    +1.00         +1.92        28.8       0.067
sout   +49.0    +26.1         +47.1        −37.4    −32.3         −46.9        2          0.0028
n1     −41.4    −16.4         −47.2        +12.4    +8.73         +17.8        0.503      0.0073
g2     −92.6    −53.2         −86.2        +40.8    +32.4         +61.4        0.256      0.0021
d2     +2.26    +1.04         +1.44        +0.57    +0.56         +0.29        20         0.1
OUT    −1.56    −1.09         −1.36        +0.61    +0.54         +0.94        15.2       0.1
DRV    −0.8     −70.6         +5.3         −0.56    +8.06         −0.16        0.336      0.016
G      −0.6     −70.6         +5.3         −0.56    +8.08         −0.16        0.336      0.016
xa     −0.21    +0.01         −0.19        −0.27    −0.18         −0.24        40         0.1
pg     −0.21    −0.01         −0.18        −0.48    −0.33         −0.40        40         0.1
vtl    −0.014   −0.004        −0.010                                           500
vdds   −0.011   +0.004        +0.016                                           300
=====  =======  ============  ===========  =======  ============  ===========  =========  ===========

g2 is the most sensitive net both ways, as expected, and its worst corner
for matching is ff_hot. sout comes next for matching, where a larger load
moves more charge through R1 on each edge and deepens the dip, and its gain
rises with the load, so its budget is only the 2 fF that was simulated. n1
takes 0.50 fF before it uses its share. The bottom plate of Cc alone is
about 3.9 fF on n1 for a 5 × 5 µm unit (architecture, "Cc"), which at
these figures costs 0.16 to 0.18 mV/mV of gain at tt and ff_hot and
0.06 mV/mV at sf_cold, so n1's load needs a closer look once it is
extracted.

The gate node DRV and G matters at sf_cold only. There the last-stage PMOS
on V_TL already gives a gate edge longer than the fall of inv, and each fF
on the node costs 0.071 mV/mV and moves the reading by 8.1 mV on one branch.
At tt and ff_hot the same load hardly moves the gain, and the zero-stress
reading moves the other way. Each of the two nets gets 0.34 fF, so the
route between the drivers and the inverter under test must stay very short
or the last stage must get stronger.

The matching limits for g2 and sout are a few aF, well below the few
hundredths of a fF that the architecture expected for g2 (architecture,
"Capacitance budget"), because ten pairs share the 1 mV and g2 reaches
61 mV per fF at ff_hot. Only mirror-image routing of these nets
can meet them.

Nets whose gain change at the larger value stays within a few thousandths
of a mV/mV are at the floor of the deck, so their signs carry no weight:
inv at ff_hot, DRV and G at tt, xa, pg, vtl and vdds. Their budgets are the
largest values simulated (or close to them), far above any wiring that we
expect on them. d2 is the only pair whose gain rises at every corner.

Linearity and floor
-------------------

``budget`` prints, for each net and corner, the secant at the smaller value
over the secant at the larger one. For the zero-stress figures of inv, sout,
n1, g2 and OUT that ratio is 0.997 to 1.01 at every corner, so these are
linear over the values run. d2 gives 0.79 to 0.96, xa and pg 0.97 to 1.30
for effects of 0.1 to 0.5 mV, and DRV and G 0.89 to 2.0, where the
one-branch effect at tt and ff_hot is only 0.04 to 0.28 mV. For the gain,
sout, g2 and OUT give 0.92 to 1.04 at every corner, n1 0.98 and 1.02 at
ff_hot and sf_cold, and DRV and G 1.00 and 1.01 at sf_cold. n1 gives 1.17
at tt, where the loss per fF flattens from 1 to 2 fF. The ratios of the
nets at the floor mean nothing.

The twelve floor runs move the gain by at most 0.0012 mV/mV and the
zero-stress reading by at most 0.01 mV, the last digit that the figures
print, and loading both branches alike moves the zero-stress reading by at
most 0.01 mV. The gain of a single run is less exact than that floor
suggests, because OUT_R also moves a little between the two steps of a run,
partly for numerical reasons. We take one run's gain as good to about
0.005 mV/mV and chose the larger values of the nets that matter to move it
by 0.03 mV/mV or more.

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
leaves OUT_S higher by 3.54 mV, or +35.4 mV per fF.

===================  ==============  ===============
figure               hand            simulated (tt)
===================  ==============  ===============
g2_s, one branch     +35.4 mV/fF     +40.8 mV/fF
===================  ==============  ===============

The hand figure is 13% below the simulated one, with the same sign, so a
factor of 2 or a sign error in either would show. ``budget`` prints this
comparison and says so plainly when the two are more than a factor of 2
apart or of different sign.

Run time
--------

The 147 runs (49 cases at three corners) took 615 s with four runs at a
time on an 8-core machine that carried other work, and the runs' own times
add up to 2439 s, about 17 s each. On one core the study therefore takes
about 41 minutes. ``budget`` alone takes under a second.

Not covered
-----------

- capacitance to nets other than VSS, and so the coupling of each matched
  net to the switching nets, which is compared pair by pair after extraction
- the distributed resistance of the wiring, since each load is one lumped
  capacitor
- ss_cold and fs_hot, and the crossings of the specification's ranges
- mismatch, since every run is on nominal devices

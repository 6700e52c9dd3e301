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
baseline gains, 1.4976 mV/mV at tt, 1.2568 at sf_cold and 1.2146 at ff_hot,
equal those of the sweep testbench in ``signoff run
signoff/hci_sensor.toml``. The figures are of the design of attempt 5 in
the corner study, in which Mn0, Mp0, Mpu and Mn1 have the finger counts of
the hci_front layout.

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

The gain margin is the least sign-off gain less the 0.5 mV/mV floor, 1.2146
− 0.5 = 0.7146 mV/mV at ff_hot. Half of it, 0.3573 mV/mV, is shared equally
among the 12 nets, 0.02978 mV/mV each. A net's budget is its share divided
by its most negative gain change per fF over the three corners, and never
more than the largest value simulated on it. A net whose gain does not fall
at any of the three corners gets that largest value. For example, g2 loses
0.102 mV/mV per fF at tt, so its budget is 0.02978 / 0.102 = 0.292 fF.

The matched pairs together may take 1 mV of the 2 mV zero-stress row, which
leaves the other half for device mismatch of the layout's own making. With
z the largest zero-stress magnitude per fF of a pair over the three
corners, each pair's limit is the smaller of 0.1 fF and t / z, and t is
chosen so that the sum of z times the limit is exactly 1 mV. The pairs that
cost little at 0.1 fF keep it, and the others share what is left. Here xa,
pg, d2 and OUT keep 0.1 fF for 0.233 mV together, and the other six pairs
get t = 0.1278 mV each.

Results
-------

The figures are from the run above (``build/study/capacitance/runs.txt``)
and equal those of ``checks/capacitance_budget.txt``. The gain columns give
the gain change in 10⁻³ mV/mV per fF on both branches, and the zero columns
the zero-stress reading in mV per fF on the stressed branch.

=====  =======  ============  ===========  =======  ============  ===========  =========  ===========
net    gain tt  gain sf_cold  gain ff_hot  zero tt  zero sf_cold  zero ff_hot  budget fF  matching fF
=====  =======  ============  ===========  =======  ============  ===========  =========  ===========
inv    −1.69    +1.59         −1.24        +1.73    +1.08         +1.91        17.7       0.067
sout   +64.6    +38.7         +56.0        −35.4    −31.4         −44.9        2          0.0028
n1     −39.0    −18.4         −52.8        +11.2    +8.33         +16.1        0.564      0.0080
g2     −102     −62.8         −101         +37.2    +30.6         +57.2        0.292      0.0022
d2     +2.46    +1.58         +1.56        +0.65    +0.59         +0.39        20         0.1
OUT    −1.68    −1.26         −1.53        +0.55    +0.50         +0.87        17.7       0.1
DRV    +1.9     −65.5         +6.5         −0.68    +6.18         −0.12        0.455      0.021
G      +2.1     −65.5         +6.0         −0.68    +6.18         −0.12        0.455      0.021
xa     −0.02    +0.02         −0.11        −0.27    −0.19         −0.19        40         0.1
pg     −0.16    +0.005        −0.23        −0.54    −0.35         −0.34        40         0.1
vtl    −0.014   −0.004        −0.014                                           500
vdds   +0.005   +0.008        0.000                                            300
=====  =======  ============  ===========  =======  ============  ===========  =========  ===========

g2 is the most sensitive net both ways, as expected, and its worst corner
for matching is ff_hot. sout comes next for matching, where a larger load
moves more charge through R1 on each edge and deepens the dip, and its gain
rises with the load, so its budget is only the 2 fF that was simulated. n1
takes 0.56 fF before it uses its share. The bottom plate of Cc alone is
about 3.9 fF on n1 for a 5 × 5 µm unit (architecture, "Cc"), which at
these figures costs 0.15 to 0.21 mV/mV of gain at tt and ff_hot and
0.07 mV/mV at sf_cold, so n1's load needs a closer look once it is
extracted.

The gate node DRV and G matters at sf_cold only. There the last-stage PMOS
on V_TL already gives a gate edge longer than the fall of inv, and each fF
on the node costs 0.066 mV/mV and moves the reading by 6.2 mV on one branch.
At tt the same load hardly moves the gain and at ff_hot it raises it a
little, and at both the zero-stress reading moves the other way. Each of
the two nets gets 0.45 fF, so the route between the drivers and the
inverter under test must stay very short or the last stage must get
stronger.

inv is the net that changed most against attempt 4. With Mn0 and Mp0 in
four fingers, 40 fF on both branches costs 0.067 mV/mV at tt and
0.050 mV/mV at ff_hot, where attempt 4 lost 0.033 and 0.012 mV/mV, and it
still raises the gain at sf_cold. The loss per fF grows with the load (the
secant at 20 fF is 0.86 of that at 40 fF at tt and 0.65 at ff_hot), so the
budget is taken from the 40 fF run and falls from 28.8 to 17.7 fF. It lies
inside the values run, so nothing is extrapolated.

The matching limits for g2 and sout are a few aF, well below the few
hundredths of a fF that the architecture expected for g2 (architecture,
"Capacitance budget"), because ten pairs share the 1 mV and g2 reaches
57 mV per fF at ff_hot. Only mirror-image routing of these nets
can meet them.

Nets whose gain change at the larger value stays within a few thousandths
of a mV/mV are at the floor of the deck, so their signs carry no weight:
DRV and G at tt, xa, pg, vtl and vdds. Their budgets are the largest values
simulated, far above any wiring that we expect on them. Above the floor,
sout and d2 are the pairs whose gain rises at every corner.

Linearity and floor
-------------------

``budget`` prints, for each net and corner, the secant at the smaller value
over the secant at the larger one. For the zero-stress figures of inv, sout,
n1, g2 and OUT that ratio is 0.995 to 1.01 at every corner, so these are
linear over the values run. d2 gives 0.87 to 0.97, xa and pg 0.97 to 1.48
for effects of 0.17 to 0.47 mV, and DRV and G 0.82 to 1.5, where the
one-branch effect at tt and ff_hot is only 0.03 to 0.26 mV. For the gain,
g2 and OUT give 1.01 to 1.05 at every corner, n1 0.98 to 1.03, sout 0.98
and 0.99 at ff_hot and tt and 1.12 at sf_cold, and DRV and G 0.95 at
sf_cold. inv gives 0.86 at tt and 0.65 at ff_hot (above). The ratios of
the nets at the floor mean nothing.

The twelve floor runs move the gain by at most 0.0010 mV/mV and the
zero-stress reading by at most 0.01 mV, the last digit that the figures
print, and loading both branches alike leaves the zero-stress reading
unchanged to that digit. The gain of a single run is less exact than that
floor suggests, because OUT_R also moves a little between the two steps of a run,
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
leaves OUT_S higher by 3.54 mV, or +35.4 mV per fF. The two model tables
are still those of attempt 4 and were not run again for attempt 5.

===================  ==============  ===============
figure               hand            simulated (tt)
===================  ==============  ===============
g2_s, one branch     +35.4 mV/fF     +37.2 mV/fF
===================  ==============  ===============

The hand figure is 5% below the simulated one, with the same sign, so a
factor of 2 or a sign error in either would show. ``budget`` prints this
comparison and says so plainly when the two are more than a factor of 2
apart or of different sign.

Run time
--------

The 147 runs (49 cases at three corners) of attempt 5 took 796 s with four
runs at a time on an 8-core machine that carried other simulations as well,
and the runs' own times add up to 3166 s, about 22 s each. On one core the
study therefore takes about 53 minutes. ``budget`` alone takes under a
second.

Not covered
-----------

- capacitance to nets other than VSS, and so the coupling of each matched
  net to the switching nets, which is compared pair by pair after extraction
- the distributed resistance of the wiring, since each load is one lumped
  capacitor
- ss_cold and fs_hot, and the crossings of the specification's ranges
- mismatch, since every run is on nominal devices

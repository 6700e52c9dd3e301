Schematic corner study of the HCI sensor
========================================

The gain row has been attempted ten times. Attempts 1 and 2 used a study
deck of the sensing chain alone, with an ideal 1.2 V drive on the NMOS gates
and, in attempt 1, an ideal bias. Attempt 3 is the block schematic
``schematic/hci_sensor.sch`` with its own gate drivers, drive level, header
and bias, run by ``signoff`` on the sweep, mismatch and supply testbenches,
with the stress, selectivity and spread studies beside them. Attempt 4 makes
room in the gain for the layout and runs the sweep at the crossings of the
specification's ranges. Attempt 5 gives the devices of the hci_front part
the finger counts of its layout, and attempt 6 those of hci_integrator, with
Cl in two units a branch. Attempt 7 makes Cl smaller, because the sweep with
both drawn parts taken from their extraction fell below 0.6 mV/mV at
ff_hot on attempt 6. Attempt 8 redraws Cc with a small sheet and gives Cl
back part of its size, because the crossings of attempt 7 missed the range
row on the schematic and the gain row after extraction. Attempt 9 draws
hci_drivers, ties the well of the last driver stage's PMOS to V_TL, and
widens the first stage and the transfer gate and lengthens the drive level
divider, because the drivers' extracted wiring collapsed the gain at
sf_cold and raised the current during the pulses above the 100 µA row.
Attempt 10 draws hci_bias, with even finger counts for its devices, and
runs the sweep with all four parts taken from their extraction. The design itself is described in
``doc/hci_sensor.rst``. Each section gives the figures of its own attempt.

Attempt 10: hci_bias drawn
--------------------------

hci_bias places its transistors in current-mirror rows, so, as for the
other parts, each device needs an even finger count of one finger width a
row (block document, Layout of hci_bias). The switches of the minimum width
(Men_n, Mmc_p1, Mmc_p2, Mmc_n1, Mmc_n2, Mvcl, Mgcl, Mdsw) became two fingers
of 0.42 µm, 0.84 µm in place of 0.42 or 0.5 µm, Mtie four fingers of
0.42 µm (1.68 µm in place of 2 µm) so that it shares their row, and Men_p
two fingers of 0.5 µm. The OTA's four devices keep 4/1 µm in four fingers,
two slots each, so that each of its pairs is an A B B A row. The bias
mirror keeps its 1 : 4 : 8 ratio in slots of two 0.5 µm fingers, and since
Mbr needs one whole slot, every device of it doubled: Mbr 1/2 µm, Mb0 4/2 µm
and Mbt 8/2 µm. Mhdr and Mrep keep their sizes, in slots of four fingers.

Results at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic figures come from ``signoff sim signoff/hci_sensor.toml
sweep supply --schematic`` on the attempt 10 table (run sch_a10, 4 min 5 s
with three runs at a time), the extracted ones from ``tclsh
bench/study/extracted_part.tcl hci_front,hci_integrator,hci_drivers,hci_bias``
(run extracted_hci_front_hci_integrator_hci_drivers_hci_bias, 25 min 20 s
with four corners at a time on a machine that ran other studies beside it).

=======  ==========  ==========  ==========  ==========  ==============  ======  ======  =======
corner   schematic   schematic   extracted,  extracted,  nonlinearity %  IDD µA  IDD µA  V_TL V
         attempt 9   attempt 10  three       four        four parts      sch.    four    four
                                 parts a9    parts                       a10     parts   parts
=======  ==========  ==========  ==========  ==========  ==============  ======  ======  =======
tt       1.649       1.676       1.451       1.487       1.69            76.5    96.4    1.169
ss_cold  1.984       2.021       1.968       2.061       2.41            85.8    105.4   1.173
ff_hot   1.274       1.282       0.888       0.888       2.04            71.6    91.8    1.164
sf_cold  1.630       1.517       0.901       0.931       5.64            86.4    106.4   1.164
fs_hot   1.398       1.443       1.079       1.114       0.53            69.6    89.4    1.163
=======  ==========  ==========  ==========  ==========  ==============  ======  ======  =======

Every row of the sweep is met at the five corners with all four parts
extracted. The least gain is 0.888 mV/mV at ff_hot, above the 0.6 mV/mV at
which the table is re-sized, and the current during the pulses is
96.4 µA at tt against the 100 µA row. The range is 100 mV at every corner,
and the zero-stress reading, the order and start changes and the read
droop are within 0.01 mV. The VDDS droop is 18.2 to 20.9 mV, against 19.2
to 22.1 mV with three parts extracted, so the header's wiring and its met4
bus add nothing visible to it. On the schematic the new table moved the
gain by +0.6 to +3.2% at four corners and by −6.9% at sf_cold. That change
and the one from extracting hci_bias were not run apart, and why sf_cold
lost on the schematic was not traced. In sleep the schematic draws at most
86.5 nA (ff_hot), as on attempt 9. The supply bench was not run on an
extracted netlist, but with the four parts extracted the sleep current
misses the 100 nA stretch row at fs_hot.

Over 40 mismatch samples at tt with the four parts extracted (run
xnet10m) the gain spreads by 7.1% of its mean, V_TL by 4.6 mV σ and the
zero-stress reading by 71.0 mV σ, and OUT_R moves by at most 1.40 mV
between the two steps of a sample (block document, After extraction of
hci_bias).

``bash .ci/run`` on a clean clone of the first attempt 10 commit took
15 min 50 s on this 8-core machine while the crossing study ran beside it,
with 51 min of processor time in all (317 s for the HCI sensor's benches
and 545 s for its seven faults, as the sign-off reports them), so it needs
about 26 minutes on two cores.

Crossings of attempt 10
~~~~~~~~~~~~~~~~~~~~~~~

``tclsh bench/study/crossing.tcl run 4 '*' build/study/xnet10/hci_sensor.spice``
on a copy of the netlist of the extracted sweep above, with all four parts
taken from their extraction (run crossing_xnet10, 160 min with four
simulations at a time, on a machine that ran the mismatch bench and the
sign-off beside it). Every case at 1.8 V now meets every row, with the
range at 100 mV, the end of the sweep, and the zero-stress reading, order
change, start change and read droop within 0.02 mV. With 40 ps input
edges the five sign-off corners meet every row as well, with 0.888 mV/mV
at ff_hot and 0.927 at sf_cold. The
cases below are the least and the ones that missed on attempt 9.

==============  =======  ==============  ==============  ===========  ==============================================
case            VDD V    gain a9         gain a10        discharge V  rows missed (a10, four parts)
                         three parts     four parts      a10
==============  =======  ==============  ==============  ===========  ==============================================
ss_125_low      1.8      0.520           0.575           0.202        none
sf_125_low      1.8      0.491           0.508           0.333        none
tt_125_low      1.8      0.653           0.678           0.316        none
ff_125_low_lv   1.62     0.514           0.514           0.183        none
ss_m40_low_lv   1.62     0.615           0.664           0.065        none (nonlinearity 3.40%)
ss_m40_high_lv  1.62     1.873           1.458           0.140        none (nonlinearity 1.49%)
sf_m40_low_lv   1.62     0               0.0002          −0.007       gain 0.0002, nonlinearity 80, range 10
sf_m40_high_lv  1.62     0               0               −0.007       gain 0, nonlinearity 100, range 0
==============  =======  ==============  ==============  ===========  ==============================================

sf at 125 °C with the passives low now meets the gain row, 1.6% above
it, though still inside the room that the study keeps for the layout's
wiring (it flags the case below 0.55 mV/mV). At ss, −40 °C and 1.62 V the discharge grew from 31 to 65 mV with the
passives low and from 97 to 140 mV with them high, and the reading bends
by 3.4 and 1.5% against the 10% row, where attempt 9 bent by 11 and 13%.
Which change of attempt 10 did that was not run apart. sf at −40 °C and
1.62 V still stops with no discharge, and stays in ``signoff/pending``.

Attempt 9: the drivers drawn
----------------------------

hci_drivers places every device of the drivers in current-mirror rows, one
ring a row, so each device needs an even finger count of one finger width
per row (block document, Layout of hci_drivers). The first table of this
attempt gave every driver device two fingers: the 0.42 µm devices became
0.84 µm, Mma_n, Mmo_n and Mso_n 0.84 µm, and the 1 µm devices two fingers
of 0.5 µm. On the schematic that moved the gain by less than 1.5% at tt,
sf_cold and ff_hot and the current during the pulses from 79.4 to 79.8 µA
at tt (``signoff sim signoff/hci_sensor.toml sweep --schematic``, run
sch_a9).

The sweep with hci_front, hci_integrator and the first layout of
hci_drivers taken from their extraction (``tclsh
bench/study/extracted_part.tcl hci_front,hci_integrator,hci_drivers``)
then gave 0.053 mV/mV at sf_cold, with 13 mV of discharge, and 110.6 µA
at tt during the pulses against the 100 µA row. That first layout carried
12.4 fF on DRV, 27.7 fF on xa and 21.9 fF on pg, with xa's and pg's columns
on both sides of the rows, 10.3 fF between xa and IN_SN and 2.3 fF between
DRV and pg. The second layout gave Mmo_n and Mso_n a row of their own and
DRV trunk neighbours that hold still during the pulses (DRV 8.3 fF), and
the third chose each row's device order so that every net that switches
during the pulses has its columns on one side (xa 19.4 fF, pg 11.9 fF).
Three changes of the table followed,
each judged with ``tclsh bench/study/gate_edge.tcl``, which runs the 12th
pulse of the sweep's sequence on any of these netlists and prints the rise
of G_R, the fall of inv_r and the mean VDD current over the first 12
pulses. Its figures were checked against other runs at one point each: on
the attempt 9 schematic at sf_cold the model study's deck (``signoff sim
model/equation.toml steps --schematic --corner sf_cold``, run steps_a9),
whose stimulus it copies with the ageing source at 50 mV, gives the same
gate rise and fall ramp, 588.9 and 1033.6 ps against 589 and 1034 ps, and
its current over 12 pulses agrees with the supply bench's over 24 within
0.1 µA at tt, on the schematic (76.5 against 76.4 µA) and with the three
parts extracted (97.2 against the sweep's 97.1 µA).

**The well of Mmo_p.** Mmo_p's source is on V_TL, about 1.15 V at sf_cold,
and its well was on VDD, so it ran with 0.65 V of reverse body bias. With
the extracted gate load its gate edge took 9.0 ns at sf_cold (run
gate_edge_hci_front_hci_integrator_hci_drivers on the second and the third
layout alike), and G_R reached only 0.96 V of 1.15 V in the pulse; with
hci_front and hci_integrator alone extracted it took 3.7 ns. With the well on V_TL the
schematic's edge at sf_cold fell from 1242 to 584 ps (run
gate_edge_schematic). In sleep V_TL is tied to VDD, so the well and the
sleep current are as before, and in stress the stress study still finds
no measurement-driver PMOS below 0 V.

**The current during the pulses.** With the well tied, the extracted sweep
on the third layout met the gain at every corner (least 0.886 mV/mV at
ff_hot, 0.902 at sf_cold) but drew 106.6 µA at tt. The trials below ran the gate-edge deck at
tt on copies of that run's netlist, each changed by hand as named; they are
not scripted. Taking every capacitor of the drivers' extraction out of the
netlist gave 92.1 µA, and the capacitors of xa alone 96.8, of pg alone 101.7
and of DRV alone 104.2 µA. Integrated over one period, the falling edge of
the test signal draws 1444 fC from VDD with the drivers' wiring and 1260 fC
without it, against 325 and 305 fC on the rising edge. Both inverters under
test charge inv on the falling edge, about 1080 fC, so the rest is the
drivers' own charge and the time for which Mn0 stays on after Mp0 has
turned on: the fall of G waits for xa to rise through the first stage.

============================================  ==========  ============================================
change, each on top of the one above          IDD tt µA   decided by
============================================  ==========  ============================================
third layout, first table                     106.7       the run above, on the 12 pulses of the deck
Mma_p 2 µm, Mmt_n 1.68 µm                     102.4       xa rises and pg follows it sooner
Mma_p 4 µm (four fingers of 1 µm)             100.2       taken
Rd1 to Rd3 200 µm, not 100 µm                 97.2        the divider draws 2.7 µA, not 5.4
============================================  ==========  ============================================

Not taken: Mmo_n at twice its width (−0.4 µA on the second step), a trunk
pitch of 1.6 µm in place of 0.8 µm (xa 20.4 fF against 19.7 fF, so the
load is not coupling between trunks), and divider strips of 300 µm
(96.2 µA). The final layout is the third with the first two rows
swapped, so that xa's trunk no longer passes the stress driver's PMOS row.
The divider only sets V_TL, whose ratio is unchanged; its longer strips
match better and add area to hci_bias, which is not drawn yet. Mma_p runs on
VDDS, which is clamped to VSS outside measurement, so its width adds no
sleep current, but the charge it draws from VDDS on each falling edge
deepens the VDDS droop from 7.8 to 22.0 mV at tt; that droop comes on the
edge that makes no dip.

Results at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic figures come from ``signoff run signoff/hci_sensor.toml
--only spec`` on the attempt 9 table, the extracted ones from ``tclsh
bench/study/extracted_part.tcl hci_front,hci_integrator,hci_drivers``
(run extracted_hci_front_hci_integrator_hci_drivers, 12 min 25 s with four
corners at a time on a loaded machine).

=======  ==========  ==========  ==========  ==========  ==============  ======  =========
corner   schematic   schematic   extracted,  extracted,  nonlinearity %  IDD µA  IDD µA
         attempt 8   attempt 9   two parts   three       three parts     sch.    three
                                 attempt 8   parts                               parts
=======  ==========  ==========  ==========  ==========  ==============  ======  =========
tt       1.636       1.649       1.397       1.451       1.57            76.4    97.1
ss_cold  1.941       1.984       1.842       1.968       2.16            86.5    107.1
ff_hot   1.271       1.274       0.839       0.888       2.08            71.0    91.7
sf_cold  1.397       1.630       0.741       0.901       6.21            86.7    107.2
fs_hot   1.395       1.398       1.058       1.079       0.44            69.1    89.8
=======  ==========  ==========  ==========  ==========  ==============  ======  =========

Every row of the sweep is met at the five corners with the three parts
extracted. The least gain is 0.888 mV/mV at ff_hot, above the 0.6 mV/mV at
which the table is re-sized before the next part, and the current during
the pulses is 97.1 µA at tt against the 100 µA row, with 2.9 µA left for
hci_bias and the top cell's wiring. Over 40 mismatch samples at tt with the
three parts extracted (run xnet9m) the gain spreads by 7.1% of its mean and
OUT_R moves by at most 1.55 mV between the two steps of a sample (block
document, After extraction of hci_drivers).

``bash .ci/run`` on a clean clone of the attempt 9 commit took 14 min 55 s
on this 8-core machine with 59 min 49 s of processor time in all (217 s for
the HCI sensor's benches and 599 s for its six faults, as the sign-off
reports them), so it needs about 30 minutes on two cores.

Crossings of attempt 9
~~~~~~~~~~~~~~~~~~~~~~

``tclsh bench/study/crossing.tcl run 5 '*' build/study/xnet9/hci_sensor.spice``
on a copy of the netlist of the extracted sweep above (run crossing_xnet9,
3796 s with five simulations at a time, on a machine that ran the sign-off
and the mismatch bench beside it). The crossings were not run on the
attempt 9 schematic. Every case at 1.8 V meets every row but one, with the
range at 100 mV, the end of the sweep, and the zero-stress reading, order
change, start change and read droop within 0.014 mV. The cases below are
the least and the unmet ones, beside the same cases with two parts
extracted on attempt 8.

==============  =======  ==========  ==============  ===========  ==============================================
case            VDD V    gain a8     gain a9         discharge V  rows missed (a9, three parts)
                         two parts   three parts     a9
==============  =======  ==========  ==============  ===========  ==============================================
ss_125_low      1.8      0.523       0.520           0.169        none
sf_125_low      1.8      0.484       0.491           0.309        gain_mv_per_mv 0.491
tt_125_low      1.8      0.644       0.653           0.296        none
ff_125_low_lv   1.62     0.516       0.514           0.183        none
ss_m40_low_lv   1.62     0.010       0.615           0.031        nonlinearity_pct 11.3
ss_m40_high_lv  1.62     0.393       1.873           0.097        nonlinearity_pct 13.0
sf_m40_low_lv   1.62     0           0               −0.007       gain 0, nonlinearity 100, range 0
sf_m40_high_lv  1.62     0           0               −0.007       gain 0, nonlinearity 100, range 0
==============  =======  ==========  ==============  ===========  ==============================================

The well of Mmo_p on V_TL brings ss at −40 °C and 1.62 V from no gain to
0.615 and 1.873 mV/mV, but with 31 and 97 mV of discharge the reading bends
by 11 and 13% against the 10% row. sf at −40 °C and 1.62 V still stops,
with no discharge, although the last stage now drives much harder, so the
gate drive alone does not stop it; which stage does was not traced. sf at
125 °C with the passives low stays 1.8% below the gain row and moved by
+1.5% with the drivers drawn; at ff_hot the gate edge is shorter than the
fall (block document, After extraction of hci_drivers), and the edge at sf,
125 °C was not run. These cases stay in ``signoff/pending``.

Attempt 8: a small Cc sheet and Cl between
------------------------------------------

The crossings of attempt 7 (section Crossings of attempt 7 below) missed
two rows at 1.8 V. On the schematic, at ff, −40 °C with the passives high,
OUT fell by 1.636 V at the zero step, to 0.16 V, below the 0.3 V clip
level, so the range is 0. With hci_front and hci_integrator extracted, ss
at 125 °C with the passives low gave 0.483 mV/mV against the 0.5 mV/mV of
the gain row. A smaller Cl raises the one and a larger Cl the other, so Cl
alone could not mend both.

The wiring of the extracted parts costs more gain than common discharge.
Each of three couplings of hci_integrator was taken out of its extracted
netlist in turn and the sweep run at ff_hot (``signoff sim`` on the
netlist that ``tclsh bench/study/extracted_part.tcl netlist`` writes):

==============================================  ==========  ===========
extracted netlist at ff_hot, attempt 7          gain mV/mV  discharge V
==============================================  ==========  ===========
as extracted                                    0.681       0.662
without n1 to VSS (12.81 fF a branch)           1.168       0.849
without g2 to VSS and vdds (5.56 fF a branch)   0.931       0.867
without g2 to n1 (6.23 fF a branch)             0.636       0.602
==============================================  ==========  ===========

n1's capacitance to VSS was mostly the sheet under Cc's ring of eight
dummies, so Cc is now drawn as one live unit and one dummy on a sheet a
fifth the size (block document, Layout of hci_integrator), which takes n1
in the part from 19.06 to 8.35 fF and g2 from 12.55 to 8.96 fF. g2 to n1
lies in parallel with Cc and helps a little, as the last row shows.

With the new Cc, the unit side of Cl was chosen from three decisive cases,
each run with ``signoff sim`` on a configuration that lists them (the
extracted ones on the netlist of both drawn parts). Range 0 marks the clip.

========  ==============  ==================  ==================  ================  ==================
Cl unit   schematic       schematic           extracted           extracted         extracted
µm        ff −40 °C high  ff −40 °C high      ff −40 °C high      ss 125 °C low     ff_hot
          discharge V     range mV            discharge V         gain mV/mV        gain mV/mV
========  ==============  ==================  ==================  ================  ==================
12.25     1.636           0                   1.549               0.570             0.913
12.85     1.525           0                   1.453               0.536             0.860
13.05     1.489           100                 1.419               0.523             0.839
========  ==============  ==================  ==================  ================  ==================

The 12.25 µm row is from the first placement of the new Cc, 1 µm closer
to the riser of g2, and its schematic figures are those of attempt 7.
Attempt 8 takes 13.05 µm, 0.70 pF a branch, the smallest unit at which
the schematic keeps OUT above the clip, with 11 mV to spare, while the
extracted gain at ss, 125 °C stays 4.6% above the row; sf at 125 °C, which
the trial did not run, falls 3% below it (section Crossings of attempt 8). Both margins are
thin. By the slopes of the table the schematic clips below a unit of about
12.95 µm and the extracted gain at ss, 125 °C falls below the row above
about 13.4 µm, a window of about 7% of Cl, and any further layout
capacitance on n1 or g2 narrows it from the gain side.

Results at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic figures come from ``signoff run signoff/hci_sensor.toml`` in
``make check``, the extracted ones from ``tclsh
bench/study/extracted_part.tcl hci_front,hci_integrator``, each on its own
attempt's table and layout.

=======  ==========  ==========  ==========  ==========  ==============
corner   schematic   schematic   extracted   extracted   nonlinearity %
         attempt 7   attempt 8   attempt 7   attempt 8   extracted a8
=======  ==========  ==========  ==========  ==========  ==============
tt       1.810       1.636       1.330       1.397       1.59
ss_cold  2.150       1.941       1.877       1.842       2.35
ff_hot   1.404       1.271       0.681       0.839       2.19
sf_cold  1.547       1.397       0.754       0.741       5.75
fs_hot   1.543       1.395       0.929       1.058       0.68
=======  ==========  ==========  ==========  ==========  ==============

On the schematic the larger Cl lowers the gain by 9.5 to 9.7% at every
corner, against 10.2% by hand from 1/C of all that OUT carries, (619 + 100)
against (701 + 100) fF. After extraction the new Cc raises the gain at
ff_hot by 23% and at fs_hot by 14% over attempt 7, while at sf_cold, where
the gate load in hci_front slows the driver, it falls by 1.7%, so the
least extracted gain is now 0.741 mV/mV at sf_cold. Over the 40 mismatch
samples at tt the schematic gives a gain of 1.627 mV/mV with a spread of
4.7%, a zero-stress spread of 79.3 mV σ and an OUT_R change of at most
0.83 mV between the two steps of a sample. With both parts extracted the same samples
give 1.40 mV/mV, 6.6%, 74.1 mV σ and at most 1.35 mV (run xnet8, block
document, After extraction).

Supply bench
~~~~~~~~~~~~

On the attempt 8 table the supply bench stopped at sf_cold with
"Timestep too small" at 280.3 ns, on the last stress clock edge, in the
``make check`` run, while OUT floated at −0.30 V in stress mode under its
1 nA load leakage. With the print step of its transient halved from 1 ns to
0.5 ns it runs at every corner, and the same run with the print step kept
and the largest step cut from 200 to 100 ps runs too; at sf_cold the two
agree within 0.05% in every mode (90.32 and 90.37 µA in measure). The bench
now uses the 0.5 ns print step (``bench/tb_supply.sch``); the step limit of
200 ps is unchanged.

Crossings of attempt 8
~~~~~~~~~~~~~~~~~~~~~~

``tclsh bench/study/crossing.tcl run 2`` on the attempt 8 schematic, and
``tclsh bench/study/crossing.tcl run 3 '*'
build/study/xnet8/hci_sensor.spice`` on a copy of the netlist of the
extracted sweep above (hci_front and hci_integrator from their extraction,
run xnet8; the ``ext.`` columns), beside the schematic gains of attempt 7.
The range is 100 mV, the end of the sweep, in every case that works, and
the zero-stress reading, order change, start change and read droop stay
within 0.01 mV in every case of both runs.

==============  =======  =======  =====  =======  =======  =======  =========  ===========  ======================================================  ============  ================  ==================================================
case            process  temp °C  VDD V  R and C  gain a7  gain a8  nonlin. %  discharge V  rows missed (a8)                                        gain a8 ext.  discharge V ext.  rows missed (a8 ext.)
==============  =======  =======  =====  =======  =======  =======  =========  ===========  ======================================================  ============  ================  ==================================================
tt              tt       27       1.8    nominal  1.81     1.636    1.9804     0.60467      none                                                    1.397         0.5063            none
tt_m40_low      tt       -40      1.8    low      2.188    1.9828   2.6387     0.69053      none                                                    1.7692        0.6113            none
tt_m40_high     tt       -40      1.8    high     2.8216   2.5635   3.3818     1.1258       none                                                    2.4138        1.0055            none
tt_27_low       tt       27       1.8    low      1.4836   1.3414   1.3747     0.45288      none                                                    1.1238        0.37523           none
tt_27_high      tt       27       1.8    high     2.0879   1.8864   2.2455     0.76353      none                                                    1.6466        0.64345           none
tt_125_low      tt       125      1.8    low      0.9382   0.8472   0.6468     0.37877      none                                                    0.6436        0.30595           none
tt_125_high     tt       125      1.8    high     1.3952   1.2588   1.4871     0.62522      none                                                    1.008         0.5113            none
ss_m40_low      ss       -40      1.8    low      1.9706   1.7832   2.5729     0.4835       none                                                    1.5596        0.36899           none
ss_m40_high     ss       -40      1.8    high     2.6853   2.4298   3.3432     0.82942      none                                                    2.3296        0.6684            none
ss_27_low       ss       27       1.8    low      1.2768   1.1528   1.0479     0.3021       none                                                    0.935         0.21683           none
ss_27_high      ss       27       1.8    high     1.9202   1.7326   1.7915     0.53991      none                                                    1.5442        0.40961           none
ss_125_low      ss       125      1.8    low      0.7688   0.6928   0.4388     0.24771      none                                                    0.5232        0.17779           none
ss_125_high     ss       125      1.8    high     1.2432   1.1202   1.2034     0.43212      none                                                    0.9102        0.3192            none
ff_m40_low      ff       -40      1.8    low      2.2963   2.0867   2.8204     0.95432      none                                                    1.7511        0.9201            none
ff_m40_high     ff       -40      1.8    high     2.6204   2.5234   3.3452     1.4891       none                                                    2.2186        1.4187            none
ff_27_low       ff       27       1.8    low      1.643    1.4874   1.9067     0.6567       none                                                    1.1768        0.59949           none
ff_27_high      ff       27       1.8    high     2.1618   1.9605   2.5858     1.0548       none                                                    1.5912        0.957             none
ff_125_low      ff       125      1.8    low      1.0638   0.9616   1.0358     0.54733      none                                                    0.6904        0.48357           none
ff_125_high     ff       125      1.8    high     1.4755   1.3336   1.5285     0.85936      none                                                    0.9932        0.75882           none
sf_m40_low      sf       -40      1.8    low      1.2458   1.1284   4.9061     0.54559      none                                                    0.5698        0.38834           none
sf_m40_high     sf       -40      1.8    high     1.8318   1.6604   4.3442     0.98868      none                                                    0.9304        0.78268           none
sf_27_low       sf       27       1.8    low      1.1324   1.0244   2.007      0.42878      none                                                    0.7288        0.35679           none
sf_27_high      sf       27       1.8    high     1.5579   1.4074   2.5693     0.73337      none                                                    1.0662        0.62755           none
sf_125_low      sf       125      1.8    low      0.775    0.7      1.0286     0.37842      none                                                    0.484         0.3172            gain_mv_per_mv 0.484
sf_125_high     sf       125      1.8    high     1.123    1.013    1.9546     0.62441      none                                                    0.7286        0.53092           none
fs_m40_low      fs       -40      1.8    low      2.8414   2.5756   1.8885     0.68764      none                                                    2.5602        0.58003           none
fs_m40_high     fs       -40      1.8    high     3.8248   3.473    2.7669     1.1188       none                                                    3.6496        0.95156           none
fs_27_low       fs       27       1.8    low      1.7776   1.6066   0.7619     0.43616      none                                                    1.395         0.33539           none
fs_27_high      fs       27       1.8    high     2.6029   2.3522   1.6189     0.74057      none                                                    2.1948        0.58088           none
fs_125_low      fs       125      1.8    low      1.0386   0.9376   0.1365     0.36186      none                                                    0.739         0.27281           none
fs_125_high     fs       125      1.8    high     1.6234   1.4648   0.882      0.5988       none                                                    1.2338        0.45561           none
ff_125_low_lv   ff       125      1.62   low      0.7412   0.6686   0.7119     0.21745      none                                                    0.516         0.19099           none
ff_125_high_lv  ff       125      1.62   high     1.2958   1.1658   0.4392     0.35759      none                                                    0.9018        0.31094           none
ss_m40_low_lv   ss       -40      1.62   low      0.5896   0.5308   2.5848     0.068141     none                                                    0.01          -0.009072         gain_mv_per_mv 0.01, nonlinearity_pct 34
ss_m40_high_lv  ss       -40      1.62   high     1.6756   1.5068   1.8662     0.17854      none                                                    0.393         0.008776          gain_mv_per_mv 0.393, nonlinearity_pct 43.41
sf_m40_low_lv   sf       -40      1.62   low      0.0004   0.0004   30         0.011203     gain_mv_per_mv 0.0004, nonlinearity_pct 30, range_mv 0  0             -0.007459         gain_mv_per_mv 0, nonlinearity_pct 100, range_mv 0
sf_m40_high_lv  sf       -40      1.62   high     0.0016   0.0016   10         0.001879     gain_mv_per_mv 0.0016                                   0             -0.007204         gain_mv_per_mv 0, nonlinearity_pct 100, range_mv 0
tt_40ps         tt                1.8             1.812    1.6366   1.9211     0.60431      none                                                    1.3986        0.50587           none
ss_cold_40ps    ss_cold           1.8             2.1504   1.9416   2.4536     0.55981      none                                                    1.8426        0.45626           none
ff_hot_40ps     ff_hot            1.8             1.4044   1.2727   1.5988     0.80429      none                                                    0.84          0.66951           none
sf_cold_40ps    sf_cold           1.8             1.5476   1.3984   4.3307     0.66099      none                                                    0.7388        0.5149            none
fs_hot_40ps     fs_hot            1.8             1.5438   1.3958   0.6792     0.55508      none                                                    1.056         0.39657           none
==============  =======  =======  =====  =======  =======  =======  =========  ===========  ======================================================  ============  ================  ==================================================

On the schematic every case at 1.8 V meets every row, with 1.489 V of
discharge at ff, −40 °C, passives high, and the least gain is
0.693 mV/mV at ss, 125 °C, passives low. At 1.62 V ss at −40 °C meets
the rows, and sf at −40 °C still stops.

With both parts extracted, every case at 1.8 V meets every row but one: sf
at 125 °C with the passives low gives 0.484 mV/mV against the 0.5 mV/mV of
the gain row, and ss at 125 °C, passives low, 0.523 mV/mV. The decisive
cases of the Cl choice above were ss at 125 °C, ff at −40 °C and ff_hot;
sf at 125 °C was not among them, and it loses more to the wiring (0.69 of its schematic gain, against
0.75 for ss), as sf_cold does, through the load on G that slows the
measurement driver (block document, After extraction of hci_front). At
1.62 V the extracted block nearly stops at ss, −40 °C (0.010 and
0.393 mV/mV, with under 10 mV of discharge) and stops at sf, −40 °C,
where the schematic still works at ss. These cases are unmet and stay in
``signoff/pending``. The margins at the hot corners with the passives low
and at 1.62 V cold depend on the gate drive, which hci_drivers, the next
part, will load further: its sizing has to be judged on this extracted
crossing run, not on the schematic's.

The schematic run took 48 min 23 s with two simulations at a time on a
machine that ran the sign-off beside it, 79 min 30 s of processor time for
its 42 sweeps; the extracted run 59 min 11 s with three at a time, 155 min
37 s of processor time, about 3.7 min of one core a sweep.

Run time
~~~~~~~~

The extracted sweep took 9 min 35 s with four corners at a time on a
machine that carried the sign-off and a crossing study as well, 19 min 20 s
of processor time for the five corners, or about 230 s a corner.
``bash .ci/run`` on a clean clone took 17 min 10 s on this 8-core machine
while the crossing studies ran beside it, with 56 min of processor time in
all (377 s for the HCI sensor's benches and 577 s for its five faults, as
the sign-off reports them), so it needs about 28 minutes on two cores.

Attempt 7: a smaller Cl
-----------------------

With hci_front and hci_integrator both taken from their extraction, the
sweep of attempt 6 gave 0.590 mV/mV at ff_hot (table below). Below
0.6 mV/mV the device table is re-sized before the next part is drawn.
Attempt 7 cuts each unit of Cl from 13.435 to 12.25 µm a side, from
0.74 to 0.62 pF a branch by the kit's 2 fF/µm² and 0.19 fF/µm. Cl was
chosen because the reading scales with 1/Cl at every corner alike. The
devices of the dip, Mp2 and Cc, move its idle point and were not tried
again. A smaller Cl costs three things, each checked below: a larger common discharge, which takes OUT closer to where Mn3
leaves saturation at the cold fast crossings; a faster precharge, which
weakens the catch of the weak_precharge fault (design review, L5); and a
zero-stress spread in mV that grows by the same factor as the gain.

Results at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic figures come from ``signoff run signoff/hci_sensor.toml`` in
``make check``, the extracted ones from ``tclsh
bench/study/extracted_part.tcl hci_front,hci_integrator`` on the same
table, and the attempt 6 figures from the same two commands on the table
of attempt 6.

=======  ==========  ==========  ==========  ==========  ==============  ===========
corner   schematic   schematic   extracted   extracted   nonlinearity %  discharge V
         attempt 6   attempt 7   attempt 6   attempt 7   extracted a7    extracted a7
=======  ==========  ==========  ==========  ==========  ==============  ===========
tt       1.560       1.810       1.151       1.330       1.54            0.502
ss_cold  1.850       2.150       1.620       1.877       2.32            0.468
ff_hot   1.213       1.404       0.590       0.681       2.44            0.662
sf_cold  1.333       1.547       0.652       0.754       5.44            0.531
fs_hot   1.330       1.543       0.803       0.929       0.85            0.394
=======  ==========  ==========  ==========  ==========  ==============  ===========

The gain rises by 15 to 16% at every corner, in the schematic and after
extraction alike. By hand the reading scales with 1/C of all that OUT
carries: Cl, the testbench's 100 fF and, after extraction, OUT's 39 fF of
wiring, which gives 881 against 758 fF, or 16%. The least
extracted gain is 0.681 mV/mV at ff_hot, above 0.6 mV/mV. On the schematic
the nonlinearity is at most 4.37% (sf_cold), the range 100 mV and the
zero-stress reading 0.00 mV from every start state. Over the 40 mismatch
samples at tt the gain is 1.800 mV/mV with a spread of 4.6% of its mean,
the zero-stress reading spreads by 87.6 mV σ (69.5 mV on attempt 5), which
is 49 mV of threshold shift at that gain, and OUT_R moves between the two
steps of a sample by at most 0.92 mV. With both parts extracted the same
40 samples give a spread of 7.6%, 94.5 mV σ of zero-stress reading and an
OUT_R change of at most 1.26 mV (run extracted_mm, block document, After
extraction). The block draws 79.4 µA during the pulses at tt and 86.3 nA
in sleep at ff_hot, as before.

Run time
~~~~~~~~

The extracted sweep took 5 min 23 s with four corners at a time, 14 min 7 s
of processor time for the five corners, or about 170 s a corner, against
114 to 126 s for the schematic (attempt 5).

Crossings of attempt 7
~~~~~~~~~~~~~~~~~~~~~~

``tclsh bench/study/crossing.tcl run 4`` on the attempt 7 schematic, with
the gains of attempt 5 beside it (section Crossings of attempt 5):

==============  =======  =======  =====  =======  =======  =======  =========  ========  ===========  ======================================================
case            process  temp °C  VDD V  R and C  gain a5  gain a7  nonlin. %  range mV  discharge V  rows missed (a7)
==============  =======  =======  =====  =======  =======  =======  =========  ========  ===========  ======================================================
tt              tt       27       1.8    nominal  1.4976   1.81     1.9669     100       0.67068      none
tt_m40_low      tt       -40      1.8    low      1.795    2.188    2.6508     100       0.7641       none
tt_m40_high     tt       -40      1.8    high     2.4339   2.8216   3.4124     100       1.2464       none
tt_27_low       tt       27       1.8    low      1.1938   1.4836   1.3454     100       0.50201      none
tt_27_high      tt       27       1.8    high     1.769    2.0879   2.2714     100       0.84727      none
tt_125_low      tt       125      1.8    low      0.7744   0.9382   0.648      100       0.42024      none
tt_125_high     tt       125      1.8    high     1.2006   1.3952   1.5109     100       0.69455      none
ss_m40_low      ss       -40      1.8    low      1.5604   1.9706   2.5596     100       0.53554      none
ss_m40_high     ss       -40      1.8    high     2.2574   2.6853   3.3449     100       0.91952      none
ss_27_low       ss       27       1.8    low      0.9826   1.2768   1.0401     100       0.33521      none
ss_27_high      ss       27       1.8    high     1.5826   1.9202   1.8477     100       0.59961      none
ss_125_low      ss       125      1.8    low      0.615    0.7688   0.4995     100       0.27504      none
ss_125_high     ss       125      1.8    high     1.0488   1.2432   1.2291     100       0.4804       none
ff_m40_low      ff       -40      1.8    low      1.9554   2.2963   2.8519     100       1.0548       none
ff_m40_high     ff       -40      1.8    high     2.4949   2.6204   4.5721     0         1.636        range_mv 0
ff_27_low       ff       27       1.8    low      1.3602   1.643    1.9233     100       0.72728      none
ff_27_high      ff       27       1.8    high     1.8786   2.1618   2.5956     100       1.1688       none
ff_125_low      ff       125      1.8    low      0.896    1.0638   1.0415     100       0.6068       none
ff_125_high     ff       125      1.8    high     1.2898   1.4755   1.5463     100       0.95381      none
sf_m40_low      sf       -40      1.8    low      0.988    1.2458   4.89       100       0.60429      none
sf_m40_high     sf       -40      1.8    high     1.5484   1.8318   4.3587     100       1.0954       none
sf_27_low       sf       27       1.8    low      0.9052   1.1324   2.0099     100       0.47537      none
sf_27_high      sf       27       1.8    high     1.3148   1.5579   2.5701     100       0.81398      none
sf_125_low      sf       125      1.8    low      0.6434   0.775    1.0839     100       0.41984      none
sf_125_high     sf       125      1.8    high     0.9694   1.123    1.9234     100       0.69367      none
fs_m40_low      fs       -40      1.8    low      2.3422   2.8414   1.9061     100       0.76081      none
fs_m40_high     fs       -40      1.8    high     3.3051   3.8248   2.8125     100       1.2385       none
fs_27_low       fs       27       1.8    low      1.4088   1.7776   0.7786     100       0.4835       none
fs_27_high      fs       27       1.8    high     2.1918   2.6029   1.6464     100       0.82182      none
fs_125_low      fs       125      1.8    low      0.8462   1.0386   0.104      100       0.40154      none
fs_125_high     fs       125      1.8    high     1.384    1.6234   0.8722     100       0.66524      none
ff_125_low_lv   ff       125      1.62   low      0.5696   0.7412   0.7447     100       0.24148      none
ff_125_high_lv  ff       125      1.62   high     1.0464   1.2958   0.4877     100       0.39768      none
ss_m40_low_lv   ss       -40      1.62   low      0.311    0.5896   2.5509     100       0.075736     none
ss_m40_high_lv  ss       -40      1.62   high     1.0224   1.6756   1.8405     100       0.19863      none
sf_m40_low_lv   sf       -40      1.62   low      0        0.0004   20         0         0.012473     gain_mv_per_mv 0.0004, nonlinearity_pct 20, range_mv 0
sf_m40_high_lv  sf       -40      1.62   high     0        0.0016   10         80        0.0021       gain_mv_per_mv 0.0016
==============  =======  =======  =====  =======  =======  =======  =========  ========  ===========  ======================================================

At 1.8 V every case meets every row but one: at ff, −40 °C with the
passives high the outputs fall by 1.636 V at the zero step, to 0.16 V,
below the 0.3 V clip level, so the range is 0 (1.206 V of discharge on
attempt 5). The least gain at 1.8 V is 0.769 mV/mV at ss, 125 °C with the
passives low. At 1.62 V, ss at −40 °C with the passives low now gives
0.590 mV/mV and meets the gain row, while sf at −40 °C still stops. With
40 ps input edges the sign-off corners agree with the sign-off run within
0.2%. The same cases with hci_front and hci_integrator extracted (a
configuration of seven cases, ``signoff sim`` on the netlist of ``tclsh
bench/study/extracted_part.tcl``) gave 1.435 V of discharge at ff, −40 °C,
passives high, within the range, but 0.483 mV/mV at ss, 125 °C, passives
low, below the gain row. These two misses started attempt 8. The run took
26 min with other simulations on the machine, 85 min of processor time for
its 42 sweeps.

Attempt 6: finger counts of hci_integrator
------------------------------------------

The hci_integrator layout draws its devices in rows of two fingers a slot,
and the device table takes the layout's counts, so that a comparison with
the extracted netlist shows the wiring and not a change of model bin. Cl is
drawn as two units a branch for the crossing scheme of its array, with the
same area as the single 19 µm unit of attempt 5.

=========  ======================  ============================  ================
device     attempt 5 (W/L in µm)   attempt 6 (W/L in µm)         finger width µm
=========  ======================  ============================  ================
Mp2        4/0.25                  4/0.25 in two fingers         4 → 2
Mn2        2/1                     2/1 in two fingers            2 → 1
Mn3        4/1 in two fingers      4/1 in four fingers           2 → 1
Mcl        0.5/0.15                0.84/0.15 in two fingers      0.42
Cl         19 × 19 µm              two units of 13.435 µm        361 µm² a branch
=========  ======================  ============================  ================

On the schematic the gain rose to 1.560 mV/mV at tt and 1.213 at ff_hot
(table above), 2.5 to 6% over attempt 5 at four corners and level at
ff_hot.
With both parts extracted ff_hot gave 0.590 mV/mV, which started attempt 7.

Attempt 5: finger counts of the layout
--------------------------------------

The hci_front layout draws the inverter under test, its stress pull-up and
the semi-inverter's NMOS in fingers, and the device table now gives these
devices the same finger counts.

=========  ========================  ========================  ================
device     attempt 4 (W/L in µm)     attempt 5 (W/L in µm)     finger width µm
=========  ========================  ========================  ================
Mn0, Mp0   4/0.15 in two fingers     4/0.15 in four fingers    2 → 1
Mpu        0.42/0.15                 0.84/0.15 in two fingers  0.42
Mn1        1/0.15                    1/0.15 in two fingers     1 → 0.5
=========  ========================  ========================  ================

The kit's BSIM4 models are binned by the width of one finger, so the 1 µm
fingers of Mn0 and Mp0 take their parameters from another bin than the
2 µm fingers of attempt 4. Magic extracts each finger of the layout as a
device of its own (w=1 for Mn0 and Mp0). With the same finger widths in the
schematic, a comparison of the schematic and the extracted netlist shows
the parasitics and not a change of bin.

Results at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures come from ``signoff run signoff/hci_sensor.toml`` on the
attempt 5 schematic, except the discharge, which is from run a5_schematic
of ``bench/study/variant.tcl``. That run has the sweep testbench on the same
netlist unchanged and gives the same gains to the printed digit.

=======  ==========  ==============  ===========  ==========  ===========
corner   gain mV/mV  nonlinearity %  discharge V  attempt 4   attempt 4
                                                  gain        discharge V
=======  ==========  ==============  ===========  ==========  ===========
tt       1.4976      1.79            0.474        1.399       0.528
ss_cold  1.7422      2.13            0.413        1.621       0.467
ff_hot   1.2146      1.47            0.678        1.108       0.732
sf_cold  1.2568      4.00            0.485        1.069       0.521
fs_hot   1.2982      0.44            0.457        1.294       0.514
=======  ==========  ==============  ===========  ==========  ===========

The gain rises by 0.3% at fs_hot to 18% at sf_cold, while the common
discharge falls by 7 to 12%, so the reading at 50 mV is a larger share of a
smaller discharge. The least gain is now 1.215 mV/mV at ff_hot. The range is
100 mV and the zero-stress reading 0.00 mV at every corner, as before. Over
the 40 mismatch samples at tt the gain spreads by 5.5% of its mean and the
zero-stress reading by 69.5 mV σ, and OUT_R moves between the two steps of
a sample by at most 0.71 mV. The block draws 79.2 µA during the pulses at
tt and 86.3 nA in sleep at ff_hot.

Three variant runs at sf_cold each set one group of devices back to its
attempt 4 fingers (``tclsh bench/study/variant.tcl NAME CHANGES sf_cold``).

==============  =============================  ==============
run             change                         gain mV/mV
==============  =============================  ==============
attempt 5       none (sign-off run)            1.2568
a5_nf_old_mn0   ``Mn0 {nf 2} Mp0 {nf 2}``      1.0706
a5_nf_old_mn1   ``Mn1 {nf 1}``                 1.2572
a5_old_mpu      ``Mpu {W 0.42 nf 1}``          1.2570
==============  =============================  ==============

The rise comes from Mn0 and Mp0 alone. With their old two fingers the gain
is within 0.2% of attempt 4 (1.069 mV/mV), and Mn1 and Mpu move it by less
than 0.05%. The sections below keep the figures of their own attempts and
were not run again for attempt 5, among them the run times of attempt 4.

Run time
~~~~~~~~

The sweep of run a5_schematic took 114 to 126 s a corner with one ngspice
thread a run and four runs at a time (``tclsh bench/study/variant.tcl
a5_schematic ""``), and the same sweep with hci_front extracted 186 to 210
s (``tclsh bench/study/extracted_part.tcl hci_front``). Three of the four
schematic faults now run the sweep at all five corners on one core each,
613 to 640 s apiece, divider_on takes 55 s, and the layout fault r1_short
runs one LVS in about 1 s. On this 8-core machine ``bash .ci/run`` on a clean clone took 15
minutes 13 s, with 58 minutes 4 s of processor time in all, so it needs at
least 29 minutes on two cores.

Crossings of attempt 5
~~~~~~~~~~~~~~~~~~~~~~

``tclsh bench/study/crossing.tcl run`` runs the sweep testbench through
``signoff sim --schematic`` at the crossings of the specification's ranges:
tt, ss, ff, sf and fs at −40, 27 and 125 °C with the resistors and
capacitors both low and both high, the five sign-off corners with 40 ps
input edges in place of 300 ps, and ff at 125 °C and ss and sf at −40 °C at
1.62 V, each with the passives low and high. The typical corner with nominal
passives runs with them, as the reference. The script writes the table to
``build/study/crossing/crossing.md`` and marks every row missed, and every
case at 1.8 V below the room that the layout needs. The table below is
from ``tclsh bench/study/crossing.tcl run 4`` on the attempt 5 schematic,
with the gains of the same command on attempts 3 and 4 beside it (attempt 3
before the change of Cl). The other columns are of attempt 5. The
zero-stress reading, order change, start change and read droop stay within
0.01 mV in every case of all three attempts, and the range is 100 mV, the
end of the sweep, in every case that works.

==============  =======  =======  =====  =======  =======  =======  =======  =========  ========  ===========  =========================
case            process  temp °C  VDD V  R and C  gain a3  gain a4  gain a5  nonlin. %  range mV  discharge V  rows missed (a5)
==============  =======  =======  =====  =======  =======  =======  =======  =========  ========  ===========  =========================
tt              tt       27       1.8    nominal  1.0734   1.399    1.4976   1.7922     100       0.4737       none
tt_m40_low      tt       -40      1.8    low      1.2594   1.636    1.795    2.3844     100       0.5057       none
tt_m40_high     tt       -40      1.8    high     1.6504   2.1423   2.4339   3.1993     100       0.89807      none
tt_27_low       tt       27       1.8    low      0.8804   1.1468   1.1938   0.9951     100       0.33607      none
tt_27_high      tt       27       1.8    high     1.2394   1.6178   1.769    2.0577     100       0.62039      none
tt_125_low      tt       125      1.8    low      0.59     0.7706   0.7744   0.5114     100       0.29999      none
tt_125_high     tt       125      1.8    high     0.875    1.1448   1.2006   1.3193     100       0.53512      none
ss_m40_low      ss       -40      1.8    low      1.125    1.464    1.5604   1.92       100       0.33877      none
ss_m40_high     ss       -40      1.8    high     1.554    2.0258   2.2574   3.0814     100       0.64637      none
ss_27_low       ss       27       1.8    low      0.7574   0.989    0.9826   0.5455     100       0.21399      none
ss_27_high      ss       27       1.8    high     1.149    1.5038   1.5826   1.6024     100       0.42838      none
ss_125_low      ss       125      1.8    low      0.4946   0.6466   0.615    0.2927     100       0.18893      none
ss_125_high     ss       125      1.8    high     0.7934   1.0408   1.0488   1.0221     100       0.36272      none
ff_m40_low      ff       -40      1.8    low      1.327    1.719    1.9554   2.692      100       0.71572      none
ff_m40_high     ff       -40      1.8    high     1.6566   2.1287   2.4949   2.9677     100       1.2062       none
ff_27_low       ff       27       1.8    low      0.957    1.2444   1.3602   1.6674     100       0.50031      none
ff_27_high      ff       27       1.8    high     1.2708   1.6518   1.8786   2.3837     100       0.86847      none
ff_125_low      ff       125      1.8    low      0.6522   0.8498   0.896    0.9821     100       0.4413       none
ff_125_high     ff       125      1.8    high     0.9014   1.1756   1.2898   1.4979     100       0.74077      none
sf_m40_low      sf       -40      1.8    low      0.6294   0.819    0.988    4.5344     100       0.37776      none
sf_m40_high     sf       -40      1.8    high     0.9936   1.293    1.5484   4.2134     100       0.76688      none
sf_27_low       sf       27       1.8    low      0.6446   0.8404   0.9052   1.7322     100       0.3165       none
sf_27_high      sf       27       1.8    high     0.9052   1.1826   1.3148   2.4277     100       0.59309      none
sf_125_low      sf       125      1.8    low      0.4772   0.6236   0.6434   0.8952     100       0.30258      none
sf_125_high     sf       125      1.8    high     0.694    0.9078   0.9694   1.8197     100       0.5375       none
fs_m40_low      fs       -40      1.8    low      1.7002   2.2082   2.3422   1.6344     100       0.50214      none
fs_m40_high     fs       -40      1.8    high     2.2924   2.9746   3.3051   2.524      100       0.89253      none
fs_27_low       fs       27       1.8    low      1.0852   1.4148   1.4088   0.3066     100       0.31878      none
fs_27_high      fs       27       1.8    high     1.5894   2.0754   2.1918   1.3925     100       0.59705      none
fs_125_low      fs       125      1.8    low      0.679    0.8868   0.8462   0.1324     100       0.28155      none
fs_125_high     fs       125      1.8    high     1.0448   1.3678   1.384    0.7081     100       0.50655      none
ff_125_low_lv   ff       125      1.62   low      0.4674   0.6118   0.5696   0.9059     100       0.15429      none
ff_125_high_lv  ff       125      1.62   high     0.7982   1.0474   1.0464   0.2255     100       0.28276      none
ss_m40_low_lv   ss       -40      1.62   low      0.2596   0.3406   0.311    3.3441     100       0.022451     gain
ss_m40_high_lv  ss       -40      1.62   high     0.8272   1.0878   1.0224   3.2238     100       0.098198     none
sf_m40_low_lv   sf       -40      1.62   low      0        0.0002   0        100        0         -0.007097    gain, nonlinearity, range
sf_m40_high_lv  sf       -40      1.62   high     0        0.0002   0        100        0         -0.006938    gain, nonlinearity, range
==============  =======  =======  =====  =======  =======  =======  =======  =========  ========  ===========  =========================

With 40 ps edges at the sign-off corners:

=======  =======  =======  =======  =========  ========  ===========  ================
corner   gain a3  gain a4  gain a5  nonlin. %  range mV  discharge V  rows missed (a5)
=======  =======  =======  =======  =========  ========  ===========  ================
tt       1.0748   1.4026   1.4974   1.6669     100       0.47338      none
ss_cold  1.2398   1.6216   1.743    2.1343     100       0.41251      none
ff_hot   0.8574   1.1134   1.2156   1.4676     100       0.67758      none
sf_cold  0.8182   1.0696   1.2574   4.0751     100       0.48419      none
fs_hot   0.9936   1.2942   1.3002   0.5476     100       0.45725      none
=======  =======  =======  =======  =========  ========  ===========  ================

Every case at 1.8 V meets every row and the room of the layout, and the
least gain is 0.615 mV/mV at ss, 125 °C, passives low. Against attempt 4
the gain rises in most cases, by up to 21% at sf, −40 °C, but falls in the
hot and typical-temperature cases of ss and fs with the passives low, by up
to 5% (ss, 125 °C), and in all four working cases at 1.62 V, by up to 9%
(ss, −40 °C, passives low). The fast edges move the gain by at most 0.15%
against the sign-off run, so the inverter under test stays drive-limited at
300 ps.

Three cases at 1.62 V miss rows:

- ss at −40 °C, passives low: the gain is 0.311 mV/mV (0.341 in attempt 4),
  with only 22 mV of common discharge.
- sf at −40 °C, passives low and high: the block stops working, with a gain
  of 0 mV/mV to the printed digit and no discharge. On attempt 4 a probe
  run of the zero step showed the gate of Mn0 reaching only 0.77 V of the
  1.0 V drive level within a pulse, because the slow PMOS of the last driver
  stage has little overdrive on V_TL. A last stage of twice the width
  (trial a4 Mmo_p 2 µm, on attempt 4) gave 0.0014 and 0.152 mV/mV, so the
  driver is not the only limit there.

Every corner of the specification is at 1.8 V, so no sign-off row fails,
but these cases are unmet. One sizing trial was run on them, on attempt 4
(a4 Mmo_p 2 µm, 0.384 mV/mV at ss, −40 °C, passives low), and did not mend
them, and no other was tried. They are listed in ``signoff/pending`` with
the figures of attempt 5.

The run took 1443 s with four simulations at a time, on an 8-core machine
that carried other simulations as well. Its 42 sweep runs take 93 to 147 s
each, 5190 s of one core together.

Attempt 4: room for the layout
------------------------------

The layout will add wiring capacitance, and the capacitance budget
(``doc/capacitance_budget.rst``) shares half of the gain margin among the
inner nets. Before any part is drawn, we want the schematic to keep at least
0.6 mV/mV at every sign-off corner and at least 0.55 mV/mV at every crossing
at 1.8 V, with every other row met. Attempt 3 held the first (least
0.818 mV/mV at sf_cold) but not the second. At 125 °C with the resistors and
capacitors both low it gave 0.495 mV/mV at ss and 0.477 mV/mV at sf, below
the gain row itself (section Crossings of attempt 5).

In the crossing run of attempt 3 (section Crossings of attempt 5), the reading at 50 mV,
taken as a share of the common discharge, is largest exactly where these
cases are weak, about 15% at ss, 125 °C, passives low, against 8% at ff,
−40 °C, passives high. What these cases lack is common discharge (0.17 to
0.25 V). The most discharge of any case at 1.8 V in that run is 0.98 V (ff,
−40 °C, passives high), which leaves OUT_R at 0.82 V, well above the 0.3 V clip level. So the
whole discharge can be scaled up by about 1.3 without clipping, and the
gain scales with it.

Cl was therefore cut from 22.21 to 19 µm a side, from 1.00 to 0.73 pF at
tt. With the 100 fF load and the drains on each output, the output
capacitance falls from 1.100 to 0.833 pF at tt (``c_out_ff`` of
``model/kit_values.txt`` before and after), so we expected the gain and the
discharge to rise by a factor of 1.32. The sign-off run gives 1.30 at tt and
1.31 at sf_cold, and the crossing run 1.28 at ff, −40 °C, passives high,
the case with the most discharge. We take the shortfall there to be Mn3's
current falling at the lowest output voltages, which was not run
separately. A smaller Cl also shortens the precharge (R_on·Cl) and the area
of the Cl array. It raises the offset spread in mV by the same factor, but not in
threshold shift, since the gain rises alike.

===============  =========================  ======================  ========================  ======
run              change                     least gain, sign-off    least gain, 1.8 V         taken
                                            corners (mV/mV)         crossings (mV/mV)
===============  =========================  ======================  ========================  ======
attempt 3        none                       0.818 (sf_cold)         0.477 (sf, 125 °C, low)
a4 Cl 19 µm      ``Cl_@`` 19 × 19 µm        1.069 (sf_cold)         0.624 (sf, 125 °C, low)   yes
a4 Mmo_p 2 µm    Cl 19 µm and ``Mmo_p_@``   1.198 (sf_cold)         not run                   no
                 2/0.15 µm (2)
===============  =========================  ======================  ========================  ======

The first trial was run in a copy of the project with the device table
changed, by ``tclsh bench/study/crossing.tcl run 4 "ss_125_low sf_125_low
ff_m40_high ff_125_low_lv ss_m40_low_lv sf_m40_low_lv"`` and ``signoff sim
signoff/hci_sensor.toml sweep --schematic``, and then taken into the table
and run whole (below). The second trial widened the last-stage PMOS of the
measurement drivers, to see whether it mends the cold cases at 1.62 V
(section Crossings of attempt 5). At sf_cold it raised the gain by 12%, but it left the
block dead at sf, −40 °C, 1.62 V (0.0014 and 0.152 mV/mV with the passives
low and high) and 0.384 mV/mV at ss, −40 °C, 1.62 V, passives low
(``tclsh bench/study/crossing.tcl run 4 "ss_m40_low_lv sf_m40_low_lv
sf_m40_high_lv"`` in the same copy), and raised the sleep current at ff_hot from 86.9 to 559.6 nA
(``signoff sim signoff/hci_sensor.toml supply --schematic --corner ff_hot``
in the same copy), so it was not taken.

Results at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures come from ``signoff run signoff/hci_sensor.toml`` on the
attempt 4 schematic, which ``make check`` runs.

=======  ======  ===========  =============  ==========  ==============  ========  ==========
corner   V_TL V  discharge V  VDDS droop mV  gain mV/mV  nonlinearity %  range mV  attempt 3
                                                                                   gain
=======  ======  ===========  =============  ==========  ==============  ========  ==========
tt       1.187   0.528        5.3            1.399       1.99            100       1.073
ss_cold  1.185   0.467        5.1            1.621       2.75            100       1.239
ff_hot   1.187   0.732        5.7            1.108       1.66            100       0.853
sf_cold  1.163   0.521        5.3            1.069       4.54            100       0.818
fs_hot   1.188   0.514        4.8            1.294       1.03            100       0.994
=======  ======  ===========  =============  ==========  ==============  ========  ==========

The zero-stress reading is 0.00 mV from all four start states at every
corner, and the order change, start change and read droop are 0.00, 0.00
and 0.01 mV. Over the 40 mismatch samples at tt the gain is 1.387 mV/mV
with a spread of 5.2% of its mean, the zero-stress reading spreads by
72.7 mV σ (55.8 mV in attempt 3, 52 mV of threshold shift in both), V_TL
by 4.05 mV σ, and OUT_R moves between the two steps of a sample by at most
0.85 mV. The supply currents are those of attempt 3 except in wake, where
the smaller Cl draws 33.3 µA at tt instead of 35.5 µA. All four faults of
the configuration are still caught. The weak-precharge fault now gives at
most ±7.58 mV at sf_cold, against ±63.3 mV with the larger Cl, because the
residual of the precharge falls with R_on·Cl.

Run time
~~~~~~~~

Each corner's sweep was timed on the attempt 4 schematic with ``taskset -c
N signoff sim signoff/hci_sensor.toml sweep --schematic --corner CORNER -j
1``, the five corners at once, each pinned to its own core of an otherwise
idle 8-core machine.

=======  ==========
corner   one core s
=======  ==========
tt       111.6
ss_cold  113.1
ff_hot   105.1
sf_cold  114.2
fs_hot   108.0
sum      552.0
=======  ==========

That is about 110 s a corner against the 121 s timed for tt in attempt 3,
so the change of Cl costs no time. With the mismatch (640 s) and supply
(160 s) figures of attempt 3, the hci_sensor sign-off with its four faults
needs 25 sweep runs, about 2760 s, and about 3560 s of one core in all, or
30 minutes on two cores. The part netlists that ``make`` now writes take
under a second. On this 8-core machine ``signoff run
signoff/hci_sensor.toml`` took 8 minutes 58 s, with 330 s for the faults.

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
- The PMOS of the drivers' transfer gate, Mmt_p, is 1/0.5 µm instead of
  0.5/0.15 µm. Outside measurement it has 1.8 V across it, and at the short
  length it leaked 23 nA per branch at ff_hot (trial a4_mmt_long below).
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
tt       1.187   0.403        5.3            1.073       2.05            100
ss_cold  1.185   0.356        5.1            1.239       2.80            100
ff_hot   1.187   0.561        5.7            0.853       1.63            100
sf_cold  1.163   0.397        5.3            0.818       4.52            100
fs_hot   1.188   0.393        4.8            0.994       1.07            100
=======  ======  ===========  =============  ==========  ==============  ========

V_TL is read at 960 ns, during the pulses, and the discharge is VDD − OUT_R
at the first reading of the zero step. The least gain is 0.818 mV/mV at
sf_cold, 64% above the floor of 0.5 mV/mV, so the target of 20% above the
floor is met at every corner. The range is the end of the sweep. The
zero-stress readings of the four start states are below, in mV. A sleep start
has the bias nodes, V_TL and VDDS at their sleep values, a measure start at
the values that the first run measured 65 ns before the first edge.

=======  ============  ============  ==============  ==============  ==============
corner   sleep, s_low  sleep, r_low  measure, s_low  measure, r_low  read droop mV
=======  ============  ============  ==============  ==============  ==============
tt       0.00          0.00          0.00            0.00            0.01
ss_cold  0.00          0.00          0.00            0.00            0.01
ff_hot   0.00          0.00          0.00            0.00            0.01
sf_cold  0.00          0.00          0.00            0.00            0.01
fs_hot   0.00          0.00          0.00            0.00            0.01
=======  ============  ============  ==============  ==============  ==============

The testbench prints the outputs to 10 µV, so 0.00 means below that. The
branches are identical in the schematic, so these readings test the
sequence (precharge from a full swing, settling of the bias), not matching.

Trials
~~~~~~

Four trials were run on variants of the schematic netlist by ``tclsh
bench/study/variant.tcl NAME CHANGES``, which changes the named devices in
both branches and runs the same testbench. The gains are in mV/mV. The first
three were run on the design before Mmt_p was lengthened, and the fourth is
that change. All four came before the integrator mirror was lengthened
(section "Mismatch").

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
a4_mmt_long       ``Mmt_p {W 1 L 0.5}``           every gain within 0.15% of the design before it,
                                                  0.5 µA more VDD current during the pulses, and
                                                  47 nA less in sleep at ff_hot; taken into the design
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

In a4_mmt_long the transfer gate's PMOS is lengthened. Outside measurement
pg sits at VDD and xa at VSS, so Mmt_p has the full supply across it. At
0.5/0.15 µm it leaked 23 nA a branch at ff_hot, the current of the hold
switch Mmh_p that feeds it, from ``bench/study/leakage.spice`` run by
``signoff sim`` at ff_hot on a netlist with Mmt_p set back to 0.5/0.15 µm.
That run puts the block's sleep current at 133.7 nA, against 86.9 nA with
the longer device. The leakage also pulled pg 0.3 mV below VDD
against the small hold switch, which the stress study saw as a gate-source
voltage of −0.3 mV on Mmo_p. The transfer gate's PMOS
only passes the rising edge of pg, which turns the last stage's PMOS off at
the end of each pulse, so the longer device does not touch the measured
edge.

Mismatch
~~~~~~~~

The mismatch testbench ``bench/tb_mismatch.sch`` runs the sequence of the
sweep twice in one ngspice run, with Vage at 0 and at 50 mV, from sleep with
OUT_S low. ``signoff`` runs it for 40 fixed-seed samples at tt, and each
sample keeps its devices across ``alterparam`` and ``reset``. The shift acts
on the stressed branch only, so OUT_R must come out the same at both steps.
That change is printed as ``ref_change_mv`` and held by the project's row
same_devices to at most 2 mV. Over the 40 samples it is at most 0.64 mV,
against a spread of OUT_R between samples of 43.5 mV σ, so a sample drawn
again between the steps would fail the row.

===========================  ==============  ==========  ==========  ==============
figure                       mean            σ           hand σ      row
===========================  ==============  ==========  ==========  ==============
gain                         1.062 mV/mV     5.23% of    5.43% of    at most 10%
                                             the mean    the mean
zero-stress reading          22.7 mV         55.8 mV     50.4 mV     at most 10 mV
                                                                     (stretch)
V_TL during the pulses       1186.7 mV       4.05 mV     4.64 mV     at most 5 mV
                                                                     (own, stretch)
read droop, largest sample   0.01 mV                                 at most 0.2 mV
===========================  ==============  ==========  ==========  ==============

The sample figures come from ``signoff run signoff/hci_sensor.toml``. The two
branches are drawn alike, so the expected mean of the zero-stress reading is
0. The 22.7 mV of these 40 samples is 2.6 standard errors (8.8 mV) from it.

The hand estimates use the kit's mismatch laws of the architecture's
"Sensing budget" for the FETs, 3.47% µm/√(W·L) for a res_high_po_0p35 strip
body and 2.8% µm/√(W·L) for a MiM unit, as written in the kit's model files.
For V_TL they are combined by hand. The divider of three equal 100 µm strips
gives VDD/9·√6·σ_R = 2.87 mV, the OTA's nfet_01v8 input pair of 4/1 µm
2.61 mV, and its pfet_01v8 load of 4/1 µm 2.54 mV referred to the input by
gm_p/gm_n = 0.613 at its operating point in wake. For the gain and the
offset, each device of the stressed branch is moved by one σ of its own law
in a copy of the netlist, a FET by a source in series with its gate, a
resistor by its length and a MiM unit by its width. The mismatch testbench
is run on each copy at tt, and the changes are summed as squares. The
reference branch's devices add the same sum again to the offset and nothing
to the gain, and the shared Mrep and Mo1 (moved by the hand σ of V_TL) add to
the gain only. ``tclsh bench/study/spread.tcl run`` makes these figures in
117 s on four cores.

==========  ==========  ======================  =============
device      σ           zero-stress change mV   gain change %
==========  ==========  ======================  =============
Mp2_s       5.86 mV     +21.1                   −2.5
Mn2_s       2.80 mV     −19.7                   +2.9
R1_s        2.03%       −13.5                   +2.0
Mn3_s       1.84 mV     +12.8                   −2.1
Mn0_s       6.89 mV     +6.9                    +2.1
Csemi_s     0.93%       −5.1                    +0.3
Mp1_s       5.35 mV     +3.0                    −0.7
Mn1_s       20.4 mV     +2.3                    +1.1
Mo1 (V_TL)  4.64 mV     0                       +1.0
others                  below 1.2 each          below 0.3 each
==========  ==========  ======================  =============

The hand figures fall within 15% of the samples (a factor of 0.90 for the
offset, 1.04 for the gain and 1.15 for V_TL). A σ from 40 samples carries
about 11% of sampling error, so the estimate and the samples agree, and a
factor of 2 in either would show.

The gain spread meets its row with room. The offset spread is more than five
times the stretch row, and Mn0 takes only a small part of it. Mn0 was sized
against its own offset in review item R5 and moves the reading by 6.9 mV for
one σ. Mp2, the integrator mirror and R1 take most of it, because each of
them scales the common discharge of about 0.4 V, and a 1% mismatch of one
branch's discharge moves the reading by 4 mV. Two trials enlarged those
devices at the same W/L. Each was run with ``tclsh bench/study/variant.tcl
NAME CHANGES`` for the sweep and again with ``tt mismatch`` appended for the
40 samples, on the design before the mirror change. These runs were named
before attempt 4 existed, and their prefix a4 does not refer to it.

=================  =========================================  ==================  ===========  ==========
run                change                                     least gain mV/mV    gain σ/μ     offset σ mV
=================  =========================================  ==================  ===========  ==========
before             Mn2 1/0.5, Mn3 2/0.5 (2), Mp2 4/0.25       0.770 (sf_cold)     0.054        71.7
a4_mirror_big      ``Mn2 {W 2 L 1} Mn3 {W 4 L 1}``,           0.377 (sf_cold)     0.086        23.9
                   ``Mp2 {W 8 L 0.5} Mrep {W 800 L 0.5}``
a4_mirror          ``Mn2 {W 2 L 1} Mn3 {W 4 L 1}``            0.818 (sf_cold)     0.052        55.7
=================  =========================================  ==================  ===========  ==========

In a4_mirror_big the larger Mp2 adds about 25 fF to its gate, and Cc
(50 fF) then couples much less of the dip onto it. The common discharge
falls to 0.08 V at ss_cold and the gain below its floor at every corner,
so Mp2 stays at 4/0.25 µm. A larger Mp2 would need a larger Cc,
whose bottom plate loads n1. The mirror alone (a4_mirror) costs nothing. The
gain rises by 6 to 8% at every corner and the offset spread falls by a fifth, so
Mn2 and Mn3 are now drawn at L = 1 µm in the design, and every figure of this
section and of the sections above is of that design.

So the offset spread is not closed at schematic stage, and the stretch row
stays unmet. Halving it again would take Mp2 and R1 at four times their area
with Cc grown to match, which is a change of the sensing chain and not of
its sizing. Readings of the block must be taken against a first reading of
the same sensor before stress, which removes the offset of each part. The
block's document says so.

Supply current
~~~~~~~~~~~~~~

The supply testbench ``bench/tb_supply.sch`` counts the current of the
block's VDD pin only, with every input driven by its own source. Sleep is the
operating point before the transient, which starts from it. The transient
then runs 10 periods of a 50 MHz stress clock on IN_SN and PU_B, sleep again,
park, wake with the precharge, the 24 pulses at 50 MHz and the hold time of
read. Each other mode is the mean current over a window of that mode: the
last 5 stress periods, the last 100 ns of park, the whole of wake, the 24
pulses, and the second half of the hold time, after V_TL has been tied back
to VDD.

=======  ==========  =========  =========  =========  ==========  =========
corner   stress µA   sleep nA   park nA    wake µA    measure µA  read nA
=======  ==========  =========  =========  =========  ==========  =========
tt       22.3        0.26       0.26       35.5       79.4        0.72
ss_cold  21.6        0.09       0.09       41.6       90.1        0.49
ff_hot   21.3        86.9       86.9       32.0       72.6        87.4
sf_cold  20.2        0.09       0.09       41.3       90.2        0.39
fs_hot   21.1        82.6       82.6       31.3       71.1        83.3
=======  ==========  =========  =========  =========  ==========  =========

All figures are from ``signoff run signoff/hci_sensor.toml``. The row
idd_measure holds the measure column at tt to 100 µA, and the stretch row
idd_sleep holds the sleep column to 100 nA at every corner. The project's
rows idd_park and idd_read hold park and read to 1 µA at every corner, so
that a bias, a level generator or a driver left on outside measurement
fails. The planted fault divider_on ties the divider switch on and is caught
by idd_park.

The measure current checks by hand at tt. The bias diode Mb0 carries 6.1 µA
(200.8 kΩ of Rbias with 0.6 V across Mb0), the OTA's tail 12.1 µA, the
replica sink 1.5 µA and the divider 5.4 µA, 25 µA in all. Each branch
charges inv, about 253 fF with the gates of the semi-inverter, by 1.8 V at
50 MHz, which is 22.8 µA a branch. That gives about 71 µA against 79.4 µA
simulated, and the rest is the drivers, the pulses through R1 and the
shoot-through of the inverters under test. In stress only inv_s toggles,
which gives the same 22.8 µA against 22.3 µA simulated.

Park and sleep draw the same current because the same devices leak in both.
The sleep current was split by device with ``signoff sim
bench/study/leakage.toml leakage --schematic --corner ff_hot``, which prints
the channel current of every FET with its source on VDD.

==================================================  ==========  ==========
path                                                ff_hot nA   fs_hot nA
==================================================  ==========  ==========
Mtie into V_TL, out through the two Mmo_p           83.8        81.7
stress pull-ups into inv, out through the two Mn0   1.8         0.3
every other FET on VDD, and the divider             0.9         0.2
rest (wells and junctions)                          0.35        0.35
total                                               86.9        82.6
==================================================  ==========  ==========

Mmo_p is held at the minimum length by the gain at sf_cold (trial
a3_mmo_l02), and with V_TL tied to VDD and DRV at VSS it has the whole supply
across it, so it sets the sleep current. The header (400/0.5 µm) and Mpcharg
(6/0.5 µm) leak less than 0.01 nA each. The sleep row is met with 13% to
spare at ff_hot.

Stress study
~~~~~~~~~~~~

The sensor reads the shift of Mn0_s only while the PMOS devices that shape
its edges stay unaged. In stress and sleep, where the block spends its life,
no signal-path PMOS (Mp0, Mp1 and Mp2 of both branches) and no PMOS of the
measurement drivers' edge path (Mma_p, Mmt_p and Mmo_p) may see a
gate-source voltage below 0 V. In park, wake, measure and read, Mp0 and the
driver PMOS are on by design, so those modes are printed and not judged.

``tclsh bench/study/stress.tcl run`` takes an operating point of the
schematic netlist in every mode at the five corners, with the pins at the
levels of the mode table. Stress and measure get one point for each clock
level. DRV_S and DRV_R are joined to G_S and G_R, and each output carries the
port load. The voltages of every FET are worked out from the node voltages
and the netlist. The source of a PMOS is its higher diffusion and that of an
NMOS its lower, so a device is judged by what it sees (in stress, Mmt_p_s
has pg_s at VDD above its drawn source xa_s). The check fails on any judged
PMOS below 0 V as printed, to 0.1 mV, and ``tclsh bench/study/stress.tcl
check TABLE`` checks a stored table. The run takes 14 s on one core.

==============  ======  ======================  ===============================
mode            judged  worst PMOS Vgs V        worst signal or driver PMOS V
==============  ======  ======================  ===============================
stress_high     yes     −1.80 (Mmc_p1, Mtie)    0.0000
stress_low      yes     −1.80 (Mpu_s, Mpu_r)    0.0000
sleep           yes     −1.80 (Mpu_s, Mpu_r)    0.0000
park            no      −1.80                   −1.80 (Mp0)
wake            no      −1.80 (Men_p, Mhdr)     −1.80 (Mp0, Mma_p, Mmt_p)
wake_precharge  no      −1.80 (Mpcharg)         −1.80 (Mp0, Mma_p, Mmt_p)
measure_high    no      −1.80 (Men_p, Mhdr)     −1.80 (Mp1)
measure_low     no      −1.80 (Men_p, Mhdr)     −1.80 (Mp0, Mma_p, Mmt_p)
read            no      −1.80                   −1.80 (Mp0)
==============  ======  ======================  ===============================

The check passes at every corner. Every judged PMOS sits at 0 V, to 0.1 mV,
in stress and sleep. The hold PMOS Mmh_p_s and Mmh_p_r keep the gate of the
drivers' last stage at VDD outside measurement, so they are on, at −1.80 V,
in stress, sleep, park and read. They are off during measurement, so their
wear cannot move the gate edge, and they are printed but not judged. These
other PMOS are below 0 V in stress or sleep, none of them on the edge path:

======================================  =================  ==============
device                                  group              Vgs V
======================================  =================  ==============
Mpu_s, Mpu_r                            stress pull-up     −1.80
Msa_p1, Msb_p1, Msb_p2, Mso_p_s         stress driver      −1.80
Mtie                                    V_TL tie           −1.80
Mmc_p1                                  mirror clamp gate  −1.80
Mo3, Mo4                                V_TL buffer        −0.32 to −0.53
======================================  =================  ==============

Mo3 and Mo4 sit below their threshold because the buffer's diode node floats
while its tail is off. Both see the same voltage, so their wear is common
to the mirror. In the operating points the 1 nA load pulls the floating
outputs 0.12 to 0.35 V below VSS, which touches only Mpcharg and Mn3.

The operating points miss the edges, so the study also runs 10 stress-clock
periods of 20 ns from sleep at tt, which is printed and not judged.

=======  =============  ======================  =========================
device   worst Vgs V    below 0 V, ns a period  below −0.1 V, ns a period
=======  =============  ======================  =========================
Mp2_s    −0.283         2.84                    0.42
Mmo_p_s  −0.084         0.55                    0
Mp2_r    −0.023         12.3                    0
others   −0.007 or up   up to 10.2              0
=======  =============  ======================  =========================

On the attempt 9 schematic, with the well of Mmo_p on V_TL, the same run
gives:

=======  =============  ======================  =========================
device   worst Vgs V    below 0 V, ns a period  below −0.1 V, ns a period
=======  =============  ======================  =========================
Mp2_s    −0.281         6.05                    0.44
Mmo_p_s  −0.129         6.39                    0.03
Mp2_r    −0.020         12.45                   0
Mma_p_r  −0.023         10.31                   0
others   −0.006 or up   up to 12.6              0
=======  =============  ======================  =========================

The operating points still put every judged PMOS at 0 V in stress and
sleep. In the transient Mmo_p_s reaches −0.129 V for 0.03 ns a period, and
Mmo_p_r stays within 1.1 mV of 0 V but below it for 6.5 ns a period; why
the time below 0 V grew with the well on V_TL was not traced.

On each rising clock edge inv_s falls, and the gate capacitance of Mp1_s
pulls n1_s down to −0.32 V while VDDS is clamped. Cc carries the dip onto
g2_s, which reaches −0.28 V with both diffusions of Mp2_s near 0 V, for
about 0.4 ns in every period. On the falling clock edge DRV_S overshoots VDD
by 84 mV, and Mmo_p_s, whose source is then DRV_S, sees −84 mV for about
0.5 ns. Both stay well below the threshold and last a few percent of each
period.

Selectivity
~~~~~~~~~~~

The reading should follow the threshold of Mn0_s and nothing else.
``tclsh bench/study/selectivity.tcl`` gives each device in turn a source in
series with its gate, in a copy of the schematic netlist, as the testbenches
age Mn0_s with Vage. The source is poled so that the device gets weaker (an
NMOS gate sees its net minus the shift, a PMOS gate its net plus the shift).
Each copy runs the sweep testbench's sequence at tt with Vage at 0, from
sleep with OUT_S low, with the shift at 0, 20 and 50 mV. Mn0_s was run the
same way as the reference. The study takes 155 s on one core, running one
simulation at a time on an otherwise idle machine.

==========  ====================================  ==============  ========  ===========  =========
device      role                                  change at       mV/mV     shift for    share of
                                                  50 mV, mV                 2 mV, mV     Mn0_s
==========  ====================================  ==============  ========  ===========  =========
Mn0_s       inverter under test, stressed         53.59           1.072     2            100%
Mp0_s       inverter PMOS, stressed               −0.05           −0.001    over 1000    −0.1%
Mp0_r       inverter PMOS, reference              0.05            0.001     over 1000    0.1%
Mn1_s       semi-inverter NMOS, stressed          5.03            0.101     20           9.4%
Mn1_r       semi-inverter NMOS, reference         −5.03           −0.101    20           −9.4%
Mmo_p_s     last-stage PMOS of the S driver       3.20            0.064     31           6.0%
==========  ====================================  ==============  ========  ===========  =========

The inverter PMOS hardly matters. A 50 mV shift on Mp0_s or Mp0_r moves the
reading by 0.05 mV, equal and opposite in the two branches, so no plausible
PMOS shift reaches the 2 mV zero-stress limit. Mn1 is the most sensitive
device after Mn0_s. A 20 mV shift on either branch moves the reading by the
whole zero-stress limit, because a weaker Mn1 draws less current through R1
on both edges. The drivers' last-stage PMOS slows the rise of G_S when it
weakens, so it reads as ageing at 6% of the gain. Neither effect is linear
over 50 mV. Over the first 20 mV, Mn1 gives 0.112 mV/mV and Mmo_p_s
0.050 mV/mV. These shifts only matter if the devices age. The stress study shows
that Mmo_p sees no negative gate-source voltage in stress or sleep. Mn1
carries no current in stress, because VDDS is clamped, but its gate is at VDD
for half of each stress period in the stressed branch and for all of it in
the reference branch.

The method was checked two ways. The Mn0_s row gives 1.072 mV/mV against
1.073 mV/mV from the sweep testbench on the same netlist, which confirms the
source and its sign for an NMOS. For a PMOS, Mmo_p_s was instead made
stronger by widening it from 1 to 1.2 µm, which at full gate drive carries
the current of the 1 µm device with its gate 50 mV lower. The wider device
moves the reading by −3.10 mV, against −2.21 mV for a 50 mV shift down and
+3.20 mV for a shift up, a ratio of 1.40. The study fails its own check when the two differ
by more than 1.5 times either way or a sign is wrong.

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

Each bench was then timed through ``signoff sim ... -j 1`` pinned to one
core, with the three benches on three cores of the same machine at once.

=========  ===================  ==================  ======================  ============
bench      one run              one core s per run  runs in the sign-off    one core s
=========  ===================  ==================  ======================  ============
sweep      one corner (tt)      121                 25                      3030
mismatch   one sample           16                  40                      640
supply     one corner           10.5                15                      160
sum                                                                         3830
=========  ===================  ==================  ======================  ============

The sign-off run simulates the sweep at five corners for the spec check, and
again at five corners for each of the three faults on the sweep's rows and
for the clean copy that the fault check compares against. The supply bench
runs at five corners for the spec check, for the fault divider_on and for its
clean copy, and the mismatch bench runs its 40 samples once. The sum is
about 3830 s of one core, or about 32 minutes on a two-core machine, which
still fits the 45 minutes that the plan aims at, with the primitives' sign-off
and the tests to add. In the first timing above the other corners of the
sweep took within 5% of tt. On this 8-core machine ``signoff run
signoff/hci_sensor.toml`` took 9 minutes 22 s, with 210 s for the spec check
and 352 s for the faults.

Against the specification rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ====================  ==============================================  ==================
row             limit                 attempt 3 on the schematic                      status
==============  ====================  ==============================================  ==================
gain            at least 0.5 mV/mV    0.818 (sf_cold) to 1.239 (ss_cold)              met on schematic
nonlinearity    at most 10%           1.07 to 4.52%                                   met on schematic
range           at least 80 mV        at least 100 mV                                 met on schematic
zero_stress     within ±2 mV          0.00 mV from every start state                  met on schematic
gain_spread     at most 0.10          0.052 over 40 samples                           met on schematic
idd_measure     at most 100 µA at tt  79.4 µA                                         met on schematic
offset_sigma    at most 10 mV         55.8 mV over 40 samples                         missed (stretch)
idd_sleep       at most 100 nA        86.9 nA (ff_hot)                                met on schematic
                                                                                      (stretch)
area            at most 4000 µm²      no layout                                       open (stretch)
==============  ====================  ==============================================  ==================

The project's own rows (order_change, start_change, read_droop,
same_devices, mismatch_droop, idd_park, idd_read, and the stretch row
vtl_sigma) are all met on the schematic, with the figures given above.

Not covered by attempt 3
~~~~~~~~~~~~~~~~~~~~~~~~

- extracted parasitics, among them the bottom sheet of Cc on n1 and the load
  match on inv
- the crossings of the specification's ranges and 40 ps input edges
- mismatch at corners other than tt, which the specification does not ask for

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

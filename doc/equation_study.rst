Equation study
==============

The HCI sensor turns a threshold shift of Mn0_s into a voltage in four
steps, and ``model/slew.tcl`` has one Tcl proc for each. The study runs
those procs with kit values fitted at each sign-off corner and compares every
step with the block's own simulation, so that we know which step the
equations get right and which physical effect each one leaves out.

The model
---------

====  ======================  =====================================================================
step  proc                    equation
====  ======================  =====================================================================
1     ``slew::fall_time``     τ = C·VDD / (K·W·(V_TL − Vth)^α)
2     ``slew::fall_change``   Δτ/τ = α·ΔVth / (V_TL − Vth − ΔVth)
3     ``slew::peak_current``  I = √(Kp·Wp·VDD²·CL / ((1 + R1·Kp·Wp)·τ)), dip R1·I, width 2·CL·VDD/I
4     ``slew::edge_charge``   q = β/2 · w/(3H) · (H − V_off)³ for a triangular dip H high, w wide
====  ======================  =====================================================================

Steps 1 and 2 are equations 1 to 3 of "New HCI and TDDB sensors based on
transition time monitoring" (section 3) with the drive level V_TL in place of
VDD, since the drivers swing the gates of Mn0 to V_TL only. Step 3 is its
equation 4. Kp is Mp1's current per volt of overdrive and per µm, so that
R1·Kp·Wp is the usual source degeneration. The dip's width follows from the
charge CL·VDD that the semi-inverter's load takes, carried as a triangle of
current.

Step 4 departs from the paper. Its equations 7 to 11 put n1 on Mp2's gate
directly and treat the charge as linear in the dip height. Our Mp2 is coupled
through Cc (the coupling κ takes 0.82 to 0.85 of the dip to its gate) and idles
below conduction, so the charge is integrated in square law from the level
V_off = Vt2 − V_rest at which Mp2 starts to conduct. ``slew::gain`` runs both
branches through the four steps, the stressed one with ΔVth, and adds 24
edges through the 1:2 mirror into Cl and the output load. Every proc refuses
a missing or non-numeric value, and a drive level at or below the threshold,
with an error that names it (``tests/slew.test``).

Design review R2 rejected a Mp2 that switches a fixed current, because such a
charge follows the dip's width and grows with τ. ``slew::switch_charge``
keeps that case. ``tclsh model/study.tcl`` takes the simulated fall times of
the 0 and 50 mV branches at each corner through step 3, fixes the switching
level at 0.4 of the faster dip's height at Mp2's gate, and compares the two
charges.

=======  ===============================  ===================
corner   width-following charge change    square-law change
=======  ===============================  ===================
tt       +2.1%                            −20.1%
ss_cold  +2.3%                            −22.4%
ff_hot   +1.9%                            −17.8%
sf_cold  +1.3%                            −12.5%
fs_hot   +2.2%                            −21.0%
=======  ===============================  ===================

A width-following charge would reverse the reading at every corner. In the
block Mp2 starts to conduct 0.19 to 0.28 V below its rest level (V_off, which
is Vt2 of the table below less Mp2's rest drive of 0.28 V at fs_hot to 0.84 V
at sf_cold in ``model/block_values.txt``). That is 0.40 to 0.47 of the dip
at its gate, so the block sits just in that case, and the reading keeps its
sign because the charge follows the height.

Kit values
----------

``tclsh model/kit.tcl table`` runs ``signoff sim model/equation.toml kit
--schematic`` at the five corners and writes ``model/kit_values.txt``. At
each corner the script takes the cards of Mn0_r, Mp1_r, Mp2_r, R1_r and the
load devices from the block's netlist and runs them in one-device decks
(``model/kit.spice``).

=======  =======  ====  ===========  =============  ===========  =======  =====  =====  =====  ====
corner   Vth V    α     K µA/µm      Kp µA/V/µm     β µA/V²      Vt2 V    R1 kΩ  C fF   CL fF  κ
=======  =======  ====  ===========  =============  ===========  =======  =====  =====  =====  ====
tt       0.701    1.28  443.6        114.0          711          0.825    9.24   247.1  23.2   0.837
ss_cold  0.732    1.47  485.5        76.4           962          1.002    7.44   277.9  27.0   0.849
ff_hot   0.671    1.17  424.0        129.6          497          0.576    11.49  219.3  19.5   0.822
sf_cold  0.708    1.21  513.0        74.9           928          1.032    7.69   277.6  26.9   0.852
fs_hot   0.688    1.34  370.0        130.3          529          0.556    11.11  219.2  19.8   0.819
=======  =======  ====  ===========  =============  ===========  =======  =====  =====  =====  ====

Vth, α and K are the α-power law of Mn0 (4/0.15 µm, drain at VDD), fitted
over a gate drive of 0.8 to 1.5 V, where the law stays within 2.0% (ff_hot)
to 7.4% (ss_cold) of the simulated current. Kp is the slope of Mp1's current
over 0.8 to 1.4 V of overdrive at half the supply across it. β and Vt2 are
Mp2's square law over the gate drives at which it carries 2 to 60 µA, which
spans its pulses in the block. C is the charge that a ramp of inv from VDD
to 0 draws, with the semi-inverter, Cinv and the drains of the off devices
on it, divided by VDD. CL is the same for a ramp of sout from 0 to VDD with
Mn1 and Mp1 off. κ is the step that 1 V on n1 gives at Mp2's
gate through Cc with Rb on a fixed bias. R1 at tt is a quarter of the
36.965 kΩ of the four-strip R1 pair in the primitives sign-off, as it should
be. The output capacitance is Cl with the 100 fF testbench load, 0.83 pF at
tt.

Model against simulation
------------------------

The figures are of the design of attempt 4 in the corner study, with Cl at
19 µm a side. ``model/steps.spice`` runs the block with 50 mV on the stressed NMOS and
measures each step at the 12th edge (``signoff sim model/equation.toml steps
--schematic``, written to ``model/block_values.txt`` by the same script). The
reference branch gives the 0 mV values and the stressed branch the 50 mV
ones. The fall time is the 90 to 10% time over 0.8, the peak current in R1 is
the dip at n1 over R1, and the dip's width is twice its area over its height,
which is the base of a triangle of the same area. The charge per edge is
Mp2's drain current integrated over the falling half period.

Each step is fed with the simulated result of the step before it, so its
error is its own. The chain rows run the whole model from the kit values,
with only V_TL and Mp2's rest level taken from the block's operating point,
and the rows "gain from step 3" and "gain from step 4" enter the chain at
those steps with the simulated fall times or dips. The table below is printed
by ``tclsh model/study.tcl``, which also prints the model and simulated value
behind each cell.

=====  ========================  ========  ========  ========  ========  ========
step   quantity                  tt        ss_cold   ff_hot    sf_cold   fs_hot
=====  ========================  ========  ========  ========  ========  ========
1      fall time                 -26.8     -31.1     -25.4     -48.1     -24.0
2      fall time change          -4.9      +4.4      -6.2      +65.3     -8.4
3      peak current in R1        +34.4     +27.7     +29.0     +28.4     +22.8
3      dip width at n1           -41.6     -34.4     -48.9     -34.7     -44.2
3      charge through R1         -21.5     -16.3     -34.1     -16.2     -31.5
3      dip height change         +59.2     +50.3     +89.7     +43.9     +59.1
3      coupling to Mp2's gate    -1.3      +0.3      -1.7      +0.4      -2.5
4      charge per edge           +0.3      -5.8      +4.6      -6.3      -0.8
4      charge change             +6.9      +6.8      +14.5     -0.2      +23.2
chain  discharge                 +147.6    +153.6    +73.6     +235.7    +63.2
chain  gain                      +171.5    +168.3    +178.3    +332.6    +118.8
3-4    gain from step 3          +121.9    +90.0     +136.6    +68.7     +84.2
4      gain from step 4          +4.3      -3.5      +19.7     -5.6      +14.1
=====  ========================  ========  ========  ========  ========  ========

Errors are in percent of the simulated value, positive where the model is
higher. The gains themselves, in mV/mV:

=======  ===========  ==========  ===============  ======================
corner   simulation   model       from step 3      from step 4
=======  ===========  ==========  ===============  ======================
tt       1.401        3.804       3.110            1.461
ss_cold  1.596        4.281       3.031            1.539
ff_hot   1.108        3.083       2.622            1.326
sf_cold  1.059        4.582       1.787            1.000
fs_hot   1.294        2.830       2.383            1.475
=======  ===========  ==========  ===============  ======================

Step 4 holds within 7% in the charge and 20% in the gain at every corner,
which is the paper's order of agreement. Step 2 holds within 9% except at
sf_cold. Steps 1 and 3 are off by more, and because the charge goes as the
cube of the dip above V_off, their errors grow by two to three times on the
way to the gain. The model therefore tells us the direction in which each
corner moves a step, and it gets the sign of the reading right everywhere,
but it cannot stand in for the sweep bench as a gain figure.

What the equations leave out
----------------------------

**The gate edge (steps 1 and 2).** Equations 1 to 3 assume a gate that
switches much faster than the output falls. Our gates are driven by the
measurement drivers, and G_R rises (10 to 90% of V_TL) in 277 ps at tt,
156 ps at ff_hot, 722 ps at ss_cold and 1369 ps at sf_cold, where the slow
PMOS of the last driver stage makes the gate edge longer than the fall itself
(1221 ps). Mn0 then sees a ramp, not a step, the fall is longer than the
model's and less sensitive to the threshold, and the change of the fall time
is 9.1% at sf_cold against the model's 15.0%. That matches the gain being
least at sf_cold. Everywhere the fall is also longer than C·VDD/I because the
current of Mn0 drops once it leaves saturation in the lower part of the
swing, which the full-swing ramp of equation 1 leaves out (the α-power
paper's own transition-time formula keeps that term).

**The n1 node and the crowbar current (step 3).** Equation 4 knows only
Mp1, R1 and the load of sout. In the block n1 carries 24.6 fF at tt (Cc into
Mp2's gate and Mp1's own n-well), so R1 and that capacitance filter the dip
with about 0.23 ns, against a dip some 1.6 ns wide. The peak is lower and the
dip wider than the model gives. R1 carries 19 to 52% more charge than CL·VDD,
and since n1 has recovered by the end of the window, the rest passes through
Mn1, which is still on while inv falls through its middle. A slower edge keeps
Mn1 on for longer, which is a likely reason that the dip height changes by
only 0.24 to 0.33 of Δτ/τ in the block, not the half of equation 6. The
crowbar charge was not simulated on its own.

**Mp2 (step 4).** Fed with the simulated dip, the square law over a
triangle gives the charge within 7%. The charge change is 14 to 23% high at
ff_hot and fs_hot. The square law sets Mp2's current to zero below V_off,
and at the hot corners Mp2 still conducts in weak inversion there, a part of
the charge that hardly changes with the dip height. That is a likely reason,
and it was not run separately.

Mismatch of the kit's law
-------------------------

For nfet_01v8 the kit's law gives 20.41 mV σ of threshold for one 1 × 0.15 µm
device and 28.9 mV for the difference of a pair (``bench/study/spread.tcl``,
checked in ``tests/spread.test``). ``signoff sim model/equation.toml pair
--schematic --samples 40`` runs such a pair, at Mn0's model and length, over
the 40 fixed-seed samples at tt.

=========  ===============================  ================================
samples    σ of the model's Vth difference  σ of the gate voltage at 1 µA
=========  ===============================  ================================
40         35.1 mV                          35.3 mV
300        29.8 mV                          30.0 mV
=========  ===============================  ================================

The 40 samples read 21% above the hand value. The 95% band of a σ taken from
40 samples is about ±22%, so the run is at the edge of it, and a 300-sample
run (``--samples 300``) lands within 3% of 28.9 mV. The kit's model of
nfet_01v8 applies exactly this law to its threshold (the delvto of
sky130_fd_pr__nfet_01v8 in the kit's continuous models, read for this
study), so the hand value stands. The 40 samples of the mismatch bench carry
about ±11% of sampling error in each σ that they report.

Running the study
-----------------

With the netlists built (``make netlists``), ``tclsh model/kit.tcl table``
rewrites both tables in about 30 s on eight cores (2 minutes of one core),
and ``tclsh model/study.tcl`` prints the comparison. The pair runs take 3 s
for 40 samples and 13 s for 300. None of this runs in CI, where
``tests/slew.test`` and ``tests/kit.test`` check the equations, the fits and
the table reading.

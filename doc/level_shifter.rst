=============================
Clock path and level shifters
=============================

Ratio margin
============

The sampling edge of ``clock_path`` starts when CLK turns on the pull-down M1A,
which must pull X low against the load M2A before the latch flips. The ratio
margin is the nominal M1A (16 um in 4 fingers) divided by the narrowest M1A
that still flips the latch. The latch counts as flipped when P1T falls through
VDDH/2 within the half period of 10 ns after the CLK rise. A P1T that falls
later, or not at all, is reported as no flip.

The study runs ngspice on the schematic netlist of ``clock_path``
(build/netlist/clock_path.spice) with the kit's corner models. Only the total
width and the finger count of M1A change from run to run. Fingers are at most
4 um wide and never narrower than 0.39 um. M1B, the loads and the phase
generator keep their schematic sizes. The testbench drives CLK from 0 to VDDL
with 50 ps edges, holds VDDH at 3.3 V, loads P1T with 40 fF, P1B with 48 fF and
P2 with 20 fF, and limits the time step to 2 ps.

The widths form a geometric grid of 65 points from 0.39 um to 16 um, about
6 % apart. The study first checks 16 um and 0.39 um, then bisects between the
widest width that fails and the narrowest that flips, so every corner and
supply takes at most 9 runs. The table below shows both ends of the final
bracket, so the true limit lies between them. You can rebuild it with::

   make build/netlist/clock_path.spice
   python3 study/ratio_margin.py

The command prints every run as it finishes, writes the table to
build/study/ratio_margin.csv and keeps one run folder per worker under
build/study/ratio_margin/. CLK swings from 0 to VDDL in every row.

.. list-table:: Ratio margin of M1A, schematic, ``python3 study/ratio_margin.py``
   :header-rows: 1

   * - Corner
     - VDDL (V)
     - Narrowest flipping M1A (um, fingers)
     - Widest failing M1A (um)
     - Margin 16/W
     - Delay at the narrowest M1A (ns)
     - Delay at 16 um (ps)
   * - tt
     - 1.2
     - 1.57 (1)
     - 1.48
     - 10.2
     - 7.44
     - 215.2
   * - tt
     - 1.0
     - 2.975 (1)
     - 2.805
     - 5.4
     - 8.40
     - 309.1
   * - ss_hot
     - 1.2
     - 1.665 (1)
     - 1.57
     - 9.6
     - 7.61
     - 300.8
   * - ss_hot
     - 1.0
     - 3.34 (1)
     - 3.15
     - 4.8
     - 8.61
     - 446.4
   * - ss_cold
     - 1.2
     - 1.765 (1)
     - 1.665
     - 9.1
     - 8.78
     - 230.3
   * - ss_cold
     - 1.0
     - 4.21 (2)
     - 3.975
     - 3.8
     - 5.01
     - 393.2
   * - ff_cold
     - 1.2
     - 1.32 (1)
     - 1.245
     - 12.1
     - 9.95
     - 163.0
   * - ff_cold
     - 1.0
     - 2.355 (1)
     - 2.225
     - 6.8
     - 8.23
     - 214.3
   * - sf_cold
     - 1.2
     - 1.87 (1)
     - 1.765
     - 8.6
     - 8.78
     - 200.3
   * - sf_cold
     - 1.0
     - 4.21 (2)
     - 3.975
     - 3.8
     - 4.63
     - 332.2

The smallest margin is 3.8, at ss_cold and sf_cold with VDDL 1.0 V. The smallest finger
(0.39 um) flips the latch at no corner and at neither supply, so nowhere is the
margin as large as 16/0.39. A fault that cuts M1A to the smallest finger
therefore removes the sampling edge instead of delaying it, and the bench that
carries such a fault must print the missing edge as a failing figure. Near the
limit the latch flips slowly, which is why the delays at the narrowest width
lie between 4.6 and 9.9 ns.

These are schematic runs. The ratio margin was not run on the extracted cell,
with mismatch, at VDDH other than 3.3 V or with other CLK edge rates.

Sampling edge against VDDL
==========================

CLK drives M1A directly, and only the input inverter of M1B is powered from
VDDL. The sampling edge should therefore follow the CLK swing and barely move
with VDDL. The study measures the delay from the CLK rise through 0.6 V to the
P1T fall through 1.65 V on the nominal schematic, with CLK held at 0 to 1.2 V
while VDDL is set to 1.1, 1.2 and 1.3 V. The sensitivity is the change of that
delay from 1.1 V to 1.3 V, divided by 200 mV. Stimulus, loads, time step and
the 10 ns window for a missing edge are the same as for the ratio margin. You
can rebuild both tables of this section with::

   make build/netlist/clock_path.spice
   python3 study/supply_sweep.py

The command writes build/study/supply_sweep.csv and
build/study/tracking_edge.csv and keeps its run folders under
build/study/supply_sweep/.

.. list-table:: Sampling-edge delay against VDDL, schematic, ``python3 study/supply_sweep.py``
   :header-rows: 1

   * - Corner
     - VDDL 1.1 V (ps)
     - VDDL 1.2 V (ps)
     - VDDL 1.3 V (ps)
     - Sensitivity (ps/mV)
   * - tt
     - 215.39
     - 215.24
     - 215.12
     - -0.0014
   * - ss_hot
     - 300.99
     - 300.80
     - 300.63
     - -0.0018
   * - ss_cold
     - 230.54
     - 230.32
     - 230.15
     - -0.0019
   * - ff_cold
     - 163.05
     - 162.98
     - 162.93
     - -0.0006
   * - sf_cold
     - 200.51
     - 200.25
     - 200.06
     - -0.0023

The largest sensitivity is 0.0023 ps/mV (sf_cold), about a hundredth of the
0.27 ps/mV that the ripple budget allows. A higher VDDL makes the edge slightly
earlier at every corner.

The same command measures the tracking edge, from the CLK fall through half
the CLK swing to the P1T rise through 1.65 V, at VDDL 1.0 V in the three
corners of the 1.0 V stretch row. It runs each corner twice, with CLK from 0 to
1.2 V and with CLK from 0 to 1.0 V.

.. list-table:: Tracking-edge delay at VDDL 1.0 V, schematic, ``python3 study/supply_sweep.py``
   :header-rows: 1

   * - Corner
     - CLK 0 to 1.2 V (ps)
     - CLK 0 to 1.0 V (ps)
   * - ss_hot
     - 1369.1
     - 1355.5
   * - ss_cold
     - 1099.4
     - 1085.8
   * - sf_cold
     - 886.4
     - 875.7

Every tracking edge reaches P1T within 2.5 ns. In this cell ss_hot is the
slowest of the three corners at VDDL 1.0 V, for the tracking edge above and for
the sampling edge at 16 um in the ratio-margin table, ahead of ss_cold and
sf_cold.

These are schematic runs. The extracted cell, mismatch, ripple on VDDL at the
frequency of the ripple bench, a change of the CLK swing itself, VDDH other
than 3.3 V, and the tracking edge at the other corners or at VDDL 1.2 V were
not run.

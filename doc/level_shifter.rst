=============================
Clock path and level shifters
=============================

The clock path turns the 1.2 V sampling clock CLK into the three 3.3 V phases
of a channel: P1T for the top-plate switches, P1B for the bottom-plate selects
and P2 for the hold switches. Each phase is high while its switches conduct.
``clock_path`` holds the level shifter and the whole non-overlapping generator,
so its order and its sampling edge are signed off in the form that the channel
uses. ``ls_code`` moves one static code bit to 3.3 V for the select logic.

Circuit
=======

The CLK rise is the sampling instant. It turns on the pull-down M1A, which
pulls X low against the weak load M2A, and X reaches P1T through a NAND and an
inverter on VDDH. No stage powered from VDDL lies in this path (design review
R1). The lv inverter on VDDL drives only the other pull-down M1B, whose edge
starts tracking.

At sampling, P1T falls first. P1B is the NAND of YB (Y inverted) and P2N,
inverted, so it falls only when Y has risen through the weak load M2B, well
after P1T, and P2 rises only when P1B is off, because the NAND that makes P2
waits for P1BN. At tracking, Y falls first through M1B and turns P2 off. P1B
rises as soon as P2 is off, because YB and P2N are then both high. P1T rises
only when P2 is off and X is high, because the NAND that makes P1T waits for
P2N, and a weak load pulls X up, so P1T closes after P1B. P2 therefore opens
before P1T and P1B close, and it is not derived from the rising edge of P1T
(design review D4). P1B does not wait for P1T either, so the selects of the
channel close as soon as the hold switches are off and the inputs have the
whole of the track phase to settle (*iq_channel*, section Track settling). No
output needs a complement, because the top-plate and hold switches are single
hv NMOS and each select driver makes its own complement from P1B.

.. list-table:: Ports of ``clock_path`` and ``ls_code``
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - CLK
     - 0 to 1.2 V, from a driver on a quiet supply apart from VDDL
     - low: track, rising edge: sampling instant
   * - P1T, P1B, P2
     - 0 to 3.3 V
     - phases, high while their switches conduct
   * - D
     - 0 to 1.2 V, static
     - code bit of ``ls_code``
   * - Q, QB
     - 0 to 3.3 V
     - the code bit and its complement
   * - VDDL, VDDH, VSS
     - 1.2 V, 3.3 V, 0 V
     - supplies, VSS also ties the substrate

.. list-table:: Stages of ``clock_path`` (xschem/clock_path.sch), w/l in um per finger
   :header-rows: 1

   * - Stage
     - Devices
     - Task
   * - lv input inverter
     - ML1 1.0/0.13, ML2 2.0/0.13, on VDDL
     - drives M1B from CLK
   * - pull-down pair
     - M1A, M1B: 4 fingers of 4.0/0.45 each, pattern AABBBBAA
     - M1A on CLK sets the sampling edge at X
   * - load pair
     - M2A, M2B: 2 fingers of 0.39/0.60 each, pattern BAAB
     - weak cross-coupled loads, the dummies on Y
   * - N1 = X nand P2N
     - M4N, M5N 2.0/0.45, M4P 2 fingers of 2.0/0.40, M5P 2.0/0.40
     - keeps P1T off until P2 is off
   * - P1T driver
     - M6N 2 fingers of 2.0/0.45, M6P 4 fingers of 2.0/0.40
     - drives the top-plate switches (40 fF)
   * - A3 = YB nand P2N
     - YB inverter 0.5/0.45 and 1.0/0.40 on Y, NAND NMOS 2.0/0.45, PMOS 2.0/0.40
     - keeps P1B off until Y is low and P2 is off
   * - P1B driver
     - M10N and M10P 2 fingers of 2.0/0.45 and 2.0/0.40
     - drives 24 select inputs (48 fF)
   * - N2 = Y nand P1BN
     - M12N, M13N 2.0/0.45, M12P, M13P 2.0/0.40
     - keeps P2 off until P1B is off
   * - P2 driver
     - M14N 1.0/0.45, M14P 2.0/0.40
     - drives the hold switches (20 fF)
   * - P1BN, P2N
     - inverters of 0.5/0.45 and 1.0/0.40
     - feed P1B and P2 back to the NAND gates

The loads that the testbench hangs on the outputs are those of the plan: 40 fF
on P1T for the two top-plate switches, 48 fF on P1B for 24 select inputs of
about 2 fF, and 20 fF on P2 for the hold switches.

Sizes
-----

The pull-downs are 16 um wide, so that device area holds the sampling edge to
3.3 ps sigma (design review R6). The loads are the weakest that still bring
the tracking edge, which a load sets, to P1T within 2.5 ns after extraction at
every corner. In the first layout, with loads of 0.39/0.80 um, ``signoff run
signoff/primitives.toml`` gave an extracted tracking edge of 2.34 ns at ss_hot
and 2.84 ns at ss_hot with VDDL 1.0 V, so the loads were shortened to 0.60 um. Weaker loads would widen the ratio margin below, but the tracking edge
leaves no room for them.

The extracted wiring of the first layout (123 fF in all, 23 fF on X and 28 fF
on Y) raised the power at tt from 202 uW on the schematic (``signoff sim`` of
the clock testbench with ``--schematic``) to 325 uW in the same run of
``signoff run signoff/primitives.toml``, past the 300 uW row. Three changes brought it back: the P1B driver, the P2 driver and the NAND
NMOS were halved, the X and Y tracks were moved to the two edges of the channel
so that they no longer couple to each other, and the track pitch was widened
from 0.6 to 0.9 um. P1T keeps its full driver, and its sampling edge became
faster (289 ps against 315 ps at tt in the two runs) because X carries less.

``ls_code`` uses the same shifter with pull-downs of 2 fingers of 2.0/0.45 um
(pattern ABBA), loads of 2 fingers of 0.39/0.80 um, an lv inverter of 0.5 and
1.0 um and output inverters of 0.5/0.45 and 1.0/0.40 um. Its outputs drive
5 fF each, two select-gate inputs.

Layout
======

Both cells are strips (cerise_shift/strip.py). The hv NMOS sit in one row
inside a substrate ring, the hv PMOS in a mirrored row inside an n-well ring
above it, and the lv inverter sits outside the rings on the left, its PMOS in an
n-well of its own on VDDL. Every net has a Metal4 track in the channel between
the rings. NMOS terminals reach their tracks on Metal3 and PMOS terminals on
Metal5, so the two rows never compete for a column. ``clock_path`` is
44.9 x 30.1 um and ``ls_code`` 18.4 x 18.1 um. Both pass DRC, LVS and
extraction in ``signoff run signoff/primitives.toml``.

Results after extraction
========================

Every figure below comes from ``signoff run signoff/primitives.toml`` on the
extracted cells (capacitance only), the whole run that CI makes, and each
corner's figures are in build/signoff/primitives/spec/clock/CORNER/post.log.
The sampling edge runs from the CLK rise to the P1T fall and the tracking edge
from the CLK fall to the P1T rise, each at half swing. The clock_delay row takes
the later of the two, which is the tracking edge at every corner.

.. list-table:: Rows at every corner, extracted, ``signoff run signoff/primitives.toml``
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
   * - sampling edge (ps)
     - 282.3
     - 405.2
     - 306.5
     - 207.5
     - 262.1
   * - clock_delay, tracking edge (at most 2500 ps)
     - 1288
     - 1867
     - 1321
     - 931
     - 1083
   * - clock_sample_supply (at most 0.27 ps/mV)
     - 0.0003
     - 0.0006
     - 0.0003
     - 0.0001
     - 0.0010
   * - clock_order (at least 50 ps)
     - 293
     - 417
     - 309
     - 220
     - 247
   * - clock_power (at most 300 uW)
     - 289.1
     - 290.2
     - 282.4
     - 291.0
     - 286.6
   * - clock_low_supply, stretch, VDDL and CLK at 1.0 V (at most 2500 ps)
     -
     - 2363
     - 1921
     -
     - 1522
   * - ls_code_delay (at most 2500 ps)
     - 1315
     - 1993
     - 1398
     - 881
     - 1212

Every row is met. The closest are the clock power at ff_cold (97 % of its
limit), the tracking edge at ss_hot (75 %) and the stretch row at ss_hot
(95 %). These figures are those of the clock path of build step 6a, whose P1B
follows Y and P2 through a NAND with 2 um PMOS and a driver with a 4 um NMOS,
and whose pairs have their source bars strapped to their rings at every free
place. The earlier path, whose P1B followed P1T through three inverters, read
a tracking edge of 1797 ps, a stretch figure of 2224 ps and a power of
271.6 uW at ff_cold. The inverter that the new path hangs on Y and the
cell's 0.8 um of extra width slow the tracking edge by 4 %, and the faster
P1B driver costs 9 uW.

Mismatch
--------

The clock_sample_sigma row runs the clock testbench 40 times at tt with the
kit's mismatch sections and seeds 1 to 40, and takes the sample sigma of the
sampling edge: 1.36 ps against 3.3 ps. ``python3 study/samples.py`` reads the 40
samples that the run left and gives their summary::

   sample_ps over 40 samples in build/signoff/primitives/spec/clock
   mean 282.86, sigma 1.360, least 280.22, greatest 285.21
      280.22 to    280.85    3  ###
      280.85 to    281.47    3  ###
      281.47 to    282.09    6  ######
      282.09 to    282.72    6  ######
      282.72 to    283.34    7  #######
      283.34 to    283.97    6  ######
      283.97 to    284.59    5  #####
      284.59 to    285.21    4  ####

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

What was not run
================

Wire resistance was not extracted, because the rows run on the capacitance-only
extraction that signoff makes by default. The Monte Carlo ran at tt only, as the
row asks. The ratio margin and the VDDL sweep ran on the schematic. No VDDH
other than 3.3 V, no ripple on VDDL at the frequency of the ripple testbench and
no change of the CLK edge rate was simulated.

======================
Design review findings
======================

The tables below hold the findings against the plan in the architecture
document. Each row gives the failing case, its severity, the fix (or the reason
for none), the test or run that will cover it, and the build step where that
test lands, numbered 1 to 10 as in the architecture document, section Build
order. No limit of the specification changes because of a finding.

Findings on the plan
====================

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 25 18 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
   * - R1
     - A clock path of CLK, lv buffer and plain shifter moved the sampling edge by 0.6 ps/mV at tt and 1.8 ps/mV at ss_cold, of which the lv inverters alone took 0.19 to 0.29 ps/mV. With 100 mV on VDDL and a 23.4 MHz tone the spur was -47 dBFS at tt and -38 dBFS at ss_cold.
     - Blocks the ripple row
     - CLK drives the sampling-edge pull-down directly and no VDDL stage sits in that path. A CLK-driven pull-down moved the edge by less than 0.01 ps/mV at every corner.
     - Clock-path sweep on the schematic at VDDL 1.1, 1.2 and 1.3 V at all five corners, and the clock_sample_supply row on the extracted clock path (see `Results of build step 2`_), then the ripple row (see `Results of build step 6`_)
     - 2, 6
   * - R2
     - The gain budget gave C_p the whole 2.9 % of the typical 1.6 pF. At ff_cold the MIM is 0.9 of typical while wiring, junctions and the 10 fF load are not, so 46 fF of C_p gives -0.274 dB.
     - Blocks the gain row at ff_cold
     - C_p is held to 37 fF a side with the load, of which the top-switch junction takes at most 14 fF and routing at most 13 fF. Larger units are the fallback.
     - C_p count from the extracted channel at ff_cold, then the gain row (see `Results of build step 6`_)
     - 6
   * - R3
     - The P2 row of the phase table had its open and close columns swapped. The bottom plates were then held at VCM during tracking and the gain was zero.
     - Breaks every signal row
     - Columns corrected
     - The order bench
     - 4
   * - R4
     - A timing bench at the 135 degree code toggles only 6 of the 24 selects of a channel, so 18 drivers are never checked for order.
     - Order row blind to 18 of 24 drivers
     - A separate order bench on the channel steps through the 0, 90, 180 and 270 degree codes, which toggle all 24 selects.
     - The order row
     - 4
   * - R5
     - The Q channel is a mirrored instance of the shared channel cell, so a patch to it weakens both channels and moves no skew. With kit-style pull-ups a minimum-width pull-down never flips the latch, and the void run catches nothing.
     - Breaks a named fault
     - The fault gives Q its own copy of the channel. Pull-ups are long and weak so that a minimum pull-down still flips the latch. The bench prints a failing skew when an edge is missing. A 0.3 um pull-down still failed to flip at ss_cold and sf_cold, so the loads must be weaker still or the printed skew carries the fault.
     - Ratio margin of the sampling-edge pull-down on the schematic at all corners (see `Results of build step 2`_), then the weak-shifter fault entry
     - 2, 7
   * - R6
     - A plain shifter with 4 um pull-downs and its lv input inverter had 7 to 8 ps sigma per path. Runs with two such paths gave 3 and 14 of 40 samples past 15 ps, and a difference sigma of 6 ps gives only a 61 % chance that all 40 samples pass.
     - Blocks the skew mismatch row
     - Sigma per path is held to 3.3 ps by device area in the shifter core, and the lv inverter leaves the sampling-edge path (R1).
     - The 40-sample Monte Carlo of the extracted clock path, row clock_sample_sigma (see `Results of build step 2`_), then both skew rows
     - 2, 7
   * - R7
     - Skew taken as the signed difference t_Q - t_I was negative in about half of 40 samples. A negative figure meets a lone maximum without meaning anything, and signoff fails it.
     - Blocks both skew rows
     - Skew is \|t_I - t_Q\|.
     - Unit test of the skew post-processing with the I edge first and with the Q edge first
     - 7
   * - R8
     - A C2 unit with its top plate tied to its bottom plate pins one side of the channel at VCM. The offset cycle removes the constant and the differential output keeps its phase at half gain, so the phase error is 0.05 degrees with the short in the MSB group.
     - Breaks a named fault
     - The codes bench also measures each top plate and reports the worst of both sides and the differential output.
     - The codes bench on the schematic, then the shorted-unit fault entry on the phase row
     - 4, 6
   * - R9
     - Timed at VDDH/2, the order margin overstates the order, because the transmission gate opens at an NMOS gate of 2.5 V and the top switch at 1.8 V. With 300 ps edges at ss_hot, a 50 ps margin at VDDH/2 gave 53 dB of SFDR.
     - Costs SFDR margin
     - Order edges are taken at 10 % and 90 % of VDDH. C2 below sets the thresholds by event.
     - The order row, and the unit test of the order post-processing with a known edge pair (C2)
     - 4
   * - R10
     - The sign-off load came to about 1,150 channel cycles at 8.8 s each, about 170 CPU minutes. That is 21 minutes of simulation on 8 cores and over 80 on 2, past the 60-minute CI.
     - Breaks the CI limit on 2 cores
     - At most 600 transistors a channel, no order Monte Carlo row, a timing bench of 2 cycles and records with one warm-up cycle. The budget is 160 CPU minutes, about 30 minutes on 8 cores. On a 2-core runner the limit is still at risk.
     - Timed sign-off run of iq_channel against the CI budget (see `Results of build step 6`_)
     - 5, 6
   * - R11
     - The plan said the Monte Carlo varies only transistors, but the kit's mismatch section of cap_cmim sets mm_ok=1, so the MIM units vary too.
     - Wrong statement
     - Corrected
     - The matching study of the numpy charge-sharing model, with the same coefficient
     - 8
   * - R12
     - At VDDL 1.0 V the level shifter is slowest at sf_cold (6.2 ns against 5.2 ns at ss_cold), yet the 1.0 V stretch row left sf_cold out.
     - Stretch row too narrow
     - sf_cold added
     - The clock_low_supply stretch row of the clock path (see `Results of build step 2`_), then the 1.0 V logic stretch row of the channel (see `Results of build step 6`_)
     - 2, 6

Findings on the work items
==========================

D1 to D4 come from the review of the work items for build steps 2 to 4. D5
concerns the block bench and is taken up in build step 7.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 25 18 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
   * - D1
     - A missing edge printed as the run length passes a row with a minimum: a P1T that never closes reads about 100,000 ps of order, and a latch that never flips gives 0 ps/mV of supply sensitivity.
     - A dead clock path passes a row
     - A missing edge prints the run length for a row with a maximum or a difference of two edges, and minus the run length for a row with a minimum.
     - The clock and code figures (cerise_shift/figures.py), with a trace that lacks the closing edge for each figure in tests/test_measure.py
     - 2
   * - D2
     - The shorted-unit fault patched into the shared array schematic shorts both sides, so OP - ON collapses and the phase row fails without ever using the single-ended reading that it exists to prove.
     - A named fault proves nothing
     - The short goes on one array instance only, the N side of the channel.
     - The shorted_c2_unit_schematic fault entry (see `Results of build step 4`_)
     - 4
   * - D3
     - At 135 degrees the output is 0.707 of full scale, so a timing spur reads 3 dB low: a clock path at 0.36 ps/mV gives -51.5 dBFS at full scale but -54.5 dBFS at 135 degrees and passes. A dead output shows no spur and passes too.
     - Ripple row passes a failing clock path
     - The ripple benches run the 0 degree code in the Q role, whose output is full scale, and a fundamental more than 1 dB low prints a failing spur.
     - The ripple_spur and ripple_hv_spur rows and tests/test_spectrum.py (see `Results of build step 4`_)
     - 4
   * - D4
     - A clock path with only P1T out leaves the generator to derive P2 from the rising edge of P1T, so P2 opens after P1T closes.
     - Rows signed off on a path that the channel would not use
     - ``clock_path`` holds the whole generator, CLK in and P1T, P1B and P2 out, and its order is a row of its own.
     - The clock_order row on the extracted clock path (see `Results of build step 2`_)
     - 2

Findings after build step 4
===========================

K1 to K3 come from runs on the project as it stood after build step 4, and E1
to E5 from a reading of the plan with the work items for build steps 5 to 7.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 25 18 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
   * - K1
     - The kit's KLayout LVS deck, run as a second LVS on every built cell, matched 23 of 26. ``nmos_hv_pair``, ``level_shifter`` and ``clock_path`` differed only by one shorted dummy NMOS (w 8 um, 2 fingers, every terminal on S or VSS), which the layout draws and the kit's deck keeps, while Netgen drops it and the schematic left it out.
     - A primitive fails the kit's LVS
     - Every drawn device, shorted dummies included, stands in the schematic. signoff lvs stays the check.
     - signoff lvs on every cell, and the kit's deck on every built cell (see `Results of build step 5`_)
     - 5
   * - K2
     - The plan put the CI limit at 60 minutes and a channel cycle at 8.8 s of CPU. The limit is 120 minutes, but the schematic channel took 10 to 15 s a cycle at reltol 1e-4, so the schematic rows alone took 155 CPU minutes, 78 minutes of a 2-core runner before extraction and the block benches.
     - Breaks the CI limit on 2 cores
     - The whole ``.ci/run`` is held to 200 CPU minutes. The cost per cycle is cut first, each setting proved against the reference settings by a second simulation.
     - The settings table and the 2-core projection in doc/iq_channel.rst, then the timed run of the extracted channel (see `Results of build step 6`_)
     - 5, 6
   * - K3
     - The plan expected the reversed drive order to drop SFDR to about 49 dB. On the schematic it reads 72.6 to 75.2 dB, because the charge injection of the complementary gates is small against 1.6 pF.
     - A named fault is not caught by its row
     - The fault stays a listed miss against SFDR, and the same patch fails plate_order at every corner.
     - The drive_order_reversed fault entries on the extracted channel (see `Results of build step 6`_)
     - 6
   * - E1
     - Both fault patches of the channel edit only its schematic. Once the channel has a layout the rows simulate the extracted netlist, so the reversed drive order would read the clean order margin, and a restructured sheet moves the patched lines so that the patches stop applying.
     - Named faults silently lost
     - A fault on a laid-out cell patches the layout script as well and builds both. Patches are rebased when the sheet changes, and each fault is run once with its failing figure written down.
     - tests/test_schematic.py (every patch applies), the rebased patches (see `Results of build step 5`_), then the layout patch reading below 50 ps of order (see `Results of build step 6`_)
     - 5, 6
   * - E2
     - Under a layout fault a bench can probe only nets labelled in the top cell. The order bench reads P1T, HOLD and 48 select gates, and the timing bench reads P1T inside each channel, so every layout fault on them would void the run.
     - Layout faults void their runs
     - Every inner net that a bench reads is labelled on metal in the top cell. The group slices bring each select and its complement out as ports for that reason.
     - Each layout fault run once (see `Results of build step 6`_)
     - 6, 7
   * - E3
     - The P1B buffer (MB1 and MB2, 8 um hv NMOS and 16 um hv PMOS driving all 24 selects) belonged to no cell, so it would be drawn loose in the top cell of the channel, where a rule that looks only at cells from the driver generators never sees it.
     - An unringed driver passes
     - The buffer joins ``hold_logic``, and the guard-ring rule fails every sg13_hv device outside one named list of switch cells.
     - The guard-ring rule, its tests and its missing-ring fault (see `Results of build step 5`_)
     - 5
   * - E4
     - The block bench takes phase relative to the 0 degree code. OQP and OQN swapped invert every code alike, and exchanging the I and Q outputs gives -j e^(j phi), whose relative phase is exact, so both pass.
     - A wrong block passes
     - The block bench also holds the absolute phase of the 0 degree code of each output, from DC steps, and a fault swaps OQP and OQN.
     - The block bench rows and the swapped-output fault
     - 7
   * - E5
     - The 37 fF C_p budget includes the output wiring of the block, but the channel was held alone to 37 fF. At ff_cold (C_total 1.44 pF) 37 fF gives -0.220 dB and 42 fF -0.250 dB, so a channel signed off at 37 fF would leave the block about 5 fF before its gain row fails.
     - Gain row fails on the block
     - The channel takes at most 32 fF with the load, the wiring of the block at most 5 fF, and the block counts C_p at its pins against 37 fF.
     - The C_p count of the extracted channel (see `Results of build step 6`_), then of the block
     - 6, 7

Findings after build step 6
===========================

M1 to M4 come from runs on the landed channel (a fresh-clone ``.ci/run``, and
short ss_hot runs of the codes testbench on Magic's full RC netlist and on
variants of it), and S1 to S5 from a reading of the plan with the work items
for build steps 6a, 6b and 7. The review itself (*Design review of the I/Q
sampler plan*, section Review after build step 6) names S1 to S5 R1 to R5;
they are renamed here so that they do not clash with R1 to R12 above.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 25 18 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
   * - M1
     - On Magic's full RC netlist the phase error read 1.178 degrees at ss_hot (limit 1.0), against 0.759 on the reduced netlist. Every held sample kept 0.6 % of the one before: the selects closed 3.6 to 6 ns after the CLK fall, the floating bottom plates followed the top-plate reset, and the kick when the selects closed decayed through the top-plate switch with a time constant of 0.96 ns.
     - Breaks phase_error after extraction
     - The selects close as early as the order allows, the reset path is sized and routed for it, and the codes testbench measures the memory, held to at most 0.05 % on the full netlist.
     - The memory row, and the codes row on the full netlist (see `Results of build step 6a`_)
     - 6a
   * - M2
     - The offset cycle of the codes testbench was the first cycle after the start from zero. It read 1.9 mV off a steady common-mode cycle at ss_hot, which the superposition turned into a leak of the other input into the 0 degree code.
     - Wrong figure
     - A warm-up cycle comes before the offset cycle.
     - The codes testbench (see `Results of build step 6a`_)
     - 6a
   * - M3
     - K2 was wrong: the specification asks that CI end within 60 minutes, and 120 minutes is only where a run is cut off. A fresh-clone ``.ci/run`` took 43 minutes and 188 CPU minutes on 8 cores, and the ripple testbench took half of ngspice's time to resolve a spur that lies on the numerical floor, 45 dB under the limit.
     - Breaks the CI limit
     - The CI row is 60 minutes and 200 CPU minutes, with 120 as the goal. A setting is proved on the figures that it can move, and a testbench's numerical floor must stay 20 dB under its limit.
     - The timed fresh-clone run of step 6b
     - 6b
   * - M4
     - Up to about 100 ohm of VSS and VDDH wiring lay between a port and a driver. On the full netlist the XD selects of groups 3 to 0 never turned on after a code change at ss_cold with VDDL at 1.0 V, and the order margin was 6 to 9 ps shorter than on the reduced netlist.
     - Breaks order and the 1.0 V row after extraction
     - VSS and VDDH reach every driver through a mesh, at most 10 ohm from the port to any driver's source.
     - ``python3 -m cerise_shift.supply`` on the full netlist, and the order and low_logic_supply rows on it (see `Results of build step 6a`_)
     - 6a
   * - S1
     - Joining fingers alone moved the tt phase error by 0.063 degrees (tolerance 0.02) and the ss_cold order by 5.2 ps (tolerance 5), and the supplies behind a 10 ohm mesh still moved the order by about 4 ps.
     - The reduction cannot be proved
     - A supply is shorted only behind the mesh, where the comparison holds, and fingers are joined only on nets where a second simulation holds the join.
     - The reduction's proof, step 6b
     - 6b
   * - S2
     - The memory is exponential in the reset time constant, which the reduction shortened (0.80 against 0.96 ns), so a reduced 0.05 % can hide a full 0.08 %.
     - A failing channel passes
     - Nothing on the reset path is shorted or joined, and the memory must agree within 0.01 %.
     - The reduction's rules (``python3 -m cerise_shift.reduce``, tests/test_reduce.py) and its proof, step 6b
     - 6b
   * - S3
     - A 1 dB proof of the ripple spur cannot hold where the spur lies on the numerical floor, the reference deck stopped with "Timestep too small" on the full netlist, and a full-netlist pass of every row is about 640 CPU minutes.
     - The reduction cannot be proved
     - The ripple proof takes the floor of both netlists at least 20 dB under the limit, and 1 dB only where the spur stands 20 dB above the floor; the ripple deck must complete on the full netlist.
     - The reduction's proof, step 6b
     - 6b
   * - S4
     - Step 7 adds about 320 channel cycles, 95 to 150 CPU minutes, and the CI row left nothing for it.
     - Breaks the CI limit
     - Step 7 gets 60 CPU minutes of the 200, and step 6b aims at 140 for what is built now.
     - The timed runs of steps 6b and 7
     - 6b, 7
   * - S5
     - The kit's MOS subcircuits draw mismatch per instance, in netlist order from the seed, so a joined or reordered clock path draws a different circuit for the same sample.
     - The skew Monte Carlo cannot be proved
     - Clock-path devices are never joined, and the reduction writes the instances in the full netlist's order.
     - The reduction's rules (tests/test_reduce.py), then the skew Monte Carlo, step 7
     - 6b, 7

Results of build step 2
=======================

Each figure names the run that made it. "Extracted" figures come from
``signoff run signoff/primitives.toml``, and doc/level_shifter.rst holds them
at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Id
     - Run
     - Result
   * - R1
     - ``python3 study/supply_sweep.py`` (schematic, VDDL 1.1, 1.2 and 1.3 V, CLK held at 0 to 1.2 V, five corners) and the clock_sample_supply row (extracted, five corners)
     - The sampling edge moves by at most 0.0023 ps/mV on the schematic (sf_cold) and 0.0011 ps/mV after extraction (sf_cold), against 0.27 ps/mV. The fix holds.
   * - R5
     - ``python3 study/ratio_margin.py`` (schematic, the sampling-edge pull-down M1A narrowed alone, five corners, VDDL 1.2 and 1.0 V)
     - The narrowest M1A that still flips the latch is 1.32 to 1.87 um at 1.2 V and 2.36 to 4.21 um at 1.0 V, against 16 um, so the margin is 3.8 at worst (ss_cold and sf_cold at 1.0 V). A single finger of 0.39 um flips the latch at no corner. This contradicts the fix in the plan, which expects a minimum pull-down to flip slowly. To flip at 0.39 um the loads would have to be about ten times weaker (reasoned from the margin, not simulated), and the loads also set the tracking edge, which already takes 1.8 ns of its 2.5 ns at ss_hot. The weak-shifter fault therefore removes the sampling edge, and it can be caught only through the failing figure that the bench prints for a missing edge (D1).
   * - R6
     - The clock_sample_sigma row (extracted, tt, 40 samples, seeds 1 to 40), summarized by ``python3 study/samples.py``
     - Sigma 1.47 ps against 3.3 ps, mean 289.0 ps, samples from 286.0 to 292.1 ps. The fix holds.
   * - R12
     - The clock_low_supply stretch row (extracted, VDDL and CLK at 1.0 V, ss_hot, ss_cold, sf_cold) and ``python3 study/supply_sweep.py`` (schematic)
     - The slowest of the three corners is ss_hot (2224 ps), ahead of ss_cold (1789 ps) and sf_cold (1415 ps), and the schematic tracking edges at 1.0 V order the same way (1369, 1099 and 886 ps). This contradicts the finding for this clock path, whose slowest 1.0 V corner is ss_hot, not sf_cold. The plain shifter of the finding differs from this one. The stretch rows keep sf_cold, as the finding asks, and also hold ss_hot.
   * - D1
     - ``python3 -m pytest tests/test_measure.py``
     - Every clock and code figure prints its failing value when its trace lacks an edge.
   * - D4
     - The clock_order row (extracted, five corners)
     - The least margin is 204 ps at ff_cold against 50 ps.

Results of build step 3
=======================

No row of this step missed. The array figures come from ``signoff run
signoff/primitives.toml`` on the extracted array, and doc/mim_array.rst holds
them at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Id
     - Run
     - Result
   * - R2
     - The array_gain row (extracted, tt, ss_hot, ff_cold) and ``python3 study/array_parasitics.py`` on the extracted array
     - The array alone puts 11.8 fF of C_p on TOP, inside its 13 fF share of the budget, and gains -0.0703 dB at ff_cold against -0.08 dB. The count of the capacitors on TOP in the extracted netlist gives the same gain within 0.0001 dB. The top switch and the channel wiring are counted in step 5.
   * - Weights
     - The array_weight_error row (extracted, tt, ss_hot, ff_cold)
     - The worst group is B8 with 0.094 % at ff_cold against 0.5 %. Its two units under the TopMetal1 strap that joins the rows couple 0.38 fF a unit to TOP, against 0.32 to 0.34 fF for the other groups.
   * - Extraction
     - ``signoff extract signoff/primitives.toml mim_unit``
     - Magic counts 0.61 fF from TOP to the substrate for the strap of one unit, which lies over its own top plate, against 0.70 fF for the same strap over bare substrate. Most of the array's C_p is this fringe, so the gain row is held on the high side of C_p.
   * - Table 2.1
     - ``python3 -m pytest tests/test_ktc.py`` and ``python3 -m cerise_shift.ktc``
     - At 300 K every row of Table 2.1 is within 1.5 % of equation 2.5, the worst at +1.29 % (C_tot at B = 6), as the note on its temperature expects.
   * - Appendix A.1
     - ``python3 -m pytest tests/test_codegen.py``
     - The generator gives the phases 0, 270, 180 and 90 degrees, the all-C1 and all-C2 assignments and the all-zero and all-one T and R words of Appendix A.1 at 32 units, read from a fixture extracted from the report by ``python3 -m cerise_shift.report``.

Results of build step 4
=======================

The channel and its codes, order, SFDR and ripple testbenches run on the
schematic of ``iq_channel`` at the corners of their rows (``signoff run
signoff/iq_sampler.toml``), and doc/iq_channel.rst holds the figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Id
     - Run
     - Result
   * - R3
     - The plate_order row (schematic, five corners) on benches/iq_order.sch
     - In every cycle P1T opens first, the selects follow and HOLD closes last, and HOLD opens before P1T and the selects close. The least interval is 110.7 ps at ff_cold, from HOLD fully off to P1T starting to turn on. The order figure fails when any of these edges is missing (tests/test_channel.py).
   * - R4
     - The plate_order row
     - The 0, 90, 180 and 270 degree codes turn on each of the 24 selects in one of the four measured cycles, and every select is timed in its cycle.
   * - R8
     - The shorted_c2_unit_schematic fault (``signoff run``, codes testbench at tt, ss_hot and ff_cold)
     - With the B1A unit of the N-side array shorted, the phase error reads 24.9, 23.1 and 28.3 degrees at tt, ss_hot and ff_cold through the single-ended OP, so the fault fails the phase row. The differential phase error alone reads 8.2, 9.2 and 6.7 degrees, not the 0.05 degrees that the finding expects. The short pins OP only through the 0.5 um hold switch of that one unit, whose time constant on the whole 1.6 pF plate is about 13 ns (estimated from 3.8 k-ohm um, not simulated), longer than the hold, so OP keeps part of its signal. The differential reading therefore catches this fault too.
   * - R9
     - ``python3 -m pytest tests/test_channel.py``
     - Each gate edge is timed at 10 % or 90 % of VDDH by the event that it marks, for NMOS and PMOS gates alike, and the order of a select counts its worse gate.
   * - C2
     - ``python3 -m pytest tests/test_channel.py``
     - The edge pair of the finding (a select's NMOS gate through 90 % at 0 ps and 10 % at 200 ps, HOLD through 10 % at 60 ps) reads -140 ps.
   * - C3
     - ``python3 -m pytest tests/test_channel.py`` and the phase_error row
     - OP is the N-side top plate of ``iq_channel``. The codes figure also holds the 0 degree code to 0 degrees on its own, so a swapped output pair reads 180 degrees of phase error in the test.
   * - D1
     - ``python3 -m pytest tests/test_channel.py``
     - A missing cycle prints the run length for the phase and gain errors, and a missing edge prints minus the run length for the order margin.
   * - D2
     - The shorted_c2_unit_schematic fault entry
     - The patch ties only the N-side array's unit to its bottom plate and leaves the shared ``mim_array`` cell alone. See R8 above for what it reads.
   * - Drive order
     - The drive_order_reversed and drive_order_reversed_order fault entries, and ``signoff sim signoff/iq_sampler.toml sfdr`` on a copy with the patch applied
     - With the selects falling before the top-plate switch the SFDR reads 75.2, 72.6 and 74.0 dB at tt, ss_hot and ff_cold. This contradicts the first review, which found about 49 dB, so the SFDR row of the specification does not catch this fault in this channel, and the fault stays open in signoff/pending. The order row catches it (-146 ps at ff_cold).
   * - D3
     - The ripple_spur row (schematic, five corners), the ripple_hv_spur stretch row (schematic, tt) and ``python3 -m pytest tests/test_spectrum.py``
     - Both ripple benches run the 0 degree code in the Q role. Its fundamental reads -0.09 to -0.12 dBFS, so the spur is read against a full-scale output. The worst spur is -94.0 dBFS at ss_hot with the ripple on VDDL and -56.1 dBFS at tt with the ripple on VDDH. In the tests, a fundamental 1.1 or 2 dB low prints a failing spur and one 0.9 dB low does not.

Cases on the shipped block
==========================

C1, C2 and C3 are cases 1, 2 and 3 of the second review. Each fix is a rule
under `Rules for the later build`_. C2 and C3 are covered in build step 4 (see
`Results of build step 4`_). The iq_sampler and its benches are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 25 18 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
   * - C1
     - No row reads the outputs of iq_sampler, so a Q instance with VIP and VIN swapped on its other-channel input (or with swapped code pins) passes DRC, LVS, skew and power while its output at 90 degrees is inverted and the pair gives an image. Output wiring of 10 fF on top of the budgeted 37 fF also escapes the gain row and gives 0.28 dB at ff_cold (C_total 1.44 pF).
     - A wrong block passes every row
     - `Outputs of the shipped block`_
     - Bench on the extracted iq_sampler. Not built yet; listed as pending.
     - 7
   * - C2
     - The plan times every select at 90 % (NMOS gate) and 10 % (PMOS gate), which is right only where a select starts to turn off. With 200 ps select edges, an NMOS gate through 90 % at 0 ps and 10 % at 200 ps and P2 through 10 % at 60 ps give +60 ps, while the true margin is -140 ps with the input tied to VCM through two conducting switches.
     - Order row passes with overlap
     - `Order thresholds`_
     - Order row, and a unit test of the order post-processing with this edge pair (see `Results of build step 4`_)
     - 4
   * - C3
     - The Ports table names no side for OIP and OIN, and the benches compute V_topN - V_topP, so they pass either way. With VIP - VIN = +1 V at the 0 degree code the P-side plate goes to 0.5 V and the N-side plate to 1.5 V, so OIP on the P side gives -1 V (180 degrees).
     - Output inverted
     - `Output polarity`_
     - The codes bench of iq_channel (see `Results of build step 4`_), then every model and the port labels of iq_sampler
     - 4, 7

Rules for the later build
=========================

Outputs of the shipped block
----------------------------

A bench on the extracted iq_sampler drives the block through its own ports
(VIP, VIN, VQP, VQN, CLK and the code pins). It switches every code pin of
TI[5:0], RI[5:0], TQ[5:0] and RQ[5:0] in turn, and holds both differential
outputs (OIP - OIN and OQP - OQN) to the limits of the phase error and gain
error rows. A swapped input pair or code pin then shows as a phase error.
Output wiring that iq_sampler adds to a top-plate node counts in the C_p
budget of the architecture document (section Budgets). The gain row runs on
iq_channel and never sees that wiring.

Order thresholds
----------------

The order post-processing times each gate edge by the event that it marks:

=========================  =====================  =====================
Event                      NMOS gate              PMOS gate
=========================  =====================  =====================
Switch starts to turn off  90 % of VDDH, falling  10 % of VDDH, rising
Switch fully off           10 % of VDDH, falling  90 % of VDDH, rising
Switch starts to turn on   10 % of VDDH, rising   90 % of VDDH, falling
=========================  =====================  =====================

For a transmission gate, the gate that gives the smaller margin counts. With
the edge pair of the C2 row, the unit test of the order post-processing must
report -140 ps. The margin is the smallest of these intervals at every driver:

- P1T fully off to each select starting to turn off,
- each select fully off to P2 starting to turn on,
- P2 fully off to P1T and to each select starting to turn on.

Output polarity
---------------

The Ports table of the architecture document must name the side of each output:

====  =================
Port  Top plate
====  =================
OIP   I channel, N side
OIN   I channel, P side
OQP   Q channel, N side
OQN   Q channel, P side
====  =================

The assignment follows from the charge transfer, which inverts each side::

    V_top - VCMT = -sum_g C_g (V_src(g) - VCM) / (C_total + C_p)

Every bench and model computes the outputs as OIP - OIN and OQP - OQN by port
name, so a swapped assignment reads as 180 degrees of phase error.

Where each finding lands
========================

==================================================  ==========================================================
Build step                                          Findings
==================================================  ==========================================================
2, level-shifter core and matched pair              R1 (clock-path sweep), R5 (ratio margin), R6 (one path), R12, D1, D4
3, unit array, code generator and kT/C table        R2 (the array's share of C_p)
4, channel schematic and benches                    R3, R4, R8, R9, C2, C3, D1, D2, D3
5, driver cells, group slices and guard-ring rule   K1, K2, E1 (rebased patches), E3, R10 (schematic projection)
6, channel layout and sign-off                      R1 (ripple row), R2, R10, R12, K3, E1 (layout patch), E2, E5
6a, track settling and supply mesh                  M1, M2, M4
6b, proved reduction and CI budget                  M3, S1, S2, S3, S4
7, iq_sampler layout, timing bench and faults       R5, R6 (skew rows), R7, R8 (fault entry), C1, C3 (ports), E2, E4, E5, S4, S5
8, charge-sharing model and binding rows            R11
==================================================  ==========================================================

Guard-ring rule
===============

The guard-ring rule fails every sg13_hv device that no closed tap ring of its
own type encloses. An NMOS needs a p+ substrate ring (Activ under pSD, outside
NWell) and a PMOS needs an n+ n-well ring (Activ in NWell, outside pSD). The
rule flattens the top cell and takes each diffusion island that holds a gate
under ThickGateOx as one device, so a multi-finger device or a matched pair
counts once. The type of a device is read from the implant beside its gates,
because an n-well ring lays its well over an NMOS drawn inside it. A ring counts
only if its Activ forms a closed loop whose hole holds the whole island. You
run the rule on one cell with::

    python3 -m cerise_shift.guard_rings build/gds/ls_code.gds ls_code

``make rings`` runs it on every cell of the Makefile variable ``RING_CELLS``
and stops at the first failure, and ``make check`` runs ``make rings`` before
pytest and signoff. When you add a cell that holds driver devices, add it to
``RING_CELLS``.

The rule prints one line for each device, with the cell that holds its gate
shapes, its centre in um in the top cell and its result, and a count line last.

.. list-table:: Results of the guard-ring rule
   :header-rows: 1

   * - Result
     - Meaning
   * - ``pass``
     - a closed ring of the right type encloses the device
   * - ``exempt``
     - the device sits in a switch cell
   * - ``FAIL ... no ring``
     - no ring surrounds the device
   * - ``FAIL ... ring open``
     - a tap of the right type surrounds the device but does not close, such as
       a ring with a 5 nm gap in its Activ
   * - ``FAIL ... ring of the wrong type``
     - a substrate ring encloses a PMOS, or an n-well ring an NMOS
   * - ``FAIL ... device crosses its ring``
     - the device diffusion overlaps or abuts the Activ of a closed ring

The exit status is 0 when no device fails and 1 when one does. A cell with no
sg13_hv device also exits with 1, with the message ``nothing was checked``,
because the rule has then judged nothing. A missing GDS, a missing top cell, a
file that is no GDS and wrong arguments exit with 2 and a message on standard
error.

Switch devices
--------------

The devices of the transmission gates (cells ``tgate_<N>u``), the top-plate
switch (``top_switch``) and the hold switches (``hold_switch_<N>u``) are exempt,
wherever such a cell sits in the instance path. The list is the constant
``SWITCH_CELLS`` of the rule. These switches are placed beside the arrays, not
among the drivers, and their gates are driven by the clock path, the hold logic
and the select drivers, which the rule holds to rings. A ring around every
switch would add area and wire length on the signal path, and the wiring of the
top-plate node counts against the C_p budget of the array. Every other hv
device counts as a driver, so a device drawn loose in any other cell fails.

Results
-------

The table holds the count line of ``make rings`` for the cells of
``RING_CELLS``, and of ``python3 -m cerise_shift.guard_rings
build/gds/CELL.gds CELL`` for the switch cells and the bare hv primitives.

=====================================================================  =======  ======  ======  =======
Cell                                                                   Devices  Ringed  Exempt  Failing
=====================================================================  =======  ======  ======  =======
``level_shifter``                                                      2        2       0       0
``clock_path``                                                         26       26      0       0
``ls_code``                                                            6        6       0       0
``nmos_hv_ring``                                                       1        1       0       0
``pmos_hv_ring``                                                       1        1       0       0
``nmos_hv_ring_min``                                                   1        1       0       0
``pmos_hv_ring_min``                                                   1        1       0       0
``nmos_hv_pair``                                                       1        1       0       0
``pmos_hv_pair``                                                       1        1       0       0
``tgate_1u``, ``tgate_2u``, ``tgate_4u``, ``tgate_8u``, ``tgate_16u``  2        0       2       0
``nmos_hv_f4``, ``nmos_hv_f10``, ``nmos_hv_min``, ``nmos_hv_m2m2``     1        0       0       1
``pmos_hv_f4``, ``pmos_hv_f10``, ``pmos_hv_min``, ``pmos_hv_g2``       1        0       0       1
=====================================================================  =======  ======  ======  =======

Cells that share a row report the same counts.

The bare primitives carry their own body tie but no ring, so the rule reports
their device as failing with ``no ring``. That is why they are not in
``RING_CELLS``. The lv cells and the MIM cells hold no sg13_hv device, so the
rule fails them with ``nothing was checked``, and they are left out of
``RING_CELLS`` as well.

The fault ``missing_guard_ring`` of signoff/primitives.toml deletes the n-well
ring of the PMOS row of ``ls_code``. ``signoff run signoff/primitives.toml
--only faults`` catches it, because the rule fails the three PMOS of that row
with ``no ring`` (6 devices, 3 ringed, 0 exempt, 3 failing) and passes the
clean ``ls_code``.

Results of build step 5
=======================

Build step 5 drew the driver cells (``select_s``, ``select_l``,
``hold_logic``, ``top_switch``) and the five group slices, signed each off in
``signoff run signoff/primitives.toml`` (drc, lvs and pex pass on all 35
cells), rebuilt the channel schematic from these cells, and added the
guard-ring rule. Finding K2 of the review after build step 4 puts the whole
``.ci/run`` at 200 CPU minutes (100 minutes on a 2-core runner) and asks that
the cost of each channel cycle be cut first. doc/iq_channel.rst, sections
Simulator settings and Budget, holds the tables behind that row.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Id
     - Run
     - Result
   * - K1
     - The kit's KLayout LVS deck (libs.tech/klayout/tech/lvs/run_lvs.py, ``--run_mode=deep``) on every cell of signoff/primitives.toml, against its schematic netlist with each kit device call written as a CDL element (an X line that calls sg13_hv_nmos becomes an M line, cap_cmim a C line), because the deck's reader builds devices only from element lines and turns an X call into an empty subcircuit
     - All 35 cells match, among them ``nmos_hv_pair``, ``level_shifter`` and ``clock_path`` with their shorted dummy (paired as w 8 um, l 0.45 um on both sides) and the nine new cells. signoff lvs passes on all 35 as well. Four broken copies (the pair's dummy left out, the shifter's dummy at 4 um, the array's 16-unit group at 15 units, a gate moved in the clock path) each fail the kit's deck, so its match is not empty. The conversion is a one-off script, not part of the project.
   * - E1
     - ``signoff run signoff/iq_sampler.toml --only faults`` on the rebuilt channel schematic, and tests/test_schematic.py, which applies every patch under tests/faults to a copy of the files it names
     - Both channel patches were rebased on the new sheet and still fail their rows: the shorted C2 unit reads 24.9, 23.2 and 28.3 degrees of phase error at tt, ss_hot and ff_cold, and the reversed drive order -178, -236, -175, -146 and -162 ps of order margin at the five corners. The reversed drive order still reads 75.4, 72.7 and 74.1 dB of SFDR, so the SFDR row still misses it (K3). The faults check itself ended in ERROR on that run, because its clean comparison got one core and passed its time-out, while each fault's own run completed. Build step 6 patches the layout script as well (see `Results of build step 6`_).
   * - E3
     - ``make rings`` (python3 -m cerise_shift.guard_rings on every cell of RING_CELLS), ``python3 -m pytest tests/test_guard_rings.py`` and the missing_guard_ring fault of signoff/primitives.toml
     - MB1 and MB2 are in ``hold_logic``, whose 14 devices are all ringed. The rule looks at every sg13_hv device in the flattened cell and exempts only the devices in cells named tgate_<N>u, top_switch and hold_switch_<N>u. Each slice reads 66 devices, 48 ringed and 18 exempt, and a device drawn loose in any other cell fails, as the tests show. The fault deletes the n-well ring of the PMOS row of ``ls_code``, and the rule fails its three PMOS.
   * - K2
     - ``python3 study/bench_settings.py`` (reference settings against the chosen ones, schematic, tt and one extreme corner of each channel testbench), one ``signoff run signoff/iq_sampler.toml`` with the chosen settings, counted by ``python3 study/run_cost.py``, and the CPU of pytest and of ``signoff run signoff/primitives.toml``
     - Every channel testbench now saves only its written vectors, and every one but the ripple testbench uses KLU. The codes, SFDR and ripple_hv testbenches run at reltol 3e-4 and the order testbench at 2e-4. The ripple testbench keeps reltol 1e-4 and the Sparse solver, because its spur lies on the numerical floor of the run and KLU alone moved it by 1.25 dB. The review's reltol 1e-3 moved the phase error by 0.066 degrees, the SFDR by 1.15 dB and the order margin by 27 ps. Run side by side, a channel cycle costs 9.0 s of CPU instead of 14.1 s (codes, tt), 7.1 s instead of 13.1 s (SFDR) and 7.6 s instead of 13.0 s (ripple_hv), and every figure agrees with the reference within its tolerance. The whole run took 1.10 million Newton iterations against about 1.48 million with the reference settings, and 156 CPU minutes on the loaded 8-core machine (about 102 at the rate of a deck run alone). With pytest (13.5 CPU minutes), the primitives run (17.0) and the build, ``.ci/run`` comes to 187 CPU minutes, at least 94 minutes on a 2-core runner, inside the 100 minutes only before extraction. With the block testbenches and an extraction factor of 1.5 to 2, which has not been run, the iq_sampler run would take 210 to 425 CPU minutes against its 140, so the settings alone do not close K2.

Results of build step 6
=======================

Build step 6 drew the layout of ``iq_channel`` from the signed-off cells and
moved every channel row onto its RC extraction. On the extracted channel the
HOLD gate rose too late and too slowly for the bottom plates to settle before
the read at ss_hot, so the hold switches went from 0.5 to 1 um a unit and the
hold logic was strengthened (``HOLD_SIZES`` in cerise_shift/schematic.py);
the second simulation of the reduced extraction then led to the HOLD delay at
l 1.5 um. doc/iq_channel.rst holds the tables behind each row below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Id
     - Run
     - Result
   * - R2, E5
     - ``python3 study/array_parasitics.py --channel build/extracted/magic/iq_channel.spice`` after ``signoff extract signoff/primitives.toml mim_array``, on Magic's RC extraction of the channel at ff_cold
     - C_p of each top-plate node is 27.01 fF with the 10 fF load: 11.82 fF in the array, 3.41 fF in the top-plate switch and 1.78 fF of wiring, against the channel's 32 fF, which leaves the block's 5 fF of output wiring inside the 37 fF budget. The count predicts -0.160 dB for the 0 degree code at ff_cold; the codes row at ff_cold reads that code at -0.1605 dB and its worst code at 0.164 dB, inside the row's 0.25 dB.
   * - R10, K2
     - One whole ``signoff run signoff/iq_sampler.toml`` with every channel row on the reduced extraction, counted by ``python3 study/run_cost.py``
     - The rows took 13,855 CPU seconds and the faults 3,913, 296 CPU minutes for 1.07 million Newton iterations, about 1.9 times the schematic run for the same iterations; at the faults' lighter rate of 10.8 ms an iteration the run would take about 193. Against the iq_sampler run's 140 CPU minutes and the whole ``.ci/run``'s 200 it is over at either rate, and on a 2-core runner ``.ci/run`` would take 113 to 164 minutes against the 120 of CI. The reduced extraction is the cut this step tried; its second simulation against Magic's full netlist does not prove it (phase error at ss_hot 0.42 degrees lower, order 6 to 9 ps longer). The ripple testbench takes 39 % of the run. No row, corner or fault was dropped, and signoff/pending lists the budget as open.
   * - R1
     - The ripple_spur row at all five corners and the ripple_hv_spur stretch row at tt, on the reduced extraction
     - The row passes at every corner: -99.2, -66.6, -96.8, -96.1 and -100.7 dBFS at tt, ss_hot, ss_cold, ff_cold and sf_cold against -54. At ss_hot the spur rose by 29 dB from the schematic's -95.7, at the corner where the phase error grows; the cause was not run apart. The stretch row on VDDH reads -55.3 dBFS at tt, inside -54 by 1.3 dB. The ripple testbench could not be run on Magic's full netlist (it stopped at 2 ps).
   * - R12
     - The low_logic_supply stretch row (order at VDDL 1.0 V at ss_hot, ss_cold and sf_cold) on the reduced extraction, and the same decks on Magic's full netlist
     - The reduced extraction reads 343.7, 140.9 and 74.9 ps. On the full netlist the XD selects of groups 3 to 0 do not turn on at ss_cold within the tracking phase that follows a code change 8 ns earlier, so the row reads a missing edge there; at ss_hot and sf_cold it reads 337.7 and 69.2 ps. The code shifters at VDDL 1.0 V are too slow on the drawn supply wiring, which the stretch row shows and signoff/pending lists.
   * - K3
     - The drive_order_reversed fault on the reduced extraction
     - The SFDR falls from 72.3, 63.5 and 74.5 dB to 59.9, 59.7 and 61.6 dB at tt, ss_hot and ff_cold, still above the row's 54 dB, so the sfdr row misses the fault on the extracted channel as on the schematic and the miss stays on signoff/pending with these figures. plate_order catches the same patch at every corner (-537 to -934 ps).
   * - E1
     - The faults shorted_c2_unit_layout, shorted_c2_unit, drive_order_reversed and drive_order_reversed_order in the same whole run; each layout patch also edits cerise_shift/channel_layout.py, and each fault build makes the GDS and the reduced netlist
     - Every fault applies and builds. The layout-only short fails lvs (12 cap_cmim against 13, OP joined to the N-side 1-unit bottom plate); the short in schematic and layout fails phase_error at 57.5, 42.2 and 73.2 degrees; the reversed order fails plate_order at all five corners and is missed by sfdr (K3). The faults check ends open only on that listed miss.
   * - E2
     - The order testbench on the extracted channel, which probes P1T, HOLD and the 48 select gates through labels in the top cell, in the clean run and under the layout faults
     - No run was voided: every probed net exists in the reduced netlist (tests/test_reduce.py) and the order runs under drive_order_reversed_order read every edge. LVS passes with the inner labels in place.

Results of build step 6a
========================

Build step 6a repaired the track settling and the supplies of the channel.
The clock path makes P1B from Y and P2 instead of P1T, the top-plate switch is
20/0.45 um, the reset path, the inputs, VCM and the supplies are drawn on the
upper metals, and the HOLD driver is twice as wide with a shorter P2 delay.
doc/iq_channel.rst (sections Track settling and Supply mesh) holds the tables
behind each row below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Id
     - Run
     - Result
   * - M1
     - ``python3 study/reduction_proof.py --bench codes --bench order`` on commit 0d32362, with the codes testbench and its memory cycles on Magic's full RC netlist at tt, ss_hot and ff_cold
     - The phase error reads 0.039, 0.152 and 0.060 degrees (1.178 at ss_hot before), the gain error 0.176, 0.168 and 0.195 dB, and the memory 0.0030, 0.0021 and 0.0173 %, inside the memory row's 0.05 %. The selects now start to close 2.5 ns after the CLK fall at ss_hot, 1.1 ns earlier, and the top plate recovers through twice the switch and a VCMT trunk of 4.9 ohm. C_p of each top-plate node is 31.68 fF at ff_cold (``python3 study/array_parasitics.py --channel``), inside the channel's 32 fF.
   * - M2
     - The codes testbench with its warm-up cycle (tests/test_channel.py, tests/test_channel_sim.py)
     - The figures skip the warm-up cycle. The superposition now agrees with the direct runs within 0.0244 degrees and 0.00296 dB on the schematic at tt, where the offset cycle at the start from zero had made it 0.0527 degrees.
   * - M4
     - ``python3 -m cerise_shift.supply build/extracted/magic/iq_channel.spice`` on the same commit, and the order testbench on Magic's full netlist at its five corners and the three 1.0 V runs
     - The greatest resistance from the VSS pin to a device falls from 83.6 to 24.0 ohm and from the VDDH pin from 96.0 to 31.3 ohm. Every driver lies within the 10 ohm of the supply budget: the count of the devices that drive P1T, P1B, P1BD, P1BDB, HOLD, P2 and the selects (``--driver``) passes with 9.63 ohm on VSS and 7.88 ohm on VDDH at worst. 121 of the 239 devices on VSS and 79 of the 293 on VDDH lie further out, tied-off dummies included; none of them drives a switch gate. They are the latch devices and small inverters inside the code shifters, the clock path and the hold logic, whose own cells put 18 to 31 ohm between the ring and a narrow source stripe with one contact. The order rows read 207.0 to 551.3 ps at the five corners and 243.4 to 576.0 ps at VDDL 1.0 V, and every select turns on at ss_cold with VDDL at 1.0 V.

Results of build step 6b
========================

Build step 6b chose the ripple testbenches' settings on the numerical floor,
measured the cost of a CI run, and began the proof of the reduction against
Magic's full netlist. doc/iq_channel.rst (sections Ripple settings, Codes
settings on the repaired channel, Reduced extraction and Budget) holds the
tables behind each row below. The proof is not complete, and CI does not yet
keep to its 140 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Id
     - Run
     - Result
   * - M3
     - Fresh-clone ``.ci/run`` with an empty HOME, timed with ``/usr/bin/time -v`` on 8 cores with nothing else running, on commit f2c8eae and on the commit that closes this step
     - On commit f2c8eae the run passed in 59.1 minutes of wall time and 213 CPU minutes (12,726 s user, 70 s system), within the 60 minutes by 56 s and over the 200 CPU minutes; ngspice took 9,507 s of it (``python3 study/run_cost.py``). The ripple testbench, which had taken 5,473 s, took 1,103 s at its new settings, but the codes testbench with its warm-up and memory cycles took 2,036 s and its fault 1,621 s. The cuts that followed (the ripple_hv settings, one ngspice thread in the tests, the tests on the GDS of the build, the tests beside the sign-off, and a channel layout that builds in 17 s instead of 132 s) are timed in doc/iq_channel.rst, section Budget.
   * - S1
     - ``python3 -m cerise_shift.reduce`` with each set of options on Magic's netlist of the repaired channel, and ``python3 study/reduction_proof.py --bench sfdr --bench ripple_hv``
     - Every reduction that keeps the reset path whole and the supply mesh in place keeps 69 % or more of the full netlist's 4,151 nodes, because no inner node below 1 ps can be eliminated, so none is cheaper to simulate by much; the rows keep the former reduction (968 nodes), which is not proved. Of the rows run on both netlists, ripple_hv at tt agrees (-58.04 against -58.50 dBFS, floors -86.2 and -96.0 dBFS) and the order row does not (332.3 against 326.3 ps at tt). The full netlist's SFDR runs were stopped after more than an hour of CPU at each corner so that the CI run could be timed alone, and the ripple row has not run on the full netlist. The proof is also limited by the extraction itself: ``signoff extract`` orders Magic's netlist of the same GDS differently on each run, which moved the phase error of the reduced netlist by up to 0.026 degrees between two builds of one commit, more than the 0.02 degrees of the tolerance.
   * - S2
     - The memory in the settings comparison and in the proof, each with its 0.01 % (``study/channel_runs.py``), and the codes and order rows of the present reduction against the full netlist
     - The reduction reads the memory 0.0004 % at ff_cold where the full netlist reads 0.0173 %, outside the 0.01 %, because it shorts the reset path; the rules that keep the reset path whole are in ``python3 -m cerise_shift.reduce`` (tests/test_reduce.py) but no reduction under them is proved yet. Its plate_order in the CI run of commit f2c8eae reads 1.3 to 6.6 ps longer than the full netlist's in the proof run of commit 0d32362 (the same channel), past the 5 ps at tt, ff_cold and sf_cold and at 1.0 V at ss_cold and sf_cold.
   * - S3
     - ``python3 study/bench_settings.py --floor --bench ripple --options "reltol=1e-3 klu"`` and the same for the other candidates, with ``--bench ripple`` against the reference at tt and ss_hot
     - With the track settling repaired, the ripple spur lies on the numerical floor at every corner, ss_hot included (-106.0 dBFS against a floor of -109.5 with the reference settings), so the 1 dB comparison of the spur holds nowhere. Reltol 1e-3 with KLU is the loosest setting whose floor lies at least 20 dB under the limit at all five corners (-84.2 dBFS at worst) and whose spur with the ripple does at tt and ss_hot (-95.5 dBFS at worst); reltol 3e-3 reads -71.8 dBFS of floor at sf_cold. A ripple run takes a fifth of its former CPU time.
   * - K3
     - The faults drive_order_reversed and drive_order_reversed_order in the timed CI runs of commits f2c8eae and de34f3f
     - On the repaired channel the reversed drive order takes the SFDR to 53.91, 53.40 and 56.48 dB at tt, ss_hot and ff_cold (run of f2c8eae), so the sfdr row now catches the fault at tt and ss_hot, by 0.09 and 0.60 dB, and its pending row is gone. The margin is thin, so the plate_order entry for the same patch stays; it fails by more than 700 ps at every corner.

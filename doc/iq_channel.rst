==========
iq_channel
==========

``iq_channel`` is one channel of the I/Q phase-shifting sampler. It samples
the differential own input (AP, AN) and the other channel's input (BP, BN)
onto two arrays of 32 ``cap_cmim`` units, and after the hold phase its top
plates carry the phase-shifted sample. The same cell serves as the I channel
(own input VI) or the Q channel (own input VQ). It is drawn as a schematic
from the signed-off cells only: ``mim_array``, ``tgate_*``, ``clock_path``,
``ls_code`` and hv MOS devices. Its layout comes in the next build step.

Circuit
=======

Each side has one ``mim_array``. The P-side top plate is ON and the N-side
top plate is OP, so OP - ON follows AP - AN at the 0 degree code (design
review C3). While CLK is low the top plates are held at VCMT by one hv NMOS
each (10/0.45 um in 4 fingers, gate P1T), and every group's bottom plate
follows one of four sources through a transmission gate:

======  ===========  ============  =====  =====
Select  P side       N side        T bit  R bit
======  ===========  ============  =====  =====
OD      AP           AN            0      0
OC      AN           AP            0      1
XD      BP           BN            1      0
XC      BN           BP            1      1
======  ===========  ============  =====  =====

The gate of a group of n units is n fingers of the 1-unit gate (w_n 1.85 um,
w_p 3.7 um), so every group tracks with the same time constant. The 1-unit
gate of the plan (1.4 and 2.8 um) missed the tracking rows of ``tgate_1u`` and
``tgate_16u`` (132 and 130 ps against 120 ps), so it was widened at the same
1:2 ratio until they held (102 and 101 ps, extracted at tt). On the CLK
rise P1T opens the top-plate switches first, the selects then open the
transmission gates, and only then does HOLD close the hold switches (hv NMOS,
0.5 um a unit), which take every bottom plate to VCM.

``clock_path`` makes P1T, P1B and P2 from CLK. Twelve ``ls_code`` shifters
move T5 to T0 and R5 to R0 to 3.3 V, each with its complement. A select driver
is a NAND of P1BD and the two decoded code bits, which drives the PMOS gates
(SELB), beside a NOR of P1BDB and their complements, which drives the NMOS
gates (SEL). P1BD and P1BDB buffer P1B for the 24 drivers. The drivers of the
16 and 8-unit groups (``select_l``) are four times the size of the others
(``select_s``).

HOLD is P2 AND a copy of P2 delayed by two long-channel inverters. It rises
about a nanosecond after P2, by which time every select is off, and falls two
gates after P2. Without the delay P2 rose before the selects of the larger
groups were off, because the selects follow P1B through the buffer and their
own gate, while P2 follows P1B inside the clock path.

.. list-table:: Ports of ``iq_channel``
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - AP, AN
     - 1.65 V +/- 0.5 V
     - own input (VI in the I role, VQ in the Q role)
   * - BP, BN
     - 1.65 V +/- 0.5 V
     - other channel's input
   * - OP, ON
     - VCMT +/- 0.5 V
     - held output: OP is the N-side top plate, ON the P-side one
   * - CLK
     - 0 to 1.2 V
     - low: track, rising edge: sampling instant
   * - T5 to T0, R5 to R0
     - 0 to 1.2 V, static
     - code words, bit 5 for the group of 16 units down to bit 0 for the second single unit
   * - VCM, VCMT
     - 1.65 V, 1.0 V
     - bottom-plate level during hold, top-plate level during tracking
   * - VDDL, VDDH, VSS
     - 1.2 V, 3.3 V, 0 V
     - supplies

The channel holds 587 transistors against the plan's 600
(``python3 -m cerise_shift.netlist build/netlist/iq_channel.spice iq_channel``):

=========================================  ===========
Part                                       Transistors
=========================================  ===========
24 select drivers of 12                    288
12 code shifters of 12                     144
48 transmission gates of 2                 96
``clock_path``                             31
hold switches, top switches, buffers, HOLD 28
=========================================  ===========

The schematic, the select drivers and the testbenches are drawn by
``python3 -m cerise_shift.schematic`` from cerise_shift/schematic.py. A test
holds the committed files equal to what the command writes.

Testbenches
===========

Both testbenches run CLK at 50 MHz from 0 to the corner's vdd, load each
output with 10 fF and change codes and inputs 2 ns into the hold phase. A held
output is read 1 ns before the CLK fall that ends its hold. Both start from
zero (``uic``), because the operating point of the latches did not converge at
ff_cold, and the first 10 ns of tracking settle every node.

Codes
-----

benches/iq_codes.sch runs 39 cycles: an offset cycle with both inputs at the
common mode, then for each of the 19 configurations one cycle with the own
input at +1 V differential and one with the other input. The base
configuration has every group on OD, and each of the 18 others moves one group
to OC, XD or XC. ``python3 -m cerise_shift.channel codes`` subtracts the offset
cycle, adds the changes of each group to the base by superposition, and forms
the complex gain of all 128 codes of a turn in both roles (I: own - j other,
Q: own + j other). It reads the differential output and each top plate, the
single-ended ones scaled by 2 and -2. The phase error is taken against the
code's ideal phase relative to the 0 degree code of the same role and
measurement, and the 0 degree code must read 0 degrees on its own, which a
pair of outputs taken the wrong way round would not. The gain error is the
differential gain against the code's ideal gain, so C_p counts.

The superposition is checked against direct runs of the 0, 45, 135 and 270
degree codes in both roles (benches/iq_codes_direct.sch, run by
tests/test_channel_sim.py). At tt on the schematic the two agree within
0.009 degrees and 0.0016 dB for every code, role and measurement, against
0.05 degrees and 0.01 dB.

Order
-----

benches/iq_order.sch runs a warm-up cycle and then the 0, 90, 180 and 270
degree codes, which turn on each of the 24 selects in one cycle. ``python3 -m
cerise_shift.channel order`` times every gate by the event that it marks, as
doc/design_review.rst, section Order thresholds, lists, and takes the least
interval of P1T fully off to each select starting to turn off, each select
fully off to HOLD starting to turn on, and HOLD fully off to P1T and to each
select starting to turn on. It also prints the least time that P1T stays fully
on in a cycle (track_ps).

Results on the schematic
========================

The figures below come from ``signoff run signoff/iq_sampler.toml``, which
holds the schematic of ``iq_channel`` to the rows until its layout exists.

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_error (at most 1.0 deg)
     - gain_error (at most 0.25 dB)
     - plate_order (at least 50 ps)
     - low_logic_supply, VDDL 1.0 V (stretch, at least 50 ps)
   * - tt
     - 0.011 deg
     - 0.078 dB
     - 176.7 ps
     -
   * - ss_hot
     - 0.013 deg
     - 0.072 dB
     - 295.4 ps
     - 304.6 ps
   * - ss_cold
     -
     -
     - 148.9 ps
     - 162.0 ps
   * - ff_cold
     - 0.014 deg
     - 0.086 dB
     - 110.7 ps
     -
   * - sf_cold
     -
     -
     - 114.9 ps
     - 126.0 ps

The worst phase error is on a single-ended plate. The gain error is mostly
C_p on the schematic (the 10 fF load and the junction of the top-plate
switch), because the 0 degree code reads 0.9911 at tt. The extracted array
adds about 12 fF a side, which doc/mim_array.rst reports. At every corner the
least order interval is from HOLD fully off to P1T starting to turn on, at the
start of tracking. P1T stays fully on for 8.9 to 9.5 ns of each cycle.

With the shorted C2 unit fault in place (tests/faults/shorted_c2_unit_schematic.patch,
the B1A unit of the N-side array tied to its bottom plate), the same run
reads 24.9, 23.1 and 28.3 degrees of phase error at tt, ss_hot and ff_cold,
through the single-ended OP. The differential phase error alone is 8.2, 9.2
and 6.7 degrees, not inside 1 degree as design review R8 expects, because the
one-unit hold switch cannot pin the whole N-side plate during the hold.

Budget
======

ngspice counts the CPU seconds of each run (``rusage time``, in the run's
log under build/signoff/iq_sampler/spec/), which one ``signoff run
signoff/iq_sampler.toml`` on 8 cores gave as follows:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Cycles
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
   * - codes
     - 39
     - 333 s
     - 327 s
     -
     - 354 s
     -
   * - order
     - 5
     - 51 s
     - 49 s
     - 54 s
     - 54 s
     - 61 s
   * - order at VDDL 1.0 V
     - 5
     -
     - 43 s
     - 48 s
     -
     - 50 s

That is 8.4 to 12 s a channel cycle on the schematic. One run of these rows
costs 1,014 s of codes and 410 s of order, and the shorted-unit fault runs the
codes rows again (about 1,000 s): about 40 CPU minutes for 274 channel
cycles. The plan counts 8.8 s a cycle for the extracted channel, but the
schematic alone already takes 8.7 s a cycle in the codes testbench, so the
plan's 1,094 cycles would cost about 159 CPU minutes before extraction, the
whole of the 160-minute budget. The extracted channel adds the array and
wiring capacitance to the same nodes and has not been timed yet. Expect the
budget to be exceeded unless the testbenches get cheaper (a coarser reltol in
the order testbench, or fewer cycles), and time the extracted run in the
layout step.

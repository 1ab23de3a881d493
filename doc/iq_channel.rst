==========
iq_channel
==========

``iq_channel`` is one channel of the I/Q phase-shifting sampler. It samples
the differential own input (AP, AN) and the other channel's input (BP, BN)
onto two arrays of 32 ``cap_cmim`` units, and after the hold phase its top
plates carry the phase-shifted sample. The same cell serves as the I channel
(own input VI) or the Q channel (own input VQ). Its schematic and its layout
are built from the signed-off cells only: two ``mim_array``, two
``top_switch``, the group slices ``slice_16``, ``slice_8``, ``slice_4``,
``slice_2`` and ``slice_1`` (twice), ``clock_path``, ``hold_logic`` and
twelve ``ls_code``. A slice holds the four select drivers, the eight
transmission gates (``tgate_*``) and the two hold switches of one group. The
layout places the cells as instances and joins them with its own wiring.

Circuit
=======

Each side has one ``mim_array``. The P-side top plate is ON and the N-side
top plate is OP, so OP - ON follows AP - AN at the 0 degree code (design
review C3). While CLK is low the top plates are held at VCMT by one hv NMOS
each (20/0.45 um in 8 fingers, gate P1T), and every group's bottom plate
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
1 um a unit), which take every bottom plate to VCM.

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
     - 0 to 1.2 V, from a driver on a quiet supply apart from VDDL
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

The channel holds 588 transistors against the plan's 600
(``python3 -m cerise_shift.netlist build/netlist/iq_channel.spice iq_channel``).
The count includes the shorted dummy NMOS of ``clock_path`` (8 um in 2
fingers, every terminal on VSS), which its layout draws:

==================================  =========  ====  ===========
Cell                                Instances  Each  Transistors
==================================  =========  ====  ===========
``slice_16`` to ``slice_1``         6          66    396
``ls_code``                         12         12    144
``clock_path``                      1          32    32
``hold_logic``                      1          14    14
``top_switch``                      2          1     2
==================================  =========  ====  ===========

A slice counts 48 transistors in its four select drivers, 16 in its eight
transmission gates and 2 in its hold switches. ``hold_logic`` holds the P1B
buffer and the HOLD gate.

The channel schematic, the schematics of its new cells (the slices, ``hold_logic``,
``top_switch``, ``select_l`` and ``select_s``) and the testbenches are drawn by
``python3 -m cerise_shift.schematic`` from cerise_shift/schematic.py. A test
holds the committed files equal to what the command writes.

Layout
======

cerise_shift/channel_layout.py draws the layout (``make build/gds/iq_channel.gds``)
from the signed-off cells. Every position follows from the boxes and ports of
the cells, so a change in a cell moves the rest with it. The channel is 428.21
by 225.39 um, 96,514 um2 (``make build/gds/iq_channel.gds`` prints the size).

Floorplan
---------

The row of driver cells lies at the bottom: ``clock_path``, ``hold_logic``,
then the code shifters of T5 to T0 and of R5 to R0, each in its own rings, with
their substrate rings level. A routing band of horizontal Metal3 tracks runs
above the row, one track for each net that leaves it. Above the band the six
group slices are stacked in the order of the array's taps, from ``slice_16``
(bit 5) at the bottom to the two ``slice_1`` (bit 1, then bit 0) at the top,
with their left edges aligned. A lane of 34 vertical Metal4 buses runs beside
the left edge of the slices.

The P-side array lies at the left of the lane, level with the bottom slice,
and the N-side array, mirrored, at the right of the widest slice, so that the
tap buses of both face the column. Each top-plate switch sits under the outer
bottom corner of its array, where TOP leaves the array, and the output pin is
there. The clock path lies under the lane, so that no exit of the row rises
into the band where the lane's buses come down to their tracks.

The upper metals carry the reset path and the supplies. A TopMetal1 trunk of
VCMT runs over the band from one switch to the other. TopMetal2 trunks of the
inputs and VCM run over the lane, and pairs of TopMetal2 trunks of VSS and VDDH
run over the column of slices down to TopMetal1 straps over the row
(`Supply mesh`_).

Nets
----

.. list-table::
   :header-rows: 1

   * - Net
     - Layers
     - Route
   * - ON, OP
     - TopMetal1
     - the array's TOP bar continues 1.0 um down onto the switch's own
       TopMetal1 pad over its drains; 6.0 um2 of TopMetal1 outside the array
       and the switch
   * - bottom plates
     - Metal4, Metal5
     - from each tap bus to its slice's PB or NB pin, see below
   * - AP, AN, BP, BN
     - TopMetal2, TopMetal1
     - a TopMetal2 trunk over the lane for each input, with TopVia2 onto
       TopMetal1 out to the input's strap in every slice, which feeds the A port
       of each of its gates; the Metal4 lane buses still join the slices' pin
       stubs
   * - code bits, P1BD, P1BDB, HOLD
     - Metal4, Metal5, Metal3
     - from their cell's track sideways on Metal4, up on Metal5 to the band,
       along the band and up a lane bus to the slices that use them
   * - P1T
     - Metal3, Metal4
     - band track from one switch to the other, down to each switch on Metal4;
       P1T comes up from the clock path on Metal5
   * - VCMT
     - TopMetal1, Metal4, Metal3
     - a trunk 8 um wide over the band from one switch to the other, 4 um below
       the top plate's pad on each switch; each switch's source plate comes down
       on Metal4 to arrays of Via4 and TopVia1 on the trunk, and on to a band
       track between P1T and HOLD
   * - P1B, P2
     - Metal4, Metal5
     - in the gap between the clock path and the hold logic; P2 of the hold
       logic drops on Metal5 below the row, because its track is shared
   * - VCM
     - TopMetal2 to Metal3
     - a TopMetal2 trunk over the lane with TopVia2 onto each slice's TopMetal1
       pad, which feeds the slice's Metal5 lane to its hold switches; the lane
       bus to the band, and down on Metal4 from the dummy bottom plate tab at the
       inner bottom corner of each array (BD)
   * - VSS
     - Metal2 to TopMetal2
     - mesh of `Supply mesh`_; rail on the substrate ring sides of the row, lane
       bus, band track, each switch's tie, and the inner side of each array's
       dummy frame through a TopVia1 below the array
   * - VDDH
     - Metal2 to TopMetal2
     - mesh of `Supply mesh`_; rail above the row joined to the top of every
       n-well ring, and down from its lane bus
   * - VDDL
     - Metal3 to TopMetal1
     - rail of 1.2 um above the row, laminated on Metal4 and Metal5 under a
       TopMetal1 strap right of the clock path, joined to the tie of every thin
       PMOS by a Metal3 riser on two vias of each level

Bottom plates
-------------

No bottom-plate route crosses another group's route or tap bus, on any metal,
and none runs over a top plate. Each tap bus steps down on Metal4 to a height
of its own below the bottom of every bus outside it, from B16 (the innermost,
lowest) to B1B, and from there a Metal5 route runs out past the array. The
Metal4 steps run beside the neighbouring buses at the array's own 0.24 um
space. Routes that rise to their slice take vertical lanes nearer the array the
higher their slice lies, and routes that fall take lanes nearer the array the
lower theirs lies, so the six routes of a side nest without crossing. Every
route is one Metal5 shape of its own (tests/test_channel_layout.py). On the P
side the routes cross the lane's Metal4 buses on Metal5 to reach the pins at
the slices' left edges. The 16 and 8-unit routes are 1.0 and 0.8 um wide, the
others 0.5 um.

.. list-table:: Ports of ``iq_channel`` in the layout
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - AP, AN, BP, BN, VCM
     - TopMetal1
     - over their trunks, on the TopMetal1 out to the top slice
   * - OP, ON
     - TopMetal1
     - over the switch under the outer bottom corner of each array
   * - CLK, T5 to T0, R5 to R0
     - Metal5
     - below the row, at the bottom edge
   * - VCMT
     - TopMetal1
     - left end of its trunk
   * - VSS
     - TopMetal1
     - left end of the strap over the lower half of the row
   * - VDDH, VDDL
     - TopMetal1
     - left ends of the pad over the clock path and of the VDDL strap

P1T (on its band track), HOLD (at the top of its lane bus) and the 24 selects
and their complements (SEL5_OD to SELB0_XC, on their lanes in each slice) are
labelled in the top cell too, for the testbenches. In the extraction each of
the 48 select labels lies on the net of the gates of its own source's
transmission gates, and P1T and HOLD on the gates of the top-plate and hold
switches.

Supply mesh
-----------

VSS and VDDH reach every driver through straps on the upper metals, and so do
the inputs and VCM. Under the row's VSS rail and over the top side of each
n-well ring, plates of Metal2 to Metal5, 2.2 um tall and joined by arrays of
vias, carry TopVia1 up to TopMetal1 straps. The VSS strap covers the plates
and the rail along the whole row. VDDH has one strap over the clock path and
one over the code shifters and the hold logic, joined by a TopMetal2 bridge
over the gap between them, where P1B and P2 leave on Metal5. Every plate keeps
2 um from the wires of P1T, P1B, P2, HOLD, P1BD and P1BDB (``TIMED_NETS`` in
cerise_shift/channel_layout.py), because a few fF on P2, driven by a 1 um
NMOS, delay HOLD by tens of ps. The VDDL rail is 1.2 um wide, laminated on
Metal4 and Metal5 and covered by a TopMetal1 strap from the code shifters to
the right end of the row.

In each slice the VSS and VDDH rails are laminated on Metal2 to Metal5 over
the ring sides of the selects, with a row of vias between each pair of metals,
and a Metal5 pad every 4 um carries three TopVia1 up to a TopMetal1 strap over
the selects. Three pairs of TopMetal2 trunks, 4 um wide with VSS and VDDH side
by side, run from the row's straps up over the column, with TopVia2 wherever a
trunk crosses a strap of its own net. The first pair crosses the selects of
every slice, and the other two those of the slices that reach further right.
In the code shifters and the clock path, the Metal2 source bar of each matched
pair reaches its ring through a Metal3 stub at every free place along it.

Each input has a TopMetal1 strap across every slice. The A port of each of its
gates is covered by a Metal2 strap with a row of Via1, which feeds Metal4 and
Metal5 bars through Metal3 pads wherever the columns leave room, and Metal5
risers carry three TopVia1 up to the input's strap. VCM runs on Metal5 along
the bottom of each slice, above its Metal4 lane, and rises onto bars over each
hold switch. One TopMetal2 trunk for each input and for VCM runs over the lane,
joined by TopMetal1 to the net's strap (or to the VCM pad at the slice's left
edge) in every slice.

The table gives, for each net, the greatest resistance from its pin to the
source or drain of a device on it. It is counted on Magic's full RC netlist
(``make build/extracted/magic/iq_channel.spice``) as the effective resistance
from the pin's node through the net's resistors to the device's terminal.
The first column is the channel before the mesh, with the 10/0.45 um switch.

.. list-table:: Resistance from the pin to the farthest device, in ohm
   :header-rows: 1

   * - Net
     - Devices
     - Before
     - Now
   * - VSS
     - every device
     - 83.6
     - 24.0
   * - VDDH
     - every device
     - 96.0
     - 31.3
   * - VDDL
     - lv inverters
     - 74.8
     - 27.1
   * - VCMT
     - top-plate switches
     - 115.1
     - 4.8
   * - OP, ON
     - top-plate switch drains
     - 41.0
     - 11.8
   * - AP, AN
     - transmission gates
     - 135.2, 144.4
     - 12.9, 14.1
   * - BP, BN
     - transmission gates
     - 138.2, 147.4
     - 13.8, 16.3
   * - VCM
     - hold switches
     - 145.2
     - 38.5

Every driver lies within 10 ohm of its supply pins: ``python3 -m
cerise_shift.supply build/extracted/magic/iq_channel.spice --net VSS --net
VDDH --driver P1T --driver P1B --driver P1BD --driver P1BDB --driver HOLD
--driver P2 --driver 'SEL*'``, which counts only the devices whose other
source or drain lies on a driven net, passes with 87 drivers on VSS (worst
9.63 ohm, a select) and 139 on VDDH (worst 7.88 ohm). The drivers of P1T,
P1B, P1BD, P1BDB and HOLD lie within 4.1 ohm on VSS and 4.3 ohm on VDDH, and
the hold logic's devices on VDDH within 8.4 ohm. Leaving out the dummies, whose gate is on the supply, 113 of the 210 devices on VSS
and 205 of the 263 on VDDH are within 10 ohm. The others belong to the code
shifters, the clock path and the hold logic, whose own cells already put more
than 10 ohm between the ring and the device. The source stripe of a 0.39 um
load or of a 0.5 um inverter holds one contact, about 18 ohm in Magic's deck.
Extracted alone with ``parasitics = "rc"`` and counted from its own ring,
``ls_code`` reaches 19.0 ohm on VSS and 29.8 ohm on VDDH, ``clock_path`` 19.0
and 30.8 ohm, and ``hold_logic`` 18.3 ohm on VSS, so the mesh adds at most
5 ohm to any of them.

The top-plate stack keeps 11.8 ohm, because every metal above Metal2 on the
top plate adds to C_p (`Top-plate parasitics`_). Each drain stripe takes
2.4 ohm in its seven contacts and 3.0 ohm in its column of three Via1, and only
the two middle stripes carry their columns on up to Metal5. VCM reaches the
hold switches on the far side of the 1, 2 and 4-unit slices at 36 to 39 ohm,
through the slice's Metal5 strip under the selects, because the slice holds no
room for a seventh TopMetal1 strap.

The mesh removes most of the supply resistance that delayed the select edges
on Magic's full netlist (`Second simulation`_). The VCMT band track is kept
between P1T and HOLD as a shield. Without it P1T lies beside HOLD and carries
less load, and the order margin at ff_cold read 50.2 ps. With the mesh and the
HOLD driver of the first channel layout, the order testbench on the full
netlist read 57.8 ps at ff_cold and 116.8 ps at ss_cold, and 130.0 ps at
ss_cold with VDDL at 1.0 V, where every select now turns on after a code
change. `Results on the full netlist`_ gives the figures with the wider HOLD
driver of the present channel.

You count the resistances of the table above with ``python3 -m
cerise_shift.supply build/extracted/magic/iq_channel.spice --net VSS --net
VDDH`` (and ``--net`` for any other net), which fails when a device lies more
than 10 ohm (``--limit``) from its pin.

Sign-off
--------

``signoff run signoff/iq_sampler.toml`` on commit 41ddecf passes its drc,
lvs and pex checks on the channel: no DRC violation, 602 devices and 24 ports
matched by LVS with the inner labels in place, and 9,063 fF and 912 resistors
of wiring in the reduced RC extraction. ``make rings`` on the same commit
passes on it with 510 devices, 400 of them ringed and 110 exempt switch
devices.

Top-plate parasitics
--------------------

``python3 study/array_parasitics.py --channel`` splits C_p of each top-plate
node at ff_cold. It reads the RC extraction of the channel (``signoff extract
signoff/iq_sampler.toml iq_channel``) and that of the array alone (``signoff
extract signoff/primitives.toml mim_array``). The array's share is what the
array alone carries, and the wiring is the rest of the extracted capacitance
between the node's pieces and every net that is not a group, the switch's own
straps included. The switch is its junction and gate overlap, from an AC run of
its extracted devices with the gate at VSS and both diffusions at VCMT. The
command fails when the worse node is over the channel's 32 fF.

.. list-table:: C_p at ff_cold, in fF
   :header-rows: 1

   * - Node
     - Array
     - Switch
     - Wiring
     - Load
     - Total
     - Gain
   * - OP
     - 11.86
     - 6.83
     - 3.04
     - 10.00
     - 31.73
     - -0.1875 dB
   * - ON
     - 11.86
     - 6.83
     - 3.04
     - 10.00
     - 31.73
     - -0.1875 dB

Both nodes are 0.27 fF inside the limit (run on commit 41ddecf). The gain is
that of the 0 degree code with the units at 0.9 of their typical area. The
codes testbench of ``signoff run signoff/iq_sampler.toml`` on the same commit
read that code at ff_cold at a differential gain of 0.97805 (-0.1928 dB),
0.0053 dB below the count. On the layout with the switch of 10/0.45 um (C_p
27.01 fF) it read 0.98166 (-0.1605 dB, `Results on the extracted channel`_),
0.0006 dB from the count.

Two hand counts check the split. The switch's eight fingers on the node have
3.8 um2 of drain area, 23.04 um of STI edge and 20 um of gate edge, twice those
of the four-finger switch. At 1 V of reverse bias the model's junction
capacitances at tt give 3.34 fF, and the full overlap oxide over 20 um gives
5.02 fF, 8.36 fF in all. The AC run gives 6.97 fF at tt, 17 % less, because the
overlap is depleted with the gate 1 V below the drain. The wiring is almost all
the switch's own: its narrow stripes, via columns and TopMetal1 pad hold
2.95 fF in its signed-off extraction (0.75 fF to P1T, 1.56 fF to VCMT and
0.64 fF to VSS), against 3.04 fF extracted in the channel, where 6.0 um2 of the
array's TopMetal1 bar lies outside the array.

Track settling
==============

At the start of tracking the top plate must settle from the previous sample
before the next one is taken. HOLD opens first, and the bottom plates then
float until their selects close, so they follow the top-plate reset. When the
selects close they kick the top plate, which recovers through the top-plate
switch. What is left of the kick at the sampling edge stays in the next
sample, and the superposition of the codes testbench reads it as a part of
the present cycle: a memory m adds up to about 6 m radians of phase error to a
code built from six configuration cycles. The memory row holds the share at
most 0.05 % at tt, ss_hot and ff_cold (memory_pct of the codes testbench,
`Codes`_).

On the first layout the selects closed 3.6 to 6 ns after the CLK fall at
ss_hot, because P1B followed P1T, whose rise a weak load sets, through three
inverters, the P1B buffer and the select gates. The top plate then recovered
through a 10 um switch and about 160 ohm of VCMT and top-plate wiring with a
time constant of 0.96 ns, and every held sample kept 0.6 % of the one before.
On Magic's full netlist the phase error read 1.178 degrees at ss_hot. Four
changes of build step 6a remove the memory:

- P1B is the inverse of the NAND of YB (Y inverted) and P2N in the clock
  path, so it closes as soon as P2 is off instead of after the P1T rise
  (*Clock path and level shifters*, section Circuit). At ss_hot on the full
  netlist SEL5_OD now starts to rise 2.53 ns after the CLK fall and is fully on
  at 4.87 ns, 1.1 ns earlier than before, while HOLD is off at 1.5 ns.
- The top-plate switch is 20/0.45 um in 8 fingers, twice its former width,
  which halves its on-resistance and adds 3.4 fF to C_p.
- The reset path is drawn wide. VCMT runs on a TopMetal1 trunk, the inputs on
  TopMetal2 trunks, and the top plate reaches the switch through via arrays
  (`Supply mesh`_ gives the resistances).
- The HOLD driver is 24/16 um and the PMOS of its NAND 16 um, twice their
  former width. With the supplies meshed, the clock path's P1T rose only 31 ps
  after HOLD was fully off at ff_cold, and the wider driver restores the
  interval.

Closing the selects early has a price at the sampling edge. P1B now falls
only when Y has risen through its weak load, and the selects, P2 and HOLD
follow it, so at ss_hot HOLD started to rise 6.6 ns after the CLK rise and was
fully on at 7.3 ns, 1.7 ns before the read. The bottom plates then did not
settle to VCM in time, and an input that changed 2 ns into the hold, while the
selects still conducted, stayed in the held output: with the 4-unit group on
OC, a full-scale step of the own input read 4.1 mV in the cycle before it, and
the codes testbench read 2.9 degrees of phase error at ss_hot on the reduced
netlist. A real input moves during the hold as well, so the hold phase must
settle from wherever the selects leave the bottom plates. Two more changes
take HOLD 1.3 ns earlier at ss_hot:

- The NAND that makes P1B has PMOS of 2 um (1 um before) and the P1B driver
  an NMOS of 4 um in 2 fingers (2 um before), so P1B falls 0.27 ns sooner
  after Y rises at ss_hot.
- The two inverters that delay P2 into HOLD have l 1 um (1.5 um before). HOLD
  still waits for the selects, 0.52 ns after the last select is fully off at
  ff_cold on the reduced netlist.

With them the same step reads 0.08 mV in the cycle before it at ss_hot.

Results on the full netlist
---------------------------

``python3 study/reduction_proof.py --bench codes --bench order`` ran the codes
and order testbenches at the corners of their rows on Magic's full netlist of
the present channel (commit 0d32362), and on the reduced netlist beside it
(`Reduced extraction`_). Every row that they measure is met on the full
netlist:

.. list-table:: Codes and memory rows, Magic's full netlist (full) beside the reduced one (reduced)
   :header-rows: 1

   * - Corner
     - phase_error, full (at most 1.0 deg)
     - phase_error, reduced
     - gain_error, full (at most 0.25 dB)
     - gain_error, reduced
     - memory, full (at most 0.05 %)
     - memory, reduced
     - CPU s, full
     - CPU s, reduced
   * - tt
     - 0.039
     - 0.045
     - 0.176
     - 0.176
     - 0.0030
     - 0.0039
     - 2,697
     - 663
   * - ss_hot
     - 0.152
     - 0.152
     - 0.168
     - 0.169
     - 0.0021
     - 0.0014
     - 2,517
     - 709
   * - ff_cold
     - 0.060
     - 0.067
     - 0.195
     - 0.194
     - 0.0173
     - 0.0004
     - 2,787
     - 664

.. list-table:: Order rows, full beside reduced, in ps
   :header-rows: 1

   * - Corner
     - plate_order, full (at least 50)
     - plate_order, reduced
     - low_logic_supply, VDDL 1.0 V, full (at least 50, stretch)
     - low_logic_supply, reduced
     - CPU s, reduced
   * - tt
     - 325.5
     - 332.0
     -
     -
     - 62
   * - ss_hot
     - 551.3
     - 554.3
     - 576.0
     - 577.3
     - 56, 56
   * - ss_cold
     - 311.7
     - 316.6
     - 321.7
     - 328.3
     - 66, 72
   * - ff_cold
     - 207.0
     - 212.3
     -
     -
     - 62
   * - sf_cold
     - 235.5
     - 240.9
     - 243.4
     - 248.5
     - 73, 63

The reduced figures and their CPU seconds come from the fresh-clone CI run of
commit f2c8eae, which signs off the same channel (``signoff run
signoff/iq_sampler.toml``, read with ``python3 study/run_cost.py``). The full
order runs of the proof took 230 to 340 CPU seconds each, but their logs were
not kept run by run; a later proof run on a loaded machine took 555 s on the
full netlist and 81 s on the reduced one at tt, and read 326.3 and 332.3 ps.
The reduced netlist reads the order margin 1.3 to 6.6 ps longer and the
memory at ff_cold 0.017 % lower, so the reduction is not proved
(`Reduced extraction`_).

The binding order interval is HOLD fully off to P1T starting to turn on at
every corner. At ss_cold with VDDL at 1.0 V every select, the XD selects of
groups 3 to 0 included, now turns on after a code change. The worst memory,
0.0173 % at ff_cold, lies on the single-ended ON plate (-0.0173 %, with
-0.0098 % on the differential output). Before build step 6a the same
testbenches read 1.178 degrees of phase error at ss_hot and missed the XD
selects at ss_cold and 1.0 V (`Second simulation`_).

Each step was tried on Magic's netlist of the channel at ss_hot with a short
deck of five cycles (a warm-up, an offset, a full-scale own-input cycle and two
common-mode cycles, in the base configuration). The deck was written for the
trial and is not kept. The first three rows ran at reltol 3e-4 and the last
two at reltol 1e-4, both with KLU. Its memory, as the codes testbench defines
it:

.. list-table:: Memory at ss_hot on Magic's full netlist, short deck
   :header-rows: 1

   * - Channel
     - Differential
     - OP
     - ON
   * - first layout
     - 0.612 %
     - 0.776 %
     - 0.448 %
   * - P1B after Y and P2
     - 0.208 %
     - 0.275 %
     - 0.141 %
   * - the same, top-plate switch at m=2 in the netlist
     - 0.024 %
     - 0.043 %
     - 0.005 %
   * - drawn 20 um switch and reset path, without the mesh
     - 0.0045 %
     - 0.0038 %
     - 0.0052 %
   * - with the supply mesh
     - 0.0048 %
     - 0.0019 %
     - 0.0077 %

The same deck read 0.042 % on the ON plate at ff_cold at reltol 3e-4 and
0.004 % at reltol 1e-4 on the same netlist, and the held outputs showed the
3e-4 difference arising at the sampling edge of two cycles with equal inputs,
so the codes testbench runs at reltol 1e-4 (`Simulator settings`_).

Reduced extraction
==================

Magic's RC netlist of the channel (``make`` writes it to
build/extracted/magic/iq_channel.spice) holds 1,329 devices, every finger of a
transistor as a device of its own, on 4,151 nodes with 13,752
resistors. The channel rows simulate build/extracted/iq_channel.rc.spice,
which ``python3 -m cerise_shift.reduce`` writes from it. A reduction must be
proved against the full netlist by a second simulation, so the command
reduces only what its options name, and it keeps a few rules that no option
can lift.

Rules
-----

A net is named without Magic's piece suffix (VSS for VSS__label42xt376), in
either case, and ``--reset``, ``--merge`` and ``--join`` take shell patterns
(PB* names PB0 to PB5). The reduction follows these rules:

- The reset path is kept whole. Its nets (``--reset``, by default OP, ON,
  PB*, NB*, AP, AN, BP, BN and VCMT) keep every piece and resistor, none of
  their pieces is eliminated, and no device with its source or drain on one of
  them is joined. The top-plate switches, the transmission gates and the hold
  switches therefore stay as Magic wrote them. The memory is exponential in
  the reset time constant, so a small change of the path's resistance shows in
  the memory row.
- No device of the clock path is joined. A clock-path device has a terminal on
  a net whose flattened name starts with ``--clock-prefix`` (by default
  ``xclk_``, the nets inside XCLK). The kit's MOS subcircuits draw their
  mismatch per instance in netlist order, with a width and length term that m
  does not scale, and the skew Monte Carlo must draw the same clock path on
  both netlists.
- A supply network (VSS, VDDH, VDDL, or VCM as a reference) is shorted to its
  port only when ``--merge`` names it.
- Fingers are joined only on the nets that ``--join`` names. On those nets
  every resistor below 50 ohm (``--join-ohm``) is shorted, and fingers of the
  same model and parameters whose four terminals then meet become one device
  with m fingers and the mean diffusion geometry. A finger is joined only when
  each of its terminals lies on a ``--join`` net, and a net that ``--merge``
  shorts does not count unless ``--join`` names it too. The pieces of the
  ``--supply`` nets (VSS and VDDH) are shorted only below ``--supply-ohm``,
  which is 0 by default.
- The devices keep Magic's order. Every device line is written at the position
  of its first finger, in that finger's orientation, and a device that is not
  joined is written as Magic wrote it. For one seed, both netlists draw the
  same mismatch for every device before the first joined one.
- An inner node off the reset path whose time constant is below 1 ps is
  eliminated where that adds no node pairs.

Every pattern must name a net of the netlist, and a ``--merge`` or ``--join``
pattern must name one off the reset path, so a misspelt net fails the command
instead of leaving a net unprotected or unreduced.

By default ``--merge`` and ``--join`` name no net, and the reduction leaves the
channel whole. To prove a join, add its nets to ``--join`` and compare the rows
of a second simulation with the full netlist, one net or group of nets at a
time. Note that Magic's order interleaves the clock path with the other
devices, and its first clock-path device is the 21st of the netlist. A joined
device ahead of a clock-path device therefore shifts that device's draws, so
the skew Monte Carlo matches the full netlist only while no device before the
clock path is joined.

The command reports the counts. On the channel of build step 6a they are:

.. list-table:: Counts of the channel's netlist after the reduction
   :header-rows: 1

   * - Options
     - Devices
     - Nodes
     - Resistors
   * - Magic's full netlist
     - 1,329
     - 4,151
     - 13,752
   * - none (the defaults)
     - 1,329
     - 4,151
     - 13,752
   * - ``--join '*'``
     - 1,284
     - 3,295
     - 12,566
   * - ``--join '*' --supply-ohm 5``
     - 1,260
     - 2,863
     - 7,344
   * - ``--merge VSS VDDH VDDL VCM --join '*'``
     - 1,162
     - 1,891
     - 3,673
   * - ``--merge VSS VDDH VDDL VCM --join '*' --reset --clock-prefix ''``
     - 708
     - 968
     - 912

No node is eliminated under any of these options: every inner node below
1 ps has more than six resistors or would add node pairs. The reductions that
keep the reset path whole and the supply mesh in place (the two rows after
the defaults) keep 69 and 79 % of the full netlist's nodes, against 23 % for
the former default; no testbench has yet run on them. Only shorting the
supplies or the reset path takes the netlist down to the size that the rows
simulate now.

The last row is the former default, which shorted VSS, VDDH, VDDL and VCM,
shorted every resistor below 50 ohm inside its net and joined the fingers that
then met, the reset path and the clock path included. The figures in this
document that name the reduced extraction were taken with it. Its largest
group of joined pieces spans about 150 ohm on PB5, the P-side bottom plate of
the 16-unit group, across its 16 transmission gates. A test checks that m=4 on
one finger gives the current of one device of four fingers with four times
its geometry (tests/test_reduce.py).

Second simulation
-----------------

The reduction was compared with Magic's full netlist by running decks of a
``signoff run signoff/iq_sampler.toml`` again with ngspice, each with the
cells file of its run folder replaced by the netlist named. A copy of the full
netlist that went through the reduction's reader and writer with nothing
reduced gives the same order figure as the full netlist, so the writer loses
nothing. The first comparison was made on the channel with the HOLD delay at
l 1 um, before the present one:

.. list-table:: Order testbench at ss_cold, HOLD delay at l 1 um
   :header-rows: 1

   * - Netlist
     - order_ps
     - Binding interval
     - CPU s
   * - Magic's full RC
     - 25.8
     - SEL3_OD fully off to HOLD starting to turn on
     - 326 to 515
   * - VSS, VDDH, VDDL and VCM shorted
     - 68.5
     - the same
     - 173
   * - the same, and fingers joined below 50 ohm (former default)
     - 72.4
     - the same
     - 94
   * - nothing shorted, fingers joined below 50 ohm on every net
     - 70.3
     - the same
     - 92
   * - nothing shorted, fingers joined below 20 ohm on every net
     - 44.5
     - SEL3_XD fully off to HOLD starting to turn on
     - 158
   * - VDDL and VCM shorted, joined below 50 ohm, VSS and VDDH below 10 ohm
     - 43.2
     - the same
     - 143
   * - VDDL and VCM shorted, joined below 50 ohm, VSS and VDDH not joined
     - 34.2
     - SEL3_OD fully off to HOLD starting to turn on
     - 225
   * - nothing shorted, joined below 50 ohm except VSS, VDDH, VDDL and VCM
     - 31.0
     - the same
     - 209

The full netlist failed the plate_order row at ss_cold (25.8 ps against at
least 50), while every reduced netlist that shorts the supply networks passed
it by 20 ps or more. The interval ends when the PMOS gate of the last select
(SELB) rises through 90 % of VDDH. In the full netlist SEL3_OD falls through
10 % of VDDH 117 ps later than with the supplies shorted (2.377 against 2.260
ns after the CLK rise), and SELB3_OD rises through 90 % 72 ps later, while
HOLD starts to rise only 28 ps later. The P1B buffer and the 24 select
drivers switch at once, and their current drops across up to about 100 ohm of
VSS and VDDH wiring from the ports to the devices, which the shorted networks
leave out. Joining fingers costs about 5 ps of this interval, shorting VDDL
and VCM about 3 ps more, and the VSS and VDDH networks the rest. The CPU seconds were counted on a machine shared with other runs, so they
compare only roughly. On that finding the HOLD delay went to l 1.5 um
(``HOLD_SIZES`` in cerise_shift/schematic.py), which delays the HOLD rise and
not its fall. With it, the full netlist reads (same method, on the channel before the supply mesh):

.. list-table:: Order testbench on Magic's full netlist, HOLD delay at l 1.5 um
   :header-rows: 1

   * - Corner
     - order_ps, full RC
     - order_ps, reduced
     - Binding interval (full RC)
   * - tt
     - 146.4
     - 153.6
     - HOLD fully off to P1T starting to turn on
   * - ss_hot
     - 311.6
     - 320.9
     - the same
   * - ss_cold
     - 115.5
     - 123.8
     - HOLD fully off to P1T starting to turn on
   * - ff_cold
     - 58.4
     - 64.7
     - HOLD fully off to P1T starting to turn on
   * - sf_cold
     - 55.6
     - 62.3
     - the same
   * - ss_hot, VDDL 1.0 V
     - 337.7
     - 343.7
     - the same
   * - ss_cold, VDDL 1.0 V
     - none: the XD selects of groups 3 to 0 do not turn on
     - 140.9
     - missing edge, so the figure is minus the run length
   * - sf_cold, VDDL 1.0 V
     - 69.2
     - 74.9
     - the same

The codes testbench compares the same way:

.. list-table:: Codes testbench on three netlists
   :header-rows: 1

   * - Channel and corner
     - Netlist
     - phase_err_deg
     - gain_err_db
     - phase_err_diff_deg
     - CPU s
   * - HOLD delay at l 1 um, tt
     - Magic's full RC
     - 0.1068
     - 0.1611
     - 0.0968
     - 2,508
   * - HOLD delay at l 1 um, tt
     - VSS, VDDH, VDDL and VCM shorted
     - 0.0989
     - 0.1526
     - 0.0553
     - 964
   * - HOLD delay at l 1 um, tt
     - the same, and fingers joined below 50 ohm
     - 0.0362
     - 0.1484
     - 0.0260
     - 736
   * - present, ss_hot
     - Magic's full RC
     - 1.1784
     - 0.2328
     - 0.4602
     - 1,948
   * - present, ss_hot
     - the same, and fingers joined below 50 ohm (former default)
     - 0.7585
     - 0.1919
     - 0.3563
     - 695

Shorting the supply networks moves the tt figures by 0.008 degrees and
0.0085 dB. Joining the fingers moves the phase error by 0.063 degrees more at
tt, and at ss_hot the reduced netlist reads 0.42 degrees and 0.041 dB less
than the full one. The worst phase error at ss_hot is on the single-ended OP
at code 80 (225 degrees) in the I role on both netlists, and the 0 degree
code itself reads -0.24 and +0.24 degrees in the I and Q roles on the full
netlist, so at ss_hot a part of the other input reaches the output. A trial
on a scratch copy, not committed, with the hold switches at 2 um a unit and
the HOLD NAND and driver doubled (8/16 and 24/32 um), read 1.138 degrees on
the full netlist at ss_hot, and 77.6 and 92.9 ps of order at ff_cold and
sf_cold. Slow settling of the bottom plates through the hold switches is
therefore not the main cause, and the cause is not found yet.

The ripple testbench could not be compared: on Magic's full netlist at tt it
stopped at 2 ps with "Timestep too small" on a piece of PB5 under the
testbench's Sparse solver, and no other solver was tried. The SFDR testbench
at tt reads 73.44 dB on the full netlist against 72.26 dB on the reduced one,
with the same largest spur at bin 23, in 3,048 against 1,069 CPU seconds.

The former default is therefore not proved. On the channel before the supply mesh it reads
the binding order interval 6 to 9 ps longer than the full netlist, it passes
the low_logic_supply stretch row at ss_cold where the full netlist misses the
select edges, and it reads the phase error at ss_hot 0.42 degrees lower, on
the passing side of the row where the full netlist fails. The rows ran on it
because the full netlist costs two to three times the CPU of every run
(`Budget`_). The full-netlist runs above are the own check that stands in.
They were run once here, by hand, and not in CI, and signoff/pending lists
both the reduction's proof and the phase error of the full netlist as open.
The rules above came from these findings, and no join under them has been
through a second simulation yet.

``python3 study/reduction_proof.py`` makes this comparison for every channel
row. It runs each row's testbench at each of the row's corners through
``signoff sim`` on both netlists (``-D channel_netlist=``), and the ripple
testbenches once more with the ripple amplitude at zero, which gives the
numerical floor of each netlist. It prints a line for each row, corner and
figure with both figures, their difference, the tolerance, the limit and the
verdict, and then the CPU seconds of every run. A line passes when:

- the reduced figure lies within 0.02 degrees (phase error), 0.005 dB (gain
  error), 0.01 % (memory), 1 dB (SFDR and ripple spur) or 5 ps (order margin)
  of the full one, and on the same side of the row's limit;
- for a ripple spur, the floor of both netlists lies at least 20 dB under the
  limit, and the 1 dB holds only where the spur stands at least 20 dB over
  its own floor on either netlist, because below that it is numerical noise.

A missing run, a run without its figure or readable log, and a run made on
another netlist or deck fail their line, and the command exits with 0 only
when every line passes. The runs are written to build/proof/runs/, three at
a time (``--jobs``) and each on one core. A run that finished on the present
netlists and decks is read and not run again (``--rerun`` runs it again, and
``--report`` only reads), so the command can be stopped and started again.
Because a full-netlist run takes up to about 50 CPU minutes, you can run a
part with ``--bench`` and ``--corner``, for example ``python3
study/reduction_proof.py --bench order --corner tt``. Note that ``signoff
sim`` runs the VDDL 1.0 V condition of the low_logic_supply row at every
corner that it is given, so the order testbench also runs at 1.0 V at tt and
ff_cold, where these runs are counted but not compared. That example gave
188.9 ps on the full netlist and 194.9 ps on the reduced one (200.7 and 49.3
CPU seconds on the shared machine), 6.0 ps apart, so plate_order fails the
comparison at tt.

Testbenches
===========

Every channel testbench runs CLK at 50 MHz from 0 to the corner's vdd and
loads each output with 10 fF. The codes and order testbenches change codes
and inputs 2 ns into the hold phase. A held output is read 1 ns before the CLK
fall that ends its hold. Every testbench starts from zero (``uic``), because
the operating point of the latches did not converge at ff_cold and at ss_cold
with VDDL at 1.0 V, and the first 10 ns of tracking settle every node. Every
source ramps from 0 V to its first level over the first nanosecond, and a tone
or a ripple rides on the ramp of its level through a second source in series.
With every level applied at once, Magic's full netlist of the channel stopped
at 1 to 2 ps with "Timestep too small" at ss_hot and ss_cold.

Codes
-----

benches/iq_codes.sch runs 42 cycles. A warm-up cycle and an offset cycle
come first, both with the inputs at the common mode. Then, for each of the 19
configurations, one cycle has the own input at +1 V differential and one has
the other input. The base configuration has every group on OD, and each of the
18 others moves one group to OC, XD or XC. Two memory cycles end the run. The
figures skip the warm-up cycle, because the first cycle after the start from
zero is not in steady state, and taken as the offset it would make the other
input seem to leak into the 0 degree code. benches/iq_codes_direct.sch starts
with a warm-up cycle for the same reason.

``python3 -m cerise_shift.channel codes`` subtracts the offset
cycle, adds the changes of each group to the base by superposition, and forms
the complex gain of all 128 codes of a turn in both roles (I: own - j other,
Q: own + j other). It reads the differential output and each top plate, the
single-ended ones scaled by 2 and -2. The phase error is taken against the
code's ideal phase relative to the 0 degree code of the same role and
measurement, and the 0 degree code must read 0 degrees on its own, which a
pair of outputs taken the wrong way round would not. The gain error is the
differential gain against the code's ideal gain, so C_p counts.

The memory cycles measure how much of one sample the next one still holds,
which the superposition would read as part of the present cycle. Both are in
the base configuration. The first has the own input at +1 V differential, and
the second has both inputs at the common mode. memory_pct is the held output of
the second cycle less the offset, as a percentage of the held output of the
first cycle less the offset. It is taken on the differential output and on
each top plate, and the largest magnitude of the three is the figure, which
the memory row holds. The command prints the signed share of each measurement
and names the worst. A measurement that does not move in the full-scale cycle
counts as 100 %. tests/test_memory_deck.py checks the figure against a deck in
which each plate resets through 1 kohm into 2.2 pF (OP) or 2.0 pF (ON) for the
10 ns that CLK is low, so each held plate keeps e^(-t/RC) of the one before.
The deck read 1.0663 % on OP and 0.67714 % on ON against 1.0664 % and
0.67717 % by hand.

On the schematic at tt the memory is 0.0074 %. On the first channel layout
the reduced extraction read 0.0081 % at tt, 0.579 % at ss_hot (on OP) and
0.0030 % at ff_cold (``signoff sim signoff/iq_sampler.toml codes``), and
`Track settling`_ gives the figures of the present channel.

The superposition is checked against direct runs of the 0, 45, 135 and 270
degree codes in both roles (benches/iq_codes_direct.sch, run by
tests/test_channel_sim.py). The test runs both decks at tt on the schematic
with the settings of the codes testbench (see `Simulator settings`_) and
asks that the two agree within 0.05 degrees and 0.01 dB for every code, role
and measurement. On the earlier channel they agreed within 0.0151 degrees and
0.0027 dB (``python3 -m pytest -rP tests/test_channel_sim.py``), against
0.009 degrees and 0.0016 dB with the reference settings. On the present
schematic (hold switches of 1 um a unit, HOLD delay at l 1.5 um) and without
the warm-up cycle, the test read 0.0527 degrees at the 135 degree code in the
I role on the single-ended SN, past the 0.05 degrees, and 0.0084 dB. With the
warm-up cycle in both decks it reads 0.0244 degrees and 0.00296 dB, so the
offset cycle at the start from zero accounted for the difference, and both
cases gate.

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

SFDR and ripple
---------------

These testbenches run the channel in the Q role, with the own input VQ a sine
and the other input VI a cosine of 0.5 V amplitude a side about 1.65 V (2 Vpp
differential), and read the held OP - ON once a cycle after a warm-up cycle.
``python3 -m cerise_shift.spectrum`` takes the FFT of the record.

=============================  ==========  =============  ======  =======================================
Testbench                      Code        Tone           Record  Ripple
=============================  ==========  =============  ======  =======================================
benches/iq_sfdr.sch            135 deg     29/64 of fs    64      none
benches/iq_ripple.sch          0 deg       15/32 of fs    32      100 mV on VDDL at 3/32 of fs
benches/iq_ripple_hv.sch       0 deg       15/32 of fs    32      100 mV on VDDH at 3/32 of fs
=============================  ==========  =============  ======  =======================================

SFDR is the fundamental over the largest other bin, DC left out. The ripple
spur is the larger of the bins at f_in + f_ripple and f_in - f_ripple (bins
14 and 12 after aliasing) in dBFS, against a 1 V amplitude output. The
ripple testbenches use the 0 degree code because its output is full scale,
and a timing spur scales with the output (design review D3). A fundamental
more than 1 dB below 0 dBFS prints a spur of 0 dBFS, which fails, so a dead
output cannot pass. A record whose tone is not coherent is refused. The
ripple figures also give the sampling-edge shift per mV of supply that the
spur implies, taking the whole spur as timing: each sideband of a tone A sin
(w t) sampled k v(t) late is A w k V / 2 for a ripple of amplitude V.

The ripple testbenches drive CLK at a fixed 0 to vdd. The CLK high level sets
the sampling instant, so with a CLK driver powered from the rippling VDDL the
ripple_spur row fails.

Simulator settings
------------------

Every channel testbench takes its ngspice options and ``.tran`` step from one
table, ``SETTINGS`` in cerise_shift/schematic.py, and saves only the vectors
that it writes (``.save``). The reference settings, which the testbenches had
before, are reltol 1e-4 with the Sparse solver and every vector saved. Each
setting below was proved against them by a second simulation of the same deck.

.. list-table:: Settings of the channel testbenches
   :header-rows: 1

   * - Testbench
     - Options
     - ``.tran`` step
   * - codes, codes_direct
     - ``reltol=1e-4 klu``
     - 0.2 ns
   * - order
     - ``reltol=2e-4 klu``
     - 0.1 ns
   * - sfdr
     - ``reltol=3e-4 klu``
     - 0.2 ns
   * - ripple
     - ``reltol=1e-3 klu``
     - 0.2 ns
   * - ripple_hv
     - ``reltol=1e-3 klu``
     - 0.2 ns

Each testbench takes the loosest reltol of 1e-3, 3e-4, 2e-4 and 1e-4 whose
figures stayed within half their tolerance of the reference at tt, and the
comparison below then holds it within the whole tolerance at tt and at an
extreme corner. The settings were chosen for these reasons:

- KLU (``.option klu``) replaces the Sparse solver. It factors and solves the
  matrix faster and leaves every tolerance as it was, so it will pay more once
  the extracted netlist adds its RC nodes. It changes the rounding, and so the
  time points, which is why it is proved like any other setting.
- ``.save`` of the written vectors changes no time point, and it keeps ngspice
  from holding every node of the channel at every time point in memory. The
  ripple testbench, whose only change it is, gives the same figures and the
  same Newton iterations as the reference.
- reltol 3e-4 takes about two thirds of the Newton iterations of reltol 1e-4.
  The review's reltol 1e-3 does not hold the figures: at tt it moves the phase
  error of the codes testbench by 0.066 degrees, the SFDR by 1.15 dB, the
  ripple spur by 11.9 dB and the order margin by 27 ps (see the table of
  candidates below). The worst phase error is read on a single-ended plate,
  whose response is doubled to compare with the differential one, so an error
  of the held charge counts twice there.
- The codes testbenches were first proved at reltol 3e-4, and went back to
  reltol 1e-4 when the memory figure was added. On Magic's full netlist of
  the channel at ff_cold, with the clock path and top-plate switch of build
  step 6a, reltol 3e-4 read 0.042 % of memory on the ON plate and reltol 1e-4
  read 0.005 %, and the held outputs show that the 3e-4 figure arises at the
  sampling edge of two cycles with equal inputs, so it is numerical. At
  3e-4 the numerical floor of the memory lies too near the row's 0.05 %.
- The order testbench takes reltol 2e-4, because at reltol 3e-4 its margin
  moved by 5.0 ps at tt. Its figure takes the 10 % and 90 % crossings at the
  foot and the top of each edge, which are read between coarser time points,
  so a looser reltol reads the margin low.
- The ripple testbench kept reltol 1e-4 and the Sparse solver until build
  step 6b, because its spur (-99.7 dBFS at tt, about 10 uV) lay on the
  numerical floor of the record, where any change of the time points moves
  it: KLU alone moved it by 1.25 dB at tt. It now runs at reltol 1e-3 with
  KLU, chosen by the numerical floor of each corner (`Ripple settings`_).
- The ``.tran`` step stays at 0.2 ns (0.1 ns for order). With no maximum step
  given, ngspice takes the step as its largest time step, and wrdata writes
  the computed points, so the step and the maximum step are one setting here.
  A 1 ns step at reltol 3e-4 saved 11 % of the iterations of the codes
  testbench and 14 % of the SFDR testbench, but moved the phase error by
  0.0165 degrees and the SFDR by 0.76 dB at tt, most of their tolerance.
- Gear integration (``method=gear``) at reltol 3e-4 took 38 % more iterations
  than the trapezoidal rule on the ripple_hv testbench at tt, so it was not
  taken.

``python3 study/bench_settings.py`` runs the reference and the chosen settings
of each testbench at tt and at the extreme corner with the least margin on the
schematic, through ``signoff sim`` on decks and configurations that it writes
under build/settings/, and prints the table below. The extreme corner is
ff_cold for codes and order, where the order margin is least and the gain
error largest, and ss_hot for sfdr and the ripple testbenches (tt
already has the least SFDR, and ss_hot the worst ripple spur and the slowest
edges). The order testbench also runs at VDDL 1.0 V at each corner, as the
low_logic_supply row does. The script reads runs that already hold results
with the same settings instead of running them again, and it fails when a
figure, a log or a run is missing or unreadable. The CPU seconds are ngspice's
analysis time on a shared 8-core machine, and they vary with its load, so the
Newton iterations, which do not, are given beside them.

.. list-table:: Reference (reltol 1e-4, Sparse) against the chosen settings
   :header-rows: 1

   * - Testbench
     - Corner
     - Figure
     - Reference
     - Chosen
     - Difference (tolerance)
     - CPU s, reference
     - CPU s, chosen
     - Iterations, reference
     - Iterations, chosen
   * - codes
     - tt
     - phase_err_deg
     - 0.0117
     - 0.0215
     - +0.0098 (0.02)
     - 549
     - 350
     - 66,459
     - 43,936
   * - codes
     - tt
     - gain_err_db
     - 0.0781
     - 0.0785
     - +0.0004 (0.005)
     -
     -
     -
     -
   * - codes
     - ff_cold
     - phase_err_deg
     - 0.0243
     - 0.0211
     - -0.0032 (0.02)
     - 566
     - 289
     - 68,743
     - 46,457
   * - codes
     - ff_cold
     - gain_err_db
     - 0.0865
     - 0.0864
     - -0.0001 (0.005)
     -
     -
     -
     -
   * - order
     - tt
     - order_ps
     - 176.67
     - 176.67
     - -0.00 (5)
     - 89
     - 71
     - 9,307
     - 7,329
   * - order
     - tt, VDDL 1.0 V
     - order_ps
     - 180.83
     - 179.34
     - -1.49 (5)
     - 93
     - 67
     - 9,359
     - 7,460
   * - order
     - ff_cold
     - order_ps
     - 110.87
     - 108.28
     - -2.59 (5)
     - 97
     - 70
     - 9,653
     - 7,700
   * - order
     - ff_cold, VDDL 1.0 V
     - order_ps
     - 110.93
     - 109.93
     - -1.00 (5)
     - 87
     - 69
     - 9,636
     - 7,558
   * - sfdr
     - tt
     - sfdr_db
     - 72.94
     - 72.47
     - -0.47 (1)
     - 851
     - 462
     - 109,432
     - 73,343
   * - sfdr
     - ss_hot
     - sfdr_db
     - 73.60
     - 73.66
     - +0.06 (1)
     - 819
     - 459
     - 103,261
     - 68,488
   * - ripple
     - tt
     - spur_dbfs
     - -99.66
     - -99.66
     - 0.00 (1)
     - 431
     - 408
     - 56,465
     - 56,465
   * - ripple
     - ss_hot
     - spur_dbfs
     - -94.59
     - -94.59
     - 0.00 (1)
     - 381
     - 382
     - 52,355
     - 52,355
   * - ripple_hv
     - tt
     - spur_dbfs
     - -56.14
     - -56.06
     - +0.08 (1)
     - 430
     - 250
     - 56,105
     - 37,761
   * - ripple_hv
     - ss_hot
     - spur_dbfs
     - -50.67
     - -50.66
     - +0.01 (1)
     - 402
     - 240
     - 52,561
     - 34,918

Every figure agrees within its tolerance, and the compared runs took 3,117
CPU seconds against 4,795 (0.65). A channel cycle costs 9.0 s instead of
14.1 s in the codes testbench at tt, 7.1 s instead of 13.1 s in the SFDR
testbench and 7.6 s instead of 13.0 s in the ripple_hv testbench. Note that
the ripple_hv spur reads -50.7 dBFS at ss_hot, past the -54 dBFS of its
stretch row, which holds it at tt only.

With ``--options`` (and ``--step``) the script compares other settings in
place of the chosen ones. The candidates that were not taken ran against the
same reference runs, each row with ``python3 study/bench_settings.py --bench
BENCH --corner tt --options "OPTIONS"`` for the testbench and options of the
row, and ``--step 1n`` for the rows with a 1 ns step.

.. list-table:: Candidates at tt against the reference
   :header-rows: 1

   * - Options (step)
     - Testbench
     - Figure
     - Reference
     - Candidate
     - Difference (tolerance)
     - Iterations, reference
     - Iterations, candidate
   * - ``reltol=1e-3 klu``
     - codes
     - phase_err_deg
     - 0.0117
     - 0.0779
     - +0.0661 (0.02)
     - 66,459
     - 28,155
   * - ``reltol=1e-3 klu``
     - codes
     - gain_err_db
     - 0.0781
     - 0.0781
     - +0.0001 (0.005)
     - 66,459
     - 28,155
   * - ``reltol=1e-3 klu``
     - order
     - order_ps
     - 176.67
     - 150.02
     - -26.65 (5)
     - 9,307
     - 4,443
   * - ``reltol=1e-3 klu``
     - sfdr
     - sfdr_db
     - 72.94
     - 71.79
     - -1.15 (1)
     - 109,432
     - 46,580
   * - ``reltol=1e-3 klu``
     - ripple
     - spur_dbfs
     - -99.66
     - -87.79
     - +11.88 (1)
     - 56,465
     - 23,690
   * - ``reltol=1e-3 klu``
     - ripple_hv
     - spur_dbfs
     - -56.14
     - -55.64
     - +0.50 (1)
     - 56,105
     - 23,575
   * - ``reltol=1e-4 klu``
     - ripple
     - spur_dbfs
     - -99.66
     - -100.91
     - -1.25 (1)
     - 56,465
     - 56,169
   * - ``reltol=3e-4 klu``
     - order
     - order_ps
     - 176.67
     - 171.65
     - -5.02 (5)
     - 9,307
     - 6,456
   * - ``reltol=3e-4 klu`` (1 ns)
     - codes
     - phase_err_deg
     - 0.0117
     - 0.0282
     - +0.0165 (0.02)
     - 66,459
     - 39,289
   * - ``reltol=3e-4 klu`` (1 ns)
     - sfdr
     - sfdr_db
     - 72.94
     - 73.69
     - +0.76 (1)
     - 109,432
     - 63,280
   * - ``reltol=3e-4 klu method=gear``
     - ripple_hv
     - spur_dbfs
     - -56.14
     - -56.10
     - +0.04 (1)
     - 56,105
     - 52,042

The order runs at VDDL 1.0 V of the same commands are left out of this table.
With reltol 1e-3 the order margin at 1.0 V moved by 34 ps, and with reltol
3e-4 by 4.0 ps.

Ripple settings
---------------

Build step 6b chose the ripple testbench's settings again on the repaired
channel (the reduced netlist of build step 6a), because its reference run
took about 1,000 CPU seconds a corner, half of ngspice's time in a CI run.
With the track settling repaired, the spur of the reference settings reads
-108.4 dBFS at tt and -106.0 dBFS at ss_hot, where build step 6 read -94.6
dBFS, and the reference run with no ripple reads -109.3 dBFS at tt and
-109.5 dBFS at ss_hot. The ss_hot spur therefore lies on the numerical floor
as the tt spur does, and no ripple spur of the channel stands 20 dB above its
floor at any corner.

A setting is taken when its numerical floor, the spur that the testbench
reads with the ripple amplitude at zero, lies at least 20 dB under the row's
limit (-74 dBFS) at each of the five corners, and when its spur with the
ripple also does at tt and ss_hot. The 1 dB agreement with the reference
spur holds only for a spur that stands 20 dB over its floor, as in the
reduction proof, so it is not asked here: every changed setting moves a spur
on the floor by more than 1 dB.

``python3 study/bench_settings.py --bench ripple --options "OPTIONS"`` gives
the spur of each candidate against the reference at tt and ss_hot, and
``python3 study/bench_settings.py --floor --bench ripple --options
"OPTIONS"`` runs the ripple testbench with no ripple at the five corners of
its row and fails when a floor lies less than 20 dB under the limit. The CPU
seconds are ngspice's analysis time on an 8-core machine that ran up to
eight such runs at once.

.. list-table:: Ripple spur and numerical floor, in dBFS, with CPU seconds
   :header-rows: 1

   * - Options
     - Spur tt
     - Spur ss_hot
     - Floor tt
     - Floor ss_hot
     - Floor ss_cold
     - Floor ff_cold
     - Floor sf_cold
     - CPU s a run
   * - ``reltol=1e-4`` (Sparse, reference)
     - -108.44
     - -106.01
     - -109.32
     - -109.54
     - not run
     - not run
     - not run
     - 789 to 1,068
   * - ``reltol=3e-4 klu``
     - -102.46
     - -95.89
     - -102.33
     - -107.18
     - -101.39
     - -103.19
     - -103.60
     - 358 to 501
   * - ``reltol=1e-3 klu`` (chosen)
     - -96.08
     - -95.52
     - -100.89
     - -89.41
     - -84.15
     - -85.95
     - -86.46
     - 205 to 281
   * - ``reltol=3e-3 klu``
     - -75.02
     - -71.92
     - -83.63
     - -95.74
     - -77.03
     - -81.84
     - -71.81
     - 137 to 197

Reltol 1e-3 with KLU is the loosest setting that holds both rules. Its
highest floor is -84.2 dBFS at ss_cold, 10.2 dB inside the rule, and its
spur with the ripple reads -95.5 dBFS at ss_hot, 41.5 dB under the limit. A
run takes about a fifth of the reference's CPU time. Reltol 3e-3 fails both
rules: its floor reads -71.8 dBFS at sf_cold and its spur -71.9 dBFS at
ss_hot. The spur with the ripple and the floor without it differ by up to
11 dB, in either direction (reltol 3e-4 reads 11.3 dB above its floor at
ss_hot, reltol 1e-3 6.1 dB below it), so a run with no ripple does not bound
the numerical error of a run with it, and the second rule holds that error
under the limit at the two corners where both ran.

The rows run the ripple testbench on the netlist of each build, whose device
order changes from one extraction to the next (`Codes settings on the
repaired channel`_). In the two timed CI runs of build step 6b (`CI of build
step 6b`_) the spur at ss_cold, a corner where only the floor was run here,
read -81.0 and -76.5 dBFS. That is 22.5 dB under the row's limit at worst,
but only 2.5 dB inside the 20 dB that the second rule asks of the spur, so at
reltol 1e-3 the numerical error of a ripple run moves by about 5 dB with the
netlist's order.

The ripple_hv spur is no floor: with the ripple on VDDH it reads -58.1 dBFS at
tt and -53.3 dBFS at ss_hot with the reference settings. Its testbench also
moved from reltol 3e-4 to reltol 1e-3 with KLU in build step 6b, which holds
the spur within its 1 dB (``python3 study/bench_settings.py --bench ripple_hv
--options "reltol=1e-3 klu"``), and whose floor at tt, the corner of its row,
reads -95.97 dBFS (``--floor --bench ripple_hv``), 38 dB under the spur:

.. list-table:: ripple_hv spur, reference against reltol 1e-3 with KLU
   :header-rows: 1

   * - Corner
     - Reference, dBFS
     - reltol 1e-3 klu, dBFS
     - Difference (tolerance)
     - Iterations, reference
     - Iterations, reltol 1e-3 klu
   * - tt
     - -58.11
     - -58.50
     - -0.40 (1)
     - 53,393
     - 21,958
   * - ss_hot
     - -53.30
     - -53.04
     - +0.26 (1)
     - 49,027
     - 19,950

The CI run at reltol 3e-4 took 35,900 iterations at tt, so the ripple_hv run
now takes about 60 % of its former cost.

Codes settings on the repaired channel
--------------------------------------

``python3 study/bench_settings.py --bench codes`` compared the chosen codes
settings (reltol 1e-4, KLU) with the reference on the repaired channel's
reduced netlist, now with the memory and its 0.01 % tolerance as in the
reduction proof. Every figure agrees:

.. list-table:: Codes testbench, reference against the chosen settings, reduced netlist
   :header-rows: 1

   * - Corner
     - Figure
     - Reference
     - Chosen
     - Difference (tolerance)
     - Iterations, reference
     - Iterations, chosen
   * - tt
     - phase_err_deg
     - 0.0343
     - 0.0390
     - +0.0046 (0.02)
     - 69,447
     - 69,483
   * - tt
     - gain_err_db
     - 0.1763
     - 0.1763
     - +0.0000 (0.005)
     -
     -
   * - tt
     - memory_pct
     - 0.0025
     - 0.0035
     - +0.0010 (0.01)
     -
     -
   * - ff_cold
     - phase_err_deg
     - 0.0406
     - 0.0417
     - +0.0011 (0.02)
     - 72,979
     - 72,978
   * - ff_cold
     - gain_err_db
     - 0.1943
     - 0.1943
     - +0.0000 (0.005)
     -
     -
   * - ff_cold
     - memory_pct
     - 0.0005
     - 0.0022
     - +0.0016 (0.01)
     -
     -

Reltol 2e-4 with KLU was tried as a cut (``--options "reltol=2e-4 klu"``): it
takes 22 % fewer iterations, but reads the phase error 0.0266 degrees above
the reference at tt (0.0609 against 0.0343), past the 0.02 of the tolerance,
so the codes testbench keeps reltol 1e-4.

The same deck on the same commit read 0.0448 and 0.0670 degrees at tt and
ff_cold in the fresh-clone CI run, against 0.0390 and 0.0417 here. The reduced
netlists differ: ``signoff extract`` writes Magic's netlist of the same GDS
with other node names and another device order on each run (two extractions
of one GDS in a row differ from the third line on), the reduction keeps that
order, and the solver's rounding follows it. The phase error of a channel row
therefore moves by up to 0.026 degrees from one build to the next, which is
more than the 0.02 degrees that a second simulation must agree within. The
GDS itself is the same shape for shape from one build to the next.

Results on the schematic
========================

The figures below come from ``signoff run signoff/iq_sampler.toml`` at the
last build step, which held the schematic of ``iq_channel`` to the rows before
its layout existed.
They were measured on the earlier sheet, which placed the select drivers,
transmission gates, hold switches, top-plate switches and HOLD gate as loose
devices. `The channel built from its cells`_ compares that sheet with the
present one.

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

.. list-table:: SFDR and ripple on the schematic
   :header-rows: 1

   * - Corner
     - sfdr (at least 54 dB)
     - ripple_spur, VDDL (at most -54 dBFS)
     - edge shift per mV of VDDL
     - ripple_hv_spur, VDDH (stretch, at most -54 dBFS)
   * - tt
     - 73.0 dB
     - -99.6 dBFS
     - 0.0014 ps/mV
     - -56.1 dBFS (0.21 ps/mV)
   * - ss_hot
     - 73.5 dB
     - -94.0 dBFS
     - 0.0027 ps/mV
     -
   * - ss_cold
     -
     - -95.0 dBFS
     - 0.0024 ps/mV
     -
   * - ff_cold
     - 75.3 dB
     - -98.9 dBFS
     - 0.0016 ps/mV
     -
   * - sf_cold
     -
     - -96.5 dBFS
     - 0.0021 ps/mV
     -

The figures come from ``signoff sim signoff/iq_sampler.toml sfdr`` (and
``ripple``, ``ripple_hv``) on the schematic. The fundamental of the ripple
testbenches reads -0.09 to -0.12 dBFS, and that of the SFDR testbench 0.6997 V
at tt, the 135 degree code's ideal gain of 0.707 less C_p. The largest SFDR
spur is at bin 23 at tt. The edge shift that the VDDL spur implies (at most
0.0027 ps/mV) is far inside the plan's 0.27 ps/mV, because CLK drives the
sampling-edge pull-down directly from a CLK of fixed amplitude. VDDH moves the
edge about 0.21 ps/mV, because the whole phase generator runs on it, and the
stretch row passes with 2 dB to spare.

A second simulation checks the SFDR figure: the same tt deck with the
reference settings and a maximum time step of 0.05 ns instead of 0.2 ns gives 72.8 dB against 73.0 dB, with the
same largest spur (bin 23) and the same fundamental to six digits. The sine
fit of each record gives the same fundamental as the FFT.

With the drive order reversed (tests/faults/drive_order_reversed.patch, which
swaps the P1T and P1B outputs of the clock path, so that the selects fall
before the top-plate switch), the SFDR reads 75.2, 72.6 and 74.0 dB at tt,
ss_hot and ff_cold (``signoff sim signoff/iq_sampler.toml sfdr`` on a copy
with the patch applied), not the 49 dB that the plan expects, so the SFDR row
does not catch this fault. The bottom plates then sample on the turn-off of
their transmission gates, and the likely reason, not simulated apart, is that
the gates of this channel switch fast enough for the sampling instant to
depend little on the input at 29/64 of the sample rate. The plate_order row
catches the same patch: the order margin reads -146 ps at ff_cold, from P1T
fully off to a select starting to turn off. The fault stays open in signoff/pending.

The channel built from its cells
--------------------------------

The present sheet places the cells that the layout will use: ``hold_logic``,
two ``top_switch`` and the group slices ``slice_16`` to ``slice_1``. Its
``clock_path`` also holds the shorted dummy NMOS that the layout draws. The
flattened netlists of the two sheets were compared device by device, with
every inner net matched by its connections. They hold the same 601 devices
with the same models, sizes and connections, and the present one adds the
dummy, whose four terminals are all on VSS. The testbench decks differ only
in the subcircuits of the channel.

Both sheets were simulated with ``signoff sim signoff/iq_sampler.toml codes``
and ``signoff sim signoff/iq_sampler.toml order``, on commit 61c7656 for the
earlier sheet and on commit b11b76d for the present one. The order command
runs plate_order at the five corners and low_logic_supply at VDDL 1.0 V. The
figures are given as printed:

========  =====================  =====================  ===================  ===================
Corner    Phase error, earlier   Phase error, present   Gain error, earlier  Gain error, present
========  =====================  =====================  ===================  ===================
tt        0.0107494 deg          0.0117293 deg          0.0784497 dB         0.0780885 dB
ss_hot    0.0129431 deg          0.0120025 deg          0.0723541 dB         0.0722453 dB
ff_cold   0.0144664 deg          0.0243049 deg          0.0864725 dB         0.0864635 dB
========  =====================  =====================  ===================  ===================

====================  =====================  =====================
Corner                Order margin, earlier  Order margin, present
====================  =====================  =====================
tt                    176.677 ps             176.67 ps
ss_hot                295.371 ps             295.527 ps
ss_cold               148.884 ps             148.884 ps
ff_cold               110.693 ps             110.872 ps
sf_cold               114.91 ps              114.962 ps
ss_hot, VDDL 1.0 V    304.6 ps               305.132 ps
ss_cold, VDDL 1.0 V   162.015 ps             161.935 ps
sf_cold, VDDL 1.0 V   125.969 ps             125.969 ps
====================  =====================  =====================

The gain errors agree within 0.0004 dB and the order margins within 0.6 ps.
The phase errors agree within 0.001 degrees at tt and ss_hot. At ff_cold the
phase error, which is read on the single-ended ON on both sheets, moved from
0.0145 to 0.0243 degrees, while the differential phase error reads 0.0018 and
0.0017 degrees. The held plates of the two ff_cold runs differ by up to 24 uV
in some cycles, by nearly the same amount on both plates, so the differential
output cancels the difference and the single-ended measurement doubles it.
This is numerical scatter of the simulation, not a change of the circuit, as
the ff_cold decks that ``signoff sim`` wrote show when they are run again with
ngspice, each with the one change that its row names:

=======================================  =============
Deck                                     Phase error
=======================================  =============
earlier sheet, unchanged                 0.0144664 deg
present sheet, unchanged                 0.0243049 deg
earlier sheet with the dummy added       0.0222251 deg
present sheet with the dummy removed     0.0206769 deg
earlier sheet, reltol 1e-5               0.0109393 deg
present sheet, reltol 1e-5               0.0109157 deg
=======================================  =============

At the testbench's reltol of 1e-4 the single-ended phase error therefore
scatters by about 0.01 degrees, far inside the 1 degree of the row. With a
reltol of 1e-5 the two sheets agree within 0.00003 degrees, and the run takes
about 1,290 CPU seconds instead of 550 to 620. A codes run took 538 to 575 CPU
seconds and an order run 62 to 87 s on both sheets (ngspice ``rusage time``),
on a machine shared with other simulations.

The patches of the two faults were rebased onto the present sheet. The shorted
C2 unit ties net NB1 to OP at the N-side array and at the B1A slice, and the
reversed drive order swaps the P1T and P1B outputs at the ``clock_path``
instance. Flattened, each patched sheet matches the earlier sheet with the
same fault, apart from the dummy. ``signoff run signoff/iq_sampler.toml
--only faults -j 4`` on the present sheet gave these figures:

==========================  ===========  ===========  ===========  ===========  ===========  ===============
Fault and row               tt           ss_hot       ss_cold      ff_cold      sf_cold      Limit
==========================  ===========  ===========  ===========  ===========  ===========  ===============
shorted C2, phase_error     24.892 deg   23.1514 deg               28.3123 deg               at most 1.0 deg
drive order, plate_order    -177.565 ps  -236.124 ps  -174.798 ps  -146.196 ps  -161.689 ps  at least 50 ps
drive order, sfdr           75.4321 dB   72.7191 dB                74.1436 dB                at least 54 dB
==========================  ===========  ===========  ===========  ===========  ===========  ===============

In the fault runs the phase_error and plate_order rows fail at every corner,
as on the earlier sheet, and the sfdr row passes (75.2, 72.6 and 74.0 dB on
the earlier sheet). The worst phase error is read through the single-ended
OP, and the differential phase error alone is 8.2, 9.2 and 6.7 degrees at tt,
ss_hot and ff_cold, the same as before. The least order interval is from P1T
fully off to a select of the B1A group starting to turn off.

The faults check itself ended in an error for all three faults, not in a
verdict. With ``--only faults`` it also runs every spec row on a clean copy,
to show that each row passes without the fault. That clean run got one of
the four cores and had not finished within its 60-minute time-out,
after the codes testbench at three corners and the sfdr testbench at two. A
whole ``signoff run`` reuses its own spec results for the clean side. On the
present sheet the clean run read an SFDR of 72.9362, 73.5994 and 75.2659 dB at
tt, ss_hot and ff_cold, against 73.0, 73.5 and 75.3 dB on the earlier one. The
ff_cold simulation finished after the time-out, and ``python3 -m
cerise_shift.spectrum sfdr`` printed its figure in its run folder.

Results on the extracted channel
================================

The figures below come from one whole ``signoff run signoff/iq_sampler.toml``
on the first channel layout, before build step 6a (HOLD delay at l 1.5 um,
no supply mesh), with every channel row on the reduced extraction, beside the
same testbenches on its schematic (``signoff sim signoff/iq_sampler.toml codes
order sfdr ripple ripple_hv --schematic``). Both ran on commit caaa100. The run ended with every channel
row met; signoff/pending holds the rows of the block that is not built yet.

.. list-table:: Codes and order rows, schematic and reduced extraction
   :header-rows: 1

   * - Corner
     - phase_error, schematic
     - phase_error, extracted
     - gain_error, schematic
     - gain_error, extracted
     - plate_order, schematic
     - plate_order, extracted
   * - tt
     - 0.062 deg
     - 0.036 deg
     - 0.082 dB
     - 0.148 dB
     - 134.4 ps
     - 153.6 ps
   * - ss_hot
     - 0.043 deg
     - 0.759 deg
     - 0.074 dB
     - 0.192 dB
     - 239.3 ps
     - 320.9 ps
   * - ss_cold
     -
     -
     -
     -
     - 107.8 ps
     - 123.8 ps
   * - ff_cold
     - 0.015 deg
     - 0.042 deg
     - 0.086 dB
     - 0.164 dB
     - 77.1 ps
     - 64.7 ps
   * - sf_cold
     -
     -
     -
     -
     - 78.2 ps
     - 62.3 ps

.. list-table:: SFDR, ripple and the stretch rows, schematic and reduced extraction
   :header-rows: 1

   * - Corner
     - sfdr, schematic
     - sfdr, extracted
     - ripple_spur, schematic
     - ripple_spur, extracted
     - low_logic_supply, schematic
     - low_logic_supply, extracted
   * - tt
     - 72.6 dB
     - 72.3 dB
     - -98.7 dBFS
     - -99.2 dBFS
     -
     -
   * - ss_hot
     - 74.0 dB
     - 63.5 dB
     - -95.7 dBFS
     - -66.6 dBFS
     - 247.5 ps
     - 343.7 ps
   * - ss_cold
     -
     -
     - -95.4 dBFS
     - -96.8 dBFS
     - 121.1 ps
     - 140.9 ps
   * - ff_cold
     - 74.7 dB
     - 74.5 dB
     - -97.7 dBFS
     - -96.1 dBFS
     -
     -
   * - sf_cold
     -
     -
     - -94.6 dBFS
     - -100.7 dBFS
     - 88.7 ps
     - 74.9 ps

The ripple_hv_spur stretch row reads -56.1 dBFS on the schematic and -55.3 dBFS
extracted at tt (edge shift 0.238 ps/mV of VDDH).

Every change beyond 0.01 degrees, 0.01 dB, 1 dB or 10 ps, and its reason:

- Gain error, at every corner (+0.066 dB at tt, +0.118 dB at ss_hot,
  +0.078 dB at ff_cold). The extracted channel carries 27.0 fF of C_p on each
  top plate at ff_cold against about 13.4 fF on the schematic (the load and
  the switch), and the count under `Top-plate parasitics`_ predicts -0.160 dB
  for the 0 degree code at ff_cold, against the row's worst of 0.164 dB over
  all codes. At ss_hot the gain error grows with the phase error (below).
- Phase error at ss_hot (+0.716 degrees), and at tt (-0.026) and ff_cold
  (+0.027). At ss_hot the worst is on the single-ended OP at code 80
  (225 degrees), and the 0 degree code itself reads -0.13 degrees in the I
  role, so a part of the other input reaches the output at that corner. The
  full netlist reads more of it (1.178 degrees), and a trial with hold
  switches twice as wide did not remove it (`Second simulation`_); the cause
  is not found yet. The changes at tt and ff_cold are of the size of the run's numerical scatter on
  a single-ended plate (`The channel built from its cells`_), and were not
  run apart.
- plate_order, at every corner (+19 ps at tt, +82 ps at ss_hot, +16 ps at
  ss_cold, -12 ps at ff_cold, -16 ps at sf_cold). The binding interval is
  from HOLD fully off to P1T starting to turn on at every corner, on both
  netlists. On the extracted channel both edges come 0.35 to 0.73 ns later
  after the CLK fall, because the clock path and the hold logic drive the
  extracted wiring of P1T, P1B and P2 across the channel. The interval is the
  difference of these two shifts. Read from the order data of each run
  (the CLK fall at 60 ns, to HOLD falling through 10 % of VDDH and to P1T
  rising through 10 %), the schematic, the reduced extraction and Magic's
  full netlist give, in ps after the CLK fall:

  ==========  ===================  ===================  ===================
  Corner      schematic            reduced              full RC
  ==========  ===================  ===================  ===================
  tt          HOLD 580, P1T 714    HOLD 1056, P1T 1210  HOLD 1084, P1T 1234
  ss_hot      HOLD 778, P1T 1017   HOLD 1423, P1T 1744  HOLD 1456, P1T 1768
  ss_cold     HOLD 612, P1T 720    HOLD 1118, P1T 1242  HOLD 1148, P1T 1266
  ff_cold     HOLD 451, P1T 528    HOLD 816, P1T 882    HOLD 843, P1T 902
  sf_cold     HOLD 526, P1T 605    HOLD 963, P1T 1026   HOLD 993, P1T 1050
  ==========  ===================  ===================  ===================

- low_logic_supply at VDDL 1.0 V (+96 ps at ss_hot, +20 ps at ss_cold,
  -14 ps at sf_cold), for the same reason: it binds on the same interval.
- SFDR at ss_hot (-10.5 dB). The largest spur is at bin 23 of 64 on both
  netlists, at every corner. The SFDR falls at the corner where the phase
  error grows, and was not run apart.
- ripple_spur at ss_hot (+29 dB, to -66.6 dBFS, still 12.6 dB inside the
  row). The edge shift that the spur implies is 0.066 ps/mV of VDDL against
  0.0023 on the present schematic. The spur grows at the corner where the
  phase error grows, and which stage carries the VDDL dependence was not
  simulated apart.
  At the other corners the spur moves by -1.4 to +1.6 dB, and by -6.1 dB
  at sf_cold, between -94 and -101 dBFS, where it lies on the numerical
  floor of the run (`Simulator settings`_).

On Magic's full netlist the rows read worse than on the reduced one (`Second
simulation`_): at ss_hot the phase error is 1.178 degrees, past the row's
1 degree, and the gain error 0.233 dB. The reduced extraction therefore signs
off a phase row that the full extraction fails, and signoff/pending lists it.

Faults on the extracted channel
-------------------------------

The same whole run ran every fault of the channel on a patched copy, each
build making the GDS and the reduced netlist from the patched layout script:

.. list-table:: Faults on the extracted channel
   :header-rows: 1

   * - Fault
     - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
     - Caught
   * - shorted_c2_unit_layout
     - lvs
     - LVS fails: OP and the N-side 1-unit bottom plate are one net
     -
     -
     -
     -
     - yes
   * - shorted_c2_unit
     - phase_error
     - 57.5 deg
     - 42.2 deg
     -
     - 73.2 deg
     -
     - yes
   * - drive_order_reversed
     - sfdr
     - 59.9 dB
     - 59.7 dB
     -
     - 61.6 dB
     -
     - no
   * - drive_order_reversed_order
     - plate_order
     - -681 ps
     - -934 ps
     - -677 ps
     - -537 ps
     - -628 ps
     - yes

The shorted unit's worst phase error is on the single-ended OP (codes 78 and
81), and its differential phase error alone is 13.2, 14.3 and 8.8 degrees.
On the schematic it read 24.9, 23.2 and 28.3 degrees; why the extracted
channel reads about twice as much was not run apart. LVS of the layout-only
short reports 12 cap_cmim in the layout against 13 in the schematic (parallel
ones as one), and port OP with the 5 NMOS and 4 PMOS source/drain terminals
of the 1-unit group's hold switch and transmission gates on it. The reversed drive order takes the SFDR from 72.3, 63.5 and 74.5 dB to
59.9, 59.7 and 61.6 dB, with the largest spur at bin 23 in every run, but not
below the 54 dB of the row, so the sfdr row still misses it (design review
K3) and signoff/pending keeps the miss with these figures. The plate_order
row catches the same patch at every corner, from P1T fully off to a select of
group 4 starting to turn off. No fault run was voided: every run read all the
nets that its testbench probes.


Faults on the repaired channel
------------------------------

The fresh-clone ``.ci/run`` of commit f2c8eae (build step 6a with the ripple
settings of build step 6b) ran the same faults on the repaired channel:

.. list-table:: Faults on the repaired channel
   :header-rows: 1

   * - Fault
     - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
     - Caught
   * - shorted_c2_unit_layout
     - lvs
     - LVS fails: OP and the N-side 1-unit bottom plate are one net
     -
     -
     -
     -
     - yes
   * - shorted_c2_unit
     - phase_error
     - 49.3 deg
     - 56.1 deg
     -
     - 68.6 deg
     -
     - yes
   * - drive_order_reversed
     - sfdr
     - 53.91 dB
     - 53.40 dB
     -
     - 56.48 dB
     -
     - yes
   * - drive_order_reversed_order
     - plate_order
     - -1016 ps
     - -1500 ps
     - -970 ps
     - -739 ps
     - -839 ps
     - yes

With the track settling repaired, the clean channel reads 69.5, 70.2 and
72.6 dB of SFDR, and the reversed drive order takes it to 53.91, 53.40 and
56.48 dB, with the largest spur at bin 23 as before. The sfdr row now catches
the fault at tt and ss_hot, by 0.09 and 0.60 dB, which is not far from its
limit, so the plate_order row keeps its own entry for the same patch, which
it catches at every corner by more than 700 ps. The shorted unit's
differential phase error alone reads 12.2, 20.0 and 8.8 degrees.


Budget
======

ngspice counts the CPU seconds, Newton iterations and time points of each run
(``rusage time traniter tranpoints``, in the run's log). ``python3
study/run_cost.py`` reads them from every run of the last ``signoff run
signoff/iq_sampler.toml``, the rows under build/signoff/iq_sampler/spec/ and
the faults under build/signoff/iq_sampler/faults/NAME/run/spec/, and prints
them by testbench, corner and fault. One whole run with the settings above,
with every channel row on the schematic, gave these figures:

.. list-table:: CPU seconds of each run of one signoff run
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
     - 462
     - 433
     -
     - 458
     -
   * - order
     - 5
     - 68
     - 69
     - 82
     - 77
     - 78
   * - order at VDDL 1.0 V
     - 5
     -
     - 69
     - 59
     -
     - 54
   * - sfdr
     - 65
     - 792
     - 669
     -
     - 735
     -
   * - ripple
     - 33
     - 634
     - 596
     - 521
     - 511
     - 520
   * - ripple_hv
     - 33
     - 271
     -
     -
     -
     -
   * - codes, fault shorted_c2_unit_schematic
     - 39
     - 281
     - 258
     -
     - 264
     -
   * - sfdr, fault drive_order_reversed
     - 65
     - 417
     - 372
     -
     - 383
     -
   * - order, fault drive_order_reversed_order
     - 5
     - 47
     - 49
     - 56
     - 58
     - 41

The rows took 7,156 s and the faults 2,227 s, 9,383 s in all (156 CPU
minutes) for 887 channel cycles in 31 runs, and the whole run took 29 minutes
on 8 cores. Every channel row passes on the schematic, and the run ends
``SIGNOFF OPEN`` with every open item on signoff/pending.

The CPU seconds of a run depend on how busy the machine is. The rows ran eight
at a time beside other jobs, at about 10 ms of CPU a Newton iteration, and the
faults, which ran fewer at a time, at about 6 ms. The order testbench at tt
took 41 s when its deck ran alone (``ngspice -b run.sp`` in a copy of
build/signoff/iq_sampler/spec/order/tt/) against 68 s in the whole run. The
earlier whole run with the reference settings (9,316 s) was counted under
another load, so its CPU seconds cannot be set against these. The Newton
iterations can: the whole run took 1.10 million, where the reference settings
take about 1.48 million (0.74), estimated from the ratio of the iterations of
each testbench in the comparison under `Simulator settings`_.

CI runs the whole ``.ci/run``, which builds everything, runs pytest and runs
``signoff run`` on both configurations. Its parts took:

.. list-table:: CPU of ``.ci/run`` with the channel on the schematic
   :header-rows: 1

   * - Part
     - CPU minutes
     - Measured by
   * - build
     - 0.5
     - ``time make -j3 all`` in a fresh clone
   * - pytest, with the two ngspice tests
     - 13.5
     - ``/usr/bin/time python3 -m pytest -q -rP tests``
   * - ``signoff run signoff/primitives.toml``
     - 17.0
     - ``/usr/bin/time signoff run -j 1 signoff/primitives.toml``
   * - ``signoff run signoff/iq_sampler.toml``
     - 156.4
     - ``python3 study/run_cost.py``
   * - total
     - 187.4
     -

On a 2-core runner with cores like these, ``.ci/run`` therefore takes at least
94 minutes (half its CPU) against the 100 minutes of the budget, and the
iq_sampler run takes 156 CPU minutes against its 140. Both figures use the CPU
seconds of the loaded machine. At the rate of a deck run alone (5.6 ms an
iteration) the iq_sampler run would take about 102 CPU minutes and the whole
``.ci/run`` about 133 (67 minutes on two cores).

The later build steps add the extracted channel and the block's testbenches.
The timing testbench (2 cycles of both channels at five corners and 40
samples), the block testbench (at most 16 cycles of both channels) and the
four faults that rerun them add about 320 channel cycles to the 887 of this
run. No extracted run exists yet. If extraction costs 1.5 to 2 times the
schematic, an estimate that has not been run, the iq_sampler run comes to 210
to 280 CPU minutes at the rate of a deck run alone and 320 to 425 at the rate
of this run, past its 140 minutes in either case. The settings above are
therefore not enough on their own, and the timed extracted run of the layout
step must show where the rest comes from.

The extracted channel
---------------------

One whole ``signoff run -j 8 signoff/iq_sampler.toml`` on commit caaa100,
with every channel row on the reduced extraction, gave these CPU seconds
(``python3 study/run_cost.py``). The rows ran eight at a time beside up to
eight other simulations on the 8-core machine; the faults ran later, beside
fewer.

.. list-table:: CPU seconds of each run of one signoff run, reduced extraction
   :header-rows: 1

   * - Testbench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
   * - codes
     - 742
     - 695
     -
     - 777
     -
   * - order
     - 159
     - 146
     - 136
     - 156
     - 137
   * - order at VDDL 1.0 V
     -
     - 93
     - 107
     -
     - 109
   * - sfdr
     - 1,069
     - 982
     -
     - 1,099
     -
   * - ripple
     - 1,449
     - 1,317
     - 1,393
     - 1,397
     - 1,386
   * - ripple_hv
     - 506
     -
     -
     -
     -
   * - codes, fault shorted_c2_unit
     - 455
     - 412
     -
     - 537
     -
   * - sfdr, fault drive_order_reversed
     - 720
     - 655
     -
     - 758
     -
   * - order, fault drive_order_reversed_order
     - 81
     - 57
     - 79
     - 80
     - 79

The rows took 13,855 s and the faults 3,913 s, 17,769 s in all (296 CPU
minutes) for 1.07 million Newton iterations in 31 runs. The rows ran at 16.5
ms of CPU an iteration and the faults at 10.8 ms, so the load inflates the
count by about half; at the faults' rate the whole run would take about 193
CPU minutes. The ripple testbench, which keeps the Sparse solver at reltol
1e-4, takes 39 % of the run. The LVS-only fault and the builds are not
counted. The whole run took about 52 minutes on the loaded machine.

Against the schematic run above (9,383 s, 1.10 million iterations), the
extracted run costs about 1.9 times the CPU for about the same number of
iterations: an iteration costs 1.6 to 1.8 times as much (16.5 against 10 ms
for the rows, 10.8 against 6 ms for the faults). Joining the fingers
was the cut tried at this step: on the first 5 cycles of the codes testbench
at tt, run side by side on the earlier channel, the netlist with only the
supplies shorted took 148 CPU s for 4,850 iterations and the one with the
fingers joined 81 s for 5,754, about half the cost of an iteration. The same
join moves the figures past the tolerances of `Simulator settings`_ (0.07
degrees of phase error at tt, `Second simulation`_), so it is not proved.

The first ``.ci/run`` on a clean clone at this step, which stopped after
pytest, took 15.1 CPU minutes for the install, the build (extraction
included) and pytest (``/usr/bin/time -v bash .ci/run``), and ``signoff run
signoff/primitives.toml`` took 17.0 at build step 5. ``.ci/run`` therefore
comes to about 15 + 17 + 296 = 328 CPU minutes at the rate of this run, and
about 225 at the faults' rate, against the 200 of the budget; the iq_sampler
run alone takes 193 to 296 against its 140. On a 2-core runner that is 113
to 164 minutes, past the 100 of the budget, and past the 120 of CI at the
rate of this run. signoff/pending lists the budget as open. No row, corner
or fault was dropped. The cuts that remain untried are a ripple
testbench that reaches its numerical floor with KLU, and a proved reduction
of the supply networks that keeps their drop.

CI of build step 6b
-------------------

Two fresh-clone runs of ``.ci/run`` were timed with ``HOME`` empty and
``/usr/bin/time -v``, on the 8-core machine with nothing else running. The
first, on commit f2c8eae, had the ripple testbench at its new settings; the
second, on commit de34f3f, also had the ripple_hv settings, one ngspice
thread in the tests, the tests on the GDS that make all writes and beside
the sign-off, and the faster channel layout.

.. list-table:: Timed ``.ci/run`` on a clean clone
   :header-rows: 1

   * - Commit
     - Wall minutes
     - CPU minutes (user and system)
     - ngspice CPU s in ``signoff run signoff/iq_sampler.toml``
   * - f2c8eae
     - 59.1
     - 213.3
     - 9,507
   * - de34f3f
     - 47.9
     - 202.8
     - 10,217

``python3 study/run_cost.py build/signoff/iq_sampler`` in each clone gives the
ngspice CPU seconds of each run:

.. list-table:: ngspice CPU seconds by testbench and corner, CI run of commit de34f3f
   :header-rows: 1

   * - Testbench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - sf_cold
   * - codes
     - 809
     - 831
     -
     - 856
     -
   * - order
     - 83
     - 76
     - 84
     - 98
     - 77
   * - order at VDDL 1.0 V
     -
     - 47
     - 49
     -
     - 51
   * - sfdr
     - 834
     - 844
     -
     - 837
     -
   * - ripple
     - 267
     - 270
     - 286
     - 262
     - 176
   * - ripple_hv
     - 159
     -
     -
     -
     -
   * - codes, fault shorted_c2_unit
     - 546
     - 390
     -
     - 579
     -
   * - sfdr, fault drive_order_reversed
     - 423
     - 501
     -
     - 565
     -
   * - order, fault drive_order_reversed_order
     - 46
     - 40
     - 44
     - 44
     - 44

The rows took 6,995 s and the faults 3,221 s, 10,217 s in all for the same
Newton iterations as the first run. The whole run took 47.9 minutes, within
the 60, and 202.8 CPU minutes, 2.8 over the 200 of the project and 63 over the
140 that build step 6b aims at, so signoff/pending keeps the budget open. The
first run took 59.1 minutes and 213.3 CPU minutes, with 9,507 s of ngspice.

The second run's rows cost more CPU a run than the first's (codes 809 to
856 s against 663 to 709 s for the same iterations), because pytest and its
two ngspice runs now share the eight cores with the eight row runs of the
sign-off; running them beside each other took 11 minutes off the wall time
and put about 1,000 s onto the CPU. Without it the second run would take
about 185 CPU minutes and about 59 minutes. Splitting the cores between the
two (``signoff run -j 6`` beside pytest) has not been timed.

Against the 188 CPU minutes that the issue of build step 6b measured before
this step, the ripple testbench fell from 5,473 to 1,257 s (its five runs)
and ripple_hv from 254 to 159 s, the channel layout builds in 17 s instead of
132 s in make all and in each fault build, and the tests no longer build
every layout again, but the codes testbench, with its warm-up and memory
cycles and reltol 1e-4, now takes about 2,500 s and its fault 1,500 s.
Reltol 2e-4, the one cut of the codes testbench that was tried, moved its
phase error past the tolerance (`Codes settings on the repaired channel`_).

On a 2-core runner the run would take at least 101 minutes, half its CPU,
past the 60 minutes of the specification and near the 120 at which CI is cut
off.


==============
Unit MIM array
==============

Each side of a channel samples onto 32 ``cap_cmim`` units in six binary
groups of 16, 8, 4, 2, 1 and 1 units. ``mim_array`` draws one side: the 32
units in 4 rows of 8, a ring of 28 dummy units around them, the top plates
joined on TopMetal1 and each group's bottom plates joined below Metal5.
``mim_unit`` is one unit with its plate straps, the cell from which the array
is placed.

Unit
====

A unit is a square MIM of 5.72 um on a Metal5 bottom plate that encloses it by
0.60 um (MIM.c). The kit's ``cmim_core`` model gives 1.5 fF/um2 of area and
40 aF/um of edge, so a unit is 49.99 fF at the typical corner, 45.09 fF at
ff_cold (area term at 0.9) and 54.90 fF at ss_hot (1.1). A row of six TopVia1,
kept 0.36 um inside the MIM (MIM.d), joins the top plate to a TopMetal1 strap
of the minimum width (1.64 um, TM1.a) that runs across the unit and over the
bottom plate on both sides. The bottom plate is contacted on a tab below the
plate, where two Via4 reach a Metal4 pad 0.81 um clear of the MIM, the distance
that the kit's Magic rules ask between Via4 and a MIM.

.. list-table:: Ports of ``mim_unit``
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - TOP
     - TopMetal1
     - top plate (the PLUS terminal of ``cap_cmim``)
   * - BOT
     - Metal5
     - bottom plate

Array
=====

The groups are placed in point-symmetric pairs about the array centre, so each
group of two or more units, and any C1/C2 split made of such groups, has its
centroid there. The two single units sit on a diagonal of the four centre
units, and the 2-unit group on the other diagonal. The map, with the top row
first and B1A and B1B the two single units:

====  ====  ====  ====  ====  ====  ====  ====
B16   B16   B8    B16   B16   B8    B16   B16
B8    B16   B4    B2    B1B   B4    B16   B8
B8    B16   B4    B1A   B2    B4    B16   B8
B16   B16   B8    B16   B16   B8    B16   B16
====  ====  ====  ====  ====  ====  ====  ====

Every unit, dummies included, has the same MIM, bottom plate and tab. The
units in a row are 1.44 um apart (MIM to MIM), which leaves between the
plates the 0.24 um that Metal5 needs beside a line wider than 0.39 um (Mn.e),
and the rows are 3.80 um apart.

Top plates
----------

The straps of a row join into one TopMetal1 strap, and a strap over the left
edge of the first column joins the four rows. The straps cross no bottom-plate
wiring. TOP leaves through a 6.20 um gap between the first column and the left
column of dummies, on a TopMetal1 bar that runs down from the first row and
out past the bottom row of dummies. The bar keeps about 1.7 um from the plates
on either side.

Bottom plates
-------------

Each unit's tab drops on a Metal4 stub to a Metal3 track in the row gap below
it, one track for each group in that row. The tracks run right, under no other
unit, and join each group's Metal4 bus beside the right column of dummies. A
row gap holds five tracks, which is what the default map needs, and a map that
needs more is refused.

Dummy ring
----------

The dummy bottom plates are joined on Metal5 bridges to BD, which the channel
ties to VCM. The dummy top plates are joined to VSS on a TopMetal1 frame along
the outer edge of the ring, as far from TOP as the ring allows. Neither ring
is closed at the bottom left, where TOP passes.

.. list-table:: Ports of ``mim_array``
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - TOP
     - TopMetal1
     - the joined top plates, at the bottom left
   * - B16, B8, B4, B2, B1A, B1B
     - Metal4
     - bottom plates of each group, on the buses at the right
   * - BD
     - Metal5
     - dummy bottom plates (VCM in the channel)
   * - VSS
     - TopMetal1
     - dummy top plates

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Limits
   * - ``side_um``
     - 5.72
     - 2.36 um (a 1.64 um strap inside the MIM with MIM.d) to 75 um (MIM.g)
   * - ``rows``, ``columns``
     - 4, 8
     - at least 1 row and 2 columns
   * - ``groups``
     - the map above
     - one string of names for each row, top row first; every group of two or
       more units, and the single units together, centred on the array; at
       most five groups in a row
   * - ``dummy_ring``
     - True
     - without the ring the cell has no BD and VSS ports

Results
=======

The figures below come from ``signoff run signoff/primitives.toml`` on the
extracted array, run on commit 41ddecf. The testbench
benches/mim_array_steps.sch steps each group's bottom plate by 1 V alone and
then every group together, with the top plate floating and BD held. The gain
is the top-plate step over the bottom-plate step with every group stepped. The
weight error is the largest relative error of a group's share of the total
step against its weight (16/32 to 1/32).

.. list-table::
   :header-rows: 1

   * - Corner
     - array_gain (at least -0.08 dB)
     - array_weight_error (at most 0.5 %)
     - worst group
   * - tt
     - -0.0637 dB
     - 0.085 %
     - B8
   * - ss_hot
     - -0.0580 dB
     - 0.077 %
     - B8
   * - ff_cold
     - -0.0706 dB
     - 0.094 %
     - B8

Parasitics
----------

With the unit capacitance of the model, the gain gives the top-plate
parasitic C_p = C_total (1/g - 1), where g is the gain as a ratio and C_total
counts the units and the extracted coupling of each group to TOP. At ff_cold,
C_total is 32 x 45.09 fF + 10.8 fF = 1453.6 fF and g = 0.99191, so C_p is
11.9 fF, inside the array's share of 13 fF. The other corners give the same
11.9 fF, as they must for wiring that the cap sections do not scale.

``python3 study/array_parasitics.py`` counts the same figure directly from
build/extracted/mim_array.spice (written by ``signoff extract
signoff/primitives.toml mim_array``). It adds the capacitors between TOP and
every net that is not a group and finds 10.68 fF to the substrate, 0.61 fF to
VSS and 0.57 fF to BD, 11.86 fF in all. From that count it predicts
-0.0637, -0.0581 and -0.0706 dB of gain and 0.085, 0.077 and 0.094 % of weight
error at tt, ss_hot and ff_cold, within 0.0001 dB and 0.001 % of the
testbench (both on commit 41ddecf).

Each group couples 0.32 to 0.38 fF a unit to TOP through the straps over its
own bottom plate. B8 couples most (0.38 fF a unit), because two of its units
lie under the strap that joins the rows, and this sets its weight error.

Most of C_p is the fringe of the TopMetal1 straps to the substrate. Magic
counts the edges of a TopMetal1 strap over a MIM almost in full, although the
strap lies over its own top plate. For ``mim_unit`` alone (``signoff extract
signoff/primitives.toml mim_unit``) it gives 0.61 fF from TOP to the
substrate, against 0.70 fF for the same strap over bare substrate (5.65 aF/um2
of area and 37.4 aF/um of edge). The sign-off figures therefore hold C_p on the
high side.

Codes and noise
===============

``python3 -m cerise_shift.codegen --angle 30 --elements 4 --spacing 0.5``
prints the T and R words of every element for an angle of arrival, in the
layout of Appendix A.1 of *A Data Converter Assisted Beamforming Technique* at
32 units. ``--json`` prints the same as a list, and ``--all`` prints the 128
codes of a full turn in order of ideal phase. The words follow the architecture
document, section Codes. A bad input (an angle outside -90 to 90 degrees, a
value that is not a finite number, no elements or no spacing) exits with code
2 and prints nothing on standard output.

``python3 -m cerise_shift.ktc`` recomputes Table 2.1 of the same report from
its equation 2.5 at 300 K, beside the report's values. The report does not
state its temperature, and the worst difference is +1.29 % (C_tot at B = 6).
The same command gives the array at the unit drawn: 1.600 pF, 50.9 uV rms of
kT/C noise and 76.8 dB of SNR for a full-scale sine of 1 V peak to peak.

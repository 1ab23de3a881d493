# cerise-shift

cerise-shift is a library of layout primitives for the IHP SG13G2 process and, built from it, the switch drivers and level shifters of a charge-domain I/Q phase-shifting sampler. Every primitive is drawn with `klayout.db` from the layer rules of the PDK, not from its PCells, and has a matching xschem schematic.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, Magic, Netgen, ngspice and KLayout on the path, Python 3.10 or newer with pip, and the sign-off command `signoff`, which the project needs as a tool. Two commands are then all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | installs the Python packages that the project imports (once, with `pip install -e '.[test]'`), then builds every layout (build/gds/), every cell netlist (build/netlist/) and every testbench deck (build/bench/) from source, and the reduced RC extraction of the channel (build/extracted/) |
| `make check` | does what `make` does, runs the guard-ring rule on the driver cells (`make rings`), then pytest beside `signoff run` on every configuration in signoff/ |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason.

## Testbenches

Every testbench is an xschem schematic in benches/, which `make` netlists into an ngspice deck in build/bench/. `signoff run` simulates the decks on the extracted cells at the corners of each row. A deck also runs by hand on the schematic netlists, with the kit's `.spiceinit` and its corner libraries:

```
make build/bench/tgate_tracking.spice
cd build/bench
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK=ihp-sg13g2 ngspice -b tgate_tracking.spice
```

| testbench | cell | figures | rows |
|---|---|---|---|
| benches/tgate_tracking.sch | `tgate_1u`, `tgate_16u` | time to 63.2 % of a 1 V step | tgate_1u_tracking, tgate_16u_tracking |
| benches/clock_timing.sch | `clock_path` | sampling and tracking edges, sampling-edge shift between VDDL 1.1 and 1.3 V, order margin, power | clock_sample_sigma, clock_sample_supply, clock_delay, clock_order, clock_low_supply, clock_power |
| benches/ls_code_delay.sch | `ls_code` | worst edge from D to Q or QB | ls_code_delay |
| benches/mim_array_steps.sch | `mim_array` | top-plate step of each group alone and of all together, with the top plate floating | array_gain, array_weight_error |
| benches/iq_codes.sch | `iq_channel` | phase and gain error of all 128 codes in both channel roles, by superposition over 19 configurations after a warm-up cycle, and the share of a full-scale sample that the next common-mode sample still holds (memory_pct) | phase_error, gain_error, memory |
| benches/iq_order.sch | `iq_channel` | least interval between one switch fully off and the next starting to move, over all 24 selects | plate_order, low_logic_supply |
| benches/iq_codes_direct.sch | `iq_channel` | four codes run directly in both roles after a warm-up cycle, which tests/test_channel_sim.py compares with the superposition | none |
| benches/iq_sfdr.sch | `iq_channel` | SFDR of the 64-point FFT of the held output, Q role at 135 degrees, tones at 29/64 of the sample rate | sfdr |
| benches/iq_ripple.sch | `iq_channel` | ripple spur with 100 mV at 3/32 of the sample rate on VDDL, Q role at 0 degrees, tones at 15/32 | ripple_spur |
| benches/iq_ripple_hv.sch | `iq_channel` | the same with the ripple on VDDH | ripple_hv_spur |

The clock and code testbenches write their waveforms with `wrdata`, and `python3 -m cerise_shift.figures clock` (or `code`) turns them into figures in the run folder. A missing edge gives a figure that fails its row: the run length for a maximum or a difference of two edges, and minus the run length for a minimum. By hand, run the command in build/bench after ngspice.

The deck loads the typical sections (`mos_tt` of cornerMOSlv.lib and cornerMOShv.lib). For another corner, change the section names (`mos_ss`, `mos_ff`, `mos_sf`) and add `.temp` with its temperature. `signoff sim signoff/primitives.toml tracking --corner ss_hot` runs the same deck on the extracted cells at one corner of the specification.

## Primitives

Each primitive is a function that returns a `klayout.db` cell. Lengths are in um and must lie on the 5 nm grid. A value below the rule minimum is refused with a `ParameterError` that names the rule.

| function | parameters | limits |
|---|---|---|
| `mos` | model (`sg13_hv_nmos`, `sg13_hv_pmos`, `sg13_lv_nmos`, `sg13_lv_pmos`), width per finger, length, fingers, gate, source and drain strap layer (Metal1 or Metal2), body tie, narrow stripes | l 0.45 um (Gat.a3), 0.40 um (Gat.a4) or 0.13 um (Gat.a1, Gat.a2), w 0.39 um per finger (0.84 um with both straps on Metal2, 0.60 um with narrow stripes), at most 19 um per finger with a tie |
| `hv_mos` | kind (`nmos`, `pmos`) and the rest as `mos` | as `mos` |
| `matched_pair` | model, width and length per finger, fingers of each device, pattern (one period of A and B letters, `ABBA` by default) | w 0.39 um (M1.d), l as `mos`, fingers a whole number of periods, a pattern with equal A and B counts, one centroid and a source/drain assignment |
| `level_shifter` | pull-down and pull-up pairs (w per finger, l, fingers of each device, pattern), lv input inverter widths | as `matched_pair` and `mos` |
| `transmission_gate` | total w_n and w_p, fingers, both lengths | as `hv_mos`, per finger |
| `substrate_ring` | inner box, ring width, contact pitch | inner box 0.70 um a side, width 0.30 um, pitch 0.34 um (at most 6.0 um) |
| `nwell_ring` | inner box, ring width, contact pitch | as `substrate_ring` |
| `mim_unit` | unit side, top-plate contact (left out for a dummy) | side 2.36 um (the TopMetal1 strap inside the MIM) to 75 um (MIM.g) |
| `mim_array` | unit side, rows, columns, group map, dummy ring | as `mim_unit`, with every group of two or more units centred on the array and at most five groups in a row |

The MOS cell has its gate strap (GatPoly and Metal1, with a Metal2 bar over it if asked) above the diffusion, a Metal1 strap below it and a Metal2 strap across it. With `narrow=True` each diffusion stripe keeps only the Metal1 that its contacts (0.16 um) or its Via1 (0.21 um) need, which leaves less capacitance between source and drain. With `tie=True` a tap strip below the device ties the body (p+ for an NMOS, n+ in the well for a PMOS), so the cell passes the latch-up rules on its own. Inside a ring, draw the device with `tie=False`. An sg13_hv device is covered by ThickGateOx, an sg13_lv device is not, and the rings are drawn for hv devices only.

The matched pair places devices A and B on one diffusion strip in a common-centroid pattern, with a dummy finger at each end whose gate and outer diffusion are on the common source S. A gates join on a poly bar above the strip and B gates on a poly bar below it, each brought out on a Metal2 strap (GA, GB) of the same length, and the drains join on Metal1 straps above (DA) and below (DB) the strip. With a drain at the ends of the pattern (`ABBA`) each dummy is an off device on that drain, which the schematic must hold. With a source at the ends (`AABBBBAA`) the dummies are shorted. Netgen drops a shorted device but the kit's KLayout LVS deck keeps it, so the schematic holds it too, as one NMOS of both dummy fingers with every terminal on S. The cells that carry dummies are:

| cell | dummies in the schematic |
|---|---|
| `nmos_hv_pair` | `M1D`, shorted, w 8 um in 2 fingers, every terminal on S (body on B) |
| `pmos_hv_pair` | `MD`, off, on drain DA |
| `level_shifter`, `clock_path` | `M1D`, shorted, w 8 um in 2 fingers on VSS, and `M2D`, off, on OUT (Y in the clock path) |
| `ls_code` | `M1D`, off, on X, and `M2D`, off, on Y |


The level shifter is a cross-coupled hv NMOS pair under an hv PMOS load pair, each in its own guard ring, with an lv inverter on VDDL outside the rings. IN drives pull-down A, whose drain is OUTB, directly, so the IN rise reaches OUTB through no VDDL stage. Its ports are IN, OUT, OUTB, VDDL, VDDH and VSS. The same devices, placed by `add_level_shifter`, begin the clock path and the code shifter, which are strips of ringed rows with a Metal4 track for each net in the channel between the rows (cerise_shift/strip.py). The select drivers and the hold logic are strips too, in which nets whose devices lie apart share a track.

```python
import klayout.db as db
from cerise_shift.primitives import hv_mos, matched_pair, transmission_gate
from cerise_shift.primitives.level_shifter import level_shifter

layout = db.Layout()
switch = hv_mos(layout, "nmos", w_um=1.0, l_um=0.45, fingers=4)
gate = transmission_gate(layout, w_n_um=1.4, w_p_um=2.8, fingers=1)
pair = matched_pair(layout, "sg13_hv_nmos", w_um=2.0, l_um=0.45, fingers=2)
shifter = level_shifter(layout, pull_down=(2.0, 0.45, 2, "ABBA"), name="my_shifter")
layout.write("cells.gds")
```

## Signed-off cells

signoff/primitives.toml lists the cells that `signoff run` checks for DRC, LVS and extraction. Their schematics are in xschem/, and cerise_shift/cells.py holds their sizes.

| cell | content | ports |
|---|---|---|
| `nmos_hv_f4`, `nmos_hv_f10` | hv NMOS, 1.0/0.45 um per finger, 4 or 10 fingers, p+ tie | D G S B |
| `pmos_hv_f4`, `pmos_hv_f10` | hv PMOS, 2.0/0.40 um per finger, 4 or 10 fingers, n+ tie | D G S B |
| `tgate_1u` | transmission gate of one capacitor unit, w_n 1.85 um, w_p 3.7 um | A B EN ENB VDDH VSS |
| `tgate_2u`, `tgate_4u`, `tgate_8u`, `tgate_16u` | transmission gates of the 2-, 4-, 8- and 16-unit groups, 2, 4, 8 or 16 fingers of the 1-unit gate | A B EN ENB VDDH VSS |
| `nmos_hv_ring` | `nmos_hv_f4` device inside a substrate ring | D G S B |
| `pmos_hv_ring` | `pmos_hv_f4` device inside an n-well ring | D G S B |
| `nmos_hv_min`, `pmos_hv_min` | one finger at the smallest width and length that the parameter checks accept, with a tie | D G S B |
| `nmos_hv_m2m2` | hv NMOS with both diffusion straps on Metal2, at their smallest width | D G S B |
| `pmos_hv_g2` | one-finger hv PMOS of the smallest size with its gate strap on Metal2 | D G S B |
| `nmos_hv_ring_min`, `pmos_hv_ring_min` | the smallest devices inside rings of the smallest width | D G S B |
| `nmos_lv_f2`, `pmos_lv_f2` | lv NMOS 1.0/0.13 um and lv PMOS 2.0/0.13 um per finger, 2 fingers, with ties | D G S B |
| `nmos_hv_pair` | hv NMOS matched pair, 4 fingers of 4.0/0.45 um per device in the pattern AABBBBAA, inside a substrate ring | DA DB GA GB S B |
| `pmos_hv_pair` | hv PMOS matched pair, 2 fingers of 0.39/0.80 um per device in the pattern ABBA, inside an n-well ring | DA DB GA GB S B |
| `level_shifter` | the clock level shifter alone: pull-downs of 4 fingers of 4.0/0.45 um, loads of 2 fingers of 0.39/0.60 um (pattern BAAB), lv inverter 1.0 and 2.0 um | IN OUT OUTB VDDL VDDH VSS |
| `clock_path` | the channel's clock path: the clock level shifter and the non-overlapping generator of P1T, P1B and P2 at 3.3 V | CLK P1T P1B P2 VDDL VDDH VSS |
| `ls_code` | the static code-bit shifter: pull-downs of 2 fingers of 2.0/0.45 um, loads of 2 fingers of 0.39/0.80 um, output inverters | D Q QB VDDL VDDH VSS |
| `select_s`, `select_l` | gated select driver: a three-input NAND to SELB and a three-input NOR to SEL, with NAND NMOS, NAND PMOS, NOR NMOS and NOR PMOS of 1, 3, 1 and 2 um (`select_s`) or 4, 12 (3 fingers), 4 and 6 (2 fingers) um (`select_l`) | P1BD P1BDB X Y XB YB SEL SELB VDDH VSS |
| `hold_logic` | the P1B buffer (two inverters of 8/16 um), the P2 delay (two inverters of 0.5/1 um with l 1 um), the NAND of P2 and its delayed copy (4/16 um), and the HOLD inverter of 24/16 um; cerise_shift/schematic.py holds these sizes in HOLD_SIZES | P1B P2 P1BD P1BDB HOLD VDDH VSS |
| `top_switch` | the top-plate switch of one side, an hv NMOS of 20/0.45 um in 8 fingers with narrow stripes and no ring. Every drain stripe carries a column of three Via1 to Metal2, the two middle ones on up to a Metal5 plate with two TopVia1 under a TopMetal1 pad for the top plate. The sources join a Metal1 plate below the device, whose lower part holds via arrays up to Metal4 for VCMT, and the p+ tie lies below it | TOP P1T VCMT VSS |
| `mim_unit` | one `cap_cmim` unit of 5.72 um with its plate straps | TOP BOT |
| `mim_array` | one side of a channel: 32 units in groups of 16, 8, 4, 2, 1 and 1, common-centroid, in a ring of 28 dummy units | TOP B16 B8 B4 B2 B1A B1B BD VSS |
| `slice_16`, `slice_8`, `slice_4`, `slice_2`, `slice_1` | the group slice of an N-unit group: four select drivers (`select_l` for 16 and 8 units, `select_s` for the others), eight `tgate_Nu` and two `hold_switch_Nu` | P1BD P1BDB TQ TQB RQ RQB AP AN BP BN HOLD VCM PB NB SEL_OD SELB_OD SEL_OC SELB_OC SEL_XD SELB_XD SEL_XC SELB_XC VDDH VSS |

The hold switch of an N-unit group is drawn by `hold_switch(layout, N)` in cerise_shift/cells.py as a cell named `hold_switch_Nu`, an hv NMOS of 1 um a unit with its own p+ tie, in fingers of at most 4 um as in the slice schematics. It is not signed off on its own.

A group slice (cerise_shift/slice.py) is a horizontal band. The P-side gates are placed at the left in two rows of two, with the hold switch and the Metal3 spine that joins their B ports beside them, the four select drivers in a row in the middle, and the N-side gates, spine and hold switch, mirrored, at the right. Code and select nets run on lanes above the select drivers, and AP, AN, BP, BN, VCM and HOLD on lanes below them, so the analog inputs stay apart from the code nets. Every port is joined to its lane by a vertical Metal3 column, which the router of cerise_shift/route.py (shared with the strips) places at the first position that keeps the spacing to everything drawn, with a Metal2 jog where the column above a port is taken. The gates and hold switches are tied to the supply rails, which run on the ring sides of the select drivers. Over each select driver the rails are laminated on Metal2 to Metal5, with a row of vias between each pair of metals, under TopMetal1 straps of VSS and VDDH. Each input has a TopMetal1 strap across the slice, which feeds the A port of each of its gates through Metal5 risers, Metal4 and Metal5 bars and arrays of vias, and VCM runs on a Metal5 lane along the bottom up to bars over the hold switches. The slice records these straps on its cell (`draw.straps`), so that the channel can land TopMetal2 trunks on them. The channel reaches every port from the left edge or from its own top cell:

| ports | layer | position |
|---|---|---|
| P1BD P1BDB TQ TQB RQ RQB AP AN BP BN VCM HOLD VDDH VSS | Metal3 | a horizontal stub 0.3 um wide from the left edge, each at its own height. Within 1.5 um of the left edge the slice holds no other Metal3 and no Metal4. |
| PB | Metal5 | a stub from the left edge to the P-side spine |
| NB | Metal5 | a stub from the N-side spine to the right edge |
| SEL_OD SELB_OD SEL_OC SELB_OC SEL_XD SELB_XD SEL_XC SELB_XC | Metal2 (SELB_XC on Metal4) | the lane above the select drivers, labelled in the top cell |
| VSS, VDDH rails | Metal1 | 0.4 um wide across the whole band, VSS under the select drivers and VDDH over them, each at the height of its pin stub |
| VSS, VDDH, AP, AN, BP, BN straps, VCM pad | TopMetal1 | VSS just below its rail, then AP, AN, BP and BN, each 1.9 um wide, and VDDH over its rail; VSS and VDDH span the select drivers, the inputs run from the left edge to their last gate, and the VCM pad lies at the left edge, from the VCM lane up to the top of the VSS strap |

The slice routes on Metal1 to Metal4. Metal5 holds the PB and NB stubs, the drivers' own PMOS stubs and the bars, risers and lanes of the straps, and TopMetal1 holds only the straps. The origin is at the lower left corner. `python3 -m cerise_shift.build build/gds slice_16 slice_8 slice_4 slice_2 slice_1` prints the sizes:

| cell | width x height |
|---|---|
| `slice_16` | 231.34 x 27.38 um |
| `slice_8` | 176.50 x 27.38 um |
| `slice_4` | 122.20 x 23.38 um |
| `slice_2` | 109.32 x 23.38 um |
| `slice_1` | 102.88 x 23.38 um |

The two MIM cells are extracted with capacitance only, because they hold no MOS and Magic's resistance extraction cannot serve such a cell. doc/mim_array.rst describes the array and its results.

The smallest cells hold the parameter checks to the kit's rules, because `signoff run` checks them like every other cell.

Every sg13_hv device of a driver cell must sit in a guard ring of its type. `python3 -m cerise_shift.guard_rings build/gds/ls_code.gds ls_code` checks one cell and prints each device with its result, and `make rings` checks every cell of the Makefile variable `RING_CELLS`. The devices of the transmission gates, the top-plate switch and the hold switches are exempt. Section "Guard-ring rule" of *Design review findings* describes the rule and what it reports on each cell.

The tracking testbench (benches/tgate_tracking.sch) measures the time for each gate to reach 63.2 % of a 1 V step into its share of the unit array.

## The channel

`iq_channel` is one channel of the sampler, drawn from the cells above: the P-side and N-side arrays, the top-plate switches, 48 transmission gates, the hold switches, the clock path, 12 code shifters and 24 select drivers. doc/iq_channel.rst describes it and its results. Its layout (cerise_shift/channel_layout.py) places the cells as instances, the row of driver cells under a routing band, the six slices in a column above it with a lane of input and code buses at their left, and the two arrays beside the column with each top-plate switch under an outer corner. TopMetal1 straps over the row and TopMetal2 trunks over the column and the lane bring VSS, VDDH, the inputs and VCM to every slice, and a TopMetal1 trunk joins the sources of both top-plate switches to VCMT. `signoff run signoff/iq_sampler.toml --only drc,lvs,pex` checks its layout, and `make rings` holds it to the guard-ring rule. Its schematic, the select drivers and the six channel testbenches are drawn by `python3 -m cerise_shift.schematic`, so edit cerise_shift/schematic.py and run that command, never the drawn files. `python3 -m cerise_shift.channel codes` (or `order`) and `python3 -m cerise_shift.spectrum sfdr` (or `ripple`, `ripple_hv`) print the figures of a channel testbench from its data file, and `python3 -m cerise_shift.netlist build/netlist/iq_channel.spice iq_channel` counts its transistors. The simulator settings of the channel testbenches are held in one table of cerise_shift/schematic.py. `python3 study/bench_settings.py` compares them with the reference settings, and `python3 study/run_cost.py` prints the CPU of every run of the last `signoff run signoff/iq_sampler.toml`.

The channel rows simulate a reduced form of Magic's RC extraction. `make` writes Magic's netlist to build/extracted/magic/iq_channel.spice and reduces it with `python3 -m cerise_shift.reduce build/extracted/magic/iq_channel.spice build/extracted/iq_channel.rc.spice`. The reduction never shorts, joins or eliminates anything on the reset path (`--reset`, by default the top plates, the bottom plates, the inputs and VCMT) and never joins a device of the clock path (`--clock-prefix`). It shorts a supply network only where `--merge` names it, and it shorts resistors below 50 ohm (`--join-ohm`) and joins the fingers that then meet only on the nets that `--join` names. Every device is written at the position of its first finger in Magic's netlist. By default `--merge` and `--join` name no net, so the channel stays whole until a second simulation proves a join. Until then the Makefile (`REDUCE_OPTIONS`) still asks for the former reduction, which merges VSS, VDDH, VDDL and VCM, joins every net and keeps nothing whole, and which the second simulation does not prove. signoff/iq_sampler.toml names the result as the channel's extracted netlist. Section "Reduced extraction" of *iq_channel* gives the rules and the second simulation against the full netlist. `python3 study/reduction_proof.py` runs every channel row at its corners on both netlists and compares their figures row by row, and `--bench` and `--corner` run a part of it.

`python3 -m cerise_shift.supply build/extracted/magic/iq_channel.spice` counts the wiring resistance of VSS and VDDH on Magic's full netlist. For each net it prints the number of MOS devices with a source or drain on the net and the greatest resistance from the port to such a terminal, with its device and node. It fails when a device lies more than 10 ohm (`--limit`) from the port and then lists every such device. Gate and body terminals do not count. `--net` names the nets to count instead of the supplies (`--net VCMT --net AP`), so the same command gives the path from VCMT to the top-plate switches and from each input to its transmission gates. A net that is not a port, a device with no resistor path to the port, a resistor between two nets or a line that cannot be read fails the count.

## Codes and noise

| command | what it prints |
|---|---|
| `python3 -m cerise_shift.codegen --angle 30 --elements 4 --spacing 0.5` | the T and R words of every element for an angle of arrival, in the layout of Appendix A.1 of *A Data Converter Assisted Beamforming Technique* at 32 units; `--json` prints a list, `--all` the 128 codes of a full turn |
| `python3 -m cerise_shift.ktc` | Table 2.1 of the same report recomputed from its equation 2.5 at 300 K beside the report's values, and the kT/C noise of the array |
| `python3 -m cerise_shift.report appendix-a1 REPORT` | the fixture text of Appendix A.1 (or `table-2-1` for Table 2.1) from the text copy of the report, as in tests/fixtures/ |
| `python3 study/array_parasitics.py` | the capacitance on TOP, counted from the extracted netlist of the array, and the gain and weight errors that it gives at tt, ss_hot and ff_cold |
| `python3 study/array_parasitics.py --channel` | also C_p of each top-plate node of the extracted channel at ff_cold, split into the array, the top-plate switch, the wiring and the 10 fF load, with the gain that it gives; it fails when a node is over 32 fF |

A bad input to the code generator exits with code 2 and prints nothing on standard output.

## Open items

signoff/pending lists every row, cell and fault of the specification that is not met or not built yet, each with its reason. CI prints it on every run. doc/design_review.rst lists the findings against the plan and where each is covered.

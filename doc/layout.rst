Detector layout
===============

The double-sampling detector with its retiming flops is drawn by ``layout/detector.py``, a klayout.db script that reads the devices, nets and sizes (w, l, nf, m) of ``circuits/detector.spice`` and writes ``build/layout/detector.gds`` (``make layout``). The kit's KLayout PCell library is not installed, so the script draws every layer of every device itself. The GDS is built in CI before sign-off and is never committed. ``make layout-plot`` draws ``doc/plots/detector_layout.png`` from it with ``layout/plot.py``.

.. image:: plots/detector_layout.png

Floorplan
---------

The block is two bands of the same construction, each an n row under a channel of horizontal met3 tracks, a p row over it, and its capacitors under the vss rail.

- The core band, at the bottom, holds the samplers, their boosters, the late dummies and their drive, phi1 and its load copy, the hld inverters and the transfer gates. It is its own mirror image about the axis between the two samplers, where vx enters, and the hold capacitors sit under that axis.
- The clock band is drawn upside down over the core, so that the two p rows face each other. It holds the select inverters, the data inverters, the two clock muxes each beside its flop, and the sampler phases (trk1, trk2) with their delays. It is shifted so that the delays sit over the core's axis.
- The vdd rails are joined by a met1 plate across the gap between the bands, and the vss rails by met2 at both ends. trk1 and trk2 pass between the channels on met4 feeds, each placed where the net's devices in both bands overlap, so that the feed lengthens neither track.

Each transistor has an x range of its own, except a p and an n device drawn one over the other whose columns carry the same nets (inverters). Contact columns and gates are 0.40 µm apart on thin devices and 0.65 µm on thick ones. Sources on a supply run on met1 to their rail, and every other net of a transistor reaches its track with one met2 drop: its columns are joined on met2 at their channel end, and where neither side is on a rail, the outer columns are joined on met1 under the diffusion. Each capacitor's top plate is contacted by one column of via3 down its middle and reaches the channel on a met4 strap, because met4 over the whole plate adds its overlap with the bottom plate (about 0.09 fF/µm² in the extraction) to both nets. Tracks are 0.4 µm wide at a 0.8 µm pitch.

The placement follows the netlist. The clock band keeps a fixed order of its devices. One side of the core is a list of groups (the late dummies' drive, the hlb inverter, the phi1 gate, the hld inverter, each booster device with the booster's well tap and p devices as one group, each sampler device, the transfer gates), and the other side is its image. The script moves runs of one to three groups wherever they shorten the nets, until no move helps. It measures the spans over the devices' and capacitors' centres, with the phases' feeds and the hold capacitors on the axis, and counts the timing nodes (bot, top, gate, trk, hld, vx, c1, c2) in full and every other net at a quarter. The whole script runs in 2 to 3 s. A device that the netlist does not have is left out of the lists, and a device that the lists do not name is placed beside the placed device of the same oxide that shares most nets with it, mirrored where that device is. A multiplied transistor is drawn as more fingers of the same width, and a multiplied capacitor as units side by side. An inverter pair whose p and n devices no longer have the same columns is drawn as two devices.

.. list-table::
   :header-rows: 1

   * - Item
     - This tree's detector
     - Resized detector (681d221)
   * - Size
     - 186.3 by 75.5 µm, 13,619 µm² (detector.area_um2)
     - 236.8 by 94.3 µm, 21,765 µm²
   * - Wiring capacitance
     - 835.4 fF in all (detector.wiring_fF, capacitance only)
     - 1,046.6 fF
   * - Devices
     - 136 transistors and 49 MIM capacitors, none ideal
     - 142 transistors and 25 MIM capacitors, none ideal
   * - Tracks
     - 25 in the core's channel, 15 in the clock band's
     - 26 and 14

The figures come from the extractions of 2026-12-22, of ``signoff run signoff/detector.toml -j 1 -v`` for this tree's detector and of ``signoff run CONFIG --only drc,lvs,pex`` on a scratch configuration for the resized one, whose wiring is the sum of its extracted capacitors. The first pass, at commit 59c16e0, drew this tree's detector in 13,454 µm² with 936.8 fF and the resized one in 21,689 µm² with 1,263 fF.

Matching and shielding
----------------------

- The samplers, their boosters, their late dummies and the transfer gates are mirrored about the samplers' axis, device for device, because the order search moves each group together with its image.
- The core's channel is planned from the bottom. vx takes the lowest track, and the timing nodes follow in the order of their pins, each mirror pair on one track: gate, then bot and hld on neighbouring tracks, then trk1 and trk2 with a grounded track between them, and top, with an empty track between groups. The phases overlap at the axis, so they can't share a track, and each one's edge falls while the other sampler holds. c1 with c2, between grounded tracks, and v3 with v4 lie above the timing nodes, where the drops of the n row's other nets don't cross them. The supplies and the other nets are packed above. The grounded tracks are tied to the vss rail at both ends of the band.
- The hold capacitors form one row on one vss plate: c1, c3, c4, c2 while c1 and c2 are single devices. Where the schematic gives c1 and c2 as m units, they alternate from the outside in (c1 c2 c1 c2 c3 c4 c2 c1 c2 c1 for m = 4), so that both share one centroid on the samplers' axis.
- The two clock muxes and flops are identical and drawn one after the other, each mux beside its own flop. Each net of flop a's side shares a track with its counterpart on flop b's side (clka with clkb, clkan with clkbn, and the held nodes), so both see the same neighbours. qb is drawn as long as qa, which runs on to the second phase generator.
- The boosters' thick p devices sit in n-wells tied to top1 and top2 by taps of their own, under hvi, 2 µm from every other well.

Wiring by node
--------------

The table gives each timing node's extracted wiring, the sum of every capacitance that the extraction puts on it (to the supplies and to other nets, so that a coupling counts on both of its nets). It comes from the netlists of ``signoff run CONFIG --only drc,lvs,pex`` of 2026-12-22 (capacitance only), each on a scratch configuration of kind analog whose schematic is the detector's netlist without its estimates: the resized detector of commit 681d221 of the branch that resizes it, and this tree's detector. The first pass is the drawing of commit 59c16e0. The estimates are the resized detector's ideal wire loads (cw_*), each taken to vss, which came from the extraction of the first drawing (a915e1c) of the detector before its resizing.

.. list-table::
   :header-rows: 1

   * - Node
     - Resized, this drawing (fF)
     - Resized, first pass (fF)
     - Resized, estimate (fF)
     - This tree, this drawing (fF)
     - This tree, first pass (fF)
   * - bot1
     - 20.8
     - 50.0
     - 24.9
     - 11.9
     - 24.9
   * - bot2
     - 20.3
     - 51.5
     - 25.1
     - 10.5
     - 25.2
   * - top1
     - 17.4
     - 44.1
     - 20.8
     - 13.9
     - 20.8
   * - top2
     - 19.4
     - 45.4
     - 20.7
     - 13.9
     - 20.7
   * - gate1
     - 16.7
     - 29.9
     - 16.0
     - 13.1
     - 15.8
   * - gate2
     - 20.5
     - 37.9
     - 16.2
     - 12.8
     - 16.0
   * - trk1
     - 45.1
     - 72.3
     - 46.8
     - 36.3
     - 46.7
   * - trk2
     - 45.4
     - 71.0
     - 46.9
     - 35.5
     - 46.9
   * - hld1
     - 33.0
     - 50.8
     - 33.4
     - 24.1
     - 33.3
   * - hld2
     - 34.0
     - 54.0
     - 34.0
     - 23.6
     - 33.9
   * - vx
     - 18.1
     - 31.3
     - 18.8
     - 8.9
     - 18.5
   * - c1
     - 19.1
     - 18.3
     - 29.5
     - 16.9
     - 17.7
   * - c2
     - 19.1
     - 23.6
     - 31.9
     - 17.2
     - 21.0
   * - qa
     - 20.4
     - 20.5
     - 21.6
     - 21.1
     - 21.6
   * - qb
     - 19.7
     - 19.8
     - 25.8
     - 25.2
     - 25.8
   * - clka
     - 17.8
     - 18.4
     - 18.4
     - 17.9
     - 18.4
   * - clkb
     - 17.9
     - 18.5
     - 18.1
     - 17.6
     - 18.1
   * - clkan
     - 15.3
     - 15.8
     - 16.0
     - 15.2
     - 16.0
   * - clkbn
     - 14.1
     - 14.7
     - 15.8
     - 15.0
     - 15.8
   * - ma
     - 10.5
     - 12.1
     - 16.4
     - 14.9
     - 16.4
   * - mb
     - 9.9
     - 11.5
     - 16.2
     - 14.9
     - 16.2
   * - sa
     - 10.3
     - 11.2
     - 16.5
     - 14.5
     - 16.5
   * - sb
     - 9.8
     - 10.8
     - 17.8
     - 15.9
     - 17.8


On the resized detector every one of these nodes but gate1 and gate2 lies at or under its estimate, gate1 by 0.7 fF over and gate2 by 4.3 fF. gate2 has 4.3 fF to casc2 inside xmne2, which the resizing made twice as wide as xmne1, so gate2 carries 3.8 fF more than gate1. The bottom plates of the 18 by 18 µm booster capacitors give bot1 and bot2 11 fF to vss each. hld2 carries 1.0 fF more than hld1, and the two split differently: hld1 has 6.3 fF to trk1, which runs beside the hld track for most of its length, against 2.9 fF from hld2 to trk2, and hld2 has 3.3 fF more to vss.

Extracted against schematic
---------------------------

Sign-off of the drawn block is ``signoff/detector.toml``, of kind analog: DRC in the kit's KLayout deck and in Magic, LVS, capacitance extraction, and row hold_spacing on the extracted detector at tt, ss_hot and ff_cold. The row's bench (``benches/detector_hold.sp``) drives the detector with the divider and the nonoverlap generator from their schematics, clocked at 600, 700 and 800 MHz by sources with 60 ps edges through 50 Ω and two inverters, with ckb half a period after ck. vx is the reference slope at 2 V/ns through 50 Ω, placed after a first pass so that it crosses mid-supply at the holds, and v3 and v4 carry 23 fF each for the Gm stage's inputs. The figure is the worst over 6, 7 and 8 of the falling-edge hold instant (gate2 through mid-supply) against half a reference period after the rising-edge one (gate1), averaged over two reference cycles.

``signoff run signoff/detector.toml --only drc,lvs,pex`` of 2026-12-24 on this tree passes DRC (KLayout and Magic) and extraction and fails lvs, because ``circuits/detector.spice`` still carries its ten estimated wire loads as ideal capacitors, which signoff's lvs refuses. The same run with faults added, on a scratch configuration whose schematic is a copy without them, matches (185 devices, 13 ports) and catches the planted fault. The estimates stay in the schematic while the loop and the other benches simulate it.

The select implants (nsdm, psdm) enclose every diffusion and tap by at least 0.125 µm, the kit's rules nsd.5a and psd.5a, the rail taps included. Neither the kit's KLayout deck that signoff runs nor Magic reports these rules, so ``tests/test_layout.py`` checks them on a fresh drawing in ``make test``.

Row hold_spacing (ps, limit ±15), worst of 6, 7 and 8 and each ratio:

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_hot
     - ff_cold
   * - schematic with estimates
     - 2.46 (2.36, 2.46, 2.10)
     - 8.92 (6.10, 5.51, 8.92)
     - 0.70 (0.15, 0.37, 0.70)
   * - extracted, first pass
     - -119.57 (-119.57, -109.00, -76.60)
     - no value, gate2 never falls through mid-supply
     - -84.46 (-81.28, -66.88, -84.46)
   * - extracted, this drawing
     - -127.29 (-127.29, -120.22, -96.63)
     - no value, gate2 never falls through mid-supply
     - -92.14 (-79.11, -76.20, -92.14)

The extracted figures of this drawing come from that sign-off run (5.5 minutes for three corners on one core), those of the first pass from the same run on the drawing of commit 59c16e0, the schematic figures from ``signoff sim signoff/detector.toml hold --corner CORNER --schematic`` of the same date, which took 88, 83 and 139 s at tt, ss_hot and ff_cold. On the extraction the bench took 87 s at tt.

The whole IP's benches were run at tt on the extracted detector, from a scratch copy of ``signoff/schram.toml`` that gives the detector its layout and runs the stress bench on one worker (``signoff sim CONFIG BENCH --corner tt --samples 0``, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic (CI rehearsal of 2026-12-21)
     - Extracted, first pass
     - Extracted, this drawing
   * - phase_spacing (ps)
     - 4.41
     - -113.68 (-107.50, -113.68, -2.36), 2.1 minutes
     - -124.02 (-115.59, -124.02, -48.32), 2.2 minutes
   * - detector_stress (V)
     - 1.8533
     - no value: no phi2b pulse at 6 and 8, 6.5 minutes
     - 1.9134, 12.3 minutes
   * - held_scatter (mV)
     - 0.171
     - no value, as above
     - 9.328

The spacings are at 6, 7 and 8 in parentheses. On this drawing the stress bench finds its pulses again, and the held samples scatter by 9.3 mV against the row's 3.5 mV.

The detector is still at the sizes that were chosen against 0 to 10 fF of estimated wiring a node, and this drawing gives it 3 to 36 fF (6 to 47 fF in the first pass). The holds move apart from half a reference period. This drawing, with less wiring on every timing node, moves the holds 8 ps further apart at tt and ff_cold. The two samplers' wiring is now within 1.4 fF of each other on every timing node, so the shift comes from the undersized detector's response to the wiring's kind and place, which was not traced further. The layout key goes into ``signoff/schram.toml`` once the detector, resized for this wiring, holds its rows on the extraction.

Resized detector
----------------

The detector resized for the first drawing's wiring (commit 681d221 of the branch that resizes it) was drawn by this script from a copy of its netlist without the estimates. It passes DRC in KLayout and Magic and matches in LVS (167 devices, 13 ports). Its wiring on the timing nodes is in the table above. Of its other 45 nodes, those whose drawn wiring exceeds the estimate by more than 20% and 1 fF are the booster's control and stack nodes (ctl1 22.8 and ctl2 25.3 fF against 8.2 and 8.1, x1 8.8 and x2 10.0 against 3, hlb1 14.6 and hlb2 15.3 against 10, casc2 20.3 against 13.3), the phi1 stack nodes (n10 15.4 and n12 17.3 against 9.8) and late2 (14.5 against 11.5).

Its hold spacing, from the detector's hold bench with the divider of the same commit (``signoff sim CONFIG hold --corner CORNER`` of scratch configurations, 2026-12-22), worst of 6, 7 and 8 and each ratio, in ps:

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_hot
     - ff_cold
   * - schematic with its estimates
     - -6.00 (-3.50, -6.00, -2.40)
     - 13.85 (-0.36, -4.57, 13.85)
     - -8.46 (-6.35, -8.46, -3.76)
   * - extracted, first pass
     - 14.85 (14.19, 9.42, 14.85)
     - 38.44 (12.87, -4.12, 38.44)
     - 10.49 (5.98, 2.78, 10.49)
   * - extracted, this drawing
     - 9.96 (9.12, 4.63, 9.96)
     - 31.00 (13.27, 2.21, 31.00)
     - 6.52 (3.62, 0.17, 6.52)

The runs on this drawing took 103, 107 and 188 s at tt, ss_hot and ff_cold, one after the other on one core while other work shared the machine. Those of the first pass took 66, 72 and 123 s on the schematic and 87, 93 and 171 s on its extraction. The worst extracted spacing came down by 3.97 to 7.44 ps at each corner and still lies 15 to 17 ps above the schematic's, and at ss_hot /8 it misses the row's 15 ps.

The divider and stress benches of that branch were run at tt with its detector extracted from this drawing, from a scratch copy of its ``signoff/schram.toml`` that gives the detector this layout and runs the stress bench on one worker (``signoff sim CONFIG BENCH --corner tt --samples 0``, 2026-12-22), and on its schematic with its estimates from the same copy without the layout:

.. list-table::
   :header-rows: 1

   * - Row (limit of that branch)
     - Schematic with its estimates
     - Extracted detector
   * - phase_spacing (ps, ±25)
     - 2.06 (0.74, -1.88, 2.06), 132 s
     - 16.29 (14.53, 7.14, 16.29), 163 s
   * - detector_stress (V, at most 1.95)
     - 1.8492, 12.3 minutes
     - 2.0305, 13.7 minutes
   * - held_scatter (mV, at most 3.5)
     - 0.438
     - 0.685

The spacings are at 6, 7 and 8 in parentheses. On the extraction detector_stress misses its 1.95 V. The same benches on the drawing of the step before the last one (commit 2a6b221) gave 17.93 ps, 2.0306 V and 0.681 mV.

Detector layout
===============

The double-sampling detector with its retiming flops is drawn by ``layout/detector.py``, a klayout.db script that reads the devices, nets and sizes (w, l, nf, m) of ``circuits/detector.spice`` and writes ``build/layout/detector.gds`` (``make layout``). The kit's KLayout PCell library is not installed, so the script draws every layer of every device itself. The GDS is built in CI before sign-off and is never committed. ``make layout-plot`` draws ``doc/plots/detector_layout.png`` from it with ``layout/plot.py``.

.. image:: plots/detector_layout.png

Floorplan
---------

The block is two bands of the same construction, each an n row under a channel of horizontal met3 tracks, a p row over it, and its capacitors under the vss rail.

- The core band, at the bottom, holds the samplers, their boosters, the late dummies and their drive, phi1 and its load copy, the hld inverters and the transfer gates. It is its own mirror image about the axis between the two samplers, where vx enters, and the hold capacitors sit under that axis.
- The clock band is drawn upside down over the core, so that the two p rows face each other. It holds the select inverters, the data inverters, the two clock muxes each beside its flop, and the sampler phases (trk1, trk2) with their delays. It is shifted so that the delays sit over the core's axis.
- The vdd rails are joined by a met1 plate across the gap between the bands, and the vss rails by met2 at both ends. Nets of both bands pass between the channels on met4 feeds.

Each transistor has an x range of its own, except a p and an n device drawn one over the other whose columns carry the same nets (inverters). Contact columns and gates are 0.40 µm apart on thin devices and 0.65 µm on thick ones. Every device terminal rises or falls on met2 to its net's track, each capacitor's top plate reaches the channel on a met4 strap, and sources on a supply run on met1 to their rail. Tracks are 0.4 µm wide at a 0.8 µm pitch.

The placement follows the netlist. The script keeps an order of the devices in each band, and a device that the netlist does not have is left out of it. A device that the order does not name is placed beside the placed device of the same oxide that shares most nets with it, mirrored where that device is. A multiplied transistor is drawn as more fingers of the same width, and a multiplied capacitor as units side by side. An inverter pair whose p and n devices no longer have the same columns is drawn as two devices.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Size
     - 190.3 by 70.7 µm, 13,454 µm² (detector.area_um2)
   * - Wiring capacitance
     - 936.8 fF in all (detector.wiring_fF, capacitance only)
   * - Devices
     - 136 transistors and 49 MIM capacitors, none ideal
   * - Tracks
     - 22 in the core's channel, 15 in the clock band's

Matching and shielding
----------------------

- The samplers, their boosters, their late dummies and the transfer gates are mirrored about the samplers' axis, device for device. A net and its mirror image share one track where they do not overlap, and otherwise take tracks on either side of a grounded one.
- c1, vx, c2 and v3 with v4 take the lowest tracks of the core's channel, each between grounded met3 tracks, and trk1 and trk2 lie over them, each between grounded tracks. The grounded tracks are tied to the vss rail at both ends of the band.
- The hold capacitors form one row on one vss plate: c1, c3, c4, c2 while c1 and c2 are single devices. Where the schematic gives c1 and c2 as m units, they alternate from the outside in (c1 c2 c1 c2 c3 c4 c2 c1 c2 c1 for m = 4), so that both share one centroid on the samplers' axis.
- The two clock muxes and flops are identical and drawn one after the other, each mux beside its own flop. Each net of flop a's side shares a track with its counterpart on flop b's side (clka with clkb, clkan with clkbn, and the held nodes), so both see the same neighbours. qb is drawn as long as qa, which runs on to the second phase generator.
- The boosters' thick p devices sit in n-wells tied to top1 and top2 by taps of their own, under hvi, 2 µm from every other well.

Wiring by node
--------------

The table gives each node's extracted wiring, the sum of every capacitance that the extraction puts on it (to the supplies and to other nets). It comes from the netlist of ``signoff run signoff/detector.toml --only drc,lvs,pex`` of 2026-12-22 on the detector of this tree (capacitance only). The first drawing's figures are the same sums on its extraction of 2026-12-21, which the resizing kept in the history at e44dcd6 carried as its estimates. The schematic's estimates are the ideal capacitors (cw_*) of ``circuits/detector.spice``. The two drawings differ at c1 and c2, which the first drawing had as four units each. Nodes that are missing from the first drawing's column are the starved delays' stack nodes, which that resizing had removed.

.. list-table::
   :header-rows: 1

   * - Node
     - This drawing (fF)
     - Of which to vdd and vss (fF)
     - First drawing (fF)
     - Schematic estimate (fF)
   * - trk2
     - 46.9
     - 31.5
     - 46.9
     - 0
   * - trk1
     - 46.7
     - 31.6
     - 46.8
     - 0
   * - hld2
     - 33.9
     - 9.6
     - 34.0
     - 0
   * - hld1
     - 33.3
     - 9.8
     - 33.4
     - 0
   * - oddb
     - 25.8
     - 10.4
     - 25.8
     - 0
   * - qb
     - 25.8
     - 6.0
     - 25.8
     - 0
   * - bot2
     - 25.2
     - 8.7
     - 25.1
     - 0
   * - bot1
     - 24.9
     - 8.1
     - 24.9
     - 0
   * - ck
     - 22.8
     - 3.5
     - 22.8
     - 0
   * - oddt
     - 22.2
     - 5.2
     - 22.2
     - 0
   * - qa
     - 21.6
     - 7.9
     - 21.6
     - 0
   * - c2
     - 21.0
     - 13.0
     - 31.9
     - 2
   * - top1
     - 20.8
     - 8.8
     - 20.8
     - 0
   * - top2
     - 20.7
     - 8.4
     - 20.7
     - 0
   * - ckb
     - 19.8
     - 3.9
     - 19.8
     - 0
   * - div
     - 19.3
     - 7.8
     - 19.3
     - 0
   * - hldd2
     - 19.1
     - 5.4
     - 19.1
     - 1
   * - hldd1
     - 18.8
     - 5.5
     - 18.9
     - 1
   * - vx
     - 18.5
     - 11.4
     - 18.8
     - 0
   * - clka
     - 18.4
     - 2.9
     - 18.4
     - 2
   * - fixb
     - 18.2
     - 8.7
     - 18.2
     - 0
   * - clkb
     - 18.1
     - 2.9
     - 18.1
     - 2
   * - sb
     - 17.8
     - 4.2
     - 17.8
     - 0
   * - c1
     - 17.7
     - 12.0
     - 29.5
     - 2
   * - late1
     - 16.6
     - 5.1
     - 16.6
     - 0
   * - phi2n
     - 16.5
     - 4.8
     - 16.7
     - 0
   * - sa
     - 16.5
     - 4.3
     - 16.5
     - 0
   * - ma
     - 16.4
     - 5.7
     - 16.4
     - 0
   * - phi2bn
     - 16.3
     - 5.0
     - 16.5
     - 0
   * - mb
     - 16.2
     - 7.6
     - 16.2
     - 0
   * - fixt
     - 16.1
     - 4.7
     - 16.1
     - 0
   * - gate2
     - 16.0
     - 6.9
     - 16.2
     - 0
   * - clkan
     - 16.0
     - 3.3
     - 16.0
     - 2
   * - divb
     - 15.9
     - 6.4
     - 15.9
     - 0
   * - gate1
     - 15.8
     - 7.0
     - 16.0
     - 0
   * - clkbn
     - 15.8
     - 2.9
     - 15.8
     - 2
   * - v3
     - 14.4
     - 6.5
     - 14.6
     - 0
   * - v4
     - 14.4
     - 6.5
     - 14.6
     - 0
   * - casc2
     - 13.2
     - 6.6
     - 13.3
     - 0
   * - casc1
     - 13.0
     - 6.6
     - 13.3
     - 0
   * - phi1
     - 12.1
     - 5.0
     - 12.1
     - 0
   * - spare2
     - 12.0
     - 5.0
     - 12.0
     - 10
   * - hldn2
     - 11.7
     - 4.5
     - 11.7
     - 0
   * - hldn1
     - 11.7
     - 4.5
     - 11.7
     - 0
   * - late2
     - 11.5
     - 4.5
     - 11.5
     - 0
   * - snb
     - 10.9
     - 4.6
     - 10.9
     - 0
   * - spare1
     - 10.4
     - 4.8
     - 10.4
     - 2
   * - p16
     - 10.1
     - 5.1
     - 
     - 0
   * - mnb
     - 10.1
     - 3.6
     - 10.1
     - 0
   * - mna
     - 9.9
     - 2.6
     - 9.9
     - 0
   * - n12
     - 9.8
     - 4.6
     - 9.8
     - 0
   * - n10
     - 9.8
     - 4.6
     - 9.8
     - 0
   * - n6
     - 9.4
     - 4.7
     - 9.4
     - 0
   * - n4
     - 9.4
     - 2.6
     - 9.4
     - 0
   * - sna
     - 9.3
     - 3.8
     - 9.3
     - 0
   * - n16
     - 9.1
     - 2.7
     - 
     - 0
   * - phi2b
     - 8.9
     - 3.0
     - 9.0
     - 0
   * - phi2
     - 8.8
     - 3.1
     - 8.8
     - 0
   * - p14
     - 8.7
     - 2.4
     - 
     - 0
   * - p15
     - 8.4
     - 3.1
     - 
     - 0
   * - ne2
     - 8.3
     - 4.8
     - 8.3
     - 0
   * - ne1
     - 8.3
     - 4.8
     - 8.3
     - 0
   * - ctl1
     - 8.2
     - 3.5
     - 8.2
     - 0
   * - ctl2
     - 8.1
     - 3.5
     - 8.1
     - 0
   * - n15
     - 7.1
     - 2.9
     - 
     - 0
   * - n14
     - 6.4
     - 2.8
     - 
     - 0
   * - pe1
     - 5.8
     - 4.1
     - 5.8
     - 0
   * - pe2
     - 5.8
     - 4.1
     - 5.8
     - 0
   * - early_out
     - 3.3
     - 0.9
     - 3.3
     - 0
   * - odd
     - 2.8
     - 0.7
     - 2.8
     - 0
   * - 1092.5661399999997
     - 
     - 
     - 
     - 

Extracted against schematic
---------------------------

Sign-off of the drawn block is ``signoff/detector.toml``, of kind analog: DRC in the kit's KLayout deck and in Magic, LVS, capacitance extraction, and row hold_spacing on the extracted detector at tt, ss_hot and ff_cold. The row's bench (``benches/detector_hold.sp``) drives the detector with the divider and the nonoverlap generator from their schematics, clocked at 600, 700 and 800 MHz by sources with 60 ps edges through 50 Ω and two inverters, with ckb half a period after ck. vx is the reference slope at 2 V/ns through 50 Ω, placed after a first pass so that it crosses mid-supply at the holds, and v3 and v4 carry 23 fF each for the Gm stage's inputs. The figure is the worst over 6, 7 and 8 of the falling-edge hold instant (gate2 through mid-supply) against half a reference period after the rising-edge one (gate1), averaged over two reference cycles.

``signoff run signoff/detector.toml -j 1`` of 2026-12-22 on this tree passes DRC (KLayout and Magic) and extraction and fails lvs, because ``circuits/detector.spice`` still carries its ten estimated wire loads as ideal capacitors, which signoff's lvs refuses. The same run on a scratch configuration whose schematic is a copy without them matches (185 devices, 13 ports) and catches the planted fault. The estimates stay in the schematic while the loop and the other benches simulate it.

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
   * - extracted
     - -119.57 (-119.57, -109.00, -76.60)
     - no value, gate2 never falls through mid-supply
     - -84.46 (-81.28, -66.88, -84.46)

The extracted figures come from that sign-off run (5.5 minutes for three corners on one core), the schematic figures from ``signoff sim signoff/detector.toml hold --corner CORNER --schematic`` of the same date, which took 88, 83 and 139 s at tt, ss_hot and ff_cold. On the extraction the bench took 87 s at tt.

The whole IP's benches were run once on the extracted detector at tt, from a scratch copy of ``signoff/schram.toml`` that gives the detector its layout (``signoff sim CONFIG BENCH --corner tt --samples 0``, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic (CI rehearsal of 2026-12-21)
     - Extracted detector
     - Wall time
   * - phase_spacing (ps)
     - 4.41
     - -113.68 (-107.50, -113.68 and -2.36 at 6, 7 and 8)
     - 2.1 minutes
   * - detector_stress (V)
     - 1.8533
     - no value: no phi2b pulse at 6 and 8
     - 6.5 minutes on one worker
   * - held_scatter (mV)
     - 0.171
     - no value, as above
     -

The detector is still at the sizes that were chosen against 0 to 10 fF of estimated wiring a node, and the drawing gives it 6 to 47 fF, as the first drawing did. The holds move apart from half a reference period, and at 6 and 8 the nonoverlap generator no longer makes a phi2b pulse. The layout key goes into ``signoff/schram.toml`` once the detector, resized for this wiring, holds its rows on the extraction.

Resized detector
----------------

The detector resized for the first drawing's wiring (commit 681d221 of the branch that resizes it) was drawn by this script from a copy of its netlist without the estimates, on 2026-12-22. It passes DRC in KLayout and Magic and matches in LVS (167 devices, 13 ports), in 21,689 µm² with 1,263 fF of wiring. Its larger booster and phase devices widen the core band, so the booster and sampler nodes carry more wiring than the first drawing's figures that it takes as estimates. The nodes whose drawn wiring differs from the estimate by more than 20% and 1 fF are listed below (extraction of ``signoff run ... --only drc,lvs,pex`` on a scratch configuration, capacitance only). The other 29 nodes lie within that.

.. list-table::
   :header-rows: 1

   * - Node
     - Drawn (fF)
     - Estimate (fF)
   * - bot2
     - 51.5
     - 25.1
   * - trk1
     - 72.3
     - 46.8
   * - bot1
     - 50.0
     - 24.9
   * - top2
     - 45.4
     - 20.7
   * - trk2
     - 71.0
     - 46.9
   * - top1
     - 44.1
     - 20.8
   * - gate2
     - 37.9
     - 16.2
   * - casc2
     - 34.1
     - 13.3
   * - hld2
     - 54.0
     - 34.0
   * - hld1
     - 50.8
     - 33.4
   * - ctl1
     - 23.2
     - 8.2
   * - ctl2
     - 22.3
     - 8.1
   * - gate1
     - 29.9
     - 16.0
   * - vx
     - 31.3
     - 18.8
   * - x1
     - 15.3
     - 3.0
   * - hlb1
     - 21.5
     - 10.0
   * - x2
     - 12.4
     - 3.0
   * - hlb2
     - 18.5
     - 10.0
   * - casc1
     - 20.2
     - 13.3
   * - phi2bn
     - 21.4
     - 16.5
   * - hldd2
     - 23.5
     - 19.1
   * - late2
     - 14.4
     - 11.5
   * - mna
     - 7.9
     - 9.9
   * - mnb
     - 8.0
     - 10.1
   * - n6
     - 6.9
     - 9.4
   * - spare2
     - 9.2
     - 12.0
   * - phi1
     - 9.2
     - 12.1
   * - n4
     - 6.2
     - 9.4
   * - sna
     - 5.7
     - 9.3
   * - divb
     - 12.2
     - 15.9
   * - ma
     - 12.1
     - 16.4
   * - mb
     - 11.5
     - 16.2
   * - snb
     - 5.7
     - 10.9
   * - sa
     - 11.2
     - 16.5
   * - spare1
     - 4.9
     - 10.4
   * - qb
     - 19.8
     - 25.8
   * - sb
     - 10.8
     - 17.8
   * - c2
     - 23.6
     - 31.9
   * - c1
     - 18.3
     - 29.5

Its hold spacing on that drawing, from the detector's hold bench with the divider of the same commit (``signoff sim`` of scratch configurations, 2026-12-22), worst of 6, 7 and 8 and each ratio, in ps:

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
   * - extracted
     - 14.85 (14.19, 9.42, 14.85)
     - 38.44 (12.87, -4.12, 38.44)
     - 10.49 (5.98, 2.78, 10.49)

The runs took 66, 72 and 123 s on the schematic and 87, 93 and 171 s on the extraction at tt, ss_hot and ff_cold. The worst extracted spacing lies 19 to 25 ps above the schematic's worst at each corner, and at ss_hot /8 it misses the row's 15 ps.

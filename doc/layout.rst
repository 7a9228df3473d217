Detector layout
===============

The double-sampling detector with its retiming flops is drawn by ``layout/detector.py``, a klayout.db script that reads the device list and sizes of ``circuits/detector.spice`` and writes ``build/layout/detector.gds`` (``make layout``). The kit's KLayout PCell library is not installed, so the script draws every layer of every device itself. The GDS is built in CI and never committed. ``make layout-plot`` draws ``doc/plots/detector_layout.png`` from it with ``layout/plot.py``.

.. image:: plots/detector_layout.png

Floorplan
---------

The block is two bands of the same construction, each an n row under a channel of horizontal met3 tracks, a p row over it, and its capacitors under the vss rail.

- The core band, at the bottom, holds the samplers, their boosters, the late dummies and their drive, phi1 and its load copy, the hld inverters and the transfer gates. It is its own mirror image about the axis between the two samplers, where vx enters, and the hold capacitors sit under that axis.
- The clock band is drawn upside down over the core, so that the two p rows face each other. It holds the select inverters, the data inverters, the two clock muxes each beside its flop, and the sampler phases (trk1, trk2) with their starved delays. It is shifted so that the delays sit over the core's axis.
- The vdd rails are joined by a met1 plate across the 3 µm gap between the bands, and the vss rails by met2 at both ends. trk1 and trk2 pass from the clock band to the core on met4.

Each transistor has an x range of its own, so no two columns of the block meet, except a p and an n device drawn one over the other whose columns carry the same nets (inverters). Contact columns and gates are 0.40 µm apart on thin devices and 0.65 µm on thick ones, so that a gate's via pad and the neighbouring contact strip keep met1 and met2 spacing. Gates are joined by a poly bar on the channel side. Every device terminal rises or falls on met2 to its net's track, and each capacitor's top plate reaches the channel on a met4 strap. Sources on a supply run on met1 to their rail. Tracks are 0.4 µm wide at a 0.8 µm pitch, packed from the bottom of the channel.

| Item | Value |
|---|---|
| Size | 190.2 by 73.9 µm, 13,607 µm² (signoff, detector.area_um2) |
| Wiring capacitance | 991 fF in all (signoff pex, capacitance only) |
| Devices | 136 transistors, 59 MIM capacitors (c1 and c2 as four units each) |
| Tracks | 22 in the core's channel, 16 in the clock band's |

Matching
--------

- The samplers, their boosters, their late dummies and the transfer gates are mirrored about the samplers' axis, device for device. A net and its mirror image share one track where they do not overlap, and otherwise take tracks on either side of a grounded one.
- c1, vx, c2 and v3 with v4 take the lowest tracks of the core's channel, each between grounded met3 tracks, and trk1 and trk2 lie over them, each between grounded tracks. The grounded tracks are tied to the vss rail at both ends of the band.
- c1 and c2 are four 3.44 µm units each beside the 3.54 µm units of c3 and c4, in one row on one vss plate, in the order c1 c2 c1 c2 c3 c4 c2 c1 c2 c1, so that all four share one centroid on the samplers' axis.
- The two clock muxes and flops are identical and drawn one after the other, each mux beside its own flop. Each net of flop a's side shares a track with its counterpart on flop b's side (clka with clkb, clkan with clkbn, and the held nodes), so both see the same neighbours. qb is drawn as long as qa, which runs on to the second phase generator.
- The boosters' thick p devices sit in n-wells tied to top1 and top2 by taps of their own, 2 µm from every other well, under hvi.

Extracted against schematic
---------------------------

Run ``signoff run signoff/detector.toml`` of 2026-12-21 on this drawing: DRC clean in the kit's KLayout deck and in Magic, LVS matched, capacitance extracted. Its row hold_spacing simulates the divider bench on the extracted detector with the divider and nonoverlap generator from their schematics.

| hold_spacing (ps), limit ±25 | tt | ss_hot | ff_cold |
|---|---|---|---|
| schematic | 3.14 | 8.10 | 0.77 |
| extracted | -178.8 | no value: gate1 never fell through mid-supply | -55.4 |

The schematic figures are row phase_spacing of the same bench in the CI rehearsal of 2026-12-21 on commit dbf0c54, whose detector schematic had the same loads as ideal capacitors.

The drawn wiring puts 12 to 47 fF on each switching node, where the schematic's estimates, now drawn capacitors, are 0 to 10 fF. Extracted totals, in fF:

| Nets | Side 1 | Side 2 |
|---|---|---|
| c1, c2 | 29.5 | 31.8 |
| v3, v4 | 14.6 | 14.6 |
| vx | 18.8 | |
| gate1, gate2 | 16.1 | 16.3 |
| top1, top2 | 20.8 | 20.7 |
| bot1, bot2 | 25.8 | 26.0 |
| hld1, hld2 | 33.6 | 34.2 |
| trk1, trk2 | 47.0 | 46.3 |
| clka, clkb | 21.9 | 24.2 |
| qa, qb | 23.5 | 27.0 |
| late1, late2 | 18.9 | 11.9 |

With these loads the detector sized for the schematic is two to three times slower in its flops and delays, the boost of the sampler that tracks the rising edge of vx collapses, and the two hold instants are no longer half a reference period apart. The loop and every other bench therefore still simulate the schematic (``signoff/schram.toml`` gives the detector no layout), and the row stands in ``signoff/pending``. The design notes (Layout) keep the failures and the resizing tried so far.

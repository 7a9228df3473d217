# Schram

Schram is a 600 to 800 MHz clock generator for the DDR PHY of a SKY130 memory-controller chip. It multiplies a 100 MHz crystal reference by 6, 7 or 8 and delivers a 0° clock and a 90° strobe, each into a 150 fF clock-tree load, from one 1.8 V ±5% supply over -40 to 105 °C.

The loop is a type-II sampling PLL without a PFD or charge pump. A differential double-sampling detector samples the slope of the buffered reference on both of its edges, so the jitter of the two edges averages and in-band reference noise falls by close to 3 dB ("A 19-GHz PLL with 20.3-fs Jitter", Zhao and Razavi). A Gm stage turns the two held samples into current on an RC filter, and the filter voltage tunes a four-stage pseudo-differential ring whose coarse frequency is set by a 5-bit capacitor band.

```
xin ─► refbuf ──vx──► detector ──v3,v4──► gm_stage ──► loop_filter ──vctrl──► ring ──► clock_driver ×2 ──► clk0, clk90
        ▲ dtrim        ▲ phi2,phi2b  │phi1,early   ▲ gtrim        ▲ park, vpark      │ band
        │              └─ nonoverlap ◄┘                                              ├── ck, ckb ──► detector (retimer)
  comparator ×3: duty (v3, v4 against vmid), vctrl high, vctrl low                   └── divider ÷6,7,8 ──div──► detector
  bias (beta multiplier with start-up, enabled by the IP's enable pin) ──► every block
```

Every block is a hand-written SPICE subcircuit on the kit's devices in `circuits/`, with junction areas and estimated wire loads. `schram_core` connects them and brings the digital codes out as ports.

## Results

RESULTS_TABLE

## Running it

The main job, the closed loop on transistors at the typical corner:

    make loop

The tests of the measurement code:

    make test

Any bench at any corner runs with `make bench BENCH=tuning CORNER=ss_hot`. `make presets` rewrites `benches/loop_presets.csv` from the tuning bench, `make plots` draws the lock transient of the last loop run, and `make dev` runs the behavioural development deck.

## Sign-off

The project needs the `signoff` command (the machine's sign-off tool), ngspice 45 and the SKY130 kit under `$PDK_ROOT`. `make signoff` runs `signoff run signoff/schram.toml`, which simulates every bench at the three corners (tt, ss_hot at 1.71 V and 105 °C, ff_cold at 1.89 V and -40 °C) and holds each figure to the specification's limits in `signoff/schram.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict can be at best SIGNOFF OPEN. The pending list holds every row not met yet and every part of the specification not built yet, each with its reason.

The measurement code that turns a closed-loop run into figures (`schram/measure.py`, `schram/rawfile.py`, `schram/loopbench.py`) is product code with its own tests in `tests/`. Checks that the sign-off tool makes are not repeated here.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a block, and the parents `divider` and `schram_core` |
| benches | sign-off decks and the loop presets |
| schram | measurement code, the closed-loop bench, presets and plots |
| signoff | the sign-off configuration, the locked limits and the pending list |
| dev | the behavioural development deck and the block-swap harness |
| doc | design notes, the design-review table and plots |
| tests | tests of the measurement code, with their own inputs in tests/cases |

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

All figures below are schematic simulations (ngspice, the kit's combined models, junction areas and estimated wire loads) from one `signoff run signoff/schram.toml` on 2026-12-20, the run that the pending list was written from. Nothing is from an extracted layout yet, and nothing here comes from the model, which is not built. Rows still open are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| range_low (MHz) | ≤ 600 | 440.3 | 324.1 | 565.2 | tuning |
| range_high (MHz) | ≥ 800 | 1142.5 | 854.9 | 1511.1 | tuning |
| band_overlap (%) | ≥ 5 | 18.1 | 8.9 | 35.2 | tuning |
| phase_spacing (ps) | ±25 | 1.98 | 2.91 | 1.41 | divider |
| nonoverlap_gap (ps) | ≥ 100 | 345 | 317 | 282 | nonoverlap |
| bias_start (µs, from the start of the 1 µs ramp) | ≤ 5 | 0.89 | 0.89 | 0.89 | bias |
| lock_typical, lock_corners: wander (ps) | ≤ 10 | 4.4 | 1.1 | 16.0 (open) | loop |
| lock_start (ps) | ≥ 300 | 670 | 682 | 593 | loop |
| power (mW, analog blocks and drivers at 800 MHz) | ≤ 10 | 6.52 | | | loop |
| ring_start (cases without oscillation) | 0 | 0 | 0 | 0 | ringstart |
| ring_start_time (ns) | ≤ 30 | 7.1 | 13.4 | 4.8 | ringstart |
| gm_sign (wrong-sign points) | 0 | 0 | 0 | 0 | gm |
| gm_common_mode (%) | ≤ 10 | 3.6 | 2.4 | 2.6 | gm |
| divider_count | 1 | 1 | 1 | 1 | divider |
| comparator_kick (fC) | ≤ 2 | 0.42 | 0.37 | 0.49 | comparator |
| comparator_decisions | 0 | 0 | 0 | 0 | comparator |
| comparator_speed (ns) | ≤ 2 | 0.42 | 0.57 | 0.32 | comparator |

The loop bench starts the whole transistor loop at 800 MHz (/8) from the band and gain trim that the tuning bench finds at the corner, dtrim at its reset value 10000, and vctrl preset from the free-running ring to within 0.1% of 800 MHz. The crystal, a 100 MHz sine clipped to 0.8 Vpp through 50 Ω, is placed so that the loop starts several hundred picoseconds from the phase it settles to. The phase error of each reference cycle is the phase of clk0 (the circular mean of its eight rising edges in the cycle) against the crystal. Wander is its peak-to-peak value over the last 20 reference cycles of a 2 µs run, and the start error is the first cycle's distance from the mean of those 20 cycles. The lock transient at tt is in `doc/plots/lock_tt.png`, drawn by `schram/plot_lock.py` from the tt loop run of that sign-off run (`make plots` draws the same from the last `make loop`).

![lock transient at tt](doc/plots/lock_tt.png)

Run times: in that sign-off run, which shared the 8-core machine with a separate run of the loop, the closed loop took 23, 21 and 28 minutes at tt, ss_hot and ff_cold (the 2 µs transient alone 1257, 1138 and 1481 s of ngspice time), the tuning bench up to 10 minutes and the gm bench up to 14, and the whole run 34 minutes. In the later `.ci/run` on a clean clone, with the same figures, the loop took 17, 16 and 25 minutes (894 s of ngspice time for the 2 µs transient at tt) and the whole of CI 34 minutes. The 15-minute target for the loop at tt is not met and is listed as open.

## Running it

The main job, the closed loop on transistors at the typical corner:

    make loop

The tests of the measurement code:

    make test

Any bench at any corner runs with `make bench BENCH=tuning CORNER=ss_hot`. `make presets` rewrites `benches/loop_presets.csv` from the tuning bench, `make plots` draws the lock transient of the last loop run, and `make dev` runs the behavioural development deck. The plots need matplotlib, which the tests and sign-off do not.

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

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

The figures below come from the last run of `.ci/run` in a fresh clone on 2026-12-20 (`signoff run signoff/schram.toml`, verdict OPEN, on the code of this change), unless a row says otherwise. Rows marked schematic are ngspice runs of the transistor cells with junction areas and estimated wire loads; rows marked model come from the phase-domain model fed by block runs at the same corner, and its noise figures are estimates. Nothing is from an extracted layout yet. Samples are fixed-seed mismatch runs. Rows still open are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Source, bench |
|---|---|---|---|---|---|
| range_low (MHz) | ≤ 600 | 434.5 | 321.1 | 553.9 | schematic, tuning |
| range_high (MHz) | ≥ 800 | 1122.6 | 840.1 | 1482.8 | schematic, tuning |
| band_overlap (%) | ≥ 5 | 18.6 | 9.1 | 36.4 | schematic, tuning |
| ref_duty (%, 10 samples) | 49.5 to 50.5 | 50.32 to 50.54 (open) | 50.00 to 50.55 (open) | 46.50 to 53.41 (open) | schematic, refbuf |
| skew (ps, 10 samples) | ±15 | -6.43 to +2.22 | -7.62 to +3.31 | -8.90 to +1.64 in 9 samples, one gives no figure (open) | schematic, phases |
| out_duty (%, 10 samples) | 48 to 52 | 49.20 to 50.16 | 49.31 to 50.38 | 48.40 to 49.74 in 9 samples, one gives no figure (open) | schematic, phases |
| phase_spacing (ps) | ±25 | 4.97 | -11.15 | 2.17 | schematic, divider |
| nonoverlap_gap (ps) | ≥ 100 | 379.6 | 498.9 | 289.3 | schematic, nonoverlap |
| bias_start (µs) | ≤ 5 | 0.89 | 0.89 | 0.89 | schematic, bias |
| bandwidth (MHz, over /6, /7, /8) | 3 to 6 | 2.97 to 3.20 (open) | 3.26 to 3.56 | 2.96 to 3.85 (open) | model, model |
| phase_margin (°) | ≥ 55 | 65.6 | 65.8 | 63.6 | model, model |
| jitter (ps rms, 10 kHz to 50 MHz, estimate) | ≤ 12 (stretch 8) | 3.22 | | | model, model |
| spur_stretch (dBc) | ≤ -40 | -94.3 | -102.0 | -88.3 | model, model |
| power (mW) | ≤ 10 | 6.86 | | | schematic, loop |
| lock_typical, lock_corners: wander (ps) | ≤ 10 | 2.27 | 2.04 | 17.22 (open) | schematic, loop |
| lock_start (ps) | ≥ 300 | 665.6 | 703.8 | 604.9 | schematic, loop |
| lock_time (µs) | ≤ 20 | not printed yet (open) | | | model |
| model_agreement (%) | ≤ 20 | not printed yet (open) | | | model against schematic |
| logic_bench (failed checks) | 0 | 9 (open) | | | RTL, logic |
| logic_cases | ≥ 6 | 22 | | | RTL, logic |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL, logic |
| flow_violations, flow_slack | | not built (open) | | | |
| detector_stress (V) | ≤ 1.95 | 1.893 | 1.787 | 2.000 (open) | schematic, stress |
| held_scatter (mV) | ≤ 3.5 | 4.48 (open) | 4.33 (open) | 3.22 | schematic, stress |
| gm_offset (mV, 10 samples) | ±100 | -104.8 to 151.9 (open) | | | schematic, gm_offset |
| gm_trim_range, gm_trim_step, gm_trim_monotonic | ≥ 4, ≤ 7%, ≥ 2% | 5.27, 6.6, 4.6 | 5.30, 6.7, 4.6 | 5.26, 6.5, 4.6 | schematic, gm |
| ring_start, ring_start_time (ns) | 0, ≤ 30 | 0, 7.1 | 0, 10.6 | 0, 4.8 | schematic, ringstart |
| gm_sign, gm_common_mode (%) | 0, ≤ 10 | 0, 3.8 | 0, 2.7 | 0, 2.5 | schematic, gm |
| divider_count | 1 | 1 | 1 | 1 | schematic, divider |
| comparator_kick (fC), comparator_decisions, comparator_speed (ns) | ≤ 2, 0, ≤ 2 | 0.37 to 0.49 fC, 0 wrong decisions and 0.32 to 0.57 ns over the three corners | | | schematic, comparator |


The loop bench starts the whole transistor loop at 800 MHz (/8) from the band and gain trim that the tuning bench and the gain rule give at the corner (`benches/loop_presets.csv`), dtrim at its reset value 100000, and vctrl preset from the free-running ring to within 0.1% of 800 MHz. The crystal, a 100 MHz sine clipped to 0.8 Vpp through 50 Ω, is placed so that the loop starts several hundred picoseconds from the phase it settles to. The phase error of each reference cycle is the phase of clk0 (the circular mean of its eight rising edges in the cycle) against the crystal. Wander is its peak-to-peak value over the last 20 reference cycles, and the start error is the first cycle's distance from the mean of those 20 cycles. The same script (`schram/modelbench.py`) serves the model and loop benches. Beside the transistor loop it runs the model's block measurements at the corner and starts the model from the loop's own state (phase error, vctrl, vz and the held samples) at the first cycle of its small-signal settling, and agree_pct is the largest difference between the two settling curves from there, as a percentage of the phase step (`doc/model.rst`). The lock transient at tt in `doc/plots/lock_tt.png` is from the loop run at tt of that CI run (1.2 µs), drawn by `schram/plot_lock.py`. `doc/plots/phase_noise_tt.png` (model on schematic blocks, an estimate, from the model bench at tt of the CI run of 2026-12-20) and `doc/plots/tuning.png` (schematic, from the tuning bench runs of 2026-12-20 that wrote `benches/tuning_table.csv`) are drawn by `schram/plot_model.py`, which needs matplotlib.

![lock transient at tt](doc/plots/lock_tt.png)

Run times: that CI run took 2420 s (40 minutes) for the tests and the whole sign-off on 8 cores. The loop bench took 9.1 minutes at tt, 9.0 at ss_hot and 13.8 at ff_cold, inside its 15-minute target. An earlier CI run the same day, with the loop at 1.5 µs, took 51 minutes, and its loop 17.5 minutes at tt. The refbuf bench's 30 samples take 4 to 6 minutes each.

The logic (`rtl/`) is described in `doc/logic.rst`, each design failure met so far in `doc/design_notes.rst`, and the review findings with the runs that cover them in `doc/design_review.rst`.

## Running it

The main job, the closed loop on transistors at the typical corner:

    make loop

The tests of the measurement code, the model and the logic's acquisition model (pytest):

    make test

Any bench at any corner runs with `make bench BENCH=tuning CORNER=ss_hot`. `make tight-loop` runs the last loop bench run again at reltol 1e-4 with 50 or more time points a ring cycle, about 30 minutes at tt. `make presets` rewrites `benches/loop_presets.csv` from the tuning bench, `make plots` draws the lock transient of the last loop run, and `make dev` runs the behavioural development deck. The plots need matplotlib, which the tests and sign-off do not.

## Sign-off

The project needs the `signoff` command (the machine's sign-off tool), ngspice 45, the SKY130 kit under `$PDK_ROOT`, Icarus Verilog and cocotb (from the Python registry; `.ci/run` installs it). `make signoff` runs `signoff run signoff/schram.toml`, which simulates every bench at the three corners (tt, ss_hot at 1.71 V and 105 °C, ff_cold at 1.89 V and -40 °C) and holds each figure to the specification's limits in `signoff/schram.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict can be at best SIGNOFF OPEN. The pending list holds every row not met yet and every part of the specification not built yet, each with its reason.

The measurement code that turns a run into figures (`schram/measure.py`, `schram/rawfile.py`, `schram/spice.py`, `schram/loopbench.py`, `schram/modelbench.py`, `schram/stress.py`, `schram/phases.py`, `schram/duty.py`, `schram/jitter.py`) is product code with its own tests in `tests/`. Checks that the sign-off tool makes are not repeated here. Two planted faults, each a patch that sign-off applies to a copy, must be caught: an inverted rounding of the duty trim's last decision in the logic (logic bench) and a zero-capacitor unit wired to vctrl in the filter (model bench, row phase_margin).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a block, and the parents `divider` and `schram_core` |
| benches | sign-off decks and the loop presets |
| schram | measurement code, the command benches (loop, model, stress, phases, logic), the model, the gain rule, presets and plots |
| rtl | the logic in SystemVerilog |
| signoff | the sign-off configuration, the locked limits and the pending list |
| dev | the behavioural development deck, the block-swap harness and the tight-tolerance loop run |
| doc | the model, the logic, design notes, the design-review table and plots |
| tests | pytest cases, the cocotb modules of the logic bench (tests/logic), planted faults (tests/faults) and the tests' own inputs (tests/cases) |

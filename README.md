# Schram

Schram is a 600 to 800 MHz clock generator for the DDR PHY of a SKY130 memory-controller chip. It multiplies a 100 MHz crystal reference by 6, 7 or 8 and delivers a 0° clock and a 90° strobe, each into a 150 fF clock-tree load, from one 1.8 V ±5% supply over -40 to 105 °C.

The loop is a type-II sampling PLL without a PFD or charge pump. A differential double-sampling detector samples the slope of the buffered reference on both of its edges, so the jitter of the two edges averages and in-band reference noise falls by close to 3 dB ("A 19-GHz PLL with 20.3-fs Jitter", Zhao and Razavi). A Gm stage turns the two held samples into current on an RC filter, and the filter voltage tunes a four-stage pseudo-differential ring whose coarse frequency is set by a 5-bit capacitor band.

```
xin ─► refbuf ──vx──► detector ──v3,v4──► gm_stage ──► loop_filter ──vctrl──► ring ──► clock_driver ×2 ──► clk0, clk90
        ▲ dtrim        ▲ phi2,phi2b  │phi1,early   ▲ gtrim        ▲ park, vpark      │ band
        │              └─ nonoverlap ◄┘                                              ├── ck, ckb ──► detector (retimer)
  comparator ×3: duty (v3, v4 through a preamp against vmid), vctrl high, vctrl low  └── divider ÷6,7,8 ──div──► detector
  bias (beta multiplier with start-up, enabled by the IP's enable pin) ──► every block
```

Every block is a hand-written SPICE subcircuit on the kit's devices in `circuits/`, with junction areas and estimated wire loads. `schram_core` connects them and brings the digital codes out as ports.

## Results

The figures below come from a run of `.ci/run` in a fresh clone beside a copy of the shared specification with an empty HOME on 2026-12-21 (commit 00de5d7, exit 0, SIGNOFF OPEN, 77 minutes on eight cores), on the circuits, logic and model of this change; the commits after it change only this file, the design notes, the design-review table, the text of `signoff/pending`, and the refbuf and duty_step decks, which now include one shared copy of their netlist (`signoff sim` at tt gave the same figures as that run for duty_step and for refbuf samples 1 and 2). Rows marked schematic are ngspice runs of the transistor cells with junction areas and estimated wire loads. Rows marked model come from the phase-domain model fed by block runs at the same corner, and its noise figures are estimates. Nothing is from an extracted layout yet. Samples are fixed-seed mismatch runs. Rows still open are listed in `signoff/pending`.

Later commits also moved the duty sensor into its own file and set the step limit of the divider bench to 7 ps and that of the nonoverlap bench to 4 ps. `signoff sim` on 2026-12-22 gave the rehearsal's refbuf (tt samples 1 and 2) and duty_step (tt, ss_hot) figures, hold spacings within 0.18 ps of that run's (tt and ss_hot with samples 1 and 2, ff_cold) and nonoverlap gaps 0.05 ps wider at every corner (design notes, "Run time of the sign-off benches").

| Row | Limit | tt | ss_hot | ff_cold | Source, bench |
|---|---|---|---|---|---|
| range_low (MHz) | ≤ 600 | 434.3 | 320.9 | 553.5 | schematic, tuning |
| range_high (MHz) | ≥ 800 | 1122.6 | 840.1 | 1482.6 | schematic, tuning |
| band_overlap (%) | ≥ 5 | 18.7 | 9.1 | 36.5 | schematic, tuning |
| ref_duty (%, 10 samples) | 49.5 to 50.5 | 49.79 to 50.37 | 49.53 to 50.51 (open) | 49.53 to 50.21 | schematic, refbuf |
| skew (ps, 10 samples) | ±15 | -3.07 to +4.11 | -2.72 to +5.70 | -6.60 to +2.57 | schematic, phases |
| out_duty (%, 10 samples) | 48 to 52 | 48.99 to 50.08 | 49.12 to 50.27 | 48.37 to 49.58 | schematic, phases |
| phase_spacing (ps, on the ring's own ck and ckb) | ±25 | 4.41 | 10.21 | 1.47 | schematic, divider |
| hold_spacing (ps, 10 samples, the project's own) | ±15 | -29.59 to +19.64 (open) | -49.70 to +30.05 (open) | -18.83 to +13.62 (open) | schematic, divider |
| nonoverlap_gap (ps) | ≥ 100 | 389.6 | 509.6 | 297.3 | schematic, nonoverlap |
| bias_start (µs) | ≤ 5 | 0.89 | 0.89 | 0.89 | schematic, bias |
| bandwidth (MHz, over /6, /7, /8) | 3 to 6 | 3.64 to 3.96 | 3.29 to 3.59 | 4.02 to 5.48 | model, model |
| phase_margin (°) | ≥ 55 | 64.7 | 66.3 | 61.2 | model, model |
| lock_time (µs, worst of /6, /7, /8) | ≤ 20 | 17.71 | 17.20 | 17.85 | RTL around the model, model |
| jitter, jitter_stretch (ps rms, 10 kHz to 50 MHz, estimate) | ≤ 12, stretch ≤ 8 | 2.71 | | | model, model |
| spur_stretch (dBc) | ≤ -40 | -82.4 | -90.7 | -83.7 | model, model |
| power (mW) | ≤ 10 | 7.06 | | | schematic, loop |
| lock_typical, lock_corners: wander (ps) | ≤ 10 | 6.01 | 6.75 | 6.17 | schematic, loop |
| lock_start (ps) | ≥ 300 | 714.8 | 620.6 | 603.2 | schematic, loop |
| model_agreement (%) | ≤ 20 | 9.90 | 12.32 | 10.62 | model against schematic, loop |
| logic_bench (failed checks) | 0 | 3 (open) | | | RTL, logic |
| logic_cases | ≥ 6 | 27 | | | RTL, logic |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL, logic |
| flow_violations, flow_slack | | not built (open) | | | |
| detector_stress (V) | ≤ 1.95 | 1.853 | 1.760 | 1.947 | schematic, stress |
| held_scatter (mV) | ≤ 3.5 | 0.171 | 0.912 | 0.265 | schematic, stress |
| gm_offset (mV, 10 samples) | ±100 | -56.9 to 42.7 | | | schematic, gm_offset |
| gm_trim_range, gm_trim_step (%), gm_trim_monotonic (%) | ≥ 4, ≤ 7, ≥ 2 | 6.06, 6.65, 5.19 | 6.07, 6.74, 4.56 | 5.89, 6.56, 4.96 | schematic, gm |
| park_ladder_low, park_ladder_high (mV) | ±5, ±5 | -0.31, -1.08 | -0.10, -2.74 | -0.54, -0.06 | schematic, bias |
| park_ladder_step, park_ladder_monotonic (mV) | ≤ 30, ≥ 20 | 25.90, 25.65 | 24.66, 23.74 | 27.36, 26.96 | schematic, bias |
| itrim_step, itrim_monotonic (µA) | ≤ 3, ≥ 2 | 2.49, 2.45 | 2.46, 2.36 | 2.62, 2.51 | schematic, bias |
| itrim_range_low, itrim_range_high (%) | ≤ 25, ≥ 170 | 20.1, 174.2 | 20.1, 173.9 | 20.1, 174.4 | schematic, bias |
| ring_start, ring_start_time (ns) | 0, ≤ 30 | 0, 7.1 | 0, 10.6 | 0, 4.8 | schematic, ringstart |
| gm_sign, gm_common_mode (%) | 0, ≤ 10 | 0, 2.5 | 0, 2.2 | 0, 2.9 | schematic, gm |
| divider_count | 1 | 1 | 1 | 1 | schematic, divider |
| comparator_kick (fC), comparator_decisions, comparator_speed (ns) | ≤ 2, 0, ≤ 2 | 0.42, 0, 0.42 | 0.37, 0, 0.57 | 0.49, 0, 0.32 | schematic, comparator |
| duty_step_decisions, duty_step_residual (mV) | 0, ±1 | 0, -0.06 | 0, -0.33 | 0, -0.02 | schematic, duty_step |

Both planted faults ran in the same run: the filter slip (one zero-capacitor unit on vctrl) was caught by row phase_margin, and the logic's inverted rounding stays listed as open because row logic_bench already fails on the clean tree.

The loop bench starts the whole transistor loop at 800 MHz (/8) from the band and gain trim that the tuning bench and the gain rule give at the corner (`benches/loop_presets.csv`), dtrim at its reset value 100000, and vctrl preset from the free-running ring to within 0.1% of 800 MHz. The crystal, a 100 MHz sine clipped to 0.8 Vpp through 50 Ω, is placed so that the loop starts several hundred picoseconds from the phase it settles to. The phase error of each reference cycle is the phase of clk0 (the circular mean of its eight rising edges in the cycle) against the crystal. Wander is its peak-to-peak value over the last 20 reference cycles, and the start error is the first cycle's distance from the mean of those 20 cycles. The same script (`schram/modelbench.py`) serves the model and loop benches. Beside the transistor loop it runs the model's block measurements at the corner and starts the model from the loop's own state (phase error, vctrl, vz and the held samples) at the first cycle of its small-signal settling, and agree_pct is the largest difference between the two settling curves from there, as a percentage of the phase step (`doc/model.rst`). The lock transient at tt in `doc/plots/lock_tt.png` is from the loop run at tt of the CI run of commit dbf0c54 (1.2 µs, before the duty sensor and filter resistor of this change, 9.64 ps of wander), drawn by `schram/plot_lock.py`. `doc/plots/phase_noise_tt.png` (model on schematic blocks, an estimate, from the model bench at tt of that same earlier run) and `doc/plots/tuning.png` (schematic, from the tuning bench runs of 2026-12-20, before the ring's bank holds; the table it was drawn from has since been written again from the runs of 2026-12-22) are drawn by `schram/plot_model.py`, which needs matplotlib.

![lock transient at tt](doc/plots/lock_tt.png)

Run times in that run, read from the run folders' file times, with a 3 µs tight-tolerance loop run sharing the machine as a ninth process. The whole `.ci/run` took 77 minutes, over the 45 aimed at (`signoff/pending`, ci_wall_time), of which the spec check took 72.6 and the faults 4.0.

| Bench | Runs | Started (min) | Ended (min) | Core time (min) |
|---|---|---|---|---|
| refbuf | 30 samples | 0.0 | 32.9 | 228.9 |
| tuning | 3 | 0.0 | 2.7 | 7.5 |
| phases | 30 samples | 25.4 | 33.2 | 24.5 |
| divider | 3 and 30 samples | 32.0 | 64.2 | 103.4 |
| nonoverlap | 3 | 32.6 | 38.4 | 15.5 |
| bias | 3 | 32.9 | 39.7 | 10.9 |
| model | 3 | 34.9 | 44.0 | 23.1 |
| loop | 3 | 36.2 | 55.9 | 49.5 |
| logic | 1 | 38.4 | 39.3 | 0.9 |
| ringstart | 3 | 39.3 | 47.0 | 16.7 |
| gm | 3 | 42.8 | 49.3 | 11.1 |
| comparator | 3 | 58.5 | 59.4 | 1.3 |
| gm_offset | 10 samples | 59.3 | 59.5 | 0.3 |
| stress | 3 | 59.5 | 70.8 | 32.0 |
| duty_step | 3 | 61.9 | 72.6 | 27.8 |

The loop bench took 16.8 minutes at tt, 14.7 at ss_hot and 18.1 at ff_cold (its own time lines). The refbuf bench's samples (7.6 minutes each) and the divider bench's 33 runs on the ring's own clocks hold 60% of the core time.

The logic (`rtl/`) is described in `doc/logic.rst`, each design failure met so far in `doc/design_notes.rst`, and the review findings with the runs that cover them in `doc/design_review.rst`.

## Running it

The main job, the closed loop on transistors at the typical corner:

    make loop

The tests of the measurement code, the model and the logic's acquisition model (pytest):

    make test

Both first run `make setup`, which installs the Python packages of `requirements.txt` at the versions CI uses (numpy, pytest, cocotb) and Icarus Verilog where it is missing, so they work on a fresh machine that has ngspice, the kit and `signoff`. `.ci/run` calls `make setup` and `make test` before sign-off.

`make layout` draws the detector into `build/layout/detector.gds` from `circuits/detector.spice` with the klayout module of `$PYTHON_EXE`, and `make layout-plot` redraws `doc/plots/detector_layout.png`; `.ci/run` builds the drawing before sign-off. The drawing is described in `doc/layout.rst`.

Any bench at any corner runs with `make bench BENCH=tuning CORNER=ss_hot`. `make tight-loop` runs the last loop bench run again at reltol 1e-4 with 50 or more time points a ring cycle, about 30 minutes at tt. `make long-loop` does the same for 3 µs and prints the phase error of every reference cycle. `make itrim-step ITRIM_CODE=15` runs it again with one itrim step once the loop has settled and prints the step's phase excursion, about 50 minutes at ff_cold. `make presets` rewrites `benches/loop_presets.csv` from the tuning bench, `make plots` draws the lock transient of the last loop run, and `make dev` runs the behavioural development deck. The plots need matplotlib, which the tests and sign-off do not.

## Sign-off

The project needs the `signoff` command (the machine's sign-off tool), ngspice 45, the SKY130 kit under `$PDK_ROOT`, Icarus Verilog and cocotb (from the Python registry; `.ci/run` installs it). `make signoff` runs `signoff run signoff/schram.toml`, which simulates every bench at the three corners (tt, ss_hot at 1.71 V and 105 °C, ff_cold at 1.89 V and -40 °C) and holds each figure to the specification's limits in `signoff/schram.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict can be at best SIGNOFF OPEN. The pending list holds every row not met yet and every part of the specification not built yet, each with its reason.

The measurement code that turns a run into figures (`schram/measure.py`, `schram/rawfile.py`, `schram/spice.py`, `schram/loopbench.py`, `schram/modelbench.py`, `schram/stress.py`, `schram/phases.py`, `schram/duty.py`, `schram/jitter.py`) is product code with its own tests in `tests/`. Checks that the sign-off tool makes are not repeated here. Three planted faults, each a patch that sign-off applies to a copy, must be caught: an inverted rounding of the duty trim's last decision in the logic (logic bench), a zero-capacitor unit wired to vctrl in the filter (model bench, row phase_margin), and the second booster's n-well tapped to top1 in the detector's drawing (LVS of `signoff/detector.toml`).

`signoff run signoff/detector.toml` signs off the drawn detector on its own: DRC in KLayout and Magic, LVS, capacitance extraction and row hold_spacing of `benches/detector_hold.sp` on the extracted netlist at the three corners. The whole configuration `signoff/schram.toml` still simulates the detector's schematic, because it gives the detector no layout.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a block, and the parents `divider`, `duty_sensor` and `schram_core` |
| benches | sign-off decks, the netlist that the refbuf and duty_step decks share, and the loop presets |
| schram | measurement code, the command benches (loop, model, stress, phases, logic), the model, the gain rule, presets and plots |
| rtl | the logic in SystemVerilog |
| signoff | the sign-off configurations (the whole IP, and the drawn detector), the locked limits and the pending list |
| layout | the detector's klayout.db drawing and its plot script |
| dev | the behavioural development deck, the block-swap harness and the tight-tolerance loop runs |
| doc | the model, the logic, the detector's layout, design notes, the design-review table and plots |
| tests | pytest cases, the cocotb modules of the logic bench (tests/logic), planted faults (tests/faults) and the tests' own inputs (tests/cases) |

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

The figures below come from a run of `.ci/run` in a fresh clone beside a copy of the shared specification with an empty HOME on 2026-12-22 (commit f8cb688, 78 minutes on eight cores), on the circuits, logic and model of this change. That run ended SIGNOFF FAIL (exit 1): the model bench at ss_hot stopped because its impulse-sensitivity kicks, timed on an 800 MHz period, fell in three bunches on the ring's 804.3 MHz, so bandwidth, phase_margin and lock_time had no value at ss_hot and the filter fault could catch nothing. The next commit (b1f3684) times the kicks on the ring's own period, and the model rows below come from `signoff sim signoff/schram.toml model --corner tt,ss_hot,ff_cold` on it (2026-12-22); The project's closing CI run of commit 9e5b4f9 (the tree of this section) passed in 4749 s (79 minutes); its figures were not kept, so the table still gives those of commit f8cb688. The commits after f8cb688 change only this file, the design notes, the design-review table, the text of `signoff/pending`, `doc/plots/tuning.png`, and the layout script's internal tables (the drawing of `circuits/detector.spice` is the same shape for shape). A detector rebuilt with bottom-plate sampling is kept in the history only (branch heads 1100cb6 and f54c83e). In the CI run of its second attempt (commit acd9328, 2026-12-23, schematic) it met ref_duty and hold_spacing in all 30 samples, 49.67 to 50.37% and within 9.3 ps, and detector_stress at 1.9464 V at ff_cold. It missed lock_typical at tt with 10.49 ps of wander against 10, and bandwidth at ss_hot /6 with 2.98 MHz against 3 (model). This tree meets both rows (design notes, Changes kept in the history). Rows marked schematic are ngspice runs of the transistor cells with junction areas and estimated wire loads. Rows marked model come from the phase-domain model fed by block runs at the same corner, and its noise figures are estimates. No row of the whole IP comes from an extracted layout yet; the drawn detector's own configuration is described below. Samples are fixed-seed mismatch runs. Rows still open are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Source, bench |
|---|---|---|---|---|---|
| range_low (MHz) | ≤ 600 | 438.3 | 322.8 | 560.2 | schematic, tuning |
| range_high (MHz) | ≥ 800 | 1116.1 | 838.4 | 1471.1 | schematic, tuning |
| band_overlap (%) | ≥ 5 | 18.6 | 9.2 | 36.1 | schematic, tuning |
| ref_duty (%, 10 samples) | 49.5 to 50.5 | 49.79 to 50.37 | 49.53 to 50.51 (open) | 49.53 to 50.21 | schematic, refbuf |
| skew (ps, 10 samples) | ±15 | -5.27 to +5.17 | -6.18 to +6.00 | -6.25 to +7.13 | schematic, phases |
| out_duty (%, 10 samples) | 48 to 52 | 48.84 to 50.29 | 48.95 to 50.59 | 48.23 to 49.59 | schematic, phases |
| phase_spacing (ps, on the ring's own ck and ckb) | ±25 | 4.62 | 10.35 | 1.55 | schematic, divider |
| hold_spacing (ps, 10 samples, the project's own) | ±15 | -18.17 to +46.07 (open) | -29.71 to +77.10 (open) | -11.84 to +29.24 (open) | schematic, divider |
| nonoverlap_gap (ps) | ≥ 100 | 389.7 | 509.7 | 297.4 | schematic, nonoverlap |
| bias_start (µs) | ≤ 5 | 0.89 | 0.89 | 0.89 | schematic, bias |
| bandwidth (MHz, over /6, /7, /8) | 3 to 6 | 3.72 to 3.75 | 3.34 to 3.50 | 4.05 to 5.15 | model, model (b1f3684) |
| phase_margin (°) | ≥ 55 | 64.97 | 66.45 | 61.62 | model, model (b1f3684) |
| lock_time (µs, worst of /6, /7, /8, with bias_ready 2 µs after reset) | ≤ 20 | 17.80 | 17.21 | 17.87 | RTL around the model, model (b1f3684) |
| jitter, jitter_stretch (ps rms, 10 kHz to 50 MHz, estimate) | ≤ 12, stretch ≤ 8 | 2.67 | | | model, model (b1f3684) |
| spur_stretch (dBc) | ≤ -40 | -82.6 | -90.9 | -83.6 | model, model (b1f3684) |
| power (mW) | ≤ 10 | 7.05 | | | schematic, loop |
| lock_typical, lock_corners: wander (ps) | ≤ 10 | 2.69 | 6.72 | 7.79 | schematic, loop |
| lock_start (ps) | ≥ 300 | 689.3 | 677.5 | 633.5 | schematic, loop |
| model_agreement (%) | ≤ 20 | 7.05 | 5.91 | 7.45 | model against schematic, loop |
| logic_bench (failed checks) | 0 | 4 (open) | | | RTL, logic |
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
| ring_start, ring_start_time (ns) | 0, ≤ 30 | 0, 7.1 | 0, 13.4 | 0, 4.8 | schematic, ringstart |
| gm_sign, gm_common_mode (%) | 0, ≤ 10 | 0, 2.5 | 0, 2.2 | 0, 2.9 | schematic, gm |
| divider_count | 1 | 1 | 1 | 1 | schematic, divider |
| comparator_kick (fC), comparator_decisions, comparator_speed (ns) | ≤ 2, 0, ≤ 2 | 0.42, 0, 0.42 | 0.37, 0, 0.57 | 0.49, 0, 0.32 | schematic, comparator |
| duty_step_decisions, duty_step_residual (mV) | 0, ±1 | 0, -0.06 | 0, -0.33 | 0, -0.02 | schematic, duty_step |
| bank_plate_low (V), bank_stress (V) | ≥ -0.1, ≤ 1.95 | -0.071, 1.857 | -0.085, 1.779 | -0.064, 1.936 | schematic, bank |
| bank_drift_start, bank_drift_step (ppm) | ±25, ±25 | +3.0, +5.0 | -0.2, +5.0 | -3.7, -15.1 | schematic, bank |

In that run the filter slip (one zero-capacitor unit on vctrl) could catch nothing, because row phase_margin had no value at ss_hot on the clean tree; in the rehearsal of 2026-12-21 (commit 00de5d7) row phase_margin caught it. The logic's inverted rounding stays listed as open because row logic_bench already fails on the clean tree. The detector's configuration ran first in the same run (2.7 minutes): DRC clean in KLayout and Magic and capacitance extracted, 13,619 µm², while its LVS, its row hold_spacing on the extraction and its layout fault stay open (`signoff/pending`, `doc/layout.rst`).

The loop bench starts the whole transistor loop at 800 MHz (/8) from the band and gain trim that the tuning bench and the gain rule give at the corner (`benches/loop_presets.csv`), dtrim at its reset value 100000, and vctrl preset from the free-running ring to within 0.1% of 800 MHz. The crystal, a 100 MHz sine clipped to 0.8 Vpp through 50 Ω, is placed so that the loop starts several hundred picoseconds from the phase it settles to. The phase error of each reference cycle is the phase of clk0 (the circular mean of its eight rising edges in the cycle) against the crystal. Wander is its peak-to-peak value over the last 20 reference cycles, and the start error is the first cycle's distance from the mean of those 20 cycles. The same script (`schram/modelbench.py`) serves the model and loop benches. Beside the transistor loop it runs the model's block measurements at the corner and starts the model from the loop's own state (phase error, vctrl, vz and the held samples) at the first cycle of its small-signal settling, and agree_pct is the largest difference between the two settling curves from there, as a percentage of the phase step (`doc/model.rst`). The lock transient at tt in `doc/plots/lock_tt.png` is from the loop run at tt of the CI run of commit dbf0c54 (1.2 µs, before the duty sensor and filter resistor of this change, 9.64 ps of wander), drawn by `schram/plot_lock.py`. `doc/plots/phase_noise_tt.png` (model on schematic blocks, an estimate, from the model bench at tt of that same earlier run) and `doc/plots/tuning.png` (schematic, from the tuning bench runs of 2026-12-22 on the held bank that wrote `benches/tuning_table.csv`) are drawn by `schram/plot_model.py`, which needs matplotlib.

![lock transient at tt](doc/plots/lock_tt.png)

Run times in that run, read from the run folders' file times with nothing else running on the machine. The whole `.ci/run` took 78 minutes, over the 45 aimed at (`signoff/pending`, ci_wall_time): the detector's configuration 2.7, the spec check of the whole IP 70.0 and its faults 4.9.

| Bench | Runs | Started (min) | Ended (min) | Core time (min) |
|---|---|---|---|---|
| tuning | 3 | 0.0 | 3.8 | 8.3 |
| refbuf | 30 samples | 0.0 | 28.7 | 191.5 |
| phases | 30 samples | 22.2 | 29.1 | 25.5 |
| divider | 3 and 30 samples | 27.3 | 53.5 | 69.0 |
| nonoverlap | 3 | 28.1 | 31.0 | 6.7 |
| bias | 3 | 28.7 | 34.2 | 13.2 |
| model | 3 | 29.4 | 39.1 | 24.8 |
| loop | 3 | 30.7 | 50.4 | 46.8 |
| logic | 1 | 33.3 | 34.3 | 1.0 |
| ringstart | 3 | 34.2 | 41.9 | 17.6 |
| gm | 3 | 37.7 | 43.8 | 9.3 |
| comparator | 3 | 50.4 | 51.3 | 1.2 |
| gm_offset | 10 samples | 50.9 | 51.1 | 0.3 |
| stress | 3 | 51.1 | 60.4 | 27.3 |
| duty_step | 3 | 51.4 | 61.5 | 26.4 |
| bank | 3 | 52.8 | 70.0 | 30.8 |

Core time counts one process a run folder, so the stress, model and loop benches, which run three or four ngspice processes each, take more than the table gives. The loop bench took 15.3 minutes at tt, 14.0 at ss_hot and 17.5 at ff_cold (its own time lines). The refbuf bench's samples (6.4 minutes each) still hold 38% of the core time, and the bank bench, new in this change, ends last.

The logic (`rtl/`) is described in `doc/logic.rst`, each design failure met so far in `doc/design_notes.rst`, and the review findings with the runs that cover them in `doc/design_review.rst`.

## Running it

The main job, the closed loop on transistors at the typical corner:

    make loop

The tests of the measurement code, the model, the logic's acquisition model and the select implants of the detector's drawing (pytest):

    make test

Both first run `make setup`, which installs the Python packages of `requirements.txt` at the versions CI uses (numpy, pytest, cocotb, klayout) and Icarus Verilog where it is missing, so they work on a fresh machine that has ngspice, the kit and `signoff`. `.ci/run` calls `make setup` and `make test` before sign-off.

`make layout` draws the detector into `build/layout/detector.gds` from `circuits/detector.spice` with the klayout module of `$PYTHON_EXE`, and `make layout-plot` redraws `doc/plots/detector_layout.png`; `.ci/run` builds the drawing before sign-off. The drawing is described in `doc/layout.rst`.

Any bench at any corner runs with `make bench BENCH=tuning CORNER=ss_hot`. `make tight-loop` runs the last loop bench run again at reltol 1e-4 with 50 or more time points a ring cycle, about 30 minutes at tt. `make long-loop` does the same for 3 µs and prints the phase error of every reference cycle. `make itrim-step ITRIM_CODE=15` runs it again with one itrim step once the loop has settled and prints the step's phase excursion, about 50 minutes at ff_cold. `make presets` rewrites `benches/loop_presets.csv` from the tuning bench, `make plots` draws the lock transient of the last loop run, and `make dev` runs the behavioural development deck. The plots need matplotlib, which the tests and sign-off do not.

## Sign-off

The project needs the `signoff` command (the machine's sign-off tool), ngspice 45, the SKY130 kit under `$PDK_ROOT`, Icarus Verilog and cocotb (from the Python registry; `.ci/run` installs it). `make signoff` runs `signoff run signoff/schram.toml`, which simulates every bench at the three corners (tt, ss_hot at 1.71 V and 105 °C, ff_cold at 1.89 V and -40 °C) and holds each figure to the specification's limits in `signoff/schram.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row stands in `signoff/pending` the verdict can be at best SIGNOFF OPEN. The pending list holds every row not met yet and every part of the specification not built yet, each with its reason.

The measurement code that turns a run into figures (`schram/measure.py`, `schram/rawfile.py`, `schram/spice.py`, `schram/loopbench.py`, `schram/modelbench.py`, `schram/stress.py`, `schram/phases.py`, `schram/duty.py`, `schram/jitter.py`) is product code with its own tests in `tests/`. Checks that the sign-off tool makes are not repeated here. Three planted faults, each a patch that sign-off applies to a copy, must be caught: an inverted rounding of the duty trim's last decision in the logic (logic bench), a zero-capacitor unit wired to vctrl in the filter (model bench, row phase_margin), and the second booster's n-well tapped to top1 in the detector's drawing (LVS of `signoff/detector.toml`).

`signoff run signoff/detector.toml` signs off the drawn detector on its own: DRC in KLayout and Magic, LVS, capacitance extraction and row hold_spacing of `benches/detector_hold.sp` on the extracted netlist at the three corners. The whole configuration `signoff/schram.toml` still simulates the detector's schematic, because it gives the detector no layout. On its extraction the closed loop fails to lock at ss_hot, and at tt it locks with the reference duty and the duty sensor's input far from their nulls (closed-loop runs of schram_core at /8 with the extracted detector, capacitance only, in place of its schematic, released from park at the codes that the logic sets at its first release); with the schematic detector in its place the same runs lock.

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

import math
import re
from pathlib import Path

import pytest

from schram import logicbench
from schram import plant as plant_model
from schram import tuning_table
from schram.logicbench import BenchError
from schram.plant import Plant, PlantError

LOW = [1000e6 - 10e6 * band for band in range(32)]
HIGH = [1200e6 - 10e6 * band for band in range(32)]
SHAPE = [(0.0, 0.0), (0.25, 0.3), (0.5, 0.6), (1.0, 1.0)]


def make(**extra):
    parameters = {"f_low": list(LOW), "f_high": list(HIGH), "shape": list(SHAPE)}
    parameters.update(extra)
    return Plant(parameters)


def run(plant, start, stop, **controls):
    settings = {"band": 0, "ptrim": 16, "itrim": 16, "park": False, "ring_en": True, "ratio": 2, "dtrim": 32}
    settings.update(controls)
    time = start
    while time < stop:
        plant.step(time, **settings)
        time += 10e-9
    return time


def test_ring_follows_window_ends_and_shape():
    plant = make()
    assert plant.ring_frequency(3, 0.5) == pytest.approx(970e6)
    assert plant.ring_frequency(3, 1.3) == pytest.approx(1170e6)
    assert plant.ring_frequency(3, 0.9) == pytest.approx(970e6 + 0.6 * 200e6)
    assert plant.ring_frequency(3, 0.7) == pytest.approx(970e6 + 0.3 * 200e6)
    # between points on the cubic, and beyond the window along the end tangent (8/15 of the span)
    assert plant.ring_frequency(3, 1.1) == pytest.approx(970e6 + 5 / 6 * 200e6)
    assert plant.ring_frequency(3, 1.5) == pytest.approx(1170e6 + 0.25 * 8 / 15 * 200e6)


def test_vctrl_for_inverts_the_ring():
    plant = make()
    for frequency in (980e6, 1050e6, 1160e6):
        assert plant.ring_frequency(3, plant.vctrl_for(3, frequency)) == pytest.approx(frequency)


def test_slope_follows_the_bow_of_the_shape():
    plant = make()
    chord = 200e6 / 0.8
    assert plant.slope(3, 0.6) == pytest.approx(1.2 * chord)
    assert plant.slope(3, 1.1) == pytest.approx(0.8 * chord)
    # smooth across a point of the shape
    assert plant.slope(3, 0.9 - 1e-9) == pytest.approx(plant.slope(3, 0.9 + 1e-9), rel=1e-6)
    rise = plant.ring_frequency(3, 1.0 + 1e-6) - plant.ring_frequency(3, 1.0 - 1e-6)
    assert plant.slope(3, 1.0) == pytest.approx(rise / 2e-6, rel=1e-6)


def test_project_table_bows_at_every_corner():
    for corner in ("tt", "ss_hot", "ff_cold"):
        plant = Plant(plant_model.read_table(plant_model_table(), corner))
        band = 9
        chord = (plant.p["f_high"][band] - plant.p["f_low"][band]) / 0.8
        assert plant.slope(band, 0.6) / chord > 1.1
        assert plant.slope(band, 1.2) / chord < 0.9


def plant_model_table():
    return Path(__file__).resolve().parent.parent / "benches" / "tuning_table.csv"


def test_vpark_ladder_spans_the_window():
    assert Plant.vpark(0) == pytest.approx(0.5)
    assert Plant.vpark(31) == pytest.approx(1.3)
    assert Plant.vpark(16) - Plant.vpark(15) == pytest.approx(0.8 / 31)


def test_duty_law_and_comparator():
    plant = make(duty_offset=0.5)
    assert plant.duty(0) == pytest.approx(47.0)
    assert plant.duty(63) == pytest.approx(53.7)
    assert plant.duty(1) - plant.duty(0) == pytest.approx(6.7 / 63)
    run(plant, 0.0, 1e-6, dtrim=33)
    assert plant.dcmp() == (plant.duty(33) > 50)
    run(plant, 1e-6, 2e-6, dtrim=20)
    assert not plant.dcmp()
    run(plant, 2e-6, 3e-6, dtrim=40)
    assert plant.dcmp()


@pytest.mark.parametrize("before, after", [(20, 40), (40, 20)])
def test_duty_sensor_sees_a_step_after_its_settling(before, after):
    plant = make()
    stop = run(plant, 0.0, 1e-6, dtrim=before)
    assert plant.dcmp() == (before > 32)
    # the step is seen only once it is duty_settle old, and then as the mean of two cycles
    later = run(plant, stop, stop + 0.49e-6, dtrim=after)
    assert plant.dcmp() == (before > 32)
    run(plant, later, stop + 0.5e-6 + 25e-9, dtrim=after)
    assert plant.dcmp() == (after > 32)


def test_duty_sensor_averages_a_dither():
    # 29 and 34 alternate every cycle: their mean lies under the null at duty_offset 0 and over it at 0.2
    for offset, expected in ((0.0, False), (0.2, True)):
        plant = make(duty_offset=offset)
        time = 0.0
        for cycle in range(200):
            plant.step(time, band=0, ptrim=16, itrim=16, park=False, ring_en=True, ratio=2, dtrim=29 if cycle % 2 else 34)
            time += 10e-9
        assert plant.dcmp() == expected


def test_duty_settling_is_one_figure():
    root = Path(__file__).resolve().parent.parent
    rtl = (root / "rtl" / "schram_logic.sv").read_text()
    cycles = re.search(r"DutySettleCycles\s*=\s*8'd(\d+)", rtl)
    assert cycles, "the logic's duty wait is missing"
    # three cycles of the wait go to the dtrim register and the synchroniser
    assert (int(cycles.group(1)) - 3) / plant_model.REFERENCE == pytest.approx(plant_model.DUTY_SETTLE)
    bench = (root / "benches" / "duty_step.sp").read_text()
    wait = re.search(r"let settle_wait = ([0-9.]+)u", bench)
    assert wait, "the duty step bench's wait is missing"
    assert float(wait.group(1)) * 1e-6 == pytest.approx(plant_model.DUTY_SETTLE)


def test_window_comparators():
    plant = make()
    plant.vctrl = 1.31
    assert plant.whi() and not plant.wlo()
    plant.vctrl = 0.49
    assert plant.wlo() and not plant.whi()
    plant.vctrl = 0.9
    assert not plant.whi() and not plant.wlo()


def test_acquires_from_within_one_percent():
    # band 20 runs 800 to 1000 MHz; 800 MHz at /8 sits at 0.5 V, so ptrim 1 is about 0.8% above
    plant = make()
    time = run(plant, 0, 1e-6, band=20, ptrim=1, park=True)
    assert not plant.locked
    time = run(plant, time, time + 1.2e-6, band=20, ptrim=1)
    assert not plant.locked
    run(plant, time, time + 0.2e-6, band=20, ptrim=1)
    assert plant.locked
    assert plant.divclk_frequency() == pytest.approx(100e6)
    assert plant.vctrl == pytest.approx(0.5, abs=1e-9)


def test_no_lock_beyond_pull_in():
    plant = make()
    time = run(plant, 0, 1e-6, band=20, ptrim=4, park=True)
    run(plant, time, time + 5e-6, band=20, ptrim=4)
    assert not plant.locked
    assert plant.divclk_frequency() == pytest.approx(plant.ring_frequency(20, Plant.vpark(4)) / 8)


LOOP = {"kpd": 4.52, "gm_law": [code * 0.05e-6 + 0.3e-6 for code in range(32)], "r": 20e3, "cz": 20e-12,
        "cp": 0.25e-12, "transfer": 0.42e-9, "share": 0.56, "limit": 0.9}


def release(plant, ptrim, gtrim, stop=4e-6):
    time = run(plant, 0, 1e-6, band=20, ptrim=ptrim, gtrim=gtrim, park=True)
    run(plant, time, stop, band=20, ptrim=ptrim, gtrim=gtrim)
    return plant.acquisitions


def test_loop_model_sets_the_acquisition_time():
    # ptrim 1 parks 1% above 800 MHz, where the ring's gain is 300 MHz/V; the phase-domain model
    # of that loop settles in 0.79 us from the worst of its three starting phases
    plant = make(loop=LOOP)
    (at, free, duration), = release(plant, 1, 16)
    assert free == pytest.approx(plant.ring_frequency(20, Plant.vpark(1)))
    assert 0.7e-6 < duration < 1.0e-6
    assert plant.locked
    # a loop with a quarter of the Gm settles more slowly
    weak = make(loop=dict(LOOP, gm_law=[gm / 4 for gm in LOOP["gm_law"]]))
    (_, _, slow), = release(weak, 1, 16)
    assert slow > 1.3 * duration


def test_loop_model_slips_from_far_off():
    # ptrim 5 parks about 5% off: the phase error passes half a reference period
    plant = make(loop=LOOP)
    (_, _, duration), = release(plant, 5, 16)
    assert duration is None
    assert not plant.locked


def test_loop_model_needs_its_parameters_and_the_gain_code():
    with pytest.raises(PlantError):
        make(loop={key: value for key, value in LOOP.items() if key != "kpd"})
    with pytest.raises(PlantError):
        make(loop=dict(LOOP, gm_law=LOOP["gm_law"][:31]))
    with pytest.raises(PlantError):
        make(loop=dict(LOOP, gm_law=[0.0] * 32))
    plant = make(loop=LOOP)
    with pytest.raises(PlantError):
        release(plant, 1, None)


def test_divclk_is_ring_over_ratio():
    plant = make()
    run(plant, 0, 100e-9, band=5, ptrim=31, park=True, ratio=0)
    assert plant.ratio == 6
    assert plant.divclk_frequency() == pytest.approx(1150e6 / 6)
    assert plant.next_edge(1e-6) == pytest.approx(1e-6 + 6 / 1150e6)
    run(plant, 200e-9, 300e-9, band=5, ptrim=31, park=True, ring_en=False)
    assert plant.next_edge(1e-6) is None


def test_locked_edges_sit_on_the_reference():
    plant = make(lock_phase=0.3)
    plant.locked = True
    plant.ring_en = True
    assert plant.next_edge(0.0) == pytest.approx(3e-9)
    assert plant.next_edge(3e-9) == pytest.approx(13e-9)
    assert plant.next_edge(12e-9) == pytest.approx(13e-9)


def test_drift_and_itrim_move_the_ring():
    plant = make(drift=[(1e-6, 0.0), (3e-6, -0.1)], itrim_step=0.02, itrim_ramp=1e-9)
    assert plant.drift(0.0) == 0.0
    assert plant.drift(2e-6) == pytest.approx(-0.05)
    assert plant.drift(5e-6) == pytest.approx(-0.1)
    plant.time = 5e-6
    assert plant.ring_frequency(0, 0.5) == pytest.approx(0.9 * 1000e6)
    run(plant, 5e-6, 5.1e-6, itrim=18, park=True)
    assert plant.itrim_effect == pytest.approx(18)
    assert plant.ring_frequency(0, 0.5) == pytest.approx(0.9 * 1.04 * 1000e6)


def test_itrim_reaches_the_ring_as_a_ramp():
    plant = make(itrim_ramp=2e-6)
    run(plant, 0, 2e-6, itrim=17, park=True)
    assert plant.itrim_effect == pytest.approx(16 + (1 - math.exp(-1)), abs=0.02)


def test_itrim_effect_falls_across_the_window():
    plant = make(itrim_step=0.02, itrim_step_high=0.0022)
    assert plant.itrim_fraction(0.5) == pytest.approx(0.02)
    assert plant.itrim_fraction(1.3) == pytest.approx(0.0022)
    assert plant.itrim_fraction(0.9) == pytest.approx(math.sqrt(0.02 * 0.0022))
    # held at the end values beyond the window
    assert plant.itrim_fraction(0.3) == pytest.approx(0.02)
    assert plant.itrim_fraction(1.5) == pytest.approx(0.0022)
    plant.itrim_effect = 18
    assert plant.ring_frequency(3, 0.5) == pytest.approx(970e6 * 1.04)
    assert plant.ring_frequency(3, 1.3) == pytest.approx(1170e6 * 1.0044)
    assert plant.ring_frequency(3, 0.9) == pytest.approx((970e6 + 0.6 * 200e6) * (1 + 2 * math.sqrt(0.02 * 0.0022)))
    plant.itrim_effect = 13
    assert plant.ring_frequency(3, 0.5) == pytest.approx(970e6 * 0.94)
    assert plant.ring_frequency(3, 1.3) == pytest.approx(1170e6 * (1 - 3 * 0.0022))


def test_corner_sets_the_effect_at_vlo():
    assert plant_model.ITRIM_STEPS["ff_cold"] > plant_model.ITRIM_STEPS["tt"] > plant_model.ITRIM_STEPS["ss_hot"]
    fast = make(itrim_step=plant_model.ITRIM_STEPS["ff_cold"])
    fast.itrim_effect = 15
    assert fast.ring_frequency(3, 0.5) == pytest.approx(970e6 * (1 - 0.034))
    assert fast.ring_frequency(3, 1.3) == pytest.approx(1170e6 * (1 - 0.0022))


def test_itrim_offset_acts_as_a_higher_code():
    raised = make(itrim_offset=2.5)
    stepped = make()
    stepped.itrim_effect = 18.5
    for vctrl in (0.4, 0.5, 0.8, 1.1, 1.3):
        assert raised.ring_frequency(5, vctrl) == pytest.approx(stepped.ring_frequency(5, vctrl))
        assert raised.slope(5, vctrl) == pytest.approx(stepped.slope(5, vctrl))


@pytest.mark.parametrize("effect", [11.0, 16.0, 21.0])
def test_slope_and_inverse_follow_the_itrim_effect(effect):
    plant = make(drift=[(0.0, 0.03)])
    plant.itrim_effect = effect
    for vctrl in (0.55, 0.7, 0.9, 1.2):
        rise = plant.ring_frequency(3, vctrl + 1e-6) - plant.ring_frequency(3, vctrl - 1e-6)
        assert plant.slope(3, vctrl) == pytest.approx(rise / 2e-6, rel=1e-5)
        assert plant.vctrl_for(3, plant.ring_frequency(3, vctrl)) == pytest.approx(vctrl, abs=1e-9)


def test_lowering_itrim_steepens_the_bottom_of_the_window():
    # the fraction falls with vctrl, so a lower code takes more off at vlo than above it
    plant = make()
    nominal = plant.slope(3, 0.6)
    plant.itrim_effect = 13
    assert plant.slope(3, 0.6) > nominal * (1 - 3 * plant.itrim_fraction(0.6))
    plant.itrim_effect = 19
    assert plant.slope(3, 0.6) < nominal


@pytest.mark.parametrize("extra", [{"itrim_step": 0.0}, {"itrim_step": -0.02}, {"itrim_step_high": 0.07},
                                   {"itrim_step": "0.02"}, {"itrim_offset": 16}, {"itrim_offset": None}])
def test_bad_itrim_parameters_fail(extra):
    with pytest.raises(PlantError):
        make(**extra)


def test_lock_follows_drift_until_the_hold_range():
    # the loop holds up to 1.5 V, where band 20 runs 1026.7 MHz, so lock ends at a drift of -22.1%
    plant = make(drift=[(0.0, 0.0), (3e-6, 0.0), (33e-6, -0.30)], itrim_ramp=1e-9)
    time = run(plant, 0, 1e-6, band=20, ptrim=1, park=True)
    time = run(plant, time, 3e-6, band=20, ptrim=1)
    assert plant.locked
    time = run(plant, time, 24e-6, band=20, ptrim=1)
    assert plant.locked and plant.whi() and plant.vctrl < 1.5
    run(plant, time, 27e-6, band=20, ptrim=1)
    assert not plant.locked and plant.vctrl == pytest.approx(1.5)


def test_kick_breaks_lock():
    plant = make(kicks=[5e-6])
    time = run(plant, 0, 1e-6, band=20, ptrim=1, park=True)
    time = run(plant, time, 4.9e-6, band=20, ptrim=1)
    assert plant.locked
    run(plant, time, 6e-6, band=20, ptrim=1)
    assert not plant.locked


def test_missing_or_bad_parameters_fail():
    with pytest.raises(PlantError):
        Plant({"f_low": LOW, "f_high": HIGH})
    with pytest.raises(PlantError):
        Plant({"f_low": LOW[:31], "f_high": HIGH, "shape": SHAPE})
    with pytest.raises(PlantError):
        Plant({"f_low": LOW, "f_high": HIGH, "shape": [(0.0, 0.0), (0.5, 0.7), (1.0, 0.6)]})


LOG = "\n".join([f"band {b} f05 {700 - 5 * b:.3f} f13 {900 - 5 * b:.3f}" for b in range(32)]
                + ['"band 3 curve 685 720 760 790 885"', "band800 = 3"])


def test_table_from_log_and_back(tmp_path):
    rows = tuning_table.parse_log(LOG, "tt")
    band3 = [(v, f) for c, b, v, f in rows if b == 3]
    assert band3 == [(0.5, 685.0), (0.7, 720.0), (0.9, 760.0), (1.1, 790.0), (1.3, 885.0)]
    path = tmp_path / "table.csv"
    path.write_text(tuning_table.render(rows))
    assert path.read_text().startswith("# generated by schram/tuning_table.py")
    parameters = plant_model.read_table(path, "tt")
    assert parameters["f_low"][0] == pytest.approx(700e6)
    assert parameters["f_high"][31] == pytest.approx(745e6)
    assert parameters["shape"][2] == pytest.approx((0.5, 75 / 200))


def test_table_lacking_a_band_or_curve_fails(tmp_path):
    with pytest.raises(tuning_table.TableError):
        tuning_table.parse_log(LOG.replace("band 7 f05", "band 7 fxx"), "tt")
    with pytest.raises(tuning_table.TableError):
        tuning_table.parse_log(LOG.replace("curve", "bend"), "tt")
    path = tmp_path / "table.csv"
    path.write_text(tuning_table.render(tuning_table.parse_log(LOG, "tt")))
    with pytest.raises(PlantError):
        plant_model.read_table(path, "ss_hot")
    path.write_text(path.read_text().replace("tt,5,1.30", "tt,5,1.3x"))
    with pytest.raises(PlantError):
        plant_model.read_table(path, "tt")


def test_project_table_holds_every_corner():
    table = Path(__file__).resolve().parent.parent / "benches" / "tuning_table.csv"
    for corner in ("tt", "ss_hot", "ff_cold"):
        parameters = plant_model.read_table(table, corner)
        assert all(high > low for low, high in zip(parameters["f_low"], parameters["f_high"]))
        assert parameters["f_low"][0] > parameters["f_low"][31]


# the logic bench's table for icarus and its summary
EDGES = list(range(900, 900 - 31 * 20, -20))
TABLE = "// table\nlocalparam int unsigned GTRIM_EDGE [0:30] = '{\n  " + ", ".join(map(str, EDGES)) + "\n};\n"


def test_icarus_table_keeps_every_value_in_order():
    text = logicbench.icarus_table(TABLE)
    assert text.startswith("int unsigned GTRIM_EDGE [0:30];")
    assert "GTRIM_EDGE[0] = 900;" in text
    assert "GTRIM_EDGE[30] = 300;" in text
    assert text.count("GTRIM_EDGE[") == 31


@pytest.mark.parametrize("text", [
    TABLE.replace("GTRIM_EDGE", "GAIN_EDGE"),
    TABLE.replace("900, ", ""),
    TABLE.replace("880, 860", "860, 880"),
    "",
])
def test_icarus_table_rejects_a_garbled_table(text):
    with pytest.raises(BenchError):
        logicbench.icarus_table(text)


def record(name, *passed):
    return {"case": name, "checks": [{"check": f"c{i}", "passed": p} for i, p in enumerate(passed)]}


def test_summary_counts_failed_checks_and_cases():
    cases = [record("a", True, False, False), record("b", True), record("c", False)]
    figures = logicbench.summarise(cases, (3, 2), [{"unknown_outputs": 4}], (1, 1))
    assert figures == {"failures": 3, "cases": 3, "unknown_outputs": 4}


def test_summary_fails_on_a_crashed_case_or_a_missing_reset_result():
    cases = [record("a", True), record("b", True)]
    with pytest.raises(BenchError):
        logicbench.summarise(cases, (3, 1), [{"unknown_outputs": 0}], (1, 0))
    with pytest.raises(BenchError):
        logicbench.summarise(cases, (2, 0), [], (1, 0))
    with pytest.raises(BenchError):
        logicbench.summarise(cases, (2, 0), [{"unknown": {}}], (1, 0))
    with pytest.raises(BenchError):
        logicbench.summarise(cases, (2, 0), [{"unknown_outputs": 0}], (0, 0))

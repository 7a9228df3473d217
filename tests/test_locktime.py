import json
import math
from pathlib import Path

import pytest

from schram import gain, locktime, modelbench
from schram import plant as plant_model
from schram.locktime import LockTimeError

# a bank of 1 ns fixed period and unit delays that are not exactly binary
OFFSET = 1.0e-9
WEIGHTS = [40e-12, 85e-12, 160e-12, 330e-12, 650e-12]
WINDOW = (0.5, 1.3)


def bank(band, offset=OFFSET, weights=WEIGHTS):
    return 1 / (offset + sum(weight for bit, weight in enumerate(weights) if band >> bit & 1))


def test_band_law_recovers_a_known_bank():
    offset, weights = locktime.fit_band_law({band: bank(band) for band in locktime.BANDS})
    assert offset == pytest.approx(OFFSET, rel=1e-9)
    assert weights == pytest.approx(WEIGHTS, rel=1e-6)
    # band 13 sets bits 0, 2 and 3
    assert locktime.law_frequency((offset, weights), 13) == pytest.approx(1 / (1.0e-9 + 40e-12 + 160e-12 + 330e-12))
    assert locktime.law_frequency((offset, weights), 0) == pytest.approx(1e9)


def test_band_law_needs_every_bit_on_its_own():
    with pytest.raises(LockTimeError):
        locktime.fit_band_law({band: bank(band) for band in (0, 8, 16, 24, 31, 30)})
    with pytest.raises(LockTimeError):
        locktime.fit_band_law({band: bank(band) for band in (0, 1, 2, 4, 8)})


@pytest.mark.parametrize("value", [None, float("nan"), -1e9, 0.0, "900e6"])
def test_band_law_rejects_a_garbled_frequency(value):
    frequencies = {band: bank(band) for band in locktime.BANDS}
    frequencies[4] = value
    with pytest.raises(LockTimeError):
        locktime.fit_band_law(frequencies)


def test_band_law_rejects_a_band_off_the_law():
    frequencies = {band: bank(band) for band in locktime.BANDS}
    frequencies[31] *= 1.08
    with pytest.raises(LockTimeError):
        locktime.fit_band_law(frequencies)


def test_band_bits_reject_a_code_outside_the_bank():
    assert locktime.band_bits(6) == [0, 1, 1, 0, 0]
    for band in (-1, 32, 2.0, True):
        with pytest.raises(LockTimeError):
            locktime.band_bits(band)


def test_window_shape_is_normalised_to_the_window():
    points = [(1.3, 900e6), (0.5, 700e6), (0.9, 830e6), (0.7, 780e6), (1.1, 870e6)]
    shape = locktime.window_shape(points, WINDOW)
    expected = [(0.0, 0.0), (0.25, 0.4), (0.5, 0.65), (0.75, 0.85), (1.0, 1.0)]
    assert [u for u, _ in shape] == pytest.approx([u for u, _ in expected])
    assert [s for _, s in shape] == pytest.approx([s for _, s in expected])


def test_window_shape_fails_short_of_an_end_or_falling():
    with pytest.raises(LockTimeError):
        locktime.window_shape([(0.5, 700e6), (0.9, 830e6), (1.1, 870e6)], WINDOW)
    with pytest.raises(LockTimeError):
        locktime.window_shape([(0.5, 700e6), (0.9, 910e6), (1.3, 900e6)], WINDOW)
    with pytest.raises(LockTimeError):
        locktime.window_shape([(0.5, 900e6), (0.9, 830e6), (1.3, 700e6)], WINDOW)
    with pytest.raises(LockTimeError):
        locktime.window_shape([(0.5, 700e6), (1.3, 900e6)], (1.3, 0.5))


def high_bank(band):
    return bank(band, 0.8e-9, [weight * 0.9 for weight in WEIGHTS])


def test_fit_bands_gives_every_band_at_both_ends():
    ends = {(band, "low"): bank(band) for band in locktime.BANDS}
    ends.update({(band, "high"): high_bank(band) for band in locktime.BANDS})
    shape_points = [(0.5, 700e6), (0.9, 830e6), (1.3, 900e6)]
    bands = locktime.fit_bands(ends, shape_points, WINDOW)
    assert bands["f_low"] == pytest.approx([bank(band) for band in range(32)], rel=1e-6)
    assert bands["f_high"] == pytest.approx([high_bank(band) for band in range(32)], rel=1e-6)
    # swapped ends are caught
    swapped = {(band, "low" if side == "high" else "high"): value for (band, side), value in ends.items()}
    with pytest.raises(LockTimeError):
        locktime.fit_bands(swapped, shape_points, WINDOW)


def test_measure_bands_maps_the_tuning_runs(monkeypatch, tmp_path):
    # a ring on the known bank whose frequency rises by a third from vlo to vhi, bowed
    def ring(band, vctrl):
        share = (vctrl - 0.5) / 0.8
        return bank(band) * (1 + (1 / 3) * (1.5 * share - 0.5 * share ** 2))

    def fake_runs(deck, directory, name, runs):
        found = {}
        for label, band, vctrl, guess in runs:
            value = {"$vlo_v": 0.5, "$vhi_v": 1.3}.get(vctrl)
            value = float(vctrl) if value is None else value
            assert guess < ring(band, 0.5) / 1e6
            found[(label, band)] = (value, ring(band, value))
        return (0.5, 1.3), found

    monkeypatch.setattr(modelbench, "tuning_runs", fake_runs)
    bands = locktime.measure_bands(None, tmp_path)
    assert bands["f_low"] == pytest.approx([ring(band, 0.5) for band in range(32)], rel=1e-6)
    assert bands["f_high"] == pytest.approx([ring(band, 1.3) for band in range(32)], rel=1e-6)
    assert bands["shape"][0] == (0.0, 0.0) and bands["shape"][-1] == (1.0, 1.0)
    assert bands["shape"][2] == pytest.approx((0.5, 0.625))


def test_gm_law_scales_the_nominal_law_to_the_measured_codes():
    nominal = gain.GM_LAW_UA_V
    law = locktime.gm_law({16: nominal[16] * 1.2e-6, 20: nominal[20] * 1.2e-6})
    assert law == pytest.approx([value * 1.2e-6 for value in nominal])
    # unequal ratios in both orders give their geometric mean
    for measured in ({16: nominal[16] * 1.1e-6, 20: nominal[20] * 1.3e-6},
                     {16: nominal[16] * 1.3e-6, 20: nominal[20] * 1.1e-6}):
        assert locktime.gm_law(measured)[5] == pytest.approx(nominal[5] * 1e-6 * math.sqrt(1.1 * 1.3))


@pytest.mark.parametrize("measured", [{}, {16: -1e-6}, {16: float("nan")}, {40: 1e-6}])
def test_gm_law_rejects_a_missing_or_garbled_measurement(measured):
    with pytest.raises(LockTimeError):
        locktime.gm_law(measured)


# the model bench at tt (CI run of 2026-12-20, schematic): detector, filter and Gm at three codes
BLOCKS = {
    "vdd": 1.8, "gm_width": 5,
    "detector": {"kpd": 4.5236, "transfer": 4.167e-10, "share": 0.5594},
    "gm": {"r": 19957.0, "cz": 2.0e-11, "cp": 2.47e-13, "gm": {16: 6.690e-07, 18: 7.556e-07, 20: 8.417e-07}},
    "tuning": {"window": (0.4999, 1.2999), "ratios": {
        6: {"band": 22, "vctrl": 0.8965, "kvco": 174.1e6},
        7: {"band": 15, "vctrl": 0.9011, "kvco": 195.1e6},
        8: {"band": 8, "vctrl": 0.7844, "kvco": 275.2e6}}},
}


TABLE = Path(__file__).resolve().parent.parent / "benches" / "tuning_table.csv"


def tt_bands(scale=1.0):
    table = plant_model.read_table(TABLE, "tt")
    return {"f_low": [f * scale for f in table["f_low"]], "f_high": [f * scale for f in table["f_high"]],
            "shape": table["shape"]}


def test_plant_parameters_take_the_corners_blocks():
    parameters = locktime.plant_parameters(BLOCKS, tt_bands())
    loop = parameters["loop"]
    assert loop["kpd"] == 4.5236 and loop["r"] == 19957.0 and loop["cz"] == 2.0e-11 and loop["cp"] == 2.47e-13
    assert loop["limit"] == pytest.approx(0.9)
    assert loop["gm_law"][18] == pytest.approx(7.556e-07, rel=0.05)
    # the plant's gain at the model bench's band and vctrl lies within a few percent of the bench's own
    for ratio, share in locktime.kvco_agreement(parameters, BLOCKS).items():
        assert share == pytest.approx(1.0, abs=0.05)


def test_plant_parameters_need_every_block():
    for missing in ("detector", "gm", "vdd"):
        blocks = {key: value for key, value in BLOCKS.items() if key != missing}
        with pytest.raises(LockTimeError):
            locktime.plant_parameters(blocks, tt_bands())
    with pytest.raises(LockTimeError):
        locktime.plant_parameters(dict(BLOCKS, gm_width=3), tt_bands())


def write_records(path, *records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


def test_lock_records_give_each_ratio_and_the_worst(tmp_path):
    codes = {"band": 8, "gtrim": 15, "ptrim": 11, "dtrim": 33}
    path = write_records(tmp_path / "lock.jsonl", dict(codes, ratio=6, lock_us=[18.6]),
                         dict(codes, ratio=8, lock_us=[17.2, 40.0], band=3), dict(codes, ratio=7, lock_us=[19.1]))
    times, _ = locktime.read_lock_records(path)
    assert times == {6: 18.6, 7: 19.1, 8: 17.2}
    assert locktime.lock_codes(path)[8] == dict(codes, band=3)
    assert locktime.lock_codes(path)[6] == codes
    assert locktime.worst_lock(times) == (7, 19.1)
    assert locktime.worst_lock({6: 19.1, 7: 18.6}) == (6, 19.1)
    assert locktime.worst_lock({6: 18.6, 7: 19.1}) == (7, 19.1)


def test_lock_records_fail_when_a_ratio_is_missing_unlocked_or_garbled(tmp_path):
    with pytest.raises(LockTimeError):
        locktime.read_lock_records(tmp_path / "absent.jsonl")
    cases = [
        [{"ratio": 6, "lock_us": [18.6]}, {"ratio": 8, "lock_us": [17.2]}],
        [{"ratio": 6, "lock_us": [18.6]}, {"ratio": 7, "lock_us": []}, {"ratio": 8, "lock_us": [17.2]}],
        [{"ratio": 6, "lock_us": [18.6]}, {"ratio": 7, "lock_us": [None]}, {"ratio": 8, "lock_us": [17.2]}],
    ]
    for index, records in enumerate(cases):
        with pytest.raises(LockTimeError):
            locktime.read_lock_records(write_records(tmp_path / f"case{index}.jsonl", *records))
    path = tmp_path / "garbled.jsonl"
    path.write_text('{"ratio": 6, "lock_us": [18.6]}\n{"ratio": 7, "lock\n')
    with pytest.raises(LockTimeError):
        locktime.read_lock_records(path)


def test_lock_times_from_reset_on_the_tt_ring(tmp_path):
    # bias ready at 2 us, then the whole sequence: 18.6 to 18.8 us at tt
    times = locktime.lock_times(locktime.plant_parameters(BLOCKS, tt_bands()), tmp_path)
    assert sorted(times) == [6, 7, 8]
    for value in times.values():
        assert 16.0 < value < 20.0


def test_lock_times_fail_when_the_ring_cannot_reach(tmp_path):
    # every band 40% slow: 800 MHz lies above band 0, so /8 ends in cal_error and never locks
    with pytest.raises(LockTimeError):
        locktime.lock_times(locktime.plant_parameters(BLOCKS, tt_bands(0.6)), tmp_path)

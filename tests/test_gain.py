import math
import re
from pathlib import Path

import pytest

from schram import gain


def product(kvco, ratio, code):
    return kvco * gain.GM_LAW_UA_V[code] * 1e-6 / ratio


def test_law_rises_six_to_one_in_even_steps():
    law = gain.GM_LAW_UA_V
    assert len(law) == 32
    steps = [later / earlier - 1 for earlier, later in zip(law, law[1:])]
    assert 0.05 < min(steps) and max(steps) < 0.07
    assert law[-1] / law[0] >= 6


def test_first_loop_gain_lands_on_the_nearest_code():
    # 256.3 MHz/V at /8 wants 30 * 8 / 256.3 = 0.9364 uA/V, and code 15 has 0.9593 uA/V
    assert gain.gtrim_for(256.3e6, 8) == 15
    assert product(256.3e6, 8, 15) / gain.TARGET_PRODUCT == pytest.approx(0.9593 / 0.9364, rel=1e-3)


@pytest.mark.parametrize("kvco, code", [(157.2e6, 23), (445.3e6, 5), (130e6, 26), (520e6, 2)])
def test_known_codes_at_eight(kvco, code):
    assert gain.gtrim_for(kvco, 8) == code


def test_codes_at_both_ends():
    assert gain.gtrim_for(2000e6, 8) == 0
    assert gain.gtrim_for(40e6, 8) == 31
    assert gain.gtrim_from_d128(5000) == 0
    assert gain.gtrim_from_d128(0) == 31


def test_higher_gain_takes_a_lower_code():
    assert gain.gtrim_for(300e6, 8) < gain.gtrim_for(200e6, 8)


@pytest.mark.parametrize("code", [3, 15, 16, 27])
def test_gain_between_two_codes_rounds_to_the_nearer(code):
    low, high = gain.GM_LAW_UA_V[code], gain.GM_LAW_UA_V[code + 1]
    for share, expected in ((0.3, code), (0.7, code + 1)):
        gm = math.exp(math.log(low) + share * math.log(high / low)) * 1e-6
        kvco = gain.TARGET_PRODUCT * 8 / gm
        assert gain.gtrim_for(kvco, 8) == expected


def test_every_trimmed_product_is_within_half_a_step():
    worst = max(
        abs(math.log(product(kvco * 1e6, 8, gain.gtrim_for(kvco * 1e6, 8)) / gain.TARGET_PRODUCT))
        for kvco in range(130, 521)
    )
    steps = [later / earlier for earlier, later in zip(gain.GM_LAW_UA_V, gain.GM_LAW_UA_V[1:])]
    assert worst <= math.log(max(steps)) / 2 + 1e-9
    assert worst > 0.01


def test_ratio_changes_the_code():
    # 300 MHz/V needs 0.8 uA/V at /8, 0.7 uA/V at /7 and 0.6 uA/V at /6
    assert gain.gtrim_for(300e6, 8) == 12
    assert gain.gtrim_for(300e6, 7) == 10
    assert gain.gtrim_for(300e6, 6) == 7


@pytest.mark.parametrize("ratio", [6, 7, 8])
@pytest.mark.parametrize("kvco", [140e6, 200e6, 256.3e6, 330e6, 445.3e6])
def test_d128_route_gives_the_same_code(kvco, ratio):
    # away from a tie; within half a count of one the rounded count may take the neighbour
    exact = gain.d128(kvco, ratio)
    law = gain.GM_LAW_UA_V
    ties = [16 * 0.8 * 1.28e-6 * gain.TARGET_PRODUCT / (math.sqrt(low * high) * 1e-6) for low, high in zip(law, law[1:])]
    code = gain.gtrim_from_d128(round(exact))
    if min(abs(exact - tie) for tie in ties) > 0.5:
        assert code == gain.gtrim_for(kvco, ratio)
    else:
        assert abs(code - gain.gtrim_for(kvco, ratio)) <= 1


def test_d128_counts_sixteenths_over_the_window():
    # 256.3 MHz/V over 0.8 V is 205.04 MHz: 262.45 ring cycles in 1.28 us, 32.81 divider cycles at /8
    assert gain.d128(256.3e6, 8) == pytest.approx(16 * 32.806, rel=1e-4)
    assert gain.d128(256.3e6, 6) == pytest.approx(gain.d128(256.3e6, 8) * 8 / 6)


def test_edges_fall_and_split_codes_at_their_geometric_mean():
    table = gain.edges()
    assert len(table) == 31
    assert all(later < earlier for earlier, later in zip(table, table[1:]))
    for code in (0, 15, 30):
        tie = math.sqrt(gain.GM_LAW_UA_V[code] * gain.GM_LAW_UA_V[code + 1]) * 1e-6
        point = 16 * 0.8 * 1.28e-6 * gain.TARGET_PRODUCT / tie
        assert gain.gtrim_from_d128(math.floor(point)) >= code + 1
        assert gain.gtrim_from_d128(math.floor(point) + 1) == code


def test_curve_runs_over_the_window_and_rises():
    assert len(gain.CURVE) == 32
    assert gain.CURVE[0] == 0 and gain.CURVE[-1] == 1024
    assert all(later > earlier for earlier, later in zip(gain.CURVE, gain.CURVE[1:]))


def test_curve_matches_the_logic():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "schram_logic.sv").read_text()
    body = text[text.index("function automatic logic signed [11:0] curve"):text.index("endfunction")]
    values = {int(code): int(value) for code, value in re.findall(r"5'd(\d+): curve = 12'sd(\d+);", body)}
    values[31] = int(re.search(r"default: curve = 12'sd(\d+);", body).group(1))
    assert [values[code] for code in range(32)] == list(gain.CURVE)


def test_chord_matches_the_logic():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "schram_logic.sv").read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith("assign operating_difference"))
    assert f"* 32'd{gain.CHORD_CODES} + 32'd1024) >> {gain.SLOPE_SHIFT}" in line


def test_slope_ratio_on_the_curve():
    # codes 9 and 11 sit at 385 and 472, against the chord's 2 * 1024 / 31 a code pair
    assert gain.slope_span(10) == 87
    assert gain.slope_ratio(10) == pytest.approx(87 * 31 / 2048)
    assert gain.slope_ratio(20) == pytest.approx((817 - 764) * 31 / 2048)
    # one-sided at the ends
    assert gain.slope_ratio(0) == pytest.approx(43 * 31 / 1024)
    assert gain.slope_ratio(31) == pytest.approx(16 * 31 / 1024)


def test_slope_ratio_bows_about_the_chord():
    spans = [gain.CURVE[code + 1] - gain.CURVE[code] for code in range(31)]
    assert sum(spans) * 31 / 1024 / 31 == pytest.approx(1)
    assert gain.slope_ratio(5) > 1.2 and gain.slope_ratio(28) < 0.65


def test_code_from_d128_and_park_code():
    # 400 at park code 10 counts as 400 * 87 * 32 / 2048 = 543.75, which rounds to 544
    assert gain.operating_d128(400, 10) == 544
    # and lies between the edges 558 and 526 of codes 13 and 14
    assert gain.gtrim_at_park(400, 10) == gain.gtrim_from_d128(544) == 14
    # the same D128 in the flat top of the curve counts as 231, between the edges 234 and 220
    assert gain.operating_d128(400, 28) == 231
    assert gain.gtrim_at_park(400, 28) == 29


def test_code_at_both_park_ends():
    assert gain.operating_d128(400, 0) == round(400 * 86 * 32 / 2048)
    assert gain.operating_d128(400, 31) == round(400 * 32 * 32 / 2048)
    assert gain.gtrim_at_park(2000, 0) == 0
    assert gain.gtrim_at_park(100, 31) == 31


def test_window_frequencies_give_the_same_code():
    # 736.45 to 902.83 MHz at /8 is D128 426
    assert round(16 * 166.383e6 * 1.28e-6 / 8) == 426
    assert gain.gtrim_from_window(736.451e6, 902.834e6, 12, 8) == gain.gtrim_at_park(426, 12)


def test_slope_code_centres_a_bowed_ring():
    # a ring whose chord is 200 MHz/V and whose slope at park code 5 is that times the curve's ratio
    chord = 200e6
    count = round(gain.d128(chord, 8))
    local = chord * gain.slope_ratio(5)
    assert abs(gain.gtrim_at_park(count, 5) - gain.gtrim_for(local, 8)) <= 1
    assert gain.gtrim_from_d128(count) - gain.gtrim_for(local, 8) >= 3


@pytest.mark.parametrize("park_code", [-1, 32, 3.0, "3", None, True])
def test_garbled_park_code_fails(park_code):
    with pytest.raises(ValueError):
        gain.gtrim_at_park(400, park_code)


@pytest.mark.parametrize("count", [-1, 12.5, "500", None])
def test_garbled_count_at_park_fails(count):
    with pytest.raises(ValueError):
        gain.gtrim_at_park(count, 10)


@pytest.mark.parametrize("low, high", [(900e6, 800e6), (0, 900e6), (800e6, float("nan"))])
def test_garbled_window_fails(low, high):
    with pytest.raises(ValueError):
        gain.gtrim_from_window(low, high, 10, 8)


def test_svh_table_matches_the_rule(tmp_path, monkeypatch):
    target = tmp_path / "rtl" / "gtrim_table.svh"
    monkeypatch.setattr(gain, "TABLE", target)
    assert gain.main(["--sv"]) == 0
    text = target.read_text()
    assert text.startswith("// generated by schram/gain.py")
    assert "localparam int unsigned GTRIM_EDGE [0:30] = '{" in text
    numbers = [int(word) for word in text.split("{", 1)[1].split("}", 1)[0].replace(",", " ").split()]
    assert numbers == gain.edges()


def test_a_law_that_does_not_rise_fails(monkeypatch):
    law = list(gain.GM_LAW_UA_V)
    law[10], law[11] = law[11], law[10]
    monkeypatch.setattr(gain, "GM_LAW_UA_V", tuple(law))
    with pytest.raises(ValueError):
        gain.svh_text()
    with pytest.raises(ValueError):
        gain.gtrim_from_d128(500)


@pytest.mark.parametrize("kvco", [0, -256e6, float("nan"), float("inf"), "256e6", None, True])
def test_garbled_gain_fails(kvco):
    with pytest.raises(ValueError):
        gain.gtrim_for(kvco, 8)


@pytest.mark.parametrize("ratio", [5, 9, 8.0, "8", None, 0])
def test_garbled_ratio_fails(ratio):
    with pytest.raises(ValueError):
        gain.gtrim_for(256e6, ratio)


@pytest.mark.parametrize("count", [-1, 12.5, "500", None])
def test_garbled_d128_fails(count):
    with pytest.raises(ValueError):
        gain.gtrim_from_d128(count)


def test_unknown_option_fails():
    assert gain.main(["--verilog"]) == 2


def test_gtrim_counts_the_table_entries_at_or_above():
    table = list(range(3100, 0, -100))
    assert gain.gtrim_from_d128(3100, table) == 1
    assert gain.gtrim_from_d128(3101, table) == 0
    assert gain.gtrim_from_d128(1550, table) == 16
    assert gain.gtrim_from_d128(1, table) == 31

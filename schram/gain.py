"""Gain trim: the gtrim code that centres the loop bandwidth for a ring gain and divider ratio.

The loop gain goes with K_VCO * Gm / N, so the logic trims Gm until that product meets
TARGET_PRODUCT. It knows K_VCO / N only through D128, the difference of the two divider-cycle
counts taken with vctrl parked at vhi and at vlo, scaled to 128 reference cycles and counted in
sixteenths of a divider cycle. D128 follows the chord of the band's tuning curve over the window,
while the loop's gain follows the slope where it locks, so the logic scales D128 by the slope of
its tuning curve at the final park code before the table look-up. `python3 -m schram.gain --sv`
writes the table that the logic compares the scaled D128 against.
"""

import math
import sys
from numbers import Integral, Real
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "gtrim_table.svh"

# gm bench at tt (schematic, signoff sim ... gm --corner tt on 2026-12-20, the stage with the 3-bit
# geometric diode and 2-bit output trim): Gm in uA/V at codes 0 to 31, samples at 0.9 V common mode,
# output held at 0.9 V
GM_LAW_UA_V = (
    0.399796, 0.426391, 0.452834, 0.479150, 0.504281, 0.537732, 0.570984, 0.604070,
    0.635890, 0.677954, 0.719754, 0.761338, 0.801667, 0.854548, 0.907081, 0.959335,
    1.009140, 1.075530, 1.141450, 1.207010, 1.274450, 1.358050, 1.441030, 1.523560,
    1.604320, 1.709260, 1.813380, 1.916910, 2.028750, 2.161040, 2.292210, 2.422630,
)

# K_VCO * Gm / N in Hz/V times A/V, set to centre the bandwidth: with this law and target the model
# bench (signoff sim ... model at tt, ss_hot and ff_cold on 2026-12-20, schematic) gives 3.97 to 5.41 MHz
# over every corner and ratio, and at least 61 degrees of phase margin
TARGET_PRODUCT = 30.0

RATIOS = (6, 7, 8)
CODES = len(GM_LAW_UA_V)
WINDOW_V = 0.8
WINDOW_S = 128 * 10e-9
COUNT_STEPS = 16

# nominal tuning curve: the fraction of the window-end span, in 1/1024, at park codes 0 to 31, on
# the cubic of schram.plant through the tuning bench's points at tt; the logic holds the same
# values in its curve() function
CURVE = (
    0, 43, 86, 129, 172, 214, 257, 299,
    342, 385, 428, 472, 516, 558, 598, 636,
    671, 704, 735, 764, 791, 817, 843, 867,
    891, 913, 934, 955, 974, 992, 1008, 1024,
)
SLOPE_SHIFT = 11
# the logic takes the chord as 32 codes, not 31: the tt curve's slope over chord in the lower part of the
# window lies 1% above ss_hot's and 7% under ff_cold's, and 32 centres the three corners
CHORD_CODES = 32


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, Integral) or ratio not in RATIOS:
        raise ValueError(f"ratio must be one of {RATIOS}, not {ratio!r}")
    return int(ratio)


def gm_wanted(kvco_hz_per_v, ratio):
    """Gm in A/V that puts K_VCO * Gm / N on the target."""
    kvco = _positive("kvco_hz_per_v", kvco_hz_per_v)
    return TARGET_PRODUCT * _ratio(ratio) / kvco


def gtrim_for(kvco_hz_per_v, ratio):
    """Code whose nominal Gm is nearest, as a ratio, to the one that centres the bandwidth."""
    wanted = gm_wanted(kvco_hz_per_v, ratio) * 1e6
    return min(range(CODES), key=lambda code: abs(math.log(GM_LAW_UA_V[code] / wanted)))


def d128(kvco_hz_per_v, ratio):
    """D128 of a ring with this gain over the full vctrl window, unrounded."""
    kvco = _positive("kvco_hz_per_v", kvco_hz_per_v)
    return COUNT_STEPS * kvco * WINDOW_V * WINDOW_S / _ratio(ratio)


def edges():
    """GTRIM_EDGE: entry c is the largest D128 for which code c + 1 is nearer than code c.

    Codes c and c + 1 tie where the wanted Gm is their geometric mean, and an integer D128 lies
    below that point exactly when it is at most the point rounded up, less one.
    """
    law = GM_LAW_UA_V
    if any(later <= earlier for earlier, later in zip(law, law[1:])):
        raise ValueError("the Gm law does not rise with the code")
    table = []
    for code in range(CODES - 1):
        tie = math.sqrt(GM_LAW_UA_V[code] * GM_LAW_UA_V[code + 1]) * 1e-6
        point = COUNT_STEPS * WINDOW_V * WINDOW_S * TARGET_PRODUCT / tie
        table.append(math.ceil(point) - 1)
    return table


def gtrim_from_d128(count, table=None):
    """The logic's rule: the number of table entries at or above D128."""
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 0:
        raise ValueError(f"D128 must be a non-negative integer, not {count!r}")
    table = edges() if table is None else table
    return sum(1 for edge in table if edge >= count)


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, Integral) or not 0 <= value < CODES:
        raise ValueError(f"{name} must be a code from 0 to {CODES - 1}, not {value!r}")
    return int(value)


def slope_span(park_code):
    """Rise of the curve over two codes around the park code, one-sided and doubled at the ends."""
    code = _code("park_code", park_code)
    if code == 0:
        return 2 * (CURVE[1] - CURVE[0])
    if code == CODES - 1:
        return 2 * (CURVE[-1] - CURVE[-2])
    return CURVE[code + 1] - CURVE[code - 1]


def slope_ratio(park_code):
    """Local slope of the curve at the park code over its chord across the window."""
    return slope_span(park_code) * (CODES - 1) / 2 ** SLOPE_SHIFT


def operating_d128(count, park_code):
    """D128 scaled to the slope at the park code, rounded as the logic rounds it."""
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 0:
        raise ValueError(f"D128 must be a non-negative integer, not {count!r}")
    scaled = count * slope_span(park_code) * CHORD_CODES
    return (scaled + 2 ** (SLOPE_SHIFT - 1)) >> SLOPE_SHIFT


def gtrim_at_park(count, park_code, table=None):
    """The logic's rule: gtrim from D128 and the final park code."""
    return gtrim_from_d128(operating_d128(count, park_code), table)


def gtrim_from_window(f_low, f_high, park_code, ratio, table=None):
    """gtrim that the logic picks for window-end frequencies in Hz, a park code and a ratio."""
    low = _positive("f_low", f_low)
    high = _positive("f_high", f_high)
    if high <= low:
        raise ValueError(f"f_high {high} must lie above f_low {low}")
    count = round(COUNT_STEPS * (high - low) * WINDOW_S / _ratio(ratio))
    return gtrim_at_park(count, park_code, table)


def svh_text():
    table = edges()
    rows = [", ".join(str(edge) for edge in table[start:start + 8]) for start in range(0, len(table), 8)]
    body = ",\n    ".join(rows)
    return (
        "// generated by schram/gain.py (python3 -m schram.gain --sv) from the tt gm law; do not edit\n"
        "// gtrim is the number of entries at or above D128 scaled to the slope at the park code\n"
        f"localparam int unsigned GTRIM_EDGE [0:{CODES - 2}] = '{{\n    {body}\n}};\n"
    )


def main(argv):
    if argv not in ([], ["--sv"]):
        print("usage: python3 -m schram.gain [--sv]", file=sys.stderr)
        return 2
    if argv == ["--sv"]:
        TABLE.parent.mkdir(parents=True, exist_ok=True)
        TABLE.write_text(svh_text())
        print(f"wrote {TABLE}")
        return 0
    table = edges()
    print("code  gm_ua_v  d128")
    for code, gm in enumerate(GM_LAW_UA_V):
        low = table[code] + 1 if code < CODES - 1 else 0
        high = f"{table[code - 1]:5d}" if code > 0 else "  ..."
        print(f"{code:4d}  {gm:7.4f}  {low:5d} to {high}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Duty cycle of a clock from its crossings of a level.

As a post script of the refbuf bench it reads the raw file that the deck wrote in
$SIGNOFF_DIR and prints duty_pct, the duty of vx at mid-supply over its settled cycles.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from schram import measure
from schram.rawfile import RawFileError, read_raw


class DutyError(ValueError):
    pass


def edges(time, signal, level, band, edge):
    """Times of the rising or falling edges, with a hysteresis of band either side of level.

    An edge is the last crossing of level before the signal gets past level + band (rising)
    or level - band (falling), so a kick that brings it back across level for a moment
    near the crossing counts once, at the crossing after which the signal stays across.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    found = measure.crossings(time, signal, level, edge)
    state = np.where(signal > level + band, 1.0, np.where(signal < level - band, 0.0, np.nan))
    known = np.nonzero(~np.isnan(state))[0]
    if known.size == 0:
        return np.array([])
    steps = known[1:][np.diff(state[known]) != 0]
    wanted = 1.0 if edge == "rise" else 0.0
    arrive = steps[state[steps] == wanted]
    result = []
    for index in arrive:
        before = found[found <= time[index]]
        if before.size == 0:
            raise DutyError(f"no {edge} crossing of {level} V before the signal passed the band at {time[index]:.4e} s")
        result.append(before[-1])
    return np.array(result)


def cycles(time, signal, level, band, start=0.0):
    """Rise, fall and next rise of every whole cycle that begins at or after start."""
    rise = edges(time, signal, level, band, "rise")
    fall = edges(time, signal, level, band, "fall")
    rise = rise[rise >= start]
    found = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise DutyError(f"{inside.size} falling edges between rising edges at {first:.4e} and {second:.4e} s")
        found.append((first, inside[0], second))
    return np.array(found).reshape(-1, 3)


def duty_cycle(time, signal, level, start=0.0, band=0.1, least=3):
    """Mean high time over period, in percent, of the whole cycles after start.

    Every cycle runs from a rising edge to the next, must hold exactly one falling edge and
    must last within 5% of the mean period, so that a glitch or a run cut short fails rather
    than reads as a duty.
    """
    found = cycles(time, signal, level, band, start)
    if len(found) < least:
        raise DutyError(f"{len(found)} whole cycles after {start:.3e} s, {least} needed")
    period = found[:, 2] - found[:, 0]
    if np.any(np.abs(period / period.mean() - 1) > 0.05):
        raise DutyError(f"periods spread from {period.min():.4e} to {period.max():.4e} s")
    high = found[:, 1] - found[:, 0]
    return float(100 * np.mean(high / period))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m schram.duty")
    parser.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--signal", default="v(vx)", help="vector name")
    parser.add_argument("--start", type=float, default=0.0, help="first time that counts, in seconds")
    parser.add_argument("--band", type=float, default=0.1, help="hysteresis either side of mid-supply, in volts")
    parser.add_argument("--name", default="duty_pct")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"duty: SIGNOFF_DIR and SIGNOFF_VDD must be set ({problem})", file=sys.stderr)
        return 2

    try:
        run = read_raw(folder / args.raw)
        if "time" not in run or args.signal.lower() not in run:
            raise DutyError(f"{args.raw} holds {sorted(run)}, not time and {args.signal}")
        value = duty_cycle(run["time"], run[args.signal.lower()], vdd / 2, args.start, args.band)
    except (OSError, RawFileError, measure.MeasureError, DutyError) as problem:
        print(f"duty: {problem}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

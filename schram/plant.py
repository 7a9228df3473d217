"""What the logic sees of the analog loop at one corner: ring, park ladder, comparators and acquisition.

The ring follows the tuning bench: each band's frequency at the two window ends, and between
them the normalised shape of the band that the bench follows through the window. The shape is
a cubic through the bench's points with the slope of the parabola through each point and its
neighbours, so that the ring's gain changes smoothly with vctrl as it does on silicon.

An itrim code moves the ring by a fraction of its frequency that falls geometrically across the
window, from itrim_step at vlo to itrim_step_high at vhi, because the fixed tail current that
itrim sets is a small share of the tail once the vctrl converter conducts. Beyond the window
the fraction stays at the end's value. A mismatch of the fixed current is given as itrim_offset,
in codes, and acts as if itrim were that much higher.

Acquisition after park release takes a fixed time from within a fixed pull-in range, or, given
the corner's loop (detector gain, Gm at each gain code, filter), the time that the phase-domain
model of schram.model takes to settle from the parked frequency.
"""

import bisect
import csv
import math

from schram import model

REFERENCE = 100e6
VLO = 0.5
VHI = 1.3
CODES = 32
MID_CODE = 16

# the duty sensor's decision follows a dtrim step after this time, the buffer's input bias and
# the sensor together at their slowest corner (bench duty_step); the logic waits as long
DUTY_SETTLE = 0.5e-6

# one itrim code at vlo, the middle of each corner's spread in the schematic runs of 2026-12-20
ITRIM_STEPS = {"tt": 0.02, "ss_hot": 0.0115, "ff_cold": 0.034}

DEFAULTS = {
    "itrim_step": 0.02,
    "itrim_step_high": 0.0022,
    "itrim_offset": 0.0,
    "itrim_ramp": 2e-6,
    "duty_low": 46.5,
    "duty_high": 53.2,
    "duty_offset": 0.0,
    "duty_null": 50.0,
    "duty_settle": DUTY_SETTLE,
    "pull_in": 0.01,
    "acquire_time": 1.3e-6,
    "hold_low": 0.3,
    "hold_high": 1.5,
    "lock_phase": 0.3,
    "drift": [],
    "kicks": [],
    "settled_error": 100e-12,
    "settle_cycles": 500,
}

LOOP_KEYS = ("kpd", "gm_law", "r", "cz", "cp", "transfer", "share", "limit")


class PlantError(ValueError):
    pass


def read_table(path, corner):
    """Band ends and window shape at a corner from benches/tuning_table.csv."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    points = {}
    for row in csv.DictReader(lines):
        try:
            if row["corner"] != corner:
                continue
            band = int(row["band"])
            points.setdefault(band, []).append((float(row["vctrl"]), float(row["f_mhz"]) * 1e6))
        except (KeyError, TypeError, ValueError) as error:
            raise PlantError(f"{path}: bad row {row}") from error
    if sorted(points) != list(range(CODES)):
        raise PlantError(f"{path}: corner {corner} has bands {sorted(points)}")
    low, high = [], []
    for band in range(CODES):
        curve = dict(points[band])
        if VLO not in curve or VHI not in curve:
            raise PlantError(f"{path}: band {band} at {corner} lacks a window end")
        low.append(curve[VLO])
        high.append(curve[VHI])
    richest = max(points, key=lambda band: len(points[band]))
    if len(points[richest]) < 3:
        raise PlantError(f"{path}: corner {corner} has no band followed through the window")
    curve = sorted(points[richest])
    span = curve[-1][1] - curve[0][1]
    shape = [((v - VLO) / (VHI - VLO), (f - curve[0][1]) / span) for v, f in curve]
    return {"f_low": low, "f_high": high, "shape": shape}


def shape_slopes(us, ss):
    """Slope at each point of the parabola through it and its two neighbours (the end ones at the ends)."""
    if len(us) < 3:
        return [(ss[-1] - ss[0]) / (us[-1] - us[0])] * len(us)
    slopes = []
    for k in range(len(us)):
        middle = min(max(k, 1), len(us) - 2)
        x0, x1, x2 = us[middle - 1], us[middle], us[middle + 1]
        y0, y1, y2 = ss[middle - 1], ss[middle], ss[middle + 1]
        at = us[k]
        slopes.append(y0 * (2 * at - x1 - x2) / ((x0 - x1) * (x0 - x2))
                      + y1 * (2 * at - x0 - x2) / ((x1 - x0) * (x1 - x2))
                      + y2 * (2 * at - x0 - x1) / ((x2 - x0) * (x2 - x1)))
    return slopes


class Plant:
    def __init__(self, parameters):
        self.p = dict(DEFAULTS)
        self.p.update(parameters)
        for key in ("f_low", "f_high", "shape"):
            if key not in self.p:
                raise PlantError(f"plant parameter {key} missing")
        if len(self.p["f_low"]) != CODES or len(self.p["f_high"]) != CODES:
            raise PlantError("plant needs both window ends of 32 bands")
        steps = (self.p["itrim_step"], self.p["itrim_step_high"])
        if not all(isinstance(step, (int, float)) and 0 < step < 1 / MID_CODE for step in steps):
            raise PlantError(f"itrim steps {steps} must lie between 0 and 1/{MID_CODE} of the frequency")
        if not isinstance(self.p["itrim_offset"], (int, float)) or abs(self.p["itrim_offset"]) >= MID_CODE:
            raise PlantError(f"itrim offset {self.p['itrim_offset']!r} must lie within {MID_CODE} codes")
        shape = sorted(tuple(point) for point in self.p["shape"])
        if shape[0] != (0.0, 0.0) or shape[-1] != (1.0, 1.0):
            raise PlantError(f"window shape must run from (0, 0) to (1, 1): {shape}")
        if any(b[1] <= a[1] for a, b in zip(shape, shape[1:])):
            raise PlantError("window shape must rise")
        self.shape_u = [u for u, _ in shape]
        self.shape_s = [s for _, s in shape]
        self.shape_m = shape_slopes(self.shape_u, self.shape_s)
        grid = [k / 256 for k in range(257)]
        if any(self.shape_slope(u) <= 0 for u in grid):
            raise PlantError("window shape must rise throughout")
        self.time = 0.0
        self.band = MID_CODE
        self.ptrim = MID_CODE
        self.itrim = MID_CODE
        self.itrim_effect = float(MID_CODE)
        self.ratio = 8
        self.park = True
        self.ring_en = False
        self.vctrl = self.vpark(MID_CODE)
        self.locked = False
        self.acquire_until = None
        self.acquire_from = None
        self.was_parked = True
        self.duty_history = [(-math.inf, self.duty(32)), (-math.inf, self.duty(32))]
        self.kicks = sorted(self.p["kicks"])
        self.gtrim = None
        self.acquisitions = []
        loop = self.p.get("loop")
        if loop is not None:
            missing = [key for key in LOOP_KEYS if key not in loop]
            if missing:
                raise PlantError(f"loop parameters {missing} missing")
            if len(loop["gm_law"]) != CODES or any(gm <= 0 for gm in loop["gm_law"]):
                raise PlantError("the loop needs a positive Gm at each of 32 gain codes")

    # ring
    def window_shape(self, u):
        us, ss, ms = self.shape_u, self.shape_s, self.shape_m
        # straight beyond the window along the end tangents
        if u <= us[0]:
            return ss[0] + ms[0] * (u - us[0])
        if u >= us[-1]:
            return ss[-1] + ms[-1] * (u - us[-1])
        k = min(bisect.bisect_right(us, u) - 1, len(us) - 2)
        h = us[k + 1] - us[k]
        t = (u - us[k]) / h
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * ss[k] + (t ** 3 - 2 * t ** 2 + t) * h * ms[k]
                + (3 * t ** 2 - 2 * t ** 3) * ss[k + 1] + (t ** 3 - t ** 2) * h * ms[k + 1])

    def shape_slope(self, u):
        us, ss, ms = self.shape_u, self.shape_s, self.shape_m
        if u <= us[0]:
            return ms[0]
        if u >= us[-1]:
            return ms[-1]
        k = min(bisect.bisect_right(us, u) - 1, len(us) - 2)
        h = us[k + 1] - us[k]
        t = (u - us[k]) / h
        return ((6 * t ** 2 - 6 * t) * (ss[k] - ss[k + 1]) / h + (3 * t ** 2 - 4 * t + 1) * ms[k]
                + (3 * t ** 2 - 2 * t) * ms[k + 1])

    def inverse_shape(self, s):
        us, ss, ms = self.shape_u, self.shape_s, self.shape_m
        if s <= ss[0]:
            return us[0] + (s - ss[0]) / ms[0]
        if s >= ss[-1]:
            return us[-1] + (s - ss[-1]) / ms[-1]
        k = min(bisect.bisect_right(ss, s) - 1, len(ss) - 2)
        low, high = us[k], us[k + 1]
        for _ in range(60):
            middle = (low + high) / 2
            if self.window_shape(middle) < s:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def drift(self, time):
        points = self.p["drift"]
        if not points:
            return 0.0
        times = [t for t, _ in points]
        k = bisect.bisect_right(times, time) - 1
        if k < 0:
            return points[0][1]
        if k >= len(points) - 1:
            return points[-1][1]
        (t0, d0), (t1, d1) = points[k], points[k + 1]
        return d0 + (d1 - d0) * (time - t0) / (t1 - t0)

    def itrim_fraction(self, vctrl):
        """Fraction of the ring's frequency that one itrim code moves at vctrl."""
        u = min(max((vctrl - VLO) / (VHI - VLO), 0.0), 1.0)
        low, high = self.p["itrim_step"], self.p["itrim_step_high"]
        return low * (high / low) ** u

    def itrim_factor(self, vctrl, effect=None):
        effect = self.itrim_effect if effect is None else effect
        return 1 + self.itrim_fraction(vctrl) * (effect + self.p["itrim_offset"] - MID_CODE)

    def ring_frequency(self, band, vctrl, time=None, effect=None):
        time = self.time if time is None else time
        low, high = self.p["f_low"][band], self.p["f_high"][band]
        u = (vctrl - VLO) / (VHI - VLO)
        base = low + (high - low) * self.window_shape(u)
        return base * self.itrim_factor(vctrl, effect) * (1 + self.drift(time))

    def slope(self, band, vctrl, time=None):
        """K_VCO in Hz/V at vctrl."""
        time = self.time if time is None else time
        low, high = self.p["f_low"][band], self.p["f_high"][band]
        u = (vctrl - VLO) / (VHI - VLO)
        base = low + (high - low) * self.window_shape(u)
        base_slope = (high - low) * self.shape_slope(u) / (VHI - VLO)
        factor_slope = 0.0
        if 0 < u < 1:
            rate = math.log(self.p["itrim_step_high"] / self.p["itrim_step"]) / (VHI - VLO)
            factor_slope = self.itrim_fraction(vctrl) * rate * (self.itrim_effect + self.p["itrim_offset"] - MID_CODE)
        return (base_slope * self.itrim_factor(vctrl) + base * factor_slope) * (1 + self.drift(time))

    def vctrl_for(self, band, frequency):
        # bisection with a Newton step where it lands inside the bracket; a frequency beyond the
        # bracket, far outside the loop's hold range, gives the bracket's end
        low, high = VLO - (VHI - VLO), VHI + (VHI - VLO)
        below, above = self.ring_frequency(band, low), self.ring_frequency(band, high)
        if frequency <= below:
            return low
        if frequency >= above:
            return high
        vctrl = VLO + (VHI - VLO) * (frequency - below) / (above - below)
        for _ in range(100):
            error = self.ring_frequency(band, vctrl) - frequency
            if abs(error) <= frequency * 1e-12 or high - low < 1e-12:
                return vctrl
            if error < 0:
                low = vctrl
            else:
                high = vctrl
            gain = self.slope(band, vctrl)
            step = vctrl - error / gain if gain > 0 else low
            vctrl = step if low < step < high else (low + high) / 2
        raise PlantError(f"band {band}: no vctrl found for {frequency / 1e6:.3f} MHz")

    # bias, comparators and refbuf
    @staticmethod
    def vpark(code):
        return VLO + (VHI - VLO) * code / (CODES - 1)

    def whi(self):
        return self.vctrl > VHI

    def wlo(self):
        return self.vctrl < VLO

    def duty(self, code):
        return self.p["duty_low"] + (self.p["duty_high"] - self.p["duty_low"]) * code / 63 + self.p["duty_offset"]

    def dcmp(self):
        # the held samples carry the mean of two cycles, as they were duty_settle ago; a picosecond
        # of slack keeps a step made exactly duty_settle ago from falling out by rounding
        seen = self.time - self.p["duty_settle"] + 1e-12
        held = [duty for at, duty in self.duty_history if at <= seen][-2:]
        return sum(held) / len(held) > self.p["duty_null"]

    # loop
    def target(self):
        return self.ratio * REFERENCE

    def frequency(self):
        if not self.ring_en:
            return 0.0
        if self.locked:
            return self.target()
        if self.acquire_until is not None:
            start, stop, length = self.acquire_from
            share = 1 - (self.acquire_until - self.time) / length if length > 0 else 1.0
            return start + (stop - start) * min(max(share, 0.0), 1.0)
        return self.ring_frequency(self.band, self.vctrl)

    def divclk_frequency(self):
        return self.frequency() / self.ratio

    def acquisition(self, band, free):
        """Time from park release to lock, or None when the loop does not acquire.

        Without loop parameters the loop acquires in acquire_time from within pull_in. With
        them, the phase-domain model runs from the parked vctrl with the reference a quarter
        period early, on time and a quarter period late, and the slowest start sets the time
        after which the phase error stays under settled_error. A start whose error passes half
        a reference period slips a cycle, which the model cannot follow, so it counts as none.
        """
        target = self.target()
        loop = self.p.get("loop")
        if loop is None:
            return self.p["acquire_time"] if abs(free / target - 1) <= self.p["pull_in"] else None
        if self.gtrim is None:
            raise PlantError("the loop model needs the gain code at park release")
        lock_vctrl = self.vctrl_for(band, target)
        kvco = self.slope(band, lock_vctrl)
        if kvco <= 0:
            raise PlantError(f"band {band} has no gain at {target / 1e6:.0f} MHz")
        # the parked ring runs where the band's curve puts it, so vctrl is referred to that offset
        offset = (free - target) / kvco
        phase_loop = model.Loop(kpd=loop["kpd"], gm=loop["gm_law"][self.gtrim], r=loop["r"], cz=loop["cz"],
                                cp=loop["cp"], kvco=kvco, ratio=self.ratio, transfer=loop["transfer"],
                                share=loop["share"])
        period = 1 / REFERENCE
        longest = 0
        for start in (-period / 4, 0.0, period / 4):
            errors = model.settle(phase_loop, start, offset, offset, 0.0, self.p["settle_cycles"], limit=loop["limit"])
            if max(abs(error) for error in errors) >= period / 2:
                return None
            outside = [cycle for cycle, error in enumerate(errors) if abs(error) > self.p["settled_error"]]
            if outside and outside[-1] == len(errors) - 1:
                return None
            longest = max(longest, outside[-1] + 1 if outside else 0)
        return longest * period

    def step(self, time, band, ptrim, itrim, park, ring_en, ratio, dtrim, gtrim=None):
        """Advance to time (s) under the logic's outputs, once a reference cycle."""
        elapsed = max(time - self.time, 0.0)
        self.time = time
        self.itrim = itrim
        self.gtrim = gtrim
        self.itrim_effect += (itrim - self.itrim_effect) * (1 - math.exp(-elapsed / self.p["itrim_ramp"]))
        self.duty_history.append((time, self.duty(dtrim)))
        seen = time - self.p["duty_settle"] + 1e-12
        while len(self.duty_history) > 2 and self.duty_history[2][0] <= seen:
            self.duty_history.pop(0)
        divide = min(6 + ratio, 8)
        changed = band != self.band or divide != self.ratio or park or not ring_en
        self.band, self.ptrim, self.park, self.ring_en = band, ptrim, park, ring_en
        self.ratio = divide
        if changed:
            self.locked = False
            self.acquire_until = None
        while self.kicks and self.kicks[0] <= time:
            self.kicks.pop(0)
            if self.locked or self.acquire_until is not None:
                self.locked = False
                self.acquire_until = None
                self.vctrl = self.p["hold_low"]
        if park or not ring_en:
            self.vctrl = self.vpark(ptrim)
            self.was_parked = True
            return
        if self.locked:
            needed = self.vctrl_for(band, self.target())
            if self.p["hold_low"] <= needed <= self.p["hold_high"]:
                self.vctrl = needed
            else:
                self.locked = False
                self.vctrl = min(max(needed, self.p["hold_low"]), self.p["hold_high"])
            return
        if self.acquire_until is not None:
            if time >= self.acquire_until:
                self.locked = True
                self.acquire_until = None
                self.vctrl = self.vctrl_for(band, self.target())
            return
        if self.was_parked:
            self.was_parked = False
            free = self.ring_frequency(band, self.vctrl)
            duration = self.acquisition(band, free)
            self.acquisitions.append((time, free, duration))
            if duration is not None:
                self.acquire_until = time + duration
                self.acquire_from = (free, self.target(), duration)

    def next_edge(self, now):
        """Time of the next rising edge of divclk after an edge at now, or None while the ring is off."""
        if self.locked:
            period = 1 / REFERENCE
            return (math.floor(now / period - self.p["lock_phase"] + 1e-6) + 1 + self.p["lock_phase"]) * period
        frequency = self.divclk_frequency()
        if frequency <= 0:
            return None
        return now + 1 / frequency

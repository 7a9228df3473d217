import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from schram import gain
from schram import plant as plant_model

ROOT = Path(__file__).resolve().parents[2]
TABLE = Path(os.environ.get("LOGIC_TUNING_TABLE", ROOT / "benches" / "tuning_table.csv"))
RESULTS = os.environ.get("LOGIC_RESULTS")
TRACE = bool(os.environ.get("LOGIC_TRACE"))

CTRL, STATUS, BAND, DTRIM, LOLCNT = range(5)
RATIO_CODE = {6: 0, 7: 1, 8: 2}
LOCK_BUDGET = 20e-6
SEARCH_STATE = 4
FAILED_STATE = 20
REFERENCE_PERIOD_NS = 10


def corner_parameters(corner, scale=1.0, **extra):
    parameters = plant_model.read_table(TABLE, corner)
    parameters["itrim_step"] = plant_model.ITRIM_STEPS[corner]
    parameters["f_low"] = [f * scale for f in parameters["f_low"]]
    parameters["f_high"] = [f * scale for f in parameters["f_high"]]
    parameters.update(extra)
    return parameters


def sim_now():
    return get_sim_time("ns") * 1e-9


class Harness:
    def __init__(self, dut, name, parameters):
        self.dut = dut
        self.name = name
        self.plant = plant_model.Plant(parameters)
        self.checks = []
        self.lock_times = []
        self.unlock_times = []
        self.locked = False
        self.reset_time = 0.0
        self.running = True
        self.traced = None
        self.states = []
        self.lock_effect = float(plant_model.MID_CODE)
        self.lock_time = 0.0
        self.origin = sim_now()

    def now(self):
        return sim_now() - self.origin

    # stimulus
    async def start(self, bias_ready_at=2e-6, refclk_at=0.0, reset_length=50e-9):
        dut = self.dut
        dut.rst_n.value = 0
        dut.divclk.value = 0
        dut.dcmp.value = 0
        dut.whi.value = 0
        dut.wlo.value = 0
        dut.bias_ready.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        dut.write_strobe.value = 0
        dut.refclk.value = 0
        cocotb.start_soon(self._bias(bias_ready_at))
        cocotb.start_soon(self._refclk(refclk_at))
        await Timer(round(reset_length * 1e9), unit="ns")
        dut.rst_n.value = 1
        self.reset_time = self.now()
        cocotb.start_soon(self._divclk())
        cocotb.start_soon(self._loop())

    async def _bias(self, at):
        await Timer(round(at * 1e9), unit="ns")
        self.dut.bias_ready.value = 1

    async def _refclk(self, at):
        if at > 0:
            await Timer(round(at * 1e9), unit="ns")
        Clock(self.dut.refclk, REFERENCE_PERIOD_NS, unit="ns").start()

    async def _loop(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.refclk)
            ring_en = bool(dut.ring_en.value)
            self.plant.step(self.now(), int(dut.band.value), int(dut.ptrim.value), int(dut.itrim.value),
                            bool(dut.park.value), ring_en, int(dut.ratio.value), int(dut.dtrim.value),
                            int(dut.gtrim.value))
            dut.whi.value = int(ring_en and self.plant.whi())
            dut.wlo.value = int(ring_en and self.plant.wlo())
            dut.dcmp.value = int(self.plant.dcmp())
            state = int(dut.state.value)
            if state != self.traced:
                self.traced = state
                self.states.append((self.now(), state))
                if TRACE:
                    dut._log.info(f"state {state} band {int(dut.band.value)} ptrim {int(dut.ptrim.value)} "
                                  f"gtrim {int(dut.gtrim.value)} dtrim {int(dut.dtrim.value)} itrim {int(dut.itrim.value)} "
                                  f"count {int(dut.window_count.value)} estimate {int(dut.estimate.value)} "
                                  f"f {self.plant.frequency() / 1e6:.2f} MHz locked {self.plant.locked}")
            locked = bool(dut.locked.value)
            if locked and not self.locked:
                self.lock_times.append(self.now())
                self.lock_effect = self.plant.itrim_effect
                self.lock_time = self.plant.time
            if self.locked and not locked:
                self.unlock_times.append(self.now())
            self.locked = locked

    async def _divclk(self):
        dut = self.dut
        last = self.now()
        while self.running:
            edge = self.plant.next_edge(last)
            if edge is None:
                await Timer(REFERENCE_PERIOD_NS, unit="ns")
                last = self.now()
                continue
            wait = max(round((edge - self.now()) * 1e12), 1)
            await Timer(wait, unit="ps")
            dut.divclk.value = 1
            last = self.now()
            following = self.plant.next_edge(last)
            high = max(round(((following or last + 2e-9) - last) * 0.5e12), 1)
            await Timer(high, unit="ps")
            dut.divclk.value = 0

    async def run_for(self, seconds):
        await Timer(max(round(seconds * 1e9), 1), unit="ns")

    async def run_until(self, time):
        await self.run_for(time - self.now())

    async def run_until_locked(self, limit):
        stop = self.now() + limit
        while not self.locked and self.now() < stop:
            await Timer(REFERENCE_PERIOD_NS * 10, unit="ns")
        return self.locked

    async def run_until_unlocked(self, limit):
        stop = self.now() + limit
        while self.locked and self.now() < stop:
            await Timer(REFERENCE_PERIOD_NS * 10, unit="ns")
        return not self.locked

    # register port
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.refclk)
        while not dut.reset_n.value.is_resolvable or not int(dut.reset_n.value):
            await FallingEdge(dut.refclk)
        dut.address.value = address
        dut.write_data.value = data
        dut.write_strobe.value = 1
        await FallingEdge(dut.refclk)
        dut.write_strobe.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.address.value = address
        await RisingEdge(dut.refclk)
        await RisingEdge(dut.refclk)
        await FallingEdge(dut.refclk)
        return int(dut.read_data.value)

    async def set_ratio(self, ratio):
        ctrl = await self.read(CTRL)
        await self.write(CTRL, (ctrl & ~0b110) | (RATIO_CODE[ratio] << 1))

    async def status(self):
        value = await self.read(STATUS)
        band = await self.read(BAND)
        counts = await self.read(LOLCNT)
        return {
            "locked": value & 1,
            "cal_error": (value >> 1) & 1,
            "error_band": (value >> 2) & 1,
            "error_gain": (value >> 3) & 1,
            "error_duty": (value >> 4) & 1,
            "error_relock": (value >> 5) & 1,
            "lol_sticky": (value >> 7) & 1,
            "band": band & 31,
            "gtrim": (band >> 8) & 31,
            "ptrim": (band >> 16) & 31,
            "itrim": (band >> 24) & 31,
            "dtrim": (await self.read(DTRIM)) & 63,
            "lol_count": counts & 255,
            "lock_count": (counts >> 8) & 255,
        }

    # expected values
    def enclosing_bands(self, ratio):
        # at the itrim and drift of the moment of lock
        target = ratio * plant_model.REFERENCE
        plant = self.plant
        ends = [[plant.ring_frequency(b, v, self.lock_time, self.lock_effect) for v in (plant_model.VLO, plant_model.VHI)]
                for b in range(32)]
        return [b for b in range(32) if ends[b][0] <= target <= ends[b][1]]

    def ideal_gtrim(self, band, ratio):
        # the loop's gain goes with the slope where it locks, not with the chord over the window
        target = ratio * plant_model.REFERENCE
        kvco = self.plant.slope(band, self.plant.vctrl_for(band, target))
        return gain.gtrim_for(kvco, ratio)

    def failed_at(self):
        """Time from reset at which the sequence gave up, in us, or None."""
        times = [at for at, state in self.states if state == FAILED_STATE]
        return round((times[0] - self.reset_time) * 1e6, 3) if times else None

    def searched_since(self, time):
        return any(state == SEARCH_STATE and at >= time for at, state in self.states)

    # checks
    def check(self, what, passed, detail=""):
        self.checks.append({"case": self.name, "check": what, "passed": bool(passed), "detail": str(detail)})
        mark = "ok" if passed else "MISS"
        self.dut._log.info(f"{self.name}: {what}: {mark} {detail}")

    def check_lock_time(self, since, limit=LOCK_BUDGET):
        after = [t for t in self.lock_times if t >= since]
        if not after:
            self.check("locks", False, "never locked")
            return None
        elapsed = after[0] - since
        self.check("lock time", elapsed <= limit, f"{elapsed * 1e6:.2f} us")
        return elapsed

    def finish(self, **figures):
        self.running = False
        record = {"case": self.name, "checks": self.checks, "lock_us": [round((t - self.reset_time) * 1e6, 3) for t in self.lock_times]}
        record.update(figures)
        if RESULTS:
            with open(RESULTS, "a") as handle:
                handle.write(json.dumps(record) + "\n")
        missed = [c["check"] for c in self.checks if not c["passed"]]
        assert not missed, f"{self.name}: missed {missed}"

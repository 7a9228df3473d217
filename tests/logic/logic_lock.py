import json
import os

import cocotb

from harness import Harness

# long enough to see a lock well past the limit, so that a slow lock gives its time
LIMIT = 60e-6


def load():
    path = os.environ.get("LOCKTIME_PARAMETERS")
    if not path:
        raise RuntimeError("LOCKTIME_PARAMETERS is not set")
    with open(path) as handle:
        parameters = json.load(handle)
    return parameters["plant"], float(parameters["bias_ready"])


async def lock_from_reset(dut, ratio):
    plant, bias_ready = load()
    harness = Harness(dut, f"lock_div{ratio}", plant)
    await harness.start(bias_ready_at=bias_ready)
    if ratio != 8:
        await harness.set_ratio(ratio)
    await harness.run_until_locked(LIMIT)
    state = await harness.status()
    acquisitions = [{"at_us": round(at * 1e6, 3), "free_mhz": round(free / 1e6, 3),
                     "acquire_us": None if duration is None else round(duration * 1e6, 3)}
                    for at, free, duration in harness.plant.acquisitions]
    # a ratio that never locks leaves no lock time, which the caller turns into an error
    harness.finish(ratio=ratio, acquisitions=acquisitions, **state)


@cocotb.test()
async def lock_div6(dut):
    await lock_from_reset(dut, 6)


@cocotb.test()
async def lock_div7(dut):
    await lock_from_reset(dut, 7)


@cocotb.test()
async def lock_div8(dut):
    await lock_from_reset(dut, 8)

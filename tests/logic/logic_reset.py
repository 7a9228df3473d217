import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Timer

OUTPUTS = ["read_data", "band", "gtrim", "dtrim", "ptrim", "itrim", "ratio", "park", "ring_en"]


def unknown_bits(dut):
    found = {}
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        count = sum(1 for bit in text if bit not in "01")
        if count:
            found[name] = count
    return found


@cocotb.test()
async def outputs_known_after_reset(dut):
    # inputs known, reset low, and no clock at all: the asynchronous reset alone must set every output
    for name in ["refclk", "divclk", "dcmp", "whi", "wlo", "bias_ready", "address", "write_data", "write_strobe"]:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    in_reset = unknown_bits(dut)
    dut._log.info(f"unknown output bits in reset: {in_reset}")

    # then released, with refclk running and the bias not ready
    Clock(dut.refclk, 10, unit="ns").start()
    await ClockCycles(dut.refclk, 2)
    dut.rst_n.value = 1
    await ClockCycles(dut.refclk, 20)
    released = unknown_bits(dut)
    dut._log.info(f"unknown output bits after release: {released}")
    found = {f"{name} in reset": count for name, count in in_reset.items()}
    found.update({f"{name} released": count for name, count in released.items()})
    record = {"unknown_outputs": sum(found.values()), "unknown": found}
    if os.environ.get("LOGIC_RESULTS"):
        with open(os.environ["LOGIC_RESULTS"], "a") as handle:
            handle.write(json.dumps(record) + "\n")
    print(f"unknown_outputs = {record['unknown_outputs']}")
    assert not found, f"unknown outputs after reset: {found}"

import cocotb
from cocotb.triggers import Timer

from harness import BAND, CTRL, LOCK_BUDGET, Harness, corner_parameters
from schram import plant as plant_model

SETTLE_AFTER_LOCK = 4e-6


def mid_frequency(parameters, band):
    shape = dict(parameters["shape"])
    low, high = parameters["f_low"][band], parameters["f_high"][band]
    middle = shape.get(0.5)
    return low + (high - low) * middle


def quarter_frequency(parameters, band):
    low, high = parameters["f_low"][band], parameters["f_high"][band]
    return low + (high - low) / 4


async def calibrate(dut, name, corner, ratio, scale=1.0, duty_offset=0.0, expect_band=None, gtrim_near=None):
    parameters = corner_parameters(corner, scale, duty_offset=duty_offset)
    await calibrate_with(dut, name, parameters, ratio, expect_band, gtrim_near)


async def calibrate_with(dut, name, parameters, ratio, expect_band=None, gtrim_near=None, itrim_under=None):
    harness = Harness(dut, name, parameters)
    await harness.start()
    if ratio != 8:
        await harness.set_ratio(ratio)
    await harness.run_until_locked(LOCK_BUDGET + 10e-6 - harness.now())
    elapsed = harness.check_lock_time(harness.reset_time)
    await harness.run_for(SETTLE_AFTER_LOCK)
    await check_calibration(harness, ratio, expect_band, gtrim_near)
    state = await harness.status()
    if itrim_under is not None:
        harness.check("itrim stepped down", state["itrim"] < itrim_under, f"itrim {state['itrim']}")
    harness.check("one lock, no loss", state["lock_count"] == 1 and state["lol_count"] == 0 and not state["lol_sticky"],
                  f"locks {state['lock_count']} losses {state['lol_count']}")
    harness.finish(lock_time_us=None if elapsed is None else round(elapsed * 1e6, 3), **state)


async def check_calibration(harness, ratio, expect_band=None, gtrim_near=None):
    plant = harness.plant
    state = await harness.status()
    target = ratio * plant_model.REFERENCE
    harness.check("locked, no error", state["locked"] and not state["cal_error"],
                  f"locked {state['locked']} cal_error {state['cal_error']}")
    enclosing = harness.enclosing_bands(ratio)
    harness.check("band encloses the target", state["band"] in enclosing, f"band {state['band']} of {enclosing}")
    if expect_band is not None:
        harness.check("expected band", state["band"] == expect_band, f"band {state['band']}, expected {expect_band}")
    ideal = harness.ideal_gtrim(state["band"], ratio)
    harness.check("gtrim within one step", abs(state["gtrim"] - ideal) <= 1, f"gtrim {state['gtrim']}, ideal {ideal}")
    if gtrim_near is not None:
        low, high = gtrim_near
        harness.check("gtrim near its range end", low <= state["gtrim"] <= high, f"gtrim {state['gtrim']} in {gtrim_near}")
    # at the itrim and drift of the moment of lock, before tracking moved them
    park = plant.ring_frequency(state["band"], plant.vpark(state["ptrim"]), harness.lock_time,
                                harness.lock_effect) / target - 1
    harness.check("vpark within 1%", abs(park) <= 0.01, f"{100 * park:+.2f}% at ptrim {state['ptrim']}")
    duty = plant.duty(state["dtrim"])
    harness.check("duty within 49.5 to 50.5%", 49.5 <= duty <= 50.5, f"{duty:.2f}% at dtrim {state['dtrim']}")
    nearest = min(range(64), key=lambda code: abs(plant.duty(code) - plant.p["duty_null"]))
    harness.check("duty trim on the nearest code", state["dtrim"] == nearest, f"dtrim {state['dtrim']}, nearest {nearest}")
    return state


# each corner at /6, /7 and /8

@cocotb.test()
async def tt_div6(dut):
    await calibrate(dut, "tt_div6", "tt", 6)


@cocotb.test()
async def tt_div7(dut):
    await calibrate(dut, "tt_div7", "tt", 7, duty_offset=-1.1)


@cocotb.test()
async def tt_div8(dut):
    await calibrate(dut, "tt_div8", "tt", 8, duty_offset=0.6)


@cocotb.test()
async def ss_hot_div6(dut):
    await calibrate(dut, "ss_hot_div6", "ss_hot", 6, duty_offset=1.4)


@cocotb.test()
async def ss_hot_div7(dut):
    await calibrate(dut, "ss_hot_div7", "ss_hot", 7, duty_offset=-0.3)


@cocotb.test()
async def ss_hot_div8_kvco157(dut):
    await calibrate(dut, "ss_hot_div8_kvco157", "ss_hot", 8, duty_offset=2.2, gtrim_near=(22, 30))


@cocotb.test()
async def ff_cold_div6_below_slowest_mid(dut):
    await calibrate(dut, "ff_cold_div6_below_slowest_mid", "ff_cold", 6, duty_offset=-2.0, expect_band=31)


@cocotb.test()
async def ff_cold_div7(dut):
    await calibrate(dut, "ff_cold_div7", "ff_cold", 7, duty_offset=0.9)


@cocotb.test()
async def ff_cold_div8_kvco445(dut):
    await calibrate(dut, "ff_cold_div8_kvco445", "ff_cold", 8, duty_offset=-0.7, gtrim_near=(1, 9))


# band placement

@cocotb.test()
async def band_edge_overlapping(dut):
    parameters = corner_parameters("tt")
    scale = 800e6 / parameters["f_low"][9]
    await calibrate(dut, "band_edge_overlapping", "tt", 8, scale=scale)


@cocotb.test()
async def band_edge(dut):
    # bands as wide as at tt that overlap by 5%, the least that the band plan allows (row
    # band_overlap), with the target 0.2% under band 8, where the search ends, so that the window
    # ends must take band 9. An overlap of 1% put the target at the top of band 9, where the ring's
    # gain (about 100 MHz/V) lies under the gain trim's range and cal_error (gain) is the right outcome.
    width, overlap = 0.23, 0.05
    step = (1 + width) / (1 + overlap)
    low = [800e6 * 1.002 * step ** (8 - band) for band in range(32)]
    parameters = corner_parameters("tt", f_low=low, f_high=[f * (1 + width) for f in low])
    await calibrate_with(dut, "band_edge", parameters, 8, expect_band=9)


@cocotb.test()
async def band_edge_narrow_overlap(dut):
    # the earlier form of band_edge: bands as wide as at tt that overlap by only 1%, with the
    # target 0.2% under band 8, so that the window ends must take band 9
    width, overlap = 0.23, 0.01
    step = (1 + width) / (1 + overlap)
    low = [800e6 * 1.002 * step ** (8 - band) for band in range(32)]
    parameters = corner_parameters("tt", f_low=low, f_high=[f * (1 + width) for f in low])
    await calibrate_with(dut, "band_edge_narrow_overlap", parameters, 8, expect_band=9)


@cocotb.test()
async def band_0(dut):
    parameters = corner_parameters("tt")
    scale = 800e6 / mid_frequency(parameters, 0)
    await calibrate(dut, "band_0", "tt", 8, scale=scale, expect_band=0)


@cocotb.test()
async def band_31(dut):
    # the search ends on the band that holds the target in the lower part of its window, so
    # band 31 is the answer for a target a quarter of the way up its span, not at its middle,
    # where bands 28 to 30 hold it lower
    parameters = corner_parameters("tt")
    scale = 600e6 / quarter_frequency(parameters, 31)
    await calibrate(dut, "band_31", "tt", 6, scale=scale, expect_band=31)


def band_31_above_target():
    # mismatch has raised the ring's fixed tail current, which alone sets the low end of band 31
    # at ff_cold, so that band 31 runs 3% above 600 MHz at vlo at itrim 16. The ramp is the
    # ff_cold bias filter's.
    parameters = corner_parameters("ff_cold", duty_offset=-2.0, itrim_ramp=2.08e-6)
    parameters["itrim_offset"] = (1.03 * 600e6 / parameters["f_low"][31] - 1) / parameters["itrim_step"]
    return parameters


@cocotb.test()
async def ff_cold_div6_band_31_above_target(dut):
    await calibrate_with(dut, "ff_cold_div6_band_31_above_target", band_31_above_target(), 6, expect_band=31,
                         itrim_under=16)


@cocotb.test()
async def relock_keeps_searched_itrim(dut):
    kick = 30e-6
    parameters = dict(band_31_above_target(), kicks=[kick])
    harness = Harness(dut, "relock_keeps_searched_itrim", parameters)
    await harness.start()
    await harness.set_ratio(6)
    await harness.run_until_locked(kick - harness.now())
    first = await harness.status()
    await harness.run_until(kick + 0.01e-6)
    harness.check("loss seen", await harness.run_until_unlocked(3e-6), f"unlocks at {harness.unlock_times}")
    await harness.run_until_locked(LOCK_BUDGET)
    elapsed = harness.check_lock_time(kick)
    await harness.run_for(SETTLE_AFTER_LOCK)
    after = await check_calibration(harness, 6, expect_band=31)
    harness.check("itrim kept", first["itrim"] < 16 and after["itrim"] == first["itrim"],
                  f"itrim {first['itrim']} to {after['itrim']}")
    harness.check("relock without a new search", not harness.searched_since(kick), "")
    harness.finish(relock_us=None if elapsed is None else round(elapsed * 1e6, 3), **after)


# failures that must set cal_error

@cocotb.test()
async def unreachable_target(dut):
    # band 0 is 16% short at vhi, so itrim steps up to 30 before the band error, about 5 us a code
    harness = Harness(dut, "unreachable_target", corner_parameters("ss_hot", 0.8))
    await harness.start()
    await harness.run_for(90e-6)
    state = await harness.status()
    harness.check("cal_error (band) set", state["cal_error"] and state["error_band"], state)
    harness.check("lock never set", not harness.lock_times, f"locks at {harness.lock_times}")
    harness.finish(failed_us=harness.failed_at(), **state)


@cocotb.test()
async def band_31_past_itrim_range(dut):
    # band 31's low end at 2.2 times 600 MHz at ff_cold: itrim 1 takes 51% off at vlo, which
    # leaves it 8% above
    parameters = corner_parameters("ff_cold")
    scale = 2.2 * 600e6 / parameters["f_low"][31]
    harness = Harness(dut, "band_31_past_itrim_range", corner_parameters("ff_cold", scale, itrim_ramp=2.08e-6))
    await harness.start()
    await harness.set_ratio(6)
    await harness.run_for(90e-6)
    state = await harness.status()
    harness.check("cal_error (band) set", state["cal_error"] and state["error_band"], state)
    harness.check("itrim at its low end", state["itrim"] == 1 and state["band"] == 31, f"itrim {state['itrim']}")
    harness.check("lock never set", not harness.lock_times, f"locks at {harness.lock_times}")
    harness.finish(failed_us=harness.failed_at(), **state)


@cocotb.test()
async def duty_at_rail(dut):
    harness = Harness(dut, "duty_at_rail", corner_parameters("tt", duty_offset=4.0))
    await harness.start()
    await harness.run_for(30e-6)
    state = await harness.status()
    harness.check("cal_error (duty) set", state["cal_error"] and state["error_duty"], state)
    harness.check("lock never set", not harness.lock_times, f"locks at {harness.lock_times}")
    harness.finish(failed_us=harness.failed_at(), **state)


@cocotb.test()
async def gain_past_range(dut):
    # the ff_cold bands with 2.2 times their span: D128 lies above the table's first edge
    parameters = corner_parameters("ff_cold")
    parameters["f_high"] = [low + 2.2 * (high - low) for low, high in zip(parameters["f_low"], parameters["f_high"])]
    harness = Harness(dut, "gain_past_range", parameters)
    await harness.start()
    await harness.run_for(30e-6)
    state = await harness.status()
    harness.check("cal_error (gain) set", state["cal_error"] and state["error_gain"] and state["gtrim"] == 0, state)
    harness.check("lock never set", not harness.lock_times, f"locks at {harness.lock_times}")
    harness.finish(failed_us=harness.failed_at(), **state)


# tracking and relock

@cocotb.test()
async def drift_after_lock(dut):
    harness = Harness(dut, "drift_after_lock", corner_parameters("tt", drift=[(25e-6, 0.0), (85e-6, -0.12)]))
    await harness.start()
    await harness.run_until_locked(LOCK_BUDGET + 5e-6)
    harness.check_lock_time(harness.reset_time)
    before = await harness.status()
    await harness.run_until(95e-6)
    after = await harness.status()
    harness.check("itrim stepped up", after["itrim"] > before["itrim"], f"itrim {before['itrim']} to {after['itrim']}")
    harness.check("band held", after["band"] == before["band"], f"band {before['band']} to {after['band']}")
    harness.check("lock kept", after["locked"] and len(harness.unlock_times) == 0 and after["lol_count"] == 0,
                  f"losses {after['lol_count']}, unlocks at {harness.unlock_times}")
    harness.check("vctrl back inside the window", 0.5 <= harness.plant.vctrl <= 1.3, f"{harness.plant.vctrl:.3f} V")
    harness.finish(itrim_before=before["itrim"], **after)


@cocotb.test()
async def relock_after_drift(dut):
    # a drift of 14% takes vctrl past vhi from a lock point in the lower part of the window, so that
    # itrim has moved before the kick
    parameters = corner_parameters("tt", drift=[(25e-6, 0.0), (75e-6, -0.14)], kicks=[85e-6])
    harness = Harness(dut, "relock_after_drift", parameters)
    await harness.start()
    await harness.run_until_locked(LOCK_BUDGET + 5e-6)
    first = await harness.status()
    await harness.run_until(84e-6)
    moved = await harness.status()
    harness.check("itrim moved before the loss", moved["itrim"] != first["itrim"], f"itrim {first['itrim']} to {moved['itrim']}")
    await harness.run_until(85.01e-6)
    harness.check("loss seen", await harness.run_until_unlocked(3e-6), f"unlocks at {harness.unlock_times}")
    await harness.run_until_locked(LOCK_BUDGET)
    elapsed = harness.check_lock_time(85e-6)
    await harness.run_for(SETTLE_AFTER_LOCK)
    after = await check_calibration(harness, 8)
    harness.check("one loss counted", after["lol_count"] == 1 and after["lol_sticky"], f"losses {after['lol_count']}")
    harness.check("stored band or its neighbour, itrim kept",
                  abs(after["band"] - first["band"]) <= 1 and after["itrim"] == moved["itrim"],
                  f"band {first['band']} to {after['band']}, itrim {moved['itrim']} to {after['itrim']}")
    harness.check("relock without a new search", not harness.searched_since(85e-6), "")
    harness.check("ptrim redone", after["ptrim"] != first["ptrim"], f"ptrim {first['ptrim']} to {after['ptrim']}")
    harness.finish(**after)


@cocotb.test()
async def kick_during_duty_trim(dut):
    # the loop is knocked out half way through the duty trim: a window counted during the trim must
    # catch it, and the attempt fails and relocks on the stored band without a loss of lock counted
    kick = 13.5e-6
    harness = Harness(dut, "kick_during_duty_trim", corner_parameters("tt", kicks=[kick]))
    await harness.start()
    await harness.run_until_locked(kick + LOCK_BUDGET)
    harness.check("no lock before the kick is caught", all(t > kick + 1e-6 for t in harness.lock_times),
                  f"locks at {harness.lock_times}")
    elapsed = harness.check_lock_time(kick)
    await harness.run_for(SETTLE_AFTER_LOCK)
    state = await check_calibration(harness, 8)
    harness.check("a failed attempt, not a loss", state["lock_count"] == 1 and state["lol_count"] == 0,
                  f"locks {state['lock_count']} losses {state['lol_count']}")
    harness.check("relock without a new search", not harness.searched_since(kick), "")
    harness.finish(relock_us=None if elapsed is None else round(elapsed * 1e6, 3), **state)


@cocotb.test()
async def drift_past_itrim_range(dut):
    # a narrow itrim of 1% a code, so that a drift of +50% runs it to its end at a rate it can follow
    parameters = corner_parameters("tt", itrim_step=0.01, drift=[(25e-6, 0.0), (350e-6, 0.50)])
    harness = Harness(dut, "drift_past_itrim_range", parameters)
    await harness.start()
    await harness.run_until_locked(LOCK_BUDGET + 5e-6)
    first = await harness.status()
    await harness.run_until(380e-6)
    after = await harness.status()
    harness.check("loss counted", after["lol_count"] >= 1, f"losses {after['lol_count']}")
    harness.check("locked again, no error", after["locked"] and not after["cal_error"], after)
    harness.check("itrim inside its range", 0 < after["itrim"] < 31, f"itrim {after['itrim']}")
    harness.check("band moved", after["band"] != first["band"], f"band {first['band']} to {after['band']}")
    harness.finish(**after)


@cocotb.test()
async def ratio_write_while_locked(dut):
    harness = Harness(dut, "ratio_write_while_locked", corner_parameters("tt"))
    await harness.start()
    await harness.run_until_locked(LOCK_BUDGET + 5e-6)
    harness.check_lock_time(harness.reset_time)
    await harness.run_for(2e-6)
    written = harness.now()
    await harness.set_ratio(7)
    await Timer(100, unit="ns")
    harness.check("lock cleared at once", not harness.locked, "")
    await harness.run_until_locked(LOCK_BUDGET + 5e-6)
    elapsed = harness.check_lock_time(written)
    await harness.run_for(SETTLE_AFTER_LOCK)
    state = await check_calibration(harness, 7)
    harness.check("restart, not a loss", state["lock_count"] == 2 and state["lol_count"] == 0,
                  f"locks {state['lock_count']} losses {state['lol_count']}")
    harness.finish(relock_us=None if elapsed is None else round(elapsed * 1e6, 3), **state)


@cocotb.test()
async def refclk_late(dut):
    harness = Harness(dut, "refclk_late", corner_parameters("tt"))
    await harness.start(bias_ready_at=1e-6, refclk_at=4e-6)
    await Timer(3000, unit="ns")
    outputs = ["band", "gtrim", "dtrim", "ptrim", "itrim", "ratio", "park", "ring_en", "read_data"]
    unknown = [name for name in outputs if not getattr(dut, name).value.is_resolvable]
    harness.check("outputs known before refclk", not unknown, unknown)
    await harness.run_until_locked(LOCK_BUDGET + 10e-6)
    elapsed = harness.check_lock_time(4e-6)
    await harness.run_for(SETTLE_AFTER_LOCK)
    state = await check_calibration(harness, 8)
    harness.finish(lock_from_refclk_us=None if elapsed is None else round(elapsed * 1e6, 3), **state)


@cocotb.test()
async def divclk_at_315_mhz(dut):
    # band 0 held by override at ff_cold, 1.25 times faster, /6: divclk reaches 315 MHz at vhi
    harness = Harness(dut, "divclk_at_315_mhz", corner_parameters("ff_cold", 1.25))
    await harness.start()
    await harness.write(CTRL, 0b0011_0001)
    await harness.write(BAND, (16 << 24) | (16 << 16))
    await harness.run_until(9e-6)
    plant = harness.plant
    for name, vctrl in (("freq_low", 0.5), ("freq_high", 1.3)):
        expected = 16 * 128 * plant.ring_frequency(0, vctrl) / 6 / plant_model.REFERENCE
        value = int(getattr(dut, name).value.to_signed())
        harness.check(f"{name} at {expected / 2048 * 100:.0f} MHz", abs(value / expected - 1) < 0.005,
                      f"{value} against {expected:.1f}")
    harness.finish()

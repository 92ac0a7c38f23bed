# ------------------------------------------------------------------------------
# cases.py  self-checking cases of orplex_ctrl closed around the model
# ------------------------------------------------------------------------------
import cocotb

from orplex import cosim, model, tuning
from orplex.cosim import CTRL, NDIV, STATUS, BAND, TABLE_INDEX, TABLE_DATA

OFF, BIAS, SEARCH, ACQUIRE, LOCKED, FAIL, LOST = range(7)

COLD_LIMIT = 15e-6         # the specification's cold-start lock time
HOLD_CYCLES = 200          # lock kept this long with no slip after it is first set
RELOCK_LIMIT = 60e-6
FREQUENCY_BOUND = 0.25     # relock excursion allowed, as a share of the target

RESULTS = []


# ==============================================================================
# Case plumbing
# ==============================================================================
def fits():
    return {corner: model.Fit.load(path) for corner, path in cosim.settings()["fits"].items()}


def record(name, run, failures, detail):
    RESULTS.append({"name": name, "run": run, "passed": not failures,
                    "detail": "; ".join(failures) if failures else detail})
    cosim.write_result({"cases": RESULTS})


async def case(name, run, body):
    """Run one case; an exception inside it is its failure, never the end of the bench."""
    try:
        failures, detail = await body()
    except Exception as error:  # noqa: BLE001
        failures, detail = [f"raised {type(error).__name__}: {error}"], ""
    record(name, run, failures, detail)


async def start(dut, fit, n=12, relock=1, scale=1.0):
    harness = cosim.Harness(dut, fit)
    harness.loop.scale = scale
    await harness.reset()
    if not relock:
        await harness.write(CTRL, 0x01)
    if n != 12:
        await harness.write(NDIV, n - 8)
    return harness


async def run_until(harness, condition, limit):
    """Run until condition(outputs) holds; False when it never does within `limit` periods."""
    for _ in range(limit):
        if condition(await harness.step()):
            return True
    return False


def cycles(seconds, fit):
    return int(round(seconds * fit.reference))


def longest_lock(history, start=0):
    return cosim.longest_run([sample.lock for sample in history[start:]])


def rule_band(fit, n, scale=1.0):
    return tuning.search_band(lambda band: tuning.search_count(scale * fit.frequency(band, fit.vmid), n))


def search_check(harness, fit, n, scale=1.0):
    """The last search must apply the search rule to its own counts, and each count, the pair
    window's included, must lie within one of the model's fb rate at vmid."""
    if not harness.searches or not harness.chosen:
        return ["no search handed a band to ACQUIRE"]
    last = len(harness.searches) - 1
    counts = dict(harness.searches[-1])
    pairs = {lower: count for search, lower, count in harness.pairs if search == last}
    failures = []

    def rate(band):
        return scale * fit.frequency(band, fit.vmid) / (n * fit.reference)

    for band, count in counts.items():
        exact = rate(band) * tuning.COUNT_CYCLES
        if abs(count - exact) > 1:
            failures.append(f"band {band} counted {count} against {exact:.2f}")
    for lower, count in pairs.items():
        exact = tuning.PAIR_LOWER * rate(lower) + tuning.PAIR_UPPER * rate(lower + 1)
        if abs(count - exact) > 1:
            failures.append(f"pair of bands {lower} and {lower + 1} counted {count} against {exact:.2f}")
    try:
        expected = tuning.search_band(counts.__getitem__, pair=pairs.__getitem__)
    except KeyError as error:
        return failures + [f"the search rule needs a count the search did not take ({error})"]
    if harness.chosen[-1] != expected:
        failures.append(f"search chose band {harness.chosen[-1]} from counts {counts} and pair window "
                        f"{pairs}, the rule gives {expected}")
    return failures


def fb_count(harness, first_cycle):
    """fb edges between the rising edges of first_cycle and of the present cycle."""
    return cosim.edges_between(harness.fb_edges, harness.seconds(first_cycle), harness.seconds(harness.cycle))


async def hold_check(harness, failures, label="lock"):
    """Lock must stay set for HOLD_CYCLES with exactly one fb edge a reference cycle."""
    first = harness.cycle
    await harness.run(HOLD_CYCLES)
    dropped = [sample for sample in harness.history[-HOLD_CYCLES:] if not sample.lock]
    counted = fb_count(harness, first)
    if dropped:
        failures.append(f"{label} dropped within {HOLD_CYCLES} cycles")
    if abs(counted - HOLD_CYCLES) > 1:
        failures.append(f"{counted} fb edges in {HOLD_CYCLES} reference cycles")
    return counted


# ==============================================================================
# Cold start at every N and parameter set
# ==============================================================================
@cocotb.test()
async def cold_starts(dut):
    for corner, fit in fits().items():
        for n in range(8, 13):
            async def body(fit=fit, n=n):
                failures = []
                harness = await start(dut, fit, n)
                seconds = await harness.run_to_lock(cosim.LOCK_LIMIT)
                if seconds is None:
                    return [f"no lock within {cosim.LOCK_LIMIT * 1e6:.0f} us, ended in {harness.state_name()}"], ""
                if seconds > COLD_LIMIT:
                    failures.append(f"lock after {seconds * 1e6:.2f} us")
                failures += search_check(harness, fit, n)
                if harness.outputs["p"] != n - 8:
                    failures.append(f"p {harness.outputs['p']}")
                await hold_check(harness, failures)
                return failures, (f"lock {seconds * 1e6:.2f} us in band {harness.outputs['band']}, "
                                  f"vctrl {harness.loop.vctrl:.3f} V")
            await case(f"cold_start_n{n}", corner, body)


# ==============================================================================
# Ring speed swept across a band edge
# ==============================================================================
@cocotb.test()
async def band_edge_sweep(dut):
    fit = fits()["ss"]
    n = 12

    async def body():
        # 1 % steps from 0.90 to 1.10 of the fit, each a cold start that must lock and hold
        failures, bands, slowest = [], set(), 0.0
        for step in range(-10, 11):
            speed = 1 + 0.01 * step
            harness = await start(dut, fit, n, scale=speed)
            seconds = await harness.run_to_lock(cosim.LOCK_LIMIT)
            if seconds is None:
                failures.append(f"speed {speed:.2f} gave no lock, ended in {harness.state_name()}")
                continue
            problems = search_check(harness, fit, n, speed)
            await hold_check(harness, problems)
            if seconds > COLD_LIMIT:
                problems.append(f"lock after {seconds * 1e6:.2f} us")
            failures += [f"speed {speed:.2f}: {problem}" for problem in problems]
            bands.add(harness.outputs["band"])
            slowest = max(slowest, seconds)
        return failures, (f"21 speeds from 0.90 to 1.10 locked in bands {sorted(bands)}, "
                          f"slowest lock {slowest * 1e6:.2f} us")

    await case("band_edge_sweep", "ss", body)


# ==============================================================================
# Calibrations that cannot succeed
# ==============================================================================
@cocotb.test()
async def cannot_lock(dut):
    fit = fits()["tt"]
    target = 12 * fit.reference
    slow = 0.8 * target / fit.frequency(7, fit.vdd)
    fast = 1.2 * target / fit.frequency(0, 0.0)
    for name, scale in (("cannot_lock_slow", slow), ("cannot_lock_fast", fast)):
        async def body(scale=scale):
            harness = await start(dut, fit, scale=scale)
            failed = await run_until(harness, lambda out: out["state"] == FAIL, cycles(60e-6, fit))
            failures = []
            if not failed:
                failures.append(f"no FAIL within 60 us, ended in {harness.state_name()}")
            else:
                await harness.run(40)
                if not harness.outputs["cal_fail"]:
                    failures.append("cal_fail not set in FAIL")
                # FAIL must retry from BIAS by itself
                if not await run_until(harness, lambda out: out["state"] == BIAS, cycles(12e-6, fit)):
                    failures.append("no retry from FAIL within 12 us")
                elif not harness.outputs["cal_fail"]:
                    failures.append("cal_fail cleared by the retry")
            if any(sample.lock for sample in harness.history):
                failures.append("lock was raised")
            return failures, f"FAIL after {harness.seconds(harness.cycle) * 1e6:.1f} us, scale {scale:.3f}"
        await case(name, "tt", body)


# ==============================================================================
# Fastest band at the rail just short of the target
# ==============================================================================
@cocotb.test()
async def rail_short(dut):
    fit = fits()["tt"]
    target = 12 * fit.reference
    for label, short in (("1p0", 0.01), ("2p5", 0.025), ("5p0", 0.05)):
        async def body(short=short):
            scale = target * (1 - short) / fit.frequency(7, fit.vdd)
            harness = await start(dut, fit, scale=scale)
            await harness.run(cycles(80e-6, fit))
            history = harness.history
            # a slip of two counts takes 2 / short reference cycles, and relock takes 256 more
            bound = int(4 * 2 / short)
            held = longest_lock(history)
            failures = []
            if not any(sample.lol or sample.cal_fail for sample in history):
                failures.append("neither lol nor cal_fail was set")
            if held > bound:
                failures.append(f"lock held {held} cycles (bound {bound})")
            if harness.outputs["lock"] and not harness.outputs["lol"] and not harness.outputs["cal_fail"]:
                failures.append("ended locked with no lol")
            locked = sum(sample.lock for sample in history) / len(history)
            return failures, (f"longest lock {held} cycles, lock {100 * locked:.0f}% of 80 us, "
                              f"ended in {harness.state_name()}")
        await case(f"rail_short_{label}", "tt", body)


# ==============================================================================
# Search misled into a band that cannot reach the target
# ==============================================================================
def misleading_speeds(fit, n):
    """First pair of ring speeds, fast in 5 % steps and slow in 1 % steps, at which the band the
    search picks at the fast speed runs short at its rail at the slow speed, while a band at most
    two steps above reaches the target inside the window."""
    target = n * fit.reference

    def reaches(band, slow):
        return slow * fit.frequency(band, 0.0) <= target <= slow * fit.frequency(band, fit.vdd)

    for fast_step in range(1, 21):
        fast = round(1 + 0.05 * fast_step, 2)
        # Every band picked within 3 % of the speed must fit, because a count can land one off the rule's own.
        bands = {rule_band(fit, n, fast * spread) for spread in (0.97, 1.0, 1.03)}
        for slow_step in range(1, 51):
            slow = round(1 - 0.01 * slow_step, 2)
            if any(slow * fit.frequency(band, fit.vdd) >= target for band in bands):
                continue
            if all(any(reaches(upper, slow) for upper in range(band + 1, min(band + 2, 7) + 1))
                   for band in bands):
                return fast, slow
            break
    return None


@cocotb.test()
async def acquire_move(dut):
    fit = fits()["tt"]
    speeds = misleading_speeds(fit, 12)

    async def body():
        # the ring runs fast through BIAS and the search, then slow from ACQUIRE on
        if speeds is None:
            return ["no pair of ring speeds (fast up to 2, slow down to 0.5) leads the search to a band "
                    "that falls short"], ""
        fast, slow = speeds
        failures = []
        harness = await start(dut, fit, scale=fast)
        if not await run_until(harness, lambda out: out["state"] == ACQUIRE, 400):
            return [f"no ACQUIRE, ended in {harness.state_name()}"], ""
        harness.loop.scale = slow
        chosen = harness.outputs["band"]
        failures += search_check(harness, fit, 12, fast)
        entry = harness.cycle
        if not await run_until(harness, lambda out: out["lock"], cycles(40e-6, fit)):
            return failures + [f"no lock, ended in {harness.state_name()} in band {harness.outputs['band']}"], ""
        band = harness.outputs["band"]
        if not chosen < band <= chosen + 2:
            failures.append(f"locked in band {band} from band {chosen}")
        await hold_check(harness, failures)
        return failures, (f"ring {100 * (fast - 1):.0f}% fast in the search and {100 * (1 - slow):.0f}% slow "
                          f"after it, band {chosen} moved to {band}, "
                          f"lock {harness.seconds(harness.cycle - entry) * 1e6:.2f} us after ACQUIRE began, "
                          f"vctrl {harness.loop.vctrl:.3f} V")

    await case("acquire_band_move", "tt", body)


# ==============================================================================
# Locked loop drifting until it is pinned at the rail just off frequency
# ==============================================================================
@cocotb.test()
async def pinned(dut):
    fit = fits()["tt"]
    n = 12
    target = n * fit.reference
    for label, short in (("0p1", 0.001), ("0p5", 0.005)):
        async def body(short=short):
            failures = []
            harness = await start(dut, fit, n)
            if await harness.run_to_lock(cosim.LOCK_LIMIT) is None:
                return ["no first lock"], ""
            band = harness.outputs["band"]

            # the tuning drifts down over 20 us until the band's rail runs short of the target
            final = target * (1 - short) / fit.frequency(band, fit.vdd)
            ramp = cycles(20e-6, fit)
            for index in range(ramp):
                harness.loop.scale = 1 + (final - 1) * (index + 1) / ramp
                await harness.step()
            begin = len(harness.history)
            moved = await run_until(harness, lambda out: out["band"] != band or out["state"] in (BIAS, SEARCH),
                                    cycles(250e-6, fit))
            locked_in_band = sum(sample.lock for sample in harness.history[begin:])
            if not moved:
                failures.append(f"band {band} kept for 250 us, locked {locked_in_band} cycles of it")
                return failures, ""
            left = harness.seconds(len(harness.history) - begin)
            if not await run_until(harness, lambda out: out["lock"], cycles(RELOCK_LIMIT, fit)):
                failures.append(f"no relock after leaving band {band}")
            else:
                await hold_check(harness, failures)
            return failures, (f"left band {band} after {left * 1e6:.1f} us, for band "
                              f"{harness.outputs['band']}, locked {locked_in_band} cycles in band {band}")
        await case(f"pinned_{label}", "tt", body)


# ==============================================================================
# One swallowed fb edge a microsecond
# ==============================================================================
@cocotb.test()
async def slipping(dut):
    fit = fits()["tt"]

    async def body():
        failures = []
        harness = await start(dut, fit)
        if await harness.run_to_lock(cosim.LOCK_LIMIT) is None:
            return ["no first lock"], ""
        begin = len(harness.history)
        period = cycles(1e-6, fit)
        first_lol = None
        for index in range(cycles(40e-6, fit)):
            if index % period == 0:
                harness.loop.drop_fb = 1
            out = await harness.step()
            if first_lol is None and not harness.history[-2].lol and out["lol"]:
                first_lol = index
        held = longest_lock(harness.history, start=begin)
        if first_lol is None:
            failures.append("lol never set")
        elif first_lol > 3 * period:
            failures.append(f"lol after {first_lol} cycles")
        if held > 3 * period:
            failures.append(f"lock held {held} cycles while slipping")
        recovered = await run_until(harness, lambda out: out["lock"], cycles(RELOCK_LIMIT, fit))
        if not recovered:
            failures.append("no relock once the slips stopped")
        else:
            await hold_check(harness, failures)
        return failures, (f"lol {first_lol} cycles after the first slip, longest lock {held} cycles while "
                          f"slipping, relocked in band {harness.outputs['band']}")

    await case("slip_1_per_us", "tt", body)


# ==============================================================================
# NDIV written in every state under both auto_relock values
# ==============================================================================
@cocotb.test()
async def ndiv_writes(dut):
    fit = fits()["tt"]
    new_n = 10
    slow = 0.8 * 12 * fit.reference / fit.frequency(7, fit.vdd)
    states = ["OFF", "BIAS", "SEARCH", "ACQUIRE", "LOCKED", "FAIL"]
    for relock in (1, 0):
        for name in states + ([] if relock else ["LOST"]):
            async def body(name=name, relock=relock):
                failures = []
                scale = slow if name == "FAIL" else 1.0
                harness = await start(dut, fit, relock=relock, scale=scale)
                control = 0x01 | relock << 1
                wanted = cosim.STATES.index(name)

                # bring the sequencer to the state, a few cycles into it
                if name == "OFF":
                    await harness.write(CTRL, control & ~0x01)
                    reached = await run_until(harness, lambda out: out["state"] == OFF, 4)
                elif name == "LOST":
                    reached = await run_until(harness, lambda out: out["lock"], cycles(30e-6, fit))
                    if reached:
                        harness.loop.drop_fb = 3
                        reached = await run_until(harness, lambda out: out["state"] == LOST, 400)
                else:
                    reached = await run_until(harness, lambda out: out["state"] == wanted, cycles(40e-6, fit))
                if not reached:
                    return [f"{name} not reached, ended in {harness.state_name()}"], ""
                await harness.run(5)
                if harness.outputs["state"] != wanted:
                    return [f"left {name} before the write"], ""
                if name == "FAIL":
                    harness.loop.scale = 1.0

                await harness.write(NDIV, new_n - 8)
                await harness.run(2)
                if name == "OFF":
                    if harness.outputs["state"] != OFF:
                        failures.append("NDIV write left OFF")
                    await harness.write(CTRL, control)
                    await harness.run(2)
                if harness.outputs["state"] != BIAS:
                    failures.append(f"{harness.state_name()} after the write, BIAS expected")
                locked = await run_until(harness, lambda out: out["lock"], cycles(20e-6, fit))
                if not locked:
                    failures.append(f"no lock at N = {new_n} within 20 us, ended in {harness.state_name()}")
                else:
                    if harness.outputs["p"] != new_n - 8:
                        failures.append(f"p {harness.outputs['p']}")
                    await hold_check(harness, failures)
                if name == "FAIL" and not harness.outputs["cal_fail"]:
                    failures.append("cal_fail not kept")
                return failures, f"restart at BIAS and lock at N = {new_n} in band {harness.outputs['band']}"
            await case(f"ndiv_in_{name.lower()}_relock{relock}", "tt", body)


# ==============================================================================
# First search disturbed, clean retry
# ==============================================================================
@cocotb.test()
async def disturbed_search(dut):
    fit = fits()["tt"]

    async def body():
        failures = []
        harness = await start(dut, fit)

        # no fb edge reaches the logic from the first search until FAIL
        await run_until(harness, lambda out: out["state"] == SEARCH, 200)
        harness.loop.drop_fb = 10 ** 9
        failed = await run_until(harness, lambda out: out["state"] == FAIL, cycles(40e-6, fit))
        harness.loop.drop_fb = 0
        if not failed:
            return [f"no FAIL while disturbed, ended in {harness.state_name()}"], ""
        if not await run_until(harness, lambda out: out["state"] == BIAS, cycles(12e-6, fit)):
            return ["no retry from FAIL"], ""
        retry = harness.cycle
        if not await run_until(harness, lambda out: out["lock"], cycles(COLD_LIMIT, fit)):
            return [f"no lock within 15 us of the retry, ended in {harness.state_name()}"], ""
        seconds = harness.seconds(harness.cycle - retry)
        failures += search_check(harness, fit, 12)
        if not harness.outputs["cal_fail"]:
            failures.append("cal_fail not kept")
        await hold_check(harness, failures)
        return failures, f"retry locked {seconds * 1e6:.2f} us after BIAS in band {harness.outputs['band']}"

    await case("disturbed_search_retry", "tt", body)


# ==============================================================================
# Register block
# ==============================================================================
@cocotb.test()
async def registers(dut):
    fit = fits()["tt"]

    async def reset_values():
        failures = []
        harness = await start(dut, fit)
        for address, name, expected in ((CTRL, "CTRL", 0x03), (NDIV, "NDIV", 0x04)):
            value = await harness.read(address)
            if value != expected:
                failures.append(f"{name} reads {value:#04x}, {expected:#04x} expected")
        status = await harness.read(STATUS)
        if status & 0x0F or (status >> 4) & 7 != BIAS:
            failures.append(f"STATUS reads {status:#04x} just after reset")
        defaults = cosim.table_values((cosim.RTL / "orplex_icp_table.svh").read_text())
        for (band, column), expected in defaults.items():
            await harness.write(TABLE_INDEX, band << 3 | column)
            value = await harness.read(TABLE_DATA)
            if value != expected:
                failures.append(f"table ({band}, {column}) reads {value}, {expected} expected")
        return failures, "CTRL, NDIV, STATUS and 40 table entries read their reset values"

    async def table_access():
        failures = []
        harness = await start(dut, fit)
        for band in range(8):
            for column in range(5):
                await harness.write(TABLE_INDEX, band << 3 | column)
                await harness.write(TABLE_DATA, (band + 3 * column) & 7)
        for band in range(8):
            for column in range(8):
                await harness.write(TABLE_INDEX, band << 3 | column)
                if column > 4:
                    await harness.write(TABLE_DATA, 7)
                value = await harness.read(TABLE_DATA)
                expected = (band + 3 * column) & 7 if column <= 4 else 0
                if value != expected:
                    failures.append(f"table ({band}, {column}) reads {value}, {expected} expected")
        if await harness.read(TABLE_INDEX) != (7 << 3 | 7):
            failures.append("TABLE_INDEX does not read back")

        # icp follows the table for the band in use
        locked = await run_until(harness, lambda out: out["lock"], cycles(20e-6, fit))
        band = harness.outputs["band"]
        if not locked:
            failures.append("no lock with the rewritten table")
        elif harness.outputs["icp"] != (band + 12) & 7:
            failures.append(f"icp {harness.outputs['icp']} in band {band}, table gives {(band + 12) & 7}")
        if (await harness.read(BAND)) != ((band + 12) & 7) << 4 | band:
            failures.append("BAND register does not match the outputs")
        return failures, "every entry written and read, unused columns read zero, icp follows the table"

    async def status_and_unsupported():
        failures = []
        harness = await start(dut, fit)
        await harness.write(TABLE_INDEX, 4 << 3 | 4)
        await harness.write(TABLE_DATA, 6)
        await harness.write(NDIV, 5)
        status = await harness.read(STATUS)
        if not status & 0x08:
            failures.append("N = 13 not flagged in STATUS")
        await run_until(harness, lambda out: out["state"] == SEARCH, 200)
        if harness.outputs["p"] != 5:
            failures.append(f"p {harness.outputs['p']} for N = 13")
        await harness.write(CTRL, 0x03 | 0x04 | 4 << 4)
        await run_until(harness, lambda out: out["state"] == ACQUIRE, 200)
        await harness.run(2)
        if harness.outputs["band"] != 4 or harness.outputs["icp"] != 6:
            failures.append(f"manual band 4 at N = 13 gives band {harness.outputs['band']}, "
                            f"icp {harness.outputs['icp']} (column 4 holds 6)")
        await harness.write(NDIV, 4)
        if (await harness.read(STATUS)) & 0x08:
            failures.append("unsupported flag kept at N = 12")

        # lol and cal_fail clear on a written one
        harness.loop.drop_fb = 0
        await harness.write(CTRL, 0x03)
        await run_until(harness, lambda out: out["lock"], cycles(20e-6, fit))
        harness.loop.drop_fb = 3
        await run_until(harness, lambda out: out["lol"], 400)
        if not (await harness.read(STATUS)) & 0x02:
            failures.append("lol not shown in STATUS")
        await harness.write(STATUS, 0x02)
        if (await harness.read(STATUS)) & 0x02:
            failures.append("lol not cleared by a written one")
        return failures, "unsupported N flagged and served from column 4, manual band, lol cleared"

    async def manual_band():
        failures = []
        harness = await start(dut, fit)
        band = rule_band(fit, 12)
        await harness.write(CTRL, 0x03 | 0x04 | band << 4)
        begin = len(harness.history)
        if not await run_until(harness, lambda out: out["lock"], cycles(20e-6, fit)):
            return [f"no lock in manual band {band}, ended in {harness.state_name()}"], ""
        if any(sample.state == SEARCH for sample in harness.history[begin:]):
            failures.append("a search ran with the manual band set")
        if harness.outputs["band"] != band:
            failures.append(f"locked in band {harness.outputs['band']}, manual band {band}")
        seconds = harness.seconds(len(harness.history) - begin)
        await hold_check(harness, failures)
        return failures, f"manual band {band} locked {seconds * 1e6:.2f} us after the write, no search"

    await case("register_reset_values", "tt", reset_values)
    await case("register_table_access", "tt", table_access)
    await case("register_status_manual_band", "tt", status_and_unsupported)
    await case("manual_band_lock", "tt", manual_band)


# ==============================================================================
# Relock keeps the output frequency bounded
# ==============================================================================
@cocotb.test()
async def relock_bounded(dut):
    fit = fits()["ff"]
    n = 8

    async def body():
        failures = []
        harness = await start(dut, fit, n)
        if await harness.run_to_lock(cosim.LOCK_LIMIT) is None:
            return ["no first lock"], ""
        band = harness.outputs["band"]
        harness.loop.drop_fb = 3
        if not await run_until(harness, lambda out: not out["lock"], 400):
            return ["three swallowed fb edges did not drop lock"], ""
        begin = len(harness.history)
        if not await run_until(harness, lambda out: out["lock"], cycles(RELOCK_LIMIT, fit)):
            failures.append(f"no relock, ended in {harness.state_name()}")
        low, high = cosim.excursion([sample.frequency for sample in harness.history[begin:]], n * fit.reference)
        if high > FREQUENCY_BOUND or low < -FREQUENCY_BOUND:
            failures.append(f"output frequency from {100 * low:+.1f}% to {100 * high:+.1f}% of the target")
        if harness.outputs["band"] != band:
            failures.append(f"relocked in band {harness.outputs['band']}, was {band}")
        relock = harness.seconds(len(harness.history) - begin)
        return failures, (f"relock in {relock * 1e6:.2f} us in band {band}, output "
                          f"{100 * low:+.1f}% to {100 * high:+.1f}% of the target")

    await case("relock_bounded", "ff", body)

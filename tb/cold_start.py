# ------------------------------------------------------------------------------
# cold_start.py  cold start from reset to lock, for cosim.cold_lock
# ------------------------------------------------------------------------------
import cocotb

from orplex import cosim, model


@cocotb.test()
async def cold_start(dut):
    settings = cosim.settings()
    fit = model.Fit.load(settings["fit"])
    n = int(settings["n"])
    harness = cosim.Harness(dut, fit)

    # reset leaves N = 12, so another N is written at once and restarts BIAS
    await harness.reset()
    if n != 12:
        await harness.write(cosim.NDIV, n - 8)

    seconds = await harness.run_to_lock(float(settings["limit"]))
    cosim.write_result({"lock_seconds": seconds, "state": harness.state_name(),
                        "band": harness.outputs["band"], "vctrl": harness.loop.vctrl,
                        "searches": harness.searches, "pairs": harness.pairs, "chosen": harness.chosen})

import cocotb

from harness import Dco, cold_start, run_watched


def banded(fcw, **kwargs):
    settings = dict(fcw=fcw, base=18.0, step_ps=8.0, fine_gain=0.006, ratio=14.0, coarse_ratio=150.0,
                    centre=(16, 32, 16))
    settings.update(kwargs)
    return Dco(**settings)


@cocotb.test()
async def cold_start_fcw20(dut):
    dco = banded(20)
    await cold_start(dut, dco, 20)
    history = await run_watched(dut, dco, 400)
    for e in history:
        dut._log.info("%3d st %d codes %s rate %.4f dev %+.4f err %+.4f lock %d fail %d gain %.5f ratio %.2f per %.2f",
                      e["cycle"], e["state"], e["codes"], e["rate"], e["deviation"], e["error"], e["locked"],
                      e["cal_failed"], e["gain"], e["ratio"], e["period"])

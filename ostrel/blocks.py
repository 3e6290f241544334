"""Block fits that the loop benches make again at their own corner."""
import importlib.util
from pathlib import Path

from ostrel import dco_fit
from ostrel.measure import MeasurementError
from ostrel.spice import ROOT


def _bench(name):
    spec = importlib.util.spec_from_file_location(f"ostrel_bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dco_codes_for(corner, target_hz, folder):
    """Bank codes (connected units) nearest target_hz at this corner, checked by a run of
    their own, with the fine and medium steps there."""
    dco = _bench("dco")
    if target_hz != dco.TARGETS["5g"]:
        raise ValueError(f"the dco bench searches 5 GHz, not {target_hz / 1e9:.3f} GHz")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist or ROOT / "circuits/dco.sp"
    units = dco_fit.bank_units(dco_fit.read_netlist(netlist))
    stopped, _ = dco.stopped_state(corner, units, folder)
    running, fastest, _ = dco.running_state(corner, units, stopped, folder)
    longest = min(dco.LONGEST_STEP, fastest / dco.STEPS_PER_FASTEST)
    tops, bottoms = dco.band_ends(corner, units, running, folder, fastest, longest)
    result = dco.sweeps(corner, units, running, folder, tops, bottoms, longest)["5g"]
    fine_hz, medium_hz = abs(result["fine_step"]), abs(result["medium_step"])
    coarse, medium, fine = result["code"]

    # nudge the fine code until the measured frequency is within one fine step
    for attempt in range(3):
        check = {"5g": dict(result, code=(coarse, medium, fine))}
        measured = dco.code_runs(corner, units, running, folder, f"dco_check{attempt}", check, tops, bottoms,
                                 longest)
        time, waves = measured["5g"]
        frequency = dco_fit.frequency_of(time, waves["ckv_b"], corner.vdd / 2, skip=1,
                                         count=dco.DETAIL_PERIODS)
        error = frequency - target_hz
        if abs(error) <= fine_hz:
            return dict(coarse=coarse, medium=medium, fine=fine, fine_hz=fine_hz, medium_hz=medium_hz,
                        frequency=frequency)
        # a connected unit lowers the frequency
        fine = int(min(max(fine + round(error / fine_hz), 1), dco_fit.FINE_UNITS))
    raise MeasurementError(f"no fine code within one step of {target_hz / 1e9} GHz at {corner.name}")


def tdc_step(corner, folder):
    tdc = _bench("tdc")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (step, _), _, _ = tdc.measure_line(corner, folder)
    return step

"""Block fits that the loop benches make again at their own corner."""
import importlib.util
from pathlib import Path

from ostrel import dco_fit
from ostrel.spice import ROOT


def _bench(name):
    spec = importlib.util.spec_from_file_location(f"ostrel_bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dco_codes_for(corner, target_hz, folder):
    """Bank codes nearest target_hz at this corner, with the fine and medium steps there."""
    dco = _bench("dco")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist.read_text() if corner.netlist else (ROOT / "circuits/dco.sp").read_text()
    units = dco_fit.bank_units(netlist)
    tops, bottoms = dco.band_ends(corner, units, folder)
    results = dco.sweeps(corner, units, folder, tops, bottoms, targets={"loop": target_hz})
    result = results["loop"]
    coarse, medium, fine = result["code"]
    return dict(coarse=coarse, medium=medium, fine=fine,
                fine_hz=abs(result["fine_step"]), medium_hz=abs(result["medium_step"]))


def tdc_step(corner, folder):
    tdc = _bench("tdc")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (step, _), _, _ = tdc.measure_line(corner, folder)
    return step

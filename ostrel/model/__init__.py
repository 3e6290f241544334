from ostrel.model.dco import DcoFit, FitError
from ostrel.model.loop import ALPHA, RHO
from ostrel.model.tdc import TdcError, TdcFit

__all__ = ["ALPHA", "RHO", "DcoFit", "FitError", "TdcError", "TdcFit"]

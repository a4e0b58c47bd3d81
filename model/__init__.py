"""Behavioural model of the selsar converter, fed by block figures from ngspice."""
from .die import LSB, Die, ideal_die
from .figures import FigureError

__all__ = ["LSB", "Die", "FigureError", "ideal_die"]

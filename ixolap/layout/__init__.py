# ixolap cell layout generator

from .cell import Cell, Transistor, nmos, pmos
from .devices import DeviceKey, generate

__all__ = ["Cell", "DeviceKey", "Transistor", "generate", "nmos", "pmos"]

from .errors import DescriptionError
from .units import Capacitance, Current, Length, Time, Voltage
from .description import Cell, Instance, Mos, Pin, Res, Rows, Unit

__all__ = ["DescriptionError", "Capacitance", "Current", "Length", "Time", "Voltage",
           "Cell", "Instance", "Mos", "Pin", "Res", "Rows", "Unit"]

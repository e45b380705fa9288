from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
import math
import re

from .errors import DescriptionError

PREFIXES = {
    "f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"), "u": Decimal("1e-6"),
    "m": Decimal("1e-3"), "k": Decimal("1e3"), "meg": Decimal("1e6"), "g": Decimal("1e9"),
}
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*$")


def parse_si(text, unit, field="value"):
    """Text such as '0.13u', '50f', '50fF' or '1.2' to an exact Decimal in SI.

    As in SPICE, a leading prefix letter is always a prefix, so '1f' is a femtofarad.
    """
    if isinstance(text, bool) or not isinstance(text, (str, int, float, Decimal)):
        raise DescriptionError(field, "must be text such as '50f' or a number, not %r" % (text,))
    if not isinstance(text, str):
        number = Decimal(str(text))
        if not number.is_finite():
            raise DescriptionError(field, "must be finite, not %r" % (text,))
        return number
    match = NUMBER.match(text)
    if not match:
        raise DescriptionError(field, "cannot read %r as a number with a unit" % text)
    number, suffix = match.groups()
    try:
        value = Decimal(number)
    except InvalidOperation:
        raise DescriptionError(field, "cannot read %r" % text) from None
    lower = suffix.lower()

    # prefix, then the unit symbol if any
    scale = Decimal(1)
    for prefix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.startswith(prefix):
            scale = PREFIXES[prefix]
            lower = lower[len(prefix):]
            break
    if lower and lower != unit.lower():
        raise DescriptionError(field, "unit of %r is not %s" % (text, unit))
    return value * scale


@dataclass(frozen=True, order=True)
class Length:
    """A layout length in integer nanometres."""
    nm: int

    def __post_init__(self):
        if isinstance(self.nm, bool) or not isinstance(self.nm, int):
            raise DescriptionError("length", "must be a whole number of nanometres, not %r" % (self.nm,))

    @classmethod
    def parse(cls, text, field="length", grid=5):
        """From text ('0.13u', '130n') or a number given with its unit prefix via text only."""
        if isinstance(text, Length):
            length = text
        else:
            if not isinstance(text, str):
                raise DescriptionError(field, "give a length as text with its unit, such as '0.13u', not %r" % (text,))
            metres = parse_si(text, "m", field)
            nm = metres / Decimal("1e-9")
            if nm != nm.to_integral_value():
                raise DescriptionError(field, "%r is not a whole number of nanometres" % text)
            length = cls(int(nm))
        if length.nm % grid:
            raise DescriptionError(field, "%s is off the %d nm grid" % (length, grid))
        return length

    @classmethod
    def um(cls, value):
        return cls.parse("%su" % Decimal(str(value)))

    @property
    def microns(self):
        return self.nm / 1000.0

    def spice(self):
        return "%su" % format(Decimal(self.nm).scaleb(-3).normalize(), "f")

    def __add__(self, other):
        return Length(self.nm + other.nm)

    def __sub__(self, other):
        return Length(self.nm - other.nm)

    def __mul__(self, factor):
        if not isinstance(factor, int):
            raise TypeError("a length scales by a whole number only")
        return Length(self.nm * factor)

    __rmul__ = __mul__

    def __str__(self):
        return "%gu" % (self.nm / 1000.0)


@dataclass(frozen=True)
class Quantity:
    value: float
    unit = ""

    def __post_init__(self):
        if isinstance(self.value, bool) or not isinstance(self.value, (int, float)) or not math.isfinite(self.value):
            raise DescriptionError(type(self).__name__.lower(), "must be a finite number, not %r" % (self.value,))

    @classmethod
    def parse(cls, text, field=None, positive=False):
        field = field or cls.__name__.lower()
        value = float(parse_si(text, cls.unit, field))
        if not math.isfinite(value):
            raise DescriptionError(field, "must be finite, not %r" % (text,))
        if positive and value <= 0:
            raise DescriptionError(field, "must be positive, not %r" % (text,))
        return cls(value)

    def __str__(self):
        return "%g%s" % (self.value, self.unit)


class Capacitance(Quantity):
    unit = "F"


class Time(Quantity):
    unit = "s"


class Current(Quantity):
    unit = "A"


class Voltage(Quantity):
    unit = "V"

from .description import Mos

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
L_MIN = "0.13u"


def _size(size):
    """(w per finger, fingers) from '1u' or ('2u', 3)."""
    return (size, 1) if isinstance(size, str) else size


def nmos(name, d, g, s, size, l=L_MIN, b="vss"):
    w, fingers = _size(size)
    return Mos(name, NMOS, w, l, fingers, d, g, s, b)


def pmos(name, d, g, s, size, l=L_MIN, b="vdd"):
    w, fingers = _size(size)
    return Mos(name, PMOS, w, l, fingers, d, g, s, b)


def inv(name, a, y, n, p):
    return [nmos("MN" + name, y, a, "vss", n), pmos("MP" + name, y, a, "vdd", p)]


def nand2(name, a, b, y, n, p):
    """Input a on the device next to the output, b next to the rail."""
    middle = "n" + name.lower()
    return [nmos("MN%sa" % name, y, a, middle, n), nmos("MN%sb" % name, middle, b, "vss", n),
            pmos("MP%sa" % name, y, a, "vdd", p), pmos("MP%sb" % name, y, b, "vdd", p)]


def nor2(name, a, b, y, n, p):
    middle = "p" + name.lower()
    return [nmos("MN%sa" % name, y, a, "vss", n), nmos("MN%sb" % name, y, b, "vss", n),
            pmos("MP%sa" % name, y, a, middle, p), pmos("MP%sb" % name, middle, b, "vdd", p)]


def nor3(name, a, b, c, y, n, p):
    """Input a on the PMOS next to the output, c next to the rail."""
    upper, lower = "p%sa" % name.lower(), "p%sb" % name.lower()
    return [nmos("MN%sa" % name, y, a, "vss", n), nmos("MN%sb" % name, y, b, "vss", n),
            nmos("MN%sc" % name, y, c, "vss", n),
            pmos("MP%sa" % name, y, a, upper, p), pmos("MP%sb" % name, upper, b, lower, p),
            pmos("MP%sc" % name, lower, c, "vdd", p)]


def transmission_gate(name, a, y, enable, enable_b, n, p):
    return [nmos("MN" + name, y, enable, a, n), pmos("MP" + name, y, enable_b, a, p)]

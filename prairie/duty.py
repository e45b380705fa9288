import math

PHASE_PERIOD = 2e-9    # Tphi, twice the 1 ns input period


def _seconds(value, name, positive):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError("%s must be a finite number of seconds, not %r" % (name, value))
    if value < 0 or (positive and value == 0):
        raise ValueError("%s must be %s, not %r" % (name, "positive" if positive else "zero or more", value))
    return float(value)


def predicted(delay, phase_period=PHASE_PERIOD):
    """Equation (1) of the Karlsson paper, section 4: duty in percent from the delay D.

    The period is that of the phases, 2 ns, since the paper asks for D under a quarter of it.
    """
    delay = _seconds(delay, "D", positive=False)
    phase_period = _seconds(phase_period, "Tphi", positive=True)
    return 25.0 + delay / phase_period * 100.0

"""What the studies share to run one ngspice deck at a corner of the kit, one thread a run."""
import os
import re
import shutil
import subprocess

CORNERS = {"tt": ("tt", 1.2, 25, "typ"), "ss": ("ss", 1.08, 125, "wcs"), "ff": ("ff", 1.32, -40, "bcs")}


class RunError(Exception):
    pass


def kit():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")


def header(corner, supply="vdd", passive=None, seed=None):
    """Model libraries, temperature and the corner's supply as the parameter named supply. passive
    (typ, wcs or bcs) overrides the corner's resistor and capacitor corner. A seed takes the kit's
    mismatch libraries and draws that one sample, as signoff draws a sample."""
    process, vdd, temp, own = CORNERS[corner]
    passive = passive or own
    models = os.path.join(kit(), "models")
    mismatch = "" if seed is None else "_mismatch"
    text = (".lib %s/cornerMOSlv.lib mos_%s%s\n.lib %s/cornerRES.lib res_%s%s\n.lib %s/cornerCAP.lib cap_%s%s\n"
            % (models, process, mismatch, models, passive, mismatch, models, passive, mismatch))
    if seed is not None:
        text += ".option seed=%d\n" % seed
    return text + ".temp %d\n.param %s=%g\n" % (temp, supply, vdd)


def run(folder, deck="deck.sp", timeout=3600, measures_may_fail=False):
    """Run folder/deck with the kit's init and one thread, and return what ngspice printed.

    A time-out, a non-zero exit or an error line in the log fails. With measures_may_fail, the
    error line of a meas that finds no edge does not, and the caller reads the figure as missing.
    """
    # The kit's init names its model plugins through $PDK, so PDK must name this kit.
    init = os.path.join(folder, ".spiceinit")
    shutil.copy(os.path.join(kit(), ".spiceinit"), init)
    with open(init, "a") as handle:
        handle.write("\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError("ngspice did not finish %s within %d s" % (deck, timeout)) from None
    log = result.stdout + result.stderr
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.I)
              and not (measures_may_fail and re.match(r"\s*error: measure\b", line, re.I))]
    if errors:
        raise RunError("ngspice failed on %s: %s" % (deck, errors[0]))
    if result.returncode:
        raise RunError("ngspice failed on %s with exit status %d" % (deck, result.returncode))
    return result.stdout

import argparse
import os
import sys

from . import Result, guard_ring, lef_order, lu_b, wide_metal


def lef_order_views(build, cell):
    return lef_order.check(os.path.join(build, "spice", cell + ".spice"),
                           os.path.join(build, "lef", cell + ".lef"), cell)


def guard_ring_views(build, cell):
    # The library is imported here, so that a cell library that does not import fails this
    # check alone and lef_order still runs.
    from .. import cells
    try:
        description = cells.by_name(cell)
    except KeyError:
        return Result("guard_ring", cell, False, "guard_ring: no cell %s in prairie.cells" % cell)
    return guard_ring.check(os.path.join(build, "gds", cell + ".gds"), cell, description.rings)


def wide_metal_views(build, cell):
    return wide_metal.check(os.path.join(build, "gds", cell + ".gds"), cell)


def lu_b_views(build, cell):
    return lu_b.check(os.path.join(build, "gds", cell + ".gds"), cell)


CHECKS = (
    ("lef_order", lef_order_views),
    ("guard_ring", guard_ring_views),
    ("wide_metal", wide_metal_views),
    ("lu_b", lu_b_views),
)

# checks whose PASS lines carry their figures
MEASURES = ("wide_metal", "lu_b")


def run(name, check, build, cell):
    """Results of one check on one cell: a check judges a cell once, once a ring or layer, or not at all."""
    # A check that raises still gets its FAIL line, so one broken check cannot hide the others.
    try:
        results = check(build, cell)
    except Exception as error:
        return [Result(name, cell, False, "%s: %s" % (type(error).__name__, error))]
    return [results] if isinstance(results, Result) else list(results)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m prairie.checks",
                                     description="Run prairie's own checks on built cell views.")
    parser.add_argument("build", metavar="BUILD_DIR")
    parser.add_argument("cells", metavar="CELL", nargs="+")
    options = parser.parse_args(argv)
    if not os.path.isdir(options.build):
        parser.error("no build folder %s" % options.build)

    passed = failed = 0
    for cell in options.cells:
        for name, check in CHECKS:
            for result in run(name, check, options.build, cell):
                if result.passed:
                    figures = ": %s" % result.detail if name in MEASURES else ""
                    print("PASS %s %s%s" % (name, cell, figures))
                    passed += 1
                else:
                    print("FAIL %s %s: %s" % (name, cell, " ".join(str(result.detail).split())))
                    failed += 1
    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import os

import pytest

from prairie.cells import library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
LIMIT = 50 * 1000
VIEWS = (("spice", ".spice"), ("gds", ".gds"), ("lef", ".lef"))


# misses listed in signoff/pending; each stays in and must still fail
KNOWN_MISSES = {
    "gds/clkgen.gds": "open:test:clkgen_gds_size in signoff/pending",
    "gds/delay_path_taps.gds": "open:test:delay_path_taps_gds_size in signoff/pending",
}


def view_paths():
    found = []
    for cell in library():
        for folder, suffix in VIEWS:
            name = "%s/%s%s" % (folder, cell.name, suffix)
            marks = [pytest.mark.xfail(strict=True, reason=KNOWN_MISSES[name])] if name in KNOWN_MISSES else []
            found.append(pytest.param(os.path.join(BUILD, folder, cell.name + suffix), id=name, marks=marks))
    return found


@pytest.mark.parametrize("path", view_paths())
def test_every_view_under_50kb(path):
    assert os.path.isfile(path), "%s was not built (run make)" % path
    size = os.path.getsize(path)
    assert 0 < size < LIMIT, "%s is %d bytes" % (path, size)


@pytest.mark.parametrize("cell", [cell.name for cell in library()])
def test_gds_has_no_context_information(cell):
    with open(os.path.join(BUILD, "gds", cell + ".gds"), "rb") as handle:
        data = handle.read()
    assert b"$$$CONTEXT_INFO$$$" not in data
    assert cell.encode() in data


@pytest.mark.parametrize("cell", [cell.name for cell in library()])
def test_committed_views_are_current(cell):
    for folder, suffix in (("spice", ".spice"), ("lef", ".lef")):
        with open(os.path.join(ROOT, "views", folder, cell + suffix)) as committed, \
                open(os.path.join(BUILD, folder, cell + suffix)) as built:
            assert committed.read() == built.read(), "views/%s/%s%s is stale: copy it from build/" % (folder, cell, suffix)

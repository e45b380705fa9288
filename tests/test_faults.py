import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


@pytest.mark.parametrize("patch", PATCHES, ids=[os.path.basename(path) for path in PATCHES])
def test_fault_patch_applies_to_the_tree_exactly(patch):
    with open(patch) as handle:
        assert handle.readline().startswith("Deliberate test bug"), patch
    result = subprocess.run(["git", "apply", "--check", "-C3", patch], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_every_fault_patch_is_planted():
    with open(os.path.join(ROOT, "signoff", "clkgen.toml")) as handle:
        text = handle.read()
    for patch in PATCHES:
        assert 'patch = "tests/faults/%s"' % os.path.basename(patch) in text, patch

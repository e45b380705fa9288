import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import re
import shutil
import subprocess

import pytest


@pytest.fixture
def ngspice_meas():
    """Run a deck in a folder with ngspice and return the first value that it prints for each
    named meas. A missing ngspice, a failed run or a missing figure fails the test."""
    def run(deck, folder, names):
        # Fail rather than skip without ngspice, so a comparison cannot pass unseen.
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        printed = {}
        pattern = r"^(%s)\s*=\s*(\S+)" % "|".join(re.escape(name) for name in names)
        for name, value in re.findall(pattern, done.stdout, re.MULTILINE):
            printed.setdefault(name, float(value))
        assert set(printed) == set(names), done.stdout
        return printed
    return run

import subprocess
import sys

import pytest

from mirscap.model import corners

ROOT = corners.ROOT
SCHEMATICS = ("ota", "cmfb")


@pytest.fixture(scope="session")
def built_netlists():
    """The folder of the xschem netlists. CI runs pytest before make on a fresh clone, so a missing netlist is
    built here with the interpreter of the test run."""
    folder = ROOT / "build" / "spice"
    if not all((folder / f"{cell}.spice").exists() for cell in SCHEMATICS):
        result = subprocess.run(["make", "netlists", f"PYTHON={sys.executable}"], cwd=ROOT, capture_output=True,
                                text=True)
        if result.returncode != 0:
            pytest.fail(f"make netlists failed ({result.returncode})\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return folder

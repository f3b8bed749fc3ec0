# ngspice runs for the tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_deck(deck, folder):
    """Run a deck of tests/cases in folder; a missing ngspice or any error fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder)
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120
    )
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        pytest.fail(f"ngspice failed on {deck}:\n{log}")

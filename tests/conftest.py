"""Shared test helpers"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def run_ngspice(deck_text, folder):
    """Run a deck in folder with ngspice in batch mode; ngspice must be installed."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed, so this test cannot run"
    deck = Path(folder) / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))


def pytest_configure(config):
    config.addinivalue_line("markers", "spice: runs ngspice on the amplifier's cells")

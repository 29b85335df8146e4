import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    sys.path.insert(0, str(ROOT / folder))


def pytest_configure(config):
    config.addinivalue_line("markers", "model_run: runs the behavioural loop in ngspice "
                            "(a few CPU-minutes); select with -m model_run")

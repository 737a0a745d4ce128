from pathlib import Path

import pytest

from gavrel.circuits import build
from gavrel.layout import generate
from gavrel.spice import runner
from gavrel.tech import load_layers, load_rules

SIZES = Path(__file__).resolve().parent.parent / "cells" / "ga_hiper_lat_1.toml"


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_line(f"ngspice runs: {runner.started}")


@pytest.fixture(scope="session")
def drawn():
    """ga_hiper_lat_1 placed, routed and drawn once for every test that needs it."""
    # pytest keeps a session fixture's failure too, so a routing failure is paid for once
    return generate(build(SIZES))


@pytest.fixture(scope="session")
def rules():
    return load_rules()


@pytest.fixture(scope="session")
def layers():
    return load_layers()

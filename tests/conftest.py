from pathlib import Path

import pytest

from gavrel.circuits import build
from gavrel.layout import generate
from gavrel.layout.placer import load_order, order_path
from gavrel.layout.template import build_template
from gavrel.spice import runner
from gavrel.tech import load_layers, load_rules

CELLS = Path(__file__).resolve().parent.parent / "cells"
TABLE = Path(__file__).resolve().parent.parent / "gavrel" / "tech" / "sg13g2_rules.csv"
SIZE_SETS = sorted(path for path in CELLS.glob("*.toml") if not path.name.endswith(".order.toml"))


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_line(f"ngspice runs: {runner.started}")


@pytest.fixture(scope="session")
def rules():
    return load_rules()


@pytest.fixture(scope="session")
def layers():
    return load_layers()


@pytest.fixture(scope="session")
def template(rules):
    return build_template(rules)


@pytest.fixture(scope="session", params=SIZE_SETS, ids=lambda path: path.stem)
def drawn(request, template):
    """Each committed cell placed in its committed order, routed and drawn once for every test that needs it."""
    cell = build(request.param, template.finger_limits())
    return generate(cell, load_order(order_path(request.param), cell.name))


def table_without(folder, rule):
    """The kit's rule table with one rule taken out, loaded."""
    lines = TABLE.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(rule + ",")]
    assert len(kept) == len(lines) - 1
    path = folder / "rules.csv"
    path.write_text("".join(kept))
    return load_rules(path=path)


def table_with(folder, values):
    """The kit's rule table with the given values of named rules, loaded."""
    lines = TABLE.read_text().splitlines(keepends=True)
    found = set()
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] in values:
            fields[1] = values[fields[0]]
            lines[index] = ",".join(fields)
            found.add(fields[0])
    assert found == set(values)
    path = folder / "rules.csv"
    path.write_text("".join(lines))
    return load_rules(path=path)

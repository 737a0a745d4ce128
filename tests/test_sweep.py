import json
from pathlib import Path
from types import ModuleType, SimpleNamespace

import pytest

from gavrel import sweep
from gavrel.circuits import Cell, build
from gavrel.layout.template import DBU

CELLS = Path(__file__).resolve().parent.parent / "cells"


@pytest.fixture(scope="module")
def hiper(template):
    return build(CELLS / "ga_hiper_lat_1.toml", template.finger_limits())


# variants

def test_four_variants_of_each_latch(hiper, template):
    found = {variant.name.removeprefix("ga_hiper_lat_1_"): variant for variant in sweep.variants(hiper, template)}
    assert list(found) == ["sizes", "least", "widest", "fingers"]
    assert found["sizes"].sized.devices == hiper.devices
    assert {round(device.width * 1000) for device in found["least"].sized.devices} == {template.least_width}
    for device in found["widest"].sized.devices:
        assert round(device.width / DBU) == template.greatest_width(device.kind)
    changed = [(old.name, old.fingers, new.fingers) for old, new in zip(hiper.devices, found["fingers"].sized.devices)
               if old != new]
    assert changed == [("MP2", 1, 3)]
    assert all(variant.sized.name == variant.name for variant in found.values())


def test_a_family_with_no_device_for_more_fingers_fails(hiper, template):
    family = ModuleType("planted")
    family.NAME = "nokit_family"
    with pytest.raises(sweep.SweepError, match="no device is named"):
        sweep.variants(Cell("planted", family, hiper.devices), template)


# reading signoff's report

def report(folder, drc, lvs):
    path = folder / "report.json"
    path.write_text(json.dumps({"verdict": "PARTIAL", "checks": {
        "drc": {"status": "pass", "items": [{"name": name, "status": status, "text": text}
                                             for name, status, text in drc]},
        "lvs": {"status": "pass", "items": [{"name": name, "status": status, "text": text}
                                             for name, status, text in lvs]}}}))
    return path


def test_a_cell_passes_when_every_item_of_it_passes(tmp_path):
    path = report(tmp_path, [("a", "pass", "no violation")],
                  [("a", "pass", "26 devices match"), ("a/port_order", "pass", "as the LEF's pins")])
    assert sweep.judged(path, ["a"]) == {"a": {"drc": "pass", "lvs": "pass"}}


@pytest.mark.parametrize("items", [
    [("a", "pass", "26 devices match"), ("a/port_order", "fail", "Q and D swapped")],
    [("a/port_order", "fail", "Q and D swapped"), ("a", "pass", "26 devices match")],
])
def test_one_failing_item_fails_the_cell_in_either_order(tmp_path, items):
    path = report(tmp_path, [("a", "pass", "no violation")], items)
    assert sweep.judged(path, ["a"])["a"]["lvs"] == "fail (Q and D swapped)"


def test_another_cell_of_a_longer_name_is_not_taken(tmp_path):
    path = report(tmp_path, [("a_least", "fail", "M1.b 2")], [("a", "pass", "match")])
    assert sweep.judged(path, ["a"])["a"]["drc"] == "not judged"


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="cannot be read"):
        sweep.judged(tmp_path / "report.json", ["a"])
    (tmp_path / "report.json").write_text("{ drc")
    with pytest.raises(sweep.SweepError, match="cannot be read"):
        sweep.judged(tmp_path / "report.json", ["a"])
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"drc": {"items": []}}}))
    with pytest.raises(sweep.SweepError, match="no lvs check"):
        sweep.judged(tmp_path / "report.json", ["a"])


def test_a_variant_not_judged_is_not_passed():
    variant = sweep.Variant("a", "a_sizes", "the size set", None, width=12.48, passes=13, seconds=2.6)
    variant.checks = {"drc": "pass", "lvs": "not judged"}
    assert not variant.passed
    variant.checks["lvs"] = "pass"
    assert variant.passed


def test_table_lists_a_variant_that_did_not_route():
    routed = sweep.Variant("a", "a_sizes", "the size set", None, 12.48, 13, 2.6, checks={"drc": "pass", "lvs": "pass"})
    lost = sweep.Variant("a", "a_widest", "every finger at its row's widest", None,
                         reason="net int3 can't reach ('gate', 'p', 16)")
    text = sweep.table([routed, lost])
    assert "     - 12.48\n     - 13\n     - 2.6\n     - pass\n     - pass" in text
    assert "     - not routed\n     -\n     -\n     - not run\n     - not run" in text
    assert "* a_widest: net int3 can't reach ('gate', 'p', 16)" in text


def test_a_signoff_run_that_cannot_read_its_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    monkeypatch.setattr(sweep, "variants", lambda cell, template: [sweep.Variant("a", "a_sizes", "", cell)])

    def drawn(variant, order, out):
        variant.width, variant.passes, variant.seconds = 12.48, 13, 2.6
        return variant

    monkeypatch.setattr(sweep, "draw", drawn)
    monkeypatch.setattr(sweep, "build", lambda source, limits: SimpleNamespace(name="a"))
    monkeypatch.setattr(sweep, "load_order", lambda path, name: None)
    monkeypatch.setattr(sweep, "order_path", lambda source: source)
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\necho 'SIGNOFF ERROR'\nexit 2\n")
    script.chmod(0o755)
    with pytest.raises(sweep.SweepError, match="exit status 2"):
        sweep.run([tmp_path / "cells" / "a.toml"], tmp_path / "out", None, signoff=str(script))

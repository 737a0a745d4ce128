import os
import subprocess
import sys
from pathlib import Path

import pytest

from gavrel.cli import main

REPOSITORY = Path(__file__).resolve().parent.parent
SIZES = REPOSITORY / "cells" / "ga_hiper_lat_1.toml"
MN3 = "MN3 = { width = 0.30, fingers = 1 }"

# change to the size set, then words that the one-line error must hold beside the file's path
BAD_SETS = {
    "garbled": (('family = "hiper"', 'family = "hiper'), ("not valid TOML",)),
    "device_the_family_lacks": ((MN3, MN3 + "\nMN99 = { width = 0.30, fingers = 1 }"), ("MN99", "has no device")),
    "device_missing": ((MN3 + "\n", ""), ("MN3", "no size for")),
    "width_past_the_row": ((MN3, "MN3 = { width = 0.965, fingers = 1 }"), ("MN3", "wider than the nMOS row")),
    "width_under_a_contact": ((MN3, "MN3 = { width = 0.295, fingers = 1 }"), ("MN3", "narrower than a contact")),
    "width_off_grid": ((MN3, "MN3 = { width = 0.302, fingers = 1 }"), ("MN3", "drawing grid")),
    "fingers_past_the_template": ((MN3, "MN3 = { width = 0.30, fingers = 9 }"), ("MN3", "9 fingers")),
    "fingers_zero": ((MN3, "MN3 = { width = 0.30, fingers = 0 }"), ("MN3", "positive integer")),
}


def bad_set(tmp_path, change):
    old, new = change
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / SIZES.name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("case", sorted(BAD_SETS))
def test_bad_size_set_is_one_line(case, tmp_path, capsys):
    change, words = BAD_SETS[case]
    path = bad_set(tmp_path, change)
    assert main(["cells", str(path), "--out", str(tmp_path / "build")]) != 0
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert str(path) in lines[0]
    for word in words:
        assert word in lines[0], lines[0]
    assert not list((tmp_path / "build" / "gds").glob("*.gds"))


def test_limits_at_the_edge_are_taken(tmp_path, capsys):
    # the greatest finger count and the widest nMOS finger pass the loader, and the order file is then asked for
    path = bad_set(tmp_path, (MN3, "MN3 = { width = 0.96, fingers = 8 }"))
    assert main(["cells", str(path), "--out", str(tmp_path / "build")]) != 0
    message = capsys.readouterr().err
    assert "order" in message and "MN3" not in message


def test_bad_size_set_leaves_no_traceback(tmp_path):
    path = bad_set(tmp_path, BAD_SETS["device_missing"][0])
    result = subprocess.run([sys.executable, "-m", "gavrel", "cells", str(path), "--out", str(tmp_path / "build")],
                            cwd=REPOSITORY, env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert result.stderr.strip() == f"gavrel cells: size set {path}: no size for MN3"


def test_order_that_does_not_converge_fails_in_one_line(tmp_path, capsys):
    # the previous order of ga_hipercg_lat_1 took 94 passes, more than a build allows
    import tomllib

    from gavrel.circuits import build
    from gavrel.layout.placer import group, order_path, write_order

    sizes = tmp_path / "ga_hipercg_lat_1.toml"
    sizes.write_text((REPOSITORY / "cells" / "ga_hipercg_lat_1.toml").read_text())
    before = tomllib.loads((REPOSITORY / "tests" / "cases" / "orders" / "ga_hipercg_lat_1.toml").read_text())
    cell = build(sizes)
    columns = {row: before[row] for row in ("n", "p")}
    write_order(order_path(sizes), cell.name, group(columns, {device.name: device.fingers for device in cell.devices}),
                "the previous order of ga_hipercg_lat_1, for a test")
    assert main(["cells", str(sizes), "--out", str(tmp_path / "build")]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("gavrel cells: no legal routing after 40 passes"), lines
    assert not list((tmp_path / "build" / "gds").glob("*.gds"))


# the write and dominance table of make ratios

def planted_row(fractions, faults=()):
    from gavrel.benches import Point, dominance, write
    from gavrel.circuits import build
    from gavrel.cli import ratio_row

    fast = write.Write(Point("tt", "1.2", "25"), "rise", {"qint": 100e-12, "int2": 120e-12})
    slow = write.Write(Point("ss", "1.08", "-40"), "fall", {"qint": 300e-12, "int2": 250e-12})
    failed = write.Write(Point("sf", "1.08", "-40"), "rise", {"qint": 90e-12}, list(faults))
    levels = [dominance.Level(net, Point("ss", "1.08", temperature), fraction)
              for (net, temperature), fraction in fractions.items()]
    return ratio_row(build(SIZES), [fast, failed, slow] if faults else [fast, slow], levels, 0.3)


def test_ratio_row_names_the_worst_points():
    row = planted_row({("int1a", "25"): 0.2, ("int1a", "125"): 0.29, ("int1b", "25"): 0.72, ("int1b", "125"): 0.8})
    assert row["held"]
    assert row["written"] == "2 of 2"
    assert row["slowest"] == "300 ps, qint, D fall at ss 1.08 V -40 C"
    assert row["int1a"] == "29.0% of vdd at ss 1.08 V 125 C"
    assert row["int1b"] == "72.0% of vdd at ss 1.08 V 25 C"


def test_ratio_row_fails_a_lost_level_and_an_unwritten_value():
    row = planted_row({("int1a", "25"): 0.31, ("int1b", "25"): 0.8})
    assert not row["held"] and row["int1a"].endswith("1 of 1 points past the limit")
    row = planted_row({("int1a", "25"): 0.2, ("int1b", "25"): 0.8}, faults=["int2 at 0.5 V when the latch closes"])
    assert not row["held"] and row["written"] == "2 of 3"
    assert row["faults"] == ["D rise at sf 1.08 V -40 C: int2 at 0.5 V when the latch closes"]


def test_ratio_report_lists_every_cell_and_unwritten_value():
    from gavrel.cli import ratio_report

    held = planted_row({("int1a", "25"): 0.2, ("int1b", "25"): 0.8})
    lost = planted_row({("int1a", "25"): 0.2, ("int1b", "25"): 0.8}, faults=["int2 at 0.5 V when the latch closes"])
    text = ratio_report([held, lost])
    assert text.startswith("..\n   Generated by `make ratios`")
    assert text.count("   * - ga_hiper_lat_1") == 2
    assert "* ga_hiper_lat_1, D rise at sf 1.08 V -40 C: int2 at 0.5 V when the latch closes" in text
    assert "Values not written" not in ratio_report([held])


# exit status of the ratios command, at tt 1.2 V 25 C only to keep the runs short

@pytest.fixture
def one_point(monkeypatch):
    import gavrel.benches
    from gavrel import spice

    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setattr(spice, "CORNERS", ("tt",))
    monkeypatch.setattr(gavrel.benches, "SUPPLIES", ("1.2",))
    monkeypatch.setattr(gavrel.benches, "TEMPERATURES", ("25",))


def test_ratios_of_a_size_set_that_holds(one_point, tmp_path, capsys):
    assert main(["ratios", str(SIZES), "--out", str(tmp_path), "--workers", "1"]) == 0
    printed = capsys.readouterr().out
    assert "ga_hiper_lat_1: 2 of 2 written" in printed and "not written" not in printed


def test_ratios_of_a_size_set_that_is_not_written(one_point, tmp_path, capsys):
    sizes = REPOSITORY / "tests" / "cases" / "ratios" / "ga_dice_lat_weak.toml"
    assert main(["ratios", str(sizes), "--out", str(tmp_path), "--workers", "1"]) == 1
    printed = capsys.readouterr().out
    assert "ga_dice_lat_weak: 0 of 2 written" in printed
    for value in ("rise", "fall"):
        assert f"not written: D {value} at tt 1.2 V 25 C: n1 at " in printed, value


# the hit bench as signoff runs it, and the table of a full search

def test_hit_bench_without_signoff_settings(monkeypatch, capsys):
    for name in ("NETLIST", "HEADER", "DIR", "VDD", "TAU_COLLECT", "TAU_TRACK", "Q_MAX"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert main(["hits", "--cell", "ga_hiper_lat_1"]) != 0
    message = capsys.readouterr().err
    assert "SIGNOFF_NETLIST" in message and "SIGNOFF_Q_MAX" in message


def test_hit_bench_with_a_garbled_setting(monkeypatch, tmp_path, capsys):
    settings = {"NETLIST": tmp_path / "cells.spice", "HEADER": tmp_path / "header.spice", "DIR": tmp_path,
                "VDD": "1.2V", "TAU_COLLECT": "2e-10", "TAU_TRACK": "5e-11", "Q_MAX": "1e-13"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert main(["hits", "--cell", "ga_hiper_lat_1"]) != 0
    assert "does not parse" in capsys.readouterr().err


def test_gated_bench_without_signoff_settings(monkeypatch, capsys):
    for name in ("NETLIST", "I_TEST", "PROCESS"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert main(["gated", "--cell", "ga_hipercg_lat_1"]) != 0
    message = capsys.readouterr().err
    assert "SIGNOFF_NETLIST" in message and "SIGNOFF_I_TEST" in message and "SIGNOFF_PROCESS" in message


def test_gated_bench_with_a_garbled_setting(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(REPOSITORY)
    settings = {"NETLIST": tmp_path / "cells.spice", "HEADER": tmp_path / "header.spice", "DIR": tmp_path,
                "VDD": "1.2", "TAU_COLLECT": "2e-10", "TAU_TRACK": "5e-11", "Q_MAX": "1e-13", "I_TEST": "100nA",
                "PROCESS": "tt"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert main(["gated", "--cell", "ga_hipercg_lat_1"]) != 0
    assert "does not parse" in capsys.readouterr().err


# dominance and the write check as signoff runs them, and on any netlist

SIZE_BENCH_SETTINGS = ("NETLIST", "PROCESS", "DIR", "INT1_SHARE")


@pytest.mark.parametrize("bench", ["dominance", "write"])
def test_size_bench_without_signoff_settings(monkeypatch, capsys, bench):
    for name in SIZE_BENCH_SETTINGS:
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert main([bench, "--cell", "ga_hiper_lat_1"]) != 0
    message = capsys.readouterr().err
    assert "SIGNOFF_NETLIST" in message and "SIGNOFF_PROCESS" in message and "SIGNOFF_DIR" in message


@pytest.mark.parametrize("bench", ["dominance", "write"])
@pytest.mark.parametrize("netlist, processes, message", [
    ("absent", "tt", "cannot read the netlist"),
    ("other", "tt", "no subckt ga_hiper_lat_1 in the netlist"),
    ("cell", "tt,xx", "no model corner xx"),
])
def test_size_bench_refuses(monkeypatch, tmp_path, capsys, bench, netlist, processes, message):
    monkeypatch.chdir(REPOSITORY)
    path = tmp_path / "cells.spice"
    if netlist != "absent":
        name = "ga_hiper_lat_1" if netlist == "cell" else "other_lat"
        path.write_text(f".subckt {name} Q D GATE_N VDD VSS\n.ends\n")
    arguments = [bench, "--cell", "ga_hiper_lat_1", "--netlist", str(path), "--processes", processes,
                 "--out", str(tmp_path / "run")]
    assert main(arguments) != 0
    assert message in capsys.readouterr().err


def test_dominance_bench_with_a_garbled_share(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setenv("SIGNOFF_INT1_SHARE", "30%")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ga_hiper_lat_1 Q D GATE_N VDD VSS\n.ends\n")
    assert main(["dominance", "--cell", "ga_hiper_lat_1", "--netlist", str(path), "--processes", "tt",
                 "--out", str(tmp_path)]) != 0
    assert "does not parse" in capsys.readouterr().err


def test_size_bench_unknown_signoff_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ga_hiper_lat_1 Q D GATE_N VDD VSS\n.ends\n")
    assert main(["dominance", "--cell", "ga_hiper_lat_1", "--netlist", str(path), "--out", str(tmp_path)]) != 0
    assert "no model corners are swept at the sign-off corner 'ff'" in capsys.readouterr().err


SPACING_LOG = """pair qint int2: 0.640 um, 0.500 fF; Q = 0: upset; Q = 1: upset; shapes (1, 0, 2, 1) and (3, 0, 4, 1)
pair int2 int3: 0.460 um, 0.900 fF; Q = 0: held; Q = 1: not hit; shapes (5, 0, 6, 1) and (7, 0, 8, 1)
critical_pairs = 1
least_critical_um = 0.64
"""


def spacing_logs(tmp_path, corners=("tt", "ss"), text=SPACING_LOG):
    for corner in corners:
        folder = tmp_path / "spec" / "spacing_hiper_lat" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_spacing_table(tmp_path, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    report = tmp_path / "spacing.rst"
    assert main(["spacing-table", str(spacing_logs(tmp_path)), "--report", str(report)]) == 0
    text = report.read_text()
    # pairs sorted by spacing, the closest first
    assert text.index("int2, int3") < text.index("qint, int2")
    assert "     - held, not hit" in text and "     - upset, upset" in text
    assert "     - (1, 0, 2, 1) and (3, 0, 4, 1)" in text
    assert "more than 0.75 fF in the extracted netlist: int2 and int3 (0.90 fF)." in text


@pytest.mark.parametrize("corners, text, message", [
    (("tt",), SPACING_LOG, "cannot read"),
    (("tt", "ss"), SPACING_LOG.replace("0.640 um", "0.64x um"), "unparsed line"),
    (("tt", "ss"), SPACING_LOG.replace("least_critical_um = 0.64\n", ""), "holds no complete spacing bench"),
])
def test_spacing_table_fails(tmp_path, monkeypatch, capsys, corners, text, message):
    monkeypatch.chdir(REPOSITORY)
    folder = spacing_logs(tmp_path, corners, text)
    assert main(["spacing-table", str(folder), "--report", str(tmp_path / "spacing.rst")]) != 0
    assert message in capsys.readouterr().err


def test_spacing_bench_without_signoff_settings(monkeypatch, capsys):
    for name in ("NETLIST", "HEADER", "DIR", "VDD", "TAU_COLLECT", "TAU_TRACK", "Q_MAX"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert main(["spacing", "--cell", "ga_hiper_lat_1"]) != 0
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


HIT_LOG = """case Q up, Q = 0: glitch at q_max, critical 87.50 fC
case Q down, Q = 0: none at q_max
case qint down, Q = 0: glitch at q_max, critical 28.14 fC
case qint up, Q = 1: glitch at q_max, above 28.14 fC
case int2 down, Q = 0: upset at q_max, critical 60.00 fC
upsets = 1
qcrit_min_fc = 28.1449
int1_lost = 0
runs = 10
core_s = 74.3
"""


def hit_logs(tmp_path, corners=("tt", "ss"), text=HIT_LOG):
    for corner in corners:
        folder = tmp_path / "spec" / "hits_hiper_lat" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_hits_table(tmp_path, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    report = tmp_path / "hits.rst"
    assert main(["hits-table", str(hit_logs(tmp_path)), "--report", str(report)]) == 0
    text = report.read_text()
    assert text.startswith("..\n   Generated by `make hits-report`")
    assert "tt: 1 upsets, least charge 28.1 fC, 10 runs, 74.3 core-s, int1_lost 0" in text
    rows = text.split("   * - ")
    assert "qint\n     - down\n     - 0\n     - 28.1\n     - 28.1\n" in rows
    assert not any(row.startswith("Q\n     - down\n     - 0\n") for row in rows)
    assert "No hit up to 100 fC took Q across half of vdd at either corner on: Q down (Q = 0)." in text
    assert any(row.startswith("qint\n     - up\n     - 1\n     - over 28.1 (not searched)\n     - over 28.1 (not "
                              "searched)\n") for row in rows)
    assert "int2\n     - down\n     - 0\n     - 60.0 (upset)\n     - 60.0 (upset)\n" in rows


def test_hits_table_fails_on_a_missing_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    assert main(["hits-table", str(hit_logs(tmp_path, corners=("tt",))), "--report", str(tmp_path / "r.rst")]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_hits_table_fails_on_a_log_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    text = "\n".join(line for line in HIT_LOG.splitlines() if not line.startswith("qcrit_min_fc"))
    assert main(["hits-table", str(hit_logs(tmp_path, text=text)), "--report", str(tmp_path / "r.rst")]) != 0
    assert "no complete hit bench" in capsys.readouterr().err


def test_hits_table_fails_on_a_garbled_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    text = HIT_LOG.replace("runs = 10", "runs = ten")
    assert main(["hits-table", str(hit_logs(tmp_path, text=text)), "--report", str(tmp_path / "r.rst")]) != 0
    assert "unparsed figure" in capsys.readouterr().err

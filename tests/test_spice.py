import os
from pathlib import Path

import pytest

from gavrel.spice import CORNERS, SpiceError, models, run
from gavrel.spice import runner
from gavrel.spice.runner import errors, figures, spiceinit

DIVIDER = """* divider
r1 a b 1k
r2 b 0 3k
va a 0 1
.control
op
print v(b)
let half = v(b) * 2
echo "doubled = $&half"
echo "label = abc"
{extra}
.endc
.end
"""


def divider(extra=""):
    return DIVIDER.format(extra=extra)


# models

@pytest.mark.parametrize("corner", CORNERS)
def test_models(corner):
    line = models(corner)
    assert line.startswith(".lib ")
    library, section = line.split()[1:]
    assert section == f"mos_{corner}"
    assert library.endswith("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    assert Path(library).is_file()
    assert library.startswith(os.environ["PDK_ROOT"])


@pytest.mark.parametrize("corner", ["typ", "TT", "tt_mismatch", ""])
def test_models_unknown_corner(corner):
    with pytest.raises(ValueError, match="corner"):
        models(corner)


def test_models_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        models("tt")


def test_models_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="ihp-sg13g2"):
        models("tt")


def test_spiceinit():
    lines = spiceinit().splitlines()
    assert "set num_threads=1" in lines
    osdi = [line for line in lines if line.startswith("osdi")]
    assert any("psp103.osdi" in line for line in osdi)
    assert not any(line.lstrip().startswith("*") for line in lines)


# parsing

def test_figures_parse():
    log = "\n".join([
        "tdr                 =  2.345678e-11 targ=  1.02e-09 trig=  1.0e-09",
        "v(q) = 1.200000e+00",
        "label = abc",
        "Total analysis time (seconds) = 0.01",
        "dup = 1",
        "dup = 2",
    ])
    found = figures(log)
    assert found["tdr"] == 2.345678e-11
    assert found["v(q)"] == 1.2
    assert found["dup"] == 2.0
    assert "label" not in found
    assert "Total" not in found


def test_error_lines():
    log = "\n".join([
        "Note: No compatibility mode selected!",
        "Warning: something minor",
        "Error: unknown subckt: xn y a 0 0 nomodel",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
        "ERROR: fatal error in ngspice, exit(1)",
        "terror = 1",
    ])
    found = errors(log)
    assert len(found) == 3
    assert found[0].startswith("Error: unknown subckt")
    assert errors("x = 1\nWarning: minor\n") == []


# runs

def test_run(tmp_path):
    folder = tmp_path / "divider"
    found = run(divider(), folder, expect=["doubled", "v(b)"])
    assert found["v(b)"] == pytest.approx(0.75)
    assert found["doubled"] == pytest.approx(1.5)
    assert "label" not in found
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
    assert (folder / "deck.sp").read_text() == divider()
    assert "doubled" in (folder / "ngspice.log").read_text()


def test_run_kit_models(tmp_path):
    deck = "\n".join([
        "* nmos on",
        models("tt"),
        "xn d g 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1",
        "vd d 0 1.2",
        "vg g 0 1.2",
        ".control",
        "op",
        "let current = -i(vd)",
        'echo "drain_current = $&current"',
        ".endc",
        ".end",
    ])
    found = run(deck, tmp_path / "nmos", expect=["drain_current"])
    assert 1e-5 < found["drain_current"] < 1e-3


def test_run_broken_deck(tmp_path):
    deck = "* broken\nxn y a 0 0 nomodel w=1u l=0.13u\nva a 0 1\n.tran 1p 10p\n.end\n"
    with pytest.raises(SpiceError) as caught:
        run(deck, tmp_path / "broken")
    assert "nomodel" in str(caught.value)


def test_run_nonzero_exit(tmp_path):
    with pytest.raises(SpiceError, match="exited with 3"):
        run(divider("quit 3"), tmp_path / "exit")


def test_run_error_line_with_zero_exit(tmp_path):
    deck = "\n".join([
        "* failed measurement",
        "r1 a 0 1k",
        "va a 0 pulse(0 1 10p 10p 10p 100p 200p)",
        ".tran 1p 300p",
        ".meas tran never trig v(a) val=5 rise=1 targ v(a) val=0.5 fall=1",
        ".end",
    ])
    with pytest.raises(SpiceError, match="reported an error"):
        run(deck, tmp_path / "measure")


def test_run_missing_expected_figure(tmp_path):
    with pytest.raises(SpiceError, match="missing or unparsed: tripled"):
        run(divider(), tmp_path / "missing", expect=["doubled", "tripled"])


def test_run_unparsed_expected_figure(tmp_path):
    with pytest.raises(SpiceError, match="missing or unparsed: label"):
        run(divider(), tmp_path / "unparsed", expect=["label"])


def test_run_nan_expected_figure(tmp_path):
    with pytest.raises(SpiceError, match="missing or unparsed: odd"):
        run(divider('echo "odd = nan"'), tmp_path / "nan", expect=["odd"])


def test_run_without_ngspice(monkeypatch, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice"):
        run(divider(), tmp_path / "nobinary")


def test_run_without_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        run(divider(), tmp_path / "noroot")


def test_each_run_is_counted_once(tmp_path):
    before = runner.started
    for index in range(2):
        run(divider(), tmp_path / f"run{index}", expect=["doubled"])
    assert runner.started - before == 2

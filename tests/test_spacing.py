import klayout.db as db
import pytest

from gavrel.benches import BenchError, spacing
from gavrel.benches.hits import Case
from gavrel.tech import load_layers

VDD = 1.2
STEP = 0.001
# levels while Q = 1, as a family gives them
STATE = {"qint": 0, "int2": 0, "int3": 1}


@pytest.fixture(scope="module")
def layers():
    return load_layers()


def planted_gds(path, layers, gap_nm, nets=("a", "b"), bare=(), labels=None):
    """One diffusion a net, each 340 x 300 nm with a contact, Metal1 and a label, side by side `gap_nm` apart; nets
    in `bare` have Metal1 and a label but no diffusion. A gate poly crosses the second diffusion at its far side, so
    only the part outside the gate counts."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("planted")
    index = {name: layout.layer(*layers[layer]) for name, layer in spacing.LAYERS.items()}
    x = 0
    for net in nets:
        if net not in bare:
            cell.shapes(index["activ"]).insert(db.Box(x, 0, x + 340, 300))
            cell.shapes(index["cont"]).insert(db.Box(x + 100, 80, x + 260, 240))
        cell.shapes(index["m1"]).insert(db.Box(x + 50, 30, x + 290, 270))
        label = (labels or {}).get(net, net)
        if label:
            cell.shapes(index["m1_text"]).insert(db.Text(label, db.Trans(x + 170, 150)))
        x += 340 + gap_nm
    second = 340 + gap_nm
    cell.shapes(index["poly"]).insert(db.Box(second + 300, -100, second + 430, 400))
    cell.shapes(index["boundary"]).insert(db.Box(0, -200, x, 600))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("gap_nm", [500, 495])
def test_planted_distance(tmp_path, layers, gap_nm):
    gds = planted_gds(tmp_path / "planted.gds", layers, gap_nm)
    shapes, dbu, width = spacing.diffusions(gds, "planted", layers, ("a", "b"))
    found = spacing.gaps(shapes, dbu)[("a", "b")]
    assert found.um * 1000 == pytest.approx(gap_nm, abs=1e-6)
    assert found.first_box == (0.0, 0.0, 0.34, 0.3)
    # the gate poly takes the far 40 nm of the second diffusion
    assert found.second_box == (round(0.34 + gap_nm / 1000, 3), 0.0, round(0.64 + gap_nm / 1000, 3), 0.3)
    assert width == pytest.approx(2 * 0.34 + 2 * gap_nm / 1000, abs=1e-9)


def test_planted_diagonal(tmp_path, layers):
    """Two diffusions offset in x and y are measured corner to corner."""
    layout = db.Layout()
    cell = layout.create_cell("planted")
    index = {name: layout.layer(*layers[layer]) for name, layer in spacing.LAYERS.items()}
    for net, (x, y) in (("a", (0, 0)), ("b", (640, 700))):
        cell.shapes(index["activ"]).insert(db.Box(x, y, x + 340, y + 300))
        cell.shapes(index["cont"]).insert(db.Box(x + 100, y + 80, x + 260, y + 240))
        cell.shapes(index["m1"]).insert(db.Box(x + 50, y + 30, x + 290, y + 270))
        cell.shapes(index["m1_text"]).insert(db.Text(net, db.Trans(x + 170, y + 150)))
    cell.shapes(index["boundary"]).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "diagonal.gds"))
    shapes, dbu, _ = spacing.diffusions(tmp_path / "diagonal.gds", "planted", layers, ("a", "b"))
    # 300 nm in x and 400 nm in y
    assert spacing.gaps(shapes, dbu)[("a", "b")].um * 1000 == pytest.approx(500, abs=1e-6)


def test_net_without_diffusion_fails(tmp_path, layers):
    gds = planted_gds(tmp_path / "bare.gds", layers, 500, nets=("a", "b", "c"), bare=("c",))
    with pytest.raises(BenchError, match="c of planted touch no source or drain diffusion"):
        spacing.diffusions(gds, "planted", layers, ("a", "c"))


def test_missing_label_fails(tmp_path, layers):
    gds = planted_gds(tmp_path / "unlabelled.gds", layers, 500, labels={"b": ""})
    with pytest.raises(BenchError, match="no net labelled b"):
        spacing.diffusions(gds, "planted", layers, ("a", "b"))


def test_storage_net_missing_fails(tmp_path, layers):
    gds = planted_gds(tmp_path / "planted.gds", layers, 500)
    with pytest.raises(BenchError, match="no net labelled int2"):
        spacing.diffusions(gds, "planted", layers, ("a", "int2"))


def test_missing_gds_and_cell_fail(tmp_path, layers):
    with pytest.raises(BenchError, match="no layout"):
        spacing.diffusions(tmp_path / "absent.gds", "planted", layers, ("a", "b"))
    gds = planted_gds(tmp_path / "planted.gds", layers, 500)
    with pytest.raises(BenchError, match="has no cell other"):
        spacing.diffusions(gds, "other", layers, ("a", "b"))


# the closest critical pair

def gap(first, second, um):
    return spacing.Gap(first, second, um, (0, 0, 0, 0), (0, 0, 0, 0))


def planted_report(order, upsets):
    gaps = {("qint", "int2"): gap("qint", "int2", 0.64), ("int2", "int3"): gap("int2", "int3", 0.46)}
    report = spacing.Report({pair: gaps[pair] for pair in order}, 12.48, {})
    for pair in order:
        for stored in (0, 1):
            upset = pair in upsets and stored == 1
            report.outcomes[(pair, stored)] = (0.0, (0.0 if upset else VDD) if stored else 0.0)
    return report


ORDERS = [(("qint", "int2"), ("int2", "int3")), (("int2", "int3"), ("qint", "int2"))]


@pytest.mark.parametrize("order", ORDERS)
def test_least_critical_picks_the_closest(order):
    report = planted_report(order, {("qint", "int2"), ("int2", "int3")})
    assert spacing.least_critical(report, VDD).pair == ("int2", "int3")
    assert len(spacing.critical(report, VDD)) == 2


@pytest.mark.parametrize("order", ORDERS)
def test_least_critical_skips_a_closer_pair_that_holds(order):
    report = planted_report(order, {("qint", "int2")})
    assert spacing.least_critical(report, VDD).pair == ("qint", "int2")


def test_no_critical_pair():
    report = planted_report(ORDERS[0], set())
    assert spacing.least_critical(report, VDD) is None and spacing.critical(report, VDD) == []


@pytest.mark.parametrize("stored, q_end, upset", [
    (1, VDD / 2 - STEP, True), (1, VDD / 2 + STEP, False), (0, VDD / 2 + STEP, True), (0, VDD / 2 - STEP, False)])
def test_upset_limit(stored, q_end, upset):
    assert spacing.upset(q_end, stored, VDD) is upset


# directions: each net toward the rail opposite its level, where a diffusion of that kind is on it

def test_pair_cases_direction_rule():
    diffusions = {"qint": ("down", "up"), "int2": ("down",), "int3": ("down", "up")}
    # Q = 1: qint and int2 low, so hit up; int3 high, so hit down
    found, skipped = spacing.pair_cases(("qint", "int2", "int3"), STATE, diffusions, 1)
    assert found == [Case("qint", "up", 1), Case("int3", "down", 1)]
    assert skipped == {"int2": "no p diffusion to pull it up"}
    found, skipped = spacing.pair_cases(("qint", "int2", "int3"), STATE, diffusions, 0)
    assert found == [Case("qint", "down", 0), Case("int2", "down", 0), Case("int3", "up", 0)]
    assert skipped == {}


def test_coupling():
    text = ".subckt lat Q D GATE_N VDD VSS\nC1 qint int2 1f\nC2 int2 qint 0.5e-15\nC3 qint VSS 2f\n.ends\n"
    found = spacing.coupling(text, "lat", [("qint", "int2"), ("qint", "int3")])
    assert found[("qint", "int2")] * 1e15 == pytest.approx(1.5, abs=1e-9)
    assert found[("qint", "int3")] == 0


@pytest.mark.parametrize("log, message", [
    ("pair 0 1 1.2 abc\n", "unparsed line"),
    ("pair 0 1 1.2\n", "unparsed line"),
    ("pair 0 1 1.2 nan\n", "not finite"),
    ("pair 0 2 1.2 1.2\n", "which the run does not have"),
    ("pair 0 1 1.2 1.2\npair 0 1 1.2 1.2\n", "two results"),
    ("", "no result"),
])
def test_parse_pairs_bad(log, message):
    with pytest.raises(BenchError, match=message):
        spacing.parse_pairs(log, [(0, 1)])

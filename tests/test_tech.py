import ast
import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from gavrel.layout import template
from gavrel.tech import LayerError, RuleError, load_layers, load_rules

REPOSITORY = Path(__file__).resolve().parent.parent
TABLE = REPOSITORY / "gavrel" / "tech" / "sg13g2_rules.csv"
HEADER = "rule,value_um,deck_rule,section,meaning\n"
ROW = "Act.a,0.15,Act.a,5.5 Activ,least Activ width\n"


def kit(*parts):
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2", *parts)


def table(tmp_path, text):
    path = tmp_path / "rules.csv"
    path.write_text(text)
    return path


# rule table refusals

def test_missing_table(tmp_path):
    with pytest.raises(RuleError, match="missing"):
        load_rules(path=tmp_path / "absent.csv")


def test_missing_column(tmp_path):
    path = table(tmp_path, "rule,value_um,deck_rule,section\nAct.a,0.15,Act.a,5.5 Activ\n")
    with pytest.raises(RuleError, match="meaning"):
        load_rules(path=path)


def test_empty_file(tmp_path):
    with pytest.raises(RuleError, match="column"):
        load_rules(path=table(tmp_path, ""))


def test_header_only(tmp_path):
    with pytest.raises(RuleError, match="no rule"):
        load_rules(path=table(tmp_path, HEADER))


@pytest.mark.parametrize("value", ["0.1x", "", "0,1"])
def test_value_does_not_parse(tmp_path, value):
    path = table(tmp_path, HEADER + f'Act.a,"{value}",Act.a,5.5 Activ,least Activ width\n')
    with pytest.raises(RuleError, match="does not parse"):
        load_rules(path=path)


@pytest.mark.parametrize("value", ["-0.1", "-0.005", "nan", "inf"])
def test_value_not_a_size(tmp_path, value):
    path = table(tmp_path, HEADER + f"Act.a,{value},Act.a,5.5 Activ,least Activ width\n")
    with pytest.raises(RuleError, match="finite size"):
        load_rules(path=path)


def test_zero_value_is_accepted(tmp_path):
    rules = load_rules(path=table(tmp_path, HEADER + "M1.c,0.00,M1.c,5.16 Metal1,least Metal1 enclosure of Cont\n"))
    assert rules["M1.c"] == 0


def test_rule_given_twice(tmp_path):
    path = table(tmp_path, HEADER + ROW + "Act.b,0.21,Act.b,5.5 Activ,least Activ space\n" + ROW)
    with pytest.raises(RuleError, match="twice"):
        load_rules(path=path)


@pytest.mark.parametrize("row", [
    "Act.a,0.15,Act.a,5.5 Activ\n",
    "Act.a,0.15\n",
    "Act.a,0.15,Act.a,5.5 Activ,least Activ width,extra\n",
])
def test_wrong_field_count(tmp_path, row):
    with pytest.raises(RuleError, match="number of fields"):
        load_rules(path=table(tmp_path, HEADER + row))


def test_row_without_deck_rule(tmp_path):
    with pytest.raises(RuleError, match="no deck rule"):
        load_rules(path=table(tmp_path, HEADER + "Act.a,0.15,,5.5 Activ,least Activ width\n"))


def test_unknown_kit():
    with pytest.raises(RuleError, match="nokit"):
        load_rules("nokit")


def test_rule_the_table_lacks(tmp_path):
    rules = load_rules(path=table(tmp_path, HEADER + ROW))
    assert rules["Act.a"] == 0.15
    with pytest.raises(RuleError, match="X.y"):
        rules["X.y"]
    with pytest.raises(RuleError, match="X.y"):
        rules.rule("X.y")
    with pytest.raises(RuleError, match="X.y"):
        rules.require("Act.a", "X.y")
    rules.require("Act.a")


# shipped table against the kit

def deck_value(row, defaults, messages):
    """The kit deck's default for one row; Metal2 to Metal5 rules share the Mn values."""
    if row.deck_rule == "*_Offgrid":
        key = "grid"
    else:
        key = re.sub(r"^M([2-5])\.", "Mn.", row.deck_rule).replace(".", "_")
    if key in defaults:
        return float(defaults[key])
    return messages.get(row.deck_rule)


def deck_messages():
    # rules without a key of their own, such as M2.c1, state their value in the maximal deck's messages
    text = kit("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_maximal.drc").read_text()
    return {name: float(value) for name, value in
            re.findall(r'output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)"\)', text)}


def test_rules_match_the_kit_deck():
    rules = load_rules()
    defaults = json.loads(kit("libs.tech", "klayout", "tech", "drc", "rule_decks",
                              "sg13g2_tech_default.json").read_text())["drc_rules"]
    messages = deck_messages()
    checked, unknown, wrong = 0, [], []
    for name in rules.names():
        row = rules.rule(name)
        if row.deck_rule == "none":
            continue
        value = deck_value(row, defaults, messages)
        if value is None:
            unknown.append(name)
        elif abs(value - row.value) > 1e-9:
            wrong.append(f"{name} {row.value} (deck {value})")
        checked += 1
    assert not unknown, f"rules with no default in the kit deck: {unknown}"
    assert not wrong, f"rules that differ from the kit deck: {wrong}"
    assert checked >= 40


def test_deck_key_mapping():
    defaults = {"grid": 0.005, "Mn_c": 0.005, "M1_b": 0.18}
    row = load_rules().rule
    assert deck_value(row("grid"), defaults, {}) == 0.005
    assert deck_value(row("M2.c"), defaults, {}) == 0.005
    assert deck_value(row("M1.b"), defaults, {}) == 0.18
    assert deck_value(row("M2.c1"), defaults, {}) is None


def site_size():
    text = kit("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    block = re.search(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite", text, re.S | re.M)
    assert block, "no SITE CoreSite in the kit's cell LEF"
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1))
    return float(size.group(1)), float(size.group(2))


def rail_width():
    text = kit("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    macro = re.search(r"^MACRO sg13g2_inv_1\s*$(.*?)^END sg13g2_inv_1", text, re.S | re.M).group(1)
    width = float(re.search(r"SIZE\s+(\S+)\s+BY", macro).group(1))
    heights = []
    for pin in ("VDD", "VSS"):
        body = re.search(rf"PIN {pin}\s*$(.*?)END {pin}", macro, re.S | re.M).group(1)
        for rect in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body):
            left, bottom, right, top = map(float, rect)
            if left == 0 and right == width:
                heights.append(round(top - bottom, 6))
    assert len(heights) == 2, f"rails of sg13g2_inv_1: {heights}"
    assert heights[0] == heights[1]
    return heights[0]


def metal2_pitch():
    """The vertical Metal2 track pitch that the flow's ihp-sg13g2 platform gives the block router."""
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set, so the platform's Metal2 tracks can't be read"
    text = (Path(flow) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl").read_text()
    return float(re.search(r"^make_tracks Metal2 .*-x_pitch\s+(\S+)", text, re.M).group(1))


def inverter_shapes(layer):
    layout = db.Layout()
    layout.read(str(kit("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    cell = layout.cell("sg13g2_inv_1")
    index = layout.layer(*load_layers()[layer])
    boxes = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]
    return layout.dbu, boxes


def tie_height():
    dbu, boxes = inverter_shapes("Activ.drawing")
    ties = [box for box in boxes if box.bottom < 0 < box.top]
    assert len(ties) == 1
    return round(ties[0].height() * dbu, 6)


def well_edge():
    dbu, boxes = inverter_shapes("NWell.drawing")
    assert len(boxes) == 1
    return round(boxes[0].bottom * dbu, 6)


KIT_VIEWS = {
    "CoreSite.width": lambda: site_size()[0],
    "CoreSite.height": lambda: site_size()[1],
    "Rail.width": rail_width,
    "Metal2.pitch": metal2_pitch,
    "Tie.height": tie_height,
    "Well.edge": well_edge,
}


TEMPLATE_SIZES = [name for name in load_rules().names() if load_rules().rule(name).deck_rule == "none"]


@pytest.mark.parametrize("name", TEMPLATE_SIZES)
def test_template_size_matches_the_kit(name):
    assert name in KIT_VIEWS, f"{name} is a template size that no test reads from the kit"
    assert load_rules()[name] == pytest.approx(KIT_VIEWS[name](), abs=1e-9)


def test_generators_find_every_rule():
    rules = load_rules()
    missing = [name for name in template.USED if name not in rules]
    assert not missing


# layer map

KIT_LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
              "Metal1.drawing", "Metal1.pin", "Metal1.text", "Via1.drawing", "Metal2.drawing",
              "prBoundary.boundary")


def test_layers_match_the_kit_map():
    root = ElementTree.parse(kit("libs.tech", "klayout", "tech", "sg13g2.lyp")).getroot()
    kit_map = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            kit_map[name.strip()] = (int(layer), int(datatype))
    layers = load_layers()
    for name in KIT_LAYERS:
        assert layers[name] == kit_map[name], name
    assert layers["Metal1.pin"] != layers["Metal1.drawing"]


def test_layers_unknown_kit():
    with pytest.raises(LayerError, match="nokit"):
        load_layers("nokit")


def test_layers_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayerError, match="PDK_ROOT"):
        load_layers()


def test_layers_missing_file(tmp_path):
    with pytest.raises(LayerError, match="missing"):
        load_layers(path=tmp_path / "absent.lyp")
    with pytest.raises(LayerError, match="missing"):
        load_layers(pdk_root=tmp_path)


def test_layers_garbled_source(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties>\n"
                    " <properties><name>Activ.drawing</name><source>1/0</source></properties>\n"
                    " <properties><name>GatPoly.drawing</name><source>1/x</source></properties>\n"
                    "</layer-properties>\n")
    with pytest.raises(LayerError, match="1/x"):
        load_layers(path=path)


def test_layers_empty_map(tmp_path):
    path = tmp_path / "empty.lyp"
    path.write_text("<layer-properties>\n</layer-properties>\n")
    with pytest.raises(LayerError, match="no layer"):
        load_layers(path=path)


def test_layer_not_in_map():
    layers = load_layers()
    assert "Nothing.drawing" not in layers
    with pytest.raises(LayerError, match="Nothing.drawing"):
        layers["Nothing.drawing"]


# generators

# the router's and the placement search's floats are unitless costs, weights and probabilities, and every
# distance they use comes from the template
COST_MODULES = ("router.py", "search.py")


def test_no_literal_dimension_in_generators():
    found = []
    for path in sorted((REPOSITORY / "gavrel" / "layout").glob("*.py")):
        if path.name in COST_MODULES:
            continue
        tree = ast.parse(path.read_text())
        allowed = set()
        if path.name == "template.py":
            for node in tree.body:
                if isinstance(node, ast.Assign) and [target.id for target in node.targets] == ["DBU"]:
                    allowed.add(id(node.value))
        for node in ast.walk(tree):
            if isinstance(node, ast.Constant) and isinstance(node.value, float) and id(node) not in allowed:
                found.append(f"{path.name}:{node.lineno} {node.value}")
    assert not found, f"float literals in the layout generators: {found}"


def test_literal_scan_sees_dbu():
    tree = ast.parse((REPOSITORY / "gavrel" / "layout" / "template.py").read_text())
    values = [node.value for node in ast.walk(tree) if isinstance(node, ast.Constant) and isinstance(node.value, float)]
    assert values == [0.001]

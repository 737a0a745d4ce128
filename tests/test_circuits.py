import ast
import math
from pathlib import Path

import pytest

from gavrel.circuits import Device, build, family, families, load_sizes

REPOSITORY = Path(__file__).resolve().parent.parent
SIZES = REPOSITORY / "cells" / "ga_hiper_lat_1.toml"

# device, kind, drain, gate, source as the architecture's HiPeR table and ring
EXPECTED = {
    "MNIN": ("n", "dn", "D", "VSS"),
    "MPIN": ("p", "dn", "D", "VDD"),
    "MNCA": ("n", "ckb_a", "GATE_N", "VSS"),
    "MPCA": ("p", "ckb_a", "GATE_N", "VDD"),
    "MNCB": ("n", "ckb_b", "GATE_N", "VSS"),
    "MPCB": ("p", "ckb_b", "GATE_N", "VDD"),
    "MN1": ("n", "dn", "ckb_a", "qint"),
    "MP1": ("p", "dn", "GATE_N", "qint"),
    "MN2": ("n", "dn", "ckb_b", "int2"),
    "MP2": ("p", "dn", "GATE_N", "int2"),
    "MPI2": ("p", "int3", "int2", "VDD"),
    "MNI2": ("n", "int3", "int2", "VSS"),
    "MPI1": ("p", "i1p", "int3", "VDD"),
    "MP7": ("p", "int2", "ckb_b", "i1p"),
    "MNI1": ("n", "int2", "int3", "i1n"),
    "MN7": ("n", "i1n", "GATE_N", "VSS"),
    "MP3": ("p", "int1a", "int2", "VDD"),
    "MN3": ("n", "int1a", "qint", "VSS"),
    "MP4": ("p", "int1b", "qint", "VDD"),
    "MN4": ("n", "int1b", "int2", "VSS"),
    "MP5": ("p", "cp", "int1a", "VDD"),
    "MP6": ("p", "qint", "int3", "cp"),
    "MN5": ("n", "qint", "int3", "cn"),
    "MN6": ("n", "cn", "int1b", "VSS"),
    "MNOUT": ("n", "Q", "qint", "VSS"),
    "MPOUT": ("p", "Q", "qint", "VDD"),
}

# the HiPeR paper, Section 3, at 0.30 um a unit of W/L
UNIT = 0.30
RATIOS = {
    1: ("MN2", "MN3", "MN4", "MN5", "MN6", "MN7", "MP3", "MNI1", "MNI2"),
    2: ("MN1", "MP2", "MP5", "MP6", "MP7", "MPI1", "MPI2"),
    4: ("MP1", "MP4"),
}
RING = ("MNIN", "MPIN", "MNCA", "MPCA", "MNCB", "MPCB", "MNOUT", "MPOUT")


@pytest.fixture
def cell():
    return build(SIZES)


def variant(tmp_path, old, new, name="ga_hiper_lat_1"):
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / f"{name}.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def refused(path, *words):
    with pytest.raises(ValueError) as caught:
        load_sizes(path)
    message = str(caught.value)
    for word in words:
        assert word in message, message
    return message


# family data

def test_device_count(cell):
    assert len(cell.devices) == 26
    assert len({device.name for device in cell.devices}) == 26


def test_terminals_as_table(cell):
    assert {device.name for device in cell.devices} == set(EXPECTED)
    for device in cell.devices:
        kind, drain, gate, source = EXPECTED[device.name]
        assert (device.kind, device.drain, device.gate, device.source) == (kind, drain, gate, source), device.name
        assert device.bulk == ("VSS" if kind == "n" else "VDD")
        assert device.length == 0.13


def test_nets(cell):
    assert cell.nets()[:5] == ("Q", "D", "GATE_N", "VDD", "VSS")
    assert set(cell.nets()) == {
        "Q", "D", "GATE_N", "VDD", "VSS",
        "dn", "ckb_a", "ckb_b", "qint", "int1a", "int1b", "int2", "int3",
        "i1p", "i1n", "cp", "cn",
    }
    assert len(cell.nets()) == 17


def test_family_fields():
    hiper = family("hiper")
    assert hiper.NAME == "hiper"
    assert hiper.PORTS == ("Q", "D", "GATE_N", "VDD", "VSS")
    assert hiper.INPUTS == ("D", "GATE_N")
    assert hiper.OUTPUTS == ("Q",)
    assert set(hiper.STORAGE) == {"qint", "int1a", "int1b", "int2", "int3"}
    assert "hiper" in families()


def test_columns_name_every_device_once():
    hiper = family("hiper")
    names = []
    for entry in hiper.COLUMNS:
        # a column is a device name or an (nMOS, pMOS) pair with None for an empty row
        entry = (entry,) if isinstance(entry, str) else entry
        names += [name for name in entry if name is not None]
    assert sorted(names) == sorted(row[0] for row in hiper.TOPOLOGY)


def test_unknown_family():
    with pytest.raises(ValueError, match="nofamily"):
        family("nofamily")


def test_cell_device(cell):
    assert cell.device("MN3").gate == "qint"
    assert [device.name for device in cell.devices] == [row[0] for row in family("hiper").TOPOLOGY]
    with pytest.raises(ValueError, match="MN99"):
        cell.device("MN99")


# sizes

def test_sizes_from_paper(cell):
    for ratio, names in RATIOS.items():
        for name in names:
            assert math.isclose(cell.device(name).total_width, UNIT * ratio), name
    assert cell.device("MNOUT").total_width == 0.74
    assert cell.device("MPOUT").total_width == 1.12
    for name in RING:
        device = cell.device(name)
        assert device.total_width <= (0.74 if device.kind == "n" else 1.12), name
    assert len(RING) + sum(len(names) for names in RATIOS.values()) == 26


def test_device_properties():
    device = Device("MN9", "n", "a", "b", "VSS", 0.3, 3)
    assert device.model == "sg13_lv_nmos"
    assert device.bulk == "VSS"
    assert device.total_width == 0.9
    assert device.length == 0.13
    pmos = Device("MP9", "p", "a", "b", "VDD", 1.12, 2)
    assert pmos.model == "sg13_lv_pmos"
    assert pmos.bulk == "VDD"
    assert pmos.total_width == 2.24
    with pytest.raises(ValueError, match="kind"):
        Device("MX9", "x", "a", "b", "VSS", 0.3, 1)


# size set refusals

def test_missing_file(tmp_path):
    refused(tmp_path / "ga_hiper_lat_1.toml", "cannot be read")


def test_garbled_toml(tmp_path):
    path = variant(tmp_path, 'family = "hiper"', 'family = "hiper')
    refused(path, "not valid TOML")


@pytest.mark.parametrize("key", ["cell", "family"])
def test_missing_top_key(tmp_path, key):
    line = {"cell": 'cell = "ga_hiper_lat_1"\n', "family": 'family = "hiper"\n'}[key]
    refused(variant(tmp_path, line, ""), "missing key", key)


def test_missing_devices_table(tmp_path):
    text = SIZES.read_text()
    path = tmp_path / "ga_hiper_lat_1.toml"
    path.write_text(text.split("[devices]")[0])
    refused(path, "missing key", "devices")


def test_unknown_top_key(tmp_path):
    path = variant(tmp_path, 'family = "hiper"\n', 'family = "hiper"\ndrive = 1\n')
    refused(path, "unknown keys", "drive")


@pytest.mark.parametrize("key", ["width", "fingers"])
def test_missing_device_key(tmp_path, key):
    old = "MN3 = { width = 0.30, fingers = 1 }"
    new = {"width": "MN3 = { fingers = 1 }", "fingers": "MN3 = { width = 0.30 }"}[key]
    refused(variant(tmp_path, old, new), "MN3", key)


def test_unknown_device_key(tmp_path):
    old = "MN3 = { width = 0.30, fingers = 1 }"
    refused(variant(tmp_path, old, "MN3 = { width = 0.30, fingers = 1, widht = 0.3 }"), "MN3", "widht")


def test_device_family_lacks(tmp_path):
    old = "MN3 = { width = 0.30, fingers = 1 }"
    path = variant(tmp_path, old, old + "\nMN99 = { width = 0.30, fingers = 1 }")
    refused(path, "has no device", "MN99")


def test_device_missing_from_file(tmp_path):
    path = variant(tmp_path, "MN3 = { width = 0.30, fingers = 1 }\n", "")
    refused(path, "no size for", "MN3")


@pytest.mark.parametrize("width", ["0", "0.0", "-0.30", '"0.30"', "true", "nan", "inf", "[0.3]"])
def test_width_not_positive_number(tmp_path, width):
    old = "MN3 = { width = 0.30, fingers = 1 }"
    path = variant(tmp_path, old, f"MN3 = {{ width = {width}, fingers = 1 }}")
    refused(path, "MN3", "width", "positive number")


def test_width_just_above_zero(tmp_path):
    old = "MN3 = { width = 0.30, fingers = 1 }"
    sizes = load_sizes(variant(tmp_path, old, "MN3 = { width = 0.001, fingers = 1 }"))
    assert sizes.sizes["MN3"] == (0.001, 1)


def test_integer_width_taken(tmp_path):
    old = "MP4 = { width = 0.60, fingers = 2 }"
    sizes = load_sizes(variant(tmp_path, old, "MP4 = { width = 2, fingers = 1 }"))
    assert sizes.sizes["MP4"] == (2.0, 1)


@pytest.mark.parametrize("fingers", ["0", "-1", "1.5", "2.0", "true", '"2"'])
def test_fingers_not_positive_integer(tmp_path, fingers):
    old = "MN3 = { width = 0.30, fingers = 1 }"
    path = variant(tmp_path, old, f"MN3 = {{ width = 0.30, fingers = {fingers} }}")
    refused(path, "MN3", "fingers", "positive integer")


def test_fingers_taken(tmp_path):
    old = "MN3 = { width = 0.30, fingers = 1 }"
    cell = build(variant(tmp_path, old, "MN3 = { width = 0.30, fingers = 3 }"))
    assert cell.device("MN3").fingers == 3
    assert cell.device("MN3").total_width == 0.9


def test_cell_name_mismatch(tmp_path):
    path = tmp_path / "ga_hiper_lat_2.toml"
    path.write_text(SIZES.read_text())
    refused(path, "does not match", "ga_hiper_lat_2")


def test_unknown_family_in_file(tmp_path):
    refused(variant(tmp_path, 'family = "hiper"', 'family = "nofamily"'), "nofamily")


def test_device_entry_not_table(tmp_path):
    old = "MN3 = { width = 0.30, fingers = 1 }"
    refused(variant(tmp_path, old, "MN3 = 0.30"), "MN3")


# layering

def gavrel_imports(path):
    tree = ast.parse(path.read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
    return {name for name in names if name == "gavrel" or name.startswith("gavrel.")}


@pytest.mark.parametrize("package", ["circuits", "spice"])
def test_ground_layer_imports_no_other_module(package):
    folder = REPOSITORY / "gavrel" / package
    sources = sorted(folder.glob("*.py"))
    assert sources
    for source in sources:
        for name in gavrel_imports(source):
            assert name.startswith(f"gavrel.{package}"), f"{source.name} imports {name}"


# the HiPeR-CG latch: the HiPeR latch with the changes of the HiPeR paper, Section 5

HIPERCG_SIZES = REPOSITORY / "cells" / "ga_hipercg_lat_1.toml"
HIPERCG_CHANGES = {
    "MPI2": ("p", "i2p", "int2", "VDD"),
    "MP8": ("p", "int3", "qint", "i2p"),
    "MN8": ("n", "int3", "qint", "i2n"),
    "MNI2": ("n", "i2n", "int2", "VSS"),
    "MP7": ("p", "int2", "int1a", "i1p"),
    "MN7": ("n", "i1n", "int1b", "VSS"),
    "MN6": ("n", "cn", "int1b", "cm"),
    "MN10": ("n", "cm", "GATE_N", "VSS"),
}
HIPERCG_EXPECTED = EXPECTED | HIPERCG_CHANGES


def test_hipercg_terminals_as_table():
    cell = build(HIPERCG_SIZES)
    assert cell.family is family("hipercg")
    assert {device.name for device in cell.devices} == set(HIPERCG_EXPECTED)
    assert len(cell.devices) == 29
    for device in cell.devices:
        kind, drain, gate, source = HIPERCG_EXPECTED[device.name]
        assert (device.kind, device.drain, device.gate, device.source) == (kind, drain, gate, source), device.name
        assert device.bulk == ("VSS" if kind == "n" else "VDD")


def test_hipercg_nets():
    cell = build(HIPERCG_SIZES)
    assert set(cell.nets()) == {
        "Q", "D", "GATE_N", "VDD", "VSS",
        "dn", "ckb_a", "ckb_b", "qint", "int1a", "int1b", "int2", "int3",
        "i1p", "i1n", "i2p", "i2n", "cp", "cn", "cm",
    }


def test_hipercg_sizes():
    cell = build(HIPERCG_SIZES)
    # TG2 is wider than the paper's so that it writes int2 against I1's C-element at every write-check point
    assert math.isclose(cell.device("MN2").total_width, 2 * UNIT)
    assert math.isclose(cell.device("MP2").total_width, 6 * UNIT)
    for ratio, names in RATIOS.items():
        for name in names:
            if name not in ("MN2", "MP2"):
                assert math.isclose(cell.device(name).total_width, UNIT * ratio), name
    for name in ("MN8", "MN10"):
        assert math.isclose(cell.device(name).total_width, UNIT), name
    assert math.isclose(cell.device("MP8").total_width, 2 * UNIT)


# the DICE latch: node ni pulled up by n(i-1) and down by n(i+1), counting modulo 4

DICE_SIZES = REPOSITORY / "cells" / "ga_dice_lat_1.toml"
DICE_RING = {
    "MNIN": ("n", "dn", "D", "VSS"),
    "MPIN": ("p", "dn", "D", "VDD"),
    "MNDP": ("n", "dp", "dn", "VSS"),
    "MPDP": ("p", "dp", "dn", "VDD"),
    "MNOUT": ("n", "Q", "n1", "VSS"),
    "MPOUT": ("p", "Q", "n1", "VDD"),
}


def dice_expected():
    expected = dict(DICE_RING)
    for i in range(1, 5):
        before, after = (i - 2) % 4 + 1, i % 4 + 1
        data = "dn" if i % 2 else "dp"
        expected[f"MNC{i}"] = ("n", f"ckb_{i}", "GATE_N", "VSS")
        expected[f"MPC{i}"] = ("p", f"ckb_{i}", "GATE_N", "VDD")
        expected[f"MNT{i}"] = ("n", data, f"ckb_{i}", f"n{i}")
        expected[f"MPT{i}"] = ("p", data, "GATE_N", f"n{i}")
        expected[f"MPL{i}"] = ("p", f"n{i}", f"n{before}", "VDD")
        expected[f"MNL{i}"] = ("n", f"n{i}", f"n{after}", "VSS")
    return expected


def test_dice_terminals_as_table():
    cell = build(DICE_SIZES)
    expected = dice_expected()
    assert expected["MPL1"][2] == "n4" and expected["MNL4"][2] == "n1"
    assert {device.name for device in cell.devices} == set(expected)
    assert len(cell.devices) == 30
    for device in cell.devices:
        kind, drain, gate, source = expected[device.name]
        assert (device.kind, device.drain, device.gate, device.source) == (kind, drain, gate, source), device.name


def transfer_gates(cell):
    """Devices that join the input to a storage net."""
    storage = set(cell.family.STORAGE)
    return [device for device in cell.devices
            if {device.drain, device.source} & storage and {device.drain, device.source} & {"dn", "dp"}]


@pytest.mark.parametrize("sizes", [SIZES, HIPERCG_SIZES, DICE_SIZES], ids=lambda path: path.stem)
def test_no_internal_net_opens_two_write_paths(sizes):
    cell = build(sizes)
    gates = transfer_gates(cell)
    written = {device.source for device in gates}
    assert written == set(cell.family.WRITTEN)
    for net in set(cell.nets()) - set(cell.family.PORTS):
        paths = {device.source for device in gates if device.gate == net}
        assert len(paths) <= 1, f"{net} gates the transfer gates of {sorted(paths)}"


def test_write_path_check_sees_a_shared_clock(tmp_path):
    # one clock inverter on the nMOS of both TGs, as in the plan before the review
    cell = build(DICE_SIZES)
    shared = [device if device.name != "MNT2" else Device("MNT2", "n", "dp", "ckb_1", "n2", 0.6, 1)
              for device in cell.devices]
    gates = transfer_gates(type(cell)(cell.name, cell.family, shared))
    assert {device.source for device in gates if device.gate == "ckb_1"} == {"n1", "n2"}


def test_dice_stable_states():
    dice = family("dice")
    for q in (0, 1):
        level = {net: value if q else 1 - value for net, value in dice.STATE.items()}
        assert level["n1"] == level["n3"] != level["n2"] == level["n4"]
        for i in range(1, 5):
            before, after = level[f"n{(i - 2) % 4 + 1}"], level[f"n{i % 4 + 1}"]
            pull_up, pull_down = before == 0, after == 1
            assert pull_up == (level[f"n{i}"] == 1) and pull_down == (level[f"n{i}"] == 0), i
        assert level["n1"] != q


@pytest.mark.parametrize("name", ["hiper", "hipercg", "dice"])
def test_columns_name_every_device_once_in_each_family(name):
    module = family(name)
    names = [device for pair in module.COLUMNS for device in pair if device is not None]
    assert sorted(names) == sorted(row[0] for row in module.TOPOLOGY)
    assert set(module.STATE) == set(module.STORAGE)


def test_benches_import_the_ground_layer_only():
    ground = ("gavrel.benches", "gavrel.circuits", "gavrel.spice", "gavrel.tech")
    sources = sorted((REPOSITORY / "gavrel" / "benches").glob("*.py"))
    assert sources
    for source in sources:
        for name in gavrel_imports(source):
            assert name.startswith(ground), f"{source.name} imports {name}"

import math
import re
import time
from pathlib import Path

import pytest

from gavrel import cli
from gavrel.layout import array
from gavrel.layout.array import AccessError

CASES = Path(__file__).resolve().parent / "cases" / "access"

PLANTED = """
VERSION 5.7 ;
MACRO ga_small_lat_1
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.5 0.9 2.2 ;
    END
  END D
  PIN GATE_N
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.5 1.5 1.9 2.2 ;
    END
  END GATE_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.5 1.5 3.9 2.2 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.2 1.0 3.2 3.0 ;
  END
END ga_small_lat_1

MACRO ga_big_lat_1
  CLASS CORE ;
  SIZE 9.6 BY 3.78 ;
  PIN D
    DIRECTION INPUT ;
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
  END CLK
  PIN SE
    DIRECTION INPUT ;
  END SE
  PIN Q
    DIRECTION OUTPUT ;
  END Q
  PIN QN
    DIRECTION OUTPUT ;
  END QN
  PIN VDD
    USE POWER ;
  END VDD
  PIN VSS
    USE GROUND ;
  END VSS
END ga_big_lat_1

END LIBRARY
"""

FLIPS = {"N": "N", "FN": "N", "FS": "FS", "S": "FS"}

TRACKS = """make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
"""


@pytest.fixture(scope="module")
def kit():
    files = array.platform_files()
    library = array.read_lef(files["kit"])
    return library.macros, library.sites[array.SITE], array.read_tracks(files["tracks"].read_text())


@pytest.fixture(scope="module")
def cells():
    return list(array.parse_lef(PLANTED).macros.values())


@pytest.fixture(scope="module")
def built(cells, kit):
    return array.build_array(cells, *kit)


def def_offsets(text, pitch):
    """Metal2 offsets of every instance in a DEF text, keyed by macro, orientation and the orientation of its row."""
    rows = dict((int(y), orient) for y, orient in re.findall(r"^ROW \S+ CoreSite 0 (\d+) (N|FS) ", text, re.MULTILINE))
    offsets = {}
    for macro, x, y, orient in re.findall(r"^- \S+ (\S+) \+ FIXED \( (\d+) (\d+) \) (\S+) ;$", text, re.MULTILINE):
        offsets.setdefault((macro, orient, rows[int(y)]), set()).add(int(x) % pitch)
    return offsets


def every_offset(site_width, pitch):
    return {k * site_width % pitch for k in range(pitch)}


def without(text, name):
    """PLANTED with the named pin of ga_small_lat_1 cut out."""
    return re.sub(rf"  PIN {name}\n.*?  END {name}\n", "", text, count=1, flags=re.DOTALL)


# LEF reading

def test_pins_come_from_the_lef(cells):
    small, big = cells
    assert [(pin.name, pin.direction, pin.use) for pin in small.pins] == [
        ("D", "INPUT", "SIGNAL"), ("GATE_N", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"),
        ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
    assert (small.width, small.height) == (4.8, 3.78)
    assert [pin.name for pin in big.signal_pins()] == ["D", "CLK", "SE", "Q", "QN"]


def test_kit_pins_come_from_the_platform_lef(kit):
    macros, site, _ = kit
    assert site == (0.48, 3.78)
    assert {pin.name: pin.direction for pin in macros["sg13g2_nand2_1"].signal_pins()} == {
        "Y": "OUTPUT", "A": "INPUT", "B": "INPUT"}


def test_committed_lef_reads(kit):
    library = array.read_lef(Path(__file__).resolve().parent.parent / "lib" / "lef" / "ga_hiper_lat_1.lef")
    macro = library.macros["ga_hiper_lat_1"]
    assert array.check_cell(macro, kit[1]) == []
    assert {pin.name for pin in macro.signal_pins()} == {"D", "GATE_N", "Q"}


def test_lef_without_pin_fails(kit, tmp_path):
    text = PLANTED.split("MACRO ga_big_lat_1")[0] + "END LIBRARY\n"
    for name in ("D", "GATE_N", "Q", "VDD", "VSS"):
        text = without(text, name)
    macro = array.parse_lef(text).macros["ga_small_lat_1"]
    assert macro.pins == []
    assert "ga_small_lat_1 has no signal PIN" in array.check_cell(macro, kit[1])
    (tmp_path / "empty.lef").write_text(text)
    with pytest.raises(AccessError, match="no signal PIN"):
        array.read_cells(tmp_path, kit[0], kit[1])


def test_lef_with_supplies_only_fails(kit):
    text = without(without(without(PLANTED, "D"), "GATE_N"), "Q")
    macro = array.parse_lef(text).macros["ga_small_lat_1"]
    assert array.check_cell(macro, kit[1]) == ["ga_small_lat_1 has no signal PIN"]


def test_pin_without_direction_fails(kit):
    text = PLANTED.replace("    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n", "    USE SIGNAL ;\n", 1)
    macro = array.parse_lef(text).macros["ga_small_lat_1"]
    assert array.check_cell(macro, kit[1]) == ["ga_small_lat_1 pin Q has DIRECTION None"]


def test_cell_without_ground_fails(kit):
    macro = array.parse_lef(without(PLANTED, "VSS")).macros["ga_small_lat_1"]
    assert array.check_cell(macro, kit[1]) == ["ga_small_lat_1 has no PIN of USE GROUND"]


def test_height_just_past_a_row_fails(kit):
    for height, problems in (("3.78", 0), ("3.781", 1), ("3.779", 1)):
        macro = array.parse_lef(PLANTED.replace("SIZE 4.8 BY 3.78", f"SIZE 4.8 BY {height}")).macros["ga_small_lat_1"]
        assert len(array.check_cell(macro, kit[1])) == problems


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("  END Q\n", "  END D\n", 1),
    lambda text: text.replace("SIZE 4.8 BY 3.78", "SIZE 4.8 3.78", 1),
    lambda text: text.replace("SIZE 4.8 BY", "SIZE four BY", 1),
    lambda text: text.replace("USE SIGNAL ;", "USE ;", 1),
    lambda text: text.split("END ga_big_lat_1")[0],
    lambda text: text.replace("END LIBRARY", "MACRO ga_small_lat_1\nEND ga_small_lat_1\nEND LIBRARY"),
])
def test_garbled_lef_fails(garble):
    with pytest.raises(AccessError):
        array.parse_lef(garble(PLANTED))


def test_folder_without_lef_fails(kit, tmp_path):
    with pytest.raises(AccessError, match="no LEF"):
        array.read_cells(tmp_path, kit[0], kit[1])


def test_lef_without_macro_fails(kit, tmp_path):
    (tmp_path / "nothing.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(AccessError, match="has no MACRO"):
        array.read_cells(tmp_path, kit[0], kit[1])


def test_cell_named_like_a_kit_cell_fails(kit, tmp_path):
    (tmp_path / "clash.lef").write_text(PLANTED.replace("ga_small_lat_1", "sg13g2_inv_1"))
    with pytest.raises(AccessError, match="defined twice"):
        array.read_cells(tmp_path, kit[0], kit[1])


# array and nets

def test_every_flip_of_every_cell_is_placed_in_its_row(built, cells):
    placed = [(instance.macro.name, instance.orient) for instance in built.instances if instance.gavrel]
    assert sorted(placed) == sorted((cell.name, flip) for cell in cells for flip in FLIPS for _ in range(7))
    rows = dict(built.rows)
    for instance in built.instances:
        assert instance.y in rows
        if instance.gavrel:
            assert rows[instance.y] == FLIPS[instance.orient]
        else:
            assert instance.orient == rows[instance.y]


def test_every_signal_pin_of_every_cell_meets_a_kit_cell(built):
    nets = {}
    for net in built.nets:
        for term in [net.driver, *net.loads]:
            assert term not in nets, f"{term} is on two nets"
            nets[term] = net
    checked = 0
    for index, instance in enumerate(built.instances):
        if not instance.gavrel:
            continue
        for pin in instance.macro.signal_pins():
            net = nets[(index, pin.name)]
            others = [term for term in [net.driver, *net.loads] if term != (index, pin.name)]
            assert others and not any(built.instances[term[0]].gavrel for term in others)
            if pin.direction == "OUTPUT":
                assert net.driver == (index, pin.name)
            else:
                driver = built.instances[net.driver[0]]
                assert not driver.gavrel
                assert {p.name: p.direction for p in driver.macro.pins}[net.driver[1]] == "OUTPUT"
            checked += 1
    assert checked == 7 * 4 * (3 + 5)


def test_every_kit_input_is_driven(built):
    loads = {term for net in built.nets for term in net.loads}
    drivers = {net.driver for net in built.nets}
    for index, instance in enumerate(built.instances):
        for pin in instance.macro.signal_pins():
            if instance.gavrel:
                continue
            if pin.direction == "OUTPUT":
                assert (index, pin.name) not in loads
            else:
                assert (index, pin.name) in loads and (index, pin.name) not in drivers
    for net in built.nets:
        assert net.loads, f"{net.name} has no load"


def test_cells_abut_on_sites_inside_the_die(built):
    site_width, row_height = built.site
    for y, _ in built.rows:
        row = sorted((instance for instance in built.instances if instance.y == y), key=lambda item: item.x)
        for left, right in zip(row, row[1:]):
            assert left.x + round(left.macro.width * 1000) <= right.x
        for instance in row:
            assert instance.x % site_width == 0
            assert 0 <= instance.x and instance.x + round(instance.macro.width * 1000) <= built.width
    assert built.height == len(built.rows) * row_height


def test_group_and_width_follow_the_biggest_cell_in_either_order(cells, kit):
    forward = array.build_array(cells, *kit)
    backward = array.build_array(cells[::-1], *kit)
    assert forward.width == backward.width
    assert len(forward.instances) == len(backward.instances)
    kit_in_rows = [instance for instance in forward.instances
                   if not instance.gavrel and instance.y in (3780, 7560)]
    # one flip-flop and a group before the first cell, a group after every cell; five pins make the group
    assert len(kit_in_rows) == 2 * (1 + 5 + 7 * 2 * 2 * 5)


def test_nearest_takes_the_least_distance_in_either_order(kit):
    macros, _, _ = kit
    inv = macros["sg13g2_inv_1"]
    instances = [array.Instance("origin", inv, 0, 0, "N", False),
                 array.Instance("far", inv, 9600, 0, "N", False),
                 array.Instance("near", inv, 1440, 0, "N", False)]
    candidates = [(1, "A"), (2, "A")]
    assert array.nearest(instances, 0, candidates) == (2, "A")
    assert array.nearest(instances, 0, candidates[::-1]) == (2, "A")


def test_no_cell_fails(kit):
    with pytest.raises(AccessError, match="no Gavrel cell"):
        array.build_array([], *kit)


def test_def_lists_every_instance_and_net(built, tmp_path):
    path = tmp_path / "array.def"
    array.write_def(built, path)
    text = path.read_text()
    assert f"COMPONENTS {len(built.instances)} ;" in text
    assert len(re.findall(r"^- \S+ \S+ \+ FIXED \( \d+ \d+ \) (N|FN|FS|S) ;$", text, re.MULTILINE)) == len(built.instances)
    assert len(re.findall(r"^- net_\d+ .* \+ USE SIGNAL ;$", text, re.MULTILINE)) == len(built.nets)
    for flip in FLIPS:
        for offset in range(0, 420, 60):
            assert f"( ga_small_lat_1_{flip}_{offset} GATE_N )" in text
            assert f"( ga_big_lat_1_{flip}_{offset} QN )" in text


# track offsets

def test_tracks_of_the_platform(kit):
    _, site, tracks = kit
    assert tracks == (0, 420)
    assert array.track_offsets(round(site[0] * 1000), tracks) == [0, 60, 120, 180, 240, 300, 360]
    assert array.track_offsets(480, (40, 420)) == [20, 80, 140, 200, 260, 320, 380]
    assert array.track_offsets(480, (0, 480)) == [0]


def check_def_offsets(macros, kit, tmp_path):
    """Write the array of the macros and check the offsets of its DEF, counted here from the text alone."""
    _, site, tracks = kit
    path = tmp_path / "array.def"
    array.write_def(array.build_array(macros, *kit), path)
    text = path.read_text()
    site_width, pitch = round(site[0] * 1000), tracks[1]
    offsets = def_offsets(text, pitch)
    for macro in macros:
        for flip, row in FLIPS.items():
            assert offsets.get((macro.name, flip, row)) == every_offset(site_width, pitch), (macro.name, flip)
    assert len(every_offset(site_width, pitch)) == 7
    assert {key[1:] for key in offsets if key[0] in {macro.name for macro in macros}} == set(FLIPS.items())
    assert array.offset_gaps(text, [macro.name for macro in macros], site_width, tracks) == []
    return text


def test_def_takes_every_offset_in_every_flip(cells, kit, tmp_path):
    check_def_offsets(cells, kit, tmp_path)
    check_def_offsets(cells[::-1], kit, tmp_path)


def test_def_of_the_committed_cell_takes_every_offset(kit, tmp_path):
    # 28 sites wide, a whole number of pitches
    library = array.read_lef(Path(__file__).resolve().parent.parent / "lib" / "lef" / "ga_hiper_lat_1.lef")
    check_def_offsets(list(library.macros.values()), kit, tmp_path)


def test_def_takes_every_offset_when_a_step_is_whole_pitches(kit, tmp_path):
    # seven sites and a seven-site group of inv_1 and nand2_1 bring every instance back to the same offset
    text = without(PLANTED.split("MACRO ga_big_lat_1")[0], "GATE_N").replace("SIZE 4.8 BY", "SIZE 3.36 BY")
    macro = array.parse_lef(text + "END LIBRARY\n").macros["ga_small_lat_1"]
    assert len(macro.signal_pins()) == 2
    text = check_def_offsets([macro], kit, tmp_path)
    placed = sorted(int(x) for x in re.findall(r"^- ga_small_lat_1_F?S_\d+ \S+ \+ FIXED \( (\d+) ", text, re.MULTILINE))
    assert {right - left for left, right in zip(placed, placed[1:])} == {14 * 480, 15 * 480}


@pytest.fixture(scope="module")
def small_def(cells, kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("def") / "array.def"
    array.write_def(array.build_array(cells[:1], *kit), path)
    return path.read_text()


def test_instance_one_site_off_its_offset_fails(small_def):
    line = re.search(r"^- ga_small_lat_1_S_120 ga_small_lat_1 \+ FIXED \( (\d+) (\d+) \) S ;$", small_def, re.MULTILINE)
    assert array.offset_gaps(small_def, ["ga_small_lat_1"], 480, (0, 420)) == []
    moved = small_def.replace(line.group(0), line.group(0).replace(f"( {line.group(1)} ", f"( {int(line.group(1)) + 480} "))
    # the moved instance lands on 180, which another S instance already takes
    assert array.offset_gaps(moved, ["ga_small_lat_1"], 480, (0, 420)) == ["ga_small_lat_1 S misses the offsets 120"]


def test_missing_instance_fails(small_def):
    count = int(re.search(r"^COMPONENTS (\d+) ;$", small_def, re.MULTILINE).group(1))
    text = re.sub(r"^- ga_small_lat_1_N_0 .*\n", "", small_def, flags=re.MULTILINE)
    text = text.replace(f"COMPONENTS {count} ;", f"COMPONENTS {count - 1} ;")
    assert array.offset_gaps(text, ["ga_small_lat_1"], 480, (0, 420)) == ["ga_small_lat_1 N misses the offsets 0"]
    assert array.offset_gaps(text, ["ga_small_lat_1", "ga_big_lat_1"], 480, (0, 420))[1:] == [
        f"ga_big_lat_1 {flip} misses the offsets 0, 60, 120, 180, 240, 300, 360" for flip in ("FS", "S", "N", "FN")]


def test_wider_pitch_fails(small_def):
    # a 0.54 um pitch has nine offsets on 0.48 um sites, and the array was built for seven
    assert array.offset_gaps(small_def, ["ga_small_lat_1"], 480, (0, 480)) == []
    gaps = array.offset_gaps(small_def, ["ga_small_lat_1"], 480, (0, 540))
    assert len(gaps) == 4 and all(gap.count(",") == 1 for gap in gaps), gaps


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("END COMPONENTS", "END COMPS"),
    lambda text: re.sub(r"COMPONENTS (\d+) ;", lambda found: f"COMPONENTS {int(found.group(1)) + 1} ;", text),
    lambda text: text.replace(" + FIXED ( ", " + FIXED ( x", 1),
    lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 2000 ;"),
    lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""),
    lambda text: text.replace("END COMPONENTS", "END COMPONENTS\nCOMPONENTS 0 ;\nEND COMPONENTS"),
    lambda text: text.split("COMPONENTS")[0],
    lambda text: "",
])
def test_garbled_def_fails(small_def, garble):
    with pytest.raises(AccessError):
        array.offset_gaps(garble(small_def), ["ga_small_lat_1"], 480, (0, 420))


@pytest.mark.parametrize("tracks, message", [
    ("", "Metal2 tracks 0 times"),
    (TRACKS + TRACKS.splitlines()[1], "Metal2 tracks 2 times"),
    (TRACKS.replace("-x_pitch 0.42 ", ""), "no -x_pitch"),
    (TRACKS.replace("-x_offset 0.0 -x_pitch", "-x_pitch"), "no -x_offset"),
    (TRACKS.replace("-x_pitch 0.42", "-x_pitch 0.42 0.42"), "garbled"),
    (TRACKS.replace("-x_pitch 0.42", "-x_pitch wide"), "not a number"),
    (TRACKS.replace("-x_pitch 0.42", "-x_pitch 0.4205"), "off the"),
    (TRACKS.replace("-x_pitch 0.42", "-x_pitch 0"), "-x_pitch is 0"),
    (TRACKS.replace("-x_pitch 0.42", "-x_pitch -0.42"), "-x_pitch is -0.42"),
])
def test_garbled_tracks_fail(tracks, message):
    with pytest.raises(AccessError, match=message):
        array.read_tracks(tracks)


def test_tracks_just_on_the_grid_read():
    assert array.read_tracks(TRACKS) == (0, 420)
    assert array.read_tracks(TRACKS.replace("-x_pitch 0.42", "-x_pitch 0.421")) == (0, 421)
    assert array.read_tracks(TRACKS.replace("-x_offset 0.0 -x_pitch", "-x_offset 0.001 -x_pitch")) == (1, 420)


# platform settings

def test_routing_layers_of_the_config():
    text = "export MIN_ROUTING_LAYER    ?= Metal2\nexport MAX_ROUTING_LAYER ?= Metal5\n"
    assert array.routing_layers(text) == {"MIN_ROUTING_LAYER": "Metal2", "MAX_ROUTING_LAYER": "Metal5"}
    with pytest.raises(AccessError, match="MAX_ROUTING_LAYER 0 times"):
        array.routing_layers(text.splitlines()[0])
    with pytest.raises(AccessError, match="MIN_ROUTING_LAYER 2 times"):
        array.routing_layers(text + "export MIN_ROUTING_LAYER = Metal1\n")


def test_platform_settings_are_read():
    files = array.platform_files()
    assert array.routing_layers(files["config"].read_text()) == {
        "MIN_ROUTING_LAYER": "Metal2", "MAX_ROUTING_LAYER": "Metal5"}


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(AccessError, match="FLOW_HOME"):
        array.platform_files()


def test_missing_platform_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(AccessError, match="sg13g2_tech.lef is missing"):
        array.platform_files()


def test_missing_openroad_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AccessError, match="openroad is not on PATH"):
        array.run(CASES / "covered", tmp_path / "run")


# router log and report

def planted_log(violations=(3, 0), drop=(), extra=(), routed="1"):
    lines = [
        "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer Via1",
        "[INFO GRT-0014] Routed nets: 12",
        "[INFO DRT-0165] Start pin access.",
        "[INFO DRT-0078]   Complete 31 pins.",
        "#unique  instances     = 9",
        "#stdCellPinNoAp        = 0",
        "#macroNoAp             = 0",
        "[INFO DRT-0166] Complete pin access.",
        *extra,
        *(f"[INFO DRT-0199]   Number of violations = {count}." for count in violations),
        "[INFO DRT-0198] Complete detail routing.",
        f"gavrel routed: {routed}",
        "gavrel access done",
    ]
    return "\n".join(line for line in lines if not any(line.startswith(prefix) for prefix in drop)) + "\n"


VIOLATION = "violation type: Metal Spacing\n\tsrcs: net:net_7\n\tbbox = (2.4100, 5.6150) - (2.4200, 5.8600) on Layer Metal2\n"


def test_no_violation_passes():
    outcome = array.judge(planted_log(), "", 0)
    assert outcome.failure is None
    assert (outcome.violations, outcome.unique, outcome.pin_access) == (0, 9, [])


def test_one_violation_fails():
    assert array.parse_report(VIOLATION) == 1
    outcome = array.judge(planted_log(violations=(3, 1)), VIOLATION, 0)
    assert outcome.violations == 1
    assert outcome.failure == "1 violations are left after detailed routing"


def test_last_count_of_the_log_counts_in_either_order():
    assert array.judge(planted_log(violations=(1, 0)), "", 0).failure is None
    assert array.judge(planted_log(violations=(0, 1)), VIOLATION, 0).failure == "1 violations are left after detailed routing"


def test_report_and_log_disagreeing_fails_in_either_order():
    assert "holds 0 violations, but the log ends with 1" in array.judge(planted_log(violations=(1,)), "", 0).failure
    assert "holds 1 violations, but the log ends with 0" in array.judge(planted_log(violations=(0,)), VIOLATION, 0).failure


@pytest.mark.parametrize("line", [
    "[ERROR DRT-0073] No access point for ga_small_lat_1_FN/Q (ga_small_lat_1).",
    "[WARNING DRT-0086] Pin does not have an access point.",
    "[WARNING GRT-0274] Pin 2 of net net_3 is hard to access.",
])
def test_pin_access_message_fails(line):
    outcome = array.judge(planted_log(extra=[line]), "", 0)
    assert outcome.pin_access == [line]
    assert outcome.failure.startswith("1 pin-access errors")


def test_unknown_warning_inside_pin_access_fails():
    text = planted_log().replace("#macroNoAp", "[WARNING DRT-9999] Something odd.\n#macroNoAp")
    outcome = array.judge(text, "", 0)
    assert outcome.pin_access == ["[WARNING DRT-9999] Something odd."]


def test_pin_without_access_point_in_the_summary_fails():
    for count, errors in (("0", 0), ("1", 1)):
        outcome = array.judge(planted_log().replace("#stdCellPinNoAp        = 0", f"#stdCellPinNoAp = {count}"), "", 0)
        assert len(outcome.pin_access) == errors


def test_missing_report_fails():
    assert array.judge(planted_log(), None, 0).failure == "the DRC report of the detailed router is missing"


@pytest.mark.parametrize("report", [
    "hello\n",
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\n\tbbox = (1, 2) - (3) on Layer Metal2\n",
    "\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n",
    VIOLATION + "violation type: Short\nviolation type: Short\n",
])
def test_garbled_report_fails(report):
    with pytest.raises(AccessError):
        array.parse_report(report)
    assert array.judge(planted_log(), report, 0).failure.startswith("DRC report")


@pytest.mark.parametrize("prefix", [
    "[INFO DRT-0165]", "[INFO DRT-0166]", "[INFO GRT-0014]", "[INFO DRT-0198]", "[INFO DRT-0199]",
    "#stdCellPinNoAp", "#macroNoAp", "gavrel routed", "gavrel access done",
])
def test_missing_log_line_fails(prefix):
    outcome = array.judge(planted_log(drop=[prefix]), "", 0)
    assert outcome.failure, prefix


def test_empty_log_fails():
    assert array.judge("", "", 0).failure


def test_unrouted_nets_fail():
    assert array.judge(planted_log(routed="0"), "", 0).failure == "nets are left unrouted (gavrel routed: 0)"


def test_error_line_fails():
    text = planted_log(extra=["[ERROR GRT-0116] Global routing finished with congestion."])
    assert array.judge(text, "", 0).failure == "[ERROR GRT-0116] Global routing finished with congestion."


def test_openroad_exit_code_fails():
    assert array.judge(planted_log(), "", 1).failure == "openroad exited with 1"
    assert array.judge(planted_log(), "", -11).failure == "openroad exited with -11"


# real runs

def real_run(folder, tmp_path, capsys):
    start = time.monotonic()
    code = cli.main(["access", "--lef", str(folder), "--out", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    print(f"{folder.name}: {time.monotonic() - start:.1f} s")
    return code, printed


def pending_keys():
    text = (Path(__file__).resolve().parent.parent / "signoff" / "pending").read_text()
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def test_pin_under_metal1_obstruction_fails(tmp_path, capsys):
    code, printed = real_run(CASES / "covered", tmp_path, capsys)
    # OpenROAD lands a via on a pin buried in the cell's own Metal1 obstruction and reports no error, so this
    # case is a known miss of the array check; it stays listed on signoff/pending for as long as it passes
    caught = code == 1 and "access: FAIL" in printed
    assert caught != ("plan:access:covered_pin" in pending_keys()), printed


def test_pin_under_metal1_and_metal2_obstructions_fails(tmp_path, capsys):
    code, printed = real_run(CASES / "buried", tmp_path, capsys)
    assert code == 1, printed
    # one error for each of the four flips at each of the seven offsets
    assert "FAIL 28 pin-access errors, the first: [ERROR DRT-0073] No access point for ga_buried_1_" in printed
    assert re.search(r"^access: 176 instances, \? unique in pin access, 148 nets, \? violations, 28 pin-access errors, "
                     r"[\d.]+ s$", printed, re.MULTILINE)
    log = (tmp_path / "run" / "route.log").read_text()
    named = set(re.findall(r"^\[ERROR DRT-0073\] No access point for (\S+)/A \(ga_buried_1\)\.$", log, re.MULTILINE))
    assert named == {f"ga_buried_1_{flip}_{offset}" for flip in FLIPS for offset in range(0, 420, 60)}

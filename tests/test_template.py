import re

import pytest

from gavrel.layout.template import USED, TemplateError, build_template, poly_contacts_clear, spread
from gavrel.tech import load_rules

from conftest import TABLE, table_with, table_without


# values at the limit of a guard, the same values one grid step past it and the guard's message
LIMITS = [
    # Gat.c 185 nm is on the grid, 181 nm is not
    pytest.param({"Gat.c": "0.185"}, {"Gat.c": "0.181"}, "off the 5 nm drawing grid", id="grid"),
    # diffusion ends 510 - 2 * (80 + 70) = 210 = Act.b
    pytest.param({"Act.b": "0.21"}, {"Act.b": "0.215"}, "two diffusion ends do not fit", id="diffusion-ends"),
    # 510 // 2 - 65 - (80 + Cnt.c) >= 0 up to Cnt.c 110, and Act.b 120 <= 510 - 2 * (80 + 115) keeps the ends apart
    pytest.param({"Act.b": "0.12", "Cnt.c": "0.11"}, {"Act.b": "0.12", "Cnt.c": "0.115"}, "shorter than Act.c",
                 id="contact-past-gate-middle"),
    # Act.c <= 510 - 130 - Gat.d 70 = 310
    pytest.param({"Act.c": "0.31"}, {"Act.c": "0.315"}, "shorter than Act.c", id="act-c"),
    # pads 80 + M1.c1 = 345, and 2 * 345 - M1.b 180 = 510 <= pitch 510
    pytest.param({"M1.c1": "0.265"}, {"M1.c1": "0.27"}, "contact pads two columns apart", id="contact-pads"),
    # n row 1750 - NW.d - n_outer 480 >= least finger 300 up to NW.d 970
    pytest.param({"NW.d": "0.97"}, {"NW.d": "0.975"}, "row kept clear of the gate tracks", id="n-row"),
    # p row p_outer 3300 - (1750 + NW.c) >= least finger 300 up to NW.c 1250
    pytest.param({"NW.c": "1.25"}, {"NW.c": "1.255"}, "row kept clear of the gate tracks", id="p-row"),
    # n_outer 180 + pSD.j less bus top 150 + 70 + 130 >= Gat.d 70 down to pSD.j 240
    pytest.param({"pSD.j": "0.24"}, {"pSD.j": "0.235"}, "poly buses do not fit", id="n-bus"),
    # bus bottom 3780 - 150 - 70 - 130 less p_outer 3600 - pSD.i >= Gat.d 70 down to pSD.i 240
    pytest.param({"pSD.i": "0.24"}, {"pSD.i": "0.235"}, "poly buses do not fit", id="p-bus"),
]


@pytest.mark.parametrize("limit, past, message", LIMITS)
def test_table_at_a_limit_builds(tmp_path, limit, past, message):
    build_template(table_with(tmp_path, limit))


@pytest.mark.parametrize("limit, past, message", LIMITS)
def test_table_a_grid_step_past_a_limit_is_refused(tmp_path, limit, past, message):
    with pytest.raises(TemplateError, match=re.escape(message)):
        build_template(table_with(tmp_path, past))


# contact lines 3150 - 630 = 2520 < M1.a 160 + M1.b 2365
def test_contact_lines_closer_than_two_tracks_are_refused(tmp_path):
    with pytest.raises(TemplateError, match="fewer than two routing tracks"):
        build_template(table_with(tmp_path, {"M1.b": "2.365"}))


# Two tracks one least pitch apart are taken, but the table is then refused at the rows. The only gate track sits on
# a contact line 150 nm inside a row, and gate_clear keeps that row's inner edge 220 nm short of the track.
def test_contact_lines_one_least_pitch_apart_pass_to_the_rows(tmp_path):
    assert spread(630, 3150, 160 + 2360, 5) == (630, 3150)
    with pytest.raises(TemplateError, match="row kept clear of the gate tracks"):
        build_template(table_with(tmp_path, {"M1.b": "2.36"}))


# test_long_gate_table_meets_the_pad_to_gate_limit refuses the long gate at Gat.b 0.395, and here pSD.i and pSD.j
# 0.33 make room for its buses, so 0.39 builds
# pad to gate 700 - 150 - 160 = 390 = Gat.b, and 510 - 150 = 2 * 20 + 320 below the n row
def test_long_gate_table_at_the_pad_to_gate_limit_builds(tmp_path):
    values = {"Gat.a": "0.32", "Gat.d": "0.02", "pSD.i": "0.33", "pSD.j": "0.33", "Gat.b": "0.39"}
    assert build_template(table_with(tmp_path, values)).pitch == 700


# test_template_refuses_a_table_without_a_rule takes out each of these in turn
def test_table_of_the_used_rules_alone_builds(tmp_path):
    lines = TABLE.read_text().splitlines(keepends=True)
    kept = lines[:1] + [line for line in lines[1:] if line.split(",")[0] in USED]
    assert len(kept) == len(USED) + 1 < len(lines)
    path = tmp_path / "rules.csv"
    path.write_text("".join(kept))
    build_template(load_rules(path=path))


@pytest.mark.parametrize("missing", USED)
def test_template_refuses_a_table_without_a_rule(tmp_path, missing):
    with pytest.raises(TemplateError, match=missing.replace(".", r"\.")):
        build_template(table_without(tmp_path, missing))


# poly contacts on neighbouring gates: the 0.51 um pitch less a 0.30 um pad leaves 0.21 um between two pads

def test_poly_pads_at_gat_b_are_taken(tmp_path):
    assert build_template(table_with(tmp_path, {"Gat.b": "0.21"})).pitch == 510


def test_poly_pads_a_grid_step_closer_than_gat_b_are_refused(tmp_path):
    with pytest.raises(TemplateError, match="poly contacts on neighbouring gates"):
        build_template(table_with(tmp_path, {"Gat.b": "0.215"}))


# a gate longer than the pad (0.32 um against 0.30) makes the pad's space to the next gate the closer one: the
# pitch is 0.70 um, the pads 0.40 apart and a pad 0.39 from the next gate
@pytest.mark.parametrize("space, clear", [(390, True), (395, False), (400, False)])
def test_poly_pad_to_the_next_gate(space, clear):
    assert poly_contacts_clear(700, 300, 160, space) is clear


@pytest.mark.parametrize("space, clear", [(210, True), (215, False)])
def test_poly_pad_to_the_next_pad(space, clear):
    assert poly_contacts_clear(510, 300, 65, space) is clear


def test_long_gate_table_meets_the_pad_to_gate_limit(tmp_path):
    # such a gate leaves no room for the poly buses, so the table is refused there once the contacts pass
    long_gate = {"Gat.a": "0.32", "Gat.d": "0.02"}
    with pytest.raises(TemplateError, match="poly contacts on neighbouring gates"):
        build_template(table_with(tmp_path, long_gate | {"Gat.b": "0.395"}))
    with pytest.raises(TemplateError, match="poly buses"):
        build_template(table_with(tmp_path, long_gate | {"Gat.b": "0.39"}))

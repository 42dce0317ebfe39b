import klayout.db as kdb
import pytest

from anstil.wide_space import SpaceError, check, main, rules

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
ACTIV = (1, 0)


def leaf(tmp_path, boxes, name="leaf", dbu=0.001):
    """A GDS whose top cell holds the boxes, given as (layer, x1, y1, x2, y2) in um, one level down."""
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    inner = layout.create_cell("shapes")
    top.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))
    for layer, *box in boxes:
        inner.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def island_beside_plate(gap, run=1.2, layer=METAL5, island=1.2, x=0.0):
    """A 10 by 5 um plate and an island of the given width to its right, level with its bottom."""
    return [(layer, x, 0.0, x + 10.0, 5.0), (layer, x + 10.0 + gap, 0.0, x + 10.0 + gap + island, run)]


# KIT RULES
def test_rules_read_from_the_kit():
    table = rules()
    assert table["M5.e"] == (0.24, 0.39, 1.0)
    assert table["M1.e"] == (0.22, 0.3, 1.0)
    assert table["M3.f"] == (0.6, 10.0, 10.0)
    assert len(table) == 10


def test_missing_kit_fails(tmp_path):
    with pytest.raises(SpaceError, match="no rule table"):
        rules(tmp_path)


def test_garbled_rule_table_fails(tmp_path):
    table = tmp_path / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    table.parent.mkdir(parents=True)
    table.write_text('{"drc_rules": {"M1_e": 0.22}}')
    with pytest.raises(SpaceError, match="no usable M1_e"):
        rules(tmp_path)


# KNOWN ANSWERS
def test_two_wide_shapes_at_m5b_space_fail(tmp_path):
    # The shape of mean_cancel's island: both sides wide, which the kit's deck does not report.
    cell, found = check(leaf(tmp_path, island_beside_plate(0.21)), rules())
    assert cell == "leaf"
    assert len(found) == 1
    pair = found[0]
    assert pair["rule"] == "M5.e"
    assert pair["space"] == pytest.approx(0.21, abs=0.001)
    assert pair["run"] == pytest.approx(1.2, abs=0.001)
    assert (pair["x"], pair["y"]) == pytest.approx((10.105, 0.6), abs=0.001)


def test_finer_database_unit_reads_the_same(tmp_path):
    found = check(leaf(tmp_path, island_beside_plate(0.21), dbu=0.0005), rules())[1]
    assert [(pair["rule"], round(pair["space"], 4), round(pair["run"], 4)) for pair in found] == [("M5.e", 0.21, 1.2)]
    close = check(leaf(tmp_path, island_beside_plate(0.2395, run=1.0005), dbu=0.0005), rules())[1]
    assert [pair["space"] for pair in close] == pytest.approx([0.2395], abs=1e-6)


def test_island_at_m5e_space_passes(tmp_path):
    assert check(leaf(tmp_path, island_beside_plate(0.24)), rules())[1] == []


def test_short_run_passes(tmp_path):
    assert check(leaf(tmp_path, island_beside_plate(0.21, run=1.0)), rules())[1] == []


def test_narrow_wire_beside_wide_metal_fails(tmp_path):
    found = check(leaf(tmp_path, island_beside_plate(0.22, run=2.0, layer=METAL2, island=0.3)), rules())[1]
    assert [(pair["rule"], round(pair["space"], 3), round(pair["run"], 3)) for pair in found] == [("M2.e", 0.22, 2.0)]


def test_two_narrow_wires_pass(tmp_path):
    boxes = [(METAL2, 0.0, 0.0, 0.3, 5.0), (METAL2, 0.52, 0.0, 0.82, 5.0)]
    assert check(leaf(tmp_path, boxes), rules())[1] == []


def test_metal1_has_its_own_width_and_space(tmp_path):
    # 0.21 um breaks M1.e's 0.22 um; on Metal2 it would break Mn.e's 0.24 um too, so the rules are told apart.
    found = check(leaf(tmp_path, island_beside_plate(0.21, run=2.0, layer=METAL1, island=0.4)), rules())[1]
    assert [(pair["rule"], pair["least"]) for pair in found] == [("M1.e", 0.22)]
    assert check(leaf(tmp_path, island_beside_plate(0.23, run=2.0, layer=METAL1, island=0.4)), rules())[1] == []


def test_very_wide_plates_fail_on_f(tmp_path):
    boxes = [(METAL3, 0.0, 0.0, 12.0, 12.0), (METAL3, 12.5, 0.0, 24.5, 12.0)]
    found = check(leaf(tmp_path, boxes), rules())[1]
    assert [(pair["rule"], round(pair["space"], 3), round(pair["run"], 3)) for pair in found] == [("M3.f", 0.5, 12.0)]


# THE CLOSEST PAIR
@pytest.mark.parametrize("gaps", [(0.21, 0.23), (0.23, 0.21)])
def test_closest_pair_in_either_order(tmp_path, capsys, gaps):
    boxes = island_beside_plate(gaps[0]) + island_beside_plate(gaps[1], x=20.0)
    with pytest.raises(SystemExit) as stop:
        main([str(leaf(tmp_path, boxes))])
    assert stop.value.code == 1
    out = capsys.readouterr().out
    assert "leaf: 2 pairs, the closest 0.210 um" in out
    assert "WIDE SPACE FAIL: 2 pairs in leaf" in out


# REPORT
def test_report_lists_every_cell(tmp_path, capsys):
    clean = leaf(tmp_path, island_beside_plate(0.24), name="clean")
    broken = leaf(tmp_path, island_beside_plate(0.21), name="broken")
    report = tmp_path / "wide_space.txt"
    with pytest.raises(SystemExit) as stop:
        main([str(clean), str(broken), "--report", str(report)])
    assert stop.value.code == 1
    text = report.read_text()
    assert "clean: no pair under M1.e" in text
    assert "M5.e 0.210 um over 1.200 um at (10.105, 0.600), needs 0.24 um" in text
    assert text.endswith("WIDE SPACE FAIL: 1 pair in broken (2 cells read)\n")
    assert capsys.readouterr().out == text


def test_clean_cell_passes(tmp_path, capsys):
    main([str(leaf(tmp_path, island_beside_plate(0.24)))])
    assert capsys.readouterr().out.endswith("WIDE SPACE PASS (1 cell read)\n")


# UNREADABLE INPUTS
def absent(tmp_path):
    return tmp_path / "absent.gds"


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    return path


def blank(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("leaf")
    layout.write(str(tmp_path / "blank.gds"))
    return tmp_path / "blank.gds"


@pytest.mark.parametrize("make, says", [(absent, "no such file"), (garbled, "cannot read"), (blank, "leaf is empty")])
def test_unreadable_file_fails(tmp_path, make, says):
    with pytest.raises(SystemExit) as stop:
        main([str(make(tmp_path))])
    assert says in str(stop.value)


def test_cell_without_metal_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(leaf(tmp_path, [(ACTIV, 0.0, 0.0, 2.0, 2.0)]))])
    assert "no shape on Metal1 to Metal5" in str(stop.value)


def test_one_unreadable_cell_fails_the_run(tmp_path):
    clean = leaf(tmp_path, island_beside_plate(0.24))
    with pytest.raises(SystemExit) as stop:
        main([str(clean), str(tmp_path / "absent.gds")])
    assert "no such file" in str(stop.value)


def test_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as stop:
        main([str(leaf(tmp_path, island_beside_plate(0.24)))])
    assert "PDK_ROOT is not set" in str(stop.value)

from pathlib import Path

import klayout.db as kdb
import pytest

from anstil.matching import MatchingError, check, main

LAYOUT = Path(__file__).parents[1] / "build/layout"
CORE = LAYOUT / "tia_core.gds"

# KIT LAYERS
ACTIV = (1, 0)
GAT_POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
POLY_RESISTOR = (128, 0)

# SYNTHETIC CORE
# Finger pitch 1.5 um, gate length 1 um, 2 um fingers; strips 2 x 6.18 um at 3 um.
FINGER_PITCH = 1.5
GOOD_ROW = "d" + "ABBA" * 6 + "d"
STRIP_PITCH = 3.0
STRIP_LENGTH = 6.18
HEAD = 0.43
NETS = {"A": "in", "B": "ref", "d": "vss"}


class Drawing:
    """A small layout in um: a device cell holding the shapes, labels in the top cell."""

    def __init__(self, top="tia_core"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.devices = self.layout.create_cell("devices")
        self.top.insert(kdb.CellInstArray(self.devices.cell_index(), kdb.Trans()))

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.devices
        cell.shapes(self.layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))

    def contact(self, layer, x, y, size=0.16):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(kdb.DText(name, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw_pair_row(drawing, order=GOOD_ROW, pitch=FINGER_PITCH, nets=("in", "ref")):
    """A fingers tie to a Metal1 bus above the row, B fingers to one below; dummies to vss islands."""
    count = len(order)
    drawing.box(ACTIV, -1.0, 0.0, (count - 1) * pitch + 1.0, 2.0)
    bus_end = (count - 1) * pitch + 0.5
    drawing.box(METAL1, -0.5, 2.6, bus_end, 3.0)
    drawing.box(METAL1, -0.5, -1.0, bus_end, -0.6)
    for i, letter in enumerate(order):
        x = i * pitch
        if letter == "A":
            drawing.box(GAT_POLY, x - 0.5, -0.2, x + 0.5, 3.0)
            drawing.contact(CONT, x, 2.8)
        elif letter == "B":
            drawing.box(GAT_POLY, x - 0.5, -1.0, x + 0.5, 2.2)
            drawing.contact(CONT, x, -0.8)
        else:
            drawing.box(GAT_POLY, x - 0.5, -2.5, x + 0.5, 2.2)
            drawing.contact(CONT, x, -2.3)
            drawing.box(METAL1, x - 0.3, -2.5, x + 0.3, -2.1)
            drawing.label(METAL1_TEXT, "vss", x, -2.3)
    # The in bus reaches its label through Via1 and Metal2, as a routed port.
    drawing.contact(VIA1, -0.3, 2.8, size=0.19)
    drawing.box(METAL2, -0.5, 2.6, -0.1, 4.0)
    drawing.label(METAL2_TEXT, nets[0], -0.3, 3.8)
    drawing.label(METAL1_TEXT, nets[1], 0.0, -0.8)
    # A generator's own label inside the device cell names no net.
    drawing.devices.shapes(drawing.layout.layer(*METAL1_TEXT)).insert(kdb.DText(nets[1], 0.0, 2.8))


def draw_strips(drawing, lengths=None, offsets=None, y0=10.0):
    """Two dummies and six strips in series from in to fb, joined at alternate ends on Metal1."""
    lengths = lengths or [STRIP_LENGTH] * 8
    offsets = offsets or [0.0] * 8
    heads = []
    for i, (length, offset) in enumerate(zip(lengths, offsets)):
        x = i * STRIP_PITCH + offset
        centre = y0 + STRIP_LENGTH / 2
        bottom, top = centre - length / 2, centre + length / 2
        drawing.box(POLY_RESISTOR, x, bottom, x + 2.0, top)
        drawing.box(GAT_POLY, x, bottom - HEAD, x + 2.0, bottom)
        drawing.box(GAT_POLY, x, top, x + 2.0, top + HEAD)
        for y in (bottom - HEAD / 2, top + HEAD / 2):
            drawing.contact(CONT, x + 1.0, y)
            drawing.box(METAL1, x + 0.1, y - 0.15, x + 1.9, y + 0.15)
        heads.append((x + 1.0, bottom - HEAD / 2, top + HEAD / 2))
    for first in range(1, 6):
        row = 2 if first % 2 == 1 else 1
        drawing.box(METAL1, heads[first][0], heads[first][row] - 0.15, heads[first + 1][0], heads[first + 1][row] + 0.15)
    for i in (0, 7):
        drawing.box(METAL1, heads[i][0] - 0.15, heads[i][1], heads[i][0] + 0.15, heads[i][2])
        drawing.label(METAL1_TEXT, "vss", heads[i][0], heads[i][1])
    drawing.label(METAL1_TEXT, "in", heads[1][0], heads[1][1])
    drawing.label(METAL1_TEXT, "fb", heads[6][0], heads[6][1])


def core(tmp_path, order=GOOD_ROW, lengths=None, offsets=None, name="core.gds"):
    drawing = Drawing()
    draw_pair_row(drawing, order)
    draw_strips(drawing, lengths, offsets)
    return drawing.write(tmp_path / name)


# GOOD LAYOUT
def test_good_layout_passes(tmp_path):
    result = check(core(tmp_path))
    pair, strips = result["pair row"], result["Rf strips"]
    assert pair["order"] == GOOD_ROW
    assert (pair["a"], pair["b"]) == (12, 12)
    assert pair["pitch"] == pytest.approx(FINGER_PITCH, abs=1e-6)
    assert pair["centroid_a"] == pytest.approx(12.5 * FINGER_PITCH, abs=1e-6)
    assert pair["centroid_b"] == pytest.approx(pair["centroid_a"], abs=1e-6)
    assert strips["strips"] == 8
    assert strips["length"] == pytest.approx(STRIP_LENGTH, abs=1e-6)
    assert strips["width"] == pytest.approx(2.0, abs=1e-6)
    assert strips["pitch"] == pytest.approx(STRIP_PITCH, abs=1e-6)


def test_main_prints_findings(tmp_path, capsys):
    main([str(core(tmp_path))])
    out = capsys.readouterr().out
    assert "pair row: d A B B A" in out and "12 A and 12 B at 1.500 um" in out
    assert "Rf strips: 8 of 2.000 x 6.180 um at 3.000 um" in out


# PAIR ROW FAULTS
def test_split_row_fails(tmp_path):
    with pytest.raises(MatchingError, match="pair row reads dAAAAAAAAAAAABBBBBBBBBBBBd"):
        check(core(tmp_path, order="d" + "A" * 12 + "B" * 12 + "d"))


def test_swapped_fingers_fail(tmp_path):
    # One M1 finger on ref and one M2 finger on in keep the counts equal.
    order = "d" + "BBBA" + "ABBA" * 4 + "ABAA" + "d"
    with pytest.raises(MatchingError, match="pair row reads"):
        check(core(tmp_path, order=order))


def test_alternating_row_fails(tmp_path):
    with pytest.raises(MatchingError, match="pair row reads dABAB"):
        check(core(tmp_path, order="d" + "AB" * 12 + "d"))


def test_missing_dummy_fails(tmp_path):
    with pytest.raises(MatchingError, match="pair row reads ABBA"):
        check(core(tmp_path, order="ABBA" * 6 + "d"))


# STRIP FAULTS
def test_unequal_lengths_fail(tmp_path):
    with pytest.raises(MatchingError, match="lengths differ: 6.180, 5.180, 7.180"):
        check(core(tmp_path, lengths=[6.18] + [5.18, 7.18] * 3 + [6.18]))


def test_unequal_pitch_fails(tmp_path):
    with pytest.raises(MatchingError, match="pitches differ: 3.000, 3.000, 3.000, 3.500, 2.500"):
        check(core(tmp_path, offsets=[0, 0, 0, 0, 0.5, 0, 0, 0]))


def test_far_dummy_strip_fails(tmp_path):
    with pytest.raises(MatchingError, match="pitches differ"):
        check(core(tmp_path, offsets=[-1.0, 0, 0, 0, 0, 0, 0, 0]))


def test_no_strips_fail(tmp_path):
    drawing = Drawing()
    draw_pair_row(drawing)
    with pytest.raises(MatchingError, match="no Rf strips"):
        check(drawing.write(tmp_path / "pair.gds"))


def test_no_pair_row_fails(tmp_path):
    drawing = Drawing()
    draw_strips(drawing)
    with pytest.raises(MatchingError, match="no pair row"):
        check(drawing.write(tmp_path / "strips.gds"))


# COMPARATOR PAIR ROW
COMPARATOR_ROW = "dABBAABBAd"


def comparator(tmp_path, order=COMPARATOR_ROW):
    drawing = Drawing("comparator")
    draw_pair_row(drawing, order, nets=("inp", "inn"))
    return drawing.write(tmp_path / "comparator.gds")


def test_comparator_row_passes(tmp_path):
    pair = check(comparator(tmp_path))["pair row"]
    assert pair["order"] == COMPARATOR_ROW
    assert (pair["a"], pair["b"]) == (4, 4)
    assert pair["centroid_a"] == pytest.approx(4.5 * FINGER_PITCH, abs=1e-6)


def test_comparator_split_row_fails(tmp_path):
    with pytest.raises(MatchingError, match="pair row reads dAAAABBBBd"):
        check(comparator(tmp_path, order="dAAAABBBBd"))


def test_comparator_nets_are_its_own(tmp_path):
    # A row on the core's nets is no comparator's pair.
    drawing = Drawing("comparator")
    draw_pair_row(drawing, COMPARATOR_ROW)
    with pytest.raises(MatchingError, match="no gate finger on inp or inn"):
        check(drawing.write(tmp_path / "comparator.gds"))


# DAC UNIT ARRAY
# An 8 by 8 array of 3 by 1.5 um places in a ring of dummies: each bit takes pairs of places mirrored through the
# centre, bit 0 and the diode's one unit the pair nearest it.
UNIT_PITCH = (3.0, 1.5)


def good_array():
    places = [(row, column) for row in range(8) for column in range(8)]
    pairs = sorted({tuple(sorted((p, (7 - p[0], 7 - p[1])))) for p in places},
                   key=lambda pair: (abs(pair[0][0] - 3.5) + abs(pair[0][1] - 3.5), pair))
    bits = {}
    (bit0, diode), rest = pairs[0], pairs[1:]
    bits[bit0], bits[diode] = "0", "D"
    index = 0
    for bit in (5, 4, 3, 2, 1):
        for pair in rest[index:index + 2 ** (bit - 1)]:
            for place in pair:
                bits[place] = str(bit)
        index += 2 ** (bit - 1)
    return [["d"] * 10] + [["d"] + [bits[row, column] for column in range(8)] + ["d"] for row in range(8)] + [["d"] * 10]


def draw_unit(drawing, x, y, gate, drain):
    """A 0.8 x 0.3 um gate finger with its source on vss to the left and its drain to the right."""
    drawing.box(ACTIV, x, y, x + 2.0, y + 0.3)
    drawing.box(GAT_POLY, x + 0.6, y - 0.4, x + 1.4, y + 0.8)
    for cx, cy, net in ((x + 0.3, y + 0.15, "vss"), (x + 1.7, y + 0.15, drain), (x + 1.0, y + 0.6, gate)):
        drawing.contact(CONT, cx, cy)
        drawing.box(METAL1, cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
        drawing.label(METAL1_TEXT, net, cx, cy)


def trim_dac(tmp_path, array):
    drawing = Drawing("trim_dac")
    for row, letters in enumerate(array):
        for column, letter in enumerate(letters):
            x, y = column * UNIT_PITCH[0], row * UNIT_PITCH[1]
            if letter == "d":
                draw_unit(drawing, x, y, "vss", "vss")
            elif letter == "D":
                draw_unit(drawing, x, y, "dbias", "dbias")
            else:
                draw_unit(drawing, x, y, "dbias", f"tail{letter}")
    return drawing.write(tmp_path / "trim_dac.gds")


def test_good_array_passes(tmp_path):
    array = check(trim_dac(tmp_path, good_array()))["unit array"]
    assert (array["units"], array["diode"], array["dummies"]) == (64, 1, 36)
    assert array["pitch"] == pytest.approx(UNIT_PITCH, abs=1e-6)
    assert array["centre"] == pytest.approx((4.5 * UNIT_PITCH[0] + 1.0, 4.5 * UNIT_PITCH[1] + 0.15), abs=1e-6)
    assert array["offsets"]["bit 5"] == pytest.approx((0.0, 0.0), abs=1e-6)
    # bit 0's one unit sits half a pitch from the centre in x and in y
    assert [abs(v) for v in array["offsets"]["bit 0"]] == pytest.approx([1.5, 0.75], abs=1e-6)


def test_main_prints_array(tmp_path, capsys):
    main([str(trim_dac(tmp_path, good_array()))])
    out = capsys.readouterr().out
    assert "unit array: 64 units (1 in the diode), 36 dummies, pitch 3.000 x 1.500 um" in out
    assert "bit 5 centroid: +0.000 um in x, +0.000 um in y from the centre" in out


def bit5_in_half(left):
    """Bit 5 fills one half of the array; the other groups keep their order in the other half."""
    array = good_array()
    others = [array[r][c] for r in range(1, 9) for c in range(1, 9) if array[r][c] != "5"]
    for r in range(1, 9):
        for c in range(1, 9):
            array[r][c] = "5" if (c <= 4) == left else others.pop(0)
    return array


def test_bit5_in_one_half_fails_on_either_side(tmp_path):
    with pytest.raises(MatchingError, match=r"bit 5 centroid lies -6\.000 um in x"):
        check(trim_dac(tmp_path, bit5_in_half(left=True)))
    with pytest.raises(MatchingError, match=r"bit 5 centroid lies \+6\.000 um in x"):
        check(trim_dac(tmp_path, bit5_in_half(left=False)))


def test_wrong_group_fails(tmp_path):
    array = good_array()
    r, c = next((r, c) for r in range(1, 9) for c in range(1, 9) if array[r][c] == "1")
    array[r][c] = "2"
    with pytest.raises(MatchingError, match=r"unit groups of \[1, 1, 5, 8, 16, 32\] fingers"):
        check(trim_dac(tmp_path, array))


def test_missing_dummy_side_fails(tmp_path):
    array = [row[:-1] for row in good_array()]
    with pytest.raises(MatchingError, match="no dummy unit right of the array"):
        check(trim_dac(tmp_path, array))


def test_missing_diode_fails(tmp_path):
    array = good_array()
    array = [["d" if letter == "D" else letter for letter in row] for row in array]
    with pytest.raises(MatchingError, match="no reference diode"):
        check(trim_dac(tmp_path, array))


def test_unknown_cell_fails(tmp_path):
    drawing = Drawing("nokit_cell")
    draw_pair_row(drawing)
    with pytest.raises(SystemExit) as stop:
        main([str(drawing.write(tmp_path / "other.gds"))])
    assert "no matching checks for a top cell named nokit_cell" in str(stop.value)


# UNREADABLE FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent.gds")])
    assert "no such file" in str(stop.value)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    with pytest.raises(SystemExit) as stop:
        main([str(garbled)])
    assert "cannot read" in str(stop.value)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(SystemExit) as stop:
        main([str(empty)])
    assert "cannot read" in str(stop.value)


def test_empty_top_cell_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("tia_core")
    layout.write(str(tmp_path / "blank.gds"))
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "blank.gds")])
    assert "empty" in str(stop.value)


def test_fault_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(core(tmp_path, order="d" + "A" * 12 + "B" * 12 + "d"))])
    assert stop.value.code not in (0, None)


# BUILT LAYOUT
def test_built_core():
    # make test draws the layout first, so a missing file is a failure.
    assert CORE.is_file(), f"{CORE} is not built: run make layout"
    result = check(CORE)
    assert result["pair row"]["a"] == result["pair row"]["b"] == 12
    assert result["Rf strips"]["strips"] == 8


def test_built_comparator():
    gds = LAYOUT / "comparator.gds"
    assert gds.is_file(), f"{gds} is not built: run make layout"
    pair = check(gds)["pair row"]
    assert pair["order"] == "dABBAABBAd"


def test_built_trim_dac():
    gds = LAYOUT / "trim_dac.gds"
    assert gds.is_file(), f"{gds} is not built: run make layout"
    array = check(gds)["unit array"]
    assert (array["units"], array["diode"]) == (126, 63)

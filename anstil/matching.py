import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# KIT LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GAT_POLY = (5, 0)
POLY_RESISTOR = (128, 0)
CONT = (6, 0)
# Conductors from Metal1 up, each followed by the via above it.
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
# Magic writes a port label as text on the metal's text datatype, KLayout's cells on its pin datatype.
LABEL_DATATYPES = (0, 2, 25)

# NAMES AND TOLERANCES
GROUND = "vss"
CORE_PAIR = ("in", "ref")  # M1, the op-amp's inverting side, then M2
COMPARATOR_PAIR = ("inp", "inn")  # the preamplifier's pair
UNIT_GATE = "dbias"  # the DAC's units and its reference diode
BITS = 6
RF_ENDS = ("in", "fb")
RF_STRIPS = 6
TOLERANCE = 0.01  # um, for strip lengths, widths and pitches
CENTROID_SHARE = 0.02  # of the finger pitch, for the A and B centroids
ROW_GAP = 3.0  # a row continues past its matched devices while the next gap is at most this many inner gaps


class MatchingError(Exception):
    pass


@dataclass
class Shape:
    """A gate finger or a resistor body: its box in um and the nets on it."""

    x1: float
    y1: float
    x2: float
    y2: float
    nets: tuple

    @property
    def centre(self):
        return (self.x1 + self.x2) / 2


# CONNECTIVITY
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"cannot read {path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MatchingError(f"{path} holds {len(tops)} top cells, one expected")
    if tops[0].bbox().empty():
        raise MatchingError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def merged_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout, top, layer):
    """Texts of the top cell alone: labels inside the kit's devices name no port."""
    texts = kdb.Texts()
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(layer[0], datatype)
        if index is not None:
            texts += kdb.Texts(top.shapes(index))
    return texts


class Connectivity:
    """Flat nets of a layout from diffusion and poly up to TopMetal2, named by the top cell's labels."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        activ = merged_region(layout, top, ACTIV)
        gat_poly = merged_region(layout, top, GAT_POLY)
        self.resistor = merged_region(layout, top, POLY_RESISTOR)
        # A resistor body is no conductor, and a gate splits the diffusion under it.
        self.poly = gat_poly - self.resistor
        self.gates = gat_poly & activ
        diffusion = activ - gat_poly
        self.diffusion = diffusion
        self.l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
        cont = merged_region(layout, top, CONT)
        self.l2n.register(diffusion, "diffusion")
        self.l2n.register(self.poly, "poly")
        self.l2n.register(cont, "cont")
        for conductor in (diffusion, self.poly):
            self.l2n.connect(conductor)
            self.l2n.connect(conductor, cont)
        below = cont
        for number, (metal_layer, via_layer) in enumerate(zip(METALS, VIAS + [None])):
            metal = merged_region(layout, top, metal_layer)
            labels = _labels(layout, top, metal_layer)
            self.l2n.register(metal, f"metal{number}")
            self.l2n.register(labels, f"label{number}")
            self.l2n.connect(metal)
            self.l2n.connect(below, metal)
            self.l2n.connect(metal, labels)
            if via_layer is not None:
                below = merged_region(layout, top, via_layer)
                self.l2n.register(below, f"via{number}")
                self.l2n.connect(metal, below)
        self.l2n.extract_netlist()

    def net_on_poly(self, polygon):
        """The name of the net of the poly under one polygon, or '?' where the net has no label."""
        net = self.l2n.probe_net(self.poly, _inside(polygon))
        if net is None:
            return "?"
        return net.name or f"?{net.cluster_id}"

    def net_on_diffusion(self, x, y):
        """The name of the diffusion net at a point in um, '?N' where unlabelled, or None off diffusion."""
        point = kdb.Point(round(x / self.dbu), round(y / self.dbu))
        net = self.l2n.probe_net(self.diffusion, point)
        if net is None:
            return None
        return net.name or f"?{net.cluster_id}"

    def box(self, polygon):
        box = polygon.bbox()
        return box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu


def _inside(polygon):
    """A point inside a polygon: its box centre, or the centre of one of its trapezoids."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return polygon.decompose_trapezoids()[0].bbox().center()


# DEVICES
def gate_fingers(connectivity):
    """Every gate finger, poly over diffusion outside resistor bodies, with its gate net."""
    fingers = []
    for polygon in (connectivity.gates - connectivity.resistor).each():
        fingers.append(Shape(*connectivity.box(polygon), (connectivity.net_on_poly(polygon),)))
    return fingers


def resistor_strips(connectivity):
    """Every poly resistor body with the nets of its two heads, drawn upright."""
    strips = []
    for body in connectivity.resistor.each():
        heads = connectivity.poly.interacting(kdb.Region(body))
        nets = tuple(sorted(connectivity.net_on_poly(head) for head in heads.each()))
        x1, y1, x2, y2 = connectivity.box(body)
        upright = [connectivity.box(head) for head in heads.each()]
        # A strip whose heads sit beside it lies on its side: turn it upright.
        if upright and all(h[1] >= y1 - TOLERANCE and h[3] <= y2 + TOLERANCE for h in upright) and (
            any(h[0] >= x2 - TOLERANCE or h[2] <= x1 + TOLERANCE for h in upright)
        ):
            x1, y1, x2, y2 = y1, x1, y2, x2
        strips.append(Shape(x1, y1, x2, y2, nets))
    return strips


def row_around(shapes, matched):
    """The row of shapes side by side that holds every matched shape, left to right.

    Shapes in the row overlap the matched shapes' vertical span. The row runs over
    the matched shapes and on past them while each next gap is at most ROW_GAP times
    the widest gap between the matched ones.
    """
    bottom = min(s.y1 for s in matched)
    top = max(s.y2 for s in matched)
    band = sorted((s for s in shapes if s.y1 < top and s.y2 > bottom), key=lambda s: s.centre)
    left = min(band.index(s) for s in matched)
    right = max(band.index(s) for s in matched)
    gaps = [band[i + 1].x1 - band[i].x2 for i in range(left, right)]
    reach = ROW_GAP * max(gaps + [TOLERANCE])
    while left > 0 and band[left].x1 - band[left - 1].x2 <= reach:
        left -= 1
    while right < len(band) - 1 and band[right + 1].x1 - band[right].x2 <= reach:
        right += 1
    return band[left : right + 1]


# CHECKS
def check_pair_row(fingers, nets=CORE_PAIR):
    """Dummy, then A B B A repeated ending on A, then dummy, with equal A and B centroids."""
    a_net, b_net = nets
    matched = [f for f in fingers if f.nets[0] in (a_net, b_net)]
    if not matched:
        raise MatchingError(f"no pair row: no gate finger on {a_net} or {b_net}")
    row = row_around(fingers, matched)
    letters = {a_net: "A", b_net: "B", GROUND: "d"}
    order = "".join(letters.get(f.nets[0], "x") for f in row)
    spelled = " ".join(f"{f.nets[0]}@{f.centre:.3f}" for f in row)
    inner = row[1:-1]
    expected = "d" + "ABBA" * (len(inner) // 4) + "d"
    if order != expected or len(inner) % 4 != 0 or len(inner) == 0:
        raise MatchingError(f"pair row reads {order}, expected d ABBA ... ABBA d: {spelled}")
    a = [f.centre for f in inner if f.nets[0] == a_net]
    b = [f.centre for f in inner if f.nets[0] == b_net]
    pitch = (inner[-1].centre - inner[0].centre) / (len(inner) - 1)
    centroid_a, centroid_b = sum(a) / len(a), sum(b) / len(b)
    if abs(centroid_a - centroid_b) > CENTROID_SHARE * pitch:
        raise MatchingError(f"pair centroids differ: A at {centroid_a:.4f} um, B at {centroid_b:.4f} um")
    return {"order": order, "a": len(a), "b": len(b), "centroid_a": centroid_a, "centroid_b": centroid_b, "pitch": pitch}


def check_strips(strips):
    """Six equal strips at one pitch with a dummy, both ends on vss, beyond each end at that pitch."""
    matched = [s for s in strips if any(net in RF_ENDS for net in s.nets)]
    if not matched:
        raise MatchingError(f"no Rf strips: no resistor with a head on {' or '.join(RF_ENDS)}")
    row = row_around(strips, matched)
    spelled = " ".join(f"({','.join(s.nets)})@{s.centre:.3f}" for s in row)
    grounded = [all(net == GROUND for net in s.nets) for s in row]
    if len(row) != RF_STRIPS + 2 or not (grounded[0] and grounded[-1]) or any(grounded[1:-1]):
        raise MatchingError(f"Rf row is not a grounded dummy, {RF_STRIPS} strips, a grounded dummy: {spelled}")
    lengths = [s.y2 - s.y1 for s in row]
    widths = [s.x2 - s.x1 for s in row]
    pitches = [row[i + 1].centre - row[i].centre for i in range(len(row) - 1)]
    for name, values in (("lengths", lengths), ("widths", widths), ("pitches", pitches)):
        if max(values) - min(values) > TOLERANCE:
            raise MatchingError(f"Rf strip {name} differ: {', '.join(f'{v:.3f}' for v in values)} um")
    return {"strips": len(row), "length": lengths[0], "width": widths[0], "pitch": pitches[0]}


def unit_fingers(connectivity, gate_nets):
    """Gate fingers on the given gate nets, each with its gate net and the nets of the diffusion on both sides."""
    step = 0.005  # um beyond the gate's edge
    fingers = []
    for polygon in (connectivity.gates - connectivity.resistor).each():
        gate = connectivity.net_on_poly(polygon)
        if gate not in gate_nets:
            continue
        x1, y1, x2, y2 = connectivity.box(polygon)
        xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
        sides = []
        for x, y in ((x1 - step, yc), (x2 + step, yc), (xc, y1 - step), (xc, y2 + step)):
            net = connectivity.net_on_diffusion(x, y)
            if net is not None:
                sides.append(net)
        if len(sides) != 2:
            raise MatchingError(f"gate finger on {gate} at ({xc:.3f}, {yc:.3f}) um has {len(sides)} diffusion sides, not 2")
        fingers.append(Shape(x1, y1, x2, y2, (gate, *sides)))
    return fingers


def _pitch(values):
    """The least spacing between distinct places, or None where all are one place."""
    places = sorted(set(round(v, 3) for v in values))
    steps = [b - a for a, b in zip(places, places[1:]) if b - a > TOLERANCE]
    return min(steps) if steps else None


def check_unit_array(fingers):
    """Each bit's units and the reference diode about the array's centre, within one unit pitch in x and in y.

    A unit is a gate finger on the units' gate with one side on vss; its other side names its group. The group
    whose drain is the gate is the diode, and bit k is the group of 2^k units. A ring of dummy fingers, gates on
    vss, lies beyond each side of the array.
    """
    units = [f for f in fingers if f.nets[0] == UNIT_GATE]
    if not units:
        raise MatchingError(f"no unit array: no gate finger on {UNIT_GATE}")
    groups = {}
    for unit in units:
        drains = [net for net in unit.nets[1:] if net != GROUND]
        if len(drains) != 1:
            place = f"({unit.centre:.3f}, {(unit.y1 + unit.y2) / 2:.3f}) um"
            raise MatchingError(f"unit at {place} has sides on {', '.join(unit.nets[1:])}: one on {GROUND} expected")
        groups.setdefault(drains[0], []).append(unit)
    diode = groups.pop(UNIT_GATE, [])
    if not diode:
        raise MatchingError(f"no reference diode: no unit with its drain on {UNIT_GATE}")
    sizes = sorted(len(group) for group in groups.values())
    if sizes != [2**k for k in range(BITS)]:
        raise MatchingError(f"unit groups of {sizes} fingers, expected {[2**k for k in range(BITS)]}")
    sizes_um = {(round(u.x2 - u.x1, 3), round(u.y2 - u.y1, 3)) for u in units}
    if len(sizes_um) != 1:
        raise MatchingError(f"units differ in size: {sorted(sizes_um)} um")

    def centre(group):
        xs = [u.centre for u in group]
        ys = [(u.y1 + u.y2) / 2 for u in group]
        return sum(xs) / len(xs), sum(ys) / len(ys)

    array_x, array_y = centre(units)
    pitch_x = _pitch(u.centre for u in units)
    pitch_y = _pitch((u.y1 + u.y2) / 2 for u in units)
    named = {f"bit {len(group).bit_length() - 1}": group for group in groups.values()}
    named["diode"] = diode
    offsets, misplaced = {}, []
    for name, group in sorted(named.items()):
        x, y = centre(group)
        dx, dy = x - array_x, y - array_y
        offsets[name] = (dx, dy)
        for offset, pitch, axis in ((dx, pitch_x, "x"), (dy, pitch_y, "y")):
            if pitch is not None and abs(offset) > pitch + TOLERANCE:
                misplaced.append(f"{name} centroid lies {offset:+.3f} um in {axis} from the array's centre, beyond the pitch of {pitch:.3f} um")
    if misplaced:
        raise MatchingError("; ".join(misplaced))
    dummies = [f for f in fingers if f.nets[0] == GROUND]
    left = min(u.x1 for u in units)
    right = max(u.x2 for u in units)
    bottom = min(u.y1 for u in units)
    top = max(u.y2 for u in units)
    beyond = {
        "left of": any(d.x2 <= left for d in dummies),
        "right of": any(d.x1 >= right for d in dummies),
        "below": any(d.y2 <= bottom for d in dummies),
        "above": any(d.y1 >= top for d in dummies),
    }
    missing = [side for side, found in beyond.items() if not found]
    if missing:
        raise MatchingError(f"no dummy unit {' or '.join(missing)} the array")
    return {"units": len(units), "diode": len(diode), "dummies": len(dummies), "pitch": (pitch_x, pitch_y),
            "centre": (array_x, array_y), "offsets": offsets}


# CELLS
def _pair_row(nets):
    return lambda connectivity: check_pair_row(gate_fingers(connectivity), nets)


CHECKS = {
    "tia_core": {
        "pair row": _pair_row(CORE_PAIR),
        "Rf strips": lambda connectivity: check_strips(resistor_strips(connectivity)),
    },
    "comparator": {"pair row": _pair_row(COMPARATOR_PAIR)},
    "trim_dac": {"unit array": lambda connectivity: check_unit_array(unit_fingers(connectivity, (UNIT_GATE, GROUND)))},
}


def checks_of(top):
    if top.name not in CHECKS:
        raise MatchingError(f"no matching checks for a top cell named {top.name}; known: {', '.join(CHECKS)}")
    return CHECKS[top.name]


def check(path):
    """Every check of the GDS's top cell, by its name; a fault raises MatchingError."""
    layout, top = read_layout(path)
    checks = checks_of(top)
    connectivity = Connectivity(layout, top)
    return {name: run(connectivity) for name, run in checks.items()}


def describe(name, result):
    if name == "pair row":
        return [
            f"pair row: {' '.join(result['order'])}, {result['a']} A and {result['b']} B at {result['pitch']:.3f} um",
            f"pair centroids: A {result['centroid_a']:.4f} um, B {result['centroid_b']:.4f} um",
        ]
    if name == "Rf strips":
        return [
            f"Rf strips: {result['strips']} of {result['width']:.3f} x {result['length']:.3f} um "
            f"at {result['pitch']:.3f} um, a grounded dummy at each end"
        ]
    pitch_x, pitch_y = result["pitch"]
    pitches = f"{pitch_x:.3f} x {pitch_y:.3f} um" if pitch_y is not None else f"{pitch_x:.3f} um in one row"
    lines = [f"unit array: {result['units']} units ({result['diode']} in the diode), {result['dummies']} dummies, pitch {pitches}"]
    for group, (dx, dy) in result["offsets"].items():
        lines.append(f"{group} centroid: {dx:+.3f} um in x, {dy:+.3f} um in y from the centre")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="matched construction of a drawn cell, chosen by its top cell's name")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        layout, top = read_layout(args.gds)
        checks = checks_of(top)
        connectivity = Connectivity(layout, top)
    except MatchingError as error:
        sys.exit(f"matching: {error}")
    faults = []
    for name, run in checks.items():
        try:
            print("\n".join(describe(name, run(connectivity))))
        except MatchingError as error:
            faults.append(str(error))
    if faults:
        sys.exit("\n".join(f"matching: {fault}" for fault in faults))


if __name__ == "__main__":
    main()

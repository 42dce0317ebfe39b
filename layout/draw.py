import os
import subprocess
from pathlib import Path

import klayout.db as kdb

GRID = 0.005  # um, the kit's manufacturing grid
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Tcl:
    """Magic commands that draw one cell. Vias are painted last, so that no metal paint covers them."""

    def __init__(self, cell, children=()):
        self.cell, self.children = cell, list(children)
        self.lines = [f"load {cell}"]
        self.vias = []

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        return f"box {x1}um {y1}um {x2}um {y2}um"

    def paint(self, layer, x1, y1, x2, y2):
        self.lines += [self.box(x1, y1, x2, y2), f"paint {layer}"]

    def square(self, layer, x, y, half):
        self.paint(layer, x - half, y - half, x + half, y + half)

    def via(self, layer, x, y, width=0.2, height=0.2):
        self.vias += [self.box(x - width / 2, y - height / 2, x + width / 2, y + height / 2), f"paint {layer}"]

    def gencell(self, device, name, x, y, parameters):
        """A generated device whose boundary box has its lower-left corner at x, y."""
        self.lines += [self.box(x, y, x, y), f"magic::gencell sg13g2::{device} {name} {parameters}"]

    def move(self, name, x, y):
        """Move a placed cell's lower-left corner to x, y."""
        self.lines += [f"select cell {name}", f"move to {snap(x)}um {snap(y)}um", "select clear"]

    def port(self, name, layer, x, y):
        self.lines += [self.box(x, y, x, y), f"label {name} c {layer}", "port make"]

    def commands(self):
        return [line for child in self.children for line in child.commands()] + self.lines + self.vias

    def text(self, gds):
        write = ["select top cell", f"gds write {gds}", "quit -noprompt"]
        return "\n".join(["drc off", "snap internal"] + self.commands() + write) + "\n"


class Mos:
    """A generated MOS row with a guard ring: its centre and the places of its strips and gates."""

    def __init__(self, tcl, name, device, w, l, fingers, options=""):
        self.tcl, self.name, self.device = tcl, name, device
        self.w, self.l, self.fingers, self.options = w, l, fingers, options
        # Offsets from the generator's rules: 0.19 um gate to contact centre, 0.16 um contacts, 0.28 um to the ring.
        self.pitch = l + 0.38
        core = (fingers - 1) * self.pitch + l + 0.68
        self.hx = core / 2 + 0.36  # to the centre line of the guard ring
        self.hy = w / 2 + 0.59
        self.outer = 0.46 if "pmos" in device else 0.18  # n-well or pSD beyond that line
        self.pad = w / 2 + 0.22  # gate contacts, above and below
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        parameters = f"w {self.w} l {self.l} nf {self.fingers} guard 1 doports 0 {self.options}"
        self.tcl.gencell(self.device, self.name, self.x - self.hx, self.y - self.hy, parameters)
        return self

    def strip(self, j):
        return self.x + (j - self.fingers / 2) * self.pitch

    def gate(self, i):
        return self.x + (i - (self.fingers - 1) / 2) * self.pitch

    @property
    def left(self):
        return self.x - self.hx - self.outer

    @property
    def right(self):
        return self.x + self.hx + self.outer

    @property
    def top(self):
        return self.y + self.hy + self.outer


def strip_vias(tcl, mos, strips, offsets):
    for j in strips:
        for dy in offsets:
            tcl.via("via2", mos.strip(j), mos.y + dy)


def riser(tcl, mos, strips, offsets, y_end, width=0.2):
    """Metal3 from strip vias to y_end, one line a strip."""
    for j in strips:
        x = mos.strip(j)
        inner = mos.y + (min(offsets) - 0.15 if y_end > mos.y else max(offsets) + 0.15)
        tcl.paint("m3", x - width / 2, inner, x + width / 2, y_end)
    strip_vias(tcl, mos, strips, offsets)


def ring_stub(tcl, mos, x_spine):
    """Metal1 from a guard ring's side to a spine."""
    side = mos.x - mos.hx if x_spine < mos.x else mos.x + mos.hx
    tcl.paint("m1", x_spine, mos.y - 0.3, side, mos.y + 0.3)


def necks(tcl, x1, x2, y1, y2, width=0.26, pitch=3.0):
    count = max(2, int((x2 - x1) / pitch) + 1)
    for k in range(count):
        x = x1 + 0.3 + k * (x2 - x1 - 0.6) / (count - 1)
        tcl.paint("m1", x - width / 2, y1, x + width / 2, y2)


# EXTBLOCK
# Magic writes poly resistors without EXTBlock (111/0). The kit's rule is the
# resistor's whole poly, heads included, grown by 0.18 um.
POLY_RESISTOR = (128, 0)
GAT_POLY = (5, 0)
EXTBLOCK = (111, 0)
EXTBLOCK_GROW = 0.18


def add_extblock(gds_path):
    """Add EXTBlock over every poly resistor cell of a GDS that lacks it, in place; return their count."""
    layout = kdb.Layout()
    layout.read(str(gds_path))
    resistor = layout.layer(*POLY_RESISTOR)
    gat_poly = layout.layer(*GAT_POLY)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(EXTBLOCK_GROW / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(resistor).is_empty() or not cell.shapes(extblock).is_empty():
            continue
        body = kdb.Region(cell.shapes(resistor))
        poly = (body + kdb.Region(cell.shapes(gat_poly))).merged()
        # A resistor's poly is its body and the heads that touch it.
        poly = poly.interacting(body)
        cell.shapes(extblock).insert(poly.sized(grow))
        count += 1
    layout.write(str(gds_path))
    return count


# MAGIC BATCH
def write_gds(tcl):
    """Draw tcl's cell in Magic in batch, add EXTBlock over its rppd bodies, and return the GDS under build/layout."""
    BUILD.mkdir(parents=True, exist_ok=True)
    gds = BUILD / f"{tcl.cell}.gds"
    script = BUILD / f"{tcl.cell}.tcl"
    script.write_text(tcl.text(gds))
    gds.unlink(missing_ok=True)
    magic = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    run = subprocess.run(magic, cwd=BUILD, capture_output=True, text=True)
    log = BUILD / f"{tcl.cell}.magic.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not gds.is_file():
        raise SystemExit(f"magic failed, see {log}")
    if add_extblock(gds) == 0:
        raise SystemExit(f"no rppd in {gds} took EXTBlock")
    return gds


# ROUTING HELPERS
# Shared by the leaves drawn with thin wires and stacked vias (comparator, bias_mirror, mean_cancel).
WIRE = 0.3
PAD = 0.4  # metal around a via in a stack


def hbar(tcl, layer, x1, x2, y, width=WIRE):
    tcl.paint(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vbar(tcl, layer, x, y1, y2, width=WIRE):
    tcl.paint(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via(tcl, level, x, y):
    """One via between Metal`level` and the metal above, with both metals 0.05 um beyond it all round."""
    tcl.via(f"via{level}", x, y)
    for metal in (level, level + 1):
        tcl.square(f"m{metal}", x, y, 0.15)


def stack(tcl, x, y, low, high):
    """Vias from Metal`low` up to Metal`high` at one point, with a pad on every metal between."""
    for level in range(low, high):
        via(tcl, level, x, y)
    for level in range(low + 1, high):
        tcl.square(f"m{level}", x, y, PAD / 2)


def to_ring(tcl, mos, j, height=0.3):
    """Metal1 from an outer strip to its ring's side, at the channel."""
    side = -1 if j == 0 else 1
    tcl.paint("m1", mos.strip(j), mos.y - height / 2, mos.x + side * mos.hx, mos.y + height / 2)


def inverter_finger(tcl, mos, side):
    """Metal of an inverter finger drawn without vias: the drain strip (0) grown to Metal2 for a via,
    the source strip (1) to the ring, and the gate through the open side of the ring (side 1 top, -1
    bottom) to a Via1. Returns the edge of the gate's Metal2 pad that faces the device."""
    drain, x, y = mos.strip(0), mos.x, mos.y
    tcl.paint("m1", drain - 0.15, y - 0.105, drain + 0.15, y + 0.105)
    # Taller towards the gate's exit, 0.18 um clear of its line and 0.19 um inside the ring: M1.d's area
    tcl.paint("m1", drain - 0.24, y - side * 0.105, x - 0.31, y + side * 0.3)
    # The unused gate pad on the other side widens for the same rule.
    tcl.paint("m1", x - 0.3, y - side * 0.45, x + 0.3, y - side * 0.29)
    tcl.paint("m2", drain - 0.24, y - 0.25, drain + 0.15, y + 0.25)
    tcl.via("via1", drain, y)
    tcl.paint("m1", mos.strip(1) - 0.15, y - 0.105, x + mos.hx, y + 0.105)
    gate_end = y + side * 1.3
    tcl.paint("m1", x - 0.13, y + side * 0.3, x + 0.13, gate_end)
    tcl.via("via1", x, gate_end - side * 0.15)
    return gate_end - side * 0.3

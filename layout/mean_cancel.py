from draw import ROOT, Mos, Tcl, hbar, inverter_finger, necks, snap, stack, to_ring, vbar, via, write_gds

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# DEVICE SIZES (one finger's width and length; from cells/mean_cancel.spice)
PAIR_W, PAIR_L = 2.0, 2.0  # xmn_sense and xmn_ref
SENSE_FINGERS, REF_FINGERS = 2, 5
TAIL_W, TAIL_L = 0.3, 10.0  # xmn_tail
MIRROR_W, MIRROR_L = 2.0, 4.0  # the PMOS mirrors and the NMOS turning mirror, one finger a device
UNIT_W, UNIT_L, UNIT_FINGERS = 0.75, 0.2, 2  # a unit of xmp_source, xmp_rssi and xmp_park_replica
SOURCE_UNITS, RSSI_UNITS, PARK_UNITS = 10, 1, 10
STRIP_W, STRIP_L = 0.5, 19.2  # a unit's rppd strip
LEVEL_W, LEVEL_L, LEVEL_FINGERS = 0.3, 2.0, 16  # xmp_level
SINK_W, SINK_L = 0.3, 10.0  # xmn_level_sink
CLAMP_W, CLAMP_L = 0.3, 2.0  # xmp_clamp, one finger of the level diode's
SWITCH_W = 0.5  # xsw_tail, xsw_level and xsw_gate
OFF_W = 0.3  # xsw_level_off, the three off switches of the OTA's nodes and xinv_p
INVERTER_N_W = 0.15  # xinv_n
SHORT = 0.13
PLATES, PLATE_SIDE = 4, 20.27  # xcintegrator as four plates, each under the kit's 30 um

# ROW ORDERS, ONE LETTER A FINGER OR UNIT
# Sense pair: A the sense device, B the ref device, x a dummy between strips of one net, d an end dummy.
# Two fingers of different devices meet only on a common strip, so each device's drains come in pairs
# or face a dummy; the three inner dummies put both centroids on one finger.
PAIR_ORDER = "d" "BB" "xx" "A" "x" "A" "BBB" "d"
# Source row: S the cancel source, R the rssi copy, P the park replica, d a dummy unit on vdd. Each unit
# stands under its own strip, all at one pitch; the row is symmetric about the copy.
UNIT_ORDER = "d" "SPSPSPSPSP" "R" "PSPSPSPSPS" "d"

# FLOORPLAN (um)
RAIL = 1.2  # vss rail at the bottom; vdd rail at the top
RING_BOTTOM = 1.8  # centre line of the lowest rings
SPINE = 0.6  # vss spines on Metal2 at both edges
ROW_GAP = 0.6  # between the implants of neighbouring NMOS rings
WELL_GAP = 1.0  # between the rings of neighbouring PMOS devices
CHANNEL = 1.6  # between the pair and the turning mirror, for nbias
WIRE = 0.3
VIA = 0.2
PAD = 0.4  # metal around a via in a stack
PLATE_GAP = 0.21  # between the Metal5 plates of neighbouring capacitors, filled
PLATE_MARGIN = 0.6  # Metal5 beyond the MIM
TOP_MARGIN = 0.2  # MIM beyond TopMetal1
TOP_PAD = 1.64  # least TopMetal1 width
TOP_VIA = 0.62
ISLAND = 1.2
ISLAND_GAP = 0.24  # M5.e, not M5.b's 0.21: the plate is wide and runs 1.2 um along the island
POLY_HEAD = 0.43  # rppd poly beyond each end of the body
HEAD_VIA = 0.19  # rppd body end to its terminal's via
STRIP_LIFT = 0.5  # tail buses to the strips' poly
OFF_TURN = 0.8  # the off drains' Metal3 to Metal4 turn, below the gate line
OFF_DROP = 0.8  # tail_switch's Metal4 line, below the level_switch jog

# GENERATOR GEOMETRY
# The inverter's NMOS finger of 0.15 um is a dog-bone, drawn as in bias_mirror.
NARROW_HX, NARROW_HY, NARROW_PAD, NARROW_STRIP = 0.795, 0.74, 0.37, 0.285
# The level row and the clamp have gate pads below only ("topc 0") and their ring moved out ("set_y_to_guard"):
# the strips' centre line lies 0.90 um above the ring's lower side and 0.71 um below its upper side.
ONE_SIDE = "topc 0 set_y_to_guard 0.38"
ONE_SIDE_BELOW, ONE_SIDE_ABOVE = 0.90, 0.71
# The source row's units have no ring of their own (the level row's rings tie their n-well), so that the row
# and the in bus along it are short; gate pads above only. Their n-well reaches 1.04 um beside the centre and
# 0.685 um above and below it. One contact a strip keeps the drains' Metal1 short on in; a unit carries 10 uA
# at most.
UNIT_OPTIONS = "guard 0 botc 0 diffcov 40"
UNIT_PITCH, UNIT_HALF, UNIT_BELOW = 1.7, 1.04, 0.685


class Device(Mos):
    """A generated MOS with a guard ring."""

    @property
    def bottom(self):
        return self.y - self.hy - self.outer


class Narrow(Device):
    """A single finger under 0.3 um wide, whose generator draws a dog-bone diffusion."""

    def __init__(self, tcl, name, device, w, l, options):
        super().__init__(tcl, name, device, w, l, 1, options)
        self.hx, self.hy, self.pad = NARROW_HX, NARROW_HY, NARROW_PAD

    def strip(self, j):
        return self.x + (2 * j - 1) * NARROW_STRIP


class Unit(Device):
    """A source row unit: two fingers without a ring, gate pads above only. The generator's via options name
    the middle strip the source: here it is the drain."""

    def __init__(self, tcl, name, drain_vias):
        options = f"viagate 0 viadrn 60 viasrc {60 if drain_vias else 0} {UNIT_OPTIONS}"
        super().__init__(tcl, name, PMOS, UNIT_W, UNIT_L, UNIT_FINGERS, options)

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        parameters = f"w {self.w} l {self.l} nf {self.fingers} doports 0 {self.options}"
        self.tcl.gencell(self.device, self.name, self.x - UNIT_HALF, self.y - UNIT_BELOW, parameters)
        return self


class PadsBelow(Device):
    """Fingers with gate pads below the channel only; the strips have room above for vias."""

    def __init__(self, tcl, name, device, w, l, fingers):
        super().__init__(tcl, name, device, w, l, fingers, ONE_SIDE)

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        parameters = f"w {self.w} l {self.l} nf {self.fingers} guard 1 doports 0 {self.options}"
        self.tcl.gencell(self.device, self.name, self.x - self.hx, self.y - ONE_SIDE_BELOW, parameters)
        return self

    @property
    def top(self):
        return self.y + ONE_SIDE_ABOVE + self.outer

    @property
    def bottom(self):
        return self.y - ONE_SIDE_BELOW - self.outer

    def grow_strip(self, j):
        """Metal1 and Metal2 of strip j grown upwards, for their least areas; returns the place of a via above."""
        x, y = self.strip(j), self.y
        self.tcl.paint("m1", x - 0.15, y - 0.105, x + 0.15, y + 0.45)
        self.tcl.paint("m2", x - 0.15, y, x + 0.15, y + 0.4)
        return x, y + 0.25


def strip_via(tcl, mos, j, side):
    """Metal1 grown from an outer strip drawn without vias, outwards and towards `side` (1 up, -1 down), clear
    of the gate pads and of the ring, with a Via1 and a Metal2 pad on it; returns the via's place."""
    out = -1 if j == 0 else 1
    x = mos.strip(j)
    inner, outer = x - out * 0.06, x + out * 0.25
    tcl.paint("m1", min(inner, outer), mos.y - side * 0.08, max(inner, outer), mos.y + side * 0.415)
    vx, vy = snap(x + out * 0.095), snap(mos.y + side * 0.22)
    tcl.via("via1", vx, vy)
    tcl.paint("m2", vx - 0.15, vy - 0.145, vx + 0.15, vy + 0.355)  # M2.d's area
    return vx, vy


def row_strips(order, nets):
    """Each strip's net along a row of fingers: an active finger joins its device's drain to the common net,
    a dummy joins two strips of one net. Raises if no choice of the first strip fits."""
    drains = {letter: net for letter, (net, _) in nets.items()}
    common = {source for _, source in nets.values()}
    assert len(common) == 1
    common = common.pop()
    for first in [common] + list(drains.values()):
        strips = [first]
        for letter in order:
            here = strips[-1]
            if letter in nets:
                if here == common:
                    strips.append(drains[letter])
                elif here == drains[letter]:
                    strips.append(common)
                else:
                    break
            else:
                strips.append(here)
        else:
            return strips
    raise ValueError(f"no strip nets fit the row {order}")


def centroid(order, letter):
    places = [i for i, c in enumerate(order) if c == letter]
    return sum(places) / len(places)


def build():
    assert PAIR_ORDER.count("A") == SENSE_FINGERS and PAIR_ORDER.count("B") == REF_FINGERS
    assert PAIR_ORDER[0] == PAIR_ORDER[-1] == "d"
    assert abs(centroid(PAIR_ORDER, "A") - centroid(PAIR_ORDER, "B")) < 1e-9, "the pair is not common-centroid"
    units = {"S": SOURCE_UNITS, "R": RSSI_UNITS, "P": PARK_UNITS}
    assert all(UNIT_ORDER.count(letter) == count for letter, count in units.items())
    assert UNIT_ORDER[0] == UNIT_ORDER[-1] == "d" and UNIT_ORDER == UNIT_ORDER[::-1]
    inner = UNIT_ORDER[1:-1]
    assert inner[0] == inner[-1] == "S", "the copy and the replica lie among the source's units"
    for letter in "SP":
        assert abs(centroid(UNIT_ORDER, letter) - centroid(UNIT_ORDER, "R")) < 1e-9
    assert LEVEL_FINGERS % 2 == 0, "the level row ends on park strips at both ends"
    assert PLATES == 4, "the integrator is drawn as a square of four plates"
    tcl = Tcl("mean_cancel")
    g = place(tcl)
    sense_pair(tcl, g)
    turning_mirror(tcl, g)
    bias_and_switches(tcl, g)
    pmos_rows(tcl, g)
    source_row(tcl, g)
    integrator(tcl, g)
    supplies_and_ports(tcl, g)
    return tcl


# PLACEMENT
def place(tcl):
    """Every device but the source row's units, bottom up: the pair and its tail on the vss rail, the turning
    mirror and the level sink, the NMOS switches, then two PMOS rows in the n-well: the mirrors and the off
    switches, and above them the level diode's sixteen fingers with the clamp's one in line."""
    small = "viasrc 0 viadrn 0"
    pair = Device(tcl, "pair", NMOS, PAIR_W, PAIR_L, len(PAIR_ORDER))
    tail = Device(tcl, "tail", NMOS, TAIL_W, TAIL_L, 1, small)
    turning = Device(tcl, "turning", NMOS, MIRROR_W, MIRROR_L, 4)
    sink = Device(tcl, "level_sink", NMOS, SINK_W, SINK_L, 1, small)
    switch_tail = Device(tcl, "switch_tail", NMOS, SWITCH_W, SHORT, 1, small)
    switch_level = Device(tcl, "switch_level", NMOS, SWITCH_W, SHORT, 1, small)
    # The inverter is drawn as bias_mirror's: no vias, and each gate leaves through an open side of its ring.
    inverter_n = Narrow(tcl, "inverter_n", NMOS, INVERTER_N_W, SHORT, f"{small} viagate 0 gtc 0 full_metal 0")
    open_bottom = f"{small} viagate 0 gbc 0 full_metal 0"
    mirror_sense = Device(tcl, "mirror_sense", PMOS, MIRROR_W, MIRROR_L, 2)
    mirror_ref = Device(tcl, "mirror_ref", PMOS, MIRROR_W, MIRROR_L, 2)
    level_off = Device(tcl, "switch_level_off", PMOS, OFF_W, SHORT, 1, open_bottom)
    switch_gate = Device(tcl, "switch_gate", PMOS, SWITCH_W, SHORT, 1, small)
    inverter_p = Device(tcl, "inverter_p", PMOS, OFF_W, SHORT, 1, open_bottom)
    node_offs = [Device(tcl, name, PMOS, OFF_W, SHORT, 1, open_bottom)
                 for name in ("switch_common_off", "switch_sink_off", "switch_tail_off")]
    level = PadsBelow(tcl, "level", PMOS, LEVEL_W, LEVEL_L, LEVEL_FINGERS)
    clamp = PadsBelow(tcl, "clamp", PMOS, CLAMP_W, CLAMP_L, 1)

    left = SPINE + 1.0  # the leftmost implant or n-well edge
    pair.place(left + pair.outer + pair.hx, RING_BOTTOM + pair.hy)
    tail.place(pair.right + ROW_GAP + tail.outer + tail.hx, pair.y)
    turning.place(left + turning.outer + turning.hx, pair.top + CHANNEL + turning.outer + turning.hy)
    sink.place(turning.right + ROW_GAP + sink.outer + sink.hx, turning.y)

    # NMOS switches: the tail's switch over the tail's source strip, the level's to its left, the inverter's
    # NMOS half to its right.
    n3_y = turning.top + ROW_GAP + switch_tail.outer + switch_tail.hy
    switch_tail.place(tail.strip(1) + 0.095 + 0.35 + switch_tail.hx, n3_y)
    switch_level.place(switch_tail.x - 2 * (switch_tail.hx + switch_tail.outer) - ROW_GAP, n3_y)
    inverter_n.place(switch_tail.right + ROW_GAP + inverter_n.outer + inverter_n.hx, n3_y)

    # PMOS rows
    well_bottom = n3_y + switch_tail.hy + switch_tail.outer + 1.6
    ceiling = well_bottom + mirror_sense.outer + 2 * mirror_sense.hy
    x = left + mirror_sense.outer
    for mos in (mirror_sense, mirror_ref, level_off, switch_gate):
        mos.place(x + mos.hx, ceiling - mos.hy)
        x = mos.x + mos.hx + WELL_GAP
    inverter_p.place(inverter_n.x, ceiling - inverter_p.hy)
    # The OTA nodes' off switches: common's drain over the tail's drain via, so that its column drops straight
    # onto the common track; the other two at the row's pitch to its right.
    x = tail.strip(0) - 0.095 + node_offs[0].pitch / 2
    assert x - node_offs[0].hx >= switch_gate.x + switch_gate.hx + WELL_GAP
    for mos in node_offs:
        mos.place(x, ceiling - mos.hy)
        x = mos.x + 2 * mos.hx + WELL_GAP
    vdd_line = ceiling + 0.65
    level_y = vdd_line + 0.25 + 0.3 + ONE_SIDE_BELOW + 0.08
    level.place(left + level.outer + level.hx, level_y)
    clamp.place(level.x + level.hx + WELL_GAP + clamp.hx, level_y)

    # Cell width: the widest of the rows, and a spine at each edge; the source row in the middle.
    pitch = UNIT_PITCH
    row = len(UNIT_ORDER) * pitch
    right = snap(max(inverter_n.right + 0.3, tail.right + ROW_GAP, clamp.x + clamp.hx + 0.8, row + 1.0) + SPINE)
    row_left = snap((right - row) / 2)

    # The gate's column rises past the source row's right end, beside the capacitors' Metal5 plate.
    plate = PLATE_SIDE + 2 * PLATE_MARGIN
    array = 2 * plate + PLATE_GAP
    gate_x = snap(max(array + ISLAND_GAP + ISLAND / 2, row_left + row + 0.4))
    cap_left = snap(gate_x - ISLAND / 2 - ISLAND_GAP - array)
    assert clamp.x - clamp.hx < gate_x < clamp.x + clamp.hx, "the gate's column passes the clamp's source"
    assert gate_x + ISLAND / 2 < right - SPINE - 0.3
    return dict(
        pair=pair, tail=tail, turning=turning, sink=sink, switch_tail=switch_tail, switch_level=switch_level,
        inverter_n=inverter_n, mirror_sense=mirror_sense, mirror_ref=mirror_ref, level=level, level_off=level_off,
        switch_gate=switch_gate, inverter_p=inverter_p, clamp=clamp, node_offs=node_offs, right=right, gate_x=gate_x,
        plate=plate, cap_left=cap_left, left=left, ceiling=ceiling, well_bottom=well_bottom, vdd_line=vdd_line,
        pitch=pitch, row_left=row_left,
    )


# SENSE PAIR AND TAIL
def sense_pair(tcl, g):
    """Fingers of the pair on three Metal3 tracks inside the row: sense_drain above the channel, common on it,
    ref_drain below; both drain tracks span the whole row. The gates reach sense above and ref below."""
    pair, tail = g["pair"], g["tail"]
    strips = row_strips(PAIR_ORDER[1:-1], {"A": ("sense_drain", "common"), "B": ("ref_drain", "common")})
    strips = [strips[0]] + strips + [strips[-1]]  # the end dummies' outer strips
    tracks = {"sense_drain": pair.y + 0.6, "common": pair.y, "ref_drain": pair.y - 0.6}
    for j, net in enumerate(strips):
        via(tcl, 2, pair.strip(j), tracks[net])
    g["sense_drain_y"], g["ref_drain_y"] = tracks["sense_drain"], tracks["ref_drain"]
    g["pair_tracks"] = (pair.strip(0), pair.strip(pair.fingers))
    hbar(tcl, "m3", pair.strip(0) - 0.15, tail.strip(0) + 0.15, pair.y)
    sense_y, ref_y = pair.y + pair.pad, pair.y - pair.pad
    for i, letter in enumerate(PAIR_ORDER):
        x = pair.gate(i)
        if letter == "A":
            via(tcl, 2, x, sense_y)
        elif letter == "B":
            via(tcl, 2, x, ref_y)
        else:
            # A dummy's gate joins the net of the strips on both its sides, so that all its terminals are one
            # net: Metal1 fills the corner from its left strip to its top pad, short of M1.e's parallel run.
            assert strips[i] == strips[i + 1]
            strip = pair.strip(i)
            tcl.paint("m1", strip - 0.05, pair.y + pair.w / 2 - 0.17, strip + 0.6, pair.y + pair.pad + 0.105)
    a_last = max(i for i, c in enumerate(PAIR_ORDER) if c == "A")
    b_last = max(i for i, c in enumerate(PAIR_ORDER) if c == "B")
    hbar(tcl, "m3", 0, pair.gate(a_last) + 0.15, sense_y)
    hbar(tcl, "m3", 0, pair.gate(b_last) + 0.15, ref_y)
    g["sense_y"], g["ref_y"] = sense_y, ref_y

    # TAIL: drain on common, source up to its switch; the gate strap on nbias.
    vx, vy = strip_via(tcl, tail, 0, 1)
    via(tcl, 2, vx, vy)
    g["common_via"] = (vx, vy)
    g["tail_switch"] = strip_via(tcl, tail, 1, 1)


# TURNING MIRROR
def turning_mirror(tcl, g):
    """Strips turn_top, turn, vss, turn_drain, gate: the cascode diode, the diode, the copy and the cascode.
    The outer gates take turn_top from the top pads, the inner ones turn from the bottom pads."""
    t = g["turning"]
    top, bottom = t.y + t.pad, t.y - t.pad
    via(tcl, 2, t.strip(0), t.y + 0.6)
    vbar(tcl, "m3", t.strip(0), t.y + 0.6, top)
    hbar(tcl, "m3", t.strip(0) - 0.15, t.gate(3) + 0.15, top)
    for i in (0, 3):
        via(tcl, 2, t.gate(i), top)
    via(tcl, 2, t.strip(1), t.y - 0.6)
    vbar(tcl, "m3", t.strip(1), t.y - 0.6, bottom)
    hbar(tcl, "m3", t.strip(1) - 0.15, t.gate(2) + 0.15, bottom)
    for i in (1, 2):
        via(tcl, 2, t.gate(i), bottom)
    # vss from the middle strip to the left spine
    via(tcl, 2, t.strip(2), t.y)
    hbar(tcl, "m3", SPINE / 2, t.strip(2), t.y)
    via(tcl, 2, SPINE / 2, t.y)
    # gate: up on Metal4
    stack(tcl, t.strip(4), t.y, 2, 4)


# BIAS, SINK AND NMOS SWITCHES
def bias_and_switches(tcl, g):
    tail, sink = g["tail"], g["sink"]
    sw_tail, sw_level, inv_n = g["switch_tail"], g["switch_level"], g["inverter_n"]
    right = g["right"]
    # nbias: the tail's top gate strap to the sink's bottom one on Metal2, and out to the right edge on Metal4.
    nbias_y = (tail.top + sink.bottom) / 2
    x_tail, x_sink = tail.x - tail.hx + 1.2, sink.x + sink.hx - 1.2
    vbar(tcl, "m2", x_tail, tail.y + tail.pad, nbias_y, 0.28)
    hbar(tcl, "m2", x_sink - 0.14, x_tail + 0.14, nbias_y, 0.28)
    vbar(tcl, "m2", x_sink, nbias_y, sink.y - sink.pad, 0.28)
    stack(tcl, x_tail, nbias_y, 2, 4)
    hbar(tcl, "m4", x_tail, right, nbias_y)
    g["nbias_y"] = nbias_y
    # level from the sink's left strip; level_switch from its right strip to the level switch's drain.
    g["level_start"] = strip_via(tcl, sink, 0, 1)
    lx, ly = strip_via(tcl, sink, 1, 1)
    # Switch drains: strip 0 out to a pin on the left through the ring; sources to the ring.
    pins = {}
    for mos in (sw_tail, sw_level):
        to_ring(tcl, mos, 1)
        tcl.via("via1", mos.strip(0), mos.y)
        pins[mos.name] = snap(mos.x - mos.hx - 0.35)
        hbar(tcl, "m2", mos.strip(0) + 0.15, pins[mos.name] - 0.15, mos.y, VIA)
        via(tcl, 2, pins[mos.name], mos.y)
    # level_switch: up from the sink's right strip, then over to the switch's pin
    x_pin = pins[sw_level.name]
    jog = sw_level.y - 0.6
    g["level_switch_jog"] = jog
    via(tcl, 2, lx, ly)
    vbar(tcl, "m3", lx, ly, jog)
    hbar(tcl, "m3", lx - 0.15, x_pin + 0.15, jog)
    vbar(tcl, "m3", x_pin, jog, sw_level.y)
    # tail_switch: straight up from the tail's right strip to the switch's pin above it
    tx, ty = g["tail_switch"]
    assert abs(tx - pins[sw_tail.name]) < 0.01
    via(tcl, 2, tx, ty)
    vbar(tcl, "m3", tx, ty, sw_tail.y)
    # The inverter's NMOS half: drain grown to Metal2, source to its ring, gate out through the top.
    g["inverter_n_gate"] = inverter_finger(tcl, inv_n, 1)


# PMOS ROWS
def pmos_rows(tcl, g):
    """The mirrors feed the pair's drains, turn_top and gate through Metal4 columns. gate runs on a Metal4 line
    through the lower row to its column; level on a Metal3 line below the well and up to the level row; the
    switches' gates on the on line (Metal2) below the well."""
    turning = g["turning"]
    sense_m, ref_m = g["mirror_sense"], g["mirror_ref"]
    level, level_off, switch_gate, clamp = g["level"], g["level_off"], g["switch_gate"], g["clamp"]
    inv_p, inv_n = g["inverter_p"], g["inverter_n"]
    sw_tail, sw_level = g["switch_tail"], g["switch_level"]
    right, gate_x = g["right"], g["gate_x"]

    # MIRRORS: diode's drain on strip 0, vdd in the middle, the copy's drain on strip 2; both gates from the
    # diode's drain through the bottom pads, so that diode and copy are wired alike.
    for m in (sense_m, ref_m):
        bottom = m.y - m.pad
        for i in (0, 1):
            via(tcl, 2, m.gate(i), bottom)
        hbar(tcl, "m3", m.strip(0) - 0.15, m.gate(1) + 0.15, bottom)
        vbar(tcl, "m3", m.strip(0), m.y - 0.6, bottom)
        for j in (0, 2):
            stack(tcl, m.strip(j), m.y - 0.6, 2, 4)
        via(tcl, 2, m.strip(1), m.y + 0.6)
    g["vdd_risers"] = [(m.strip(1), m.y + 0.6) for m in (sense_m, ref_m)]
    # Metal4 columns: the drains down to the pair's tracks, turn_top down to the turning mirror's top strap.
    column_y = sense_m.y - 0.6
    for x, y in ((sense_m.strip(0), g["sense_drain_y"]), (ref_m.strip(0), g["ref_drain_y"]),
                 (sense_m.strip(2), turning.y + turning.pad)):
        vbar(tcl, "m4", x, y, column_y)
        stack(tcl, x, y, 3, 4)
    first, last = g["pair_tracks"]
    for y in (g["sense_drain_y"], g["ref_drain_y"]):
        hbar(tcl, "m3", min(first, sense_m.strip(0)) - 0.15, last + 0.15, y)
    # gate: the turning mirror's last strip and the ref copy's drain on a Metal4 line to the gate's column
    gate_y = ref_m.y - 0.6
    vbar(tcl, "m4", turning.strip(4), turning.y, gate_y)
    hbar(tcl, "m4", turning.strip(4), gate_x, gate_y)
    g["gate_line"] = gate_y

    # CHANNEL LINES BELOW THE WELL
    on_y = sw_tail.y + sw_tail.hy + sw_tail.outer + 0.45
    level_line = on_y + 0.6
    g["on_y"] = on_y

    # LEVEL ROW: park and level strips in turn, park at both ends; each level strip joins the pads beside it,
    # and every pad takes a via to the level strap (Metal3) below the channel; park strips rise to the park
    # line above it.
    strap_y = level.y - level.pad
    park_y = level.y + 0.25
    for j in range(level.fingers + 1):
        x, y = level.grow_strip(j)
        if j % 2 == 0:
            via(tcl, 2, x, y)
        else:
            tcl.paint("m1", x - 0.3, level.y - level.pad - 0.105, x + 0.3, level.y - 0.05)
    for i in range(level.fingers):
        via(tcl, 2, level.gate(i), strap_y)
    hbar(tcl, "m3", level.strip(0), level.strip(level.fingers), park_y)
    hbar(tcl, "m3", level.gate(0) - 0.15, clamp.gate(0) + 0.15, strap_y)
    g["park_line"] = park_y
    # CLAMP: gate on the strap, source (strip 0) on gate up to Metal4, drain (strip 1) to the right spine.
    via(tcl, 2, clamp.gate(0), strap_y)
    sx, sy = clamp.grow_strip(0)
    stack(tcl, sx, sy, 2, 4)
    hbar(tcl, "m4", sx, gate_x, sy)
    dx, dy = clamp.grow_strip(1)
    hbar(tcl, "m2", dx, right - SPINE / 2, dy)

    # LEVEL: the sink's drain, the off switch's drain and the level row's strap, on a line below the well.
    riser = snap((level.x + level.hx + clamp.x - clamp.hx) / 2)
    lx, ly = g["level_start"]
    via(tcl, 2, lx, ly)
    vbar(tcl, "m3", lx, ly, level_line)
    off_gate = inverter_finger(tcl, level_off, -1)
    off_drain = level_off.strip(0)
    via(tcl, 2, off_drain, level_off.y)
    vbar(tcl, "m3", off_drain, level_off.y, level_line)
    hbar(tcl, "m3", lx - 0.15, riser + 0.15, level_line)
    vbar(tcl, "m3", riser, level_line, strap_y)

    # GATE'S OFF SWITCH: drain (strip 0) out to a pin on the left, then Metal4 down to the gate line.
    to_ring(tcl, switch_gate, 1)
    tcl.via("via1", switch_gate.strip(0), switch_gate.y)
    pin = snap(switch_gate.x - switch_gate.hx - 0.35)
    hbar(tcl, "m2", switch_gate.strip(0) + 0.15, pin - 0.15, switch_gate.y, VIA)
    stack(tcl, pin, switch_gate.y, 2, 4)
    vbar(tcl, "m4", pin, switch_gate.y, gate_y)
    vbar(tcl, "m2", switch_gate.x, switch_gate.y - switch_gate.pad, on_y, 0.2)
    vbar(tcl, "m2", switch_gate.x, switch_gate.y + switch_gate.pad, switch_gate.y + switch_gate.pad + 0.5, 0.28)

    # INVERTER: the PMOS drain down to the NMOS drain on Metal3 (on_b); both gates on the on line.
    inv_gate = inverter_finger(tcl, inv_p, -1)
    via(tcl, 2, inv_p.strip(0), inv_p.y)
    via(tcl, 2, inv_n.strip(0), inv_n.y)
    vbar(tcl, "m3", inv_p.strip(0), inv_n.y, inv_p.y)
    for x, y in ((level_off.x, off_gate), (inv_p.x, inv_gate), (inv_n.x, g["inverter_n_gate"])):
        vbar(tcl, "m2", x, y, on_y)
    for m in (sw_tail, sw_level):
        vbar(tcl, "m2", m.x, m.y + m.pad, on_y, 0.2)
        vbar(tcl, "m2", m.x, m.y - m.pad, m.y - m.pad - 0.6, 0.2)
    on_right = snap(inv_n.x + 0.5)
    hbar(tcl, "m2", level_off.x - 0.15, on_right + 0.2, on_y)
    stack(tcl, on_right, on_y, 2, 4)
    hbar(tcl, "m4", on_right, right, on_y)

    # OTA NODES' OFF SWITCHES: gates on the on line; each drain down on Metal3 past the gate line, then on
    # Metal4 past the level line to common's track, the level_switch jog and the tail_switch column.
    common_off, sink_off, tail_off = g["node_offs"]
    turn = gate_y - OFF_TURN
    tail_line = g["level_switch_jog"] - OFF_DROP
    tx, _ = g["tail_switch"]
    assert tail_off.x + tail_off.hx + tail_off.outer < riser - 0.5
    for mos, end in ((common_off, g["common_via"][1]), (sink_off, g["level_switch_jog"]), (tail_off, tail_line)):
        off_gate = inverter_finger(tcl, mos, -1)
        vbar(tcl, "m2", mos.x, off_gate, on_y)
        drain = mos.strip(0)
        via(tcl, 2, drain, mos.y)
        vbar(tcl, "m3", drain, mos.y, turn)
        via(tcl, 3, drain, turn)
        vbar(tcl, "m4", drain, turn, end)
        if mos is not tail_off:
            via(tcl, 3, drain, end)
    assert abs(common_off.strip(0) - g["common_via"][0]) < 0.01
    hbar(tcl, "m4", tail_off.strip(0) - 0.15, tx + 0.15, tail_line)
    via(tcl, 3, tx, tail_line)


# SOURCE ROW AND ITS STRIPS
def source_row(tcl, g):
    right, pitch, row_left = g["right"], g["pitch"], g["row_left"]
    level = g["level"]
    template = Unit(tcl, "unit", False)
    rssi_y = level.top - level.outer + 0.6
    y = snap(rssi_y + 1.4)
    pad = template.pad
    in_y = y - 0.85  # the in bus, just below the strips
    park_y = y + UNIT_BELOW + 0.6
    tail_y = park_y + 0.6
    park_tail_y = tail_y + 0.6
    poly_y = park_tail_y + WIRE / 2 + STRIP_LIFT
    head_y = poly_y + HEAD_VIA
    poly_top = poly_y + STRIP_L + 2 * POLY_HEAD
    rail_bottom = poly_top + 0.4
    g.update(rssi_y=rssi_y, in_y=in_y, row_y=y, gate_bus=y + pad, head_y=head_y, rail_bottom=rail_bottom)
    units = []
    for k, letter in enumerate(UNIT_ORDER):
        # Shorter strip vias leave room for the gate strap over the pads. The source's drain strips take no via:
        # their Metal1 reaches down to a Via1 on the in bus.
        u = Unit(tcl, f"unit{k}", letter in "RP").place(row_left + (k + 0.5) * pitch, y)
        units.append(u)
        sources, drain = (u.strip(0), u.strip(2)), u.strip(1)
        for s in sources + ((drain,) if letter in "RP" else ()):
            tcl.paint("m2", s - 0.165, y - 0.225, s + 0.165, y + 0.225)  # M2.d's area
        tcl.paint("m1", u.x - 0.505, y + pad - 0.105, u.x + 0.505, y + pad + 0.105)  # pads joined, M1.b
        strip_x = u.x
        tcl.gencell("rppd", f"strip{k}", strip_x - STRIP_W / 2, poly_y, f"w {STRIP_W} l {STRIP_L} bar 0 guard 0 doports 0")
        if letter == "d":
            # A dummy unit: strips and gates joined, down to the level row's ring (vdd); a dummy strip on vss.
            tcl.paint("m1", u.strip(0) - 0.15, y - 0.15, u.strip(2) + 0.15, y + 0.15)
            tcl.paint("m1", drain - 0.13, y, drain + 0.13, y + pad - 0.1)
            ring = g["level"].y + ONE_SIDE_ABOVE
            assert any(m.x - m.hx < u.x < m.x + m.hx for m in (g["level"], g["clamp"]))
            tcl.paint("m1", drain - 0.13, ring - 0.08, drain + 0.13, y)
            vbar(tcl, "m2", strip_x, poly_y + 0.005, poly_top - 0.005, 0.36)
            spine = SPINE / 2 if k == 0 else right - SPINE / 2
            hbar(tcl, "m2", strip_x, spine, head_y, 0.37)
            continue
        if letter in "SR":
            for i in range(UNIT_FINGERS):
                tcl.via("via1", u.gate(i), y + pad)
        else:
            # A replica unit is a diode on its own: Metal1 from its drain strip to its gate pads.
            tcl.paint("m1", drain - 0.13, y + 0.1, drain + 0.13, y + pad - 0.1)
        if letter in "RP":
            via(tcl, 2, drain, y)
        for s, out in zip(sources, (-1, 1)):
            # The source's riser leans away from the drain.
            tcl.via("via2", s, y)
            tcl.paint("m3", min(s - out * 0.1, s + out * 0.15), y - 0.145, max(s - out * 0.1, s + out * 0.15), head_y)
        hbar(tcl, "m3", sources[0] - 0.15, sources[1] + 0.15, head_y)
        via(tcl, 2, strip_x, head_y)
        tcl.paint("m2", strip_x - 0.18, poly_y - 0.2, strip_x + 0.18, poly_y + 0.375)  # M2.d's area
        vbar(tcl, "m2", strip_x, poly_top - 0.375, rail_bottom + 0.1, 0.36)
        if letter == "S":
            tcl.paint("m1", drain - 0.13, in_y - 0.145, drain + 0.13, y)
            tcl.via("via1", drain, in_y)
            for s in sources:
                via(tcl, 2, s, tail_y)
        elif letter == "R":
            vbar(tcl, "m3", drain, y, rssi_y)
            hbar(tcl, "m3", 0, drain + 0.15, rssi_y)
        else:
            vbar(tcl, "m3", drain, y, park_y)
            via(tcl, 2, drain, park_y)
            for s in sources:
                via(tcl, 2, s, park_tail_y)
    g["units"] = units

    def span(letters):
        xs = [u.x for u, c in zip(units, UNIT_ORDER) if c in letters]
        return min(xs), max(xs)

    lo, hi = span("S")
    hbar(tcl, "m2", lo - 0.75, hi + 0.75, tail_y)
    # in: the narrowest Metal2 along the row, out to the left edge on Metal3
    exit_x = SPINE + 0.45
    hbar(tcl, "m2", exit_x - 0.15, hi + 0.2, in_y, VIA)
    tcl.via("via2", exit_x, in_y)
    tcl.square("m3", exit_x, in_y, 0.15)
    hbar(tcl, "m3", 0, exit_x, in_y, VIA)
    lo, hi = span("P")
    hbar(tcl, "m2", lo - 0.75, hi + 0.75, park_tail_y)
    hbar(tcl, "m2", lo - 0.3, hi + 0.3, park_y)
    lo, hi = span("SR")
    hbar(tcl, "m2", lo - 0.5, g["gate_x"] + 0.15, y + pad, 0.29)
    # park: down from the first replica unit right of the copy to the level row's park line
    r_x = span("R")[0]
    park = min((u for u, c in zip(units, UNIT_ORDER) if c == "P" and u.x > r_x), key=lambda u: u.x)
    assert level.strip(0) < park.x < level.strip(level.fingers)
    vbar(tcl, "m3", park.x, y, g["park_line"])
    # N-well over both PMOS rows and the source row
    tcl.paint("nwell", row_left, g["well_bottom"], row_left + len(UNIT_ORDER) * pitch, y + UNIT_BELOW)


# INTEGRATOR
def integrator(tcl, g):
    """Four plates in a square under one Metal5 plate on vdd; their top plates joined on TopMetal1 and taken
    to an island beside the array, on the gate's column."""
    plate, x0 = g["plate"], g["cap_left"]
    pitch = plate + PLATE_GAP
    width = pitch + plate
    top = g["rail_bottom"] + RAIL
    g["cell_top"] = top
    rows = (top - width, top - plate)
    assert rows[0] >= 0
    for i in range(2):
        for j, bottom in enumerate(rows):
            tcl.gencell("cap_cmim", f"integrator{2 * i + j}", x0 + i * pitch, bottom, f"w {PLATE_SIDE} l {PLATE_SIDE} doports 0")
    tcl.paint("m5", x0, rows[0], x0 + width, top)
    inner = PLATE_MARGIN + TOP_MARGIN  # Metal5 edge to TopMetal1 edge
    low, high = inner, plate - inner  # a top plate's extent from its Metal5 corner
    for bottom in rows:
        hbar(tcl, "m6", x0 + high - 0.5, x0 + pitch + low + 0.5, bottom + plate / 2, 4.0)
    for i in range(2):
        vbar(tcl, "m6", x0 + i * pitch + plate / 2, rows[0] + high - 0.5, rows[1] + low + 0.5, 4.0)
    # The gate bus joins the gate's Metal4 column; the island sits on the column beside the upper plates.
    gate_x, gate_y = g["gate_x"], g["gate_bus"]
    island_y = rows[1] + low + TOP_PAD / 2 + 0.5
    hbar(tcl, "m6", x0 + pitch + high - 0.5, gate_x + TOP_PAD / 2, island_y, TOP_PAD)
    tcl.square("m5", gate_x, island_y, ISLAND / 2)
    tcl.via("via5", gate_x, island_y, TOP_VIA, TOP_VIA)
    via(tcl, 4, gate_x, island_y)
    for level in (2, 3):
        via(tcl, level, gate_x, gate_y)
    tcl.paint("m3", gate_x - 0.15, gate_y - 0.3, gate_x + 0.15, gate_y + 0.3)  # M3.d's area
    vbar(tcl, "m4", gate_x, g["gate_line"], island_y)


# SUPPLIES AND PORTS
def supplies_and_ports(tcl, g):
    right, top = g["right"], g["cell_top"]
    pair, tail, turning, sink = g["pair"], g["tail"], g["turning"], g["sink"]
    sw_tail, sw_level, inv_n = g["switch_tail"], g["switch_level"], g["inverter_n"]
    rail_bottom = g["rail_bottom"]
    # VSS: the bottom rail, a spine up each edge to the dummy strips, necks and stubs to every NMOS ring.
    for layer in ("m1", "m2"):
        tcl.paint(layer, 0, 0, right, RAIL)
    tcl.paint("m2", 0, 0, SPINE, g["head_y"] + 0.3)
    tcl.paint("m2", right - SPINE, 0, right, g["head_y"] + 0.3)
    x = 0.5
    while x < right - 0.3:
        tcl.via("via1", x, RAIL / 2)
        x += 1.0
    for mos in (pair, tail):
        necks(tcl, mos.x - mos.hx, mos.x + mos.hx, RAIL, mos.y - mos.hy)
    necks(tcl, sink.x - sink.hx, pair.x + pair.hx, pair.y + pair.hy, sink.y - sink.hy)
    stub_y = turning.y - turning.hy + 0.45
    tcl.paint("m1", SPINE / 2 - 0.15, stub_y - 0.15, turning.x - turning.hx, stub_y + 0.15)
    tcl.via("via1", SPINE / 2, stub_y)
    for a, b in ((sw_level, sw_tail), (sw_tail, inv_n)):
        tcl.paint("m1", a.x + a.hx, a.y - 0.15, b.x - b.hx, a.y + 0.15)
    x_spine = right - SPINE / 2
    tcl.paint("m1", inv_n.x + inv_n.hx, inv_n.y - 0.15, x_spine + 0.15, inv_n.y + 0.15)
    tcl.via("via1", x_spine, inv_n.y)
    necks(tcl, sw_level.x - sw_level.hx, sw_tail.x + sw_tail.hx, tail.y + tail.hy, sw_tail.y - sw_tail.hy)

    # VDD: the top rail over the strips, joined to the capacitors' Metal5 plate; a line over the lower PMOS
    # row's rings, necks from it to the level row's rings and from those to the source row's, and a stack from
    # the line up to the plate.
    x0, x1 = g["cap_left"], g["cap_left"] + 2 * g["plate"] + PLATE_GAP
    for layer in ("m1", "m2", "m3"):
        tcl.paint(layer, 0, rail_bottom, right, top)
    tcl.paint("m4", x0, rail_bottom + 0.2, x1, top - 0.2)
    x = 0.5
    while x < right - 0.3:
        tcl.via("via1", x, rail_bottom + 0.35)
        tcl.via("via2", x, rail_bottom + 0.85)
        if x0 + 0.4 < x < x1 - 0.9:
            tcl.via("via3", x + 0.5, rail_bottom + 0.6)
            tcl.via("via4", x, rail_bottom + 0.6)
        x += 1.0
    line, ceiling = g["vdd_line"], g["ceiling"]
    lower = [g[name] for name in ("mirror_sense", "mirror_ref", "level_off", "switch_gate", "inverter_p")]
    lower += g["node_offs"]
    upper = [g["level"], g["clamp"]]
    line_left = SPINE + 0.6
    line_right = max(m.x + m.hx for m in lower + upper)
    for layer in ("m1", "m2"):
        tcl.paint(layer, line_left, line - 0.25, line_right, line + 0.25)
    for m in lower:
        necks(tcl, m.x - m.hx, m.x + m.hx, ceiling, line - 0.2)
    for m in upper:
        necks(tcl, m.x - m.hx, m.x + m.hx, line + 0.2, m.y - ONE_SIDE_BELOW)
    for x, y in g["vdd_risers"]:
        vbar(tcl, "m3", x, y, line)
        via(tcl, 2, x, line)
    stack(tcl, line_left + 0.3, line, 2, 5)
    tcl.paint("nwell", line_left - 0.46, g["well_bottom"], line_right + 0.46, g["row_y"])
    x = line_left + 0.6
    while x < line_right - 0.4:
        tcl.via("via1", x, line)
        x += 1.0

    # PORTS
    tcl.port("in", "metal3", 0.2, g["in_y"])
    tcl.port("rssi", "metal3", 0.2, g["rssi_y"])
    tcl.port("sense", "metal3", 0.2, g["sense_y"])
    tcl.port("ref", "metal3", 0.2, g["ref_y"])
    tcl.port("nbias", "metal4", right - 0.2, g["nbias_y"])
    tcl.port("on", "metal4", right - 0.2, g["on_y"])
    tcl.port("vdd", "metal2", 0.5, rail_bottom + RAIL / 2)
    tcl.port("vss", "metal2", 0.5, RAIL / 2)


def main():
    gds = write_gds(build())
    print(gds.relative_to(ROOT))


if __name__ == "__main__":
    main()

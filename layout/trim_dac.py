from draw import ROOT, Mos, Tcl, snap, write_gds

# ARRAY PLACES
# Pair places of the unit array, top row first, three a row. A place is two unit fingers around one drain:
# 0 to 5 a bit's units, d the dbias diode's, - two dummies. Bit 5 lies in both halves, bit 4 in every
# quadrant, bits 0 and 1 at the centre; the table is point symmetric about the centre, bit 0 standing where
# bit 1's image would.
ARRAY = [
    "5 d -",
    "4 d 5",
    "d 5 d",
    "3 d 4",
    "5 2 d",
    "d d 5",
    "4 5 d",
    "d d 3",
    "5 d d",
    "d d 4",
    "d 0 5",
    "5 1 d",
    "4 d d",
    "d d 5",
    "3 d d",
    "d 5 4",
    "5 d d",
    "d 2 5",
    "4 d 3",
    "d 5 d",
    "5 d 4",
    "- d 5",
]
# An odd group needs a partner in its place: a dummy finger whose gate is on vss and whose drain is the group's.
# (row from the top, finger of the row); fingers 0 and 7 are the row's end dummies.
PARTNERS = {"0": (10, 3), "d": (11, 6)}


def unit_counts():
    counts = {}
    for row in ARRAY:
        for place in row.split():
            counts[place] = counts.get(place, 0) + 2
    for group in PARTNERS:
        counts[group] -= 1
    return counts


# DEVICE SIZES (from cells/trim_dac.spice)
UNIT_W, UNIT_L = 0.3, 10.0
LEVEL_W, LEVEL_L, LEVEL_FINGERS, LEVEL_ROWS = 0.4, 10.0, 7, 3  # 8.4u ng=21 as three rows of seven
REPLICA_W, REPLICA_L = 0.8, 0.5
SOURCE_W, SOURCE_L, SOURCE_FINGERS = 0.5, 0.5, 7
FEED_W, FEED_L = 2.0, 0.13
LOGIC_L, LOGIC_NMOS_W, LOGIC_PMOS_W = 0.13, 0.15, 0.3
SWITCHES = {0: (0.15, 0.25), 1: (0.15, 0.35), 2: (0.3, 0.5), 3: (0.6, 0.5), 4: (1.2, 0.5), 5: (2.4, 0.5)}  # w, l a side
RPPD_W = 0.5
FILTER_STRIP, FILTER_STRIPS = 39.305, 3  # 60 kohm as three equal strips, the bends' length in their bodies
CASCODE_STRIP, CASCODE_STRIPS = 46.38, 6  # 142 kohm as six equal strips
SOURCE_STRIP = 50.0  # 25.5 kohm, one strip
CFILTER_SIDE, CCASCODE_SIDE = 11.5, 15.0

# FLOORPLAN (um)
UNIT_ROOM = 0.15
UNIT_POLY_CONTACT = 20  # per cent of a unit gate's width under its contact
ROW_PITCH = UNIT_W + 0.99 + 2 * UNIT_ROOM  # unit rows share their rings
ARRAY_FINGERS = 8  # an end dummy, three places, an end dummy
ARRAY_X = 4.0  # centre line of the array's left ring side
BUS_PITCH = 0.7
TRACK = 0.3  # Metal3 track width
# Tail tracks beside each drain strip, by bit. The dbias tracks run over the middle of a finger beside each
# drain strip, strip 2 + 1 finger, strip 4 + 1 and strip 6 - 1: the fingers 2, 4 and 5.
TRACK_OFFSET = {"tail5": 0.0, "tail4": -0.6, "tail3": 0.6, "tail2": -1.2, "tail1": 1.2, "tail0": -1.8}
GATE_TRACK_FINGERS = {2: 2, 4: 4, 6: 5}  # drain strip: finger
COLUMN_PITCH = 4.2  # steering columns
VSS_SPINE, VDD_SPINE, VCAS_SPINE = 0.8, 1.8, 2.8  # Metal3 spines beside the left edge
STRIP_PITCH = 1.5  # rppd strips side by side
ROOM = 0.16  # um more between gate pads and ring than the generator's least

NETS = {"5": "tail5", "4": "tail4", "3": "tail3", "2": "tail2", "1": "tail1", "0": "tail0", "d": "dbias", "-": "vss"}
BUSES = ["dbias", "tail5", "tail4", "tail3", "tail2", "tail1", "tail0"]  # from the array down


# DEVICES
class Device(Mos):
    """A generated MOS row with its strips and gate pads.

    y is the centre line of the source and drain strips. The generator's pads are Metal1 alone: every via
    that a terminal needs is drawn here with Metal1 and Metal2 large enough for the kit's rules. Gate vias
    sit on the pads of one side (sign +1 above, -1 below), and the strips' Metal2 leaves on the other.
    """

    def __init__(self, tcl, name, device, w, l, fingers, gates="top", options="", room=ROOM, one_side=False):
        # room moves the ring away from the gate pads, so that a via on a strip and one on a pad fit beside.
        # one_side leaves out the pads on the strips' side, and room then keeps the ring's implant clear of
        # the gates there (pSD.j).
        dogbone = w < 0.3  # narrower channels get wider contact ends
        guard = f"set_y_to_guard {0.22 + room:.3f}" if room else ""
        if one_side:
            guard += " botc 0" if gates == "top" else " topc 0"
        if dogbone and l > 0.3:
            # The generator brings the poly contacts closer once the gate clears the wide contact ends;
            # this keeps them where the shorter gates have them.
            guard += " gate_to_polycont 0.295"
        super().__init__(tcl, name, device, w, l, fingers, f"viasrc 0 viadrn 0 viagate 0 {guard} {options}")
        width = max(w, 0.3)
        self.sign = 1 if gates == "top" else -1
        self.pitch = l + 0.38 + (0.06 if dogbone else 0.0)
        self.hx = fingers * self.pitch / 2 + 0.51
        self.hy = width / 2 + 0.59 + room  # strip centre line to the ring's centre line, gates' side
        self.hy_strips = width / 2 + 0.4 + room if one_side else self.hy  # and strips' side
        self.pad = width / 2 + 0.22
        self.via_shift = 0.135  # gate vias sit this far beyond the pads' centre lines, clear of the strips' vias
        self.strip_half = width / 2 - 0.07
        self.pad_half = max(0.13, l / 2 - 0.02)

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        below = self.hy_strips if self.sign > 0 else self.hy
        parameters = f"w {self.w} l {self.l} nf {self.fingers} guard 1 doports 0 {self.options}"
        self.tcl.gencell(self.device, self.name, self.x - self.hx, self.y - below, parameters)
        return self

    @property
    def top(self):
        return self.y + (self.hy if self.sign > 0 else self.hy_strips) + self.outer

    @property
    def bottom(self):
        return self.y - (self.hy_strips if self.sign > 0 else self.hy) - self.outer

    @property
    def pad_reach(self):
        """Half width of a pad's Metal1 once grown: clear of the neighbouring pads."""
        return 0.3 if self.fingers == 1 else min(0.3, self.pitch / 2 - 0.09)

    @property
    def gate_y(self):
        return self.y + self.sign * self.pad

    def ring(self, side):
        """Centre line of the ring's side: +1 on the gate vias' side, -1 on the strips'."""
        return self.y + side * self.sign * (self.hy if side > 0 else self.hy_strips)

    def gate_via(self, i, reach=0.6):
        """Via1 on gate i's pad, Metal2 running reach beyond it, away from the device; returns the far end."""
        x, s = self.gate(i), self.sign
        y = self.gate_y + s * self.via_shift
        # The pad's Metal1 widens along the gap between strips and ring, enough for M1.d.
        half = max(self.pad_reach, self.pad_half)
        self.tcl.paint("m1", x - half, y - 0.105, x + half, y + 0.105)
        self.tcl.via("via1", x, y)
        self.tcl.paint("m2", x - 0.1, y - s * 0.145, x + 0.1, y + s * reach)
        return y + s * reach

    def strip_patch(self, j, y):
        """Metal1 around a via on strip j at y, as wide as the neighbours allow, for M1.d."""
        x = self.strip(j)
        if self.pitch >= 0.68:
            left = right = 0.25
        else:
            # A single finger's other strip lies 0.51 um away and its ring side 0.43 um away.
            inward = 0.2
            left, right = (0.245, inward) if j == 0 else (inward, 0.245)
        self.tcl.paint("m1", x - left, y - 0.105, x + right, y + 0.105)

    def strip_via(self, j, reach=None):
        """Via1 on strip j; with reach, Metal2 runs that far from the strip's centre line on the strips' side."""
        x, y, s = self.strip(j), self.y, self.sign
        self.strip_patch(j, y)
        self.tcl.via("via1", x, y)
        if reach is not None:
            self.tcl.paint("m2", x - 0.1, y + s * 0.145, x + 0.1, y - s * reach)
            return y - s * reach
        return y

    def fill_pads(self):
        """The pads on the strips' side, which take no via, grown outwards for M1.d."""
        half = max(self.pad_reach, self.pad_half)
        s = self.sign
        for i in range(self.fingers):
            x = self.gate(i)
            self.tcl.paint("m1", x - half, self.y - s * (self.pad - 0.08), x + half, self.y - s * (self.pad + 0.18))

    def tie_ring(self, j):
        """Strip j up to Metal2 and down again onto the ring's side on the strips' side."""
        x, ring = self.strip(j), self.ring(-1)
        self.strip_via(j, self.hy_strips + 0.145)
        self.strip_patch(j, ring)
        self.tcl.via("via1", x, ring)

    def tie_gate(self, i, half=0.5):
        """Gate i's pad to the ring on the gate vias' side."""
        x = self.gate(i)
        half = min(half, self.pad_half)
        self.tcl.paint("m1", x - half, self.gate_y, x + half, self.ring(1))

    def tie_side(self, j):
        """An end strip to the ring's nearer side."""
        x = self.strip(j)
        side = self.x - self.hx if j == 0 else self.x + self.hx
        self.tcl.paint("m1", x, self.y - self.strip_half, side, self.y + self.strip_half)

    def poly_bridge(self, i):
        """The poly ends of gates i and i + 1 joined, clear of the diffusion between them."""
        y, s = self.y + self.sign * (self.strip_half + 0.14), self.sign
        self.tcl.paint("poly", self.gate(i) + self.l / 2 - 0.01, y, self.gate(i + 1) - self.l / 2 + 0.01, self.y + s * (self.pad + 0.15))



def hline(tcl, layer, x1, x2, y, width=0.3):
    tcl.paint(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(tcl, layer, x, y1, y2, width=0.3):
    tcl.paint(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def rotated_strip(tcl, name, length, x, y):
    """A horizontal rppd strip whose poly, heads included, starts at x, centred on y; returns its head centres."""
    tcl.gencell("rppd", name, 0, 0, f"w {RPPD_W} l {length} bar 0 guard 0 doports 0 vias 0")
    tcl.lines += [f"select cell {name}", "rotate 90", "select clear"]
    tcl.move(name, x, y - RPPD_W / 2)
    poly = length + 2 * 0.43
    heads = (x + 0.19, x + poly - 0.19)
    for head in heads:
        # The generator's head Metal1 alone is under M1.d.
        tcl.paint("m1", head - 0.145, y - 0.23, head + 0.145, y + 0.23)
    return heads


def cap(tcl, name, side, x, y):
    """A cap_cmim whose Metal5 plate has its lower-left corner at x, y; returns its centre."""
    tcl.gencell("cap_cmim", name, 0, 0, f"w {side} l {side} doports 0")
    tcl.move(name, x, y)
    return snap(x + side / 2 + 0.6), snap(y + side / 2 + 0.6)


def top_plate_tab(tcl, centre, side, direction):
    """TopMetal1 from a cap's top plate past its Metal5 plate to a Metal5 island, and down to Metal2.

    direction is (dx, dy), a unit step away from the plate. Returns the island's centre.
    """
    cx, cy = centre
    dx, dy = direction
    plate = side / 2 + 0.6
    # The plate is wide, so the island stands M5.e's 0.24 um from it, not M5.b's 0.21.
    reach = plate + 0.24 + 0.6  # island centre beyond the plate's centre
    ix, iy = snap(cx + dx * reach), snap(cy + dy * reach)
    inner = side / 2 - 0.2
    if dx:
        tcl.paint("m6", cx + dx * inner, iy - 0.82, ix + dx * 0.82, iy + 0.82)
    else:
        tcl.paint("m6", ix - 0.82, cy + dy * inner, ix + 0.82, iy + dy * 0.82)
    tcl.square("m5", ix, iy, 0.6)
    tcl.via("via5", ix, iy, 0.62, 0.62)
    for layer in ("m2", "m3", "m4"):
        tcl.square(layer, ix, iy, 0.3)
    for via in ("via2", "via3", "via4"):
        tcl.via(via, ix, iy)
    return ix, iy


def plate_tab(tcl, centre, side, direction):
    """A Metal5 tab from a cap's bottom plate, and vias down to Metal2 on it. Returns the tab's far centre."""
    cx, cy = centre
    dx, dy = direction
    plate = side / 2 + 0.6
    far = plate + 1.2
    tx, ty = snap(cx + dx * far), snap(cy + dy * far)
    if dx:
        tcl.paint("m5", cx + dx * (plate - 0.2), ty - 0.5, tx + dx * 0.5, ty + 0.5)
    else:
        tcl.paint("m5", tx - 0.5, cy + dy * (plate - 0.2), tx + 0.5, ty + dy * 0.5)
    for layer in ("m2", "m3", "m4"):
        tcl.paint(layer, tx - 0.5, ty - 0.5, tx + 0.5, ty + 0.5)
    for ox in (-0.25, 0.25):
        for oy in (-0.25, 0.25):
            for via in ("via2", "via3", "via4"):
                tcl.via(via, tx + ox, ty + oy)
    return tx, ty


# UNIT ARRAY
def array_rows():
    """Gate nets and drain nets of every row of the array, bottom row first, dummy rows included."""
    dummy = (["vss"] * ARRAY_FINGERS, {})
    rows = [dummy]
    for t in reversed(range(len(ARRAY))):
        places = ARRAY[t].split()
        gates, drains = ["vss"], {}
        for c, place in enumerate(places):
            for f in (2 * c + 1, 2 * c + 2):
                partner = PARTNERS.get(place) == (t, f)
                gates.append("vss" if place == "-" or partner else "dbias")
            drains[2 * c + 2] = NETS[place]
        gates.append("vss")
        rows.append((gates, drains))
    rows.append(dummy)
    return rows


def draw_array(tcl, y_bottom, bus_y):
    """The unit array with its Metal3 tracks down to the buses; bus_y maps a net to its bus's centre line."""
    rows = array_rows()
    tracks = {}  # x: net
    vias = []  # (x, y) on a track
    devices = []
    for index, (gates, drains) in enumerate(rows):
        # Gate contacts on the top side only and short, the ring clear of them, and the gates of a group joined
        # in poly: dbias carries less wiring.
        row = Device(tcl, f"unit_row{index}", "sg13_lv_nmos", UNIT_W, UNIT_L, ARRAY_FINGERS,
                     options=f"polycov {UNIT_POLY_CONTACT}", room=UNIT_ROOM, one_side=True)
        row.place(ARRAY_X + row.hx, y_bottom + index * ROW_PITCH + row.hy_strips)
        devices.append(row)
        for j in range(ARRAY_FINGERS + 1):
            if drains.get(j, "vss") == "vss":
                row.tie_ring(j)
        for i, net in enumerate(gates):
            if net == "vss":
                row.tie_gate(i)
            elif i + 1 < ARRAY_FINGERS and gates[i + 1] == "dbias":
                row.poly_bridge(i)
        # The row's gate runs reach the dbias tracks.
        runs, run = [], []
        for i, net in enumerate(gates):
            if net == "dbias":
                run.append(i)
            elif run:
                runs.append(run)
                run = []
        # Gate vias and the diode's drains meet on the dbias tracks.
        on_tracks = {}  # finger: (gate via, drain via)
        for run in runs:
            on_track = [i for i in GATE_TRACK_FINGERS.values() if i in run]
            assert on_track, f"row {index}: a gate run {run} reaches no dbias track"
            for i in on_track:
                on_tracks[i] = (True, False)
        for j, net in drains.items():
            if net == "vss":
                continue
            sx = row.strip(j)
            row.strip_via(j)
            if net == "dbias":
                # The diode's drains join the gate track beside their strip.
                i = GATE_TRACK_FINGERS[j]
                tx = row.gate(i)
                on_tracks[i] = (on_tracks.get(i, (False, False))[0], True)
            else:
                tx = snap(sx + TRACK_OFFSET[net])
                assert tracks.get(tx, net) == net, f"track at {tx} serves {tracks.get(tx)} and {net}"
                tracks[tx] = net
                vias.append((tx, row.y))
            if abs(tx - sx) < 0.01:
                tcl.paint("m2", sx - 0.15, row.y - 0.24, sx + 0.15, row.y + 0.24)
            else:
                hline(tcl, "m2", sx, tx, row.y)
        for i, (gate, drain) in on_tracks.items():
            x, y = snap(row.gate(i)), row.gate_y
            if gate:
                tcl.paint("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
                tcl.via("via1", x, y)
            low = row.y - 0.15 if drain else y - 0.145
            tcl.paint("m2", x - 0.15, low, x + 0.15, y + 0.335)
            tracks[x] = "dbias"
            vias.append((x, y if gate else row.y))
    for x, y in vias:
        tcl.via("via2", x, y)
    for x, net in tracks.items():
        top = max(y for vx, y in vias if vx == x)
        tcl.paint("m3", x - TRACK / 2, bus_y[net] - 0.15, x + TRACK / 2, top + 0.15)
        tcl.via("via2", x, bus_y[net])
    return devices, tracks


# STEERING COLUMNS
def chain(tcl, devices, y, half=0.15):
    """Metal1 joining the rings of devices side by side, at y."""
    devices = sorted(devices, key=lambda d: d.x)
    for left, right in zip(devices, devices[1:]):
        tcl.paint("m1", left.x + left.hx - 0.05, y - half, right.x - right.hx + 0.05, y + half)


def to_spine(tcl, device, y, spine, half=0.15):
    """Metal1 from a device's left ring side to a Metal3 spine at x = spine, and vias up to it."""
    tcl.paint("m1", spine - 0.15, y - half, device.x - device.hx + 0.05, y + half)
    tcl.paint("m2", spine - 0.15, y - 0.24, spine + 0.15, y + 0.24)
    tcl.via("via1", spine, y)
    tcl.via("via2", spine, y)


def stub(tcl, x1, x2, y):
    """A Metal2 stub from a patch at x1 to a Metal3 line at x2, with its via."""
    hline(tcl, "m2", x1, x2, y)
    tcl.via("via2", x2, y)


def build():
    counts = unit_counts()
    assert counts.get("d") == 63, "the diode needs 63 units"
    for bit in range(6):
        assert counts.get(str(bit)) == 2**bit, f"bit {bit} needs {2**bit} units"
    assert all(PARTNERS[g][1] not in (0, ARRAY_FINGERS - 1) for g in PARTNERS)
    tcl = Tcl("trim_dac")
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    logic = (LOGIC_L, 1)

    # FLOORPLAN, BOTTOM UP
    level_bottom = 1.0
    level_pitch = LEVEL_W + 1.18
    vcas_line = level_bottom + LEVEL_ROWS * level_pitch + 0.9
    strips_bottom = vcas_line + 1.2
    cascode_y = [strips_bottom + 0.25 + i * STRIP_PITCH for i in range(CASCODE_STRIPS)]
    feed_bottom = max(cascode_y[-1] + 1.6, strips_bottom + CCASCODE_SIDE + 1.2 + 0.6)
    code_y = [feed_bottom + FEED_W + 1.18 + 1.4 + i * BUS_PITCH for i in range(7)]  # en, code0 .. code5
    ip_bottom = code_y[-1] + 1.6
    logic_height = 1.48 + 2 * ROOM
    in_bottom = ip_bottom + logic_height + 1.8
    dn_bottom = in_bottom + logic_height + 1.8
    dp_bottom = dn_bottom + logic_height + 1.8
    switch_top = dp_bottom + logic_height + 1.8 + max(w for w, l in SWITCHES.values()) + 1.18 + 2 * ROOM
    out_y = switch_top + 1.2
    vdd_y = out_y + 2 * BUS_PITCH  # a track clear of out
    bus_y = {net: vdd_y + (len(BUSES) - i) * BUS_PITCH for i, net in enumerate(BUSES)}
    array_bottom = bus_y["dbias"] + 0.9

    # ARRAY AND BUSES
    array, tracks = draw_array(tcl, array_bottom, bus_y)
    array_right = ARRAY_X + 2 * array[0].hx
    cell_right = array_right + 1.0

    # STEERING COLUMNS: enable, then bits 0 to 5
    column_x = [snap(ARRAY_X + 2.4 + k * COLUMN_PITCH) for k in range(7)]
    switches, drivers_p, drivers_n, inverters_n, inverters_p = [], [], [], [], []
    tail_x = {}
    for k, x in enumerate(column_x):
        bit = k - 1
        if bit >= 0:
            w, l = SWITCHES[bit]
            switch = Device(tcl, f"switch{bit}", nmos, w, l, 2, gates="bottom")
            switch.place(x - switch.pitch / 2, switch_top - switch.hy)
            switches.append(switch)
            # Strips: out, tail, vdd; gates: gate_k, code_b.
            switch.strip_via(0, out_y - switch.y)
            switch.strip_via(1, switch.hy + 0.5)
            switch.strip_via(2, switch.hy + 0.5)
            tail_x[bit] = switch.strip(1)
            for j, top in ((1, bus_y[f"tail{bit}"]), (2, vdd_y)):
                sx = switch.strip(j)
                tcl.via("via2", sx, switch_top + 0.35)
                vline(tcl, "m3", sx, switch_top + 0.35, top)
                tcl.via("via2", sx, top)
            switch.fill_pads()
            gate_k_low = switch.gate_via(0)
            code_b_low = switch.gate_via(1)
            tcl.via("via2", switch.gate(0), gate_k_low + 0.15)
            tcl.via("via2", switch.gate(1), code_b_low + 0.15)
            gate_k_x = switch.gate(0)

            driver_p = Device(tcl, f"driver_p{bit}", pmos, LOGIC_PMOS_W, *logic).place(x, dp_bottom + logic_height / 2)
            driver_n = Device(tcl, f"driver_n{bit}", nmos, LOGIC_NMOS_W, *logic).place(x, dn_bottom + logic_height / 2)
            drivers_p.append(driver_p)
            drivers_n.append(driver_n)
            for driver in (driver_p, driver_n):
                driver.fill_pads()
                end = driver.gate_via(0)
                tcl.via("via2", x, end - 0.15)
                end = driver.strip_via(0, driver.hy + 0.3)
                stub(tcl, driver.strip(0), gate_k_x, end + 0.15)
                driver.tie_side(1)
            vline(tcl, "m3", gate_k_x, gate_k_low + 0.15, driver_n.y - driver_n.hy - 0.15)
            code_b_top = code_b_low + 0.15
        else:
            code_b_top = None

        inverter_n = Device(tcl, f"inverter_n{k}", nmos, LOGIC_NMOS_W, *logic)
        inverter_n.place(x + inverter_n.pitch / 2, in_bottom + logic_height / 2)
        inverter_p = Device(tcl, f"inverter_p{k}", pmos, LOGIC_PMOS_W, *logic)
        inverter_p.place(x + inverter_p.pitch / 2, ip_bottom + logic_height / 2)
        inverters_n.append(inverter_n)
        inverters_p.append(inverter_p)
        code_x = snap(x + 0.7)
        code_top = None
        for inverter in (inverter_n, inverter_p):
            inverter.fill_pads()
            end = inverter.gate_via(0)
            stub(tcl, inverter.gate(0), code_x, end - 0.15)
            code_top = code_top or end - 0.15
            end = inverter.strip_via(0, inverter.hy + 0.3)
            tcl.via("via2", x, end + 0.15)
            inverter.tie_side(1)
        code_b_bottom = inverter_p.y - inverter_p.hy - 0.15
        if bit < 0:
            # en_b runs on down to the feed switch.
            feed = Device(tcl, "feed_switch", pmos, FEED_W, FEED_L, 1).place(x, feed_bottom + FEED_W / 2 + 0.59 + ROOM)
            feed.fill_pads()
            code_b_bottom = feed.gate_via(0) - 0.15
            tcl.via("via2", x, code_b_bottom)
            feed.tie_side(1)
            code_b_top = inverter_n.y - inverter_n.hy - 0.15
        vline(tcl, "m3", x, code_b_top, code_b_bottom)
        vline(tcl, "m3", code_x, code_top, code_y[k])
        hline(tcl, "m2", 0.0, code_x, code_y[k])
        tcl.via("via2", code_x, code_y[k])

    # Rings: the switches, drivers and inverters of one kind in a row, joined to their spine.
    chain(tcl, switches, switch_top - 0.4)
    to_spine(tcl, switches[0], switch_top - 0.4, VSS_SPINE)
    for row, spine in ((drivers_n, VSS_SPINE), (inverters_n, VSS_SPINE), (inverters_p, VDD_SPINE), (drivers_p, VCAS_SPINE)):
        chain(tcl, row, row[0].y)
        to_spine(tcl, row[0], row[0].y, spine)
    for row in (drivers_p, inverters_p):
        tcl.paint("nwell", row[0].left, row[0].bottom, row[-1].right, row[0].top)

    # OUT AND VDD LINES, TAIL AND DBIAS BUSES
    out_right = column_x[-1] + 3.0
    hline(tcl, "m2", 0.0, out_right, out_y)
    hline(tcl, "m2", VDD_SPINE, cell_right - 0.5, vdd_y)
    tcl.via("via2", VDD_SPINE, vdd_y)
    for net, y in bus_y.items():
        xs = [x for x, n in tracks.items() if n == net]
        if net == "dbias":
            hline(tcl, "m2", 0.0, max(xs), y)
        else:
            bit = int(net[-1])
            hline(tcl, "m2", min(xs + [tail_x[bit]]), max(xs + [tail_x[bit]]), y)
    for bit, x in tail_x.items():
        for tx, net in tracks.items():
            if abs(tx - x) < 0.61 and bus_y[net] < bus_y[f"tail{bit}"]:
                raise SystemExit(f"tail{bit} drop at {x} meets the {net} track at {tx}")

    # SPINES
    spine_bottom = level_bottom
    vline(tcl, "m3", VSS_SPINE, spine_bottom, array[-1].y)
    vline(tcl, "m3", VDD_SPINE, feed.y, vdd_y)
    vline(tcl, "m3", VCAS_SPINE, vcas_line, drivers_p[0].y)
    to_spine(tcl, feed, feed.y, VDD_SPINE)
    hline(tcl, "m2", 0.0, VDD_SPINE, vdd_y)
    for row in array[::4] + [array[-1]]:
        to_spine(tcl, row, row.y - 0.3, VSS_SPINE)

    # CASCODE LEVEL: the feed resistor's strips, ccascode, the replica and the level rows
    feed_head = feed.strip(0)
    strip_x = snap(feed_head - 0.19)
    heads = [rotated_strip(tcl, f"rcascode{i}", CASCODE_STRIP, strip_x, y) for i, y in enumerate(cascode_y)]
    top = CASCODE_STRIPS - 1
    # Series from the top strip's left head (feed) to the bottom strip's left head (vcas).
    for i in range(top):
        end = 1 if (top - i) % 2 == 1 else 0
        x = heads[i][end]
        tcl.paint("m1", x - 0.145, cascode_y[i], x + 0.145, cascode_y[i + 1])
    feed.strip_via(0, feed.y - cascode_y[top] + 0.15)
    tcl.via("via1", feed_head, cascode_y[top])
    vcas_head = heads[0][0]
    tcl.via("via1", vcas_head, cascode_y[0])
    vline(tcl, "m2", vcas_head, cascode_y[0], vcas_line)
    ccascode = cap(tcl, "ccascode", CCASCODE_SIDE, heads[0][1] + 1.5, strips_bottom)
    island = top_plate_tab(tcl, ccascode, CCASCODE_SIDE, (0, -1))
    hline(tcl, "m2", VCAS_SPINE, island[0], vcas_line)
    tcl.via("via2", VCAS_SPINE, vcas_line)

    level_x = ARRAY_X + 3.0
    levels = []
    for row in range(LEVEL_ROWS):
        level = Device(tcl, f"level{row}", nmos, LEVEL_W, LEVEL_L, LEVEL_FINGERS, options="conn_gates 1", room=0.0)
        level.place(level_x + level.hx, level_bottom + row * level_pitch + level.hy)
        levels.append(level)
        for j in range(0, LEVEL_FINGERS + 1, 2):
            level.tie_ring(j)
        for j in range(1, LEVEL_FINGERS + 1, 2):
            # Each drain up to the gate line above it: the level is a diode.
            level.strip_via(j)
            x = level.strip(j)
            tcl.paint("m2", x - 0.15, level.y - 0.145, x + 0.15, level.gate_y + 0.145)
            level.strip_patch(j, level.gate_y)
            tcl.via("via1", level.strip(j), level.gate_y)
    level_top = levels[-1].y + levels[-1].hy
    # The rows' gate lines joined on Metal2 over their first finger
    join_x = levels[0].gate(0)
    for level in levels:
        tcl.paint("m1", join_x - 0.25, level.gate_y - 0.105, join_x + 0.25, level.gate_y + 0.105)
        tcl.via("via1", join_x, level.gate_y)
    tcl.paint("m2", join_x - 0.15, levels[0].gate_y - 0.145, join_x + 0.15, levels[-1].gate_y + 0.145)
    tcl.paint("m1", VSS_SPINE - 0.15, level_bottom - 0.15, level_x + 0.05, level_bottom + 0.15)
    tcl.paint("m2", VSS_SPINE - 0.15, level_bottom - 0.24, VSS_SPINE + 0.15, level_bottom + 0.24)
    tcl.via("via1", VSS_SPINE, level_bottom)
    tcl.via("via2", VSS_SPINE, level_bottom)
    replica = Device(tcl, "replica", nmos, REPLICA_W, REPLICA_L, 1)
    replica.place(level_x - 1.0 - replica.hx, level_top - replica.hy)
    replica.fill_pads()
    replica.gate_via(0, vcas_line - replica.gate_y)
    # Diode: drain strip up to the gate pad on Metal1.
    drain_x = replica.strip(1)
    tcl.paint("m1", drain_x - 0.13, replica.y, drain_x + 0.13, replica.gate_y + 0.08)
    tcl.paint("m1", replica.x, replica.gate_y - 0.08, drain_x + 0.13, replica.gate_y + 0.08)
    # Source to the level rows' gate line over the top row, on Metal3.
    replica_source = replica.strip_via(0, 0.6)
    tcl.via("via2", replica.strip(0), replica_source + 0.15)
    level_gate_x = levels[-1].gate(0)
    gate_line = levels[-1].gate_y
    tcl.paint("m1", level_gate_x - 0.145, gate_line - 0.105, level_gate_x + 0.145, gate_line + 0.105)
    tcl.via("via1", level_gate_x, gate_line)
    tcl.paint("m2", level_gate_x - 0.15, gate_line - 0.24, level_gate_x + 0.15, gate_line + 0.24)
    tcl.via("via2", level_gate_x, gate_line)
    vline(tcl, "m3", replica.strip(0), replica_source + 0.15, gate_line)
    hline(tcl, "m3", replica.strip(0), level_gate_x, gate_line)
    tcl.paint("m1", replica.x + replica.hx - 0.05, replica.y - 0.15, level_x + 0.05, replica.y + 0.15)
    # ccascode's bottom plate down to the level rows' ring
    plate = plate_tab(tcl, ccascode, CCASCODE_SIDE, (1, 0))
    vline(tcl, "m2", plate[0], plate[1], level_top)
    tcl.paint("m1", plate[0] - 0.25, level_top - 0.105, plate[0] + 0.25, level_top + 0.105)
    tcl.via("via1", plate[0], level_top)

    # FIXED SOURCE ROW: the PMOS source under the out line, its degeneration, the gate filter
    source_x = column_x[-1] + 3.4  # left ring side, clear of bit 5's switch
    source = Device(tcl, "source", pmos, SOURCE_W, SOURCE_L, SOURCE_FINGERS, gates="bottom", options="conn_gates 1")
    source.place(source_x + source.hx, switch_top - source.hy)
    source_tail_y = source.bottom - 0.6
    for j in range(SOURCE_FINGERS + 1):
        x = source.strip(j)
        if j % 2:
            source.strip_via(j, out_y - source.y)
        else:
            source.strip_via(j)
            tcl.paint("m2", x - 0.1, source_tail_y, x + 0.1, source.y + 0.145)
    hline(tcl, "m2", source_x + 0.19, source.strip(SOURCE_FINGERS - 1), source_tail_y)
    hline(tcl, "m2", out_right, source.strip(SOURCE_FINGERS), out_y)
    gate_end = source.gate_via(0, 0.8)
    gate_x = source.gate(0)
    tcl.via("via2", gate_x, gate_end + 0.15)
    # The n-ring to vdd, on Metal3 from its right side up to the vdd line.
    ring_x = source.x + source.hx
    tcl.paint("m1", ring_x - 0.08, source.y - 0.105, ring_x + 0.25, source.y + 0.105)
    tcl.paint("m2", ring_x - 0.1, source.y - 0.24, ring_x + 0.25, source.y + 0.24)
    tcl.via("via1", ring_x + 0.08, source.y)
    tcl.via("via2", ring_x + 0.08, source.y)
    vline(tcl, "m3", ring_x + 0.08, source.y, vdd_y)
    tcl.via("via2", ring_x + 0.08, vdd_y)

    degeneration_y = source_tail_y - 1.0
    degeneration = rotated_strip(tcl, "rsource", SOURCE_STRIP, source_x, degeneration_y)
    vline(tcl, "m2", degeneration[0], source_tail_y, degeneration_y)
    tcl.via("via1", degeneration[0], degeneration_y)
    vdd_drop = degeneration[1]
    tcl.via("via1", vdd_drop, degeneration_y)
    tcl.paint("m2", vdd_drop - 0.15, degeneration_y - 0.24, vdd_drop + 0.15, degeneration_y + 0.24)
    tcl.via("via2", vdd_drop, degeneration_y)
    vline(tcl, "m3", vdd_drop, degeneration_y, vdd_y)
    tcl.via("via2", vdd_drop, vdd_y)

    cfilter_top = degeneration_y - 2.2
    cfilter = cap(tcl, "cfilter", CFILTER_SIDE, source_x, cfilter_top - CFILTER_SIDE - 1.2)
    gate_island = top_plate_tab(tcl, cfilter, CFILTER_SIDE, (-1, 0))
    filter_y = [cfilter_top - CFILTER_SIDE - 1.2 - 1.0 - i * STRIP_PITCH for i in range(FILTER_STRIPS)]
    filters = [rotated_strip(tcl, f"rfilter{i}", FILTER_STRIP, source_x, y) for i, y in enumerate(filter_y)]
    # Series from the top strip's left head (source_gate) to the bottom strip's right head (pbias).
    for i in range(FILTER_STRIPS - 1):
        x = filters[i][1 - i % 2]
        tcl.paint("m1", x - 0.145, filter_y[i + 1], x + 0.145, filter_y[i])
    # source_gate: the source's gates, the filter cap's island and the filter's end, on Metal3 left of the cap.
    gate_line_x = gate_island[0]
    hline(tcl, "m3", gate_line_x, gate_x, gate_end + 0.15)
    vline(tcl, "m3", gate_line_x, gate_end + 0.15, filter_y[0])
    tcl.via("via2", gate_line_x, filter_y[0])
    hline(tcl, "m2", gate_line_x, filters[0][0], filter_y[0])
    tcl.via("via1", filters[0][0], filter_y[0])
    pbias_head = filters[-1][1]
    tcl.via("via1", pbias_head, filter_y[-1])
    hline(tcl, "m2", pbias_head, cell_right, filter_y[-1])
    # The filter cap's bottom plate to vdd on Metal4.
    plate = plate_tab(tcl, cfilter, CFILTER_SIDE, (1, 0))
    hline(tcl, "m4", plate[0], vdd_drop, plate[1], 0.5)
    tcl.paint("m3", vdd_drop - 0.25, plate[1] - 0.25, vdd_drop + 0.25, plate[1] + 0.25)
    vline(tcl, "m3", vdd_drop, plate[1], degeneration_y)
    tcl.via("via3", vdd_drop, plate[1])
    assert filter_y[-1] - 1.0 > strips_bottom + CCASCODE_SIDE + 1.2, "the filter strips reach the cascode cap"

    # PORTS
    tcl.port("out", "metal2", 0.2, out_y)
    tcl.port("dbias", "metal2", 0.2, bus_y["dbias"])
    tcl.port("en", "metal2", 0.2, code_y[0])
    for bit in range(6):
        tcl.port(f"code{bit}", "metal2", 0.2, code_y[bit + 1])
    tcl.port("pbias", "metal2", cell_right - 0.2, filter_y[-1])
    tcl.port("vdd", "metal2", 0.2, vdd_y)
    tcl.port("vss", "metal3", VSS_SPINE, spine_bottom)
    # The tails are named on their buses, as labels that are no ports.
    for bit in range(6):
        y = bus_y[f"tail{bit}"]
        tcl.lines += [tcl.box(tail_x[bit], y, tail_x[bit], y), f"label tail{bit} c metal2"]
    return tcl


def main():
    tcl = build()
    gds = write_gds(tcl)
    print(gds.relative_to(ROOT))


if __name__ == "__main__":
    main()

from draw import ROOT, Mos, Tcl, hbar, necks, snap, stack, to_ring, vbar, via, write_gds

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# DEVICE SIZES (one finger's width and length; from cells/comparator.spice)
PAIR_W, PAIR_L, PAIR_FINGERS = 4.0, 1.0, 4  # xminp and xminn, fingers a side
TAIL_W, TAIL_L, TAIL_FINGERS = 2.0, 1.0, 10  # xmtail
BIAS_W, BIAS_L = 2.0, 1.0  # xmbias
LATCH_W, LATCH_L = 4.0, 0.5  # latch pair and cross-coupled NMOS, two fingers each
CROSS_P_W = 2.0  # cross-coupled PMOS, two fingers each
SWITCH_W = 2.0  # xmswitch, xmnorp1 and xmnorp2, two fingers each
SHORT = 0.13

# RESISTOR STRIPS
# A split strip is shorter than its share, because each strip adds its two contacts:
# R = 256.9 ohm/um l + 70 ohm at w = 1 um, and 507.8 ohm/um l + 140 ohm at w = 0.5 um.
LOAD_W, LOAD_STRIP = 1.0, 27.865  # xrloadm and xrloadp, two strips each for 56 um
BIAS_STRIP_W, BIAS_STRIP, BIAS_STRIPS = 0.5, 13.74, 20  # xrbias, 280 um
STRIP_SPACE = 1.0  # um between bodies, as in tia_core
POLY_HEAD = 0.43  # generator's poly beyond each end of the body
LOAD_M1_HEAD = (0.045, 0.335)  # Metal1 of a w = 1 head, from the poly end
BIAS_M1_HEAD = (0.07, 0.23)  # Metal1 of a w = 0.5 head without vias
CAP_SIDE = 6.0  # cap_cmim, w = l
CAP_MARGIN = 0.6  # Metal5 plate beyond the MIM
CAP_TOP_MARGIN = 0.2  # MIM beyond the TopMetal1 plate

# FLOORPLAN (um)
RAIL = 1.2  # vss rail at the bottom, Metal1 and Metal2
RING_BOTTOM = 1.8  # centre line of the lowest rings
LATCH_X = 27.0  # centre line of the StrongARM latch
STACK_GAP = 0.4  # between stacked NMOS rings
WELL_GAP = 1.0  # NMOS pSD to the n-well
RESET_X = (1.505, 3.7)  # reset switches from the centre line: outm's, drainm's
BUFFER_X = (4.7, 6.9)  # first and second inverters from the centre line
SR_X = 10.0  # the SR latch's first column from the centre line
COLUMN = 2.2  # pitch of the small devices' columns
PIN = 0.35  # a strip's pin outside its ring
VIA = 0.2
PAD = 0.4  # metal around a via in a stack
WIRE = 0.3
TOP_VIA = 0.62  # TopVia1 with its Metal5 surround
ISLAND = 1.2  # Metal5 under a TopVia1
TOP_PAD = 1.64  # least TopMetal1 width and space


class Device(Mos):
    """A generated MOS row with gate contacts above and below, or a bare one-finger device (guard 0)."""

    def __init__(self, tcl, name, device, w, l, fingers=1, options="", guard=True):
        super().__init__(tcl, name, device, w, l, fingers, options)
        self.guard = guard
        if not guard:
            self.hx, self.hy, self.outer = 0.715, 0.52, 0.0

    def place(self, x, y):
        if self.guard:
            return super().place(x, y)
        self.x, self.y = snap(x), snap(y)
        parameters = f"w {self.w} l {self.l} nf 1 guard 0 doports 0 {self.options}"
        self.tcl.gencell(self.device, self.name, self.x - self.hx, self.y - self.hy, parameters)
        return self

    @property
    def bottom(self):
        return self.y - self.hy - self.outer

    @property
    def small(self):
        """Strips without the generator's vias: too short for Metal2 beside the gate pads."""
        return self.w < 1.0

    def pin(self, side):
        return self.x + side * (self.hx + PIN)


def to_pin(tcl, mos, j):
    """Metal2 from an outer strip to a via to Metal3 outside its ring; returns the pin's x."""
    side = -1 if j == 0 else 1
    x, x_pin = mos.strip(j), mos.pin(side)
    if mos.small:
        tcl.via("via1", x, mos.y)  # no Metal2 pad: the gate pads are 0.1 um above and below
    hbar(tcl, "m2", x - side * 0.15, x_pin + side * 0.15, mos.y, VIA)
    via(tcl, 2, x_pin, mos.y)
    return x_pin


def grow_pads(tcl, mos, side, gates=None):
    """Grow unused Metal2 gate pads outwards to the least Metal2 area."""
    width = 0.28 if mos.l >= 0.5 else VIA
    for i in range(mos.fingers) if gates is None else gates:
        y = mos.y + side * mos.pad
        vbar(tcl, "m2", mos.gate(i), y, y + side * 0.6, width)


def link(tcl, lower, upper, i=0, j=0):
    """Metal2 from gate i's upper pad of one device to gate j's lower pad of the device above."""
    x1, x2 = lower.gate(i), upper.gate(j)
    y1, y2 = lower.y + lower.pad, upper.y - upper.pad
    width = 0.28 if lower.l >= 0.5 else VIA
    if abs(x1 - x2) < 1e-6:
        vbar(tcl, "m2", x1, y1, y2, width)
    else:
        y_mid = (y1 + y2) / 2
        vbar(tcl, "m2", x1, y1, y_mid + width / 2, width)
        hbar(tcl, "m2", x1, x2, y_mid, width)
        vbar(tcl, "m2", x2, y_mid - width / 2, y2, width)


def build():
    tcl = Tcl("comparator")
    nets = {}
    reduced = "viasrc 80 viadrn 80"  # shorter strips leave room for the Metal2 gate strap

    # PREAMPLIFIER: TAIL, BIAS DIODE AND PAIR
    pair = Device(tcl, "pair", NMOS, PAIR_W, PAIR_L, 2 * PAIR_FINGERS + 2)
    tail = Device(tcl, "tail", NMOS, TAIL_W, TAIL_L, TAIL_FINGERS, f"conn_gates 1 {reduced}")
    diode = Device(tcl, "bias_diode", NMOS, BIAS_W, BIAS_L, 1, reduced)
    pair_x = 1.0 + pair.outer + pair.hx
    tail.place(pair_x, RING_BOTTOM + tail.hy)
    pair.place(pair_x, tail.top + 0.6 + pair.outer + pair.hy)
    diode.place(tail.right + 1.2 + diode.outer + diode.hx, tail.y)
    bias_x = (tail.right + diode.left) / 2

    # Fingers 0 and last are the dummies; the rest run A B B A with xminp (A, on inp) at both ends.
    last = pair.fingers - 1
    a_fingers = [i for i in range(1, last) if (i - 1) % 4 in (0, 3)]
    b_fingers = [i for i in range(1, last) if (i - 1) % 4 in (1, 2)]
    minus_strips = [j for j in range(1, pair.fingers, 2) if (j - 1) // 2 % 2 == 0]
    plus_strips = [j for j in range(1, pair.fingers, 2) if (j - 1) // 2 % 2 == 1]
    tail_strips = list(range(2, pair.fingers - 1, 2))
    inp_y, inn_y = pair.y + pair.pad, pair.y - pair.pad
    minus_y, plus_y = pair.y + 0.6, pair.y - 0.6
    for i in a_fingers:
        via(tcl, 2, pair.gate(i), inp_y)
    for i in b_fingers:
        via(tcl, 2, pair.gate(i), inn_y)
    for i in (0, last):
        for sign in (1, -1):
            y1, y2 = pair.y + sign * (pair.pad + 0.08), pair.y + sign * (pair.hy - 0.04)
            tcl.paint("m1", pair.gate(i) - 0.2, min(y1, y2), pair.gate(i) + 0.2, max(y1, y2))
    to_ring(tcl, pair, 0, 0.6)
    to_ring(tcl, pair, pair.fingers, 0.6)
    for j in tail_strips:
        via(tcl, 2, pair.strip(j), pair.y)
    for j in minus_strips:
        via(tcl, 2, pair.strip(j), minus_y)
    for j in plus_strips:
        via(tcl, 2, pair.strip(j), plus_y)
    # Both drain tracks span the whole row, so the two drains see the same wiring.
    feed_x = LATCH_X - 3.2
    hbar(tcl, "m3", pair.strip(1) - 0.15, feed_x + 0.2, minus_y)
    hbar(tcl, "m3", pair.strip(1) - 0.15, feed_x + 0.2, plus_y)
    hbar(tcl, "m3", pair.strip(tail_strips[0]) - 0.15, pair.strip(tail_strips[-1]) + 0.15, pair.y)
    hbar(tcl, "m3", 0, pair.gate(a_fingers[-1]) + 0.15, inp_y)
    hbar(tcl, "m3", 0, pair.gate(b_fingers[-1]) + 0.15, inn_y)

    # TAIL AND BIAS DIODE
    # Drains (odd strips) on a track above the channel, sources (even) below it, out to the ring at both ends.
    drain_y, source_y = tail.y + 0.4, tail.y - 0.4
    for j in range(tail.fingers + 1):
        via(tcl, 2, tail.strip(j), drain_y if j % 2 else source_y)
    hbar(tcl, "m3", tail.strip(1) - 0.15, tail.strip(tail.fingers - 1) + 0.15, drain_y)
    hbar(tcl, "m3", tail.strip(0) - 0.15, tail.strip(tail.fingers) + 0.15, source_y)
    to_ring(tcl, tail, 0, 0.3)
    to_ring(tcl, tail, tail.fingers, 0.3)
    for j in (tail_strips[1], tail_strips[-2]):
        x = pair.strip(j)
        vbar(tcl, "m4", x, drain_y, pair.y)
        stack(tcl, x, pair.y, 3, 4)
        stack(tcl, x, drain_y, 3, 4)
    # The gate strap runs on to the diode's gate, and the diode's drain strip down to it.
    strap_y = tail.y - tail.pad
    hbar(tcl, "m2", tail.gate(tail.fingers - 1), diode.x, strap_y, 0.29)
    vbar(tcl, "m2", diode.strip(0), strap_y, diode.y, VIA)
    to_ring(tcl, diode, 1)
    grow_pads(tcl, diode, 1)
    stack(tcl, bias_x, strap_y, 2, 4)
    nets["bias_x"], nets["strap_y"] = bias_x, strap_y

    # LOAD RESISTORS
    # d, minus's two strips, plus's two strips, d: minus and plus leave at the outer strips'
    # bottom ends, vdd at the inner ones', and a Metal1 jumper joins each pair at the top.
    r0 = pair.top + 1.4
    load_left = pair_x - (6 * LOAD_W + 5 * STRIP_SPACE) / 2
    load_x = [load_left + i * (LOAD_W + STRIP_SPACE) + LOAD_W / 2 for i in range(6)]
    names = ["rload_dummy1", "rloadm_a", "rloadm_b", "rloadp_b", "rloadp_a", "rload_dummy2"]
    for name, x in zip(names, load_x):
        tcl.gencell("rppd", name, 0, 0, f"w {LOAD_W} l {LOAD_STRIP} guard 0 bar 0 doports 0")
        tcl.move(name, x - LOAD_W / 2, r0)
    load_top = r0 + LOAD_STRIP + 2 * POLY_HEAD
    head_y = r0 + 0.19  # centre of a bottom Metal2 head
    for a, b in ((1, 2), (3, 4)):
        tcl.paint("m1", load_x[a], load_top - LOAD_M1_HEAD[1], load_x[b], load_top - LOAD_M1_HEAD[0])
    hbar(tcl, "m2", load_x[2], load_x[3], head_y, 0.37)
    vdd_x = (load_x[2] + load_x[3]) / 2
    stack(tcl, vdd_x, head_y, 2, 4)
    # Dummies: both heads joined on Metal2 and tied to the pair's ring.
    for x in (load_x[0], load_x[5]):
        vbar(tcl, "m2", x, r0, load_top, 0.6)
        vbar(tcl, "m1", x, pair.y + pair.hy - 0.08, r0 + 0.3)
    nets["vdd_load"] = (vdd_x, head_y, load_top)

    # LOAD CAPACITORS
    # Over the strips, minus's below plus's. Each top plate reaches an island of its own outside
    # the Metal5 plates, over its riser from the pair's drain track.
    plate = CAP_SIDE + 2 * CAP_MARGIN
    top_plate = CAP_SIDE - 2 * CAP_TOP_MARGIN
    minus_island = r0 + 1.2
    minus_plate = minus_island + ISLAND / 2 + 0.6
    plus_island = minus_plate + CAP_MARGIN + CAP_TOP_MARGIN + top_plate + TOP_PAD + TOP_PAD / 2
    plus_plate = plus_island + ISLAND / 2 + 0.6
    assert plus_plate + plate < load_top, "the capacitors overhang the strips"
    for name, bottom, x_riser, y_island, y_track in (
        ("cap_minus", minus_plate, load_x[1], minus_island, minus_y),
        ("cap_plus", plus_plate, load_x[4], plus_island, plus_y),
    ):
        tcl.gencell("cap_cmim", name, pair_x - plate / 2, bottom, f"w {CAP_SIDE} l {CAP_SIDE} doports 0")
        vbar(tcl, "m4", x_riser, y_track, y_island)
        stack(tcl, x_riser, y_track, 3, 4)
        stack(tcl, x_riser, head_y, 2, 4)
        via(tcl, 4, x_riser, y_island)
        tcl.square("m4", x_riser, y_island, PAD / 2)
        tcl.square("m5", x_riser, y_island, ISLAND / 2)
        tcl.via("via5", x_riser, y_island, TOP_VIA, TOP_VIA)
        plate_low = bottom + CAP_MARGIN + CAP_TOP_MARGIN
        side = 1 if x_riser > pair_x else -1
        inner = pair_x + side * (top_plate / 2 - TOP_PAD)
        tcl.paint("m6", x_riser + side * TOP_PAD / 2, y_island - TOP_PAD / 2, inner, plate_low + TOP_PAD)
        # The bottom plate to vss through the left dummy's Metal2.
        y_tab = bottom + plate / 2
        tcl.paint("m5", load_x[0] - PAD / 2, y_tab - 0.6, pair_x - plate / 2 + 0.1, y_tab + 0.6)
        stack(tcl, load_x[0], y_tab, 2, 5)

    # STRONGARM LATCH
    # Rows from the bottom: the clock switch, the latch pair, the cross-coupled NMOS, the cross-coupled
    # PMOS and the reset switches, mirrored about the centre line: the left half is the minus side.
    cx = LATCH_X
    switch = Device(tcl, "switch", NMOS, SWITCH_W, SHORT, 2, "conn_gates 1")
    latch = Device(tcl, "latch_pair", NMOS, LATCH_W, LATCH_L, 4, reduced)
    cross_nm = Device(tcl, "cross_nm", NMOS, LATCH_W, LATCH_L, 2, f"conn_gates 1 {reduced}")
    cross_np = Device(tcl, "cross_np", NMOS, LATCH_W, LATCH_L, 2, f"conn_gates 1 {reduced}")
    cross_pm = Device(tcl, "cross_pm", PMOS, CROSS_P_W, LATCH_L, 2, f"conn_gates 1 {reduced}")
    cross_pp = Device(tcl, "cross_pp", PMOS, CROSS_P_W, LATCH_L, 2, f"conn_gates 1 {reduced}")
    reset_om = Device(tcl, "reset_om", PMOS, 1.0, SHORT)
    reset_op = Device(tcl, "reset_op", PMOS, 1.0, SHORT)
    reset_dm = Device(tcl, "reset_dm", PMOS, 1.0, SHORT)
    reset_dp = Device(tcl, "reset_dp", PMOS, 1.0, SHORT)
    switch.place(cx, tail.y)
    latch.place(cx, switch.top + STACK_GAP + latch.outer + latch.hy)
    c_y = latch.top + STACK_GAP + cross_nm.outer + cross_nm.hy
    # Each cross-coupled device's inner strip lies over the latch pair's drain strip.
    cross_nm.place(cx - 2 * latch.pitch, c_y)
    cross_np.place(cx + 2 * latch.pitch, c_y)
    well_bottom = cross_nm.top + WELL_GAP
    d_y = well_bottom + cross_pm.outer + cross_pm.hy
    cross_pm.place(cross_nm.x, d_y)
    cross_pp.place(cross_np.x, d_y)
    e_y = cross_pm.y + cross_pm.hy + 0.6 + reset_om.hy
    reset_om.place(cx - RESET_X[0], e_y)
    reset_op.place(cx + RESET_X[0], e_y)
    reset_dm.place(cx - RESET_X[1], e_y)
    reset_dp.place(cx + RESET_X[1], e_y)
    latch_rows(tcl, nets, switch, latch, (cross_nm, cross_np), (cross_pm, cross_pp),
               (reset_om, reset_op), (reset_dm, reset_dp), feed_x, minus_y, plus_y)
    logic(tcl, nets, cross_nm, cross_pm)
    power_and_ports(tcl, nets, pair, tail, diode, switch, latch, (cross_nm, cross_np), (cross_pm, cross_pp),
                    (reset_om, reset_op, reset_dm, reset_dp), inp_y, inn_y, load_top)
    return tcl, nets


def latch_rows(tcl, nets, switch, latch, cross_n, cross_p, reset_o, reset_d, feed_x, minus_y, plus_y):
    cx = switch.x

    # CLOCK SWITCH: vss at both ends, common in the middle up to the pair's sources on Metal4
    to_ring(tcl, switch, 0)
    to_ring(tcl, switch, 2)
    common_y = latch.y - 0.5
    stack(tcl, cx, switch.y + 0.4, 2, 4)
    vbar(tcl, "m4", cx, switch.y + 0.4, common_y)
    stack(tcl, cx, common_y, 3, 4)

    # LATCH PAIR: plus on fingers 0 and 1, minus on 2 and 3, both from the lower pads
    for j in (0, 2, 4):
        via(tcl, 2, latch.strip(j), common_y)
    hbar(tcl, "m3", latch.strip(0) - 0.15, latch.strip(4) + 0.15, common_y)
    drain_y = latch.y + 0.5
    for j, cross in ((1, cross_n[0]), (3, cross_n[1])):
        x = latch.strip(j)
        via(tcl, 2, x, drain_y)
        vbar(tcl, "m3", x, drain_y, cross.y - 0.5)
    pad_y = latch.y - latch.pad
    minus_x = cx + (cx - feed_x)
    hbar(tcl, "m2", feed_x - 0.15, latch.gate(1) + 0.14, pad_y, 0.29)
    hbar(tcl, "m2", latch.gate(2) - 0.14, minus_x + 0.15, pad_y, 0.29)
    grow_pads(tcl, latch, 1)
    # plus from the pair's track straight down; minus over the row on Metal4
    via(tcl, 2, feed_x, plus_y)
    vbar(tcl, "m2", feed_x, plus_y + 0.15, pad_y)
    stack(tcl, feed_x, minus_y, 3, 4)
    hbar(tcl, "m4", feed_x, minus_x, minus_y)
    stack(tcl, minus_x, minus_y, 2, 4)
    vbar(tcl, "m2", minus_x, minus_y + 0.15, pad_y)

    # CROSS-COUPLED PAIRS: drainm or drainp at the NMOS ends, out in the middle of both rows
    for n in cross_n:
        for j in (0, 2):
            via(tcl, 2, n.strip(j), n.y - 0.5)
        hbar(tcl, "m3", n.strip(0) - 0.15, n.strip(2) + 0.15, n.y - 0.5)
        via(tcl, 2, n.strip(1), n.y + 0.5)
    for p in cross_p:
        to_ring(tcl, p, 0)
        to_ring(tcl, p, 2)
        via(tcl, 2, p.strip(1), p.y - 0.5)
    for n, p, r in zip(cross_n, cross_p, reset_o):
        vbar(tcl, "m3", n.strip(1), n.y + 0.5, r.y)
        via(tcl, 2, n.strip(1), r.y)
        for i in (0, 1):
            link(tcl, n, p, i, i)
    # Each out line crosses to the other side's gates at its own height, on Metal4.
    gap_low, gap_high = cross_n[0].y + cross_n[0].pad, cross_p[0].y - cross_p[0].pad
    y_out = {-1: (gap_low + gap_high) / 2 - 0.45, 1: (gap_low + gap_high) / 2 + 0.45}
    for side, n_self, n_other in ((-1, cross_n[0], cross_n[1]), (1, cross_n[1], cross_n[0])):
        y = y_out[side]
        gate_x = n_other.gate(0 if side < 0 else 1)
        turn = cx - side * 0.5
        hbar(tcl, "m2", gate_x, turn, y, 0.28)
        stack(tcl, turn, y, 2, 4)
        hbar(tcl, "m4", turn, n_self.strip(1), y)
        stack(tcl, n_self.strip(1), y, 3, 4)
    nets["y_out"] = y_out

    # RESET SWITCHES: vdd on the outer strip of each, drain on the strip over its line
    to_ring(tcl, reset_o[0], 1)
    to_ring(tcl, reset_o[1], 0)
    to_ring(tcl, reset_d[0], 0)
    to_ring(tcl, reset_d[1], 1)
    for n, r, j_line, j_reset in ((cross_n[0], reset_d[0], 0, 1), (cross_n[1], reset_d[1], 2, 0)):
        x_line = n.strip(j_line)
        vbar(tcl, "m3", x_line, n.y - 0.5, r.y)
        via(tcl, 2, r.strip(j_reset), r.y)
        hbar(tcl, "m3", r.strip(j_reset), x_line, r.y)
    for r in reset_o + reset_d:
        grow_pads(tcl, r, -1)
    nets["strobe_top"] = (reset_d[0].gate(0), reset_d[0].y + reset_d[0].pad)
    nets["strobe_bottom"] = (cx, switch.y - switch.pad)


def small_options(w):
    return "viasrc 0 viadrn 0" if w < 1.0 else ""


def inverter(tcl, name, x, n_w, p_w, n_floor, p_ceiling, side, vdd_x=None):
    """An NMOS below a PMOS, one finger each, gates joined; drains to a Metal3 line on `side`,
    sources to their rings (a PMOS without a ring takes vdd from the ring at vdd_x)."""
    n = Device(tcl, f"{name}_n", NMOS, n_w, SHORT, 1, small_options(n_w))
    p = Device(tcl, f"{name}_p", PMOS, p_w, SHORT, 1, small_options(p_w), guard=p_w >= 1.0)
    n.place(x, n_floor + n.hy)
    p.place(x, p_ceiling - p.hy if p.guard else p_ceiling - 1.09)
    drain, source = (0, 1) if side < 0 else (1, 0)
    x_line = to_pin(tcl, n, drain)
    to_ring(tcl, n, source)
    if p.guard:
        to_pin(tcl, p, drain)
        to_ring(tcl, p, source)
    else:
        # Metal1 out of the bare device on both sides, to a via beyond the gate pads and to vdd.
        x_via = x + side * 0.75
        hbar(tcl, "m1", p.strip(drain), x_via, p.y, 0.16)
        tcl.square("m1", x_via, p.y, 0.15)
        via(tcl, 1, x_via, p.y)
        hbar(tcl, "m2", x_via - side * 0.15, x_line + side * 0.15, p.y)
        via(tcl, 2, x_line, p.y)
        hbar(tcl, "m1", p.strip(source), vdd_x, p.y, 0.16)
    vbar(tcl, "m3", x_line, n.y, p.y)
    link(tcl, n, p)
    grow_pads(tcl, n, -1)
    grow_pads(tcl, p, 1)
    return n, p, x_line


def join_small(tcl, left, right):
    """Metal2 between the facing strips of two small one-finger NMOS beside each other."""
    for mos, j in ((left, 1), (right, 0)):
        tcl.via("via1", mos.strip(j), mos.y)
    hbar(tcl, "m2", left.strip(1) - 0.15, right.strip(0) + 0.15, left.y, VIA)


def logic(tcl, nets, cross_nm, cross_pm):
    cx = LATCH_X
    n_floor = cross_nm.y - cross_nm.hy  # ring lines of the small devices, level with the latch's
    p_ceiling = cross_pm.y + cross_pm.hy
    y_out = nets["y_out"]
    devices = {"n": [], "p": []}

    # OUTPUT BUFFERS: two inverters a side, mirrored
    lines = {}
    for side, label in ((-1, "m"), (1, "p")):
        first = inverter(tcl, f"buffer1{label}", cx + side * BUFFER_X[0], 1.0, 0.3, n_floor, p_ceiling, side,
                         vdd_x=cx + side * (1.76 + cross_pm.hx))
        second = inverter(tcl, f"buffer2{label}", cx + side * BUFFER_X[1], 0.5, 1.0, n_floor, p_ceiling, side)
        devices["n"] += [first[0], second[0]]
        devices["p"] += [second[1]]
        # out to the first inverter's gates, on the out line's crossing track
        y = y_out[side]
        x_gate = first[0].x
        hbar(tcl, "m4", cx - side * 0.5, x_gate, y)
        stack(tcl, x_gate, y, 2, 4)
        # first inverter's output to the second's gates
        y_hop = (y_out[-1] + y_out[1]) / 2 - 1.1
        hbar(tcl, "m3", first[2], second[0].x, y_hop)
        via(tcl, 2, second[0].x, y_hop)
        lines[label] = second[2]

    # SR LATCH: four columns, each an NMOS below a PMOS with their gates joined
    xs = cx + SR_X
    cols = [xs, xs + COLUMN, xs + 5.0, xs + 5.0 + COLUMN]
    names = ["set1", "set2", "reset2", "reset1"]
    n_dev, p_dev = [], []
    for name, x in zip(names, cols):
        n = Device(tcl, f"{name}_n", NMOS, 0.5, SHORT, 1, small_options(0.5)).place(x, n_floor + 0.84)
        p = Device(tcl, f"{name}_p", PMOS, 1.0, SHORT, 1).place(x, p_ceiling - 1.09)
        link(tcl, n, p)
        grow_pads(tcl, n, -1)
        grow_pads(tcl, p, 1)
        n_dev.append(n)
        p_dev.append(p)
    devices["n"] += n_dev
    devices["p"] += p_dev
    set1_n, set2_n, reset2_n, reset1_n = n_dev
    set1_p, set2_p, reset2_p, reset1_p = p_dev
    join_small(tcl, set1_n, set2_n)  # setn
    join_small(tcl, reset2_n, reset1_n)  # resetn
    to_ring(tcl, set2_n, 1)
    to_ring(tcl, reset2_n, 0)
    to_ring(tcl, set1_p, 1)
    to_ring(tcl, set2_p, 0)
    to_ring(tcl, reset2_p, 1)
    to_ring(tcl, reset1_p, 0)
    # decision: set1's drains on the left, set2's PMOS drain on the right
    x_dec = to_pin(tcl, set1_n, 0)
    to_pin(tcl, set1_p, 0)
    x_dec2 = to_pin(tcl, set2_p, 1)
    vbar(tcl, "m3", x_dec, set1_n.y, set1_p.y)
    hbar(tcl, "m3", x_dec, x_dec2, set1_p.y)
    # decisionb: reset1's drains on the right, reset2's PMOS drain on the left
    x_decb = to_pin(tcl, reset1_n, 1)
    to_pin(tcl, reset1_p, 1)
    x_decb2 = to_pin(tcl, reset2_p, 0)
    vbar(tcl, "m3", x_decb, reset1_n.y, reset1_p.y)
    hbar(tcl, "m3", x_decb2, x_decb, reset1_p.y)
    # Cross-coupling: decision to reset2's gates on Metal3, decisionb to set2's on Metal4 above it.
    y_r, y_s, y_d, y_db, y_port = (set1_n.y + set1_n.pad + 0.75 + 0.7 * k for k in range(5))
    vbar(tcl, "m3", x_dec2, y_d, set1_p.y)
    hbar(tcl, "m3", x_dec2, reset2_n.x, y_d)
    via(tcl, 2, reset2_n.x, y_d)
    vbar(tcl, "m3", x_decb2, y_db, set1_p.y)
    stack(tcl, x_decb2, y_db, 3, 4)
    hbar(tcl, "m4", x_decb2, set2_n.x, y_db)
    stack(tcl, set2_n.x, y_db, 2, 4)
    # setb over the latch on Metal5, resetb on Metal4
    stack(tcl, lines["m"], y_s, 3, 5)
    hbar(tcl, "m5", lines["m"], set1_n.x, y_s)
    stack(tcl, set1_n.x, y_s, 2, 5)
    stack(tcl, lines["p"], y_r, 3, 4)
    hbar(tcl, "m4", lines["p"], reset1_n.x, y_r)
    stack(tcl, reset1_n.x, y_r, 2, 4)
    stack(tcl, x_dec, y_port, 3, 4)

    # LATCH CLOCK: NOR of clk and enb, and the inverter of en
    x_clk = cols[-1] + 2.6
    x_enb = x_clk + 2.8
    x_inv = x_enb + 2.8
    nor_n1 = Device(tcl, "nor_n1", NMOS, 0.5, SHORT, 1, small_options(0.5)).place(x_clk, n_floor + 0.84)
    nor_n2 = Device(tcl, "nor_n2", NMOS, 0.5, SHORT, 1, small_options(0.5)).place(x_enb, n_floor + 0.84)
    nor_p1 = Device(tcl, "nor_p1", PMOS, SWITCH_W, SHORT, 2, "conn_gates 1").place(x_clk, p_ceiling - 1.59)
    nor_p2 = Device(tcl, "nor_p2", PMOS, SWITCH_W, SHORT, 2, "conn_gates 1").place(x_enb, p_ceiling - 1.59)
    devices["n"] += [nor_n1, nor_n2]
    devices["p"] += [nor_p1, nor_p2]
    for n, p in ((nor_n1, nor_p1), (nor_n2, nor_p2)):
        link(tcl, n, p)
        grow_pads(tcl, n, -1)
    to_ring(tcl, nor_n1, 0)
    to_ring(tcl, nor_n2, 1)
    join_small(tcl, nor_n1, nor_n2)  # strobe
    to_ring(tcl, nor_p1, 0)
    to_ring(tcl, nor_p1, 2)
    norp_y = nor_p1.y + 0.5
    for x in (nor_p1.strip(1), nor_p2.strip(0), nor_p2.strip(2)):
        via(tcl, 2, x, norp_y)
    hbar(tcl, "m3", nor_p1.strip(1) - 0.15, nor_p2.strip(2) + 0.15, norp_y)
    # strobe on Metal5, from the switch's gates at the bottom to the reset switches' at the top
    x_s = (x_clk + x_enb) / 2
    tcl.square("m2", x_s, nor_n1.y, PAD / 2)
    stack(tcl, x_s, nor_n1.y, 2, 5)
    strobe_p = nor_p2.y - 0.5
    via(tcl, 2, nor_p2.strip(1), strobe_p)
    hbar(tcl, "m3", nor_p2.strip(1) + 0.1, x_s, strobe_p)
    stack(tcl, x_s, strobe_p, 3, 5)
    (x_top, y_top), (x_bottom, y_bottom) = nets["strobe_top"], nets["strobe_bottom"]
    hbar(tcl, "m2", x_top - 0.1, x_s + 0.2, y_top, 0.29)
    hbar(tcl, "m2", x_bottom - 0.355, x_s + 0.2, y_bottom, 0.29)
    for y in (y_top, y_bottom):
        stack(tcl, x_s, y, 2, 5)
    vbar(tcl, "m5", x_s, y_bottom, y_top)

    enable = inverter(tcl, "enable", x_inv, 0.5, 1.0, n_floor, p_ceiling, -1)
    devices["n"].append(enable[0])
    devices["p"].append(enable[1])
    y_clk, y_enb = y_r + 0.35, y_s + 0.35
    stack(tcl, x_clk, y_clk, 2, 4)
    hbar(tcl, "m3", enable[2], x_enb, y_enb)
    via(tcl, 2, x_enb, y_enb)

    right = x_inv + 2.4
    x_en = x_inv + 1.15
    y_en = y_db
    hbar(tcl, "m3", x_en, x_inv, y_en)
    via(tcl, 2, x_inv, y_en)
    hbar(tcl, "m4", x_clk, right, y_clk)
    hbar(tcl, "m4", x_dec, right, y_port)
    nets.update(right=right, x_en=x_en, y_en=y_en, y_clk=y_clk, y_port=y_port, devices=devices)


def power_and_ports(tcl, nets, pair, tail, diode, switch, latch, cross_n, cross_p, resets, inp_y, inn_y, load_top):
    right = nets["right"]
    devices = nets["devices"]

    # VSS: the bottom rail, necks to the rings above it, and straps down from the small NMOS
    tcl.paint("m1", 0, 0, right, RAIL)
    tcl.paint("m2", 0, 0, right, RAIL)
    x = 0.5
    while x < right - 0.3:
        via(tcl, 1, x, RAIL / 2)
        x += 1.0
    for mos in (tail, diode, switch):
        necks(tcl, mos.x - mos.hx, mos.x + mos.hx, RAIL, mos.y - mos.hy)
    necks(tcl, pair.x - pair.hx, pair.x + pair.hx, tail.y + tail.hy, pair.y - pair.hy)
    necks(tcl, switch.x - switch.hx, switch.x + switch.hx, switch.y + switch.hy, latch.y - latch.hy)
    for n in cross_n:
        necks(tcl, n.x - n.hx, n.x + n.hx, latch.y + latch.hy, n.y - n.hy)
    for n in devices["n"]:
        vbar(tcl, "m1", n.x + 0.45, RAIL - 0.1, n.y - n.hy, 0.4)

    # VDD: a rail over the PMOS rows, one at the top, and straps between them
    mid_low = resets[0].y + resets[0].hy + 0.55
    mid_high = mid_low + 0.6
    left = min(mos.left for mos in devices["p"]) - 0.3
    for layer in ("m1", "m2"):
        tcl.paint(layer, left, mid_low, right, mid_high)
    x = left + 0.5
    while x < right - 0.3:
        via(tcl, 1, x, (mid_low + mid_high) / 2)
        x += 1.0
    for p in devices["p"] + list(resets):
        vbar(tcl, "m1", p.x, p.y + p.hy, mid_low + 0.1, 0.4)
    for p in cross_p:
        vbar(tcl, "m1", p.x, p.y + p.hy, resets[0].y - resets[0].hy, 0.4)
    well_low = cross_n[0].top + WELL_GAP
    well_high = cross_p[0].y + cross_p[0].hy + cross_p[0].outer
    tcl.paint("nwell", left + 0.3 - 0.46, well_low, max(p.right for p in devices["p"]), well_high)
    r = resets
    tcl.paint("nwell", min(m.left for m in r), well_high - 0.5, max(m.right for m in r), r[0].y + r[0].hy + r[0].outer)
    top_low = load_top + 0.6
    top_high = top_low + 1.2
    for layer in ("m1", "m2", "m3"):
        tcl.paint(layer, 0, top_low, right, top_high)
    x = 0.5
    while x < right - 0.3:
        via(tcl, 1, x, (top_low + top_high) / 2)
        via(tcl, 2, x + 0.5, (top_low + top_high) / 2)
        x += 1.0
    vdd_x, head_y, _ = nets["vdd_load"]
    vbar(tcl, "m4", vdd_x, head_y, (top_low + top_high) / 2)
    stack(tcl, vdd_x, (top_low + top_high) / 2, 3, 4)
    x_v = right - 0.4
    y_mid = (mid_low + mid_high) / 2
    stack(tcl, x_v, y_mid, 2, 4)
    vbar(tcl, "m4", x_v, y_mid, (top_low + top_high) / 2)
    stack(tcl, x_v, (top_low + top_high) / 2, 3, 4)

    # BIAS RESISTOR: twenty strips in series over the latch, bias at the first one's foot, en at the last one's
    pitch = BIAS_STRIP_W + STRIP_SPACE
    b0 = mid_high + 1.0
    xs = [nets["bias_x"] + i * pitch for i in range(BIAS_STRIPS)]
    top = b0 + BIAS_STRIP + 2 * POLY_HEAD
    for i, x in enumerate(xs):
        name = f"rbias{i}"
        tcl.gencell("rppd", name, 0, 0, f"w {BIAS_STRIP_W} l {BIAS_STRIP} guard 0 bar 0 doports 0 vias 0")
        tcl.move(name, x - BIAS_STRIP_W / 2, b0)
    for i in range(BIAS_STRIPS - 1):
        y1, y2 = (top - BIAS_M1_HEAD[1], top - BIAS_M1_HEAD[0]) if i % 2 == 0 else (b0 + BIAS_M1_HEAD[0], b0 + BIAS_M1_HEAD[1])
        tcl.paint("m1", xs[i], y1, xs[i + 1], y2)
    y_foot = b0 - 0.45
    for x, high in ((xs[0], 4), (xs[-1], 3)):
        vbar(tcl, "m1", x, y_foot - 0.2, b0 + BIAS_M1_HEAD[1], 0.46)
        stack(tcl, x, y_foot, 1, high)
    vbar(tcl, "m4", nets["bias_x"], nets["strap_y"], y_foot)
    hbar(tcl, "m3", xs[-1], right, y_foot)
    vbar(tcl, "m3", nets["x_en"], nets["y_en"] - 0.15, y_foot)
    assert top < top_low, "the bias strips reach the top rail"

    # PORTS
    tcl.port("inp", "metal3", 0.2, inp_y)
    tcl.port("inn", "metal3", 0.2, inn_y)
    tcl.port("vss", "metal2", 0.5, RAIL / 2)
    tcl.port("vdd", "metal2", 0.5, (top_low + top_high) / 2)
    tcl.port("en", "metal3", right - 0.2, y_foot)
    tcl.port("clk", "metal4", right - 0.2, nets["y_clk"])
    tcl.port("decision", "metal4", right - 0.2, nets["y_port"])


def main():
    tcl, _ = build()
    gds = write_gds(tcl)
    print(gds.relative_to(ROOT))


if __name__ == "__main__":
    main()

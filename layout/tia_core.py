from typing import NamedTuple

from draw import ROOT, Mos, Tcl, necks, riser, ring_stub, snap, strip_vias, write_gds

# DEVICE SIZES (one finger's width, length, fingers; from cells/tia_opamp.spice)
PAIR_W, PAIR_L, PAIR_FINGERS = 4.0, 0.5, 12  # M1 and M2, fingers a side, even
MIRROR_W, MIRROR_L, MIRROR_FINGERS = 2.0, 0.2, 4  # M3 and M4, fingers a side, even
TAIL_W, TAIL_L, TAIL_FINGERS = 2.0, 1.0, 64  # M5, drawn as four rows, fingers as the nbias diode's
M6_W, M6_L, M6_FINGERS = 4.0, 0.15, 45
M7_W, M7_L, M7_FINGERS = 2.0, 1.0, 23
M8_W, M8_L, M8_FINGERS = 2.0, 1.0, 10
M9_W, M9_L, M9_FINGERS = 2.0, 0.5, 4  # M9 and M10 share one row, so W and L agree; even
M10_W, M10_L, M10_FINGERS = 2.0, 0.5, 8  # even
M11_W, M11_L, M11_FINGERS = 2.0, 1.0, 1
CLAMP_W, CLAMP_L = 1.0, 0.13  # power-down clamps and their inverter, one finger each
RZ_W, RZ_L = 0.5, 6.0
CC_W, CC_L = 7.5, 7.5

# FEEDBACK NETWORK SIZES
STRIP_WIDTH = 2.0  # um, as the schematic
STRIP_LENGTH = 6.18  # um, 833 ohm at 260 ohm/sq
STRIP_SPACE = 1.0  # um between bodies: SalBlock 0.42 and pSD 0.31 apart without merging
STRIPS = 6
CF_SIDE = 11.5  # um, cap_cmim w = l, 200 fF

# FLOORPLAN (um)
FEEDBACK_X, FEEDBACK_Y, FEEDBACK_W, FEEDBACK_H = 0.0, 2.0, 30.0, 20.0
RAIL_TOP = 1.2  # vss rail, Metal1 and Metal2 from y = 0
RING_BOTTOM = 1.8  # centre line of the lowest NMOS rings
ROW_GAP = 3.0  # between the middle two tail rows, for the nbias and nload buses
STACK_GAP = 0.6  # between the other tail rows
PAIR_GAP = 1.0  # between the tail row and the pair
CHANNEL = 3.0  # between the pair and the n-well, for x1, x2, pload and nload
TRACK = 0.7  # tail and x2 tracks from x1 over the pair, 0.4 um apart to keep the mirror node light

# FEEDBACK GENERATOR GEOMETRY
# The rppd generator's Magic box is its poly, body plus a 0.43 um head at each end.
# Its terminal Metal2 lies 0.005 to 0.375 um inside each poly end, Metal1 0.045 to 0.335.
POLY_HEAD = 0.43
M2_HEAD = (0.005, 0.375)
M1_HEAD = (0.045, 0.335)
CF_PLATE_MARGIN = 0.6  # Metal5 plate beyond the MIM
CF_TOP_MARGIN = 0.2  # MIM beyond the TopMetal1 plate

# FEEDBACK CELL GEOMETRY
RING = 0.15  # half width of the substrate ring's diffusion
RING_CLEAR = 1.2  # ring centre line to strip poly
BOTTOM_ROOM = 2.2  # ring centre line to strip poly below, for the via stacks
WIRE = 0.6  # port wires on Metal2
PAD = 0.5  # metal around a stacked via
ISLAND = 1.2  # Metal5 under fb's TopVia1
METAL5_SPACE = 0.21
PLATE_INSET = 1.0  # in's via stack inside the Metal5 plate
VIA = 0.2  # one cut of Via1 to Via4
TOP_VIA = 0.62  # one TopVia1 cut with its Metal5 surround
TOP_PAD = 1.64  # least TopMetal1 width


def build():
    assert PAIR_FINGERS % 2 == 0 and MIRROR_FINGERS % 2 == 0, "A B B A rows need an even count a side"
    assert TAIL_FINGERS % 4 == 0 and M9_FINGERS % 2 == 0 and M10_FINGERS % 2 == 0
    assert (M9_W, M9_L) == (M10_W, M10_L), "M9 and M10 share one row"
    assert MIRROR_L < 0.42 and M6_L < 0.42, "longer gates leave no room for the generator's Metal2 strap"
    feedback = feedback_cell()
    tcl = Tcl("tia_core", [feedback.drawing])
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    reduced = "conn_gates 1 viasrc 80 viadrn 80"  # shorter strips leave room for the Metal2 gate strap

    pair = Mos(tcl, "pair", nmos, PAIR_W, PAIR_L, 2 * PAIR_FINGERS + 2)
    # Four tail rows from the top: tail_c, tail_a, then the buses, tail_b, tail_d.
    tail_c, tail_a, tail_b, tail_d = (Mos(tcl, f"tail_{row}", nmos, TAIL_W, TAIL_L, TAIL_FINGERS // 4, reduced) for row in "cabd")
    tails = (tail_c, tail_a, tail_b, tail_d)
    mirror = Mos(tcl, "mirror", pmos, MIRROR_W, MIRROR_L, 2 * MIRROR_FINGERS, "conn_gates 1")
    load = Mos(tcl, "load_bias", pmos, M9_W, M9_L, M9_FINGERS + M10_FINGERS, reduced)
    # Drain Metal2 on the lower half of each strip and source Metal2 on the upper half, so out and vdd
    # strips face each other only on Metal1.
    m6 = Mos(tcl, "m6", pmos, M6_W, M6_L, M6_FINGERS, "conn_gates 1 viadrn +50 viasrc -50")
    m7 = Mos(tcl, "m7", nmos, M7_W, M7_L, M7_FINGERS, "viadrn -50 viasrc +50")  # as M6, gates joined on Metal3
    m8 = Mos(tcl, "m8", nmos, M8_W, M8_L, M8_FINGERS, reduced)
    m11 = Mos(tcl, "m11", nmos, M11_W, M11_L, M11_FINGERS)
    clamp_n = Mos(tcl, "clamp_nload", nmos, CLAMP_W, CLAMP_L, 1)
    clamp_p = Mos(tcl, "clamp_x2", pmos, CLAMP_W, CLAMP_L, 1)
    inverter_n = Mos(tcl, "inverter_n", nmos, CLAMP_W, CLAMP_L, 1)
    inverter_p = Mos(tcl, "inverter_p", pmos, CLAMP_W, CLAMP_L, 1)

    # PLACEMENT
    left = FEEDBACK_X + FEEDBACK_W + 5.4  # pair's pSD edge, with the spine, ref and x1 to its left
    centre = left + pair.hx + pair.outer
    tail_d.place(centre, RING_BOTTOM + tail_d.hy)
    tail_b.place(centre, tail_d.top + STACK_GAP + tail_b.outer + tail_b.hy)
    tail_a.place(centre, tail_b.top + ROW_GAP + tail_a.outer + tail_a.hy)
    tail_c.place(centre, tail_a.top + STACK_GAP + tail_c.outer + tail_c.hy)
    pair.place(centre, tail_c.top + PAIR_GAP + pair.outer + pair.hy)
    right = pair.right

    channel = pair.top
    well_bottom = channel + CHANNEL
    ring_top = well_bottom + m6.outer + 2 * m6.hy
    mirror.place(centre, ring_top - mirror.hy)
    load.place(mirror.x + mirror.hx + 1.0 + load.hx, ring_top - load.hy)

    # Vertical lines beside the pair, then the second column
    x1_line, ref_line, spine_left = left - 1.0, left - 2.0, left - 3.3
    x2_line = snap(max(right + 1.0, load.x + load.hx + 0.8))
    tail_line, pload_line, nload_line = x2_line + 1.0, x2_line + 2.4, x2_line + 3.4
    column_b = x2_line + 4.6
    m6.place(x2_line + 0.8 + m6.hx, ring_top - m6.hy)

    m7.place(column_b + m7.outer + m7.hx, tail_a.y)
    m8.place(column_b + m8.outer + m8.hx, RING_BOTTOM + m8.hy)
    m11.place(m8.right + 1.0 + m11.outer + m11.hx, RING_BOTTOM + m11.hy)
    spine_right = max(m7.right, m11.right) + 1.0

    out_line = m6.x + m6.hx + 1.1
    strap_y = m6.y + m6.pad
    rz_hx, rz_hy, rz_term = RZ_W / 2 + 0.56, RZ_L / 2 + 0.99, RZ_L / 2 + 0.24
    rz_x, rz_y = snap(out_line + 0.3 + 0.8 + rz_hx + 0.18), snap(strap_y + rz_term)
    tcl.gencell("rppd", "rz", rz_x - rz_hx, rz_y - rz_hy, f"w {RZ_W} l {RZ_L} bar 0 doports 0")
    cc_h = CC_W / 2 + 0.6
    cc_x, cc_y = snap(rz_x + rz_hx + 0.18 + 1.0 + cc_h), snap(rz_y + rz_term)
    tcl.gencell("cap_cmim", "cc", cc_x - cc_h, cc_y - CC_L / 2 - 0.6, f"w {CC_W} l {CC_L} doports 0")

    # N-WELL AND SUPPLY RAILS
    tcl.paint("nwell", mirror.left, well_bottom, m6.right, ring_top + 0.46)
    cell_right = spine_right + 1.0
    tcl.paint("m1", FEEDBACK_X, 0, cell_right, RAIL_TOP)
    tcl.paint("m2", FEEDBACK_X, 0, cell_right, RAIL_TOP)
    for x in range(int(FEEDBACK_X) + 1, int(cell_right), 2):
        tcl.via("via1", x, RAIL_TOP / 2)
    # A rail merged into a ring's side would sit 0.185 um from the gate strap inside, under M1.e's 0.22 um
    # for wide lines, so narrow necks join each ring to its rail.
    for mos in (tail_d, m8, m11):
        necks(tcl, mos.x - mos.hx, mos.x + mos.hx, RAIL_TOP, RING_BOTTOM)
    vdd_left, vdd_right = mirror.x - mirror.hx - 0.08, m6.x + m6.hx + 0.08
    vdd_bottom, vdd_top = ring_top + 0.4, ring_top + 1.8
    for layer in ("m1", "m2", "m3"):
        tcl.paint(layer, vdd_left, vdd_bottom, vdd_right, vdd_top)
    for mos in (mirror, load, m6):
        necks(tcl, mos.x - mos.hx, mos.x + mos.hx, vdd_bottom, ring_top)
    x = vdd_left + 0.5
    while x < vdd_right - 0.4:
        tcl.via("via1", x, vdd_bottom + 0.7)
        tcl.via("via2", x + 0.25, vdd_bottom + 0.7)
        x += 1.0

    # VSS SPINES
    tcl.paint("m2", spine_left - 1.0, 0, spine_left, pair.y + 0.5)
    tcl.paint("m2", spine_right, 0, spine_right + 1.0, rz_y + 0.5)
    for xs in (spine_left - 0.5, spine_right + 0.5):
        for y in (0.4, 0.9):
            tcl.via("via1", xs, y)
    for mos in (pair,) + tails:
        ring_stub(tcl, mos, spine_left - 1.0)
        tcl.via("via1", spine_left - 0.5, mos.y)
    ring_stub(tcl, m7, spine_right + 1.0)
    tcl.via("via1", spine_right + 0.5, m7.y)
    tcl.paint("m1", rz_x + rz_hx - 0.08, rz_y - 0.3, spine_right + 1.0, rz_y + 0.3)
    tcl.via("via1", spine_right + 0.5, rz_y)

    # INPUT PAIR
    # Fingers 0 and last are the dummies, and the rest run A B B A with M1 (A) at both ends.
    last = pair.fingers - 1
    a_fingers = [i for i in range(1, last) if (i - 1) % 4 in (0, 3)]
    b_fingers = [i for i in range(1, last) if (i - 1) % 4 in (1, 2)]
    x1_strips = [j for j in range(1, pair.fingers, 2) if (j - 1) // 2 % 2 == 0]
    x2_strips = [j for j in range(1, pair.fingers, 2) if (j - 1) // 2 % 2 == 1]
    tail_strips = list(range(2, pair.fingers - 1, 2))
    for i in a_fingers:
        tcl.via("via2", pair.gate(i), pair.y + pair.pad)
    for i in b_fingers:
        tcl.via("via2", pair.gate(i), pair.y - pair.pad)
    for i in (0, last):
        for sign in (1, -1):
            tcl.paint("m1", pair.gate(i) - 0.2, pair.y + sign * (pair.pad + 0.08), pair.gate(i) + 0.2, pair.y + sign * (pair.hy - 0.04))
    # Below 1 um the generator's Metal2 gate pads are under M2.d's 0.144 um2, so each reaches outwards.
    for i in range(pair.fingers):
        for sign in (1, -1):
            tcl.paint("m2", pair.gate(i) - 0.14, pair.y + sign * pair.pad, pair.gate(i) + 0.14, pair.y + sign * (pair.pad + 0.42))
    for j, side in ((0, -1), (pair.fingers, 1)):
        tcl.paint("m1", pair.strip(j), pair.y - 0.3, pair.x + side * pair.hx, pair.y + 0.3)
    # The tail track lies next to in, which it follows, and x1 keeps away from in.
    strip_vias(tcl, pair, tail_strips, [TRACK])
    strip_vias(tcl, pair, x1_strips, [0.0])
    strip_vias(tcl, pair, x2_strips, [-TRACK])
    # Both drain tracks span the whole row, so the two drains see the same wiring.
    tcl.paint("m3", x1_line - 0.2, pair.y - 0.15, right - 0.3, pair.y + 0.15)
    tcl.paint("m3", left + 0.3, pair.y - TRACK - 0.15, x2_line + 0.2, pair.y - TRACK + 0.15)
    tcl.paint("m3", pair.strip(tail_strips[0]) - 0.2, pair.y + TRACK - 0.15, tail_line + 0.2, pair.y + TRACK + 0.15)
    tcl.via("via2", x1_line, pair.y)
    tcl.via("via2", x2_line, pair.y - TRACK)
    in_y, ref_y = pair.y + pair.pad, pair.y - pair.pad
    tcl.paint("m3", FEEDBACK_X + FEEDBACK_W, in_y - 0.15, pair.gate(a_fingers[-1]) + 0.3, in_y + 0.15)
    tcl.paint("m3", ref_line - 0.2, ref_y - 0.15, pair.gate(b_fingers[-1]) + 0.3, ref_y + 0.15)
    tcl.via("via2", ref_line, ref_y)
    tcl.paint("m2", ref_line - 0.2, 2.0, ref_line + 0.2, ref_y + 0.2)

    # TAIL
    for mos in tails:
        strip_vias(tcl, mos, range(0, mos.fingers + 1, 2), [0.5])
        strip_vias(tcl, mos, range(1, mos.fingers + 1, 2), [-0.5])
        tcl.paint("m3", mos.strip(0) - 0.2, mos.y + 0.3, tail_line + 0.2, mos.y + 0.7)
        tcl.paint("m3", spine_left - 1.0, mos.y - 0.7, mos.strip(mos.fingers) + 0.2, mos.y - 0.3)
        tcl.via("via2", spine_left - 0.5, mos.y - 0.5)
    tcl.paint("m3", tail_line - 0.2, tail_d.y + 0.3, tail_line + 0.2, pair.y + TRACK + 0.15)

    # NBIAS AND NLOAD BUSES
    nbias_y = tail_b.top + 0.8
    nload_y = tail_b.top + 2.0
    tcl.paint("m2", left + 0.5, nbias_y - 0.2, m8.gate(0) + 0.15, nbias_y + 0.2)
    for k in (0, tail_a.fingers // 2, tail_a.fingers - 1):
        x = tail_a.gate(k)
        tcl.paint("m2", x - 0.15, nbias_y, x + 0.15, tail_a.y - tail_a.pad)
        tcl.paint("m2", x - 0.15, tail_b.y + tail_b.pad, x + 0.15, nbias_y)
        # The outer rows take their gates from the rows beside the buses.
        tcl.paint("m2", x - 0.15, tail_a.y + tail_a.pad, x + 0.15, tail_c.y - tail_c.pad)
        tcl.paint("m2", x - 0.15, tail_d.y + tail_d.pad, x + 0.15, tail_b.y - tail_b.pad)
    tcl.paint("m2", m8.gate(0) - 0.15, m8.y + m8.pad, m8.gate(0) + 0.15, nbias_y)
    tcl.paint("m2", nload_line - 0.2, nload_y - 0.2, m11.x + 0.15, nload_y + 0.2)
    tcl.via("via2", nload_line, nload_y)
    tcl.paint("m2", m11.x - 0.15, m11.y + m11.pad, m11.x + 0.15, nload_y)

    # CHANNEL: X1, X2, PLOAD, NLOAD
    x1_y, x2_y = channel + 0.7, channel + 1.5
    pload_y, nload_channel_y = channel + 0.7, channel + 2.3
    mirror_x1 = [j for j in range(0, mirror.fingers + 1, 4)]
    mirror_x2 = [j for j in range(2, mirror.fingers + 1, 4)]
    tcl.paint("m2", x1_line - 0.2, pair.y - 0.2, x1_line + 0.2, x1_y + 0.2)
    tcl.paint("m2", x1_line - 0.2, x1_y - 0.2, mirror.strip(mirror_x1[-1]) + 0.15, x1_y + 0.2)
    tcl.paint("m2", x2_line - 0.2, pair.y - 0.8, x2_line + 0.2, m6.y - m6.pad + 0.145)
    tcl.paint("m2", mirror.strip(mirror_x2[0]) - 0.15, x2_y - 0.2, x2_line + 0.2, x2_y + 0.2)

    # MIRROR (M3 and M4)
    riser(tcl, mirror, mirror_x1, [-0.25, -0.7], x1_y - 0.15)
    riser(tcl, mirror, mirror_x2, [-0.25, -0.7], x2_y - 0.15)
    for j in mirror_x1:
        tcl.via("via2", mirror.strip(j), x1_y)
    for j in mirror_x2:
        tcl.via("via2", mirror.strip(j), x2_y)
    tcl.via("via2", mirror.strip(mirror_x1[len(mirror_x1) // 2]), mirror.y - mirror.pad)
    riser(tcl, mirror, range(1, mirror.fingers + 1, 2), [0.25, 0.7], vdd_bottom + 0.5)

    # LOAD BIAS (M9 and M10 in one row, one gate strap on pload)
    pload_strips = list(range(1, M9_FINGERS, 2))
    nload_strips = list(range(M9_FINGERS + 1, load.fingers, 2))
    riser(tcl, load, pload_strips, [-0.2, -0.62], pload_y - 0.2)
    riser(tcl, load, nload_strips, [-0.2, -0.62], nload_channel_y - 0.2)
    riser(tcl, load, range(0, load.fingers + 1, 2), [0.2, 0.62], vdd_bottom + 0.5)
    tcl.via("via2", load.strip(pload_strips[0]), load.y - load.pad)
    tcl.paint("m3", load.strip(pload_strips[0]) - 0.1, pload_y - 0.2, pload_line + 0.2, pload_y + 0.2)
    tcl.paint("m3", load.strip(nload_strips[0]) - 0.1, nload_channel_y - 0.2, nload_line + 0.2, nload_channel_y + 0.2)
    tcl.paint("m3", pload_line - 0.2, m8.y + 0.3, pload_line + 0.2, pload_y + 0.2)
    tcl.paint("m3", nload_line - 0.2, nload_y - 0.2, nload_line + 0.2, nload_channel_y + 0.2)

    # SECOND STAGE: M6
    out_strips = range(0, m6.fingers + 1, 2)
    riser(tcl, m6, range(1, m6.fingers + 1, 2), [0.45, 0.9, 1.35], vdd_bottom + 0.5)
    strip_vias(tcl, m6, out_strips, [-0.45, -0.9, -1.35])
    tcl.paint("m3", m6.strip(0) - 0.2, m6.y - 1.5, cc_x + 0.6, m6.y - 0.3)
    tcl.paint("m2", x2_line - 0.2, m6.y - m6.pad - 0.145, m6.strip(0) + 0.3, m6.y - m6.pad + 0.145)
    tcl.paint("m2", m6.strip(m6.fingers) - 0.3, strap_y - 0.145, rz_x, strap_y + 0.145)
    tcl.paint("m3", out_line - 0.3, m7.y + 0.3, out_line + 0.3, m6.y - 0.9)

    # M7, M8, M11
    for mos, drain_exit in ((m7, None), (m8, pload_line - 0.2)):
        strip_vias(tcl, mos, range(0, mos.fingers + 1, 2), [0.5])
        strip_vias(tcl, mos, range(1, mos.fingers + 1, 2), [-0.5])
        start = mos.strip(0) - 0.1 if drain_exit is None else drain_exit
        tcl.paint("m3", start, mos.y + 0.3, mos.strip(mos.fingers - mos.fingers % 2) + 0.1, mos.y + 0.7)
        tcl.paint("m3", mos.strip(1) - 0.1, mos.y - 0.7, spine_right + 1.0, mos.y - 0.3)
        tcl.via("via2", spine_right + 0.5, mos.y - 0.5)
    gate_y = m7.y - m7.pad
    tcl.paint("m3", nload_line - 0.2, gate_y - 0.2, m7.gate(m7.fingers - 1) + 0.3, gate_y + 0.2)
    for i in range(m7.fingers):
        tcl.via("via2", m7.gate(i), gate_y)
    drain, source = m11.strip(0), m11.strip(1)
    tcl.paint("m2", drain - 0.1, m11.y + 0.9, m11.x + 0.1, m11.y + m11.pad + 0.145)
    tcl.paint("m1", source, m11.y - 0.3, m11.x + m11.hx, m11.y + 0.3)

    # COMPENSATION: RZ AND CC
    top_term = rz_y + rz_term
    tcl.paint("m2", rz_x - 0.3, top_term - 0.3, rz_x + 0.3, top_term + 0.3)  # a narrow head alone is under M2.d
    tcl.paint("m3", rz_x - 0.3, top_term - 0.3, rz_x + 0.3, top_term + 0.3)
    tcl.paint("m4", rz_x - 0.3, top_term - 0.3, rz_x + 0.3, top_term + 0.3)
    tcl.paint("m5", rz_x - 0.5, top_term - 0.5, rz_x + 0.5, top_term + 0.5)
    tcl.paint("m6", rz_x - 0.82, top_term - 0.82, cc_x - CC_W / 2 + 0.6, top_term + 0.82)
    tcl.via("via2", rz_x, top_term)
    tcl.via("via3", rz_x, top_term)
    tcl.via("via4", rz_x, top_term)
    tcl.via("via5", rz_x, top_term, 0.62, 0.62)
    tab_bottom = m6.y - 1.45
    tcl.paint("m5", cc_x - 0.5, tab_bottom, cc_x + 0.5, cc_y - CC_L / 2)
    tcl.paint("m4", cc_x - 0.5, tab_bottom, cc_x + 0.5, m6.y - 0.35)
    for dy in (0.3, 0.8):
        for dx in (-0.25, 0.25):
            tcl.via("via3", cc_x + dx, tab_bottom + dy)
            tcl.via("via4", cc_x + dx, tab_bottom + dy)

    # FEEDBACK NETWORK
    # The cell's ports reach its bottom edge on Metal2. in runs under the cell on Metal3 and up its
    # own riser to the pair's gate bus, away from out and from fb.
    x0, y0 = FEEDBACK_X + 2.0, FEEDBACK_Y + 2.4
    assert feedback.size[0] + 2.0 < FEEDBACK_W - 2.0 and feedback.size[1] + 2.4 < FEEDBACK_H
    tcl.lines += ["box 0 0 0 0", "getcell tia_feedback"]
    tcl.move("tia_feedback_0", x0, y0)
    port = {name: (x1 + x0, y1 + y0, x2 + x0, y2 + y0) for name, (x1, y1, x2, y2) in feedback.ports.items()}
    in_x = (port["in"][0] + port["in"][2]) / 2
    in_run, in_riser = FEEDBACK_Y + 1.0, FEEDBACK_X + FEEDBACK_W - 1.0
    tcl.paint("m2", in_x - 0.3, in_run - 0.3, in_x + 0.3, port["in"][3])
    tcl.via("via2", in_x, in_run)
    tcl.paint("m3", in_x - 0.3, in_run - 0.15, in_riser + 0.15, in_run + 0.15)
    tcl.paint("m3", in_riser - 0.15, in_run - 0.15, in_riser + 0.15, in_y + 0.15)
    tcl.paint("m3", in_riser - 0.15, in_y - 0.15, FEEDBACK_X + FEEDBACK_W, in_y + 0.15)
    vss_x = (port["vss"][0] + port["vss"][2]) / 2
    tcl.paint("m2", vss_x - 0.3, 0, vss_x + 0.3, port["vss"][3])
    fb_x = (port["fb"][0] + port["fb"][2]) / 2
    tcl.paint("m2", *port["fb"])

    # PORTS
    # POWER-DOWN CLAMPS
    # Between M7 and M6: the clamps on the left, next to the x2 and nload lines, and the inverter of en on the
    # right. The PMOS wells join the n-well of M6, and each ring joins the ring of M6 or M7 by a neck.
    clamp_x, inverter_x = column_b + 1.8, column_b + 4.8
    pmos_y = x2_y
    nmos_y = m7.top + 0.5 + clamp_n.outer + clamp_n.hy
    for mos, x, y in ((clamp_n, clamp_x, nmos_y), (inverter_n, inverter_x, nmos_y),
                      (clamp_p, clamp_x, pmos_y), (inverter_p, inverter_x, pmos_y)):
        mos.place(x, y)
    tcl.paint("nwell", clamp_p.left, clamp_p.y - clamp_p.hy - clamp_p.outer, inverter_p.right, well_bottom)
    for mos in (clamp_n, inverter_n):
        tcl.paint("m1", mos.x - 0.13, m7.y + m7.hy, mos.x + 0.13, mos.y - mos.hy)
        tcl.paint("m1", mos.strip(1), mos.y - 0.3, mos.x + mos.hx, mos.y + 0.3)
    for mos in (clamp_p, inverter_p):
        tcl.paint("m1", mos.x - 0.13, mos.y + mos.hy, mos.x + 0.13, m6.y - m6.hy)
        tcl.paint("m1", mos.strip(1), mos.y - 0.3, mos.x + mos.hx, mos.y + 0.3)
    # x2 on Metal2 from its line to the drain of the PMOS clamp
    tcl.paint("m2", x2_line - 0.2, x2_y - 0.2, clamp_p.strip(0) + 0.1, x2_y + 0.2)
    # nload on Metal3 from its line to the drain of the NMOS clamp
    tcl.paint("m3", nload_line - 0.2, nmos_y - 0.15, clamp_n.strip(0) + 0.1, nmos_y + 0.15)
    tcl.via("via2", clamp_n.strip(0), nmos_y)
    # en_b: the inverter's drains on Metal3, then down to the gate of the NMOS clamp on Metal2
    en_b_y = nmos_y + clamp_n.hy + 0.5
    tcl.paint("m3", inverter_n.strip(0) - 0.1, nmos_y - 0.15, inverter_n.strip(0) + 0.1, pmos_y + 0.15)
    tcl.paint("m3", clamp_x - 0.15, en_b_y - 0.15, inverter_n.strip(0) + 0.1, en_b_y + 0.15)
    for y in (nmos_y, pmos_y):
        tcl.via("via2", inverter_n.strip(0), y)
    tcl.via("via2", clamp_x, en_b_y)
    tcl.paint("m2", clamp_x - 0.1, clamp_n.y + clamp_n.pad, clamp_x + 0.1, en_b_y + 0.15)
    # en: the gates of the PMOS clamp and the inverter on Metal2
    en_y = pmos_y + clamp_p.pad
    tcl.paint("m2", clamp_x - 0.1, en_y - 0.1, inverter_x + 1.5, en_y + 0.1)
    tcl.paint("m2", inverter_x - 0.1, inverter_n.y + inverter_n.pad, inverter_x + 0.1, inverter_p.y - inverter_p.pad)
    # An unused gate pad alone is under the Metal2 area of M2.d, so it grows away from the strips.
    for mos in (clamp_n, inverter_n, clamp_p):
        tcl.paint("m2", mos.x - 0.1, mos.y - mos.pad - 0.65, mos.x + 0.1, mos.y - mos.pad + 0.145)

    tcl.port("in", "metal3", FEEDBACK_X + FEEDBACK_W + 0.2, in_y)
    tcl.port("ref", "metal2", ref_line, 2.2)
    tcl.port("out", "metal3", cc_x, m6.y - 0.9)
    tcl.port("fb", "metal2", fb_x, port["fb"][1] + 0.3)
    tcl.port("nbias", "metal2", left + 0.7, nbias_y)
    tcl.port("vdd", "metal3", vdd_left + 0.5, vdd_bottom + 0.7)
    tcl.port("vss", "metal2", FEEDBACK_X + 0.5, 0.6)
    tcl.port("en", "metal2", inverter_x + 1.3, en_y)
    return tcl


# FEEDBACK NETWORK
class FeedbackCell(NamedTuple):
    drawing: Tcl  # Magic commands that draw the cell
    ports: dict  # name: (x1, y1, x2, y2) on Metal2, touching the bottom edge
    size: tuple  # (width, height); the cell's lower left corner is at 0, 0


def feedback_cell(cell="tia_feedback", strip_length=STRIP_LENGTH, cf_side=CF_SIDE):
    """Draw the feedback network as the Magic cell `cell` and return its ports.

    The strips stand upright side by side: a dummy, Rf's six strips, a dummy.
    Metal1 jumpers join the strips in series at alternate ends, so `in` and `fb`
    both leave at the bottom ends of the first and last strips. Cf lies over the
    strips, its Metal5 plate on `in` and its TopMetal1 plate on `fb`. A p+ ring
    ties the substrate and both dummies to `vss`. Every port is a Metal2 wire
    that reaches the cell's bottom edge.
    """
    pitch = STRIP_WIDTH + STRIP_SPACE
    strips = STRIPS + 2
    poly = strip_length + 2 * POLY_HEAD
    plate = cf_side + 2 * CF_PLATE_MARGIN
    array = strips * STRIP_WIDTH + (strips - 1) * STRIP_SPACE

    # PLACEMENT
    ring_x = (RING, RING + 2 * RING_CLEAR + array)
    half_height = max(plate / 2, poly / 2 + BOTTOM_ROOM)
    centre_y = RING + half_height
    ring_y = (RING, RING + 2 * half_height)
    size = (ring_x[1] + RING, ring_y[1] + RING)
    strip_left = [ring_x[0] + RING_CLEAR + i * pitch for i in range(strips)]
    strip_centre = [x + STRIP_WIDTH / 2 for x in strip_left]
    poly_bottom = centre_y - poly / 2
    poly_top = centre_y + poly / 2
    centre_x = (ring_x[0] + ring_x[1]) / 2
    stack_y = (ring_y[0] + poly_bottom) / 2
    # Cf is centred on the strips, or lower where it must cover the via stack of in.
    plate_bottom = min(centre_y - plate / 2, stack_y - PAD)

    tcl = Tcl(cell)

    # STRIPS
    # One generated rppd a strip, all from one cell, so the strips are identical.
    for i, left in enumerate(strip_left):
        name = f"rstrip{i}"
        tcl.gencell("rppd", name, 0, 0, f"w {STRIP_WIDTH} l {strip_length} guard 0 bar 0")
        tcl.move(name, left, poly_bottom)

    def head(end, layer_head):
        if end == "bottom":
            return poly_bottom + layer_head[0], poly_bottom + layer_head[1]
        return poly_top - layer_head[1], poly_top - layer_head[0]

    # SERIES JUMPERS
    # Rf runs from strip 1 up, down strip 2, and so on; the top joins 1-2, 3-4, 5-6.
    for first in range(1, STRIPS):
        end = "top" if first % 2 == 1 else "bottom"
        y1, y2 = head(end, M1_HEAD)
        tcl.paint("m1", strip_centre[first], y1, strip_centre[first + 1], y2)

    # SUBSTRATE RING AND DUMMIES
    tcl.lines += [tcl.box(ring_x[0], ring_y[0], ring_x[1], ring_y[1]), "sg13g2::subconn_guard_draw"]
    for end in ("bottom", "top"):
        y1, y2 = head(end, M1_HEAD)
        tcl.paint("m1", ring_x[0], y1, strip_centre[0], y2)
        tcl.paint("m1", strip_centre[-1], y1, ring_x[1], y2)

    # CF
    tcl.gencell("cap_cmim", "rfeedback_cf", 0, 0, f"w {cf_side} l {cf_side}")
    tcl.move("rfeedback_cf", centre_x - plate / 2, plate_bottom)

    # IN: STRIP 1 DOWN TO THE EDGE, AND UP TO THE METAL5 PLATE
    x_in = strip_centre[1]
    x_plate = centre_x - plate / 2 + PLATE_INSET
    ports = {"in": (x_in - WIRE / 2, 0.0, x_in + WIRE / 2, WIRE)}
    tcl.paint("m2", x_in - WIRE / 2, 0, x_in + WIRE / 2, poly_bottom + M2_HEAD[1])
    tcl.paint("m2", x_in, stack_y - WIRE / 2, x_plate, stack_y + WIRE / 2)
    via_stack(tcl, x_plate, stack_y, top_via=False)

    # FB: STRIP 6 DOWN TO THE EDGE, AND UP TO THE TOPMETAL1 PLATE
    # The top plate reaches past the Metal5 plate to a Metal5 island of its own.
    x_fb = strip_centre[STRIPS]
    ports["fb"] = (x_fb - WIRE / 2, 0.0, x_fb + WIRE / 2, WIRE)
    tcl.paint("m2", x_fb - WIRE / 2, 0, x_fb + WIRE / 2, poly_bottom + M2_HEAD[1])
    via_stack(tcl, x_fb, stack_y, top_via=True)
    top_plate_right = centre_x + cf_side / 2 - CF_TOP_MARGIN
    top_plate_bottom = plate_bottom + CF_PLATE_MARGIN + CF_TOP_MARGIN
    assert x_fb - ISLAND / 2 >= centre_x + plate / 2 + METAL5_SPACE, "Cf too wide for the strips"
    tab_top = max(stack_y + TOP_PAD / 2, top_plate_bottom + TOP_PAD)
    tcl.paint("m6", top_plate_right - TOP_PAD, stack_y - TOP_PAD / 2, x_fb + TOP_PAD / 2, tab_top)

    # VSS: THE RING UP TO METAL2 AT THE EDGE
    ports["vss"] = (centre_x - WIRE / 2, 0.0, centre_x + WIRE / 2, WIRE)
    tcl.square("m1", centre_x, PAD / 2, PAD / 2)
    tcl.paint("m2", centre_x - WIRE / 2, 0, centre_x + WIRE / 2, WIRE)
    tcl.via("via1", centre_x, PAD / 2, VIA, VIA)
    ports = {name: tuple(snap(v) for v in box) for name, box in ports.items()}
    size = tuple(snap(v) for v in size)
    return FeedbackCell(tcl, ports, size)


def via_stack(tcl, x, y, top_via):
    """Metal2 up to Metal5 at one point, and on to TopMetal1 when top_via is set."""
    for layer in ("m2", "m3", "m4"):
        tcl.square(layer, x, y, PAD / 2)
    tcl.square("m5", x, y, (ISLAND if top_via else PAD) / 2)
    for via in ("via2", "via3", "via4"):
        tcl.via(via, x, y, VIA, VIA)
    if top_via:
        tcl.via("via5", x, y, TOP_VIA, TOP_VIA)


def main():
    gds = write_gds(build())
    print(gds.relative_to(ROOT))


if __name__ == "__main__":
    main()

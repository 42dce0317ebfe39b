from draw import ROOT, Mos, Tcl, inverter_finger, necks, riser, snap, write_gds

# DEVICE SIZES (one finger's width and length; from cells/bias_mirror.spice)
NMOS_W, NMOS_L = 2.0, 1.0  # xmn_diode and xmn_pbias
PMOS_W, PMOS_L = 0.5, 0.5  # xmp_diode and xmp_dbias
SWITCH_L = 0.13
RDIODE_L, RDBIAS_L, RESISTOR_W = 24.86, 29.05, 0.5

# ROW ORDER, ONE LETTER A FINGER
# NMOS: d xmn_diode, p xmn_pbias, x dummy. Both share vss as their source, so a source strip lies
# between fingers of different devices. The odd finger of xmn_pbias shares its drain with the left dummy.
NMOS_ORDER = "x" "p" "dd" "pp" "dd" "dd" "pp" "dd" "dd" "pp" "x"
# PMOS: a xmp_diode, b xmp_dbias, x dummy, i isolation. Their sources are the two degeneration nodes, so
# an off finger stands wherever a run of one device meets the other; the runs are symmetric about the centre.
PMOS_ORDER = "x" "bb" "i" "aaaa" "i" "bbbb" "i" "aaaaaa" "i" "bbbb" "i" "aaaa" "i" "bb" "x"
NMOS_NETS = {"d": ("nbias", "vss"), "p": ("pbias", "vss")}  # drain, source
PMOS_NETS = {"a": ("pbias", "diode_tail"), "b": ("dbias", "dbias_tail")}

# FLOORPLAN (um)
RAIL = 1.2  # vss rail at the bottom and vdd rail at the top, Metal1 and Metal2
RING_BOTTOM = 1.8  # centre line of the NMOS rings
COLUMN = 1.2  # left edge of the switch column
RING_GAP = 0.6  # between the implants of neighbouring NMOS rings
WELL_GAP = 1.0  # between the rings of neighbouring PMOS devices
EN_B_Y, EN_Y = 5.5, 6.1  # gate tracks of the switches, Metal1 and Metal2
NBIAS_Y, DBIAS_Y, PBIAS_Y = 6.8, 7.5, 8.2  # Metal2 buses between the rows
BUS = 0.4
PMOS_Y = PBIAS_Y + 1.05  # the active gates' bottom pads reach the pbias bus
SWITCH_Y = PMOS_Y + 0.95  # PMOS switches, clear of the pbias bus
PMOS_SHIFT = 0.8  # keeps the dbias and pbias risers of the two rows apart
DBIAS_TAIL_Y, DIODE_TAIL_Y = PMOS_Y + 1.75, PMOS_Y + 2.45
RESISTOR_GAP = 0.42  # between resistor implants and the buses below
CELL_RIGHT = 43.2
SPINE = (0.3, 0.9)  # vdd spine on the left edge, Metal2
VSS_LINE = CELL_RIGHT - 1.2  # Metal3 line from the vss rail to the resistor rings, inside the ports
IBIAS_Y = 2.9

# GENERATOR GEOMETRY
# The 0.15 um inverter finger is drawn as a dog-bone, wider than the Mos model assumes.
NARROW_HX, NARROW_HY, NARROW_PAD, NARROW_STRIP = 0.795, 0.74, 0.37, 0.285
# A rotated rppd: Magic's box is the implant grown by 0.28 um; the implant is 1.17 um beyond the body's end
# and 0.99 um beside its centre line. Terminal Metal2 lies 0.055 to 0.425 um beyond the body's end.
RPPD_BOX, RPPD_END, RPPD_SIDE = 0.28, 1.17, 0.99
RPPD_HEAD = 0.24  # body end to the terminal's centre
RPPD_RING = 0.91  # body end to the inner edge of the ring's Metal1 side
PMOS_STRIP_TOP = 0.55  # strips' Metal2 reaches up for M2.d's area, away from the gate vias below
PMOS_PAD = (0.23, 0.365, 0.575)  # gate pads' Metal1: half width, inner and outer edge


class Narrow(Mos):
    """A single-finger MOS under 0.3 um wide, whose generator draws a dog-bone diffusion."""

    def __init__(self, tcl, name, device, w, l, options):
        super().__init__(tcl, name, device, w, l, 1, options)
        self.hx, self.hy, self.pad = NARROW_HX, NARROW_HY, NARROW_PAD

    def strip(self, j):
        return self.x + (2 * j - 1) * NARROW_STRIP


def strip_nets(order, nets, rail):
    """Each strip's net. A run of active fingers alternates source and drain strips with its sources outermost;
    a run of odd length puts its odd finger first, sharing its drain with the dummy on its left."""
    strips = [rail] * (len(order) + 1)
    start = None
    for i, letter in enumerate(order + "x"):
        if letter not in nets and start is not None:
            run = order[start:i]
            drain_first = len(run) % 2 == 1
            for k in range(len(run) + 1):
                left, right = run[k - 1] if k > 0 else None, run[k] if k < len(run) else None
                if (k % 2 == 0) == drain_first:
                    owners = {c for c in (left, right) if c}
                    assert len(owners) == 1, f"fingers of {owners} share a drain strip"
                    strips[start + k] = nets[owners.pop()][0]
                else:
                    sources = {nets[c][1] for c in (left, right) if c}
                    assert len(sources) == 1
                    strips[start + k] = sources.pop()
            start = None
        elif letter in nets and start is None:
            start = i
    return strips


def centroid(order, letter):
    places = [i for i, c in enumerate(order) if c == letter]
    return sum(places) / len(places)


def build():
    assert NMOS_ORDER.count("d") == 10 and NMOS_ORDER.count("p") == 7
    assert PMOS_ORDER.count("a") == 14 and PMOS_ORDER.count("b") == 12
    assert PMOS_ORDER == PMOS_ORDER[::-1], "the PMOS row is symmetric about its centre"
    assert abs(centroid(NMOS_ORDER, "d") - centroid(NMOS_ORDER, "p")) < 0.3
    nmos_strips = strip_nets(NMOS_ORDER, NMOS_NETS, "vss")
    pmos_strips = strip_nets(PMOS_ORDER, PMOS_NETS, "vdd")

    tcl = Tcl("bias_mirror")
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    mirror_n = Mos(tcl, "mirror_n", nmos, NMOS_W, NMOS_L, len(NMOS_ORDER))
    # No Metal2 on the gate pads, so that the strips' Metal2 can grow; the active gates take vias below.
    mirror_p = Mos(tcl, "mirror_p", pmos, PMOS_W, PMOS_L, len(PMOS_ORDER), "viagate 0")
    sw_ibias = Mos(tcl, "sw_ibias", nmos, 1.0, SWITCH_L, 1)
    sw_input = Mos(tcl, "sw_input", nmos, 2.0, SWITCH_L, 1)
    # The generator's vias on a finger under 0.3 um break M1.b and V1.b, so the inverter takes Metal1 only,
    # and its gate leaves through a side of the ring left without metal.
    inv_n = Narrow(tcl, "inv_n", nmos, 0.15, SWITCH_L, "viasrc 0 viadrn 0 viagate 0 gtc 0 full_metal 0")
    sw_nbias = Mos(tcl, "sw_nbias", nmos, 1.0, SWITCH_L, 1)
    sw_dbias = Mos(tcl, "sw_dbias", nmos, 1.0, SWITCH_L, 1)
    inv_p = Mos(tcl, "inv_p", pmos, 0.3, SWITCH_L, 1, "viasrc 0 viadrn 0 viagate 0 gbc 0 full_metal 0")
    sw_pbias = Mos(tcl, "sw_pbias", pmos, 1.0, SWITCH_L, 1)
    switches_n = (sw_ibias, sw_input, inv_n, sw_nbias, sw_dbias)

    # PLACEMENT
    # Bottom: the NMOS switches, then the NMOS row, all on the vss rail. Middle: the buses.
    # Above: the PMOS switches and the PMOS row in one n-well, the source buses, and the two resistors.
    x = COLUMN
    for mos in switches_n:
        mos.place(x + mos.outer + mos.hx, RING_BOTTOM + mos.hy)
        x = mos.right + RING_GAP
    mirror_n.place(x + mirror_n.outer + mirror_n.hx, RING_BOTTOM + mirror_n.hy)
    inv_p.place(SPINE[1] + 0.4 + inv_p.hx, SWITCH_Y)
    sw_pbias.place(inv_p.x + inv_p.hx + WELL_GAP + sw_pbias.hx, SWITCH_Y)
    mirror_p.place(sw_pbias.x + sw_pbias.hx + WELL_GAP + mirror_p.hx + PMOS_SHIFT, PMOS_Y)
    assert mirror_n.right < VSS_LINE - 0.5 and mirror_p.right < CELL_RIGHT - 4.0

    rdiode_y = DIODE_TAIL_Y + BUS / 2 + RESISTOR_GAP + RPPD_SIDE
    rdbias_y = rdiode_y + 2 * RPPD_SIDE + RESISTOR_GAP
    resistor_left = SPINE[1] + 0.7  # implant's left edge
    rdiode = resistor(tcl, "rdiode", RDIODE_L, resistor_left, rdiode_y)
    rdbias = resistor(tcl, "rdbias", RDBIAS_L, resistor_left, rdbias_y)
    vdd_bottom = rdbias_y + RPPD_SIDE + RESISTOR_GAP
    vdd_top = vdd_bottom + RAIL

    # SUPPLY RAILS
    for layer in ("m1", "m2"):
        tcl.paint(layer, 0, 0, CELL_RIGHT, RAIL)
        tcl.paint(layer, 0, vdd_bottom, CELL_RIGHT, vdd_top)
    x = 0.5
    while x < CELL_RIGHT - 0.3:
        tcl.via("via1", x, 0.3)
        tcl.via("via1", x, vdd_bottom + RAIL / 2)
        x += 1.0
    for mos in switches_n + (mirror_n,):
        necks(tcl, mos.x - mos.hx, mos.x + mos.hx, RAIL, RING_BOTTOM)

    # N-WELL AND ITS TIES TO VDD
    # One well under the PMOS switches and the row; the rings join by Metal1 bars, and the spine takes vdd
    # from the top rail down to the inverter's ring.
    well_top = max(inv_p.top, sw_pbias.top)
    tcl.paint("nwell", inv_p.left, mirror_p.y - mirror_p.hy - mirror_p.outer, mirror_p.right, well_top)
    tcl.paint("m2", SPINE[0], SWITCH_Y - 0.3, SPINE[1], vdd_bottom + 0.1)
    tcl.paint("m1", SPINE[0], SWITCH_Y - 0.3, inv_p.x - inv_p.hx, SWITCH_Y + 0.3)
    tcl.via("via1", (SPINE[0] + SPINE[1]) / 2, SWITCH_Y)
    tcl.paint("m1", inv_p.x + inv_p.hx, SWITCH_Y - 0.3, sw_pbias.x - sw_pbias.hx, SWITCH_Y + 0.3)
    bar_y = (max(sw_pbias.y - sw_pbias.hy, mirror_p.y - mirror_p.hy) + min(sw_pbias.y + sw_pbias.hy, mirror_p.y + mirror_p.hy)) / 2
    tcl.paint("m1", sw_pbias.x + sw_pbias.hx, bar_y - 0.3, mirror_p.x - mirror_p.hx, bar_y + 0.3)

    # BUSES
    bus_left = COLUMN
    for y in (NBIAS_Y, DBIAS_Y, PBIAS_Y):
        tcl.paint("m2", bus_left, y - BUS / 2, CELL_RIGHT, y + BUS / 2)

    # NMOS ROW
    # Sources down to the vss rail and drains up to their buses, on Metal3; the active gates' top pads
    # reach the nbias bus on Metal2; the dummies' gates join the ring.
    drains = {"nbias": NBIAS_Y, "pbias": PBIAS_Y}
    last = mirror_n.fingers
    sources = [j for j in range(1, last) if nmos_strips[j] == "vss"]
    riser(tcl, mirror_n, sources, [-0.5], 0.65)
    for j in sources:
        tcl.via("via2", mirror_n.strip(j), 0.85)
    for net, y in drains.items():
        strips = [j for j in range(last + 1) if nmos_strips[j] == net]
        riser(tcl, mirror_n, strips, [0.5], y + 0.15)
        for j in strips:
            tcl.via("via2", mirror_n.strip(j), y)
    for j, side in ((0, -1), (last, 1)):
        assert nmos_strips[j] == "vss"
        tcl.paint("m1", mirror_n.strip(j), mirror_n.y - 0.3, mirror_n.x + side * mirror_n.hx, mirror_n.y + 0.3)
    for i, letter in enumerate(NMOS_ORDER):
        x = mirror_n.gate(i)
        if letter == "x":
            tcl.paint("m1", x - 0.2, mirror_n.y - mirror_n.hy + 0.04, x + 0.2, mirror_n.y - mirror_n.pad - 0.08)
        else:
            tcl.paint("m2", x - 0.15, mirror_n.y + mirror_n.pad, x + 0.15, NBIAS_Y)

    # PMOS ROW
    # Sources up to the tail buses and drains down to theirs, on Metal3. The active gates' bottom pads
    # reach the pbias bus on Metal2, where the diode's drains land too. The dummies' gates join the ring.
    tails = {"dbias_tail": DBIAS_TAIL_Y, "diode_tail": DIODE_TAIL_Y}
    drains = {"pbias": PBIAS_Y, "dbias": DBIAS_Y}
    last = mirror_p.fingers
    for net, y in tails.items():
        strips = [j for j in range(last + 1) if pmos_strips[j] == net]
        riser(tcl, mirror_p, strips, [0.3], y + 0.15)
        for j in strips:
            tcl.via("via2", mirror_p.strip(j), y)
    for net, y in drains.items():
        strips = [j for j in range(last + 1) if pmos_strips[j] == net]
        riser(tcl, mirror_p, strips, [0.0], y - 0.15)
        for j in strips:
            tcl.via("via2", mirror_p.strip(j), y)
    for j, side in ((0, -1), (last, 1)):
        assert pmos_strips[j] == "vdd"
        tcl.paint("m1", mirror_p.strip(j), mirror_p.y - 0.15, mirror_p.x + side * mirror_p.hx, mirror_p.y + 0.15)
    for j in range(last + 1):
        x = mirror_p.strip(j)
        tcl.paint("m2", x - 0.1, mirror_p.y, x + 0.1, mirror_p.y + PMOS_STRIP_TOP)
    half, inner, outer = PMOS_PAD
    for i, letter in enumerate(PMOS_ORDER):
        x = mirror_p.gate(i)
        for sign in (1, -1):
            tcl.paint("m1", x - half, mirror_p.y + sign * inner, x + half, mirror_p.y + sign * outer)
        if letter in "xi":
            tcl.paint("m1", x - 0.2, mirror_p.y + mirror_p.pad + 0.08, x + 0.2, mirror_p.y + mirror_p.hy - 0.04)
        else:
            via_y = mirror_p.y - (inner + outer) / 2
            tcl.via("via1", x, via_y)
            tcl.paint("m2", x - 0.14, PBIAS_Y, x + 0.14, via_y + 0.15)
    check_risers(mirror_n, nmos_strips, mirror_p, pmos_strips)

    # SOURCE BUSES AND RESISTORS
    # rdiode's far end drops on Metal2 to the diode_tail bus; rdbias's reaches past the row on Metal2 and
    # drops to the dbias_tail bus on Metal3. Their near ends join the vdd spine.
    tail_left = mirror_p.strip(0)
    drop_x = mirror_p.right + 0.6
    tcl.paint("m2", tail_left, DBIAS_TAIL_Y - BUS / 2, drop_x + 0.3, DBIAS_TAIL_Y + BUS / 2)
    tail_right = max(mirror_p.strip(j) for j, net in enumerate(pmos_strips) if net == "diode_tail")
    tcl.paint("m2", tail_left, DIODE_TAIL_Y - BUS / 2, max(tail_right, rdiode["far"]) + 0.3, DIODE_TAIL_Y + BUS / 2)
    tcl.paint("m2", rdiode["far"] - 0.3, DIODE_TAIL_Y, rdiode["far"] + 0.3, rdiode_y + 0.3)
    tcl.paint("m2", rdbias["far"] - 0.3, rdbias_y - 0.3, drop_x + 0.3, rdbias_y + 0.3)
    tcl.paint("m3", drop_x - 0.2, DBIAS_TAIL_Y - 0.15, drop_x + 0.2, rdbias_y + 0.15)
    tcl.via("via2", drop_x, rdbias_y)
    tcl.via("via2", drop_x, DBIAS_TAIL_Y)
    for r, y in ((rdiode, rdiode_y), (rdbias, rdbias_y)):
        tcl.paint("m2", SPINE[0], y - 0.3, r["near"] + 0.3, y + 0.3)
        # Resistor rings to vss, through the Metal3 line on the right edge
        tcl.paint("m1", r["ring"], y - 0.2, VSS_LINE + 0.3, y + 0.2)
        tcl.paint("m2", VSS_LINE - 0.3, y - 0.3, VSS_LINE + 0.3, y + 0.3)
        tcl.via("via1", VSS_LINE, y)
        tcl.via("via2", VSS_LINE, y)
    tcl.paint("m3", VSS_LINE - 0.3, 0.6, VSS_LINE + 0.3, rdbias_y + 0.3)
    tcl.via("via2", VSS_LINE, 0.85)

    # NMOS SWITCHES
    # Sources on vss join their rings. en_b runs on Metal1 and en on Metal2 above the switches; their
    # gates' top pads reach up to them, and the unused bottom pads reach down for Metal2 area.
    for mos in (sw_ibias, sw_nbias, sw_dbias):
        tcl.paint("m1", mos.strip(1), mos.y - 0.3, mos.x + mos.hx, mos.y + 0.3)
    for mos in (sw_ibias, sw_input, sw_nbias, sw_dbias):
        tcl.paint("m2", mos.x - 0.1, mos.y - mos.pad - 0.65, mos.x + 0.1, mos.y - mos.pad + 0.145)
    tcl.paint("m1", COLUMN + 0.3, EN_B_Y - 0.15, sw_dbias.x + 0.2, EN_B_Y + 0.15)
    tcl.paint("m2", 0, EN_Y - 0.15, inv_n.x + 0.15, EN_Y + 0.15)
    for mos in (sw_ibias, sw_nbias, sw_dbias):
        tcl.paint("m2", mos.x - 0.1, mos.y + mos.pad, mos.x + 0.1, EN_B_Y)
        tcl.square("m2", mos.x, EN_B_Y, 0.2)
        tcl.via("via1", mos.x, EN_B_Y)
    tcl.paint("m2", sw_input.x - 0.1, sw_input.y + sw_input.pad, sw_input.x + 0.1, EN_Y)
    # ibias: both switch drains to the left edge on Metal3
    tcl.paint("m3", 0, IBIAS_Y - 0.15, sw_input.strip(0) + 0.1, IBIAS_Y + 0.15)
    for mos in (sw_ibias, sw_input):
        tcl.via("via2", mos.strip(0), IBIAS_Y)
    # Drains up to their buses
    for mos, j, net_y in ((sw_input, 1, NBIAS_Y), (sw_nbias, 0, NBIAS_Y), (sw_dbias, 0, DBIAS_Y)):
        riser(tcl, mos, [j], [0.2], net_y + 0.15)
        tcl.via("via2", mos.strip(j), net_y)
    # The inverter's gate leaves through the top of its ring to en; its drain rises on Metal3, steps left
    # beside the inverter, and drops to the en_b track.
    gate_top = inverter_finger(tcl, inv_n, 1)
    tcl.paint("m2", inv_n.x - 0.15, gate_top, inv_n.x + 0.15, EN_Y)
    jog_x = inv_n.x - inv_n.hx - 0.35
    riser(tcl, inv_n, [0], [0.0], EN_B_Y + 0.15)
    tcl.paint("m3", jog_x - 0.15, EN_B_Y - 0.15, inv_n.strip(0) + 0.1, EN_B_Y + 0.15)
    via_down(tcl, jog_x, EN_B_Y)

    # PMOS SWITCHES
    # Sources join their rings. The gates meet on an en line below the well, which drops to the en track
    # on Metal3; the inverter's drain drops to the en_b track.
    en_line = SWITCH_Y - 1.3
    tcl.paint("m1", sw_pbias.strip(1), sw_pbias.y - 0.3, sw_pbias.x + sw_pbias.hx, sw_pbias.y + 0.3)
    tcl.paint("m2", sw_pbias.x - 0.1, sw_pbias.y + sw_pbias.pad, sw_pbias.x + 0.1, sw_pbias.y + sw_pbias.pad + 0.65)
    tcl.paint("m2", sw_pbias.x - 0.1, en_line, sw_pbias.x + 0.1, sw_pbias.y - sw_pbias.pad)
    gate_bottom = inverter_finger(tcl, inv_p, -1)
    tcl.paint("m2", inv_p.x - 0.15, en_line, inv_p.x + 0.15, gate_bottom)
    en_drop = (inv_p.x + sw_pbias.x) / 2
    tcl.paint("m2", inv_p.x - 0.15, en_line - 0.15, sw_pbias.x + 0.1, en_line + 0.15)
    tcl.paint("m3", en_drop - 0.15, EN_Y - 0.15, en_drop + 0.15, en_line + 0.15)
    tcl.via("via2", en_drop, en_line)
    tcl.via("via2", en_drop, EN_Y)
    # The drop lands on the Metal2 of sw_ibias's gate, whose Via1 takes it to the track.
    assert abs(inv_p.strip(0) - sw_ibias.x) < 0.4
    riser(tcl, inv_p, [0], [0.0], EN_B_Y - 0.15)
    tcl.square("m2", inv_p.strip(0), EN_B_Y, 0.2)
    tcl.via("via2", inv_p.strip(0), EN_B_Y)
    riser(tcl, sw_pbias, [0], [0.0], PBIAS_Y - 0.15)
    tcl.via("via2", sw_pbias.strip(0), PBIAS_Y)

    # PORTS
    # nbias, dbias and pbias on the right edge, which faces the core and the DAC.
    tcl.port("ibias", "metal3", 0.2, IBIAS_Y)
    tcl.port("en", "metal2", 0.2, EN_Y)
    tcl.port("nbias", "metal2", CELL_RIGHT - 0.2, NBIAS_Y)
    tcl.port("dbias", "metal2", CELL_RIGHT - 0.2, DBIAS_Y)
    tcl.port("pbias", "metal2", CELL_RIGHT - 0.2, PBIAS_Y)
    tcl.port("vdd", "metal2", 0.5, vdd_bottom + RAIL / 2)
    tcl.port("vss", "metal2", 0.5, RAIL / 2)
    return tcl


def resistor(tcl, name, length, left, y):
    """An rppd laid on its side, its implant's left edge at left and its centre line at y; its terminals."""
    tcl.gencell("rppd", name, 0, 0, f"w {RESISTOR_W} l {length} bar 0 doports 0")
    tcl.lines += [f"select cell {name}", "clockwise 90", "select clear"]
    tcl.move(name, left - RPPD_BOX, y - RPPD_SIDE - RPPD_BOX)
    centre = left + length / 2 + RPPD_END
    return {
        "near": snap(centre - length / 2 - RPPD_HEAD),
        "far": snap(centre + length / 2 + RPPD_HEAD),
        "ring": snap(centre + length / 2 + RPPD_RING + 0.04),  # on the ring's right side
    }


def via_down(tcl, x, y):
    """Metal3 down to Metal1 at one point."""
    tcl.square("m2", x, y, 0.2)
    tcl.via("via2", x, y)
    tcl.via("via1", x, y)


def check_risers(mirror_n, nmos_strips, mirror_p, pmos_strips):
    """The NMOS pbias risers and the PMOS dbias risers overlap between the two buses."""
    n_x = [mirror_n.strip(j) for j, net in enumerate(nmos_strips) if net == "pbias"]
    p_x = [mirror_p.strip(j) for j, net in enumerate(pmos_strips) if net == "dbias"]
    gap = min(abs(a - b) for a in n_x for b in p_x)
    assert gap >= 0.45, f"risers {gap:.2f} um apart"


def main():
    gds = write_gds(build())
    print(gds.relative_to(ROOT))


if __name__ == "__main__":
    main()

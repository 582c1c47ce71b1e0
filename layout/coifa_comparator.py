import os
import sys
from functools import partial

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import write_gds  # noqa: E402
from devices import (Canvas, box, cut_array, label_ports, mos, new_layout, rect,  # noqa: E402
                     res_high_po, cap_mim, stack, tap, wire, SD, TAP_H)
from stage1 import down_to, strap, unit_row  # noqa: E402

# the comparator schematic's devices: type, width, length, fingers (um); a unit's size where units repeat
SIZES = {
    "xbiasn": ("nfet_01v8", 0.42, 8.0, 1),
    "xbiasp": ("pfet_01v8", 1.0, 2.0, 1),
    "xpretail": ("pfet_01v8", 4.0, 2.0, 1),
    "xpp": ("pfet_01v8_lvt", 20.0, 1.0, 2),
    "xpn": ("pfet_01v8_lvt", 20.0, 1.0, 2),
    "xloadp": ("res_high_po_0p35", 0.35, 64.0, 1),
    "xloadn": ("res_high_po_0p35", 0.35, 64.0, 1),
    "xfilterp": ("cap_mim_m3_1", 5.0, 5.0, 1),
    "xfiltern": ("cap_mim_m3_1", 5.0, 5.0, 1),
    "xtail": ("pfet_01v8", 1.0, 0.3, 1),
    "xia": ("pfet_01v8_lvt", 4.0, 1.0, 2),
    "xib": ("pfet_01v8_lvt", 4.0, 1.0, 2),
    "xlpa": ("pfet_01v8", 2.0, 0.3, 1),
    "xlpb": ("pfet_01v8", 2.0, 0.3, 1),
    "xlna": ("nfet_01v8", 1.0, 0.3, 1),
    "xlnb": ("nfet_01v8", 1.0, 0.3, 1),
    "xrxa": ("nfet_01v8", 0.5, 0.15, 1),
    "xrxb": ("nfet_01v8", 0.5, 0.15, 1),
    "xrla": ("nfet_01v8", 0.5, 0.15, 1),
    "xrlb": ("nfet_01v8", 0.5, 0.15, 1),
}
PRE_UNITS = ("ABBA", "BAAB")      # input units of the two rows, A on inp
LATCH_UNITS = 2                   # input units a side, drawn as one diffusion
RES_SEGMENTS = 4                  # each load drawn as straight segments in series

# kit cells in one row from the left, and the pins used (x from the cell origin, all at y = 1.19)
KIT_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
ROW = [("tapvpwrvgnd_1", None), ("inv_2", "xclock"), ("inv_1", "xsetb"), ("nand2_1", "xq"),
       ("nand2_1", "xqb"), ("inv_1", "xresetb"), ("inv_2", "xout"), ("tapvpwrvgnd_1", None)]
KIT_WIDTH = {"tapvpwrvgnd_1": 0.46, "inv_1": 1.38, "inv_2": 1.38, "nand2_1": 1.38}
KIT_PINS = {"inv_1": {"A": 0.445, "Y": 0.905}, "inv_2": {"A": 0.23, "Y": 0.69},
            "nand2_1": {"B": 0.225, "Y": 0.685, "A": 1.145}}
PIN_Y = 1.19
KIT_H = 2.72

RAIL_X = 18.6         # vdd rail on the left edge, vss rail on the right edge (met1)
RAIL_W = 0.8
RISER_X = 8.0         # dp and dn risers (met3)
RISER_W = 0.6
LINE_W = 0.3          # input lines (met2)
RES_X0, RES_PITCH = 10.0, 2.2
RES_Y = 1.3           # resistor implants 0.38 um clear of the substrate strip's (psdm.1)
CAP_X, CAP_Y = 12.2, 12.0
XA_X = 6.6            # xa and xb verticals (met2)
TAIL_X = 7.6          # latch tail, right of the latch
WELL_SPACE = 1.3      # n-wells on different nets (nwell.2a: 1.27)


finger = partial(devices.finger, SIZES)
matched = partial(devices.matched, SIZES)


def length(nf, l):
    return nf * l + (nf + 1) * SD


def via12(c, x, y):
    """A via with met1 and met2 pads narrowed to 0.26 um across x, for pins at the kit's 0.46 um pitch."""
    rect(c, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for metal in ("met1", "met2"):
        rect(c, metal, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def kit_cells(ly):
    src = db.Layout()
    src.read(os.path.expandvars(KIT_GDS))
    cells = {}
    for name in set(n for n, _ in ROW):
        full = "sky130_fd_sc_hd__" + name
        cells[name] = ly.create_cell(full)
        cells[name].copy_tree(src.cell(full))
    return cells


def draw_bias(c):
    """Triode bias, its diode and the preamplifier tail, under the input array."""
    wbn, lbn, _, _ = finger("xbiasn")
    wbp, lbp, _, _ = finger("xbiasp")
    wt, lt, _, _ = finger("xpretail")
    y_n = 1.3
    biasn = mos(c, -length(1, lbn) / 2, y_n, "nmos", wbn, lbn, 1, gate="top")
    s, d, g = biasn["sd"][0], biasn["sd"][1], biasn["g"]
    rect(c, "met1", s.left, 0.225, s.right, s.top)

    # vdd strip and well
    y_vt = 3.1
    strip = tap(c, "ntap", -4.0, y_vt, 3.5, y_vt + TAP_H, well=False)
    rect(c, "met1", 3.0, g.bottom, 3.4, strip.top)
    y_p = y_vt + TAP_H + 0.4
    biasp = mos(c, -0.5 - length(1, lbp), y_p, "pmos", wbp, lbp, 1, gate="top")
    tail = mos(c, 0.5, y_p, "pmos", wt, lt, 1, gate="top")
    for dev in (biasp, tail):
        src = dev["sd"][0]
        rect(c, "met1", src.left, strip.bottom, src.right, src.top)
    well_top = y_p + max(wbp, wt) + 0.35
    rect(c, "nwell", -4.3, y_vt - 0.2, 3.8, well_top)

    # diode, bias line
    bd, bg = biasp["sd"][1], biasp["g"]
    rect(c, "met1", bd.left, bd.bottom, bd.right, bg.top)
    rect(c, "met1", bg.right - 0.1, bg.bottom, bd.right, bg.top)
    y_d = d.center().y
    stack(c, d.center().x, y_d, "met1", "met2")
    stack(c, bg.center().x, bg.center().y, "met1", "met2")
    stack(c, tail["g"].center().x, tail["g"].center().y, "met1", "met2")
    wire(c, "met2", 0, y_d, d.center().x, y_d, 0.3)
    wire(c, "met2", 0, y_d, 0, tail["g"].center().y, 0.3)
    wire(c, "met2", bg.center().x, bg.center().y, 0, bg.center().y, 0.3)
    wire(c, "met2", 0, tail["g"].center().y, tail["g"].center().x, tail["g"].center().y, 0.3)

    # vdd strip to the rail on met2, under the resistors
    y_s = strip.center().y
    stack(c, -3.7, y_s, "met1", "met2")
    stack(c, -RAIL_X, y_s, "met1", "met2")
    wire(c, "met2", -RAIL_X, y_s, -3.7, y_s, 0.3)
    return {"well_top": well_top, "common": tail["sd"][1]}


def draw_array(c, y0):
    """Input units in two rows, ABBA over BAAB, the upper row mirrored so that both rows'
    gate bars face the channel between them. Returns the input lines, the lower common strip
    and the top of the well."""
    w, l, nf, lvt = matched("xpp", "xpn")
    if nf != 2:
        raise ValueError("the input units are drawn with two fingers")
    units = len(PRE_UNITS[0])
    row_len = length(2 * units + 2, l)
    bar_out = 0.25 + 0.4                 # diffusion to the outer side of a gate bar
    tap_gap = 1.0
    y_strip = y0 + 0.2
    y1 = y_strip + TAP_H + tap_gap
    y_inp = y1 + w + bar_out + 0.55
    y_inn = y_inp + 0.8
    y2 = y_inn + 0.55 + bar_out + w       # top of the upper row's diffusion
    x_strip = row_len / 2 + 1.0
    rows = [c.at(0, y1), c.at(0, y2, rot=180, mirror=True)]
    stubs = {"inp": [], "inn": []}
    for k, order in zip(rows, PRE_UNITS):
        row = unit_row(k, -row_len / 2, 0, "pmos", w, l, order, {"A": "inp", "B": "inn"}, "common",
                       lvt=lvt)
        tap(k, "ntap", -x_strip, -tap_gap - TAP_H, x_strip, -tap_gap, well=False)
        down_to(k, row["sources"] + row["dummies"], -tap_gap - TAP_H / 2)
        for net, unit, y, x_end in (("dp", "A", 0.35 * w, -RISER_X), ("dn", "B", 0.65 * w, RISER_X)):
            strap(k, row["drains"][unit], y, x1=x_end)
            stack(k, x_end, y, "met2", "met3")
        for net, b in row["bars"]:
            if net in stubs:
                stubs[net].append((k, b))

    # channel: each gate bar down or up to its line, stubs clear of each other
    y_line = {"inp": y_inp, "inn": y_inn}
    pitch = l + SD
    x_end = 0.0
    for net, bars in stubs.items():
        for k, b in bars:
            xs = [b.center().x]
            if k is rows[0] and b.width() > 2 * pitch:
                xs = [b.center().x - pitch, b.center().x + pitch]
            for x in xs:
                y_bar = (k.t * b).center().y
                rect(c, "met1", x - 0.15, min(y_bar, y_line[net]), x + 0.15, max(y_bar, y_line[net]))
                stack(c, x, y_line[net], "met1", "met2")
                x_end = max(x_end, x + 0.16)
    lines = {}
    for net in ("inp", "inn"):
        lines[net] = wire(c, "met2", -RAIL_X - 0.3, y_line[net], x_end, y_line[net], LINE_W)

    # the two common strips joined at both ends, and the well
    for s in (-1, 1):
        rect(c, "met1", s * x_strip - 0.2, y_strip + 0.01, s * x_strip + 0.2, y2 + tap_gap + TAP_H - 0.01)
    rect(c, "nwell", -x_strip - 0.2, y_strip - 0.2, x_strip + 0.2, y2 + tap_gap + TAP_H + 0.2)
    return {"lines": lines, "top": y2 + tap_gap + TAP_H + 0.2, "strip_y": y_strip}


def draw_load(k):
    """One load resistor as segments in series, the inner one ending at the riser, and its
    filter capacitor over the outer segments. Local x is negative (the p side). Returns the
    height where the riser starts."""
    w, l_total, _, _ = finger("xloadp")
    l = round(l_total / RES_SEGMENTS, 3)
    segs = []
    for i in range(RES_SEGMENTS):
        x = -(RES_X0 + i * RES_PITCH) - w / 2
        segs.append(res_high_po(k, x, RES_Y, w, l))
    ends = [(k.to_local(s["a"]), k.to_local(s["b"])) for s in segs]
    for i in range(RES_SEGMENTS - 1):
        a = ends[i][1] if i % 2 == 0 else ends[i][0]
        b = ends[i + 1][1] if i % 2 == 0 else ends[i + 1][0]
        rect(k, "met1", b.left, a.center().y - 0.25, a.right, a.center().y + 0.25)
    inner, outer = ends[0][0], ends[-1][0] if RES_SEGMENTS % 2 == 0 else ends[-1][1]
    rect(k, "met1", outer.left, 0.225, outer.right, outer.top)
    xi, yi = inner.center().x, inner.center().y
    stack(k, xi, yi, "met1", "met3")
    wire(k, "met3", xi, yi, -RISER_X, yi, RISER_W)

    cw, ch, _, _ = finger("xfilterp")
    cap = cap_mim(k, -CAP_X - cw, CAP_Y, cw, ch)
    top, bottom = k.to_local(cap["top"]), k.to_local(cap["bottom"])
    x_tab = bottom.left + 0.5
    rect(k, "met3", x_tab - 0.3, 0.1, x_tab + 0.3, bottom.bottom + 0.1)
    stack(k, x_tab, 0.225, "met1", "met3")
    y_c = top.center().y
    rect(k, "met4", top.right - 0.2, y_c - 0.3, -RISER_X, y_c + 0.3)
    stack(k, -RISER_X, y_c, "met3", "met4")
    return yi


def draw_latch_side(k, y_ip, y_pp, x_drain):
    """The input pair, regeneration pair and resets of one side (local x negative), with
    the latch node's drains at x_drain, under the kit row's pin that it drives."""
    wi, li, nfi, lvt = matched("xia", "xib")
    wp, lp, _, _ = matched("xlpa", "xlpb")
    wn, ln, _, _ = matched("xlna", "xlnb")
    wr, lr, _, _ = matched("xrla", "xrlb")
    if matched("xrxa", "xrxb") != (wr, lr, 1, False) or lp != ln:
        raise ValueError("the resets share one size and the regeneration pair one length")
    out = {}

    # input pair: gate bar down to the riser, drains to the xa vertical
    n_in = nfi * LATCH_UNITS
    x_in = -(0.6 + length(n_in, li))
    pair = mos(k, x_in, y_ip, "pmos", wi, li, n_in, lvt=lvt, gate="bottom")
    cols = [k.to_local(b) for b in pair["sd"]]
    g = k.to_local(pair["g"])
    stack(k, g.center().x, g.center().y, "met1", "met3")
    wire(k, "met3", -RISER_X, g.center().y, g.center().x, g.center().y, 0.4)
    y_strip = y_ip + wi + 0.4
    for b in cols[0::2]:
        rect(k, "met1", b.left, b.bottom, b.right, y_strip + TAP_H / 2)
    strap(k, cols[1::2], y_ip + wi / 2, w=0.3, x1=-XA_X)

    # regeneration: pmos in the vdd well, nmos above it, one gate poly through both
    x_gate = x_drain - SD / 2 - lp / 2
    x0 = x_gate - lp / 2 - SD
    p = mos(k, x0, y_pp, "pmos", wp, lp, 1, gate=None)
    y_n = y_pp + wp + 1.0
    n = mos(k, x0, y_n, "nmos", wn, ln, 1, gate=None)
    rect(k, "poly", x_gate - lp / 2, y_pp + wp, x_gate + lp / 2, y_n)
    y_gap = y_pp + wp + 0.5
    x_ct = x_gate - 0.2
    rect(k, "poly", x_ct - 0.165, y_gap - 0.135, x_gate + lp / 2, y_gap + 0.135)
    a = cut_array(k, "licon", box(x_ct - 0.085, y_gap - 0.085, x_ct + 0.085, y_gap + 0.085))
    rect(k, "npc", a.left - 0.1, a.bottom - 0.1, a.right + 0.1, a.top + 0.1)
    rect(k, "li", a.left - 0.08, a.bottom - 0.1, a.right + 0.08, a.top + 0.1)
    m = cut_array(k, "mcon", box(x_ct - 0.085, y_gap - 0.085, x_ct + 0.085, y_gap + 0.085))
    rect(k, "met1", m.left - 0.06, m.bottom - 0.06, m.right + 0.06, m.top + 0.06)
    ps, pd = k.to_local(p["sd"][0]), k.to_local(p["sd"][1])
    ns, nd = k.to_local(n["sd"][0]), k.to_local(n["sd"][1])
    rect(k, "met1", pd.left, pd.bottom, pd.right, nd.top)
    out.update(gate=(x_ct, y_gap), drain=pd.center().x, y_gap=y_gap, y_n=y_n, y_pwell=y_pp + wp + 0.2)

    # xa: input drains, regeneration source, reset
    y_xa = y_pp + 0.4
    stack(k, ps.center().x, y_xa, "met1", "met2")
    wire(k, "met2", -XA_X, y_xa, ps.center().x, y_xa, 0.3)

    # vss strip above the nmos, resets above it with sources down to it
    y_pt = y_n + wn + 0.4
    out["ptap"] = y_pt
    rect(k, "met1", ns.left, ns.bottom, ns.right, y_pt + TAP_H / 2)
    y_r = y_pt + TAP_H + 0.4
    xrl = nd.center().x - SD / 2 - lr - SD
    xrx = xrl - 0.7 - length(1, lr)
    resets = [mos(k, xrx, y_r, "nmos", wr, lr, 1, gate="top"), mos(k, xrl, y_r, "nmos", wr, lr, 1, gate="top")]
    for dev in resets:
        s = k.to_local(dev["sd"][0])
        rect(k, "met1", s.left, y_pt + TAP_H / 2, s.right, s.top)
    xd = k.to_local(resets[0]["sd"][1])
    stack(k, xd.center().x, xd.center().y, "met1", "met2")
    wire(k, "met2", -XA_X, xd.center().y, xd.center().x, xd.center().y, 0.3)
    wire(k, "met2", -XA_X, y_ip + wi / 2, -XA_X, xd.center().y, 0.3)
    ld = k.to_local(resets[1]["sd"][1])
    stack(k, ld.center().x, ld.center().y, "met1", "met2")
    out["reset_bars"] = [k.to_local(dev["g"]) for dev in resets]
    out["top"] = y_r + wr + 0.65
    return out


def row_pins():
    """Cell origins and pin x of the kit row, centred on the set and reset inputs, which
    face latcha and latchb."""
    origins, x = [], 0.0
    for name, _ in ROW:
        origins.append(x)
        x += KIT_WIDTH[name]
    pins = {}
    for (name, inst), x in zip(ROW, origins):
        for pin, px in KIT_PINS.get(name, {}).items():
            pins[(inst, pin)] = x + px
    shift = -(pins[("xsetb", "A")] + pins[("xresetb", "A")]) / 2
    return [x + shift for x in origins], {key: x + shift for key, x in pins.items()}


def draw_comparator(top, ly):
    c = Canvas(top)
    sides = (("p", c), ("n", c.at(mirror=True)))
    ports = {}

    # substrate strip and rails
    ptap = tap(c, "ptap", -17.8, 0.0, 17.8, TAP_H)
    rect(c, "met1", ptap.right - 0.1, ptap.bottom, RAIL_X, ptap.top)
    ports["vss"] = ("met1", ptap)

    # preamplifier
    bias = draw_bias(c)
    array = draw_array(c, bias["well_top"] + WELL_SPACE)
    com = bias["common"]
    rect(c, "met1", com.left, com.top - 0.1, com.right, array["strip_y"] + TAP_H / 2)
    ports["inp"] = ("met2", array["lines"]["inp"])
    ports["inn"] = ("met2", array["lines"]["inn"])
    for side, k in sides:
        y_riser = draw_load(k)

    # latch
    y_tail_well = array["top"] + WELL_SPACE
    y_ip = y_tail_well + 0.9
    wi = finger("xia")[0]
    y_tail_strip = y_ip + wi + 0.4
    y_vdd_well = y_tail_strip + TAP_H + 0.2 + WELL_SPACE
    y_vt = y_vdd_well + 0.2
    y_pp = y_vt + TAP_H + 0.4
    origins, pins = row_pins()
    half = {}
    for side, k in sides:
        half[side] = draw_latch_side(k, y_ip, y_pp, pins[("xsetb", "A")])
    left, right = half["p"], half["n"]
    riser_top = y_ip - 0.45
    for s in (-1, 1):
        wire(c, "met3", s * RISER_X, y_riser, s * RISER_X, riser_top, RISER_W)

    # tail strip and well, vdd strip and well
    x_right = TAIL_X + 1.2
    strip = tap(c, "ntap", -6.3, y_tail_strip, x_right - 0.2, y_tail_strip + TAP_H, well=False)
    rect(c, "nwell", -6.5, y_tail_well, x_right, y_tail_strip + TAP_H + 0.2)
    vdd = tap(c, "ntap", -3.0, y_vt, x_right - 0.2, y_vt + TAP_H, well=False)
    rect(c, "met1", -RAIL_X, vdd.bottom, vdd.left + 0.1, vdd.top)
    rect(c, "nwell", -3.3, y_vdd_well, x_right, left["y_pwell"])

    # tail device right of the latch
    wt, lt, _, _ = finger("xtail")
    tail = mos(c, TAIL_X, y_pp, "pmos", wt, lt, 1, gate="top")
    ts, td = tail["sd"][0], tail["sd"][1]
    rect(c, "met1", ts.left, vdd.center().y, ts.right, ts.top)
    xd = td.center().x
    stack(c, xd, td.center().y, "met1", "met2")
    stack(c, xd, strip.center().y, "met1", "met2")
    wire(c, "met2", xd, strip.center().y, xd, td.center().y, 0.3)

    # cross coupling: latcha on met2 to the right gate, latchb on met3 to the left gate
    y_gap = left["y_gap"]
    drain_a, drain_b = left["drain"], -right["drain"]
    gate_a, gate_b = left["gate"][0], -right["gate"][0]
    stack(c, drain_a, y_gap, "met1", "met2")
    stack(c, gate_b, y_gap, "met1", "met2")
    wire(c, "met2", drain_a, y_gap, gate_b, y_gap, 0.26)
    y_jog = y_pp + 1.4
    stack(c, drain_b, y_jog, "met1", "met3")
    stack(c, gate_a, y_gap, "met1", "met3")
    wire(c, "met3", drain_b, y_jog, drain_b, y_gap, 0.3)
    wire(c, "met3", gate_a, y_gap, drain_b, y_gap, 0.3)
    y_nmid = left["y_n"] + finger("xlna")[0] / 2
    stack(c, drain_b, y_nmid, "met1", "met2")

    # vss strip over the nmos, to the rail
    y_pt = left["ptap"]
    pt = tap(c, "ptap", -4.4, y_pt, 4.4, y_pt + TAP_H)
    rect(c, "met1", pt.right - 0.1, pt.bottom, RAIL_X, pt.top)

    # strobeb: the reset bars joined on met1, down to the tail's gate on met2
    bars = left["reset_bars"] + [box(-b.right, b.bottom, -b.left, b.top) for b in right["reset_bars"]]
    y_sb = bars[0].center().y
    tg = tail["g"]
    rect(c, "met1", min(b.left for b in bars), bars[0].bottom, tg.center().x + 0.16, bars[0].top)
    stack(c, tg.center().x, y_sb, "met1", "met2")
    stack(c, tg.center().x, tg.center().y, "met1", "met2")
    wire(c, "met2", tg.center().x, y_sb, tg.center().x, tg.center().y, 0.3)

    # kit cell row
    cells = kit_cells(ly)
    y0 = left["top"] + 0.9
    for (name, _), x in zip(ROW, origins):
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(x, y0)))
    x_row, x_row_end = origins[0], origins[-1] + KIT_WIDTH[ROW[-1][0]]
    y_pin = y0 + PIN_Y
    rect(c, "met1", -RAIL_X, y0 + KIT_H - 0.24, x_row + 0.1, y0 + KIT_H + 0.24)
    rect(c, "met1", x_row_end - 0.1, y0 - 0.24, RAIL_X, y0 + 0.24)

    # down to the latch: strobeb, latcha, latchb
    for key, y_end in ((("xclock", "Y"), y_sb), (("xsetb", "A"), y_gap), (("xresetb", "A"), y_nmid)):
        xp = pins[key]
        via12(c, xp, y_end)
        wire(c, "met2", xp, y_end, xp, y_pin, 0.2)

    # the set-reset latch over the row on met1 tracks
    tracks = {"setb": 0, "resetb": 0, "q": 1, "qb": 2}
    nets = {"setb": [("xsetb", "Y"), ("xq", "A")], "resetb": [("xresetb", "Y"), ("xqb", "A")],
            "q": [("xq", "Y"), ("xqb", "B")], "qb": [("xqb", "Y"), ("xq", "B"), ("xout", "A")]}
    y_track0 = y0 + KIT_H + 0.7
    for net, ends in nets.items():
        yt = y_track0 + 0.5 * tracks[net]
        xs = [pins[e] for e in ends]
        for xp in xs:
            via12(c, xp, yt)
            wire(c, "met2", xp, y_pin, xp, yt, 0.2)
        wire(c, "met1", min(xs), yt, max(xs), yt, 0.23)
    y_edge = y_track0 + 1.5
    for port, key in (("strobe", ("xclock", "A")), ("comp", ("xout", "Y"))):
        xp = pins[key]
        ports[port] = ("met2", wire(c, "met2", xp, y_pin, xp, y_edge - 0.1, 0.2))

    # pins at the kit row
    used = [("xclock", "Y"), ("xsetb", "A"), ("xresetb", "A"), ("xclock", "A"), ("xout", "Y")]
    used += [e for ends in nets.values() for e in ends]
    for key in used:
        xp = pins[key]
        rect(c, "mcon", xp - 0.085, y_pin - 0.085, xp + 0.085, y_pin + 0.085)
        via12(c, xp, y_pin)

    # rails
    rect(c, "met1", -RAIL_X - RAIL_W / 2, 0.0, -RAIL_X + RAIL_W / 2, y0 + KIT_H + 0.24)
    rect(c, "met1", RAIL_X - RAIL_W / 2, 0.0, RAIL_X + RAIL_W / 2, y0 + 0.24)
    ports["vdd"] = ("met1", box(-RAIL_X - RAIL_W / 2, 0.0, -RAIL_X + RAIL_W / 2, y0 + KIT_H + 0.24))
    return ports


def port_point(name, b):
    if name in ("inp", "inn"):
        return b.left + 0.2, b.center().y
    if name in ("strobe", "comp"):
        return b.center().x, b.top - 0.2
    if name == "vss":
        return b.left + 0.3, b.center().y
    return b.center().x, b.bottom + 0.5


def main(path="build/layout/coifa_comparator.gds"):
    ly, top = new_layout("coifa_comparator")
    ports = draw_comparator(top, ly)
    label_ports(top, ports, port_point)
    write_gds(ly, top, path)


if __name__ == "__main__":
    main(*sys.argv[1:])

"""The first stage of coifa_core, drawn with klayout.db.

The core script calls draw_stage1(). Run alone, it writes build/gds/coifa_stage1.gds with
its own ports labelled (python3 layout/stage1.py [out.gds]).
"""
import os
import sys
from functools import partial

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import write_gds  # noqa: E402
from devices import (Canvas, box, cap_mim, cut_array, grow, label, mos, new_layout, pad,  # noqa: E402
                     rect, res_high_po, stack, tap, wire, BAR_H, DIFF_CT_GATE, DIFF_ENC_CT,
                     GATE_GAP, IMPLANT, NPC_CT, NWELL_NTAP, NWELL_PDIFF, POLY_EXT, RPM_W, SD, TAP_H,
                     VT_GATE)

# the stage-1 schematic's devices: type, total width, length, fingers (um)
SIZES = {
    "xtail": ("pfet_01v8", 200.0, 1.0, 8),
    "xinp": ("pfet_01v8_lvt", 600.0, 1.0, 24),
    "xinn": ("pfet_01v8_lvt", 600.0, 1.0, 24),
    "xsinkp": ("nfet_01v8", 600.0, 6.0, 24),
    "xsinkn": ("nfet_01v8", 600.0, 6.0, 24),
    "xcasp": ("nfet_01v8", 80.0, 1.0, 8),
    "xcasn": ("nfet_01v8", 80.0, 1.0, 8),
    "xpcasp": ("pfet_01v8_lvt", 120.0, 1.0, 12),
    "xpcasn": ("pfet_01v8_lvt", 120.0, 1.0, 12),
    "xloadp": ("pfet_01v8_lvt", 32.0, 1.0, 4),
    "xloadn": ("pfet_01v8_lvt", 32.0, 1.0, 4),
    "xdegp": ("res_high_po", 2.0, 36.0, 1),
    "xdegn": ("res_high_po", 2.0, 36.0, 1),
    "xbypp": ("cap_mim_m3_1", 22.0, 22.0, 1),
    "xbypn": ("cap_mim_m3_1", 22.0, 22.0, 1),
}

TAP_GAP = 1.05        # tap strip to a diffusion whose gate bars face it
SIDE_GAP = 0.4        # tap strip to a diffusion edge without bars
DEVICE_GAP = 1.5      # diffusion to diffusion inside a row
WELL_SPACE = 1.27     # n-wells on different nets (nwell.2a)
STRAP_W = 0.4         # met2 straps over the fingers
LINE_W = 0.4          # met2 gate lines, met3 exits
RISER_W = 0.6         # met3 and met4 verticals
RAIL_W = 0.8          # met2 supply verticals at the core edges
BUS_W = 0.6           # met1 supply strips
VDD_EDGE, VSS_EDGE = 1.0, 2.4   # supply verticals, inwards from the core edge
SWITCH = 5.0          # met2 lines turn into met3 exits this far inside the core edge
CAP_CLEAR = 2.0       # capm to the degeneration riser (Magic: capm to met3 1.34)
RES_GAP = 1.4         # poly gap between the degeneration resistors (rpm.2 0.84 plus rpm)
RES_HEAD = 2.16       # resistor contact heads
CAS_GAP = 2.0         # sinks to the nmos cascodes
ENTRY_Y = 0.4         # fold and vbpc entries above the stage's bottom
SINK_ROWS = 3         # sink rows between p-taps, each n-diffusion within 15 um of one (LU.2)


finger = partial(devices.finger, SIZES)
matched = partial(devices.matched, SIZES)


def finger_row(c, x, y, kind, w, l, gates, lvt=False, bottom=()):
    """One diffusion from local (x, y) with a finger for each entry of gates (its net).
    Neighbouring fingers on one net share a contact bar, below the diffusion for nets in
    bottom and above it otherwise. Returns the met1 columns and the bars as (net, met1 pad),
    local."""
    nf = len(gates)
    length = nf * l + (nf + 1) * SD
    dl = box(x, y, x + length, y + w)
    c.rect("diff", dl)
    c.rect("nsdm" if kind == "nmos" else "psdm", grow(dl, IMPLANT))
    if lvt:
        c.rect("lvtn", grow(dl, 0, VT_GATE))

    cols = []
    for i in range(nf + 1):
        x0 = x + i * (SD + l)
        a = cut_array(c, "licon", box(x0 + DIFF_CT_GATE, y + DIFF_ENC_CT, x0 + SD - DIFF_CT_GATE,
                                      y + w - DIFF_ENC_CT))
        li = c.to_local(c.rect("li", box(a.left, a.bottom - 0.08, a.right, a.top + 0.08)))
        m = cut_array(c, "mcon", li)
        mh = max(m.height() + 0.12, 0.37)
        cols.append(c.to_local(c.rect("met1", box(m.left - 0.03, m.center().y - mh / 2,
                                                  m.right + 0.03, m.center().y + mh / 2))))

    bars, npc = [], {}
    i = 0
    while i < nf:
        j = i
        while j + 1 < nf and gates[j + 1] == gates[i]:
            j += 1
        up = gates[i] not in bottom
        yb = y + w + GATE_GAP if up else y - GATE_GAP - BAR_H
        for k in range(i, j + 1):
            gx = x + SD + k * (SD + l)
            rect(c, "poly", gx, y - POLY_EXT if up else yb, gx + l, yb + BAR_H if up else y + w + POLY_EXT)
        x1, x2 = x + SD + i * (SD + l), x + SD + j * (SD + l) + l
        if x2 - x1 < BAR_H:
            x1, x2 = (x1 + x2) / 2 - BAR_H / 2, (x1 + x2) / 2 + BAR_H / 2
        bar = box(x1, yb, x2, yb + BAR_H)
        c.rect("poly", bar)
        a = cut_array(c, "licon", bar, 0.08)
        li = c.to_local(c.rect("li", grow(a, 0.08)))
        m = cut_array(c, "mcon", li)
        bars.append((gates[i], c.to_local(pad(c, "met1", m, 0.06))))
        n = npc.setdefault(up, [bar.left, bar.right, yb])
        n[0], n[1] = min(n[0], bar.left, a.left - NPC_CT), max(n[1], bar.right, a.right + NPC_CT)
        i = j + 1
    # one npc strip a side, since bars closer than the npc spacing would otherwise leave slivers
    for x1, x2, yb in npc.values():
        rect(c, "npc", x1, yb, x2, yb + BAR_H)
    return {"diff": dl, "cols": cols, "bars": bars, "length": length}


def centroid(units):
    """Common-centroid order of two devices of units each (ABBA repeated)."""
    if units % 2:
        raise ValueError("a common-centroid row needs an even number of units a device")
    return "ABBA" * (units // 2)


def unit_row(c, x, y, kind, w, l, order, nets, dummy, lvt=False):
    """Two-finger units in the given order ('A'/'B') between a dummy finger at each end.
    nets maps 'A' and 'B' to the gate nets. Unit k drains into column 2k+2; the odd columns
    and both end columns are the common source."""
    gates = [dummy]
    for u in order:
        gates += [nets[u]] * 2
    gates.append(dummy)
    row = finger_row(c, x, y, kind, w, l, gates, lvt=lvt, bottom=(dummy,))
    cols = row["cols"]
    row["drains"] = {u: [cols[2 * k + 2] for k, v in enumerate(order) if v == u] for u in "AB"}
    row["sources"] = [cols[0], cols[-1]] + cols[1:-1:2]
    row["dummies"] = [b for n, b in row["bars"] if n == dummy]
    return row


def strap(c, cols, y, w=STRAP_W, x1=None, x2=None):
    """A met2 strap at y over the columns, a via on each, reaching x1 / x2 if given."""
    xs = [b.center().x for b in cols] + [v for v in (x1, x2) if v is not None]
    for b in cols:
        stack(c, b.center().x, y, "met1", "met2")
    return wire(c, "met2", min(xs), y, max(xs), y, w)


def down_to(c, boxes, y):
    """Met1 columns or pads drawn on down to y."""
    for b in boxes:
        rect(c, "met1", b.left, y, b.right, b.top)


def row_length(nf, l):
    return nf * l + (nf + 1) * SD


def flip(b):
    return box(-b.right, b.bottom, -b.left, b.top)


def draw_stage1(cell, x, y, half, fold_x=4.6):
    """Draws the stage flat into cell with its symmetry axis at x and its bottom at y.
    half is the distance from the axis to the core's side edges, where the supply verticals
    run and the port exits end; fold_x is where the fold risers enter from below, either
    side of the axis. Returns {'ports': {name: (metal, DBox)}, 'height': um}, cell
    coordinates. The p side (foldp, v1) is drawn on the left, the n side mirrored."""
    c = Canvas(cell, x, y)
    sides = (("p", c), ("n", c.at(mirror=True)))
    ws, ls, ns, _ = matched("xsinkp", "xsinkn")
    wc, lc, nc, _ = matched("xcasp", "xcasn")
    wp, lp, np_, lvt_pair = matched("xinp", "xinn")
    wt, lt, nt, lvt_tail = finger("xtail")
    wq, lq, nq, lvt_pcas = matched("xpcasp", "xpcasn")
    wl, ll, nl, lvt_load = matched("xloadp", "xloadn")
    wr, lr, _, _ = matched("xdegp", "xdegn")
    cap_w, cap_h, _, _ = matched("xbypp", "xbypn")
    if nt % 2 or nc % 2 or nq % 2 or nl % 2:
        raise ValueError("side devices are drawn with even finger counts")
    if wl >= wq:
        raise ValueError("the mirror line runs over the pmos cascode, so the load must be narrower")
    ports = {}
    x_vss, x_vdd = half - VSS_EDGE, half - VDD_EDGE
    x_switch = half - SWITCH

    # nmos rows: sinks in common centroid in rows between p-taps, a cascode either side of the first
    if ns % (4 * SINK_ROWS):
        raise ValueError("each sink row holds whole ABBA units of both sinks")
    y_fold = ENTRY_Y
    y_tap0 = y_fold + 0.6
    tap0 = c.to_local(tap(c, "ptap", -(x_vss + 0.4), y_tap0, x_vss + 0.4, y_tap0 + TAP_H))
    y_n = y_tap0 + TAP_H + TAP_GAP
    row_fingers = ns // SINK_ROWS
    sink_len = row_length(row_fingers * 2 + 2, ls)
    sink_pitch = ws + GATE_GAP + BAR_H + 0.5 + TAP_H + TAP_GAP
    sink_rows, taps = [], [tap0]
    for r in range(SINK_ROWS):
        y_row = y_n + r * sink_pitch
        row = unit_row(c, -sink_len / 2, y_row, "nmos", ws, ls, centroid(row_fingers // 2),
                       {"A": "vbn", "B": "vbn"}, "vss")
        down_to(c, row["sources"] + row["dummies"], taps[-1].center().y)
        y_tap = y_row + ws + GATE_GAP + BAR_H + 0.5
        taps.append(c.to_local(tap(c, "ptap", -(x_vss + 0.4), y_tap, x_vss + 0.4, y_tap + TAP_H)))
        sink_rows.append(row)
    sinks, tap1, y_tap1 = sink_rows[0], taps[-1], y_tap
    y_bar_sink = y_n + ws + GATE_GAP + BAR_H / 2

    # the rows' gate bars joined on met3 along the axis
    y_bars = [y_bar_sink + r * sink_pitch for r in range(SINK_ROWS)]
    for yb in y_bars:
        stack(c, 0, yb, "met1", "met3")
    wire(c, "met3", 0, y_bars[0], 0, y_bars[-1], LINE_W)
    cas_len = row_length(nc, lc)
    x_cas = -(sink_len / 2 + CAS_GAP + cas_len)
    x_out = x_cas + cas_len / 2
    y_fold_sink = {"p": y_n + 0.25 * min(ws, wc), "n": y_n + 0.5 * min(ws, wc)}
    y_out_cas = y_n + 0.75 * wc
    y_bar_cas = y_n + wc + GATE_GAP + BAR_H / 2

    # vbn to the left edge, vbnc across to the right edge
    stack(c, 0, y_bar_sink, "met1", "met2")
    wire(c, "met2", 0, y_bar_sink, -x_switch, y_bar_sink, LINE_W)
    stack(c, -x_switch, y_bar_sink, "met2", "met3")
    ports["vbn"] = ("met3", wire(c, "met3", -x_switch, y_bar_sink, -half + LINE_W / 2, y_bar_sink, LINE_W))
    wire(c, "met2", x_cas + cas_len / 2, y_bar_cas, x_switch, y_bar_cas, LINE_W)
    stack(c, x_switch, y_bar_cas, "met2", "met3")
    ports["vbnc"] = ("met3", wire(c, "met3", x_switch, y_bar_cas, half - LINE_W / 2, y_bar_cas, LINE_W))

    # input pair in common centroid in a well on the tail, n-tap ring
    ring_h = GATE_GAP + BAR_H + 0.35
    y_p = y_tap1 + TAP_H + 0.5 + NWELL_NTAP + TAP_H + ring_h
    pair_len = row_length(np_ * 2 + 2, lp)
    pair = unit_row(c, -pair_len / 2, y_p, "pmos", wp, lp, centroid(np_ // 2), {"A": "gp", "B": "gn"},
                    "tail", lvt=lvt_pair)
    x_ring = pair_len / 2 + SIDE_GAP
    y_ring0, y_ring1 = y_p - ring_h - TAP_H, y_p + wp + ring_h
    ring = c.to_local(tap(c, "ntap", -x_ring - TAP_H, y_ring0, x_ring + TAP_H, y_ring0 + TAP_H, well=False))
    tap(c, "ntap", -x_ring - TAP_H, y_ring1, x_ring + TAP_H, y_ring1 + TAP_H, well=False, metal=False)
    for s in (-1, 1):
        tap(c, "ntap", s * x_ring, y_ring0 + TAP_H, s * (x_ring + TAP_H), y_ring1, well=False, metal=False)
    pair_well = c.to_local(c.rect("nwell", box(-x_ring - TAP_H - NWELL_NTAP, y_ring0 - NWELL_NTAP,
                                               x_ring + TAP_H + NWELL_NTAP, y_ring1 + TAP_H + NWELL_NTAP)))
    down_to(c, pair["sources"] + pair["dummies"], ring.center().y)
    y_fold_pair = {"p": y_p + wp / 2 - 1.0, "n": y_p + wp / 2 + 1.0}

    # gate rails above the ring, whose top side is li only so that the stubs cross it on met1.
    # vbp runs under the pair instead, away from the input lines.
    y_vbp = y_ring0 - 0.35
    y_gp = y_ring1 + TAP_H + 0.5
    y_gn = y_gp + 0.8
    rails = {"gp": y_gp, "gn": y_gn}
    stubs = {"gp": [], "gn": []}
    for net, b in pair["bars"]:
        if net in rails:
            xs = b.center().x
            rect(c, "met1", xs - 0.15, b.bottom, xs + 0.15, rails[net])
            stack(c, xs, rails[net], "met1", "met2")
            stubs[net].append(xs)
    for net, s in (("gp", -1), ("gn", 1)):
        xs = sorted(stubs[net], key=lambda v: s * v)
        wire(c, "met2", xs[0], rails[net], xs[-1], rails[net], LINE_W)
        stack(c, xs[-1], rails[net], "met2", "met3")
        end = s * (half - LINE_W / 2)
        ports[net] = ("met3", wire(c, "met3", xs[-1], rails[net], end, rails[net], LINE_W))

    # pmos row: cascodes and loads in one vdd well, loads at the axis
    y_q = max(pair_well.top + WELL_SPACE + NWELL_PDIFF, y_gn + 0.3)
    load_len, pcas_len = row_length(nl, ll), row_length(nq, lq)
    x_load = -(DEVICE_GAP / 2 + load_len)
    x_pcas = x_load - DEVICE_GAP - pcas_len
    y_rail = y_q + wq + GATE_GAP + BAR_H + 0.45
    y_tap2 = y_rail + 0.2 + 0.5
    tap2 = c.to_local(tap(c, "ntap", x_pcas, y_tap2, -x_pcas, y_tap2 + TAP_H))
    well_q = box(x_pcas - NWELL_PDIFF, pair_well.top + WELL_SPACE, -x_pcas + NWELL_PDIFF,
                 y_tap2 + TAP_H + NWELL_NTAP)
    c.rect("nwell", well_q)
    stack(c, 0, y_rail, "met2", "met4")
    wire(c, "met4", 0, y_fold, 0, y_rail, RISER_W)
    ports["vbpc"] = ("met4", wire(c, "met4", 0, y_fold, 0, y_fold + 1.0, RISER_W))

    # degeneration resistors side by side at the axis, a bypass capacitor outside each
    y_r = well_q.top + 0.8
    x_res = -(RES_GAP / 2 + wr)
    x_cap = x_res - (RPM_W - wr) / 2 - CAP_CLEAR - cap_w
    y_bus = y_r + lr + 2 * RES_HEAD + 0.2 + BUS_W / 2
    wire(c, "met1", -x_vdd, y_bus, x_vdd, y_bus, BUS_W)

    for side, k in sides:
        L = k.to_local
        own = "A" if side == "p" else "B"
        drains = [b if side == "p" else flip(b) for b in sinks["drains"][own]]
        pair_drains = [b if side == "p" else flip(b) for b in pair["drains"][own]]

        # folded node: cascode sources, sink and pair drains, the riser from the dac
        cas = mos(k, x_cas, y_n, "nmos", wc, lc, nc, gate="top")
        cols = [L(b) for b in cas["sd"]]
        strap(k, cols[0::2] + drains, y_fold_sink[side])
        strap(k, pair_drains, y_fold_pair[side])
        for r in range(1, SINK_ROWS):
            y_strap = y_n + r * sink_pitch + (0.25 if side == "p" else 0.5) * ws
            row_drains = [b if side == "p" else flip(b) for b in sink_rows[r]["drains"][own]]
            strap(k, row_drains, y_strap, x1=-fold_x)
            stack(k, -fold_x, y_strap, "met2", "met3")
        stack(k, -fold_x, y_fold, "met2", "met3")
        stack(k, -fold_x, y_fold_sink[side], "met2", "met3")
        stack(k, -fold_x, y_fold_pair[side], "met2", "met3")
        wire(k, "met3", -fold_x, y_fold, -fold_x, y_fold_pair[side], RISER_W)
        ports["fold" + side] = ("met3", wire(k, "met3", -fold_x, y_fold, -fold_x, y_fold + 1.0, RISER_W))

        # cascode drain and gate
        strap(k, cols[1::2], y_out_cas, x1=x_out)
        stack(k, x_out, y_out_cas, "met2", "met4")
        g = L(cas["g"])
        stack(k, g.center().x, y_bar_cas, "met1", "met2")

        # tail half in a vdd well beside the pair well
        tail_len = row_length(nt // 2, lt)
        x_tail = pair_well.left - WELL_SPACE - NWELL_PDIFF - tail_len
        x_tap = x_tail - SIDE_GAP - TAP_H
        tail = mos(k, x_tail, y_p, "pmos", wt, lt, nt // 2, lvt=lvt_tail, gate="bottom")
        tcols = [L(b) for b in tail["sd"]]
        ttap = L(tap(k, "ntap", x_tap, y_p, x_tap + TAP_H, y_p + wt, well=False))
        k.rect("nwell", box(x_tap - NWELL_NTAP, y_p - NWELL_NTAP, x_tail + tail_len + NWELL_PDIFF,
                            well_q.bottom + 0.5))
        strap(k, [ttap] + tcols[0::2], y_p + 0.2 * wt)
        strap(k, tcols[1::2] + [pair["cols"][0] if side == "p" else flip(pair["cols"][-1])], y_p + 0.8 * wt)
        wire(k, "met1", ttap.center().x, y_p + wt / 2, -x_vdd, y_p + wt / 2, BUS_W)
        stack(k, -x_vdd, y_p + wt / 2, "met1", "met2", 2, 2)
        g = L(tail["g"])
        rect(k, "met1", g.center().x - 0.15, y_vbp, g.center().x + 0.15, g.top)
        stack(k, g.center().x, y_vbp, "met1", "met2")
        wire(k, "met2", g.center().x, y_vbp, 0, y_vbp, LINE_W)
        if side == "n":
            stack(k, g.center().x, y_vbp, "met2", "met3")
            ports["vbp"] = ("met3", wire(c, "met3", -g.center().x, y_vbp, half - LINE_W / 2, y_vbp, LINE_W))

        # pmos cascode and load: the load node between them, the output, the degenerated source
        pcas = mos(k, x_pcas, y_q, "pmos", wq, lq, nq, lvt=lvt_pcas, gate="top")
        load = mos(k, x_load, y_q, "pmos", wl, ll, nl, lvt=lvt_load, gate="top")
        qcols = [L(b) for b in pcas["sd"]]
        lcols = [L(b) for b in load["sd"]]
        y_load, y_out, y_deg = y_q + 0.25 * wl, y_q + 0.5 * wl, y_q + 0.75 * wl
        strap(k, qcols[0::2] + lcols[1::2], y_load)
        strap(k, qcols[1::2], y_out, x1=x_out)
        stack(k, x_out, y_out, "met2", "met4")
        strap(k, lcols[0::2], y_deg)
        g = L(pcas["g"])
        rect(k, "met1", g.center().x - 0.15, g.bottom, g.center().x + 0.15, y_rail)
        stack(k, g.center().x, y_rail, "met1", "met2")
        wire(k, "met2", g.center().x, y_rail, 0, y_rail, LINE_W)
        g = L(load["g"])
        y_mirror = g.center().y
        wire(k, "met1", g.center().x, y_mirror, 0, y_mirror, 0.3)
        if side == "n":
            stack(k, g.center().x, y_mirror, "met1", "met2")
            wire(k, "met2", g.center().x, y_mirror, x_out, y_mirror, LINE_W)
            stack(k, x_out, y_mirror, "met2", "met4")
        wire(k, "met4", x_out, y_out_cas, x_out, y_mirror if side == "n" else y_out, RISER_W)
        if side == "p":
            ports["v1"] = ("met3", wire(k, "met3", x_out, y_out, -half + LINE_W / 2, y_out, LINE_W))
        wire(k, "met1", x_pcas, tap2.center().y, -x_vdd, tap2.center().y, BUS_W)
        stack(k, -x_vdd, tap2.center().y, "met1", "met2", 2, 2)

        # degeneration: resistor from the source strap up to the vdd bus, capacitor beside it
        res = res_high_po(k, x_res, y_r, wr, lr, RES_HEAD)
        head, top = L(res["a"]), L(res["b"])
        x_deg = x_res + wr / 2
        stack(k, x_deg, y_deg, "met2", "met3")
        stack(k, x_deg, head.center().y, "met1", "met4")
        wire(k, "met3", x_deg, y_deg, x_deg, head.center().y, RISER_W)
        rect(k, "met1", top.left, top.bottom, top.right, y_bus)
        cap = cap_mim(k, x_cap, y_r + 0.5, cap_w, cap_h)
        plate = L(cap["top"])
        rect(k, "met4", plate.right - 0.2, head.center().y - 0.3, x_deg, head.center().y + 0.3)
        bottom = L(cap["bottom"])
        x_tab = bottom.left + 0.5
        rect(k, "met3", x_tab - 0.3, tap2.center().y, x_tab + 0.3, bottom.bottom + 0.1)
        stack(k, x_tab, tap2.center().y, "met1", "met3")

        # supply verticals and the strips they tie
        wire(k, "met2", -x_vdd, y_fold - 0.2, -x_vdd, y_bus, RAIL_W)
        wire(k, "met2", -x_vss, y_fold - 0.2, -x_vss, tap1.center().y, RAIL_W)
        for strip in taps:
            stack(k, -x_vss, strip.center().y, "met1", "met2", 2, 2)
        stack(k, -x_vdd, y_bus, "met1", "met2", 2, 2)

    ports["vdd"] = ("met1", c.t * box(-x_vdd, y_bus - BUS_W / 2, x_vdd, y_bus + BUS_W / 2))
    ports["vss"] = ("met1", c.t * tap0)
    return {"ports": ports, "height": y_bus + BUS_W / 2 + 0.5}


def port_point(name, b, axis):
    """Where a port's label goes: the outer end of an exit, the bottom of a riser."""
    if name in ("vdd", "vss"):
        return b.left + 0.3, b.center().y
    if b.width() > b.height():
        return (b.left + 0.3 if b.center().x < axis else b.right - 0.3), b.center().y
    return b.center().x, b.bottom + 0.3


def main(path="build/gds/coifa_stage1.gds"):
    ly, top = new_layout("coifa_stage1")
    half = 45.0
    info = draw_stage1(top, half, 0.0, half)
    for name, (metal, b) in info["ports"].items():
        label(Canvas(top), metal, *port_point(name, b, half), name)
    write_gds(ly, top, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
